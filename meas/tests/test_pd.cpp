// Peak-distortion and PRBS eye tests (DR-12)
#include <algorithm>
#include <cmath>
#include <cstdio>

#include "eye.h"
#include "pd.h"
#include "rx.h"
#include "rx_synth.h"

#include "check.h"

int main() {
    // A PAM4 pulse with h_-2..h_6 = 0.01, 0.03, [1], 0.04, -0.02, 0.015, 0.01, -0.01, 0.005 (residual ISI
    // Σ|h_k| = 0.14 h_0, spread over eight cursors) at level amplitudes -150, -50, 50, 150 mV:
    //   PD sub-eye height = 100 mV·1 − 300 mV·0.14 = 100 − 42 = 58 mV, every sub-eye.
    // The PRBS eye: rx on a waveform synthesised from that pulse and PRBS7 levels (254 symbols, two periods),
    // against the same sequence enumerated here symbol by symbol. The pulse is linear between its cursors and
    // zero at every symbol boundary, so the sample at a fraction β of the half-UI from the centre is (1−β)·y:
    // the eye is widest at the centre (phase UI/2) and its widths are known: sub-eye i open while
    // (1−β)·U_i > thr_i > (1−β)·D_i, U_i the lowest upper and D_i the highest lower sample.
    const std::vector<double> h = {0.01, 0.03, 1.0, 0.04, -0.02, 0.015, 0.01, -0.01, 0.005};  // h_-2 .. h_6
    const size_t main_k = 2;
    const std::vector<double> A = {-0.150, -0.050, 0.050, 0.150};

    std::printf("PD eye, hand-derived\n");
    NEAR(meas::pd_eye_height(h, main_k, A), 0.058, 1e-12);
    auto pd3 = meas::pd_subeye_heights(h, main_k, A);
    for (double x : pd3) NEAR(x, 0.058, 1e-12);
    // Unequal spacing -150, -60, 50, 150 mV: steps 90, 110, 100 mV less 42 mV each: 48, 68, 58 mV.
    auto u = meas::pd_subeye_heights(h, main_k, {-0.150, -0.060, 0.050, 0.150});
    NEAR(u[0], 0.048, 1e-12);
    NEAR(u[1], 0.068, 1e-12);
    NEAR(u[2], 0.058, 1e-12);
    NEAR(meas::pd_eye_height(h, main_k, {-0.150, -0.060, 0.050, 0.150}), 0.048, 1e-12);
    // Mirrored: steps 100, 110, 90 mV: the least at the top now.
    auto m = meas::pd_subeye_heights(h, main_k, {-0.150, -0.050, 0.060, 0.150});
    NEAR(m[0], 0.058, 1e-12);
    NEAR(m[2], 0.048, 1e-12);
    // A main cursor of half the size: 50 − 42 = 8 mV (a factor of 2 on h_0 shows).
    NEAR(meas::pd_eye_height({0.01, 0.03, 0.5, 0.04, -0.02, 0.015, 0.01, -0.01, 0.005}, 2, A), 0.008, 1e-12);
    // Σ h_k in place of Σ |h_k| would give 100 − 300·0.08 = 76 mV: the three negative cursors show.
    // An inverted pulse closes every sub-eye: the lowest upper sample is level 3's −150 mV, the highest
    // lower level 0's +150 mV, less 42 mV: −342 mV.
    NEAR(meas::pd_eye_height({-0.01, -0.03, -1.0, -0.04, 0.02, -0.015, -0.01, 0.01, -0.005}, 2, A), -0.342, 1e-12);
    CHECK(fails_with("main cursor lies outside", [&] { meas::pd_eye_height(h, 9, A); }));
    CHECK(fails_with("must increase", [&] { meas::pd_eye_height(h, main_k, {0.15, 0.05, -0.05, -0.15}); }));
    CHECK(fails_with("four level amplitudes", [&] { meas::pd_eye_height(h, main_k, {-0.15, 0.05, 0.15}); }));

    std::printf("PRBS7 levels: period 127 symbols\n");
    const size_t P = 127, lead = 12, N = 2 * P, total = lead + N + 12;
    auto a_lv = synth::prbs7_levels(total);
    for (size_t k = 0; k + P < total; ++k) CHECK(a_lv[k] == a_lv[k + P]);
    auto bits = synth::prbs7_bits(127);
    int ones = 0;
    for (int b : bits) ones += b;
    CHECK(ones == 64);

    // y_n = Σ_k a[n−k]·h_k at the cursor phase, and the waveform: y_n at (n + 1/2)·UI, 0 at n·UI.
    const double UI = 62.5e-12, t0 = double(lead) * UI;
    std::vector<double> y(total, 0.0);
    for (size_t n = 0; n < total; ++n)
        for (int k = -2; k <= 6; ++k) {
            long j = long(n) - k;
            if (j >= 0 && j < long(total)) y[n] += A[size_t(a_lv[size_t(j)])] * h[size_t(k + 2)];
        }
    meas::Wave w;
    for (size_t n = 0; n < total; ++n) {
        w.t.push_back(double(n) * UI);
        w.v.push_back(0.0);
        w.t.push_back((double(n) + 0.5) * UI);
        w.v.push_back(y[n]);
    }
    w.t.push_back(double(total) * UI);
    w.v.push_back(0.0);

    // The PRBS eye by enumeration of the window's symbols (lead .. lead + N − 1, full history each).
    std::vector<double> ys;
    std::vector<int> ls;
    for (size_t n = lead; n < lead + N; ++n) {
        ys.push_back(y[n]);
        ls.push_back(a_lv[n]);
    }
    meas::LevelStats st = meas::level_stats(ys, ls);
    auto prbs3 = meas::subeye_heights(st);
    auto thr = meas::midway_thresholds(st);
    double prbs = std::min({prbs3[0], prbs3[1], prbs3[2]});
    std::printf("  PD eye %.3f mV, PRBS eye %.3f mV (sub-eyes %.3f %.3f %.3f mV)\n", 58.0, prbs * 1e3,
                prbs3[0] * 1e3, prbs3[1] * 1e3, prbs3[2] * 1e3);
    // The enumerated PRBS7 figure, typed in: a change of sequence or pulse shows here.
    NEAR(prbs, 0.0695, 1e-9);

    std::printf("rx on the synthesised waveform, reference latency 2\n");
    std::vector<int> ref(a_lv.begin() + long(lead) + 2, a_lv.begin() + long(lead + N));
    meas::RxParams p;
    p.ui = UI;
    p.t0 = t0;
    p.n = long(N);
    meas::RxResult r = meas::bench_receiver(w, ref, p);
    CHECK(r.latency == 2);
    NEAR(r.phase_s, UI / 2, 1e-15);
    // rx sees symbols 2.. of the window; the enumerated eye over them:
    std::vector<double> ys2(ys.begin() + 2, ys.end());
    std::vector<int> ls2(ls.begin() + 2, ls.end());
    meas::LevelStats st2 = meas::level_stats(ys2, ls2);
    auto e2 = meas::subeye_heights(st2);
    auto t2 = meas::midway_thresholds(st2);
    for (int i = 0; i < 3; ++i) NEAR(r.subeye_v[size_t(i)], e2[size_t(i)], 1e-9);
    NEAR(r.eye_v, std::min({e2[0], e2[1], e2[2]}), 1e-9);
    // Widths from the linear edges.
    for (int i = 0; i < 3; ++i) {
        double U = 1e9, D = -1e9;
        for (size_t k = 0; k < ys2.size(); ++k)
            if (ls2[k] > i) U = std::min(U, ys2[k]);
            else D = std::max(D, ys2[k]);
        double t = t2[size_t(i)], wd = t > 0 ? 1 - t / U : (t < 0 ? 1 - t / D : 1.0);
        NEAR(r.subeye_ui[size_t(i)], wd, 0.004);
    }
    (void)thr;

    std::printf("DR-12: the two figures differ\n");
    // DR-12 finds 18-24 % for residual ISI of 0.08-0.15 h_0 over a 127-symbol run; here 0.14 h_0 over
    // eight cursors gives 16.5 % (58 against 69.5 mV). The gap grows with the cursors that carry the ISI:
    // the same 0.14 h_0 on four cursors (0.03, [1], 0.08, -0.02, 0.01) leaves PRBS7 within 6.5 % of PD.
    double diff = (r.eye_v - 0.058) / r.eye_v;
    std::printf("  (PRBS − PD)/PRBS = %.1f %%\n", diff * 100);
    CHECK(diff > 0.10);
    CHECK(meas::pd_eye_height(h, main_k, A) < r.eye_v);

    std::printf("%s\n", fails ? "test_pd: FAILED" : "test_pd: ok");
    return fails ? 1 : 0;
}
