// Tap currents
#include "taps.h"

#include <string>

namespace model {

double unit_current(const Params& params, int lt, int level) {
    if (level < 0 || level >= kLevels) throw ParamError("level " + std::to_string(level) + " out of 0..3");
    if (lt < 0 || lt >= kLtCodes) throw ParamError("lt code " + std::to_string(lt) + " out of 0..63");
    double msb_sign = (level >> 1) ? 1.0 : -1.0;
    double lsb_sign = (level & 1) ? 1.0 : -1.0;

    // I_msb d_m + I_lsb d_l
    return params.unit_msb_a * msb_sign + params.unit_lsb_a[lt] * lsb_sign;
}

std::vector<double> input_current(const Params& params, const Codes& codes, const std::vector<int>& levels) {
    std::vector<double> current(levels.size());
    const long count = long(levels.size());
    auto level_at = [&](long n) { return levels[n < 0 ? 0 : (n >= count ? count - 1 : n)]; };

    for (long n = 0; n < count; ++n) {
        // I_in[n] = c_main u(L[n]) - c_pre u(L[n+1]) - c_post u(L[n-1])
        current[n] = codes.main() * unit_current(params, codes.lt, level_at(n)) -
                     codes.pre * unit_current(params, codes.lt, level_at(n + 1)) -
                     codes.post * unit_current(params, codes.lt, level_at(n - 1));
    }
    return current;
}

double line_current(const Params& params, const Codes& codes, int tap, int shift, int bit) {
    const int weight[3] = {-codes.pre, codes.main(), -codes.post};
    double unit = shift ? params.unit_msb_a : params.unit_lsb_a.at(codes.lt);

    // s_k c_k I_slice (2 b - 1)
    return weight[tap] * unit * (bit ? 1.0 : -1.0);
}

double held_current(const Params& params, const Codes& codes, int level) {
    // I_in = (c_main - c_pre - c_post) u(L)
    return (codes.main() - codes.pre - codes.post) * unit_current(params, codes.lt, level);
}

}  // namespace model
