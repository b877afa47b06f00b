// Parameter and codes files that must fail
#include <fstream>
#include <sstream>

#include "codes.h"
#include "params.h"
#include "synth.h"

using namespace model;

namespace {

std::vector<std::string> lines_of(const std::string& path) {
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

void write_lines(const std::string& path, const std::vector<std::string>& lines) {
    std::ofstream out(path);
    for (const auto& line : lines) out << line << '\n';
}

size_t line_of(const std::vector<std::string>& lines, const std::string& key) {
    for (size_t i = 0; i < lines.size(); ++i)
        if (lines[i].rfind(key + " ", 0) == 0) return i;
    return lines.size();
}

void expect(const std::string& message, const std::string& want, const std::string& what) {
    synth::check(message.find(want) != std::string::npos, what + ": '" + message + "' has '" + want + "'");
}

}  // namespace

int main() {
    std::string folder = synth::temporary_folder("test_params");
    std::printf("test_params: in %s\n", folder.c_str());
    const std::string good = folder + "/good.params";
    write_params(synth::pulse_params({0.8, 0.2}), good);
    auto lines = lines_of(good);
    auto read = [](const std::string& path) { return read_params(path); };

    // the valid file reads
    std::printf("test_params: a valid file\n");
    synth::check(synth::error_of(read, good).empty(), "the valid file reads");

    // missing file
    expect(synth::error_of(read, folder + "/none.params"), folder + "/none.params:0: cannot open", "missing file");

    // garbled number, named by its line
    std::printf("test_params: garbled and missing keys\n");
    auto garbled = lines;
    size_t at = line_of(garbled, "vdrv_v");
    garbled[at] = "vdrv_v 0.5x";
    write_lines(folder + "/garbled.params", garbled);
    expect(synth::error_of(read, folder + "/garbled.params"),
           folder + "/garbled.params:" + std::to_string(at + 1) + ": vdrv_v: '0.5x' is not a number", "garbled number");

    // wrong count
    auto short_row = lines;
    at = line_of(short_row, "rref_ohm");
    short_row[at] = "rref_ohm 1000 1001";
    write_lines(folder + "/count.params", short_row);
    expect(synth::error_of(read, folder + "/count.params"),
           folder + "/count.params:" + std::to_string(at + 1) + ": rref_ohm takes 32 values, found 2", "wrong count");

    // missing key, named at the last line
    auto missing = lines;
    missing.erase(missing.begin() + line_of(missing, "settle_lt_s"));
    write_lines(folder + "/missing.params", missing);
    expect(synth::error_of(read, folder + "/missing.params"),
           folder + "/missing.params:" + std::to_string(missing.size()) + ": no key settle_lt_s", "missing key");

    // the link's keys alone serve the search and the replay, never the training
    auto link_only = lines;
    for (const char* key : {"itrim_a", "cmp_offset_v", "ldac_step_v", "ldac_offset_v", "settle_zt_s", "settle_lt_s",
                            "settle_ldac_s", "settle_sample_s", "settle_bias_s", "settle_level_s"})
        link_only.erase(link_only.begin() + line_of(link_only, key));
    write_lines(folder + "/link.params", link_only);
    auto read_link = [](const std::string& path) { return read_params(path, KeySet::link); };
    synth::check(synth::error_of(read_link, folder + "/link.params").empty(), "the link's keys read for the search");
    expect(synth::error_of(read, folder + "/link.params"),
           folder + "/link.params:" + std::to_string(link_only.size()) + ": no key cmp_offset_v", "trim keys needed to train");

    // a step of another length
    auto step = lines;
    at = line_of(step, "step_2_3_v");
    step[at] = "step_2_3_v 0 0.1";
    write_lines(folder + "/step.params", step);
    expect(synth::error_of(read, folder + "/step.params"), folder + "/step.params:" + std::to_string(at + 1) + ": step_2_3_v has 2 values",
           "step length");

    // no title
    auto untitled = lines;
    untitled.erase(untitled.begin());
    write_lines(folder + "/untitled.params", untitled);
    expect(synth::error_of(read, folder + "/untitled.params"), folder + "/untitled.params:1: the first line must be a title",
           "no title line");

    // codes file: valid, then garbled, out of range and inconsistent
    std::printf("test_params: codes files\n");
    Codes codes;
    codes.zt = 12;
    codes.lt = 40;
    codes.pre = 2;
    codes.post = 9;
    write_codes(codes, "nokit", folder + "/codes.txt");
    auto read_back = [](const std::string& path) { return read_codes(path); };
    synth::check(synth::error_of(read_back, folder + "/codes.txt").empty(), "the valid codes file reads");
    Codes back = read_codes(folder + "/codes.txt");
    synth::check(back.zt == 12 && back.lt == 40 && back.pre == 2 && back.post == 9 && back.main() == 53,
                 "codes read back as written");
    auto code_lines = lines_of(folder + "/codes.txt");
    synth::check(code_lines[0].find("written by the model from the logic's registers") != std::string::npos,
                 "codes title says where they come from");
    auto bad = code_lines;
    bad[3] = "pre 2.5";
    write_lines(folder + "/bad_codes.txt", bad);
    expect(synth::error_of(read_back, folder + "/bad_codes.txt"), folder + "/bad_codes.txt:4: pre: '2.5' is not an integer",
           "garbled code");
    bad = code_lines;
    bad[4] = "post 32";
    write_lines(folder + "/range_codes.txt", bad);
    expect(synth::error_of(read_back, folder + "/range_codes.txt"), folder + "/range_codes.txt:5: post 32 out of 0..31",
           "code out of range");
    bad = code_lines;
    bad[5] = "main 60";
    write_lines(folder + "/main_codes.txt", bad);
    expect(synth::error_of(read_back, folder + "/main_codes.txt"), folder + "/main_codes.txt:6: main is not 64 - pre - post",
           "main inconsistent");
    return synth::finish("test_params");
}
