// pd: peak-distortion eye
#pragma once
#include <array>
#include <cstddef>
#include <vector>

namespace meas {

// worst case over every pattern, y = a_0·h_0 + Σ_{k≠0} a_k·h_k with each a one of the four level amplitudes
//   lowest upper:  min_{L>i} a_L·h_0 + Σ_{k≠0} min(a_min·h_k, a_max·h_k)
//   highest lower: max_{L≤i} a_L·h_0 + Σ_{k≠0} max(a_min·h_k, a_max·h_k)
//   height_i = (a_{i+1} − a_i)·h_0 − (a_max − a_min)·Σ_{k≠0} |h_k|, with h_0 > 0
// A PRBS run meets only the patterns it sends, so its eye is larger: the two are different figures.
// h: pulse response at the cursors (V per unit amplitude), h[main] the main cursor; levels: the four
// amplitudes of levels 0..3, strictly increasing. Throws Error otherwise.
std::array<double, 3> pd_subeye_heights(const std::vector<double>& h, size_t main,
                                        const std::vector<double>& levels);

// The smallest of the three.
double pd_eye_height(const std::vector<double>& h, size_t main, const std::vector<double>& levels);

}  // namespace meas
