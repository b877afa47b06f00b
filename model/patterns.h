// PRBS patterns
#pragma once
#include <string>
#include <vector>

namespace model {

enum class Pattern { prbs7, prbs31 };

// "prbs7" or "prbs31"; anything else throws ParamError
Pattern pattern_named(const std::string& name);
const char* pattern_name(Pattern pattern);

// Levels of the logic's sequence from its reset seed (every state bit 1), two bits a symbol, bit 2n the MSB
// and bit 2n+1 the LSB of symbol n, Gray-coded onto the lines as the logic sends them
std::vector<int> prbs_levels(Pattern pattern, long symbols);

}  // namespace model
