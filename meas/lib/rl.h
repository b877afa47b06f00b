// Return loss at the pad and output impedance per side.
//
// Return loss: from a port impedance sweep, the differential impedance Z_d(f) seen into the pads (an
// ngspice AC analysis driving 1 A differentially, `wrdata FILE v(padp,padn)`: columns frequency, Re Z_d,
// Im Z_d in Hz and ohm). Referred to Z0 = 100 ohm differential:
//   Γ = (Z_d − Z0)/(Z_d + Z0),  RL = −20·log10|Γ|,
// the worst (smallest) over fmin..fmax (10 MHz..8 GHz), on every sweep point inside and at both ends
// (interpolated linearly in f). A perfect match is reported as 200 dB.
//
// Output impedance per side from two static points of one side at one data level: pad voltages V1, V2
// while a bench source draws I1, I2 out of the pad (A): Zout = −(V2 − V1)/(I2 − I1).
#pragma once
#include <complex>
#include <string>

#include "wave.h"

namespace meas {

constexpr double kRlPerfectDb = 200;

double return_loss_db(std::complex<double> z, double z0);

struct RlWorst {
    double db;      // worst (smallest) return loss
    double f;       // where, Hz
};

// sweep: columns f, Re Z, Im Z; f strictly increasing and covering [fmin, fmax]. Throws Error otherwise.
RlWorst worst_return_loss(const Table& sweep, double z0 = 100, double fmin = 10e6, double fmax = 8e9);

// Reads a sweep file (three columns, Table rules) and measures it.
RlWorst worst_return_loss(const std::string& path, double z0 = 100, double fmin = 10e6, double fmax = 8e9);

double zout_per_side(double v1, double i1, double v2, double i2);

}  // namespace meas
