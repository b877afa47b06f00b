// Error-rate statistics
#include "statistics.h"

#include <cmath>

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

}  // namespace model
