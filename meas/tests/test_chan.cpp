// Channel loss and pulse tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>

#include "chan_sparam.h"

#include "check.h"


static const double PI = 3.14159265358979323846;
using meas::cplx;

static TempDir* dir = nullptr;
static std::string path(const char* name) { return dir->file(name); }

// S21 sweep written as ngspice wrdata does for a complex vector: f Re Im.
static std::string write_s21(const char* name, std::function<cplx(double)> h, double f0, double f1, size_t n,
                             bool swap_re_im = false) {
    std::string p = path(name);
    std::ofstream o(p);
    o.precision(12);
    for (size_t i = 0; i < n; ++i) {
        double f = f0 + (f1 - f0) * double(i) / double(n - 1);
        cplx s = h(f);
        if (swap_re_im) o << f << " " << s.imag() << " " << s.real() << "\n";
        else o << f << " " << s.real() << " " << s.imag() << "\n";
    }
    return p;
}

// A unit trapezoid: 0 until td, up in tr, flat for pw, down in tf.
struct Trap { double a = 0.5, td = 100e-12, tr = 10e-12, pw = 52.5e-12, tf = 10e-12; };
static double ramp(double t) { return t > 0 ? t : 0; }
static double trap(const Trap& p, double t) {
    double t2 = p.td + p.tr + p.pw;
    return p.a / p.tr * (ramp(t - p.td) - ramp(t - p.td - p.tr)) - p.a / p.tf * (ramp(t - t2) - ramp(t - t2 - p.tf));
}
// The pole's response to a ramp t u(t): g(t) = t - tau (1 - exp(-t/tau)); superposed for the trapezoid.
static double trap_rc(const Trap& p, double tau, double t) {
    auto g = [tau](double x) { return x > 0 ? x - tau * (1 - std::exp(-x / tau)) : 0.0; };
    double t2 = p.td + p.tr + p.pw;
    return p.a / p.tr * (g(t - p.td) - g(t - p.td - p.tr)) - p.a / p.tf * (g(t - t2) - g(t - t2 - p.tf));
}

// A transient as wrdata writes two vectors: t vin t vout, every 0.5 ps to tstop.
static std::string write_tran(const char* name, std::function<double(double)> vin, std::function<double(double)> vout,
                              double tstop = 4e-9) {
    std::string p = path(name);
    std::ofstream o(p);
    o.precision(12);
    for (size_t i = 0; i * 0.5e-12 <= tstop * (1 + 1e-9); ++i) {
        double t = double(i) * 0.5e-12;
        o << t << " " << vin(t) << " " << t << " " << vout(t) << "\n";
    }
    return p;
}

// A flat bump of height h over t0 +- 10 ps, with 5 ps edges.
static double bump(double t, double t0, double h) {
    double d = std::fabs(t - t0);
    return d <= 10e-12 ? h : d >= 15e-12 ? 0 : h * (15e-12 - d) / 5e-12;
}

