// Tap currents
#pragma once
#include <vector>

#include "params.h"

namespace model {

constexpr int kUnits = 64;

struct Codes {
    int zt = 13;
    int lt = 32;
    int pre = 0;
    int post = 0;
    int main() const { return kUnits - pre - post; }
};

// Differential current of one level at one tap, per code unit: I_msb d_m + I_lsb(lt) d_l
double unit_current(const Params& params, int lt, int level);

// Summed tap current of every symbol: I_in[n] = sum_k s_k c_k (I_msb d_m[n-k] + I_lsb d_l[n-k])
std::vector<double> input_current(const Params& params, const Codes& codes, const std::vector<int>& levels);

// Current of one tap's line of one slice (tap 0 pre, 1 main, 2 post; shift 1 MSB, 0 LSB) at bit b:
// s_k c_k I_slice (2 b - 1)
double line_current(const Params& params, const Codes& codes, int tap, int shift, int bit);

// Current of a level held on every tap
double held_current(const Params& params, const Codes& codes, int level);

}  // namespace model
