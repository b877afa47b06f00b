// Driver static map
#include "driver.h"

#include <algorithm>

namespace model {

namespace {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    upper = std::clamp<size_t>(upper, 1, x.size() - 1);
    size_t lower = upper - 1;
    double fraction = (at - x[lower]) / (x[upper] - x[lower]);
    return y[lower] + fraction * (y[upper] - y[lower]);
}

}  // namespace

PadVoltages pad_voltages(const Params& params, double input_current) {
    return {interpolate(params.drv_iin_a, params.drv_vp_v, input_current),
            interpolate(params.drv_iin_a, params.drv_vn_v, input_current)};
}

double driver_voltage(const Params& params, double input_current) {
    return pad_voltages(params, input_current).differential();
}

}  // namespace model
