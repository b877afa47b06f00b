// eye: PAM4 sub-eyes at one phase
#include "eye.h"

#include <algorithm>
#include <limits>
#include <string>

#include "wave.h"

namespace meas {

void LevelStats::add(int level, double y) {
    if (level < 0 || level > 3) throw Error("level " + std::to_string(level) + " is not 0..3");
    size_t L = size_t(level);
    if (n[L] == 0) {
        lo[L] = y;
        hi[L] = y;
    } else {
        lo[L] = std::min(lo[L], y);
        hi[L] = std::max(hi[L], y);
    }
    ++n[L];
    sum[L] += y;
}

double LevelStats::mean(int level) const {
    if (level < 0 || level > 3) throw Error("level " + std::to_string(level) + " is not 0..3");
    if (n[size_t(level)] == 0) throw Error("level " + std::to_string(level) + " has no sample");
    return sum[size_t(level)] / double(n[size_t(level)]);
}

LevelStats level_stats(const std::vector<double>& y, const std::vector<int>& lv) {
    if (y.size() != lv.size()) throw Error("samples and levels differ in number");
    LevelStats s;
    for (size_t k = 0; k < y.size(); ++k) s.add(lv[k], y[k]);
    return s;
}

static void need_all_levels(const LevelStats& s) {
    for (int L = 0; L < 4; ++L)
        if (s.n[size_t(L)] == 0) throw Error("level " + std::to_string(L) + " has no sample");
}

// Lowest sample of levels i+1..3 and highest of levels 0..i.
static void bounds(const LevelStats& s, int i, double& upper_lo, double& lower_hi) {
    upper_lo = std::numeric_limits<double>::infinity();
    lower_hi = -std::numeric_limits<double>::infinity();
    for (int L = 0; L < 4; ++L) {
        if (L > i) upper_lo = std::min(upper_lo, s.lo[size_t(L)]);
        else lower_hi = std::max(lower_hi, s.hi[size_t(L)]);
    }
}

std::array<double, 3> subeye_heights(const LevelStats& s) {
    need_all_levels(s);
    std::array<double, 3> h{};
    for (int i = 0; i < 3; ++i) {
        double up, low;
        bounds(s, i, up, low);
        h[size_t(i)] = up - low;
    }
    return h;
}

std::array<double, 3> midway_thresholds(const LevelStats& s) {
    std::array<double, 3> t{};
    for (int i = 0; i < 3; ++i) t[size_t(i)] = 0.5 * (s.mean(i) + s.mean(i + 1));
    return t;
}

double subeye_margin(const LevelStats& s, int i, double thr) {
    need_all_levels(s);
    if (i < 0 || i > 2) throw Error("sub-eye " + std::to_string(i) + " is not 0..2");
    double up, low;
    bounds(s, i, up, low);
    return std::min(up - thr, thr - low);
}

}  // namespace meas
