// Serialiser timing
#include "timing.h"

#include <algorithm>

namespace model {

int line_bit(const std::vector<int>& levels, int tap, int shift, long n) {
    const long count = long(levels.size());
    long symbol = std::clamp(n + (tap == kPre ? 1 : tap == kPost ? -1 : 0), 0L, count - 1);
    return (levels[symbol] >> shift) & 1;
}

double edge_delay(const Params& params, const std::vector<int>& levels, int tap, int shift, long n) {
    const auto& terms = params.ser_s[tap];
    int bit = line_bit(levels, tap, shift, n);
    int held = line_bit(levels, tap, shift, n - 1);

    // length of the run that this edge ends, up to 3 UI
    int run = 1;
    while (run < 3 && line_bit(levels, tap, shift, n - 1 - run) == held) ++run;

    // tau = d_k + s_k[n mod 4] + c_k [b(n-4) != b(n)] + r1_k [run = 1] + r2_k [run = 2] - d_main
    int slot = int(((n % 4) + 4) % 4);
    double delay = terms[0] - params.ser_s[kMain][0];
    if (slot > 0) delay += terms[slot];
    if (line_bit(levels, tap, shift, n - 4) != bit) delay += terms[4];
    if (run == 1) delay += terms[5];
    if (run == 2) delay += terms[6];
    return delay;
}

}  // namespace model