int main() {
    TempDir temp("test_chan");
    dir = &temp;
    const double fc = 5e9, tau = 1 / (2 * PI * fc), T = 100e-12;
    auto att = [](double f) { return std::pow(10.0, -8.0 / 20) * std::polar(1.0, -2 * PI * f * 100e-12); };
    auto pole = [&](double f) { return std::polar(1.0, -2 * PI * f * T) / cplx(1.0, f / fc); };

    // ---- loss ----
    meas::Sparam a = meas::read_s21(write_s21("att", att, 25e6, 200e9, 8000));
    NEAR(meas::loss_db_at(a, 8e9), 8.0, 1e-6);
    NEAR(meas::loss_db_at(a, 3.3e9), 8.0, 1e-6);
    meas::Sparam rc = meas::read_s21(write_s21("rc", pole, 25e6, 200e9, 8000));
    NEAR(meas::loss_db_at(rc, 8e9), 10 * std::log10(1 + 2.56), 1e-3);
    NEAR(meas::loss_db_at(rc, 1e9), 10 * std::log10(1 + 0.04), 1e-3);
    // Off the grid: 8.01 GHz lies between two points.
    NEAR(meas::loss_db_at(rc, 8.0123e9), 10 * std::log10(1 + std::pow(8.0123 / 5, 2)), 1e-3);
    CHECK(fails_with("1e+06 Hz lies outside the sweep", [&] { meas::loss_db_at(rc, 1e6); }));
    CHECK(fails_with("3e+11 Hz lies outside the sweep", [&] { meas::loss_db_at(rc, 300e9); }));

    // ---- fft ----
    std::vector<cplx> x(16, 0.0);
    x[0] = 1;
    meas::fft(x, false);
    for (auto v : x) NEAR(std::abs(v - cplx(1, 0)), 0, 1e-12);
    for (size_t n = 0; n < 16; ++n) x[n] = std::cos(2 * PI * 3 * double(n) / 16) + 0.25 * double(n);
    auto y = x;
    meas::fft(y, false);
    // bin 3 of a unit cosine is N/2 = 8; the ramp adds 0.25 * sum n e^{-j 2 pi 3 n/16} = 0.25 * (-16 / (1 - w^3))
    cplx w3 = std::polar(1.0, -2 * PI * 3 / 16);
    cplx ramp3 = 0.25 * (-16.0 / (1.0 - w3));
    NEAR(std::abs(y[3] - (cplx(8, 0) + ramp3)), 0, 1e-9);
    meas::fft(y, true);
    for (size_t n = 0; n < 16; ++n) NEAR(std::abs(y[n] - x[n]), 0, 1e-12);
    std::vector<cplx> odd(12, 0.0);
    CHECK(fails_with("length 12 is not a power of two", [&] { meas::fft(odd, false); }));

    // ---- pulse ----
    Trap p;
    auto vin = [&](double t) { return trap(p, t); };
    auto exact = [&](double t) { return trap_rc(p, tau, t - T); };
    auto wave = [](const std::string& f, size_t c) { return meas::read_wave(f, c); };
    std::string good = write_tran("good", vin, exact);
    meas::PulseCheck r = meas::compare_pulse(rc, wave(good, 1), wave(good, 3));
    std::printf("exact pole: error %.4f %%, peak %.5g V at %.4g s\n", r.error_pct, r.peak, r.t_peak);
    CHECK(r.error_pct < 0.5);
    // The peak of the closed form, found on a fine grid.
    double pk = 0, tpk = 0;
    for (double t = 0; t < 1e-9; t += 0.05e-12)
        if (exact(t) > pk) { pk = exact(t); tpk = t; }
    NEAR(r.peak, pk, 0.005 * pk);
    NEAR(r.t_peak, tpk, 2.5e-12);
    NEAR(r.dt, 2.5e-12, 1e-18);

    std::string twice = write_tran("twice", vin, [&](double t) { return 2 * exact(t); });
    NEAR(meas::compare_pulse(rc, wave(twice, 1), wave(twice, 3)).error_pct, 100, 1.0);
    std::string late = write_tran("late", vin, [&](double t) { return exact(t - 62.5e-12); });
    CHECK(meas::compare_pulse(rc, wave(late, 1), wave(late, 3)).error_pct > 50);
    // Input and output columns swapped.
    std::string swapped = write_tran("swapped", exact, vin);
    CHECK(meas::compare_pulse(rc, wave(swapped, 1), wave(swapped, 3)).error_pct > 50);
    // The sign of the phase: exp(+j w T) / (1 - j f/fc) runs backwards in time.
    meas::Sparam conj = meas::read_s21(write_s21("conj", [&](double f) { return std::conj(pole(f)); }, 25e6, 200e9, 8000));
    CHECK(meas::compare_pulse(conj, wave(good, 1), wave(good, 3)).error_pct > 20);
    // Re and Im swapped in the sweep: the phase is wrong even though |S21| is right.
    meas::Sparam reim = meas::read_s21(write_s21("reim", pole, 25e6, 200e9, 8000, true));
    try {
        CHECK(meas::compare_pulse(reim, wave(good, 1), wave(good, 3)).error_pct > 20);
    } catch (const meas::Error& e) {
        std::printf("  swapped re/im refused: %s\n", e.what());
    }

    // Two bumps of 2 % and -4 % of the peak, then the other way round: both read 4 %, at the larger one.
    const double t1 = 600e-12, t2 = 1500e-12;
    std::string b1 = write_tran("b1", vin, [&](double t) { return exact(t) + bump(t, t1, 0.02 * pk) + bump(t, t2, -0.04 * pk); });
    std::string b2 = write_tran("b2", vin, [&](double t) { return exact(t) + bump(t, t1, -0.04 * pk) + bump(t, t2, 0.02 * pk); });
    meas::PulseCheck r1 = meas::compare_pulse(rc, wave(b1, 1), wave(b1, 3));
    meas::PulseCheck r2 = meas::compare_pulse(rc, wave(b2, 1), wave(b2, 3));
    NEAR(r1.error_pct, 4.0, 0.3);
    NEAR(r2.error_pct, 4.0, 0.3);
    NEAR(r1.t_worst, t2, 12e-12);
    NEAR(r2.t_worst, t1, 12e-12);

    // ---- inputs that must fail ----
    std::printf("inputs that must fail, each one change from an input that passes\n");
    CHECK(fails_with("missing_file: cannot open", [&] { meas::read_s21(path("missing_file")); }));
    {
        std::ofstream(path("valid")) << "1e9 0.5 0.1\n2e9 0.4 0.1\n3e9 0.3 0.1\n";
        CHECK(runs([&] { meas::read_s21(path("valid")); }));
        std::ofstream(path("garbled")) << "1e9 0.5 0.1\n2e9 0.4x 0.1\n3e9 0.3 0.1\n";
        CHECK(fails_with("garbled:2: not a number: '0.4x'", [&] { meas::read_s21(path("garbled")); }));
        std::ofstream(path("falling")) << "1e9 0.5 0.1\n2e9 0.4 0.1\n1.5e9 0.3 0.1\n";
        CHECK(fails_with("falling: frequency does not rise at data row 3", [&] { meas::read_s21(path("falling")); }));
        std::ofstream(path("twocol")) << "1e9 0.5\n2e9 0.4\n3e9 0.3\n";
        CHECK(fails_with("twocol:1: 2 columns, expected 3", [&] { meas::read_s21(path("twocol")); }));
        std::ofstream(path("one")) << "1e9 0.5 0.1\n";
        CHECK(fails_with("one: fewer than two frequencies", [&] { meas::read_s21(path("one")); }));
    }
    // 1 ns of delay on 0.5 GHz steps turns 180 degrees a step.
    meas::Sparam coarse = meas::read_s21(write_s21("coarse", [](double f) { return std::polar(0.5, -2 * PI * f * 1e-9); }, 0.1e9, 200e9, 400));
    CHECK(fails_with("the sweep is too coarse for the delay", [&] { meas::compare_pulse(coarse, wave(good, 1), wave(good, 3)); }));
    // A sweep to 50 GHz cannot serve a 2.5 ps grid (Nyquist 200 GHz); it can serve a 10 ps one.
    meas::Sparam shortsweep = meas::read_s21(write_s21("short", pole, 25e6, 50e9, 2000));
    CHECK(runs([&] { meas::compare_pulse(shortsweep, wave(good, 1), wave(good, 3)); }));
    CHECK(fails_with("below the Nyquist frequency of a 2.5e-12 s grid",
                     [&] { meas::compare_pulse(shortsweep, wave(good, 1), wave(good, 3), 2.5e-12); }));
    // A step is no pulse.
    std::string step = write_tran("step", [](double t) { return t > 100e-12 ? 0.5 : 0.0; }, exact);
    CHECK(fails_with("does not start and end at rest", [&] { meas::compare_pulse(rc, wave(step, 1), wave(step, 3)); }));

    std::printf("%s\n", fails ? "test_chan: FAILED" : "test_chan: ok");
    return fails ? 1 : 0;
}
