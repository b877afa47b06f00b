// ser_check: serialiser output check
#include "ser_check.h"

#include <cmath>
#include <fstream>
#include <sstream>

namespace meas {

std::vector<std::pair<int, int>> read_symbols(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open");
    std::vector<std::pair<int, int>> s;
    std::string line;
    size_t n = 0;
    while (std::getline(in, line)) {
        ++n;
        size_t p = line.find_first_not_of(" \t\r");
        if (p == std::string::npos || line[p] == '#' || line[p] == '*') continue;
        std::istringstream ss(line);
        std::string a, b, extra;
        if (!(ss >> a >> b) || (ss >> extra) || (a != "0" && a != "1") || (b != "0" && b != "1"))
            throw Error(path + ":" + std::to_string(n) + ": expected a symbol 'msb lsb' of 0s and 1s, got '" +
                        line + "'");
        s.emplace_back(a == "1", b == "1");
    }
    if (s.empty()) throw Error(path + ": no symbols");
    return s;
}

SerCheck ser_check(const std::vector<SerTap>& taps, const std::vector<std::pair<int, int>>& sym,
                   double t_first, double ui, double delay, int first, int last, double min_diff,
                   double min_open, double step) {
    if (taps.empty()) throw Error("ser_check: no taps");
    if (!(ui > 0) || !(step > 0) || step > ui / 4) throw Error("ser_check: bad ui or step");
    if (!(min_diff > 0)) throw Error("ser_check: min_diff must be positive");
    if (first < 1 || last < first || size_t(last) + 1 >= sym.size())
        throw Error("ser_check: symbols " + std::to_string(first) + ".." + std::to_string(last) +
                    " need neighbours within the " + std::to_string(sym.size()) + " symbols of the pattern");
    SerCheck r;
    const int nph = int(std::floor(3.0 * ui / step + 1e-9)) + 1;
    const double ph0 = delay - ui;
    for (const SerTap& tap : taps) {
        if (tap.offset < -1 || tap.offset > 1 || (tap.bit != 0 && tap.bit != 1))
            throw Error("ser_check: tap " + tap.name + ": bad offset or bit");
        const double t_lo = t_first + ph0, t_hi = t_first + (last - first) * ui + ph0 + 3.0 * ui;
        for (const Wave* w : {&tap.q, &tap.qb})
            if (w->t.empty() || w->t.front() > t_lo || w->t.back() < t_hi)
                throw Error("ser_check: tap " + tap.name + ": the waveform does not span the samples (" +
                            std::to_string(t_lo) + " to " + std::to_string(t_hi) + " s)");
        SerTapResult tr;
        tr.name = tap.name;
        int run = 0, best = 0, best_end = -1;
        for (int i = 0; i < nph; ++i) {
            double ph = ph0 + i * step;
            bool ok = true;
            for (int k = first; k <= last && ok; ++k) {
                const auto& s = sym[size_t(k + tap.offset)];
                int want = tap.bit == 0 ? s.first : s.second;
                double t = t_first + (k - first) * ui + ph;
                double d = tap.q.at(t) - tap.qb.at(t);
                ok = want ? d >= min_diff : d <= -min_diff;
            }
            run = ok ? run + 1 : 0;
            if (run > best) { best = run; best_end = i; }
        }
        if (best > 0) {
            tr.any_open = true;
            tr.open_lo = ph0 + (best_end - best + 1) * step;
            tr.open_hi = ph0 + best_end * step;
        }
        tr.pass = tr.any_open && tr.open() >= min_open && tr.centre() >= delay && tr.centre() <= delay + ui;
        r.taps.push_back(tr);
    }
    r.pass = true;
    for (size_t i = 0; i < r.taps.size(); ++i) {
        r.pass = r.pass && r.taps[i].pass;
        if (r.taps[i].open() < r.taps[r.worst].open()) r.worst = i;
    }
    return r;
}

}  // namespace meas
