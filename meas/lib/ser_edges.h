// ser_edges: edges of logic waveforms
#pragma once
#include <vector>

#include "wave.h"

namespace meas {

struct Edge {
    double t_start, t_end;   // crossing of the first and of the second threshold
    bool rising;
    double duration() const { return t_end - t_start; }
};

struct EdgeStats {
    std::vector<Edge> edges;
    int runts = 0;            // crossings of one threshold that turned back before the other
    double max_rise = 0, max_fall = 0;
};

// count a transition from one threshold through the other with no crossing back in between
// A glitch that turns back is not an edge, and it is counted as a runt.
// Edges of w between t0 and t1 with thresholds lo < hi. Throws Error when lo >= hi or the span is empty.
EdgeStats edge_stats(const Wave& w, double lo, double hi, double t0, double t1);

}  // namespace meas
