// Long-run patterns, decisions and error-rate estimates
#include <string>

#include "patterns.h"
#include "receiver.h"
#include "statistics.h"
#include "steps.h"
#include "synth.h"

using namespace model;

namespace {

// Bits of a run of levels, Gray-decoded as the logic's checker packs them: bit 2n the MSB of symbol n
std::string bits_of(const std::vector<int>& levels) {
    std::string bits;
    for (int level : levels) {
        int msb = level >> 1, lsb = msb ^ (level & 1);
        bits += char('0' + msb);
        bits += char('0' + lsb);
    }
    return bits;
}

// The message of a call, or "" when it returns
template <typename Call>
std::string message_of(Call call) {
    try {
        call();
    } catch (const ParamError& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Four levels at -3, -1, 1 and 3 mV, twice each, thresholds at -2, 0 and 2 mV
struct EvenRun {
    std::vector<int> levels = {0, 1, 2, 3, 3, 2, 1, 0};
    std::vector<double> samples = {-3e-3, -1e-3, 1e-3, 3e-3, 3e-3, 1e-3, -1e-3, -3e-3};
    std::vector<double> slopes = std::vector<double>(8, 0.0);
    std::array<double, 3> thresholds = {-2e-3, 0, 2e-3};
};

}  // namespace

int main() {
    // Q(x) = erfc(x / sqrt 2) / 2
    std::printf("test_long: Q function\n");
    synth::check_near(q_function(0), 0.5, 1e-12, "Q(0)");
    synth::check_near(q_function(1), 0.158655254, 1e-8, "Q(1)");
    synth::check_near(q_function(7.034) * 1e12, 1.0, 0.01, "Q(7.034) x 1e12");

    // first words of the logic after reset (PRBS7 from its documented first word; PRBS31 from its seed of
    // ones: s[n] = s[n-31] ^ s[n-28] gives 28 zeros, then three ones and a zero)
    std::printf("test_long: first 32 bits of each pattern\n");
    synth::check(bits_of(prbs_levels(Pattern::prbs7, 16)) == "00000010000011000010100011110010",
                 "PRBS7 first word " + bits_of(prbs_levels(Pattern::prbs7, 16)));
    synth::check(bits_of(prbs_levels(Pattern::prbs31, 16)) == std::string(28, '0') + "1110",
                 "PRBS31 first word " + bits_of(prbs_levels(Pattern::prbs31, 16)));
    synth::check(pattern_named("prbs31") == Pattern::prbs31 && pattern_named("prbs7") == Pattern::prbs7,
                 "pattern names read");
    synth::check(contains(message_of([] { pattern_named("prbs9"); }), "not prbs7 or prbs31"),
                 "pattern prbs9 refused");
    synth::check(contains(message_of([] { pattern_named(""); }), "not prbs7 or prbs31"), "empty pattern refused");

    // thresholds midway between level means, unequal spacing in both orders
    std::printf("test_long: thresholds and decisions\n");
    auto low = midway_thresholds({-6e-3, -1e-3, 1e-3, 3e-3}, {0, 1, 2, 3});
    synth::check_near(low[0] * 1e3, -3.5, 1e-9, "threshold 0, wide bottom gap, mV");
    synth::check_near(low[2] * 1e3, 2.0, 1e-9, "threshold 2, narrow top gap, mV");
    auto high = midway_thresholds({-3e-3, -1e-3, 1e-3, 6e-3}, {0, 1, 2, 3});
    synth::check_near(high[0] * 1e3, -2.0, 1e-9, "threshold 0, narrow bottom gap, mV");
    synth::check_near(high[2] * 1e3, 3.5, 1e-9, "threshold 2, wide top gap, mV");
    auto decided = slice({-2.5e-3, -0.5e-3, 0.5e-3, 2.5e-3, 0.0}, {-2e-3, 0, 2e-3});
    synth::check(decided == std::vector<int>({0, 1, 2, 3, 1}), "decisions, a sample on a threshold taken low");

    // every sample 1 mV from its thresholds, 1 mV rms noise, no slope: P = Q(1) at the outer levels and
    // 2 Q(1) at the inner ones, so BER = (1/2) mean P = 0.75 Q(1)
    std::printf("test_long: error-rate tally of an even run\n");
    EvenRun even;
    ErrorRateTally tally;
    tally.add(even.samples, even.slopes, even.levels, even.thresholds);
    synth::check(tally.symbols() == 8, "8 symbols counted");
    synth::check_near(tally.bit_error_rate(), 0.75 * q_function(1), 1e-12, "BER = 0.75 Q(1)");
    synth::check_near(tally.q_worst(), 1.0, 1e-12, "worst Q");
    synth::check_near(tally.worst_bit_error_rate(), q_function(1) / 2, 1e-12, "worst-sample BER = Q(1) / 2");
    synth::check_near(tally.eye_height() * 1e3, 2.0, 1e-9, "eye, mV");
    synth::check_near(tally.level_mean(0) * 1e3, -3.0, 1e-9, "level 0 mean, mV");
    synth::check_near(tally.level_mean(2) * 1e3, 1.0, 1e-9, "level 2 mean, mV");
    synth::check_near(tally.margin() * 1e3, 1 - 7.03, 1e-9, "margin = 1 mV - 7.03 sigma, mV");

    // jitter through the slope, either sign: sigma = sqrt(1 + (4 mV/ps x 0.25 ps)^2) mV
    std::printf("test_long: jitter through the slope\n");
    for (double slope : {4e9, -4e9}) {
        EvenRun sloped;
        sloped.slopes.assign(8, slope);
        ErrorRateTally jittered;
        jittered.add(sloped.samples, sloped.slopes, sloped.levels, sloped.thresholds);
        synth::check_near(jittered.sigma_at_worst() * 1e3, std::sqrt(2.0), 1e-9,
                          "sigma at slope " + std::to_string(slope * 1e-9) + " mV/ps, mV");
        synth::check_near(jittered.q_worst(), 1 / std::sqrt(2.0), 1e-9, "worst Q with jitter");
    }

    // the smallest sub-eye and the worst sample, at the bottom and then at the top
    std::printf("test_long: smallest sub-eye at the bottom, then at the top\n");
    EvenRun bottom, top;
    bottom.samples[1] = -1.5e-3;
    top.samples[2] = 1.5e-3;
    ErrorRateTally at_bottom, at_top;
    at_bottom.add(bottom.samples, bottom.slopes, bottom.levels, bottom.thresholds);
    at_top.add(top.samples, top.slopes, top.levels, top.thresholds);
    synth::check(at_bottom.smallest_subeye() == 0, "bottom sub-eye picked");
    synth::check_near(at_bottom.eye_height() * 1e3, 1.5, 1e-9, "bottom sub-eye, mV");
    synth::check_near(at_bottom.q_worst(), 0.5, 1e-9, "bottom worst Q");
    synth::check(at_top.smallest_subeye() == 2, "top sub-eye picked");
    synth::check_near(at_top.eye_height() * 1e3, 1.5, 1e-9, "top sub-eye, mV");
    synth::check_near(at_top.q_worst(), 0.5, 1e-9, "top worst Q");

    // symbols before `first` settle the link and are not counted
    EvenRun settled;
    settled.samples[0] = 5e-3;
    ErrorRateTally after;
    after.add(settled.samples, settled.slopes, settled.levels, settled.thresholds, 1);
    synth::check(after.symbols() == 7 && after.q_worst() > 0.99, "settling symbol left out");

    // a garbled run fails
    std::printf("test_long: garbled runs\n");
    EvenRun shorter, wrong;
    shorter.slopes.pop_back();
    wrong.levels[2] = 4;
    ErrorRateTally refused;
    synth::check(contains(message_of([&] {
                              refused.add(shorter.samples, shorter.slopes, shorter.levels, shorter.thresholds);
                          }),
                          "8 samples, 7 slopes and 8 levels"),
                 "unequal lengths refused");
    synth::check(contains(message_of([&] { refused.add(wrong.samples, wrong.slopes, wrong.levels, wrong.thresholds); }),
                          "level 4 out of 0..3"),
                 "level 4 refused");

    // a ramp step 1 UI long: half way up the sample is at the middle and dv/dt = k dV / T
    std::printf("test_long: sample and slope on a ramp step\n");
    Params params = synth::pulse_params({1.0});
    StepSet steps = step_set(params);
    std::vector<double> ramp(steps.length);
    for (size_t i = 0; i < ramp.size(); ++i) ramp[i] = std::min(1.0, double(i) * steps.dt / kUi);
    steps.mean_shape = ramp;
    for (auto& row : steps.shape)
        for (auto& shape : row)
            if (!shape.empty()) shape = ramp;
    Codes off;
    PhaseRun run = receive_at_phase(params, steps, off, kUi / 2, {0, 0, 0, 3, 3, 3}, true);
    const double change = steps.far_gain * 6 * synth::kLevelStep;
    synth::check_near(run.samples[3] * 1e3, 0.0, 1e-6, "sample half way up the 0 -> 3 ramp, mV");
    synth::check_near(run.slopes[3] * 1e-9, change / kUi * 1e-9, 1e-6, "slope on the ramp, mV/ps");
    synth::check_near(run.slopes[4] * 1e-9, 0.0, 1e-9, "no slope once settled, mV/ps");
    return synth::finish("test_long");
}
