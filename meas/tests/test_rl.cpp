// Return loss and Zout tests
#include <cmath>
#include <cstdio>
#include <fstream>

#include "rl.h"

#include "check.h"

static meas::Table sweep(double (*re)(double), double (*im)(double)) {
    meas::Table t;
    t.path = "synthetic";
    t.col.resize(3);
    for (int k = 0; k <= 1000; ++k) {  // 0 .. 10 GHz in 10 MHz steps, plus 1 MHz
        double f = k == 0 ? 1e6 : double(k) * 1e7;
        t.col[0].push_back(f);
        t.col[1].push_back(re(f));
        t.col[2].push_back(im(f));
    }
    return t;
}

static std::complex<double> rc(double f) {
    const double R = 100, C = 100e-15;
    return R / std::complex<double>(1, 2 * M_PI * f * R * C);
}

int main() {
    const double pi = M_PI;
    // Γ of a pure resistance: 50 ohm against 100 gives |Γ| = 1/3, 9.542 dB; 200 ohm the same.
    NEAR(meas::return_loss_db(50, 100), 20 * std::log10(3.0), 1e-12);
    NEAR(meas::return_loss_db(200, 100), 20 * std::log10(3.0), 1e-12);
    CHECK(meas::return_loss_db(100, 100) == meas::kRlPerfectDb);

    std::printf("100 ohm ∥ 100 fF: worst at 8 GHz\n");
    auto t = sweep([](double f) { return rc(f).real(); }, [](double f) { return rc(f).imag(); });
    double x = 2 * pi * 8e9 * 100 * 100e-15;
    double want = -20 * std::log10(x / std::sqrt(4 + x * x));
    NEAR(want, 12.261, 0.001);
    meas::RlWorst w = meas::worst_return_loss(t);
    NEAR(w.db, want, 1e-9);
    NEAR(w.f, 8e9, 1);
    // The same sweep with the sign of Im Z flipped (an inductive port) gives the same |Γ|.
    auto ti = t;
    for (double& v : ti.col[2]) v = -v;
    NEAR(meas::worst_return_loss(ti).db, want, 1e-9);

    std::printf("a mismatch fading with frequency: worst at 10 MHz\n");
    auto tf = sweep([](double f) { return 100 * (1 + 0.3 * std::exp(-f / 1e9)); }, [](double) { return 0.0; });
    double g = 0.3 * std::exp(-0.01) / (2 + 0.3 * std::exp(-0.01));
    NEAR(meas::worst_return_loss(tf).db, -20 * std::log10(g), 1e-9);
    NEAR(meas::worst_return_loss(tf).f, 10e6, 1);
    // A band edge between sweep points is interpolated: 10 MHz..5.005 GHz ends between 5.00 and 5.01 GHz.
    NEAR(meas::worst_return_loss(t, 100, 10e6, 5.005e9).f, 5.005e9, 1);

    std::printf("Zout per side\n");
    // 0.35 V open, 0.30 V drawing 1 mA: 50 ohm, the points in either order; a reversed current sign
    // gives -50 ohm, and a wrong one by a factor of 2 would read 25 or 100.
    NEAR(meas::zout_per_side(0.35, 0, 0.30, 1e-3), 50, 1e-9);
    NEAR(meas::zout_per_side(0.30, 1e-3, 0.35, 0), 50, 1e-9);
    NEAR(meas::zout_per_side(0.35, 0, 0.30, -1e-3), -50, 1e-9);
    NEAR(meas::zout_per_side(0.40, -1e-3, 0.34, 0.2e-3), 50, 1e-9);

    std::printf("inputs that must fail, each one change from the sweep above\n");
    CHECK(fails_with("draw the same current", [&] { meas::zout_per_side(0.35, 1e-3, 0.30, 1e-3); }));
    CHECK(fails_with("does not cover", [&] { meas::worst_return_loss(t, 100, 10e6, 12e9); }));
    CHECK(fails_with("does not cover", [&] { meas::worst_return_loss(t, 100, 0.5e6, 8e9); }));
    auto tb = t;
    std::swap(tb.col[0][10], tb.col[0][11]);
    CHECK(fails_with("frequency does not increase at data row 12", [&] { meas::worst_return_loss(tb); }));
    meas::Table t2 = t;
    t2.col.resize(2);
    CHECK(fails_with("a sweep needs three columns", [&] { meas::worst_return_loss(t2); }));
    TempDir dir("test_rl");
    CHECK(runs([&] { meas::worst_return_loss(dir.write("three", "1e6 100 0\n1e10 100 0\n")); }));
    CHECK(fails_with("two:1: 2 columns, expected 3", [&] {
        meas::worst_return_loss(dir.write("two", "1e6 100\n1e10 100\n"));
    }));
    CHECK(fails_with("missing: cannot open", [&] { meas::worst_return_loss(dir.file("missing")); }));

    std::printf("%s\n", fails ? "test_rl: FAILED" : "test_rl: ok");
    return fails ? 1 : 0;
}
