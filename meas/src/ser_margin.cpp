// ser_margin: input window and margins from a sweep of copies
#include <cstdio>
#include <fstream>
#include <string>

#include "ser_margin.h"
#include "tool_args.h"

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"wave", "shifts", "ref", "vdd", "t0", "t1", "limit", "arrival", "goal"});
        std::vector<double> shifts;
        {
            meas::Table t = meas::read_table(a.str("shifts"), 1);
            shifts = t.col[0];
        }
        std::vector<meas::Wave> outs;
        // take the vectors in turn from a comma-separated list of files
        std::string files = a.str("wave");
        for (size_t p = 0; p <= files.size();) {
            size_t q = files.find(',', p);
            if (q == std::string::npos) q = files.size();
            std::string f = files.substr(p, q - p);
            if (f.empty()) throw meas::Error("--wave: an empty file name in the list");
            meas::Table t = meas::read_table(f);     // read once: the file holds every copy's vector
            if (t.col.size() % 2) throw meas::Error(f + ": not pairs of time and value columns");
            for (size_t c = 1; c < t.col.size(); c += 2) {
                meas::Wave w;
                w.t = t.col[c - 1];
                w.v = t.col[c];
                for (size_t i = 1; i < w.t.size(); ++i)
                    if (w.t[i] < w.t[i - 1])
                        throw meas::Error(f + ": time goes backwards at data row " + std::to_string(i + 1));
                outs.push_back(w);
            }
            p = q + 1;
        }
        // the files must hold exactly as many vectors as there are shifts
        if (outs.size() != shifts.size())
            throw meas::Error(files + ": " + std::to_string(outs.size()) + " vectors for " +
                              std::to_string(shifts.size()) + " shifts");
        long ref = a.integer("ref");
        if (ref < 0) throw meas::Error("--ref must be 0 or more");
        auto w = meas::sweep_window(shifts, outs, size_t(ref), a.num("vdd"), a.num("t0"), a.num("t1"),
                                    a.num("limit", 3.125e-12));
        // mark an end that the sweep did not reach with <= or >=
        std::printf("window_lo_ps = %s%.2f\n", w.lo_open ? "<=" : "", w.lo * 1e12);
        std::printf("window_hi_ps = %s%.2f\n", w.hi_open ? ">=" : "", w.hi * 1e12);
        if (a.has("arrival")) {
            double arr = a.num("arrival");
            double ml = arr - w.lo, mh = w.hi - arr;
            const char* ok_l = "";
            const char* ok_h = "";
            if (a.has("goal")) {
                double g = a.num("goal");
                ok_l = ml >= g ? " ok" : " MISS";
                ok_h = mh >= g ? " ok" : " MISS";
            }
            std::printf("margin_lo_ps = %s%.2f%s\n", w.lo_open ? ">=" : "", ml * 1e12, ok_l);
            std::printf("margin_hi_ps = %s%.2f%s\n", w.hi_open ? ">=" : "", mh * 1e12, ok_h);
        }
        return 0;
    } catch (const std::exception& e) {
        std::string m = e.what();
        for (const char* p : {"sweep_window: ", "crossings: "})
            if (m.rfind(p, 0) == 0) m.erase(0, std::string(p).size());
        std::fprintf(stderr, "ser_margin: error: %s\n", m.c_str());
        return 1;
    }
}
