// Brafi link model
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "channel.h"
#include "codes.h"
#include "ffe.h"
#include "params.h"
#include "plant.h"
#include "patterns.h"
#include "receiver.h"
#include "statistics.h"
#include "steps.h"
#include "train.h"

using namespace model;

namespace {

const char* kUsage =
    "usage: brafi_model train  --params P --codes-out C [--trace T] [--data-cycles N] [--max-cycles N]\n"
    "                         [--settle-from-params 1]\n"
    "       brafi_model trim   --params P --codes-out C [--max-cycles N]\n"
    "       brafi_model search --params P [--zt Z] [--lt L]\n"
    "       brafi_model replay --params P --codes C --levels L --start S --symbols N\n"
    "       brafi_model long   --params P --codes C --pattern prbs7|prbs31 --bits N\n"
    "       brafi_model bathtub --params P --codes C --pattern prbs7|prbs31 --symbols N --table-out T\n"
    "       brafi_model scan   --params P --codes C --table-out T\n"
    "       brafi_model eye    --params P --codes C\n";

struct Arguments {
    std::string mode;
    std::map<std::string, std::string> option;

    const std::string& need(const std::string& name) const {
        auto found = option.find(name);
        if (found == option.end()) throw std::runtime_error(mode + " needs --" + name);
        return found->second;
    }
    long number(const std::string& name, long fallback) const {
        auto found = option.find(name);
        if (found == option.end()) return fallback;
        size_t used = 0;
        long value = std::stol(found->second, &used);
        if (used != found->second.size()) throw std::runtime_error("--" + name + ": not an integer");
        return value;
    }
};

Arguments parse(int argc, char** argv) {
    Arguments arguments;
    if (argc < 2) throw std::runtime_error(kUsage);
    arguments.mode = argv[1];
    for (int i = 2; i < argc; i += 2) {
        std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc) throw std::runtime_error(kUsage);
        arguments.option[name.substr(2)] = argv[i + 1];
    }
    return arguments;
}

double cpu_seconds() { return double(std::clock()) / CLOCKS_PER_SEC; }

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }
void figure(const std::string& name, long value) { std::printf("%s = %ld\n", name.c_str(), value); }

// Print the logic's waits beside the plant's settling: wait_K_s is the settle count x 1 ns
void print_waits(const Training& training) {
    static const char* const names[] = {"zt", "sample", "ldac", "bias", "lt", "level"};
    for (size_t k = 0; k < training.waits.size(); ++k)
        figure(std::string("wait_") + names[k] + "_s", double(training.waits[k]) * 1e-9);
}

// The link at one phase: samples, thresholds midway between level means, decisions
std::vector<int> decide(const Params& params, const StepSet& steps, const Codes& codes, double phase,
                        const std::vector<int>& levels) {
    return receive_at_phase(params, steps, codes, phase, levels, false).decided;
}

void print_assumptions(const NoiseAssumptions& noise) {
    std::printf("model: 1e-12 estimate assumes %.2f ps rms random jitter at the TX, %.1f mV rms noise at the "
                "receiver input, Q = %.2f, on the peak-distortion eye\n",
                noise.jitter_rms_s * 1e12, noise.noise_rms_v * 1e3, noise.q);
}

// FFE search, eye and margin at trained trim codes
struct Choice {
    FfeChoice ffe;
    Margin margin;
};

Choice choose(const Params& params, const StepSet& steps, const Codes& trained) {
    Choice choice;
    std::printf("model: %s: FFE search over 8 x 32 codes at zt %d, lt %d\n", params.corner.c_str(), trained.zt,
                trained.lt);
    std::fflush(stdout);
    choice.ffe = search_ffe(params, steps, trained);
    choice.margin = error_rate_margin(choice.ffe.eye.height, choice.ffe.eye.slope);
    return choice;
}

void print_choice(const Choice& choice, const NoiseAssumptions& noise) {
    print_assumptions(noise);
    figure("model_margin_mv", choice.margin.margin_v * 1e3);
    figure("model_eye_mv", choice.ffe.eye.height * 1e3);
    figure("model_sigma_mv", choice.margin.sigma_v * 1e3);
    figure("model_slope_mv_per_ps", choice.ffe.eye.slope * 1e-9);
}

