// chan_sparam: channel S21, loss and pulse check
#pragma once
#include <complex>
#include <string>
#include <vector>

#include "wave.h"

namespace meas {

using cplx = std::complex<double>;

// S21 at rising frequencies (Hz), as `wrdata FILE s21` writes a complex vector: f, Re, Im a row.
struct Sparam {
    std::string path;
    std::vector<double> f;
    std::vector<cplx> s;
};

// Reads three columns a row; the frequencies must be positive and rise strictly, and every value finite.
Sparam read_s21(const std::string& path);

// Insertion loss in dB, -20 log10 |S21|, at f: dB interpolated linearly between the two nearest points.
// Throws outside the swept range.
double loss_db_at(const Sparam& sp, double f);

// S21 at any f in [0, f.back()]: magnitude and unwrapped phase interpolated linearly. Below the first
// point the magnitude is held and the phase runs linearly to 0 at DC (S21 is real there). Throws when a
// step of the sweep turns the phase by more than pi/2 (too coarse for the channel's delay) or when the
// first point's phase lies beyond +-pi/2 (too high a start to reach DC).
struct S21Interp {
    explicit S21Interp(const Sparam& sp);
    cplx at(double f) const;
    double fmax() const { return f_.back(); }
  private:
    std::vector<double> f_, mag_, ph_;
};

// In-place radix-2 FFT, x[k] = sum_n x[n] exp(-+j 2 pi k n / N); N must be a power of two. The inverse
// divides by N.
void fft(std::vector<cplx>& x, bool inverse);

struct PulseCheck {
    double error_pct = 0;  // largest |v_tran - v_ref| over the window, % of max |v_ref|
    double peak = 0;       // the reference pulse's peak (V) and its time
    double t_peak = 0;
    double t_worst = 0;    // time of the largest error
    size_t samples = 0;    // samples compared
    double dt = 0;         // their spacing
};

// vin: the incident wave at port 1 (the source's open-circuit voltage over 2 for a matched source);
// vout: the voltage at port 2 into its reference load, both from one transient. The reference is
// v_ref = IFFT(S21(f) * FFT(vin)) on a grid of step dt (0: 1/(2 f_max) of the sweep, so that its Nyquist
// frequency is the sweep's top), zero-padded to twice the window so that no response wraps around.
// vin must start and end at rest (within 0.1 % of its peak), since a pulse is what is compared.
PulseCheck compare_pulse(const Sparam& sp, const Wave& vin, const Wave& vout, double dt = 0);

}  // namespace meas
