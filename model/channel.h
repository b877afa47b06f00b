// Channel pulse response
#pragma once
#include <array>
#include <vector>

#include "steps.h"

namespace model {

// Far-end pulse of one symbol through the taps, per unit of level amplitude, on the step grid:
// h(t) = (c_main p(t) - c_pre p(t + T) - c_post p(t - T)) / 64, with p(t) = g(t) - g(t - T)
// Sample i is at time i dt - T, so the pre tap's early part is kept.
struct Pulse {
    double dt = 0;
    double start = 0;          // time of sample 0
    std::vector<double> value;
    double at(double time) const;
};

Pulse pulse_response(const StepSet& steps, const Codes& codes, double ui = kUi);

// Far-end level amplitudes a_L = k f(I_L) with FFE off at the given lt code, the PD eye's levels
std::vector<double> far_levels(const Params& params, const StepSet& steps, const Codes& codes);

}  // namespace model
