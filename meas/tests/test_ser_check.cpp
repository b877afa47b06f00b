// Serialiser output check tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

#include "ser_check.h"

#include "check.h"


static const double UI = 62.5e-12, T1 = 1e-9, VDD = 0.7;

// q for a tap: level of symbol k+offset held from T1 + (k-1)*UI + delay, with linear edges of `ramp`
// (0-100 %) centred on each boundary; qb the complement. Symbols 1..n-2 are driven; the wave spans them all.
static void synth(const std::vector<std::pair<int, int>>& s, int offset, int bit, double delay, double ramp,
                  meas::Wave& q, meas::Wave& qb, int bad_k = -1) {
    q = meas::Wave(); qb = meas::Wave();
    auto level = [&](int k) {
        int v = bit ? s[size_t(k + offset)].second : s[size_t(k + offset)].first;
        if (k == bad_k) v = 1 - v;
        return v ? VDD : 0.0;
    };
    int n = int(s.size());
    double t = T1 - 2 * UI;
    q.t.push_back(t); q.v.push_back(level(1));
    for (int k = 2; k <= n - 2; ++k) {
        double tb = T1 + (k - 1) * UI + delay;
        q.t.push_back(tb - ramp / 2); q.v.push_back(level(k - 1));
        q.t.push_back(tb + ramp / 2); q.v.push_back(level(k));
    }
    q.t.push_back(T1 + n * UI + 4 * UI); q.v.push_back(level(n - 2));
    qb = q;
    for (double& v : qb.v) v = VDD - v;
}

static std::vector<meas::SerTap> taps_for(const std::vector<std::pair<int, int>>& s, double delay,
                                          double ramp, double delay_lpost = -1) {
    std::vector<meas::SerTap> t;
    const char* nm[6] = {"mpre", "mmain", "mpost", "lpre", "lmain", "lpost"};
    const int off[3] = {+1, 0, -1};
    for (int i = 0; i < 6; ++i) {
        meas::SerTap x;
        x.name = nm[i]; x.offset = off[i % 3]; x.bit = i / 3;
        double d = (i == 5 && delay_lpost >= 0) ? delay_lpost : delay;
        synth(s, x.offset, x.bit, d, ramp, x.q, x.qb);
        t.push_back(x);
    }
    return t;
}

// Write the command-line test's pattern and the twelve outputs of case 1 as ngspice wrdata (t v a vector).
static int write_cases(const std::string& dir, const std::vector<std::pair<int, int>>& s) {
    std::ofstream pattern(dir + "/pattern.txt");
    pattern << "# 24 symbols, msb lsb (test_ser_check --write-cases)\n";
    for (auto& x : s) pattern << x.first << " " << x.second << "\n";
    auto t = taps_for(s, 20e-12, 4e-12);
    std::ofstream wave(dir + "/wave.txt");
    wave << "* mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb, delay 20 ps, "
            "4 ps edges (test_ser_check --write-cases)\n";
    char buf[64];
    for (size_t i = 0; i < t[0].q.t.size(); ++i) {
        for (auto& tap : t)
            for (const meas::Wave* w : {&tap.q, &tap.qb}) {
                std::snprintf(buf, sizeof buf, " %.9e %.6f", w->t[i], w->v[i]);
                wave << buf;
            }
        wave << "\n";
    }
    return pattern && wave ? 0 : 1;
}

