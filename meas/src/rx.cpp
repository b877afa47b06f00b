// rx: bench receiver
#include <cstdio>
#include <fstream>
#include <string>

#include "rx.h"
#include "tool_args.h"

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"wave", "ui", "t0", "n", "ref", "out", "lat-max", "step"});
        meas::RxParams p;
        p.ui = a.num("ui");
        p.t0 = a.num("t0");
        p.n = a.integer("n");
        p.lat_max = a.integer("lat-max", 64);
        p.step = a.num("step", 0.25e-12);
        const std::string out = a.str("out");
        meas::Wave w = meas::read_wave(a.str("wave"));
        std::vector<int> ref = meas::read_levels(a.str("ref"));
        meas::RxResult r = meas::bench_receiver(w, ref, p);

        std::ofstream f(out);
        if (!f) throw meas::Error(out + ": cannot write");
        for (int d : r.decisions) f << d << "\n";
        f.close();
        if (!f) throw meas::Error(out + ": write failed");

        std::printf("eye_mv = %.4f\n", r.eye_v * 1e3);
        std::printf("eye_ui = %.4f\n", r.eye_ui);
        std::printf("phase_ps = %.3f\n", r.phase_s * 1e12);
        std::printf("latency_sym = %ld\n", r.latency);
        for (int i = 0; i < 3; ++i) std::printf("eye_mv_%d = %.4f\n", i, r.subeye_v[size_t(i)] * 1e3);
        for (int i = 0; i < 3; ++i) std::printf("eye_ui_%d = %.4f\n", i, r.subeye_ui[size_t(i)]);
        for (int L = 0; L < 4; ++L) std::printf("level_mv_%d = %.4f\n", L, r.level_v[size_t(L)] * 1e3);
        std::printf("# rx: latency found from the samples, fit (signed r squared) %.4f; %ld of %ld symbols aligned; "
                    "%ld symbol errors at the chosen phase\n",
                    r.fit, r.aligned, p.n, r.symbol_errors);
        for (int L = 0; L + 1 < 4; ++L)
            if (!(r.level_v[size_t(L)] < r.level_v[size_t(L + 1)]))
                std::printf("# rx: level means not in increasing order (level %d vs %d): polarity?\n", L, L + 1);
        if (r.width_truncated)
            std::fprintf(stderr, "rx: note: a width scan met the waveform's end while still open; "
                                 "that width is a lower bound\n");
        return 0;
    } catch (const std::exception& e) {
        std::string m = e.what();
        if (m.rfind("rx: ", 0) == 0) m.erase(0, 4);
        std::fprintf(stderr, "rx: error: %s\n", m.c_str());
        return 1;
    }
}
