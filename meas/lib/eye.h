// eye: PAM4 sub-eyes at one phase
#pragma once
#include <array>
#include <cstddef>
#include <vector>

namespace meas {

struct LevelStats {
    std::array<size_t, 4> n{};
    std::array<double, 4> sum{}, lo{}, hi{};
    void add(int level, double y);
    double mean(int level) const;  // throws Error when the level has no sample
};

// Statistics of samples y[k] labelled lv[k] (0..3; any other label throws).
LevelStats level_stats(const std::vector<double>& y, const std::vector<int>& lv);

// Sub-eye i lies between levels i and i+1 (0 = lowest). Its height is the lowest sample of the levels above
// it less the highest sample of the levels below it, because a slicer at that boundary sees every level.
// Heights of the three sub-eyes (V); throws Error when a level has no sample.
std::array<double, 3> subeye_heights(const LevelStats& s);

// Thresholds midway between adjacent level means.
std::array<double, 3> midway_thresholds(const LevelStats& s);

// margin = min(lowest upper − thr, thr − highest lower)
// Margin of sub-eye i at threshold thr (V): > 0 when open.
double subeye_margin(const LevelStats& s, int i, double thr);

}  // namespace meas
