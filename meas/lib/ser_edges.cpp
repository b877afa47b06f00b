// ser_edges: edges of logic waveforms
#include "ser_edges.h"

#include <algorithm>

namespace meas {

// time at which the segment (i, i+1) of w crosses v, by linear interpolation
static double cross_time(const Wave& w, size_t i, double v) {
    double a = w.v[i], b = w.v[i + 1];
    if (b == a) return w.t[i];
    return w.t[i] + (v - a) * (w.t[i + 1] - w.t[i]) / (b - a);
}

EdgeStats edge_stats(const Wave& w, double lo, double hi, double t0, double t1) {
    if (!(lo < hi)) throw Error("edge_stats: the low threshold must be below the high one");
    if (!(t0 < t1) || w.t.empty() || t0 < w.t.front() || t1 > w.t.back())
        throw Error("edge_stats: the span is empty or outside the waveform");
    EdgeStats s;
    // state: 0 below lo, 2 above hi, 1 between; `from` the side last left, `t_left` when
    auto zone = [&](double v) { return v < lo ? 0 : (v > hi ? 2 : 1); };
    size_t i0 = size_t(std::lower_bound(w.t.begin(), w.t.end(), t0) - w.t.begin());
    if (i0 > 0) --i0;
    int z = zone(w.v[i0]);
    int from = z == 1 ? -1 : z;
    double t_left = 0;
    for (size_t i = i0; i + 1 < w.t.size() && w.t[i] < t1; ++i) {
        int zn = zone(w.v[i + 1]);
        if (zn == z) continue;
        // a step can jump across both thresholds: handle it as two crossings in order
        if (z == 0 && zn >= 1) { from = 0; t_left = cross_time(w, i, lo); }
        if (z == 2 && zn <= 1) { from = 2; t_left = cross_time(w, i, hi); }
        if (zn == 2 && z <= 1) {
            double t = cross_time(w, i, hi);
            if (from == 0 && t_left >= t0) s.edges.push_back({t_left, t, true});
            else if (from == 2) ++s.runts;
            from = -1;
        }
        if (zn == 0 && z >= 1) {
            double t = cross_time(w, i, lo);
            if (from == 2 && t_left >= t0) s.edges.push_back({t_left, t, false});
            else if (from == 0) ++s.runts;
            from = -1;
        }
        z = zn;
    }
    for (const Edge& e : s.edges) {
        if (e.rising) s.max_rise = std::max(s.max_rise, e.duration());
        else s.max_fall = std::max(s.max_fall, e.duration());
    }
    return s;
}

}  // namespace meas
