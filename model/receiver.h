// Receiver
#pragma once
#include <array>
#include <vector>

#include "channel.h"
#include "rx.h"

namespace model {

// Peak-distortion eye at the best phase
struct PdEye {
    double height = 0;                // smallest sub-eye, V
    int smallest = 0;                 // its index, 0 the lowest
    std::array<double, 3> subeye{};
    double phase = 0;                 // main cursor time after the symbol's edge, s
    double slope = 0;                 // |dv/dt| of the worst trajectory at the smallest sub-eye's edge, V/s
};

// Scans the main cursor over one UI around the pulse's peak for the largest smallest sub-eye
PdEye peak_distortion_eye(const Pulse& pulse, const std::vector<double>& levels, double ui = kUi);

// The receiver at one phase on a run of symbols: samples v(n T + phase), thresholds midway between the
// level means, decisions, and where asked the wave's slope at each sample
struct PhaseRun {
    std::vector<double> samples;
    std::vector<double> slopes;       // dv/dt, V/s; empty unless asked
    std::array<double, 3> thresholds{};
    std::vector<int> decided;
};

// t_i = (mean_i + mean_(i+1)) / 2, a level never sent counting as mean 0
std::array<double, 3> midway_thresholds(const std::vector<double>& samples, const std::vector<int>& levels);

// decision = the count of thresholds below the sample
std::vector<int> slice(const std::vector<double>& samples, const std::array<double, 3>& thresholds);

PhaseRun receive_at_phase(const Params& params, const StepSet& steps, const Codes& codes, double phase,
                          const std::vector<int>& levels, bool with_slopes);

// The bench receiver's phase and threshold rules on a model wave sampled on the step grid
meas::RxResult replay_receiver(const std::vector<double>& wave, double dt, const std::vector<int>& reference,
                               double window_start, long symbols, double ui = kUi);

}  // namespace model
