// Required windows from a sweep of copies (bench/ser/timing.py): copy k of a cell gets its data edge at
// shift[k] from its clock edge; its output is right when it crosses 20 %, 50 % and 80 % of vdd exactly as
// the reference copy's does (same number of crossings, same directions) and each crossing within `limit`
// of the reference's: so a pushed-out edge, a lost edge or a glitch through 20 % or 80 % is a failure.
// The window is the run of shifts (sorted) around the reference copy where every copy is right; either end
// may be open (the sweep ended before a failure).
#pragma once
#include <string>
#include <vector>

#include "wave.h"

namespace meas {

struct Crossing {
    double t;
    bool rising;
};

// Crossings of level v by w within [t0, t1].
std::vector<Crossing> crossings(const Wave& w, double v, double t0, double t1);

// Whether `w` crosses 20/50/80 % of vdd as `ref` does within [t0, t1], each crossing within `limit`.
bool same_edges(const Wave& w, const Wave& ref, double vdd, double t0, double t1, double limit);

struct SweepWindow {
    double lo = 0, hi = 0;
    bool lo_open = false, hi_open = false;   // no failing copy beyond that end of the sweep
};

// shifts[k] belongs to outs[k]; `ref` indexes both. Throws Error on mismatched sizes, fewer than 3 copies,
// a reference copy that is not right against itself, or repeated shifts.
SweepWindow sweep_window(const std::vector<double>& shifts, const std::vector<Wave>& outs, size_t ref,
                         double vdd, double t0, double t1, double limit);

}  // namespace meas
