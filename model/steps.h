// Step responses
#pragma once
#include <array>
#include <map>
#include <vector>

#include "params.h"
#include "taps.h"

namespace model {

constexpr double kUi = 62.5e-12;

// The 12 measured transitions, each a unit shape g_LM = s_LM / s_LM(end), and one far-end gain k for all:
// s_LM(t) ~ k (V_M - V_L) g_LM(t), with V the near-end static levels of the extraction codes
struct StepSet {
    double dt = 0;
    size_t length = 0;
    std::array<double, kLevels> near_level{};
    std::array<std::array<std::vector<double>, kLevels>, kLevels> shape;
    double far_gain = 0;
    std::vector<double> mean_shape;
};

StepSet step_set(const Params& params);

// Driver value of every symbol: V[n] = f(I_in[n])
std::vector<double> driver_levels(const Params& params, const Codes& codes, const std::vector<int>& levels);

// Shape of a change from one driver value to another: the mean of the measured unit shapes that run the same
// way, each weighted by 1 / d^2, d the distance of its two levels from the two values (one measured
// transition alone where its levels are the values). Shapes are kept for the values already met.
class ShapeBook {
public:
    explicit ShapeBook(const StepSet& steps) : steps_(steps) {}
    const std::vector<double>& shape(double from, double to);

private:
    const StepSet& steps_;
    std::map<std::pair<double, double>, std::vector<double>> book_;
};

// Far-end wave on the step grid, symbol n's edge at n T:
// v(t) = k V[0] + sum_n k (V[n] - V[n-1]) g_n(t - n T)
std::vector<double> far_end_wave(const StepSet& steps, const std::vector<double>& driver, double ui = kUi);

// The same wave with every data line's edge at its serialiser time tau_j[n]: each symbol's change is shared
// among the lines that switch in its UI, in proportion to their currents, and each share keeps the
// symbol's shape:
// v(t) = k V[0] + sum_n sum_j k s_n dI_j[n] g_n(t - n T - tau_j[n]), s_n = (V[n] - V[n-1]) / (I[n] - I[n-1])
std::vector<double> far_end_wave_timed(const Params& params, const StepSet& steps, const Codes& codes,
                                       const std::vector<int>& levels, double ui = kUi);

// The same wave at one instant a symbol, t = n T + phase, for long runs
std::vector<double> far_end_samples(const StepSet& steps, const std::vector<double>& driver, double phase,
                                    double ui = kUi);

}  // namespace model