int run_search(const Arguments& arguments) {
    Params params = read_params(arguments.need("params"), KeySet::link);
    StepSet steps = step_set(params);
    Codes trained;
    trained.zt = int(arguments.number("zt", params.extract_zt));
    trained.lt = int(arguments.number("lt", params.extract_lt));
    Choice choice = choose(params, steps, trained);

    // time a PRBS7 run on the link at the chosen codes
    Codes chosen = trained;
    chosen.pre = choice.ffe.pre;
    chosen.post = choice.ffe.post;
    const long symbols = 1 << 16;
    const auto sent = prbs_levels(Pattern::prbs7, symbols);
    double start = cpu_seconds();
    auto decided = decide(params, steps, chosen, choice.ffe.eye.phase, sent);
    double cpu = cpu_seconds() - start;
    long errors = 0;
    for (long n = 0; n < symbols; ++n) errors += decided[n] != sent[n];

    figure("pre", long(chosen.pre));
    figure("post", long(chosen.post));
    figure("main", long(chosen.main()));
    print_choice(choice, NoiseAssumptions{});
    figure("model_symbol_errors", errors);
    figure("model_bits_per_cpu_s", 2.0 * double(symbols) / std::max(cpu, 1e-6));
    return 0;
}

int run_replay(const Arguments& arguments) {
    Params params = read_params(arguments.need("params"), KeySet::link);
    Codes codes = read_codes(arguments.need("codes"));
    std::vector<int> sent = meas::read_levels(arguments.need("levels"));
    long start = arguments.number("start", -1), symbols = arguments.number("symbols", -1);
    if (start < 0 || symbols <= 0) throw std::runtime_error("replay needs --start S >= 0 and --symbols N > 0");
    if (start + symbols > long(sent.size()))
        throw std::runtime_error(arguments.need("levels") + ": " + std::to_string(sent.size()) +
                                 " levels, the window needs " + std::to_string(start + symbols));
    StepSet steps = step_set(params);

    // v(t) from every level sent, symbol 0's edge at t = 0 and every line's edge at its serialiser time
    std::printf("model: %s: replay of %zu levels at zt %d lt %d pre %d post %d\n", params.corner.c_str(),
                sent.size(), codes.zt, codes.lt, codes.pre, codes.post);
    std::fflush(stdout);
    double cpu_start = cpu_seconds();
    auto wave = far_end_wave_timed(params, steps, codes, sent);
    std::vector<int> reference(sent.begin() + start, sent.end());
    auto rx = replay_receiver(wave, steps.dt, reference, double(start) * kUi, symbols);
    double cpu = cpu_seconds() - cpu_start;

    figure("model_eye_mv", rx.eye_v * 1e3);
    figure("model_eye_ui", rx.eye_ui);
    for (int i = 0; i < 3; ++i) figure("model_eye_mv_" + std::to_string(i), rx.subeye_v[i] * 1e3);
    for (int i = 0; i < 4; ++i) figure("model_level_mv_" + std::to_string(i), rx.level_v[i] * 1e3);
    figure("model_phase_ps", rx.phase_s * 1e12);
    figure("model_latency_sym", rx.latency);
    figure("model_symbol_errors", rx.symbol_errors);
    figure("model_replay_cpu_s", cpu);
    return 0;
}

