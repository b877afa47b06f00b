// Bench receiver tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "rx.h"
#include "rx_synth.h"

#include "check.h"

static const double UI = 62.5e-12;

struct Case {
    meas::Wave w;
    std::vector<int> ref;
    meas::RxParams p;
};

// N symbols of PRBS7 levels from the window's start; the reference lags by `lat` (ref[j] = symbol j + lat).
static Case make_case(const double H[3], const double W[3], long N, long lat) {
    Case c;
    auto lv = synth::prbs7_levels(size_t(N));
    c.w = synth::pwl(synth::eye_syms(lv, H, W, UI), UI, 100e-12);
    c.ref.assign(lv.begin() + lat, lv.end());
    c.p.ui = UI;
    c.p.t0 = 100e-12;
    c.p.n = N;
    return c;
}

static void check_eye(const char* name, const double H[3], const double W[3], int worst_h, int worst_w) {
    std::printf("%s\n", name);
    Case c = make_case(H, W, 100, 0);
    meas::RxResult r = meas::bench_receiver(c.w, c.ref, c.p);
    for (int i = 0; i < 3; ++i) {
        NEAR(r.subeye_v[size_t(i)], H[i], 1e-6);
        NEAR(r.subeye_ui[size_t(i)], W[i], 0.008);
    }
    NEAR(r.eye_v, H[worst_h], 1e-6);
    NEAR(r.eye_ui, W[worst_w], 0.008);
    NEAR(r.phase_s, UI / 2, 0.5e-12);
    CHECK(r.latency == 0);
    CHECK(r.symbol_errors == 0);
    CHECK(!r.width_truncated);
    // Level means: -150, -50, 50, 150 mV moved by the variants' spreads, far less than 20 mV.
    NEAR(r.level_v[0], -0.150, 0.02);
    NEAR(r.level_v[3], 0.150, 0.02);
}

