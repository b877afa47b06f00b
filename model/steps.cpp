// Step responses
#include "steps.h"

#include <cmath>
#include <limits>
#include <string>

#include "driver.h"
#include "timing.h"

namespace model {

StepSet step_set(const Params& params) {
    StepSet steps;
    steps.dt = params.step_dt_s;

    // V_L = f(I_L) at the extraction codes, FFE off
    Codes extraction;
    extraction.lt = params.extract_lt;
    for (int level = 0; level < kLevels; ++level)
        steps.near_level[level] = driver_voltage(params, held_current(params, extraction, level));

    // g_tail = s_tail / s_tail(end), the slow tail that every step shares
    const auto& tail_step = params.step_tail_v;
    const size_t short_length = params.step_v[0][1].size();
    const size_t window = std::max<size_t>(1, short_length / 50);
    auto mean_over = [](const std::vector<double>& values, size_t first, size_t count) {
        double sum = 0;
        for (size_t i = first; i < first + count; ++i) sum += values[i];
        return sum / double(count);
    };
    const double tail_final = mean_over(tail_step, tail_step.size() - window, window);
    if (std::fabs(tail_final) < 1e-6) throw ParamError(params.path + ": step_tail_v settles to no level change");
    const double tail_at_cut = mean_over(tail_step, short_length - window, window) / tail_final;
    steps.length = tail_step.size();

    // g_LM = s_LM / s_LM(cut) x g_tail(cut) up to the cut, g_tail after it
    steps.mean_shape.assign(steps.length, 0.0);
    double product = 0, square = 0;
    for (int from = 0; from < kLevels; ++from)
        for (int to = 0; to < kLevels; ++to) {
            if (from == to) continue;
            const auto& response = params.step_v[from][to];
            double at_cut = mean_over(response, short_length - window, window);
            double near_change = steps.near_level[to] - steps.near_level[from];
            if (std::fabs(at_cut) < 1e-6 || std::fabs(near_change) < 1e-6)
                throw ParamError(params.path + ": step_" + std::to_string(from) + "_" + std::to_string(to) +
                                 "_v settles to no level change");
            double final_value = at_cut / tail_at_cut;
            product += final_value * near_change;
            square += near_change * near_change;
            auto& shape = steps.shape[from][to];
            shape.resize(steps.length);
            for (size_t i = 0; i < steps.length; ++i) {
                shape[i] = i < short_length ? response[i] / final_value : tail_step[i] / tail_final;
                steps.mean_shape[i] += shape[i] / 12.0;
            }
        }

    // One gain for every transition keeps the settled far-end level a function of V alone:
    // k = sum s_LM(end) (V_M - V_L) / sum (V_M - V_L)^2
    steps.far_gain = product / square;
    return steps;
}

std::vector<double> driver_levels(const Params& params, const Codes& codes, const std::vector<int>& levels) {
    std::vector<double> current = input_current(params, codes, levels);
    std::vector<double> driver(current.size());

    // V[n] = f(I_in[n])
    for (size_t n = 0; n < current.size(); ++n) driver[n] = driver_voltage(params, current[n]);
    return driver;
}

const std::vector<double>& ShapeBook::shape(double from, double to) {
    auto found = book_.find({from, to});
    if (found != book_.end()) return found->second;

    // g = sum w_LM g_LM / sum w_LM over the transitions that run the same way, w_LM = 1 / d_LM^2
    std::vector<double> mean(steps_.length, 0.0);
    double total = 0;
    for (int a = 0; a < kLevels; ++a)
        for (int b = 0; b < kLevels; ++b) {
            if (a == b || (steps_.near_level[b] - steps_.near_level[a]) * (to - from) <= 0) continue;
            double distance = std::pow(steps_.near_level[a] - from, 2) + std::pow(steps_.near_level[b] - to, 2);
            if (distance < 1e-12) return book_[{from, to}] = steps_.shape[a][b];
            double weight = 1.0 / distance;
            for (size_t i = 0; i < steps_.length; ++i) mean[i] += weight * steps_.shape[a][b][i];
            total += weight;
        }
    if (total == 0) return book_[{from, to}] = steps_.mean_shape;
    for (double& value : mean) value /= total;
    return book_[{from, to}] = std::move(mean);
}

namespace {

// Shape value at a time after the edge, linear between samples, 1 beyond the last
double shape_at(const std::vector<double>& shape, double dt, double time) {
    if (time <= 0) return 0.0;
    double position = time / dt;
    size_t index = size_t(position);
    if (index + 1 >= shape.size()) return shape.back();
    double fraction = position - double(index);
    return shape[index] + fraction * (shape[index + 1] - shape[index]);
}

}  // namespace

std::vector<double> far_end_wave(const StepSet& steps, const std::vector<double>& driver, double ui) {
    const size_t count = driver.size();
    const size_t samples = size_t(std::ceil(double(count) * ui / steps.dt)) + 1;
    std::vector<double> wave(samples, driver.empty() ? 0.0 : steps.far_gain * driver[0]);
    ShapeBook book(steps);

    for (size_t n = 1; n < count; ++n) {
        double change = driver[n] - driver[n - 1];
        if (change == 0) continue;
        const auto& shape = book.shape(driver[n - 1], driver[n]);
        double amplitude = steps.far_gain * change;
        double edge = double(n) * ui;

        // v(t) += k (V[n] - V[n-1]) g_n(t - n T)
        size_t first = size_t(std::ceil(edge / steps.dt));
        for (size_t i = first; i < samples; ++i) {
            double time = double(i) * steps.dt - edge;
            double value = time >= double(steps.length - 1) * steps.dt ? shape.back()
                                                                         : shape_at(shape, steps.dt, time);
            wave[i] += amplitude * value;
        }
    }
    return wave;
}

std::vector<double> far_end_wave_timed(const Params& params, const StepSet& steps, const Codes& codes,
                                       const std::vector<int>& levels, double ui) {
    const std::vector<double> current = input_current(params, codes, levels);
    const std::vector<double> driver = driver_levels(params, codes, levels);
    const size_t count = driver.size();
    const size_t samples = size_t(std::ceil(double(count + 1) * ui / steps.dt)) + 1;
    std::vector<double> wave(samples, driver.empty() ? 0.0 : steps.far_gain * driver[0]);
    ShapeBook book(steps);

    for (size_t n = 1; n < count; ++n) {
        // s_n, the driver's secant slope over the symbol's change, or its local slope where I does not move
        double change = driver[n] - driver[n - 1];
        double current_change = current[n] - current[n - 1];
        double slope = change / current_change;
        if (std::fabs(current_change) < 1e-12) {
            const double probe = 1e-6;
            slope = (driver_voltage(params, current[n] + probe) - driver_voltage(params, current[n] - probe)) /
                    (2 * probe);
        }
        const std::vector<double>* shape = &steps.mean_shape;
        if (change != 0) shape = &book.shape(driver[n - 1], driver[n]);

        for (int tap : {kPre, kMain, kPost})
            for (int shift : {1, 0}) {
                int bit = line_bit(levels, tap, shift, long(n));
                if (bit == line_bit(levels, tap, shift, long(n) - 1)) continue;

                // k s_n dI_j[n] g_n(t - n T - tau_j[n])
                double share = line_current(params, codes, tap, shift, bit) -
                               line_current(params, codes, tap, shift, 1 - bit);
                double amplitude = steps.far_gain * slope * share;
                double edge = double(n) * ui + edge_delay(params, levels, tap, shift, long(n));
                size_t first = size_t(std::max(0.0, std::ceil(edge / steps.dt)));
                for (size_t i = first; i < samples; ++i)
                    wave[i] += amplitude * shape_at(*shape, steps.dt, double(i) * steps.dt - edge);
            }
    }
    return wave;
}

std::vector<double> far_end_samples(const StepSet& steps, const std::vector<double>& driver, double phase,
                                    double ui) {
    const long count = long(driver.size());
    const double span = double(steps.length - 1) * steps.dt;
    const long reach = long(std::ceil(span / ui)) + 1;
    std::vector<double> samples(count, 0.0);
    if (count == 0) return samples;

    // the settled part of every earlier transition is its full change
    double settled = steps.far_gain * driver[0];
    std::vector<double> amplitude(count, 0.0);
    std::vector<const std::vector<double>*> transition(count, &steps.mean_shape);
    ShapeBook book(steps);
    for (long n = 1; n < count; ++n) {
        double change = driver[n] - driver[n - 1];
        if (change == 0) continue;
        transition[n] = &book.shape(driver[n - 1], driver[n]);
        amplitude[n] = steps.far_gain * change;
    }

    // v(n T + phase) = settled + sum over the transitions still moving
    for (long n = 0; n < count; ++n) {
        double time = double(n) * ui + phase;
        long oldest_moving = std::max(1L, n - reach);
        long done = oldest_moving - 1;
        if (done >= 1) settled += amplitude[done] * transition[done]->back();
        double value = settled;
        for (long m = oldest_moving; m < count && double(m) * ui < time; ++m) {
            value += amplitude[m] * shape_at(*transition[m], steps.dt, time - double(m) * ui);
        }
        samples[n] = value;
    }
    return samples;
}

}  // namespace model
