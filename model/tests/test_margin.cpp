// Error-rate margin and the worst sub-eye
#include "receiver.h"
#include "statistics.h"
#include "synth.h"

using namespace model;

namespace {

// A triangle pulse 2 UI wide, peak 1 at t = 0
Pulse triangle() {
    Pulse pulse;
    pulse.dt = 0.5e-12;
    pulse.start = -2 * kUi;
    for (int i = 0; i <= 4 * 125; ++i) {
        double time = pulse.start + i * pulse.dt;
        pulse.value.push_back(std::max(0.0, 1 - std::fabs(time) / kUi));
    }
    return pulse;
}

}  // namespace

int main() {
    std::printf("test_margin: margin at a known eye and slope\n");

    // sigma = sqrt(1 + (4 mV/ps x 0.25 ps)^2) mV = 1.414 mV; margin = 10 - 7.03 x 1.414 mV
    Margin margin = error_rate_margin(20e-3, 4e9);
    synth::check_near(margin.sigma_v * 1e3, std::sqrt(2.0), 1e-6, "sigma, mV");
    synth::check_near(margin.margin_v * 1e3, 10 - 7.03 * std::sqrt(2.0), 1e-6, "margin, mV");
    Margin flat = error_rate_margin(20e-3, 0);
    synth::check_near(flat.margin_v * 1e3, 10 - 7.03, 1e-6, "margin with no slope, mV");

    // the triangle's best phase is its peak, with no ISI and no slope on the worst trajectories
    std::printf("test_margin: PD eye of a triangle pulse\n");
    const std::vector<double> even = {-3, -1, 1, 3};
    PdEye eye = peak_distortion_eye(triangle(), even);
    synth::check_near(eye.height, 2.0, 1e-9, "height at the peak");
    synth::check_near(eye.phase * 1e12, 0.0, 0.26, "phase at the peak, ps");
    synth::check(eye.slope < 1e6, "no slope at the peak");

    // unequal sub-eyes in both orders: the smallest is picked wherever it is
    std::printf("test_margin: smallest sub-eye at the bottom, then at the top\n");
    PdEye bottom = peak_distortion_eye(triangle(), {-3, -1.2, 1, 3});
    PdEye top = peak_distortion_eye(triangle(), {-3, -1, 1.2, 3});
    synth::check_near(bottom.height, 1.8, 1e-9, "bottom sub-eye smallest, height");
    synth::check(bottom.smallest == 0, "bottom sub-eye picked");
    synth::check_near(top.height, 1.8, 1e-9, "top sub-eye smallest, height");
    synth::check(top.smallest == 2, "top sub-eye picked");
    return synth::finish("test_margin");
}
