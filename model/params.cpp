// Model parameter file
#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace model {

namespace {

std::string step_key(int from, int to) {
    return "step_" + std::to_string(from) + "_" + std::to_string(to) + "_v";
}

[[noreturn]] void fail(const std::string& path, long line, const std::string& what) {
    throw ParamError(path + ":" + std::to_string(line) + ": " + what);
}

bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

// A key's count: a fixed number, or 0 for "one or more"
struct KeySpec {
    int count;
    std::function<void(Params&, const std::vector<double>&)> store;
};

std::map<std::string, KeySpec> key_table() {
    std::map<std::string, KeySpec> keys;
    auto scalar = [](double Params::*field) {
        return KeySpec{1, [field](Params& p, const std::vector<double>& v) { p.*field = v[0]; }};
    };
    auto vector = [](std::vector<double> Params::*field, int count) {
        return KeySpec{count, [field](Params& p, const std::vector<double>& v) { p.*field = v; }};
    };

    keys["rref_ohm"] = vector(&Params::rref_ohm, kZtCodes);
    keys["rext_ohm"] = scalar(&Params::rext_ohm);
    keys["itrim_a"] = scalar(&Params::itrim_a);
    keys["unit_msb_a"] = scalar(&Params::unit_msb_a);
    keys["unit_lsb_a"] = vector(&Params::unit_lsb_a, kLtCodes);
    keys["drv_iin_a"] = vector(&Params::drv_iin_a, 0);
    keys["drv_vp_v"] = vector(&Params::drv_vp_v, 0);
    keys["drv_vn_v"] = vector(&Params::drv_vn_v, 0);
    keys["vdrv_v"] = scalar(&Params::vdrv_v);
    keys["cmp_offset_v"] = scalar(&Params::cmp_offset_v);
    keys["ldac_step_v"] = scalar(&Params::ldac_step_v);
    keys["ldac_offset_v"] = scalar(&Params::ldac_offset_v);
    keys["settle_zt_s"] = scalar(&Params::settle_zt_s);
    keys["settle_lt_s"] = scalar(&Params::settle_lt_s);
    keys["settle_ldac_s"] = scalar(&Params::settle_ldac_s);
    keys["settle_sample_s"] = scalar(&Params::settle_sample_s);
    keys["settle_bias_s"] = scalar(&Params::settle_bias_s);
    keys["settle_level_s"] = scalar(&Params::settle_level_s);
    keys["step_dt_s"] = scalar(&Params::step_dt_s);
    keys["step_tail_v"] = vector(&Params::step_tail_v, 0);
    const char* tap_names[3] = {"pre", "main", "post"};
    for (int tap = 0; tap < 3; ++tap)
        keys[std::string("ser_") + tap_names[tap] + "_s"] =
            KeySpec{kSerTerms, [tap](Params& p, const std::vector<double>& v) { p.ser_s[tap] = v; }};
    keys["extract_zt"] = KeySpec{1, [](Params& p, const std::vector<double>& v) { p.extract_zt = int(v[0]); }};
    keys["extract_lt"] = KeySpec{1, [](Params& p, const std::vector<double>& v) { p.extract_lt = int(v[0]); }};
    for (int from = 0; from < kLevels; ++from)
        for (int to = 0; to < kLevels; ++to)
            if (from != to)
                keys[step_key(from, to)] =
                    KeySpec{0, [from, to](Params& p, const std::vector<double>& v) { p.step_v[from][to] = v; }};
    return keys;
}

bool is_trim_key(const std::string& key) {
    return key == "itrim_a" || key == "cmp_offset_v" || key == "ldac_step_v" || key == "ldac_offset_v" ||
           key.rfind("settle_", 0) == 0;
}

}  // namespace

