// ser_check: serialiser output check
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "wave.h"

namespace meas {

struct SerTap {
    std::string name;   // e.g. "mpre"
    int offset;         // symbol offset: +1 pre, 0 main, -1 post
    int bit;            // 0: msb, 1: lsb
    Wave q, qb;
};

struct SerTapResult {
    std::string name;
    double open_lo = 0, open_hi = 0;   // phases (s after the nominal UI start) of the open window
    double open() const { return open_hi - open_lo; }
    double centre() const { return 0.5 * (open_lo + open_hi); }
    bool any_open = false;
    int bad_uis_at_centre = 0;         // UIs wrong at the nominal centre phase ui/2 + delay guess (info)
    bool pass = false;
};

struct SerCheck {
    std::vector<SerTapResult> taps;
    size_t worst = 0;                  // index of the narrowest window (first of equals)
    bool pass = false;
};

// Reads a pattern file: one symbol a line, "msb lsb", each 0 or 1; '#' and '*' lines skipped.
std::vector<std::pair<int, int>> read_symbols(const std::string& path);

// expect symbol k on main in the UI from t_first + (k - first)·ui plus the delay, k+1 on pre, k-1 on post
// A tap is right at t when q - qb has the expected sign and at least min_diff. Each phase of a grid of
// `step` from delay - ui to delay + 2 ui samples every UI from first to last; the open window is the widest
// run of phases where every UI is right. A tap passes when its window is at least min_open wide and its
// centre lies within [delay, delay + ui], so a latency off by a whole UI fails.
// Checks the taps; symbols indexed from 0; first >= 1 and last + 1 < symbols.size() (pre and post need
// their neighbours). Throws Error on bad arguments or a waveform too short for the samples.
SerCheck ser_check(const std::vector<SerTap>& taps, const std::vector<std::pair<int, int>>& sym,
                   double t_first, double ui, double delay, int first, int last, double min_diff,
                   double min_open, double step);

}  // namespace meas
