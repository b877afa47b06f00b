// Waveform reader tests
#include <cmath>
#include <cstdio>

#include "wave.h"

#include "check.h"

int main() {
    TempDir dir("test_wave");

    // Interpolate v = 2 t; a swapped column would give 0.75 at 1.5.
    std::printf("a known ramp\n");
    meas::Wave w = meas::read_wave(dir.write("ramp", "* header\n0 0\n1 2\n2 4\n"));
    NEAR(w.at(1.5), 3.0, 1e-12);
    NEAR(w.at(0.25), 0.5, 1e-12);

    // Read the second vector of a two-vector wrdata file (columns t a t b).
    std::string two = dir.write("two", "0 1 0 10\n1 1 1 20\n");
    NEAR(meas::read_wave(two, 3).at(0.5), 15.0, 1e-12);

    std::printf("inputs that must fail, each one change from a file that reads\n");
    CHECK(fails_with("no column 4 (it has 4)", [&] { meas::read_wave(two, 4); }));
    CHECK(fails_with("outside its time span", [&] { w.at(2.5); }));
    CHECK(fails_with("missing: cannot open", [&] { meas::read_wave(dir.file("missing")); }));
    CHECK(runs([&] { meas::read_wave(dir.write("good", "0 0\n1 2\n2 3\n")); }));
    CHECK(fails_with("garbled:2: not a number: '2x'", [&] { meas::read_wave(dir.write("garbled", "0 0\n1 2x\n2 3\n")); }));
    CHECK(fails_with("short:2: 1 columns, expected 2", [&] { meas::read_wave(dir.write("short", "0 0\n1\n2 3\n")); }));
    CHECK(fails_with("back: time goes backwards at data row 3", [&] { meas::read_wave(dir.write("back", "0 0\n2 2\n1 3\n")); }));
    CHECK(fails_with("empty: no data", [&] { meas::read_wave(dir.write("empty", "* nothing\n")); }));

    std::printf("%s\n", fails ? "test_wave: FAILED" : "test_wave: ok");
    return fails ? 1 : 0;
}
