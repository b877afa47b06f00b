// Driver static map
#pragma once
#include "params.h"

namespace model {

struct PadVoltages {
    double p = 0;
    double n = 0;
    double differential() const { return p - n; }
};

// V = f(I_in): the pads' static voltages, linear between the map's points and along its end segments beyond
PadVoltages pad_voltages(const Params& params, double input_current);

// Near-end differential voltage, f(I_in)
double driver_voltage(const Params& params, double input_current);

}  // namespace model
