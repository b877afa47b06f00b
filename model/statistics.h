// Error-rate statistics
#pragma once

namespace model {

// Assumptions of the 1e-12 estimate
struct NoiseAssumptions {
    double jitter_rms_s = 0.25e-12;   // random jitter at the TX
    double noise_rms_v = 1.0e-3;      // noise at the receiver input
    double q = 7.03;                  // Q at an error rate of 1e-12
};

struct Margin {
    double sigma_v = 0;
    double margin_v = 0;
};

// margin = H/2 - Q sigma, sigma = sqrt(sigma_n^2 + (slope sigma_j)^2)
Margin error_rate_margin(double eye_height_v, double slope_v_per_s, const NoiseAssumptions& noise = {});

}  // namespace model