int run_train(const Arguments& arguments) {
    const std::string params_path = arguments.need("params");
    const std::string codes_path = arguments.need("codes-out");
    Params params = read_params(params_path);
    StepSet steps = step_set(params);

    // train the trims on the plant
    std::printf("model: %s: training brafi_logic on the trim plant\n", params.corner.c_str());
    std::fflush(stdout);
    LogicBench bench(params_path);
    std::vector<std::pair<uint8_t, uint16_t>> writes;
    if (arguments.number("settle-from-params", 0)) {
        // settle counts = ceil(settle time / 1 ns) + 1, at 0x18..0x1D
        const double settle[] = {params.settle_zt_s, params.settle_sample_s, params.settle_ldac_s,
                                 params.settle_bias_s, params.settle_lt_s, params.settle_level_s};
        for (int k = 0; k < 6; ++k) {
            double cycles = std::ceil(settle[k] / 1e-9) + 1;
            writes.push_back({uint8_t(0x18 + k), uint16_t(std::min(cycles, 65535.0))});
        }
        std::printf("model: %s: settle counts written from the parameter file before a restart\n",
                    params.corner.c_str());
    }
    Training training = bench.train(arguments.number("max-cycles", 6000000), writes);
    std::printf("model: %s: trims done after %ld cycles, zt %d, lt %d, status 0x%x\n", params.corner.c_str(),
                training.trim_cycles, training.codes.zt, training.codes.lt, training.status);
    if (arguments.option.count("trace")) {
        std::ofstream trace(arguments.option.at("trace"));
        trace << "# training trace at " << params.corner << ", written by the model: cycle state zt lt\n";
        for (const auto& point : training.trace)
            trace << point.cycle << ' ' << point.state << ' ' << point.zt << ' ' << point.lt << '\n';
    }

    if (std::abs(training.codes.zt - params.extract_zt) > 1)
        std::printf("model: %s: trained zt %d is more than one code from the extraction's zt %d, whose map and "
                    "steps the model uses\n", params.corner.c_str(), training.codes.zt, params.extract_zt);

    // choose the FFE codes and write them into the logic
    Choice choice = choose(params, steps, training.codes);
    bench.write_ffe(choice.ffe.pre, choice.ffe.post);

    // run DATA with the model's link closing the loop
    const long data_cycles = arguments.number("data-cycles", 4096);
    std::printf("model: %s: DATA for %ld cycles at pre %d post %d\n", params.corner.c_str(), data_cycles,
                choice.ffe.pre, choice.ffe.post);
    std::fflush(stdout);
    const double phase = choice.ffe.eye.phase;
    DataRun data = bench.run_data(data_cycles, [&](const Codes& codes, const std::vector<int>& levels, size_t) {
        return decide(params, steps, codes, phase, levels);
    });

    write_codes(data.codes, params.corner, codes_path);
    std::printf("model: %s: wrote %s\n", params.corner.c_str(), codes_path.c_str());
    figure("model_trim_us", double(training.trim_cycles) * 1e-9 * 1e6);
    figure("zt", long(data.codes.zt));
    figure("lt", long(data.codes.lt));
    figure("pre", long(data.codes.pre));
    figure("post", long(data.codes.post));
    figure("main", long(data.codes.main()));
    figure("model_status", long(training.status));
    figure("model_rlm", training.rlm);
    figure("model_early_strobes", training.early_strobes);
    print_waits(training);
    print_choice(choice, NoiseAssumptions{});
    figure("model_bit_errors", data.bit_errors);
    figure("model_bits_checked", data.bits_checked);
    figure("model_bits_per_cpu_s", 2.0 * double(data.symbols) / std::max(data.cpu_s, 1e-6));
    return 0;
}

// Trims alone: ZTRIM, BIAS_WAIT and LTRIM on the plant's keys, codes written with FFE off
int run_trim(const Arguments& arguments) {
    const std::string params_path = arguments.need("params");
    const std::string codes_path = arguments.need("codes-out");
    const PlantParams plant = read_plant_params(params_path);
    std::printf("model: %s: trims of brafi_logic on the trim plant\n", plant.corner.c_str());
    std::fflush(stdout);

    LogicBench bench(params_path);
    Training training = bench.train(arguments.number("max-cycles", 6000000));
    std::printf("model: %s: trims done after %ld cycles, zt %d, lt %d, status 0x%x\n", plant.corner.c_str(),
                training.trim_cycles, training.codes.zt, training.codes.lt, training.status);

    // write the trimmed codes, FFE off
    Codes codes;
    codes.zt = training.codes.zt;
    codes.lt = training.codes.lt;
    write_codes(codes, plant.corner, codes_path);
    figure("model_trim_us", double(training.trim_cycles) * 1e-9 * 1e6);
    figure("zt", long(codes.zt));
    figure("lt", long(codes.lt));
    figure("model_status", long(training.status));
    figure("model_rlm", training.rlm);
    figure("model_early_strobes", training.early_strobes);
    print_waits(training);
    return 0;
}

// PD eye and its 1e-12 margin at fixed codes
struct FixedEye {
    PdEye eye;
    Margin margin;
};

FixedEye eye_at(const Params& params, const StepSet& steps, const Codes& codes) {
    FixedEye fixed;
    fixed.eye = peak_distortion_eye(pulse_response(steps, codes), far_levels(params, steps, codes));
    fixed.margin = error_rate_margin(fixed.eye.height, fixed.eye.slope);
    return fixed;
}

void print_run_assumptions(const NoiseAssumptions& noise) {
    std::printf("model: error-rate estimates assume %.2f ps rms random jitter at the TX and %.1f mV rms noise at "
                "the receiver input, Gaussian, on every sample of the run at its own slope, no other noise; "
                "1e-12 margin at Q = %.2f\n",
                noise.jitter_rms_s * 1e12, noise.noise_rms_v * 1e3, noise.q);
}

bool same_codes(const Codes& a, const Codes& b) {
    return a.zt == b.zt && a.lt == b.lt && a.pre == b.pre && a.post == b.post;
}

