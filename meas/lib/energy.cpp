// Energy per bit from a supply current
#include "energy.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace meas {

// Print a time or an energy in %g; std::to_string would print 1e-9 as 0.000000.
static std::string num(double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%g", x);
    return b;
}

double supply_energy(const Wave& w, double vdd, double t1, double t2) {
    if (!(vdd > 0)) throw Error("energy: vdd must be positive");
    if (!(t2 > t1)) throw Error("energy: the window's end must follow its start");
    if (w.t.size() < 2) throw Error("energy: the current has fewer than two points");
    if (t1 < w.t.front() || t2 > w.t.back())
        throw Error("energy: window " + num(t1) + " .. " + num(t2) + " s lies outside the data's " +
                    num(w.t.front()) + " .. " + num(w.t.back()) + " s");
    // Charge delivered, ∫ −i dt: the interpolated ends, then every sample strictly inside.
    double q = 0, ta = t1, ia = w.at(t1);
    auto it = std::upper_bound(w.t.begin(), w.t.end(), t1);
    for (size_t k = size_t(it - w.t.begin()); k < w.t.size() && w.t[k] < t2; ++k) {
        q += -0.5 * (ia + w.v[k]) * (w.t[k] - ta);
        ta = w.t[k];
        ia = w.v[k];
    }
    q += -0.5 * (ia + w.at(t2)) * (t2 - ta);
    double e = vdd * q;
    if (!(e > 0))
        throw Error("energy: net energy " + num(e) + " J is not positive: the source absorbs "
                    "power (is the current's sign the ngspice one, negative when delivering?)");
    return e;
}

EnergyPerBit energy_per_bit(const Wave& w, double vdd, double t1, double t2, long bits) {
    if (bits < 1) throw Error("energy: the bit count must be at least 1");
    double e = supply_energy(w, vdd, t1, t2);
    return {e / double(bits) * 1e12, e / (t2 - t1) * 1e3};
}

}  // namespace meas
