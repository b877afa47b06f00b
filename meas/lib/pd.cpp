// pd: peak-distortion eye
#include "pd.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "wave.h"

namespace meas {

std::array<double, 3> pd_subeye_heights(const std::vector<double>& h, size_t main,
                                        const std::vector<double>& levels) {
    if (levels.size() != 4) throw Error("pd: four level amplitudes needed");
    for (size_t L = 0; L + 1 < 4; ++L)
        if (!(levels[L] < levels[L + 1])) throw Error("pd: level amplitudes must increase from level 0 to 3");
    if (main >= h.size()) throw Error("pd: the main cursor lies outside the pulse response");
    for (double x : h)
        if (!std::isfinite(x)) throw Error("pd: a cursor is not a number");
    const double amin = levels.front(), amax = levels.back();
    // Σ over the other cursors of the smallest and the largest contribution each can make.
    double isi_lo = 0, isi_hi = 0;
    for (size_t k = 0; k < h.size(); ++k) {
        if (k == main) continue;
        isi_lo += std::min(amin * h[k], amax * h[k]);
        isi_hi += std::max(amin * h[k], amax * h[k]);
    }
    std::array<double, 3> out{};
    for (size_t i = 0; i < 3; ++i) {
        double up = std::numeric_limits<double>::infinity(), low = -up;
        for (size_t L = 0; L < 4; ++L) {
            if (L > i) up = std::min(up, levels[L] * h[main]);
            else low = std::max(low, levels[L] * h[main]);
        }
        out[i] = (up + isi_lo) - (low + isi_hi);
    }
    return out;
}

double pd_eye_height(const std::vector<double>& h, size_t main, const std::vector<double>& levels) {
    auto s = pd_subeye_heights(h, main, levels);
    return *std::min_element(s.begin(), s.end());
}

}  // namespace meas
