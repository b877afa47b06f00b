// rx: bench receiver
#include "rx.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

#include "eye.h"

namespace meas {

std::vector<int> read_levels(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open");
    std::vector<int> lv;
    std::string s;
    size_t line = 0;
    while (std::getline(in, s)) {
        ++line;
        size_t c = s.find('#');
        if (c != std::string::npos) s.erase(c);
        size_t a = s.find_first_not_of(" \t\r");
        if (a == std::string::npos) continue;
        size_t b = s.find_last_not_of(" \t\r");
        std::string tok = s.substr(a, b - a + 1);
        if (tok.size() != 1 || tok[0] < '0' || tok[0] > '3')
            throw Error(path + ":" + std::to_string(line) + ": not a level 0..3: '" + tok + "'");
        lv.push_back(tok[0] - '0');
    }
    if (lv.empty()) throw Error(path + ": no levels");
    return lv;
}

namespace {

std::string ps(double t) {
    char b[48];
    std::snprintf(b, sizeof b, "%.6g ps", t * 1e12);
    return b;
}

struct Window {
    const Wave& w;
    const std::vector<int>& ref;
    const RxParams& p;
    long k0 = 0, k1 = 0;  // aligned symbols: k0 <= k < k1, level ref[k - latency]
    long lat = 0;

