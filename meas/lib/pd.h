// The peak-distortion (PD) eye of a PAM4 link: the worst case over every symbol pattern, from the pulse
// response sampled at the cursors. A received sample is y = a_0·h_0 + Σ_{k≠0} a_k·h_k with each a drawn
// from the four level amplitudes; sub-eye i (between levels i and i+1) is
//   lowest upper:  min_{L>i} a_L·h_0 + Σ_{k≠0} min(a_min·h_k, a_max·h_k)
//   highest lower: max_{L≤i} a_L·h_0 + Σ_{k≠0} max(a_min·h_k, a_max·h_k)
// and, with h_0 > 0, height_i = (a_{i+1} − a_i)·h_0 − (a_max − a_min)·Σ_{k≠0} |h_k|.
// A PRBS run meets only the patterns it sends, so its eye is larger (DR-12): the two are different figures.
#pragma once
#include <array>
#include <cstddef>
#include <vector>

namespace meas {

// h: pulse response at the cursors (V per unit amplitude), h[main] the main cursor; levels: the four
// amplitudes of levels 0..3, strictly increasing. Throws Error otherwise.
std::array<double, 3> pd_subeye_heights(const std::vector<double>& h, size_t main,
                                        const std::vector<double>& levels);

// The smallest of the three.
double pd_eye_height(const std::vector<double>& h, size_t main, const std::vector<double>& levels);

}  // namespace meas
