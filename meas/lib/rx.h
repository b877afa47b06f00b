// rx: bench receiver
#pragma once
#include <array>
#include <string>
#include <vector>

#include "wave.h"

namespace meas {

// A clean PAM4 signal fits near 1, one whose ISI power equals its main cursor's 0.5; levels unrelated to
// the samples fit near 1/n, and their best over 65 latencies and 250 phases stays below 0.2 at 100 symbols.
constexpr double kMinFit = 0.5;

struct RxParams {
    double ui = 62.5e-12;    // s
    double t0 = 0;           // s, start of symbol 0
    long n = 0;              // symbols in the window
    long lat_max = 64;       // latencies searched: 0..lat_max symbols
    double step = 0.25e-12;  // s, phase step of the search and of the width scan
};

struct RxResult {
    double eye_v = 0;                 // smallest sub-eye height, V (negative when closed)
    double eye_ui = 0;                // smallest sub-eye width, UI (0 when closed)
    double phase_s = 0;               // chosen phase after the symbol's start, s
    long latency = 0;                 // symbols
    double fit = 0;                   // alignment fit r² at the chosen latency, negative when r < 0
    std::array<double, 3> subeye_v{};
    std::array<double, 3> subeye_ui{};
    std::array<double, 4> level_v{};  // level means at the chosen phase
    std::array<double, 3> thr_v{};    // thresholds
    std::vector<int> decisions;       // N decided levels
    long aligned = 0;                 // symbols with a reference
    long symbol_errors = 0;           // decisions that differ from the reference, aligned symbols
    bool width_truncated = false;     // a width scan met the waveform's end while still open
};

// Reads reference levels: one integer 0..3 a line; '#' starts a comment; blank lines skipped.
std::vector<int> read_levels(const std::string& path);

// sample once a symbol at one phase, slice midway between the level means, keep the phase that opens the
// smallest sub-eye most
// Symbol k (sampled at t0 + k·UI + phase) carries ref[k - latency]; symbols with no reference are decided
// but enter no eye. The latency is found from the samples, not from decisions: the one whose level indices
// correlate best with the samples at some phase, by r² ("fit"). Its sign is kept, so a swapped polarity
// measures as a closed eye, and a best fit below kMinFit is no usable alignment.
// A sub-eye's width is the span of phase around the chosen one over which it stays open at its own
// threshold, interpolated between scan steps, at most 1 UI. The eye's height and width are each the
// smallest over the three sub-eyes, independently of each other.
RxResult bench_receiver(const Wave& w, const std::vector<int>& ref, const RxParams& p);

}  // namespace meas
