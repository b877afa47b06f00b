// Edge time tests
#include <cmath>
#include <cstdio>

#include "ser_edges.h"

#include "check.h"


static meas::Wave wave(std::initializer_list<std::pair<double, double>> pts) {
    meas::Wave w;
    for (auto& p : pts) { w.t.push_back(p.first); w.v.push_back(p.second); }
    return w;
}

int main() {
    const double V = 0.7, lo = 0.14, hi = 0.56, ps = 1e-12;
    // rise 0-100 % over 10 ps (100..110), fall over 20 ps (200..220), rise over 30 ps (300..330)
    auto w = wave({{0, 0}, {100 * ps, 0}, {110 * ps, V}, {200 * ps, V}, {220 * ps, 0}, {300 * ps, 0},
                   {330 * ps, V}, {400 * ps, V}});
    auto s = meas::edge_stats(w, lo, hi, 0, 400 * ps);
    CHECK(s.edges.size() == 3);
    CHECK(s.edges.size() == 3 && s.edges[0].rising && !s.edges[1].rising && s.edges[2].rising);
    CHECK(std::fabs(s.edges[0].duration() - 6 * ps) < 1e-15);
    CHECK(std::fabs(s.edges[1].duration() - 12 * ps) < 1e-15);
    CHECK(std::fabs(s.max_rise - 18 * ps) < 1e-15);     // the slower rise, which comes last
    CHECK(std::fabs(s.max_fall - 12 * ps) < 1e-15);
    CHECK(s.runts == 0);
    // slower rise first, then the faster: the max is still the slower one
    auto w2 = wave({{0, 0}, {100 * ps, 0}, {130 * ps, V}, {200 * ps, V}, {210 * ps, 0}, {300 * ps, 0},
                    {310 * ps, V}, {400 * ps, V}});
    auto s2 = meas::edge_stats(w2, lo, hi, 0, 400 * ps);
    CHECK(std::fabs(s2.max_rise - 18 * ps) < 1e-15 && std::fabs(s2.max_fall - 6 * ps) < 1e-15);
    // a runt: up to 0.4 V and back, then a real rise
    auto w3 = wave({{0, 0}, {100 * ps, 0}, {105 * ps, 0.4}, {110 * ps, 0}, {200 * ps, 0}, {210 * ps, V},
                    {300 * ps, V}});
    auto s3 = meas::edge_stats(w3, lo, hi, 0, 300 * ps);
    CHECK(s3.runts == 1 && s3.edges.size() == 1 && s3.edges[0].rising);
    // a step within one sample: an edge of zero length, not lost
    auto w4 = wave({{0, 0}, {100 * ps, 0}, {100.5 * ps, V}, {200 * ps, V}});
    auto s4 = meas::edge_stats(w4, lo, hi, 0, 200 * ps);
    CHECK(s4.edges.size() == 1 && s4.edges[0].duration() < 0.5 * ps);
    // an edge that started before t0 is not counted
    auto s5 = meas::edge_stats(w, lo, hi, 105 * ps, 400 * ps);
    CHECK(s5.edges.size() == 2 && !s5.edges[0].rising);
    // bad arguments, each one change from the first case
    std::printf("inputs that must fail, each one change from the first case\n");
    CHECK(fails_with("the low threshold must be below the high one", [&] { meas::edge_stats(w, hi, lo, 0, 400 * ps); }));
    CHECK(fails_with("the span is empty or outside the waveform", [&] { meas::edge_stats(w, lo, hi, 0, 500 * ps); }));
    CHECK(fails_with("the span is empty or outside the waveform",
                     [&] { meas::edge_stats(w, lo, hi, 300 * ps, 200 * ps); }));
    std::printf("%s\n", fails ? "test_ser_edges: FAILED" : "test_ser_edges: ok");
    return fails ? 1 : 0;
}
