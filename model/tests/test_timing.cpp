// Serialiser timing of the data lines
#include "steps.h"
#include "synth.h"
#include "timing.h"

using namespace model;

namespace {

double at_time(const std::vector<double>& wave, double dt, double time) {
    double position = time / dt;
    size_t index = size_t(position);
    double fraction = position - double(index);
    return wave[index] + fraction * (wave[index + 1] - wave[index]);
}

}  // namespace

int main() {
    std::string folder = synth::temporary_folder("test_timing");
    std::printf("test_timing: in %s\n", folder.c_str());
    write_params(synth::pulse_params({0.1, 0.7, 0.15, 0.05}), folder + "/model.params");
    Params params = read_params(folder + "/model.params");
    StepSet steps = step_set(params);

    // the delay of one edge, term by term
    std::printf("test_timing: edge delays\n");
    params.ser_s[kMain] = {37e-12, 0.5e-12, 1e-12, 1.5e-12, 2e-12, -1e-12, -2e-12};
    params.ser_s[kPost] = {36e-12, 0, 0, 0, 3e-12, 0, 0};
    // MSB line: 0 0 0 1 1 0 1 ... ; the edge in UI 6 ends a run of 1, its slot is 2, and UI 2 held 0, not 1
    const std::vector<int> levels = {0, 0, 0, 3, 3, 0, 3, 3, 3, 3, 0, 0};
    synth::check_near(edge_delay(params, levels, kMain, 1, 6) * 1e12, 1.0 + 2.0 - 1.0, 1e-9,
                      "main, UI 6: slot 2 + input changed + run of 1, ps");
    // the edge in UI 10 ends a run of 4 (slot 2; UI 6 held 1, as the run did, so the input changed to 0)
    synth::check_near(edge_delay(params, levels, kMain, 1, 10) * 1e12, 1.0 + 2.0, 1e-9,
                      "main, UI 10: slot 2 + input changed, ps");
    // post carries L[n-1]: its edge in UI 4 ends a run of 4 UI of 0, UI 0 held 0 as well
    synth::check_near(edge_delay(params, levels, kPost, 1, 4) * 1e12, 36.0 - 37.0 + 3.0, 1e-9,
                      "post, UI 4: its own delay less main's + input changed, ps");
    synth::check(line_bit(levels, kPre, 1, 2) == 1 && line_bit(levels, kPost, 1, 4) == 1 &&
                     line_bit(levels, kPost, 1, 0) == 0,
                 "pre carries L[n+1], post L[n-1], held at the ends");

    // with every term zero the timed wave is the untimed one
    std::printf("test_timing: the timed wave at zero terms\n");
    Codes codes;
    codes.pre = 2;
    codes.post = 10;
    std::vector<int> sent = {1, 1, 3, 0, 2, 2, 1, 3, 3, 0, 0, 2, 1, 0, 3, 2, 2, 2, 1, 1};
    Params plain = read_params(folder + "/model.params");
    auto untimed = far_end_wave(steps, driver_levels(plain, codes, sent));
    auto timed = far_end_wave_timed(plain, steps, codes, sent);
    double largest = 0;
    for (size_t i = 0; i < untimed.size(); ++i) largest = std::max(largest, std::fabs(timed[i] - untimed[i]));
    synth::check(largest < 1e-12, "the two waves agree within 1 pV");

    // one isolated FFE-off edge in slot 1 with the main lines 5 ps late is the untimed edge 5 ps later
    std::printf("test_timing: a late edge\n");
    Params late = plain;
    late.ser_s[kMain] = {36e-12, 5e-12, 0, 0, 0, 0, 0};
    Codes off;
    std::vector<int> step(24, 0);
    for (size_t n = 9; n < step.size(); ++n) step[n] = 3;
    auto on_time = far_end_wave_timed(plain, steps, off, step);
    auto shifted = far_end_wave_timed(late, steps, off, step);
    double worst = 0;
    for (double time = 8 * kUi; time < 14 * kUi; time += 1e-12)
        worst = std::max(worst, std::fabs(at_time(shifted, steps.dt, time + 5e-12) - at_time(on_time, steps.dt, time)));
    synth::check(worst < 1e-6, "the late edge equals the on-time edge 5 ps later, within 1 uV");

    // a timing term beyond half a UI does not read
    std::printf("test_timing: a garbled timing row\n");
    Params garbled = plain;
    garbled.ser_s[kPre][4] = 40e-12;
    write_params(garbled, folder + "/garbled.params");
    const auto read = [](const std::string& path) { read_params(path); };
    std::string message = synth::error_of(read, folder + "/garbled.params");
    synth::check(message.find("ser_pre_s: a timing term lies beyond half a UI") != std::string::npos,
                 "a 40 ps term stops the reader: '" + message + "'");
    Params short_row = plain;
    short_row.ser_s[kMain].pop_back();
    write_params(short_row, folder + "/short.params");
    message = synth::error_of(read, folder + "/short.params");
    synth::check(message.find("ser_main_s takes 7 values, found 6") != std::string::npos,
                 "a short row stops the reader: '" + message + "'");
    return synth::finish("test_timing");
}
