// rl: return loss and Zout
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

// Γ = (Z_d − Z0)/(Z_d + Z0), RL = −20·log10|Γ|, worst over fmin..fmax
// Z_d is the differential impedance into the pads from a 1 A differential AC drive (`wrdata FILE
// v(padp,padn)`). Every sweep point inside the band counts, and both ends are interpolated linearly in f. A
// perfect match is reported as 200 dB.
// sweep: columns f, Re Z, Im Z; f strictly increasing and covering [fmin, fmax]. Throws Error otherwise.
RlWorst worst_return_loss(const Table& sweep, double z0 = 100, double fmin = 10e6, double fmax = 8e9);

// Reads a sweep file (three columns, Table rules) and measures it.
RlWorst worst_return_loss(const std::string& path, double z0 = 100, double fmin = 10e6, double fmax = 8e9);

// Zout = −(V2 − V1)/(I2 − I1), one side at one data level, I drawn out of the pad
double zout_per_side(double v1, double i1, double v2, double i2);

}  // namespace meas
