// FFE search on a synthetic channel
#include "ffe.h"
#include "synth.h"

using namespace model;

int main() {
    std::printf("test_ffe: synthetic channel, one post-cursor of 0.25 of the main\n");
    Params params = synth::pulse_params({0.8, 0.2});
    StepSet steps = step_set(params);
    Codes trained;

    // height / 12.8 mV = (1.6 c_m - 6 (|0.2 c_m - 0.8 c_p| + 0.2 c_p)) / 64: 64.0 at post 12, 64.8 at 13
    FfeChoice choice = search_ffe(params, steps, trained);
    synth::check(choice.searched == 256, "every pre x post code searched");
    synth::check(choice.pre == 0, "best pre 0 (got " + std::to_string(choice.pre) + ")");
    synth::check(choice.post == 13, "best post 13 (got " + std::to_string(choice.post) + ")");
    synth::check_near(choice.eye.height * 1e3, 12.8 * 64.8 / 64, 0.01, "eye at the best code, mV");

    // the runner-up is worse, so the search compared them
    Codes runner_up = trained;
    runner_up.post = 12;
    PdEye eye = peak_distortion_eye(pulse_response(steps, runner_up), far_levels(params, steps, runner_up));
    synth::check_near(eye.height * 1e3, 12.8, 0.01, "eye at post 12, mV");

    // a pre-cursor and a post-cursor each call for their own tap
    std::printf("test_ffe: synthetic channel, one pre-cursor of 0.125 of the main\n");
    Params early = synth::pulse_params({0.1, 0.8, 0.1});
    StepSet early_steps = step_set(early);
    FfeChoice early_choice = search_ffe(early, early_steps, trained);
    synth::check(early_choice.pre > 0, "a pre-cursor gives a pre code above 0 (got " +
                                           std::to_string(early_choice.pre) + ")");
    synth::check(early_choice.post > 0, "a post-cursor gives a post code above 0 (got " +
                                            std::to_string(early_choice.post) + ")");

    // an MSB unit below the LSB unit crosses levels 1 and 2: no code is searched, FFE stays off
    std::printf("test_ffe: MSB unit 8 uA against an LSB unit of 10 uA, levels 1 and 2 crossed\n");
    Params crossed = synth::pulse_params({0.8, 0.2});
    crossed.unit_msb_a = 8e-6;
    StepSet crossed_steps = step_set(crossed);
    FfeChoice closed = search_ffe(crossed, crossed_steps, trained);
    const auto levels = far_levels(crossed, crossed_steps, trained);
    synth::check(levels[2] < levels[1], "level 2 below level 1");
    synth::check(closed.searched == 0 && closed.pre == 0 && closed.post == 0, "no code searched, pre 0 and post 0");
    synth::check(closed.eye.smallest == 1, "the closed sub-eye is the middle one (got " +
                                               std::to_string(closed.eye.smallest) + ")");
    synth::check_near(closed.eye.height, levels[2] - levels[1], 1e-12, "eye height is the crossed levels' gap, V");
    synth::check(closed.eye.height < 0, "eye height below 0");
    return synth::finish("test_ffe");
}
