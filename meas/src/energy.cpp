// energy: energy per bit of the supply
#include <cstdio>
#include <string>

#include "energy.h"
#include "tool_args.h"

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"wave", "vdd", "t1", "t2", "bits", "column"});
        double vdd = a.num("vdd"), t1 = a.num("t1"), t2 = a.num("t2");
        long bits = a.integer("bits"), col = a.integer("column", 1);
        if (col < 1) throw meas::Error("--column must be 1 or more");
        meas::Wave w = meas::read_wave(a.str("wave"), size_t(col));
        meas::EnergyPerBit e = meas::energy_per_bit(w, vdd, t1, t2, bits);
        std::printf("energy_pj = %.5f\n", e.pj_per_bit);
        std::printf("power_mw = %.5f\n", e.mw);
        return 0;
    } catch (const std::exception& e) {
        std::string m = e.what();
        if (m.rfind("energy: ", 0) == 0) m.erase(0, 8);
        std::fprintf(stderr, "energy: error: %s\n", m.c_str());
        return 1;
    }
}
