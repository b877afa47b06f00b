// Serialiser timing
#pragma once
#include <vector>

#include "params.h"

namespace model {

constexpr int kPre = 0, kMain = 1, kPost = 2;

// Bit on tap k's line of one slice in UI n (shift 1 for the MSB slice, 0 for the LSB slice):
// pre carries L[n+1], main L[n], post L[n-1], held at the ends of the sequence
int line_bit(const std::vector<int>& levels, int tap, int shift, long n);

// Time of that line's edge in UI n after n T, taken relative to the main lines' own delay:
// tau = d_k + s_k[n mod 4] + c_k [b(n-4) != b(n)] + r1_k [run = 1] + r2_k [run = 2] - d_main
double edge_delay(const Params& params, const std::vector<int>& levels, int tap, int shift, long n);

}  // namespace model
