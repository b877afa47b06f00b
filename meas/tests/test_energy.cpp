// Energy per bit tests
#include <cmath>
#include <cstdio>

#include "energy.h"

#include "check.h"

int main() {
    // The source delivers 1 mA (i = -1 mA, ngspice's sign) for 0..4 ns, then 3 mA, the step taking
    // 0.1 ns (4.0..4.1 ns).
    meas::Wave w;
    w.t = {0, 4e-9, 4.1e-9, 10e-9};
    w.v = {-1e-3, -1e-3, -3e-3, -3e-3};
    // Charge over 1..9 ns: 1 mA × 3 ns + (1+3)/2 mA × 0.1 ns + 3 mA × 4.9 ns = 3.0 + 0.2 + 14.7 = 17.9 pC.
    // Energy 0.7 V × 17.9 pC = 12.53 pJ; over 64 bits 0.19578125 pJ/bit; over 8 ns 1.56625 mW.
    meas::EnergyPerBit e = meas::energy_per_bit(w, 0.7, 1e-9, 9e-9, 64);
    NEAR(e.pj_per_bit, 12.53 / 64, 1e-9);
    NEAR(e.mw, 12.53 / 8, 1e-9);
    // A window that starts inside the ramp: 4.05..4.1 ns carries (2+3)/2 mA × 0.05 ns = 0.125 pC.
    NEAR(meas::supply_energy(w, 0.7, 4.05e-9, 4.1e-9), 0.7 * 0.125e-12, 1e-20);
    // Window ends exactly on samples: 0..10 ns = 1 × 4 + 2 × 0.1 + 3 × 5.9 = 21.9 pC.
    NEAR(meas::supply_energy(w, 0.7, 0, 10e-9), 0.7 * 21.9e-12, 1e-20);

    std::printf("inputs that must fail, each one change from the case above\n");
    CHECK(fails_with("lies outside the data", [&] { meas::supply_energy(w, 0.7, -1e-9, 9e-9); }));
    CHECK(fails_with("lies outside the data", [&] { meas::supply_energy(w, 0.7, 1e-9, 11e-9); }));
    CHECK(fails_with("must follow its start", [&] { meas::supply_energy(w, 0.7, 9e-9, 1e-9); }));
    CHECK(fails_with("vdd must be positive", [&] { meas::supply_energy(w, 0.0, 1e-9, 9e-9); }));
    CHECK(fails_with("bit count must be at least 1", [&] { meas::energy_per_bit(w, 0.7, 1e-9, 9e-9, 0); }));

    // Flip the current's sign, as a swapped probe would.
    meas::Wave absorbing = w;
    for (double& v : absorbing.v) v = -v;
    CHECK(fails_with("the source absorbs", [&] { meas::supply_energy(absorbing, 0.7, 1e-9, 9e-9); }));
    std::printf("%s\n", fails ? "test_energy: FAILED" : "test_energy: ok");
    return fails ? 1 : 0;
}