int run_long(const Arguments& arguments) {
    const Pattern pattern = pattern_named(arguments.need("pattern"));
    const long bits = arguments.number("bits", -1);
    if (bits <= 0) throw std::runtime_error("long needs --bits N > 0");
    const std::string params_path = arguments.need("params");
    const std::string codes_path = arguments.need("codes");
    Codes codes = read_codes(codes_path);
    Params params = read_params(params_path);
    StepSet steps = step_set(params);

    // sample at the PD eye's phase, as the training's DATA run does
    FixedEye fixed = eye_at(params, steps, codes);
    std::printf("model: %s: long run, %s, %ld bits asked, zt %d lt %d pre %d post %d from %s\n",
                params.corner.c_str(), pattern_name(pattern), bits, codes.zt, codes.lt, codes.pre, codes.post,
                codes_path.c_str());
    std::fflush(stdout);

    // restore the codes in the logic, then DATA until the checker has compared the bits asked: 32 a CK1
    // cycle once it has locked, with a block of cycles for the lock and the link's latency
    LogicBench bench(params_path);
    bench.restore(codes, pattern == Pattern::prbs31);
    const long cycles = (bits + 31) / 32 + 256;
    ErrorRateTally tally;
    long blocks = 0;
    DataRun data = bench.run_data(cycles, [&](const Codes& used, const std::vector<int>& levels, size_t first) {
        PhaseRun run = receive_at_phase(params, steps, used, fixed.eye.phase, levels, true);
        tally.add(run.samples, run.slopes, levels, run.thresholds, first);
        if (++blocks % 256 == 0) {
            std::printf("model: %s: %s: %ld of %ld cycles sent\n", params.corner.c_str(), pattern_name(pattern),
                        blocks * 256, cycles);
            std::fflush(stdout);
        }
        return run.decided;
    });
    if (!same_codes(data.codes, codes))
        throw std::runtime_error("the logic runs DATA at zt " + std::to_string(data.codes.zt) + " lt " +
                                 std::to_string(data.codes.lt) + " pre " + std::to_string(data.codes.pre) +
                                 " post " + std::to_string(data.codes.post) + ", not at the codes of " + codes_path);
    const unsigned status = bench.status();

    print_run_assumptions(NoiseAssumptions{});
    figure("long_status", long(status & 0x3ff));
    figure("long_bit_errors", data.bit_errors);
    figure("long_bits_checked", data.bits_checked);
    figure("long_symbols", tally.symbols());
    figure("long_eye_mv", tally.eye_height() * 1e3);
    figure("long_smallest_subeye", long(tally.smallest_subeye()));
    for (int level = 0; level < kLevels; ++level)
        figure("long_level_mv_" + std::to_string(level), tally.level_mean(level) * 1e3);
    figure("long_margin_mv", tally.margin() * 1e3);
    figure("long_q_worst", tally.q_worst());
    figure("long_ber_estimate", tally.bit_error_rate());
    figure("long_ber_worst_estimate", tally.worst_bit_error_rate());
    figure("model_eye_mv", fixed.eye.height * 1e3);
    figure("model_margin_mv", fixed.margin.margin_v * 1e3);
    figure("long_phase_ps", fixed.eye.phase * 1e12);
    figure("long_bits_per_cpu_s", 2.0 * double(data.symbols) / std::max(data.cpu_s, 1e-6));
    if (data.bits_checked < bits)
        throw std::runtime_error("the checker compared " + std::to_string(data.bits_checked) + " bits, fewer than the " +
                                 std::to_string(bits) + " asked");
    return 0;
}

