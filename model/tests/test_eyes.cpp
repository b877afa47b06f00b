// PD and PRBS eyes of a synthetic pulse
#include <algorithm>
#include <fstream>

#include "channel.h"
#include "receiver.h"
#include "steps.h"
#include "synth.h"

using namespace model;

namespace {

// PRBS7 levels with Gray coding, as the logic sends them
std::vector<int> prbs7_levels(long symbols) {
    std::vector<int> levels(symbols);
    unsigned state = 0x7f;
    auto bit = [&state]() {
        unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | next) & 0x7fu;
        return int(next);
    };
    for (long n = 0; n < symbols; ++n) {
        int msb = bit(), lsb = bit();
        levels[n] = 2 * msb + (msb ^ lsb);
    }
    return levels;
}

// Smallest sub-eye of y[n] = sum_k h_k a(L[n + main - k]) for symbol n, worked out symbol by symbol
double brute_force_eye(const std::vector<double>& cursors, const std::vector<int>& levels, long start, long count) {
    const long main = long(std::max_element(cursors.begin(), cursors.end()) - cursors.begin());
    std::array<double, 4> low, high;
    low.fill(1e9);
    high.fill(-1e9);
    for (long n = start; n < start + count; ++n) {
        double y = 0;
        for (size_t k = 0; k < cursors.size(); ++k) {
            long m = std::max(0L, n + main - long(k));
            y += cursors[k] * synth::kLevelStep * (2 * levels[m] - 3);
        }
        low[levels[n]] = std::min(low[levels[n]], y);
        high[levels[n]] = std::max(high[levels[n]], y);
    }
    double eye = 1e9;
    for (int i = 0; i < 3; ++i) {
        double upper = *std::min_element(low.begin() + i + 1, low.end());
        double lower = *std::max_element(high.begin(), high.begin() + i + 1);
        eye = std::min(eye, upper - lower);
    }
    return eye;
}

}  // namespace

int main() {
    std::string folder = synth::temporary_folder("test_eyes");
    std::printf("test_eyes: in %s\n", folder.c_str());

    // write and read back a link whose pulse has a pre-cursor and four post-cursors
    const std::vector<double> cursors = {0.04, 0.8, 0.07, 0.04, 0.03, 0.02};
    write_params(synth::pulse_params(cursors), folder + "/model.params");
    Params params = read_params(folder + "/model.params");
    StepSet steps = step_set(params);
    Codes off;

    // PD eye: 2 x 12.8 mV x 0.8 - 6 x 12.8 mV x 0.2 = 5.12 mV
    std::printf("test_eyes: peak-distortion eye\n");
    PdEye pd = peak_distortion_eye(pulse_response(steps, off), far_levels(params, steps, off));
    synth::check_near(pd.height * 1e3, 5.12, 0.01, "PD eye, mV");
    synth::check_near(steps.far_gain, 1.0, 1e-9, "far-end gain");

    // PRBS eye: the bench receiver on the replayed wave against the eye worked out symbol by symbol
    std::printf("test_eyes: PRBS7 replay through the bench receiver\n");
    const long start = 16, count = 254;
    auto levels = prbs7_levels(start + count + 8);
    auto wave = far_end_wave(steps, driver_levels(params, off, levels));
    std::vector<int> reference(levels.begin() + start, levels.end());
    auto rx = replay_receiver(wave, steps.dt, reference, double(start) * kUi, count);
    double expected = brute_force_eye(cursors, levels, start + 1, count - 2);
    synth::check_near(rx.eye_v * 1e3, expected * 1e3, 0.01, "PRBS eye, mV");
    synth::check(rx.eye_v > pd.height + 1e-3, "the PRBS eye is larger than the PD eye (DR-12)");
    synth::check(rx.latency == 1, "latency of the main cursor, 1 symbol");
    synth::check(rx.symbol_errors == 0, "no decision errors on an open eye");

    // a closed eye: the same pulse with twice the ISI must give decision errors
    std::printf("test_eyes: closed eye\n");
    const std::vector<double> closed = {0.1, 0.5, 0.2, 0.1, 0.06, 0.04};
    Params bad = synth::pulse_params(closed);
    StepSet bad_steps = step_set(bad);
    PdEye bad_pd = peak_distortion_eye(pulse_response(bad_steps, off), far_levels(bad, bad_steps, off));
    synth::check(bad_pd.height < 0, "closed PD eye is negative");
    // unequal step ends must not let the far-end level wander over a long run
    std::printf("test_eyes: 20000 symbols with one step ending 5 %% high\n");
    Params uneven = synth::pulse_params(cursors);
    for (double& value : uneven.step_v[0][1]) value *= 1.05;
    StepSet uneven_steps = step_set(uneven);
    auto long_run = prbs7_levels(20000);
    auto samples = far_end_samples(uneven_steps, driver_levels(uneven, off, long_run), 1.5 * kUi);
    double largest = 0;
    for (double value : samples) largest = std::max(largest, std::fabs(value));
    synth::check(largest < 1.2 * 3 * synth::kLevelStep, "far-end level stays within 1.2 x the outer level");
    // a tail that still rises after the short steps end is carried by the long step
    std::printf("test_eyes: a slow tail after the short steps\n");
    Params slow = synth::pulse_params({0.8, 0.2});
    const size_t cut = slow.step_v[0][1].size();
    for (int from = 0; from < 4; ++from)
        for (int to = 0; to < 4; ++to)
            for (double& value : slow.step_v[from][to]) value *= 0.98;
    for (size_t i = 0; i < slow.step_tail_v.size(); ++i) {
        double rise = i < cut ? 0.98 : 0.98 + 0.02 * std::min(1.0, double(i - cut) / double(cut / 2));
        slow.step_tail_v[i] = 6 * synth::kLevelStep * rise * (i < cut ? slow.step_v[0][3][i] / (0.98 * 6 * synth::kLevelStep) : 1.0);
    }
    StepSet slow_steps = step_set(slow);
    std::vector<int> hold(64, 3);
    hold[0] = 0;
    auto held = far_end_wave(slow_steps, driver_levels(slow, off, hold));
    double at_cut = held[size_t(kUi / slow_steps.dt) + cut - 1] - held.front();
    synth::check_near(at_cut / (6 * synth::kLevelStep), 0.98, 0.002, "level at the cut, of the full change");
    synth::check_near(held.back() - held.front(), 6 * synth::kLevelStep, 1e-6, "level after the tail, V");
    return synth::finish("test_eyes");
}
