// Synthetic far-end PAM4 waveform for the chain test
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "rx.h"
#include "rx_synth.h"
#include "tool_args.h"

static std::vector<std::string> items(const std::string& text) {
    std::vector<std::string> out;
    std::stringstream ss(text);
    std::string item;
    while (std::getline(ss, item, ',')) out.push_back(item);
    return out;
}

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"levels", "out", "subeye-mv", "plant"});
        const double ui = 62.5e-12, t0 = 100e-12;

        // Read the levels sent
        std::vector<int> levels = meas::read_levels(a.str("levels"));

        // Set the sub-eye heights (40 mV each unless given), around levels at -150, -50, 50 and 150 mV
        double height[3] = {0.040, 0.040, 0.040};
        if (a.has("subeye-mv")) {
            auto h = items(a.str("subeye-mv"));
            if (h.size() != 3) throw meas::Error("--subeye-mv wants three heights");
            for (int i = 0; i < 3; ++i) height[i] = meas::parse_double(h[size_t(i)], "--subeye-mv") * 1e-3;
        }
        const double width[3] = {1, 1, 1};
        auto symbols = synth::eye_syms(levels, height, width, ui);

        // Plant each wrong symbol at a neighbouring level's voltage, one up or one down from level 3
        const double nominal[4] = {-0.150, -0.050, 0.050, 0.150};
        if (a.has("plant"))
            for (const std::string& item : items(a.str("plant"))) {
                long k = meas::parse_long(item, "--plant");
                if (k < 0 || k >= long(levels.size())) throw meas::Error("--plant: no symbol " + item);
                int from = levels[size_t(k)], to = from == 3 ? 2 : from + 1;
                symbols[size_t(k)].v = nominal[to];
                std::printf("pam4_wave: symbol %ld, level %d, sent at level %d's voltage\n", k, from, to);
            }

        // Write the waveform
        std::ofstream out(a.str("out"));
        out << synth::wave_text(synth::pwl(symbols, ui, t0), "* synthetic PAM4, UI 62.5 ps, t0 100 ps (pam4_wave)\n");
        if (!out) throw meas::Error(a.str("out") + ": cannot write");
        std::printf("pam4_wave: %zu symbols, sub-eyes %.1f, %.1f, %.1f mV\n", levels.size(), height[0] * 1e3,
                    height[1] * 1e3, height[2] * 1e3);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pam4_wave: error: %s\n", e.what());
        return 1;
    }
}
