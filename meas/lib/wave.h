// wave: ngspice output reader
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

// a missing file, a garbled number, a short row or a time that goes backwards, named by file and line
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns of numbers, one row a line; '*' and '#' lines and blank lines are skipped.
struct Table {
    std::string path;
    std::vector<std::vector<double>> col;  // col[c][row]
    size_t rows() const { return col.empty() ? 0 : col[0].size(); }
};

// Reads a file of whitespace-separated numbers with exactly `ncols` columns a row (0: as many as the
// first row has). Throws Error on anything else.
Table read_table(const std::string& path, size_t ncols = 0);

// A waveform: strictly non-decreasing time and one value a time.
struct Wave {
    std::vector<double> t, v;
    double at(double time) const;  // linear interpolation; throws outside [t.front(), t.back()]
};

// ngspice `wrdata FILE v(x)` writes pairs (time, value); with several vectors it repeats the time
// column for each. `column` picks the value: 1 is the first vector, 3 the second, and so on.
Wave read_wave(const std::string& path, size_t column = 1);

}  // namespace meas