int run_bathtub(const Arguments& arguments) {
    const Pattern pattern = pattern_named(arguments.need("pattern"));
    const long symbols = arguments.number("symbols", -1);
    if (symbols <= 0) throw std::runtime_error("bathtub needs --symbols N > 0");
    const std::string table_path = arguments.need("table-out");
    Params params = read_params(arguments.need("params"), KeySet::link);
    Codes codes = read_codes(arguments.need("codes"));
    StepSet steps = step_set(params);
    FixedEye fixed = eye_at(params, steps, codes);

    // settle the link on the sequence's first 64 symbols
    const size_t settle = 64;
    const auto levels = prbs_levels(pattern, symbols + long(settle));
    std::ofstream table(table_path);
    if (!table) throw std::runtime_error(table_path + ": cannot write the table");
    table << "# bathtub at " << params.corner << ", " << pattern_name(pattern) << ", " << symbols
          << " symbols, zt " << codes.zt << " lt " << codes.lt << " pre " << codes.pre << " post " << codes.post
          << ", written by brafi_model bathtub\n"
          << "# offset_ui phase_ps eye_mv margin_mv q_worst ber_estimate ber_worst_estimate\n";

    // sweep the phase over one UI around the PD eye's phase, a step-grid point a row
    const int points = int(std::lround(kUi / steps.dt));
    std::printf("model: %s: bathtub over %d phases, %s, %ld symbols a phase\n", params.corner.c_str(), points + 1,
                pattern_name(pattern), symbols);
    std::fflush(stdout);
    double width = 0, worst_width = 0;
    for (int k = -points / 2; k <= points - points / 2; ++k) {
        const double phase = fixed.eye.phase + double(k) * steps.dt;
        PhaseRun run = receive_at_phase(params, steps, codes, phase, levels, true);
        ErrorRateTally tally;
        tally.add(run.samples, run.slopes, levels, run.thresholds, settle);
        char row[256];
        std::snprintf(row, sizeof row, "%.4f %.2f %.4f %.4f %.4f %.4g %.4g\n", double(k) * steps.dt / kUi,
                      phase * 1e12, tally.eye_height() * 1e3, tally.margin() * 1e3, tally.q_worst(),
                      tally.bit_error_rate(), tally.worst_bit_error_rate());
        table << row;
        if (tally.bit_error_rate() <= 1e-12) width += steps.dt;
        if (tally.worst_bit_error_rate() <= 1e-12) worst_width += steps.dt;
        if ((k + points / 2) % 25 == 0) {
            std::printf("model: %s: phase %+.3f UI, eye %.2f mV\n", params.corner.c_str(),
                        double(k) * steps.dt / kUi, tally.eye_height() * 1e3);
            std::fflush(stdout);
        }
    }
    if (!table) throw std::runtime_error(table_path + ": write failed");
    std::printf("model: %s: wrote %s\n", params.corner.c_str(), table_path.c_str());
    print_run_assumptions(NoiseAssumptions{});
    figure("bathtub_phase_ps", fixed.eye.phase * 1e12);
    figure("bathtub_width_ui", width / kUi);
    figure("bathtub_worst_width_ui", worst_width / kUi);
    return 0;
}

int run_scan(const Arguments& arguments) {
    const std::string table_path = arguments.need("table-out");
    Params params = read_params(arguments.need("params"), KeySet::link);
    Codes codes = read_codes(arguments.need("codes"));
    StepSet steps = step_set(params);
    std::ofstream table(table_path);
    if (!table) throw std::runtime_error(table_path + ": cannot write the table");
    table << "# level-trim scan at " << params.corner << ", zt " << codes.zt << " pre " << codes.pre << " post "
          << codes.post << " held, trained lt " << codes.lt << ", written by brafi_model scan\n"
          << "# lt eye_mv margin_mv\n";

    // PD eye at every lt code, FFE held at the codes' pre and post
    std::printf("model: %s: PD eye at 64 lt codes, pre %d post %d\n", params.corner.c_str(), codes.pre, codes.post);
    std::fflush(stdout);
    for (int lt = 0; lt < kLtCodes; ++lt) {
        Codes scanned = codes;
        scanned.lt = lt;
        FixedEye fixed = eye_at(params, steps, scanned);
        char row[128];
        std::snprintf(row, sizeof row, "%d %.4f %.4f\n", lt, fixed.eye.height * 1e3, fixed.margin.margin_v * 1e3);
        table << row;
    }
    if (!table) throw std::runtime_error(table_path + ": write failed");
    std::printf("model: %s: wrote %s\n", params.corner.c_str(), table_path.c_str());
    return 0;
}

int run_eye(const Arguments& arguments) {
    Params params = read_params(arguments.need("params"), KeySet::link);
    Codes codes = read_codes(arguments.need("codes"));
    StepSet steps = step_set(params);
    FixedEye fixed = eye_at(params, steps, codes);
    print_assumptions(NoiseAssumptions{});
    figure("extract_zt", long(params.extract_zt));
    figure("model_eye_mv", fixed.eye.height * 1e3);
    figure("model_margin_mv", fixed.margin.margin_v * 1e3);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments arguments = parse(argc, argv);
        if (arguments.mode == "train") return run_train(arguments);
        if (arguments.mode == "trim") return run_trim(arguments);
        if (arguments.mode == "search") return run_search(arguments);
        if (arguments.mode == "replay") return run_replay(arguments);
        if (arguments.mode == "long") return run_long(arguments);
        if (arguments.mode == "bathtub") return run_bathtub(arguments);
        if (arguments.mode == "scan") return run_scan(arguments);
        if (arguments.mode == "eye") return run_eye(arguments);
        throw std::runtime_error(kUsage);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "brafi_model: %s\n", error.what());
        return 1;
    }
}
