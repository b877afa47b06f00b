// PRBS patterns
#include "patterns.h"

#include <cstdint>

#include "params.h"

namespace model {

Pattern pattern_named(const std::string& name) {
    if (name == "prbs7") return Pattern::prbs7;
    if (name == "prbs31") return Pattern::prbs31;
    throw ParamError("pattern '" + name + "': not prbs7 or prbs31");
}

const char* pattern_name(Pattern pattern) { return pattern == Pattern::prbs31 ? "prbs31" : "prbs7"; }

std::vector<int> prbs_levels(Pattern pattern, long symbols) {
    const int length = pattern == Pattern::prbs31 ? 31 : 7;
    const int tap = pattern == Pattern::prbs31 ? 28 : 6;
    uint32_t state = (1u << length) - 1;

    // s[n] = s[n - length] ^ s[n - tap], bit 0 of the state the newest
    auto bit = [&]() {
        uint32_t next = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1u;
        state = ((state << 1) | next) & ((1u << length) - 1);
        return int(next);
    };

    // L = 2 m + (m ^ l)
    std::vector<int> levels(size_t(symbols > 0 ? symbols : 0));
    for (auto& level : levels) {
        int msb = bit(), lsb = bit();
        level = 2 * msb + (msb ^ lsb);
    }
    return levels;
}

}  // namespace model
