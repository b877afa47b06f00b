// rl: worst return loss at the pads
#include <cstdio>
#include <string>

#include "rl.h"
#include "tool_args.h"

int main(int argc, char** argv) {
    try {
        meas::Args a(argc, argv, {"sweep", "z0", "fmin", "fmax"});
        meas::RlWorst w = meas::worst_return_loss(a.str("sweep"), a.num("z0", 100), a.num("fmin", 10e6),
                                                  a.num("fmax", 8e9));
        std::printf("rl_db = %.4f\n", w.db);
        std::printf("# rl: worst at %.4g GHz\n", w.f * 1e-9);
        return 0;
    } catch (const std::exception& e) {
        std::string m = e.what();
        if (m.rfind("rl: ", 0) == 0) m.erase(0, 4);
        std::fprintf(stderr, "rl: error: %s\n", m.c_str());
        return 1;
    }
}