    double time(long k, double phase) const { return p.t0 + double(k) * p.ui + phase; }
    bool phase_inside(double phase) const {
        return time(k0, phase) >= w.t.front() && time(k1 - 1, phase) <= w.t.back();
    }
    LevelStats stats(double phase) const {
        LevelStats s;
        for (long k = k0; k < k1; ++k) s.add(ref[size_t(k - lat)], w.at(time(k, phase)));
        return s;
    }
};

// One side of a sub-eye's width: from the chosen phase, step by `dir` until the margin at thr is no
// longer positive; the edge is interpolated. Returns the edge's distance from the chosen phase.
double scan_edge(const Window& win, int i, double thr, double phase, double m0, int dir, bool& truncated) {
    const double step = win.p.step, ui = win.p.ui;
    double prev = m0, dist = 0;
    for (long j = 1;; ++j) {
        double d = double(j) * step;
        if (d > ui) return ui;
        double ph = phase + dir * d;
        if (!win.phase_inside(ph)) {
            truncated = true;
            return dist;
        }
        double m = subeye_margin(win.stats(ph), i, thr);
        if (m <= 0) return dist + step * prev / (prev - m);
        prev = m;
        dist = d;
    }
}

}  // namespace

RxResult bench_receiver(const Wave& w, const std::vector<int>& ref, const RxParams& p) {
    if (!(p.ui > 0)) throw Error("rx: UI must be positive");
    if (!(p.step > 0) || p.step > p.ui) throw Error("rx: phase step must be positive and at most one UI");
    if (p.n < 1) throw Error("rx: N must be at least 1");
    if (p.lat_max < 0) throw Error("rx: lat-max must not be negative");
    if (w.t.size() < 2) throw Error("rx: the waveform has fewer than two points");
    for (int L : ref)
        if (L < 0 || L > 3) throw Error("rx: reference level " + std::to_string(L) + " is not 0..3");

    const long N = p.n;
    const long nph = std::max(1L, long(std::floor(p.ui / p.step + 1e-9)));
    const double last_phase = double(nph - 1) * p.step;
    if (p.t0 < w.t.front() || p.t0 + double(N - 1) * p.ui + last_phase > w.t.back())
        throw Error("rx: window " + ps(p.t0) + " .. " + ps(p.t0 + double(N) * p.ui) +
                    " lies outside the waveform's " + ps(w.t.front()) + " .. " + ps(w.t.back()));

    // Samples of every symbol at every phase of the grid.
    std::vector<std::vector<double>> S(static_cast<size_t>(nph), std::vector<double>(static_cast<size_t>(N)));
    for (long j = 0; j < nph; ++j)
        for (long k = 0; k < N; ++k) S[size_t(j)][size_t(k)] = w.at(p.t0 + double(k) * p.ui + double(j) * p.step);

    // Latency: the alignment whose level indices correlate best with the samples at some phase, by |r|
    // (a swapped polarity aligns too, and then shows as a closed eye). A straight line in the level
    // index, not a free mean per level: PRBS7 in PAM4 sends its LSB stream again as its MSB stream 64
    // symbols later, so free level means also fit a wrong latency.
    long best_lat = -1;
    double best_fit = -1, best_r = 0;
    bool any_complete = false;
    const long R = long(ref.size());
    for (long lat = 0; lat <= p.lat_max && lat < N; ++lat) {
        long k0 = lat, k1 = std::min(N, lat + R);
        if (k1 - k0 < 4) continue;
        std::array<size_t, 4> cnt{};
        double sx = 0, sxx = 0;
        for (long k = k0; k < k1; ++k) {
            int L = ref[size_t(k - lat)];
            ++cnt[size_t(L)];
            sx += L;
            sxx += double(L) * L;
        }
        if (std::find(cnt.begin(), cnt.end(), size_t(0)) != cnt.end()) continue;
        any_complete = true;
        const double n = double(k1 - k0), vxx = sxx - sx * sx / n;
        for (long j = 0; j < nph; ++j) {
            const auto& y = S[size_t(j)];
            double sy = 0, syy = 0, sxy = 0;
            for (long k = k0; k < k1; ++k) {
                double v = y[size_t(k)];
                sy += v;
                syy += v * v;
                sxy += v * ref[size_t(k - lat)];
            }
            double vyy = syy - sy * sy / n, vxy = sxy - sx * sy / n;
            double fit = vyy > 0 ? vxy * vxy / (vxx * vyy) : 0;
            if (fit > best_fit + 1e-12) {
                best_fit = fit;
                best_lat = lat;
                best_r = vxy;
            }
        }
    }
    if (!any_complete)
        throw Error("rx: no alignment of the reference within the window holds all four levels: N (" +
                    std::to_string(N) + " symbols) or the reference (" + std::to_string(R) +
                    " levels) is too short");
    if (best_fit < kMinFit)
        throw Error("rx: no usable alignment: at the best latency (" + std::to_string(best_lat) +
                    " symbols) the level index explains " + std::to_string(best_fit) +
                    " of the samples' variance, below " + std::to_string(kMinFit) +
                    " (latencies 0.." + std::to_string(p.lat_max) + " searched); is the reference the one sent?");

    Window win{w, ref, p};
    win.lat = best_lat;
    win.k0 = best_lat;
    win.k1 = std::min(N, best_lat + R);

    // Phase: the one that opens the smallest sub-eye most; among equal phases, the middle of the longest run.
    std::vector<double> worst(static_cast<size_t>(nph));
    for (long j = 0; j < nph; ++j) {
        LevelStats s;
        for (long k = win.k0; k < win.k1; ++k) s.add(ref[size_t(k - win.lat)], S[size_t(j)][size_t(k)]);
        auto h = subeye_heights(s);
        worst[size_t(j)] = *std::min_element(h.begin(), h.end());
    }
    double top = *std::max_element(worst.begin(), worst.end());
    const double tie = 1e-9;
    long run_start = -1, run_best = -1, run_len = 0, best_len = 0;
    for (long j = 0; j <= nph; ++j) {
        bool at_top = j < nph && worst[size_t(j)] >= top - tie;
        if (at_top) {
            if (run_len == 0) run_start = j;
            ++run_len;
        } else {
            if (run_len > best_len) {
                best_len = run_len;
                run_best = run_start;
            }
            run_len = 0;
        }
    }
    const long jc = run_best + (best_len - 1) / 2;

    RxResult r;
    r.latency = win.lat;
    r.fit = best_r < 0 ? -best_fit : best_fit;
    r.phase_s = double(jc) * p.step;
    r.aligned = win.k1 - win.k0;
    LevelStats s;
    for (long k = win.k0; k < win.k1; ++k) s.add(ref[size_t(k - win.lat)], S[size_t(jc)][size_t(k)]);
    r.subeye_v = subeye_heights(s);
    r.thr_v = midway_thresholds(s);
    for (int L = 0; L < 4; ++L) r.level_v[size_t(L)] = s.mean(L);
    r.eye_v = *std::min_element(r.subeye_v.begin(), r.subeye_v.end());

    for (int i = 0; i < 3; ++i) {
        double m0 = subeye_margin(s, i, r.thr_v[size_t(i)]);
        if (m0 <= 0) {
            r.subeye_ui[size_t(i)] = 0;
            continue;
        }
        double right = scan_edge(win, i, r.thr_v[size_t(i)], r.phase_s, m0, +1, r.width_truncated);
        double left = scan_edge(win, i, r.thr_v[size_t(i)], r.phase_s, m0, -1, r.width_truncated);
        r.subeye_ui[size_t(i)] = std::min(right + left, p.ui) / p.ui;
    }
    r.eye_ui = *std::min_element(r.subeye_ui.begin(), r.subeye_ui.end());

    r.decisions.resize(size_t(N));
    for (long k = 0; k < N; ++k) {
        double y = S[size_t(jc)][size_t(k)];
        int d = 0;
        for (int i = 0; i < 3; ++i)
            if (y > r.thr_v[size_t(i)]) ++d;
        r.decisions[size_t(k)] = d;
        if (k >= win.k0 && k < win.k1 && d != ref[size_t(k - win.lat)]) ++r.symbol_errors;
    }
    return r;
}

}  // namespace meas
