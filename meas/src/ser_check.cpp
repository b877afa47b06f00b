// ser_check: serialiser outputs against the symbols sent
#include <cstdio>
#include <string>

#include "ser_check.h"
#include "tool_args.h"

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"wave", "pattern", "t-first", "ui", "delay", "first", "last", "min-diff",
                                  "min-open-ui", "step"});
        const std::string wave = a.str("wave");
        auto sym = meas::read_symbols(a.str("pattern"));
        double ui = a.num("ui");
        const char* names[6] = {"pre", "preb", "main", "mainb", "post", "postb"};
        const int offs[3] = {+1, 0, -1};
        std::vector<meas::SerTap> taps;
        for (int s = 0; s < 2; ++s)
            for (int t = 0; t < 3; ++t) {
                meas::SerTap tap;
                tap.name = std::string(s ? "l" : "m") + names[2 * t];
                tap.offset = offs[t];
                tap.bit = s;
                size_t col = size_t(2 * (6 * s + 2 * t) + 1);
                tap.q = meas::read_wave(wave, col);
                tap.qb = meas::read_wave(wave, col + 2);
                taps.push_back(tap);
            }
        auto r = meas::ser_check(taps, sym, a.num("t-first"), ui, a.num("delay"), int(a.integer("first")),
                                 int(a.integer("last")), a.num("min-diff", 0.35),
                                 a.num("min-open-ui", 0.5) * ui, a.num("step", 0.25e-12));
        for (const auto& t : r.taps)
            std::printf("%-6s open_ps = %7.2f  from %7.2f to %7.2f ps  %s\n", t.name.c_str(),
                        t.any_open ? t.open() * 1e12 : 0.0, t.open_lo * 1e12, t.open_hi * 1e12,
                        t.pass ? "ok" : "FAIL");
        std::printf("ser_open_min_ps = %.2f (%s)\n", r.taps[r.worst].open() * 1e12, r.taps[r.worst].name.c_str());
        std::printf("ser_check: %s\n", r.pass ? "PASS" : "FAIL");
        return r.pass ? 0 : 1;
    } catch (const std::exception& e) {
        std::string m = e.what();
        if (m.rfind("ser_check: ", 0) == 0) m.erase(0, 11);
        std::fprintf(stderr, "ser_check: error: %s\n", m.c_str());
        return 1;
    }
}
