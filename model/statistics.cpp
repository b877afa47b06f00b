// Error-rate statistics
#include "statistics.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "params.h"

namespace model {

Margin error_rate_margin(double eye_height_v, double slope_v_per_s, const NoiseAssumptions& noise) {
    Margin margin;

    // sigma = sqrt(sigma_n^2 + (slope sigma_j)^2)
    double jitter_v = slope_v_per_s * noise.jitter_rms_s;
    margin.sigma_v = std::sqrt(noise.noise_rms_v * noise.noise_rms_v + jitter_v * jitter_v);

    // margin = H/2 - Q sigma
    margin.margin_v = eye_height_v / 2 - noise.q * margin.sigma_v;
    return margin;
}

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

void ErrorRateTally::add(const std::vector<double>& samples, const std::vector<double>& slopes,
                         const std::vector<int>& levels, const std::array<double, 3>& thresholds, size_t first) {
    if (samples.size() != levels.size() || slopes.size() != levels.size())
        throw ParamError("error-rate tally: " + std::to_string(samples.size()) + " samples, " +
                         std::to_string(slopes.size()) + " slopes and " + std::to_string(levels.size()) +
                         " levels");
    for (size_t n = first; n < levels.size(); ++n) {
        const int level = levels[n];
        if (level < 0 || level > 3)
            throw ParamError("error-rate tally: level " + std::to_string(level) + " out of 0..3");
        const double v = samples[n];

        // sigma_n = sqrt(sigma_noise^2 + (slope_n sigma_j)^2)
        const double jitter_v = slopes[n] * noise_.jitter_rms_s;
        const double sigma = std::sqrt(noise_.noise_rms_v * noise_.noise_rms_v + jitter_v * jitter_v);

        // d_up = t_L - v below the next level, d_down = v - t_(L-1) above the last one
        double nearer = 1e300, probability = 0;
        if (level < 3) {
            const double up = thresholds[level] - v;
            nearer = std::min(nearer, up);
            probability += q_function(up / sigma);
        }
        if (level > 0) {
            const double down = v - thresholds[level - 1];
            nearer = std::min(nearer, down);
            probability += q_function(down / sigma);
        }
        error_sum_ += probability;

        if (nearer / sigma < q_worst_) {
            q_worst_ = nearer / sigma;
            sigma_worst_ = sigma;
        }
        margin_ = std::min(margin_, nearer - noise_.q * sigma);
        sum_[level] += v;
        ++count_[level];
        lowest_[level] = std::min(lowest_[level], v);
        highest_[level] = std::max(highest_[level], v);
        ++symbols_;
    }
}

// sub-eye i = min_(L > i) lowest_L - max_(L <= i) highest_L
double ErrorRateTally::eye_height_at(int subeye) const {
    double upper = *std::min_element(lowest_.begin() + subeye + 1, lowest_.end());
    double lower = *std::max_element(highest_.begin(), highest_.begin() + subeye + 1);
    return upper - lower;
}

double ErrorRateTally::eye_height() const { return eye_height_at(smallest_subeye()); }

int ErrorRateTally::smallest_subeye() const {
    int smallest = 0;
    for (int i = 1; i < 3; ++i)
        if (eye_height_at(i) < eye_height_at(smallest)) smallest = i;
    return smallest;
}

}  // namespace model
