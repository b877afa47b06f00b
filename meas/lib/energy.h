// energy: supply energy per bit
#pragma once
#include "wave.h"

namespace meas {

// E = ∫_{t1}^{t2} vdd · (−i(t)) dt, trapezoids on the samples, the window's ends interpolated
// ngspice gives i(vsrc) as the current into the source's + terminal, so it is negative while the source
// delivers power.
// Joules delivered by the source in [t1, t2]. Throws Error when t2 <= t1, when the window is not inside
// the waveform, when vdd <= 0, or when the net energy is not positive (the source absorbs power).
double supply_energy(const Wave& i_src, double vdd, double t1, double t2);

struct EnergyPerBit {
    double pj_per_bit;  // E / bits, pJ
    double mw;          // E / (t2 − t1), mW
};

EnergyPerBit energy_per_bit(const Wave& i_src, double vdd, double t1, double t2, long bits);

}  // namespace meas
