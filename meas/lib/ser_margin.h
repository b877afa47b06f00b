// ser_margin: required windows from a sweep of copies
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

// A copy is right when it crosses 20, 50 and 80 % of vdd as the reference copy does, in number and
// direction, each crossing within `limit`, so a pushed-out edge, a lost edge or a glitch fails.
// Whether `w` crosses 20/50/80 % of vdd as `ref` does within [t0, t1], each crossing within `limit`.
bool same_edges(const Wave& w, const Wave& ref, double vdd, double t0, double t1, double limit);

struct SweepWindow {
    double lo = 0, hi = 0;
    bool lo_open = false, hi_open = false;   // no failing copy beyond that end of the sweep
};

// window: the run of sorted shifts around the reference where every copy is right; an end may be open
// shifts[k] belongs to outs[k]; `ref` indexes both. Throws Error on mismatched sizes, fewer than 3 copies,
// a reference copy that is not right against itself, or repeated shifts.
SweepWindow sweep_window(const std::vector<double>& shifts, const std::vector<Wave>& outs, size_t ref,
                         double vdd, double t0, double t1, double limit);

}  // namespace meas
