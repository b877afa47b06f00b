// Channel insertion loss
#include <cstdio>
#include <cstdlib>
#include <string>

#include "chan_sparam.h"

int main(int argc, char** argv) {
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "chan_loss: error: usage: chan_loss AC_FILE [FREQ_HZ]\n");
        return 2;
    }
    try {
        double f = 8e9;
        if (argc == 3) {
            char* end = nullptr;
            f = std::strtod(argv[2], &end);
            if (end == argv[2] || *end != '\0' || !(f > 0))
                throw meas::Error(std::string("not a frequency: '") + argv[2] + "'");
        }
        meas::Sparam sp = meas::read_s21(argv[1]);
        std::printf("loss_db = %.4f\n", meas::loss_db_at(sp, f));
    } catch (const meas::Error& e) {
        std::fprintf(stderr, "chan_loss: error: %s\n", e.what());
        return 1;
    }
    return 0;
}
