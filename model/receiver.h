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

// The bench receiver's phase and threshold rules on a model wave sampled on the step grid
meas::RxResult replay_receiver(const std::vector<double>& wave, double dt, const std::vector<int>& reference,
                               double window_start, long symbols, double ui = kUi);

}  // namespace model
