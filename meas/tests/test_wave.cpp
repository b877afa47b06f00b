// wave: a known ramp interpolates exactly; a garbled number, a short row, a missing file and a time that
// goes backwards each fail.
#include <cmath>
#include <cstdio>
#include <fstream>

#include "wave.h"

static int fails = 0;
#define CHECK(c) do { if (!(c)) { std::printf("FAIL %s:%d %s\n", __FILE__, __LINE__, #c); ++fails; } } while (0)

static std::string write(const char* name, const char* text) {
    std::string p = std::string("/tmp/brafi_test_wave_") + name;
    std::ofstream(p) << text;
    return p;
}

template <class F> static bool throws(F f) {
    try { f(); } catch (const meas::Error&) { return true; }
    return false;
}

int main() {
    // v = 2 t: at 1.5 the answer is 3, and a swapped column would give 0.75.
    auto p = write("ramp", "* header\n0 0\n1 2\n2 4\n");
    meas::Wave w = meas::read_wave(p);
    CHECK(std::fabs(w.at(1.5) - 3.0) < 1e-12);
    CHECK(std::fabs(w.at(0.25) - 0.5) < 1e-12);
    // Second vector of a two-vector wrdata file: columns t a t b.
    auto p2 = write("two", "0 1 0 10\n1 1 1 20\n");
    CHECK(std::fabs(meas::read_wave(p2, 3).at(0.5) - 15.0) < 1e-12);
    CHECK(throws([&] { meas::read_wave(p2, 4); }));
    CHECK(throws([&] { w.at(2.5); }));
    CHECK(throws([&] { meas::read_wave("/tmp/brafi_test_wave_missing_file"); }));
    CHECK(throws([&] { meas::read_wave(write("garbled", "0 0\n1 2x\n")); }));
    CHECK(throws([&] { meas::read_wave(write("short", "0 0\n1\n")); }));
    CHECK(throws([&] { meas::read_wave(write("back", "0 0\n2 1\n1 2\n")); }));
    CHECK(throws([&] { meas::read_wave(write("empty", "* nothing\n")); }));
    std::printf("%s\n", fails ? "test_wave: FAILED" : "test_wave: ok");
    return fails ? 1 : 0;
}
