// The bench receiver (architecture.md, "Benches, corners, mismatch, CI time"): it samples the far-end
// differential voltage once a symbol at one phase, slices it at thresholds midway between the level means,
// and picks the phase that opens the smallest sub-eye most.
//
// Alignment: symbol k of the window (k = 0..N-1, sampled at t0 + k·UI + phase) carries reference level
// ref[k - latency]; the symbols with no reference (k < latency, or past the reference's end) are decided
// but enter no eye. The latency, 0..lat_max, is found from the samples, not from decisions: the one whose
// level indices (0..3) correlate best with the samples at some phase of the grid, by r² ("fit"; its sign
// is kept, negative for a swapped polarity, which then measures as a closed eye). A best fit below kMinFit
// is no usable alignment.
//
// Height of a sub-eye: lowest sample of the levels above less highest sample of the levels below, at the
// chosen phase. Width of a sub-eye: the span of phase around the chosen phase over which it stays open at
// its own threshold (every upper sample above it, every lower sample below), the edges interpolated
// between scan steps, at most 1 UI. The eye's figures are the smallest height and the smallest width,
// each over the three sub-eyes and independently of each other.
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

RxResult bench_receiver(const Wave& w, const std::vector<int>& ref, const RxParams& p);

}  // namespace meas
