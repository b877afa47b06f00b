// ser_edges: slowest 20-80 % edges
#include <algorithm>
#include <cstdio>
#include <string>

#include "ser_edges.h"
#include "tool_args.h"

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"wave", "ncols", "vdd", "t0", "t1", "limit"});
        long n = a.integer("ncols");
        if (n < 1) throw meas::Error("--ncols must be 1 or more");
        double vdd = a.num("vdd"), t0 = a.num("t0"), t1 = a.num("t1");
        bool limited = a.has("limit");
        double limit = limited ? a.num("limit") : 0;
        double worst = 0;
        bool ok = true;
        for (long c = 0; c < n; ++c) {
            meas::Wave w = meas::read_wave(a.str("wave"), size_t(2 * c + 1));
            auto s = meas::edge_stats(w, 0.2 * vdd, 0.8 * vdd, t0, t1);
            int nr = 0, nf = 0;
            for (auto& e : s.edges) (e.rising ? nr : nf)++;
            std::printf("vector %ld: %d rising, %d falling, slowest rise %.2f ps, fall %.2f ps, runts %d\n", c + 1,
                        nr, nf, s.max_rise * 1e12, s.max_fall * 1e12, s.runts);
            worst = std::max(worst, std::max(s.max_rise, s.max_fall));
            if (nr == 0 || nf == 0 || s.runts > 0) ok = false;
        }
        std::printf("edge_max_ps = %.2f\n", worst * 1e12);
        if (limited) {
            ok = ok && worst <= limit;
            std::printf("ser_edges: %s (limit %.2f ps)\n", ok ? "PASS" : "FAIL", limit * 1e12);
            return ok ? 0 : 1;
        }
        return 0;
    } catch (const std::exception& e) {
        std::string m = e.what();
        if (m.rfind("edge_stats: ", 0) == 0) m.erase(0, 12);
        std::fprintf(stderr, "ser_edges: error: %s\n", m.c_str());
        return 1;
    }
}
