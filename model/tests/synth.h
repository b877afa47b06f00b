// Synthetic links for the model's tests
#pragma once
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "params.h"

namespace synth {

inline int failures = 0;

inline void check(bool ok, const std::string& what) {
    std::printf("%s: %s\n", ok ? "pass" : "FAIL", what.c_str());
    if (!ok) ++failures;
}

inline void check_near(double got, double want, double tolerance, const std::string& what) {
    char text[256];
    std::snprintf(text, sizeof text, "%s: %.6g (expected %.6g +- %.2g)", what.c_str(), got, want, tolerance);
    check(std::fabs(got - want) <= tolerance, text);
}

inline int finish(const char* name) {
    std::printf("%s: %d failed\n", name, failures);
    return failures ? 1 : 0;
}

// A fresh temporary folder for one test
inline std::string temporary_folder(const std::string& name) {
    auto base = std::filesystem::temp_directory_path() / (name + "_XXXXXX");
    std::string pattern = base.string();
    if (!mkdtemp(pattern.data())) {
        std::perror("mkdtemp");
        std::exit(2);
    }
    return pattern;
}

// Per-unit near-end swing: the map is V = 20 ohm x I_in and the units are 20 uA (MSB) and 10 uA (LSB), so a
// level L at FFE off sits at 64 x 20 x 10 uA x (2L - 3) = 12.8 mV x (2L - 3)
constexpr double kLevelStep = 12.8e-3;

// A parameter set whose far-end pulse has the given cursors, one a UI, flat within each UI, starting half a
// UI after the edge; the cursors must sum to 1 so that the step ends at the level change
// The message of reading a file, or "" when it reads
template <typename Reader>
std::string error_of(Reader reader, const std::string& path) {
    try {
        reader(path);
    } catch (const model::ParamError& error) {
        return error.what();
    }
    return "";
}

inline model::Params pulse_params(const std::vector<double>& cursors, double far_gain = 1.0) {
    model::Params p;
    p.title = " synthetic link for a test";
    p.corner = "nokit";
    p.rref_ohm.assign(32, 1000.0);
    p.rext_ohm = 1000;
    p.itrim_a = 100e-6;
    p.unit_msb_a = 20e-6;
    p.unit_lsb_a.assign(64, 10e-6);
    p.drv_iin_a = {-0.01, 0.01};
    p.drv_vp_v = {0.3 - 0.1, 0.3 + 0.1};
    p.drv_vn_v = {0.3 + 0.1, 0.3 - 0.1};
    p.vdrv_v = 0.6;
    p.ldac_step_v = 0.25e-3;
    p.settle_zt_s = p.settle_lt_s = p.settle_ldac_s = 10e-9;
    p.settle_sample_s = p.settle_bias_s = p.settle_level_s = 10e-9;
    p.step_dt_s = 0.5e-12;
    p.extract_zt = 13;
    p.extract_lt = 32;
    for (auto& terms : p.ser_s) terms = {36e-12, 0, 0, 0, 0, 0, 0};

    // g(t) = sum of the cursors up to t's UI, sampled at dt, 0 for the first half UI
    const int per_ui = 125;
    const size_t length = (cursors.size() + 4) * per_ui;
    std::vector<double> unit_step(length, 0.0);
    for (size_t i = per_ui / 2 + 1; i < length; ++i) {
        size_t ui = (i - per_ui / 2 - 1) / per_ui;
        double sum = 0;
        for (size_t k = 0; k <= ui && k < cursors.size(); ++k) sum += cursors[k];
        unit_step[i] = sum;
    }
    p.step_tail_v.resize(2 * length);
    for (size_t i = 0; i < 2 * length; ++i) p.step_tail_v[i] = 6 * kLevelStep * unit_step[std::min(i, length - 1)];
    for (int from = 0; from < 4; ++from)
        for (int to = 0; to < 4; ++to) {
            if (from == to) continue;
            double change = far_gain * kLevelStep * 2 * (to - from);
            auto& response = p.step_v[from][to];
            response.resize(length);
            for (size_t i = 0; i < length; ++i) response[i] = change * unit_step[i];
        }
    return p;
}

}  // namespace synth
