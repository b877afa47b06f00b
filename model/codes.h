// Codes file
#pragma once
#include <string>

#include "taps.h"

namespace model {

// Writes `zt N`, `lt N`, `pre N`, `post N`, `main N`, one a line, under a title comment
void write_codes(const Codes& codes, const std::string& corner, const std::string& path);

// Reads a codes file; a missing file, an unknown or repeated key, a garbled or out-of-range value, a main
// that is not 64 - pre - post or a missing key throws ParamError naming the file and the line
Codes read_codes(const std::string& path);

}  // namespace model
