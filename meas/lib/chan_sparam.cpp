// chan_sparam: channel S21, loss and pulse check
#include "chan_sparam.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace meas {

static const double kPi = 3.14159265358979323846;

// A number for a message, in %g (std::to_string prints 2.5e-12 as 0.000000).
static std::string num(double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%g", x);
    return b;
}

Sparam read_s21(const std::string& path) {
    Table t = read_table(path, 3);
    Sparam sp;
    sp.path = path;
    for (size_t i = 0; i < t.rows(); ++i) {
        double f = t.col[0][i], re = t.col[1][i], im = t.col[2][i];
        if (!std::isfinite(f) || !std::isfinite(re) || !std::isfinite(im))
            throw Error(path + ": data row " + std::to_string(i + 1) + " is not finite");
        if (f <= 0) throw Error(path + ": data row " + std::to_string(i + 1) + ": frequency not positive");
        if (i > 0 && f <= sp.f.back())
            throw Error(path + ": frequency does not rise at data row " + std::to_string(i + 1));
        sp.f.push_back(f);
        sp.s.emplace_back(re, im);
    }
    if (sp.f.size() < 2) throw Error(path + ": fewer than two frequencies");
    return sp;
}

double loss_db_at(const Sparam& sp, double f) {
    if (!(f >= sp.f.front() && f <= sp.f.back()))
        throw Error(sp.path + ": " + num(f) + " Hz lies outside the sweep (" +
                    num(sp.f.front()) + " to " + num(sp.f.back()) + " Hz)");
    size_t i = size_t(std::upper_bound(sp.f.begin(), sp.f.end(), f) - sp.f.begin());
    if (i >= sp.f.size()) i = sp.f.size() - 1;
    if (i == 0) i = 1;
    auto db = [&](size_t k) {
        double m = std::abs(sp.s[k]);
        if (m <= 0) throw Error(sp.path + ": |S21| is zero at " + num(sp.f[k]) + " Hz");
        return -20.0 * std::log10(m);
    };
    double f0 = sp.f[i - 1], f1 = sp.f[i];
    return db(i - 1) + (db(i) - db(i - 1)) * (f - f0) / (f1 - f0);
}

S21Interp::S21Interp(const Sparam& sp) : f_(sp.f) {
    for (size_t i = 0; i < sp.s.size(); ++i) {
        double m = std::abs(sp.s[i]), p = std::arg(sp.s[i]);
        if (i == 0) {
            if (std::fabs(p) > kPi / 2)
                throw Error(sp.path + ": the phase at the first frequency (" + num(sp.f[0]) +
                            " Hz) is beyond +-90 degrees; start the sweep lower to reach DC");
        } else {
            double d = std::remainder(p - std::arg(sp.s[i - 1]), 2 * kPi);
            if (std::fabs(d) > kPi / 2)
                throw Error(sp.path + ": the phase turns by more than 90 degrees between " +
                            num(sp.f[i - 1]) + " and " + num(sp.f[i]) +
                            " Hz; the sweep is too coarse for the delay");
            p = ph_.back() + d;
        }
        mag_.push_back(m);
        ph_.push_back(p);
    }
}

cplx S21Interp::at(double f) const {
    if (f < 0 || f > f_.back() * (1 + 1e-12))
        throw Error("S21 asked at " + num(f) + " Hz, outside 0 to " + num(f_.back()) + " Hz");
    double m, p;
    if (f <= f_.front()) {
        m = mag_.front();
        p = ph_.front() * f / f_.front();
    } else {
        size_t i = size_t(std::upper_bound(f_.begin(), f_.end(), f) - f_.begin());
        if (i >= f_.size()) i = f_.size() - 1;
        double u = (f - f_[i - 1]) / (f_[i] - f_[i - 1]);
        m = mag_[i - 1] + u * (mag_[i] - mag_[i - 1]);
        p = ph_[i - 1] + u * (ph_[i] - ph_[i - 1]);
    }
    return std::polar(m, p);
}

void fft(std::vector<cplx>& x, bool inverse) {
    size_t n = x.size();
    if (n < 2 || (n & (n - 1)) != 0) throw Error("fft: length " + std::to_string(n) + " is not a power of two");
    for (size_t i = 1, j = 0; i < n; ++i) {  // bit reversal
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(x[i], x[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        double a = 2 * kPi / double(len) * (inverse ? 1 : -1);
        for (size_t i = 0; i < n; i += len)
            for (size_t k = 0; k < len / 2; ++k) {
                cplx w = std::polar(1.0, a * double(k));
                cplx u = x[i + k], v = x[i + k + len / 2] * w;
                x[i + k] = u + v;
                x[i + k + len / 2] = u - v;
            }
    }
    if (inverse)
        for (auto& v : x) v /= double(n);
}

PulseCheck compare_pulse(const Sparam& sp, const Wave& vin, const Wave& vout, double dt) {
    S21Interp h(sp);
    if (dt == 0) dt = 1.0 / (2.0 * h.fmax());
    if (!(dt > 0)) throw Error("pulse: time step must be positive");
    if (1.0 / (2.0 * dt) > h.fmax() * (1 + 1e-9))
        throw Error(sp.path + ": the sweep ends at " + num(h.fmax()) + " Hz, below the Nyquist " +
                    "frequency of a " + num(dt) + " s grid");
    if (vin.t.size() < 2 || vout.t.size() < 2) throw Error("pulse: a waveform has fewer than two points");
    double t0 = std::max(vin.t.front(), vout.t.front());
    double t1 = std::min(vin.t.back(), vout.t.back());
    if (!(t1 > t0)) throw Error("pulse: the input and output waveforms do not overlap in time");
    size_t m = size_t(std::floor((t1 - t0) / dt * (1 + 1e-12))) + 1;
    if (m < 8) throw Error("pulse: fewer than 8 samples in the window");
    size_t n = 1;
    while (n < 2 * m) n <<= 1;
    std::vector<cplx> x(n, 0.0);
    double inpeak = 0;
    for (size_t k = 0; k < m; ++k) {
        x[k] = vin.at(t0 + double(k) * dt);
        inpeak = std::max(inpeak, std::abs(x[k].real()));
    }
    if (inpeak == 0) throw Error("pulse: the input is zero throughout");
    if (std::abs(x[0].real()) > 1e-3 * inpeak || std::abs(x[m - 1].real()) > 1e-3 * inpeak)
        throw Error("pulse: the input does not start and end at rest, so it is no pulse");
    fft(x, false);
    double df = 1.0 / (double(n) * dt);
    for (size_t k = 0; k <= n / 2; ++k) {
        cplx hk = h.at(double(k) * df);
        if (k == 0 || k == n / 2) hk = hk.real();  // real response: DC and Nyquist bins are real
        x[k] *= hk;
        if (k != 0 && k != n / 2) x[n - k] *= std::conj(hk);
    }
    fft(x, true);
    PulseCheck r;
    r.dt = dt;
    r.samples = m;
    double worst = -1;
    for (size_t k = 0; k < m; ++k) {
        double t = t0 + double(k) * dt, ref = x[k].real();
        if (std::abs(ref) > r.peak) {
            r.peak = std::abs(ref);
            r.t_peak = t;
        }
        double e = std::abs(vout.at(t) - ref);
        if (e > worst) {
            worst = e;
            r.t_worst = t;
        }
    }
    if (r.peak == 0) throw Error("pulse: the reference response is zero throughout");
    r.error_pct = 100.0 * worst / r.peak;
    return r;
}

}  // namespace meas
