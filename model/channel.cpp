// Channel pulse response
#include "channel.h"

#include <cmath>

#include "driver.h"

namespace model {

double Pulse::at(double time) const {
    double position = (time - start) / dt;
    if (position <= 0) return value.front();
    size_t index = size_t(position);
    if (index + 1 >= value.size()) return value.back();
    double fraction = position - double(index);
    return value[index] + fraction * (value[index + 1] - value[index]);
}

Pulse pulse_response(const StepSet& steps, const Codes& codes, double ui) {
    Pulse pulse;
    pulse.dt = steps.dt;
    pulse.start = -ui;
    const size_t samples = steps.length + size_t(std::ceil(2 * ui / steps.dt));
    pulse.value.resize(samples);

    auto unit_step = [&](double time) {
        if (time <= 0) return 0.0;
        double position = time / steps.dt;
        size_t index = size_t(position);
        if (index + 1 >= steps.length) return steps.mean_shape.back();
        double fraction = position - double(index);
        return steps.mean_shape[index] + fraction * (steps.mean_shape[index + 1] - steps.mean_shape[index]);
    };

    // p(t) = g(t) - g(t - T)
    auto unit_pulse = [&](double time) { return unit_step(time) - unit_step(time - ui); };

    for (size_t i = 0; i < samples; ++i) {
        double time = pulse.start + double(i) * steps.dt;

        // h(t) = (c_main p(t) - c_pre p(t + T) - c_post p(t - T)) / 64
        pulse.value[i] = (codes.main() * unit_pulse(time) - codes.pre * unit_pulse(time + ui) -
                          codes.post * unit_pulse(time - ui)) / double(kUnits);
    }
    return pulse;
}

std::vector<double> far_levels(const Params& params, const StepSet& steps, const Codes& codes) {
    std::vector<double> levels(kLevels);
    Codes off;
    off.lt = codes.lt;

    // a_L = k f(I_L)
    for (int level = 0; level < kLevels; ++level)
        levels[level] = steps.far_gain * driver_voltage(params, held_current(params, off, level));
    return levels;
}

}  // namespace model
