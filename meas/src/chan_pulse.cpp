// Channel pulse response check
#include <cstdio>
#include <cstdlib>
#include <string>

#include "chan_sparam.h"

static std::string num(double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%g", x);
    return b;
}

static double number(const char* s, const char* what) {
    char* end = nullptr;
    double x = std::strtod(s, &end);
    if (end == s || *end != '\0' || !(x >= 0)) throw meas::Error(std::string("not a ") + what + ": '" + s + "'");
    return x;
}

int main(int argc, char** argv) {
    if (argc < 4 || argc > 5) {
        std::fprintf(stderr, "chan_pulse: error: usage: chan_pulse AC_FILE TRAN_FILE TSTOP [DT]\n");
        return 2;
    }
    try {
        double tstop = number(argv[3], "stop time");
        double dt = argc == 5 ? number(argv[4], "time step") : 0;
        meas::Sparam sp = meas::read_s21(argv[1]);
        meas::Wave vin = meas::read_wave(argv[2], 1), vout = meas::read_wave(argv[2], 3);
        if (vin.t.back() < tstop * (1 - 1e-6))
            throw meas::Error(std::string(argv[2]) + ": the transient ends at " + num(vin.t.back()) +
                              " s, short of its stop time " + num(tstop) + " s");
        meas::PulseCheck r = meas::compare_pulse(sp, vin, vout, dt);
        std::printf("# %zu samples at %.3g s; reference peak %.6g V at %.6g s; worst error at %.6g s\n", r.samples,
                    r.dt, r.peak, r.t_peak, r.t_worst);
        std::printf("pulse_error_pct = %.4f\n", r.error_pct);
    } catch (const meas::Error& e) {
        std::fprintf(stderr, "chan_pulse: error: %s\n", e.what());
        return 1;
    }
    return 0;
}