int main(int argc, char** argv) {
    // a fixed pattern with every transition: 24 symbols
    std::vector<std::pair<int, int>> s;
    unsigned x = 0x5a;
    for (int i = 0; i < 24; ++i) { x = (x * 1103515245u + 12345u) & 0x7fffffffu; s.emplace_back((x >> 16) & 1, (x >> 17) & 1); }
    const int first = 1, last = 21;
    const double step = 0.25e-12;
    if (argc == 3 && std::string(argv[1]) == "--write-cases") return write_cases(argv[2], s);

    // 1. delay 20 ps, 4 ps edges: differential |q - qb| >= 0.35 V holds from 20 + 1 ps to 20 + 62.5 - 1 ps
    //    (the edge crosses +-0.35 V at a quarter of its 4 ps from its middle): window 60.5 ps at 21 ps.
    {
        auto t = taps_for(s, 20e-12, 4e-12);
        auto r = meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(r.pass);
        for (auto& tr : r.taps) {
            CHECK(std::fabs(tr.open() - 60.5e-12) < 0.6e-12);
            CHECK(std::fabs(tr.open_lo - 21e-12) < 0.6e-12);
        }
    }
    // 2. pre and post swapped (pre carrying n-1): fails
    {
        auto t = taps_for(s, 20e-12, 4e-12);
        std::swap(t[0].q, t[2].q); std::swap(t[0].qb, t[2].qb);
        auto r = meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(!r.pass && !r.taps[0].pass && !r.taps[2].pass && r.taps[1].pass);
    }
    // 3. q and qb swapped on lmain: fails that tap only
    {
        auto t = taps_for(s, 20e-12, 4e-12);
        std::swap(t[4].q, t[4].qb);
        auto r = meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(!r.pass && !r.taps[4].pass && r.taps[3].pass);
    }
    // 4. one UI wrong (symbol 9 on mmain): fails
    {
        auto t = taps_for(s, 20e-12, 4e-12);
        synth(s, 0, 0, 20e-12, 4e-12, t[1].q, t[1].qb, 9);
        auto r = meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(!r.pass && !r.taps[1].pass);
    }
    // 5. every output a whole UI late (20 + 62.5 ps) or early (20 - 62.5 ps) against the 20 ps expected:
    //    the window's centre is a UI off, fails
    {
        auto t = taps_for(s, 82.5e-12, 4e-12);
        auto r = meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(!r.pass);
        auto t2 = taps_for(s, 20e-12 - 62.5e-12 + 70e-12, 4e-12);   // 27.5 ps: a late but right output
        auto r2 = meas::ser_check(t2, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(r2.pass);
        auto t3 = taps_for(s, 20e-12, 4e-12);
        auto r3 = meas::ser_check(t3, s, T1 + UI, UI, 20e-12, first + 1, last, 0.35, 0.5 * UI, step);
        CHECK(r3.pass);                                             // the same stream from one symbol on
        auto r4 = meas::ser_check(t3, s, T1 + UI, UI, 20e-12, first, last - 1, 0.35, 0.5 * UI, step);
        CHECK(!r4.pass);                                            // symbols one UI early against it
    }
    // 6. a differential of only 0.3 V (half-swing): no window at min_diff 0.35 V
    {
        auto t = taps_for(s, 20e-12, 4e-12);
        for (auto& v : t[0].q.v) v = 0.2 + v * 0.3 / VDD;
        for (auto& v : t[0].qb.v) v = 0.2 + v * 0.3 / VDD;
        auto r = meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(!r.pass && !r.taps[0].any_open);
    }
    // 7. the worst tap, in both orders: slow edges (30 ps) on lpost, then on mpre
    {
        auto t = taps_for(s, 20e-12, 4e-12);
        synth(s, -1, 1, 20e-12, 30e-12, t[5].q, t[5].qb);
        auto r = meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(r.worst == 5);
        CHECK(std::fabs(r.taps[5].open() - (62.5e-12 - 15e-12)) < 0.6e-12);  // 0.35/0.7 of 30 ps lost
        auto t2 = taps_for(s, 20e-12, 4e-12);
        synth(s, +1, 0, 20e-12, 30e-12, t2[0].q, t2[0].qb);
        auto r2 = meas::ser_check(t2, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step);
        CHECK(r2.worst == 0);
    }
    // 8. bad input, each one change from case 1
    {
        std::printf("inputs that must fail, each one change from case 1\n");
        auto t = taps_for(s, 20e-12, 4e-12);
        CHECK(runs([&] { meas::ser_check(t, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step); }));
        CHECK(fails_with("symbols 0..21 need neighbours",
                         [&] { meas::ser_check(t, s, T1, UI, 20e-12, 0, last, 0.35, 0.5 * UI, step); }));
        CHECK(fails_with("symbols 1..23 need neighbours",
                         [&] { meas::ser_check(t, s, T1, UI, 20e-12, first, 23, 0.35, 0.5 * UI, step); }));
        CHECK(fails_with("no taps", [&] { meas::ser_check({}, s, T1, UI, 20e-12, first, last, 0.35, 0.5 * UI, step); }));
        CHECK(fails_with("the waveform does not span the samples",
                         [&] { meas::ser_check(t, s, T1 + 10 * UI, UI, 20e-12, first, last, 0.35, 0.5 * UI, step); }));

        TempDir dir("test_ser_check");
        auto p = meas::read_symbols(dir.write("ok", "# two\n0 1\n1 0\n"));
        CHECK(p.size() == 2 && p[0].first == 0 && p[0].second == 1 && p[1].first == 1 && p[1].second == 0);
        CHECK(fails_with("bad:3: expected a symbol 'msb lsb' of 0s and 1s, got '1 2'",
                         [&] { meas::read_symbols(dir.write("bad", "# two\n0 1\n1 2\n")); }));
        CHECK(fails_with("short:3: expected a symbol",
                         [&] { meas::read_symbols(dir.write("short", "# two\n0 1\n1\n")); }));
        CHECK(fails_with("empty: no symbols", [&] { meas::read_symbols(dir.write("empty", "# two\n")); }));
        CHECK(fails_with("no_such_file: cannot open", [&] { meas::read_symbols(dir.file("no_such_file")); }));
    }
    std::printf("%s\n", fails ? "test_ser_check: FAILED" : "test_ser_check: ok");
    return fails ? 1 : 0;
}