int main(int argc, char** argv) {
    // The review's case and its mirror: least height in the middle, least width at one end.
    const double Hr[3] = {0.040, 0.037, 0.041}, Wr[3] = {0.28, 0.36, 0.31};
    const double Hm[3] = {0.041, 0.037, 0.040}, Wm[3] = {0.31, 0.36, 0.28};

    // Write the command-line test's waveform and reference instead of testing, when asked
    if (argc == 3 && std::string(argv[1]) == "--write-cases") {
        Case c = make_case(Hr, Wr, 64, 3);
        std::ofstream(std::string(argv[2]) + "/meas_rx_review_wave.txt")
            << synth::wave_text(c.w, "* rx review case: heights 40/37/41 mV, widths 0.28/0.36/0.31 UI, UI 62.5 ps, "
                                     "t0 100 ps, 64 symbols (test_rx --write-cases)\n");
        std::ofstream f(std::string(argv[2]) + "/meas_rx_review_ref.txt");
        f << "# PRBS7 levels of the review case, latency 3 symbols (test_rx --write-cases)\n";
        for (int L : c.ref) f << L << "\n";
        return 0;
    }

    check_eye("review case: 37 mV, 0.28 UI", Hr, Wr, 1, 0);
    check_eye("review case mirrored: 37 mV, 0.28 UI", Hm, Wm, 1, 2);
    const double Ha[3] = {0.030, 0.045, 0.050}, Wa[3] = {0.50, 0.40, 0.30};
    const double Hb[3] = {0.050, 0.045, 0.030}, Wb[3] = {0.30, 0.40, 0.50};
    check_eye("least height low, least width high", Ha, Wa, 0, 2);
    check_eye("least height high, least width low", Hb, Wb, 2, 0);

    std::printf("windows off centre: each width measured on both of its sides\n");
    {
        // Sub-eye windows [0.30, 0.58], [0.20, 0.56], [0.25, 0.56] UI: all open on [0.30, 0.56], whose middle
        // (0.43 UI) is the phase. Around it sub-eye 1 spans 0.23 UI to the left and 0.13 to the right:
        // twice either side (0.46 or 0.26) would be wrong.
        const double H[3] = {0.040, 0.037, 0.041}, W[3] = {0.28, 0.36, 0.31}, C[3] = {0.44, 0.38, 0.405};
        auto lv = synth::prbs7_levels(100);
        meas::Wave w = synth::pwl(synth::eye_syms(lv, H, W, UI, C), UI, 100e-12);
        meas::RxParams p;
        p.ui = UI;
        p.t0 = 100e-12;
        p.n = 100;
        meas::RxResult r = meas::bench_receiver(w, lv, p);
        NEAR(r.phase_s, 0.43 * UI, 0.5e-12);
        for (int i = 0; i < 3; ++i) NEAR(r.subeye_ui[size_t(i)], W[i], 0.008);
        NEAR(r.eye_ui, 0.28, 0.008);
        NEAR(r.eye_v, 0.037, 1e-6);
    }

    std::printf("latency 5\n");
    {
        Case c = make_case(Hr, Wr, 100, 5);
        meas::RxResult r = meas::bench_receiver(c.w, c.ref, c.p);
        CHECK(r.latency == 5);
        CHECK(r.aligned == 95);
        CHECK(r.symbol_errors == 0);
        NEAR(r.eye_v, 0.037, 1e-6);
        NEAR(r.eye_ui, 0.28, 0.008);
        CHECK(r.decisions.size() == 100);
        auto sent = synth::prbs7_levels(100);
        bool same = true;
        for (size_t k = 0; k < 100; ++k) same = same && r.decisions[k] == sent[k];
        CHECK(same);
    }

    std::printf("closed eye: a height of -10 mV and no width, not an error\n");
    {
        // No dips here (W = 1): a dip of level 1 would open sub-eye 1 at the edges of the UI.
        const double H[3] = {0.040, -0.010, 0.041}, W[3] = {1, 1, 1};
        Case c = make_case(H, W, 100, 0);
        meas::RxResult r = meas::bench_receiver(c.w, c.ref, c.p);
        NEAR(r.eye_v, -0.010, 1e-6);
        NEAR(r.subeye_v[1], -0.010, 1e-6);
        NEAR(r.subeye_ui[1], 0.0, 1e-12);
        NEAR(r.eye_ui, 0.0, 1e-12);
    }

    std::printf("swapped polarity: every sub-eye closed, not an error\n");
    {
        Case c = make_case(Hr, Wr, 100, 0);
        for (double& v : c.w.v) v = -v;
        meas::RxResult r = meas::bench_receiver(c.w, c.ref, c.p);
        CHECK(r.eye_v < -0.1);
        NEAR(r.eye_ui, 0.0, 1e-12);
        CHECK(r.level_v[0] > r.level_v[3]);
    }

    std::printf("DR-21: a closed sub-eye gives decision errors at exactly the symbols across its threshold\n");
    {
        // Sub-eye 1 at -30 mV with no dips: level 1's high variant (odd symbols) sits at +15 mV and level 2's
        // low variant (even symbols) at -15 mV, each beyond the threshold near 0 V at every phase.
        const double H[3] = {0.040, -0.030, 0.041}, W[3] = {1, 1, 1};
        Case c = make_case(H, W, 100, 0);
        meas::RxResult r = meas::bench_receiver(c.w, c.ref, c.p);
        NEAR(r.subeye_v[1], -0.030, 1e-6);
        NEAR(r.thr_v[1], (r.level_v[1] + r.level_v[2]) / 2, 1e-12);
        CHECK(std::fabs(r.thr_v[1]) < 0.010);
        long expected = 0, exact = 0;
        for (size_t k = 0; k < 100; ++k) {
            int want = c.ref[k];
            if (c.ref[k] == 1 && k % 2 == 1) want = 2;
            if (c.ref[k] == 2 && k % 2 == 0) want = 1;
            expected += want != c.ref[k];
            exact += r.decisions[k] == want;
        }
        std::printf("  %ld symbols across the threshold, %ld symbol errors, %ld of 100 decisions as expected\n",
                    expected, r.symbol_errors, exact);
        CHECK(expected > 20);
        CHECK(r.symbol_errors == expected);
        CHECK(exact == 100);
    }

    std::printf("DR-21: four symbols planted at a neighbouring level are decided wrong, and only they\n");
    {
        const double H[3] = {0.040, 0.037, 0.041}, W[3] = {1, 1, 1};
        auto lv = synth::prbs7_levels(100);
        auto syms = synth::eye_syms(lv, H, W, UI);

        // Plant each direction across each sub-eye: 0 up to 1, 1 up to 2, 2 down to 1, 3 down to 2.
        const int from[4] = {0, 1, 2, 3}, to[4] = {1, 2, 1, 2};
        const double V[4] = {-0.150, -0.050, 0.050, 0.150};
        std::vector<int> planted(100, -1);
        for (int i = 0; i < 4; ++i)
            for (size_t k = 20 + 15 * size_t(i); k < 100; ++k)
                if (lv[k] == from[i] && planted[k] < 0) {
                    planted[k] = to[i];
                    syms[k].v = V[to[i]];
                    std::printf("  symbol %zu: level %d sent at level %d's voltage\n", k, from[i], to[i]);
                    break;
                }
        meas::RxParams p;
        p.ui = UI;
        p.t0 = 100e-12;
        p.n = 100;
        meas::RxResult r = meas::bench_receiver(synth::pwl(syms, UI, p.t0), lv, p);
        long wrong = 0, right = 0, planted_count = 0;
        for (size_t k = 0; k < 100; ++k) {
            if (planted[k] >= 0) {
                ++planted_count;
                wrong += r.decisions[k] == planted[k];
            } else {
                right += r.decisions[k] == lv[k];
            }
        }
        std::printf("  %ld of %ld planted symbols decided at the planted level, %ld of %ld others right\n", wrong,
                    planted_count, right, 100 - planted_count);
        CHECK(planted_count == 4);
        CHECK(wrong == 4);
        CHECK(right == 96);
        CHECK(r.symbol_errors == 4);
        for (int i = 0; i < 3; ++i) CHECK(r.subeye_v[size_t(i)] < 0);
    }

    std::printf("DR-21: the decisions follow the waveform where the reference differs from it\n");
    {
        Case c = make_case(Hr, Wr, 100, 0);
        std::vector<int> ref = c.ref;
        const size_t changed[3] = {30, 55, 81};
        for (size_t k : changed) ref[k] = 3 - ref[k];
        meas::RxResult r = meas::bench_receiver(c.w, ref, c.p);
        bool follow = r.decisions.size() == 100;
        for (size_t k = 0; follow && k < 100; ++k) follow = r.decisions[k] == c.ref[k];
        CHECK(follow);
        CHECK(r.symbol_errors == 3);
    }

    std::printf("inputs that must fail, each on a case that passes without its one defect\n");
    {
        Case c = make_case(Hr, Wr, 100, 0);
        CHECK(runs([&] { meas::bench_receiver(c.w, c.ref, c.p); }));
        meas::RxParams p = c.p;
        p.t0 = 90e-12;  // before the waveform's start (95 ps)
        CHECK(fails_with("lies outside the waveform", [&] { meas::bench_receiver(c.w, c.ref, p); }));
        p = c.p;
        p.n = 101;  // past its end
        CHECK(fails_with("lies outside the waveform", [&] { meas::bench_receiver(c.w, c.ref, p); }));
        p = c.p;
        p.n = 3;
        CHECK(fails_with("holds all four levels", [&] { meas::bench_receiver(c.w, c.ref, p); }));

        // A reference that is not the one sent: the levels of a different sequence.
        std::vector<int> other;
        unsigned x = 12345;
        for (int k = 0; k < 100; ++k) { x = x * 1103515245u + 12345u; other.push_back(int((x >> 16) & 3u)); }
        CHECK(fails_with("no usable alignment", [&] { meas::bench_receiver(c.w, other, c.p); }));

        // The sent sequence at latency 30, found when searched to 64 and not when searched only to 4.
        std::vector<int> late(c.ref.begin() + 30, c.ref.end());
        meas::RxResult r30 = meas::bench_receiver(c.w, late, c.p);
        CHECK(r30.latency == 30 && r30.symbol_errors == 0);
        p = c.p;
        p.lat_max = 4;
        CHECK(fails_with("no usable alignment", [&] { meas::bench_receiver(c.w, late, p); }));

        // Reject a reference at latency -7 (the period's last 7 levels first). PRBS7 in PAM4 sends its LSB
        // stream again as its MSB stream 64 symbols on, so its echo at 57 must not pass as an alignment.
        auto period = synth::prbs7_levels(127);
        std::vector<int> early(period.begin() + 120, period.end());
        early.insert(early.end(), c.ref.begin(), c.ref.end());
        CHECK(fails_with("no usable alignment", [&] { meas::bench_receiver(c.w, early, c.p); }));

        // Accept the same levels from 7 symbols on as latency 0, shortened.
        meas::RxResult r7 = meas::bench_receiver(c.w, std::vector<int>(c.ref.begin(), c.ref.end() - 7), c.p);
        CHECK(r7.latency == 0 && r7.aligned == 93);
    }

    std::printf("reference files: one valid, then each with one defect\n");
    {
        TempDir dir("test_rx");
        auto good = meas::read_levels(dir.write("good", "# levels\n3\n 0  # a comment\n\n2\n1\n"));
        CHECK(good == std::vector<int>({3, 0, 2, 1}));
        CHECK(fails_with("missing: cannot open", [&] { meas::read_levels(dir.file("missing")); }));
        CHECK(fails_with("level4:5: not a level 0..3: '4'", [&] {
            meas::read_levels(dir.write("level4", "# levels\n3\n 0  # a comment\n\n4\n1\n"));
        }));
        CHECK(fails_with("two:5: not a level 0..3: '2 2'", [&] {
            meas::read_levels(dir.write("two", "# levels\n3\n 0  # a comment\n\n2 2\n1\n"));
        }));
        CHECK(fails_with("empty: no levels", [&] { meas::read_levels(dir.write("empty", "# levels\n\n")); }));
    }

    std::printf("the committed command-line cases are what this test writes\n");
    {
        Case c = make_case(Hr, Wr, 64, 3);
        std::string want = synth::wave_text(c.w, "* rx review case: heights 40/37/41 mV, widths 0.28/0.36/0.31 UI, "
                                                  "UI 62.5 ps, t0 100 ps, 64 symbols (test_rx --write-cases)\n");
        std::ifstream f("tests/cases/meas_rx_review_wave.txt");
        std::stringstream got;
        got << f.rdbuf();
        CHECK(f.good() || got.str().size() > 0);
        CHECK(got.str() == want);
    }

    std::printf("%s\n", fails ? "test_rx: FAILED" : "test_rx: ok");
    return fails ? 1 : 0;
}
