// Receiver
#include "receiver.h"

#include <algorithm>
#include <cmath>

#include "pd.h"

namespace model {

namespace {

struct Cursors {
    std::vector<double> value;
    size_t main = 0;
};

// h_k = h(t_0 + k T) over the whole pulse
Cursors cursors_at(const Pulse& pulse, double main_time, double ui) {
    Cursors cursors;
    double first = main_time;
    while (first - ui >= pulse.start) first -= ui;
    double last = pulse.start + double(pulse.value.size() - 1) * pulse.dt;
    for (double time = first; time <= last + 1e-18; time += ui) {
        if (std::fabs(time - main_time) < ui / 2) cursors.main = cursors.value.size();
        cursors.value.push_back(pulse.at(time));
    }
    return cursors;
}

// Worst trajectory of sub-eye i, its pattern fixed at main_time, evaluated at another time
double worst_edge(const Pulse& pulse, const std::vector<double>& levels, int subeye, bool upper,
                  const Cursors& pattern_cursors, double at_time, double ui) {
    const double low = levels.front(), high = levels.back();
    double value = (upper ? levels[subeye + 1] : levels[subeye]) * pulse.at(at_time);
    for (size_t k = 0; k < pattern_cursors.value.size(); ++k) {
        if (k == pattern_cursors.main) continue;
        double h = pattern_cursors.value[k];
        double amplitude = upper ? (low * h < high * h ? low : high) : (low * h > high * h ? low : high);
        double offset = (double(k) - double(pattern_cursors.main)) * ui;
        value += amplitude * pulse.at(at_time + offset);
    }
    return value;
}

}  // namespace

PdEye peak_distortion_eye(const Pulse& pulse, const std::vector<double>& levels, double ui) {
    size_t peak = std::max_element(pulse.value.begin(), pulse.value.end()) - pulse.value.begin();
    double peak_time = pulse.start + double(peak) * pulse.dt;

    // scan the main cursor over one UI around the peak
    PdEye best;
    best.height = -1e9;
    const int steps = int(std::lround(ui / pulse.dt));
    for (int s = -steps / 2; s < steps - steps / 2; ++s) {
        double main_time = peak_time + double(s) * pulse.dt;
        Cursors cursors = cursors_at(pulse, main_time, ui);
        if (!(cursors.value[cursors.main] > 0)) continue;
        auto subeye = meas::pd_subeye_heights(cursors.value, cursors.main, levels);
        int smallest = int(std::min_element(subeye.begin(), subeye.end()) - subeye.begin());
        if (subeye[smallest] > best.height) {
            best.height = subeye[smallest];
            best.smallest = smallest;
            best.subeye = subeye;
            best.phase = main_time;
        }
    }

    // slope of the worst trajectories at the chosen phase, their patterns held
    Cursors cursors = cursors_at(pulse, best.phase, ui);
    double delta = pulse.dt;
    for (bool upper : {true, false}) {
        double later = worst_edge(pulse, levels, best.smallest, upper, cursors, best.phase + delta, ui);
        double earlier = worst_edge(pulse, levels, best.smallest, upper, cursors, best.phase - delta, ui);
        best.slope = std::max(best.slope, std::fabs(later - earlier) / (2 * delta));
    }
    return best;
}

std::array<double, 3> midway_thresholds(const std::vector<double>& samples, const std::vector<int>& levels) {
    std::array<double, kLevels> sum{}, count{};
    for (size_t n = 0; n < levels.size(); ++n) {
        sum[levels[n]] += samples[n];
        count[levels[n]] += 1;
    }

    // t_i = (mean_i + mean_(i+1)) / 2
    std::array<double, 3> threshold{};
    for (int i = 0; i < 3; ++i) {
        double lower = count[i] ? sum[i] / count[i] : 0, upper = count[i + 1] ? sum[i + 1] / count[i + 1] : 0;
        threshold[i] = (lower + upper) / 2;
    }
    return threshold;
}

std::vector<int> slice(const std::vector<double>& samples, const std::array<double, 3>& thresholds) {
    std::vector<int> decided(samples.size());
    for (size_t n = 0; n < samples.size(); ++n)
        decided[n] = int(samples[n] > thresholds[0]) + int(samples[n] > thresholds[1]) +
                     int(samples[n] > thresholds[2]);
    return decided;
}

PhaseRun receive_at_phase(const Params& params, const StepSet& steps, const Codes& codes, double phase,
                          const std::vector<int>& levels, bool with_slopes) {
    PhaseRun run;
    const auto driver = driver_levels(params, codes, levels);
    run.samples = far_end_samples(steps, driver, phase);
    run.thresholds = midway_thresholds(run.samples, levels);
    run.decided = slice(run.samples, run.thresholds);

    // dv/dt = (v(t + dt) - v(t - dt)) / 2 dt
    if (with_slopes) {
        const auto later = far_end_samples(steps, driver, phase + steps.dt);
        const auto earlier = far_end_samples(steps, driver, phase - steps.dt);
        run.slopes.resize(levels.size());
        for (size_t n = 0; n < levels.size(); ++n) run.slopes[n] = (later[n] - earlier[n]) / (2 * steps.dt);
    }
    return run;
}

meas::RxResult replay_receiver(const std::vector<double>& wave, double dt, const std::vector<int>& reference,
                               double window_start, long symbols, double ui) {
    meas::Wave samples;
    samples.t.resize(wave.size());
    samples.v = wave;
    for (size_t i = 0; i < wave.size(); ++i) samples.t[i] = double(i) * dt;

    meas::RxParams rx;
    rx.ui = ui;
    rx.t0 = window_start;
    rx.n = symbols;
    return meas::bench_receiver(samples, reference, rx);
}

}  // namespace model
