// wave: ngspice output reader
#include "wave.h"

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

static double parse_number(const std::string& tok, const std::string& path, size_t line) {
    const char* s = tok.c_str();
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(s, &end);
    if (end == s || *end != '\0' || errno == ERANGE)
        throw Error(path + ":" + std::to_string(line) + ": not a number: '" + tok + "'");
    return x;
}

Table read_table(const std::string& path, size_t ncols) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open");
    Table t;
    t.path = path;
    std::string s;
    size_t line = 0;
    while (std::getline(in, s)) {
        ++line;
        size_t p = s.find_first_not_of(" \t\r");
        if (p == std::string::npos || s[p] == '*' || s[p] == '#') continue;
        std::istringstream ss(s);
        std::vector<double> row;
        std::string tok;
        while (ss >> tok) row.push_back(parse_number(tok, path, line));
        if (ncols == 0) ncols = row.size();
        if (t.col.empty()) t.col.resize(ncols);
        if (row.size() != ncols)
            throw Error(path + ":" + std::to_string(line) + ": " + std::to_string(row.size()) +
                        " columns, expected " + std::to_string(ncols));
        for (size_t c = 0; c < ncols; ++c) t.col[c].push_back(row[c]);
    }
    if (t.rows() == 0) throw Error(path + ": no data");
    return t;
}

Wave read_wave(const std::string& path, size_t column) {
    Table t = read_table(path);
    if (column >= t.col.size())
        throw Error(path + ": no column " + std::to_string(column) + " (it has " +
                    std::to_string(t.col.size()) + ")");
    Wave w;
    w.t = t.col[0];
    w.v = t.col[column];
    for (size_t i = 1; i < w.t.size(); ++i)
        if (w.t[i] < w.t[i - 1])
            throw Error(path + ": time goes backwards at data row " + std::to_string(i + 1));
    return w;
}

double Wave::at(double time) const {
    if (t.empty() || time < t.front() || time > t.back())
        throw Error("waveform sampled at " + std::to_string(time) + " s, outside its time span");
    auto it = std::upper_bound(t.begin(), t.end(), time);
    if (it == t.end()) return v.back();
    size_t i = size_t(it - t.begin());
    if (i == 0) return v.front();
    double t0 = t[i - 1], t1 = t[i];
    if (t1 == t0) return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (time - t0) / (t1 - t0);
}

}  // namespace meas
