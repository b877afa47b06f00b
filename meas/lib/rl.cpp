// rl: return loss and Zout
#include "rl.h"

#include <cmath>
#include <cstdio>

namespace meas {

double return_loss_db(std::complex<double> z, double z0) {
    if (!(z0 > 0)) throw Error("rl: reference impedance must be positive");
    if (!std::isfinite(z.real()) || !std::isfinite(z.imag())) throw Error("rl: impedance is not a number");
    std::complex<double> den = z + z0;
    if (std::abs(den) == 0) throw Error("rl: impedance equals -Z0");
    double g = std::abs((z - z0) / den);
    if (g < std::pow(10.0, -kRlPerfectDb / 20)) return kRlPerfectDb;
    return -20 * std::log10(g);
}

static std::string hz(double f) {
    char b[40];
    std::snprintf(b, sizeof b, "%.6g Hz", f);
    return b;
}

RlWorst worst_return_loss(const Table& s, double z0, double fmin, double fmax) {
    if (s.col.size() != 3) throw Error(s.path + ": a sweep needs three columns: f, Re Z, Im Z");
    if (!(fmax > fmin) || !(fmin > 0)) throw Error("rl: the band must satisfy 0 < fmin < fmax");
    const auto& f = s.col[0];
    const size_t n = f.size();
    for (size_t k = 1; k < n; ++k)
        if (!(f[k] > f[k - 1])) throw Error(s.path + ": frequency does not increase at data row " + std::to_string(k + 1));
    if (f.front() > fmin || f.back() < fmax)
        throw Error(s.path + ": the sweep " + hz(f.front()) + " .. " + hz(f.back()) + " does not cover " + hz(fmin) +
                    " .. " + hz(fmax));
    auto z_at = [&](double x) {
        size_t k = 1;
        while (k < n - 1 && f[k] < x) ++k;
        double a = (x - f[k - 1]) / (f[k] - f[k - 1]);
        return std::complex<double>(s.col[1][k - 1] + a * (s.col[1][k] - s.col[1][k - 1]),
                                    s.col[2][k - 1] + a * (s.col[2][k] - s.col[2][k - 1]));
    };
    RlWorst w{return_loss_db(z_at(fmin), z0), fmin};
    auto take = [&](double x, std::complex<double> z) {
        double rl = return_loss_db(z, z0);
        if (rl < w.db) w = {rl, x};
    };
    for (size_t k = 0; k < n; ++k)
        if (f[k] > fmin && f[k] < fmax) take(f[k], {s.col[1][k], s.col[2][k]});
    take(fmax, z_at(fmax));
    return w;
}

RlWorst worst_return_loss(const std::string& path, double z0, double fmin, double fmax) {
    return worst_return_loss(read_table(path, 3), z0, fmin, fmax);
}

double zout_per_side(double v1, double i1, double v2, double i2) {
    if (!std::isfinite(v1) || !std::isfinite(v2) || !std::isfinite(i1) || !std::isfinite(i2))
        throw Error("zout: a static point is not a number");
    if (i2 == i1) throw Error("zout: the two static points draw the same current");
    return -(v2 - v1) / (i2 - i1);
}

}  // namespace meas
