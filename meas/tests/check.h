// Checking helpers of the measurement tests
#pragma once
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include "wave.h"

static int fails = 0;
#define CHECK(c) do { if (!(c)) { std::printf("FAIL %s:%d %s\n", __FILE__, __LINE__, #c); ++fails; } } while (0)
#define NEAR(a, b, tol) do { double a_ = (a), b_ = (b); if (!(std::fabs(a_ - b_) <= (tol))) { \
    std::printf("FAIL %s:%d %s = %.9g, expected %.9g ± %.3g\n", __FILE__, __LINE__, #a, a_, b_, double(tol)); ++fails; } } while (0)

// Run f, which must stop with meas::Error carrying `expected` in its message. A different error, or the
// right exception with another message, counts as a failure to avoid passing on an unrelated defect.
template <class F> static bool fails_with(const std::string& expected, F f) {
    try {
        f();
    } catch (const meas::Error& e) {
        std::string m = e.what();
        if (m.find(expected) != std::string::npos) {
            std::printf("  fails as it should: %s\n", m.c_str());
            return true;
        }
        std::printf("  fails with another message: '%s', expected '%s'\n", m.c_str(), expected.c_str());
        return false;
    }
    std::printf("  no error, expected '%s'\n", expected.c_str());
    return false;
}

// Run f, which must not throw.
template <class F> static bool runs(F f) {
    try {
        f();
    } catch (const std::exception& e) {
        std::printf("  unexpected error: %s\n", e.what());
        return false;
    }
    return true;
}

// A fresh folder of the test's own under the system's temporary directory, removed when the test passes.
// Kept on a failure so that its files can be read.
class TempDir {
public:
    explicit TempDir(const char* test) {
        std::string pattern = (std::filesystem::temp_directory_path() / (std::string(test) + ".XXXXXX")).string();
        if (!mkdtemp(pattern.data())) {
            std::printf("FAIL %s: cannot make a temporary folder from %s\n", test, pattern.c_str());
            std::exit(1);
        }
        path_ = pattern;
    }
    ~TempDir() {
        if (fails) std::printf("  files kept in %s\n", path_.c_str());
        else std::filesystem::remove_all(path_);
    }
    std::string file(const std::string& name) const { return path_ + "/" + name; }
    std::string write(const std::string& name, const std::string& text) const {
        std::string p = file(name);
        std::ofstream(p) << text;
        return p;
    }

private:
    std::string path_;
};
