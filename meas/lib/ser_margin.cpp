// ser_margin: required windows from a sweep of copies
#include "ser_margin.h"

#include <algorithm>
#include <cmath>
#include <numeric>

namespace meas {

std::vector<Crossing> crossings(const Wave& w, double v, double t0, double t1) {
    if (w.t.empty() || t0 < w.t.front() || t1 > w.t.back() || !(t0 < t1))
        throw Error("crossings: the span is empty or outside the waveform");
    std::vector<Crossing> c;
    for (size_t i = 0; i + 1 < w.t.size(); ++i) {
        if (w.t[i + 1] < t0 || w.t[i] > t1) continue;
        double a = w.v[i] - v, b = w.v[i + 1] - v;
        // a crossing is a sign change; a sample exactly on v counts once, on the segment leaving it
        if ((a < 0 && b >= 0) || (a >= 0 && b < 0)) {
            if (a == 0) continue;
            double t = w.t[i] + (v - w.v[i]) * (w.t[i + 1] - w.t[i]) / (w.v[i + 1] - w.v[i]);
            if (t >= t0 && t <= t1) c.push_back({t, b >= 0});
        }
    }
    return c;
}

bool same_edges(const Wave& w, const Wave& ref, double vdd, double t0, double t1, double limit) {
    for (double f : {0.2, 0.5, 0.8}) {
        auto a = crossings(w, f * vdd, t0, t1), b = crossings(ref, f * vdd, t0, t1);
        if (a.size() != b.size()) return false;
        for (size_t i = 0; i < a.size(); ++i)
            if (a[i].rising != b[i].rising || std::fabs(a[i].t - b[i].t) > limit) return false;
    }
    return true;
}

SweepWindow sweep_window(const std::vector<double>& shifts, const std::vector<Wave>& outs, size_t ref,
                         double vdd, double t0, double t1, double limit) {
    if (shifts.size() != outs.size())
        throw Error("sweep_window: " + std::to_string(shifts.size()) + " shifts for " +
                    std::to_string(outs.size()) + " outputs");
    if (shifts.size() < 3) throw Error("sweep_window: fewer than 3 copies");
    if (ref >= shifts.size()) throw Error("sweep_window: no reference copy " + std::to_string(ref));
    std::vector<size_t> order(shifts.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return shifts[a] < shifts[b]; });
    for (size_t i = 1; i < order.size(); ++i)
        if (shifts[order[i]] == shifts[order[i - 1]]) throw Error("sweep_window: repeated shift");
    if (!same_edges(outs[ref], outs[ref], vdd, t0, t1, limit)) throw Error("sweep_window: bad reference");
    size_t pos = size_t(std::find(order.begin(), order.end(), ref) - order.begin());
    size_t lo = pos, hi = pos;
    while (lo > 0 && same_edges(outs[order[lo - 1]], outs[ref], vdd, t0, t1, limit)) --lo;
    while (hi + 1 < order.size() && same_edges(outs[order[hi + 1]], outs[ref], vdd, t0, t1, limit)) ++hi;
    SweepWindow r;
    r.lo = shifts[order[lo]];
    r.hi = shifts[order[hi]];
    r.lo_open = lo == 0;
    r.hi_open = hi + 1 == order.size();
    return r;
}

}  // namespace meas
