// rl: worst differential return loss at the pads from an impedance sweep (rl.h).
//   rl --sweep FILE [--z0 100] [--fmin 10e6] [--fmax 8e9]
// FILE: ngspice `wrdata` of v(padp,padn) under a 1 A differential AC drive: f, Re Z_d, Im Z_d.
// Prints `rl_db = X`, the smallest return loss over fmin..fmax, and where it lies on a comment line.
#include <cstdio>
#include <string>

#include "rl.h"
#include "tool_args.h"

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"sweep", "z0", "fmin", "fmax"});
        meas::RlWorst w = meas::worst_return_loss(a.str("sweep"), a.num("z0", 100), a.num("fmin", 10e6),
                                                  a.num("fmax", 8e9));
        std::printf("rl_db = %.4f\n", w.db);
        std::printf("# rl: worst at %.4g GHz\n", w.f * 1e-9);
        return 0;
    } catch (const std::exception& e) {
        std::string m = e.what();
        if (m.rfind("rl: ", 0) == 0) m.erase(0, 4);
        std::fprintf(stderr, "rl: error: %s\n", m.c_str());
        return 1;
    }
}
