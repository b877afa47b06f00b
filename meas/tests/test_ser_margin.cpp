// Timing window sweep tests
#include <cmath>
#include <cstdio>

#include "ser_margin.h"

#include "check.h"


static const double ps = 1e-12, V = 0.7;

// A pulse from 100 ps to 162.5 ps with 4 ps ramps; its falling edge moves earlier by (12 - s)/2 ps when the
// data edge is at s < 12 ps after the close (a hold push-out), and a data edge later than 150 ps before
// the next open (at 287.5 ps) adds a glitch to 0.5 V there (a setup failure).
static meas::Wave model(double s) {
    meas::Wave w;
    double fall = 162.5 * ps - (s < 12 * ps ? (12 * ps - s) / 2 : 0);
    auto pt = [&](double t, double v) { w.t.push_back(t); w.v.push_back(v); };
    pt(0, 0); pt(98 * ps, 0); pt(102 * ps, V); pt(fall - 2 * ps, V); pt(fall + 2 * ps, 0);
    if (s > 150 * ps) { pt(286 * ps, 0); pt(288 * ps, 0.5); pt(290 * ps, 0); }
    pt(400 * ps, 0);
    return w;
}

int main() {
    std::vector<double> sh;
    std::vector<meas::Wave> out;
    for (int i = 0; i <= 80; ++i) { sh.push_back((-10 + 2.5 * i) * ps); out.push_back(model(sh.back())); }
    size_t ref = 30;   // 65 ps
    // limit 3.125 ps: push-out (12 - s)/2 > 3.125 below s = 5.75 ps: first right copy 7.5 ps;
    // the glitch fails above 150 ps: last right copy 150 ps
    auto w = meas::sweep_window(sh, out, ref, V, 0, 400 * ps, 3.125 * ps);
    CHECK(std::fabs(w.lo - 7.5 * ps) < 1e-15 && std::fabs(w.hi - 150 * ps) < 1e-15);
    CHECK(!w.lo_open && !w.hi_open);
    // a limit twice as wide moves only the push-out end: (12 - s)/2 > 6.25 below s = -0.5: first -0 ps... 0 ps
    auto w2 = meas::sweep_window(sh, out, ref, V, 0, 400 * ps, 6.25 * ps);
    CHECK(std::fabs(w2.lo - 0 * ps) < 1e-15 && std::fabs(w2.hi - 150 * ps) < 1e-15);
    // the same copies in reverse order give the same window
    std::vector<double> shr(sh.rbegin(), sh.rend());
    std::vector<meas::Wave> outr(out.rbegin(), out.rend());
    auto w3 = meas::sweep_window(shr, outr, sh.size() - 1 - ref, V, 0, 400 * ps, 3.125 * ps);
    CHECK(std::fabs(w3.lo - 7.5 * ps) < 1e-15 && std::fabs(w3.hi - 150 * ps) < 1e-15);
    // a sweep that stops at 100 ps: the high end is open
    std::vector<double> sh4(sh.begin(), sh.begin() + 45);
    std::vector<meas::Wave> out4(out.begin(), out.begin() + 45);
    auto w4 = meas::sweep_window(sh4, out4, ref, V, 0, 400 * ps, 3.125 * ps);
    CHECK(w4.hi_open && !w4.lo_open && std::fabs(w4.hi - 100 * ps) < 1e-15);
    // crossings: directions and times of a known pulse
    auto c = meas::crossings(model(65 * ps), 0.35, 0, 400 * ps);
    CHECK(c.size() == 2 && c[0].rising && !c[1].rising && std::fabs(c[0].t - 100 * ps) < 1e-15 &&
          std::fabs(c[1].t - 162.5 * ps) < 1e-15);
    // bad inputs, each one change from the first sweep
    std::printf("inputs that must fail, each one change from the first sweep\n");
    CHECK(fails_with("80 shifts for 81", [&] {
        meas::sweep_window(std::vector<double>(sh.begin(), sh.end() - 1), out, ref, V, 0, 400 * ps, 3.125 * ps);
    }));
    CHECK(fails_with("no reference copy 200", [&] { meas::sweep_window(sh, out, 200, V, 0, 400 * ps, 3.125 * ps); }));
    CHECK(fails_with("the span is empty or outside the waveform",
                     [&] { meas::sweep_window(sh, out, ref, V, 0, 500 * ps, 3.125 * ps); }));
    std::vector<double> dup = sh;
    dup[1] = dup[0];
    CHECK(fails_with("repeated shift", [&] { meas::sweep_window(dup, out, ref, V, 0, 400 * ps, 3.125 * ps); }));
    std::printf("%s\n", fails ? "test_ser_margin: FAILED" : "test_ser_margin: ok");
    return fails ? 1 : 0;
}
