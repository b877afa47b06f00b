// Synthetic far-end waveforms with known eyes
#pragma once
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "wave.h"

namespace synth {

// PRBS7 (x^7 + x^6 + 1) from the all-ones state, one bit a call.
inline std::vector<int> prbs7_bits(size_t n) {
    std::vector<int> b;
    unsigned s = 0x7f;
    for (size_t i = 0; i < n; ++i) {
        unsigned nb = ((s >> 6) ^ (s >> 5)) & 1u;
        b.push_back(int(nb));
        s = ((s << 1) | nb) & 0x7f;
    }
    return b;
}

// PRBS7 levels: symbol n carries bits 2n (MSB) and 2n+1 (LSB), Gray-coded: m = msb, l = msb ^ lsb,
// level = 2m + l (doc: levels, conventions).
inline std::vector<int> prbs7_levels(size_t n) {
    auto b = prbs7_bits(2 * n);
    std::vector<int> lv;
    for (size_t k = 0; k < n; ++k) {
        int m = b[2 * k], l = b[2 * k] ^ b[2 * k + 1];
        lv.push_back(2 * m + l);
    }
    return lv;
}

// One symbol of a piecewise-linear waveform: flat at `v` in its middle; with dip > 0, at `dip_v` within
// `dip` seconds of its start and `dip_r` seconds of its end (dip_r < 0: the same as dip). Edges take 2·eps.
struct Sym {
    double v = 0, dip = 0, dip_v = 0, dip_r = -1;
    double right() const { return dip_r < 0 ? dip : dip_r; }
};

inline meas::Wave pwl(const std::vector<Sym>& s, double ui, double t0, double lead = 5e-12) {
    const double eps = 0.01e-12;
    meas::Wave w;
    auto put = [&](double t, double v) { w.t.push_back(t); w.v.push_back(v); };
    auto start = [&](const Sym& y) { return y.dip > 0 ? y.dip_v : y.v; };
    put(t0 - lead, start(s.front()));
    for (size_t k = 0; k < s.size(); ++k) {
        double T = t0 + double(k) * ui;
        const Sym& y = s[k];
        put(T + eps, start(y));
        if (y.dip > 0) {
            put(T + y.dip - eps, y.dip_v);
            put(T + y.dip + eps, y.v);
            put(T + ui - y.right() - eps, y.v);
            put(T + ui - y.right() + eps, y.dip_v);
            put(T + ui - eps, y.dip_v);
        } else {
            put(T + ui - eps, y.v);
        }
    }
    put(t0 + double(s.size()) * ui + lead, start(s.back()));
    return w;
}

// An eye with chosen sub-eye heights H[i] (V) and widths W[i] (UI). Levels at -150, -50, 50, 150 mV; each
// symbol takes a low or a high variant of its level (even symbols low, odd high): level L spans
// [V_L - a_L, V_L + b_L] with a_{i+1} = b_i = (100 mV - H_i)/2, so sub-eye i's height is H_i. Every symbol
// of level i+1 dips, within (1 - W_i)/2 UI of its boundaries, to V_i + 30 mV: below sub-eye i's threshold
// and above every other, so sub-eye i alone is W_i wide.
// With C (UI, optional), sub-eye i's window is centred at C[i] instead of the UI's middle.
inline std::vector<Sym> eye_syms(const std::vector<int>& lv, const double H[3], const double W[3], double ui,
                                 const double* C = nullptr) {
    const double V[4] = {-0.150, -0.050, 0.050, 0.150};
    double a[4], b[4];
    a[0] = 0.025;
    b[3] = 0.025;
    for (int i = 0; i < 3; ++i) a[i + 1] = b[i] = (0.100 - H[i]) / 2;
    bool lo_seen[4] = {}, hi_seen[4] = {};
    std::vector<Sym> s;
    for (size_t k = 0; k < lv.size(); ++k) {
        int L = lv[k];
        Sym y;
        bool hi = k % 2 == 1;
        (hi ? hi_seen : lo_seen)[L] = true;
        y.v = hi ? V[L] + b[L] : V[L] - a[L];
        if (L > 0) {
            double c = C ? C[L - 1] : 0.5;
            y.dip = (c - W[L - 1] / 2) * ui;
            y.dip_r = (1 - c - W[L - 1] / 2) * ui;
            y.dip_v = V[L - 1] + 0.030;
        }
        s.push_back(y);
    }
    for (int L = 0; L < 4; ++L)
        if (!lo_seen[L] || !hi_seen[L]) {
            std::printf("eye_syms: level %d lacks a variant; lengthen the sequence\n", L);
            std::exit(2);
        }
    return s;
}

inline std::string wave_text(const meas::Wave& w, const std::string& header) {
    std::string out = header;
    char buf[80];
    for (size_t i = 0; i < w.t.size(); ++i) {
        std::snprintf(buf, sizeof buf, " %.8e  %.8e\n", w.t[i], w.v[i]);
        out += buf;
    }
    return out;
}

}  // namespace synth
