// check.h: the small checking helpers shared by the measurement tests (not globbed as a test itself).
// CHECK(c) counts a failed condition, NEAR(a, b, tol) a value off by more than tol, throws(f) tells whether f
// stops with meas::Error (a missing or garbled input must). Each test returns fails ? 1 : 0.
#pragma once
#include <cmath>
#include <cstdio>

#include "wave.h"

static int fails = 0;
#define CHECK(c) do { if (!(c)) { std::printf("FAIL %s:%d %s\n", __FILE__, __LINE__, #c); ++fails; } } while (0)
#define NEAR(a, b, tol) do { double a_ = (a), b_ = (b); if (!(std::fabs(a_ - b_) <= (tol))) { \
    std::printf("FAIL %s:%d %s = %.9g, expected %.9g ± %.3g\n", __FILE__, __LINE__, #a, a_, b_, double(tol)); ++fails; } } while (0)

template <class F> static bool throws(F f) {
    try { f(); } catch (const meas::Error& e) { std::printf("  (fails as it should: %s)\n", e.what()); return true; }
    return false;
}