Params read_params(const std::string& path, KeySet needed) {
    std::ifstream in(path);
    if (!in) throw ParamError(path + ":0: cannot open the parameter file");

    Params p;
    p.path = path;
    const auto keys = key_table();
    std::map<std::string, long> seen;
    std::map<std::string, long> count_of;
    std::string text;
    long line = 0;
    bool have_corner = false;

    while (std::getline(in, text)) {
        ++line;

        // take the title from the first line
        if (line == 1) {
            if (text.rfind("#", 0) != 0) fail(path, line, "the first line must be a title comment (# ...)");
            p.title = text.substr(1);
            continue;
        }

        // strip the comment, split the words
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        std::string key;
        if (!(words >> key)) continue;
        std::vector<std::string> values;
        for (std::string word; words >> word;) values.push_back(word);

        if (seen.count(key)) fail(path, line, "key " + key + " repeated (first on line " +
                                                  std::to_string(seen[key]) + ")");
        seen[key] = line;

        if (key == "corner") {
            if (values.size() != 1) fail(path, line, "corner takes 1 value, found " + std::to_string(values.size()));
            p.corner = values[0];
            have_corner = true;
            continue;
        }

        // the plant's own FFE-off map, which the link does not read
        if (key.rfind("drv_off_", 0) == 0) continue;

        auto spec = keys.find(key);
        if (spec == keys.end()) fail(path, line, "unknown key " + key);
        int want = spec->second.count;
        if (want > 0 && int(values.size()) != want)
            fail(path, line, key + " takes " + std::to_string(want) + " values, found " +
                                 std::to_string(values.size()));
        if (want == 0 && values.empty()) fail(path, line, key + " has no value");

        std::vector<double> numbers;
        for (const auto& word : values) {
            double value;
            if (!parse_number(word, value)) fail(path, line, key + ": '" + word + "' is not a number");
            numbers.push_back(value);
        }
        spec->second.store(p, numbers);
        count_of[key] = long(numbers.size());
    }

    // check every key is there
    if (!have_corner) fail(path, line, "no key corner in the file");
    for (const auto& [key, spec] : keys)
        if (!seen.count(key) && !(needed == KeySet::link && is_trim_key(key)))
            fail(path, line, "no key " + key + " in the file");

    // check the map's and the steps' shapes
    long map_line = seen["drv_vp_v"];
    if (count_of["drv_vp_v"] != count_of["drv_iin_a"])
        fail(path, map_line, "drv_vp_v has " + std::to_string(count_of["drv_vp_v"]) + " values, drv_iin_a " +
                                 std::to_string(count_of["drv_iin_a"]));
    if (count_of["drv_vn_v"] != count_of["drv_iin_a"])
        fail(path, seen["drv_vn_v"], "drv_vn_v has " + std::to_string(count_of["drv_vn_v"]) +
                                         " values, drv_iin_a " + std::to_string(count_of["drv_iin_a"]));
    if (p.drv_iin_a.size() < 2) fail(path, seen["drv_iin_a"], "drv_iin_a needs at least 2 values");
    for (size_t i = 1; i < p.drv_iin_a.size(); ++i)
        if (!(p.drv_iin_a[i] > p.drv_iin_a[i - 1]))
            fail(path, seen["drv_iin_a"], "drv_iin_a is not strictly ascending at value " + std::to_string(i + 1));

    const std::string first = step_key(0, 1);
    for (int from = 0; from < kLevels; ++from)
        for (int to = 0; to < kLevels; ++to) {
            if (from == to) continue;
            std::string key = step_key(from, to);
            if (count_of[key] != count_of[first])
                fail(path, seen[key], key + " has " + std::to_string(count_of[key]) + " values, " + first + " " +
                                          std::to_string(count_of[first]));
        }
    if (count_of[first] < 2) fail(path, seen[first], first + " needs at least 2 values");
    if (count_of["step_tail_v"] < count_of[first])
        fail(path, seen["step_tail_v"], "step_tail_v has " + std::to_string(count_of["step_tail_v"]) +
                                            " values, fewer than the steps' " + std::to_string(count_of[first]));
    if (!(p.step_dt_s > 0)) fail(path, seen["step_dt_s"], "step_dt_s must be above 0");
    for (const char* tap : {"pre", "main", "post"}) {
        std::string key = std::string("ser_") + tap + "_s";
        const auto& terms = p.ser_s[std::string(tap) == "pre" ? 0 : std::string(tap) == "main" ? 1 : 2];
        if (!(terms[0] > 0 && terms[0] < 2 * 62.5e-12))
            fail(path, seen[key], key + ": the delay must lie within 0 .. 2 UI");
        for (int k = 1; k < kSerTerms; ++k)
            if (!(std::fabs(terms[k]) < 62.5e-12 / 2))
                fail(path, seen[key], key + ": a timing term lies beyond half a UI");
    }
    if (p.extract_zt < 0 || p.extract_zt >= kZtCodes) fail(path, seen["extract_zt"], "extract_zt out of 0..31");
    if (p.extract_lt < 0 || p.extract_lt >= kLtCodes) fail(path, seen["extract_lt"], "extract_lt out of 0..63");
    return p;
}

void write_params(const Params& p, const std::string& path) {
    std::ofstream out(path);
    if (!out) throw ParamError(path + ":0: cannot write the parameter file");
    out.precision(9);
    auto row = [&out](const std::string& key, const std::vector<double>& values) {
        out << key;
        for (double v : values) out << ' ' << v;
        out << '\n';
    };
    out << "#" << p.title << '\n';
    out << "corner " << p.corner << '\n';
    row("rref_ohm", p.rref_ohm);
    row("rext_ohm", {p.rext_ohm});
    row("itrim_a", {p.itrim_a});
    row("unit_msb_a", {p.unit_msb_a});
    row("unit_lsb_a", p.unit_lsb_a);
    row("drv_iin_a", p.drv_iin_a);
    row("drv_vp_v", p.drv_vp_v);
    row("drv_vn_v", p.drv_vn_v);
    row("vdrv_v", {p.vdrv_v});
    row("cmp_offset_v", {p.cmp_offset_v});
    row("ldac_step_v", {p.ldac_step_v});
    row("ldac_offset_v", {p.ldac_offset_v});
    row("settle_zt_s", {p.settle_zt_s});
    row("settle_lt_s", {p.settle_lt_s});
    row("settle_ldac_s", {p.settle_ldac_s});
    row("settle_sample_s", {p.settle_sample_s});
    row("settle_bias_s", {p.settle_bias_s});
    row("settle_level_s", {p.settle_level_s});
    row("step_dt_s", {p.step_dt_s});
    for (int from = 0; from < kLevels; ++from)
        for (int to = 0; to < kLevels; ++to)
            if (from != to) row(step_key(from, to), p.step_v[from][to]);
    row("step_tail_v", p.step_tail_v);
    row("ser_pre_s", p.ser_s[0]);
    row("ser_main_s", p.ser_s[1]);
    row("ser_post_s", p.ser_s[2]);
    row("extract_zt", {double(p.extract_zt)});
    row("extract_lt", {double(p.extract_lt)});
}

}  // namespace model
