// Error-rate statistics
#pragma once
#include <array>
#include <cstddef>
#include <vector>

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

// Q(x) = erfc(x / sqrt 2) / 2
double q_function(double x);

// Error-rate estimate of a run of far-end samples against the receiver's thresholds. Each sample carries
// the receiver's noise and the TX jitter through the wave's slope at the sampling instant.
class ErrorRateTally {
public:
    explicit ErrorRateTally(const NoiseAssumptions& noise = {}) : noise_(noise) {}

    // Adds symbols first.. of a block; those before first only settle the link. Throws ParamError on
    // unequal lengths or a level outside 0..3.
    void add(const std::vector<double>& samples, const std::vector<double>& slopes, const std::vector<int>& levels,
             const std::array<double, 3>& thresholds, std::size_t first = 0);

    long symbols() const { return symbols_; }

    // mean of the samples of one level
    double level_mean(int level) const { return count_[level] ? sum_[level] / double(count_[level]) : 0; }

    // smallest sub-eye: min over i of (lowest sample of a level above threshold i - highest below it)
    double eye_height() const;
    int smallest_subeye() const;

    // smallest distance to a threshold over the sample's sigma
    double q_worst() const { return q_worst_; }
    double sigma_at_worst() const { return sigma_worst_; }

    // margin = min_n (d_n - Q sigma_n), d_n the distance of sample n to its nearer threshold
    double margin() const { return margin_; }

    // BER = (1 / 2N) sum_n P_n, P_n = Q(d_up,n / sigma_n) + Q(d_down,n / sigma_n): with Gray coding an
    // error to a neighbouring level costs one of the symbol's two bits
    double bit_error_rate() const { return symbols_ ? error_sum_ / (2.0 * double(symbols_)) : 0; }

    // BER had every symbol the worst sample's distance and sigma, on one side: Q(q_worst) / 2
    double worst_bit_error_rate() const { return q_function(q_worst_) / 2; }

private:
    double eye_height_at(int subeye) const;

    NoiseAssumptions noise_;
    long symbols_ = 0;
    double error_sum_ = 0;
    double q_worst_ = 1e300, sigma_worst_ = 0, margin_ = 1e300;
    std::array<double, 4> sum_{};
    std::array<long, 4> count_{};
    std::array<double, 4> lowest_{1e300, 1e300, 1e300, 1e300};
    std::array<double, 4> highest_{-1e300, -1e300, -1e300, -1e300};
};

}  // namespace model
