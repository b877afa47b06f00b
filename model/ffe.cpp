// FFE search
#include "ffe.h"

#include <cstdio>

namespace model {

FfeChoice search_ffe(const Params& params, const StepSet& steps, const Codes& trained) {
    FfeChoice best;
    best.eye.height = -1e9;
    const auto levels = far_levels(params, steps, trained);

    // leave FFE off where two far-end levels cross: no code opens the sub-eye between them
    size_t narrowest = 0;
    for (size_t L = 1; L + 1 < levels.size(); ++L)
        if (levels[L + 1] - levels[L] < levels[narrowest + 1] - levels[narrowest]) narrowest = L;
    const double gap = levels[narrowest + 1] - levels[narrowest];
    if (!(gap > 0)) {
        std::printf("model: far-end levels %zu and %zu do not increase (%.2f mV apart), so every FFE code leaves "
                    "that sub-eye closed; FFE stays off\n", narrowest, narrowest + 1, gap * 1e3);
        best.eye.height = gap;
        best.eye.smallest = int(narrowest);
        for (size_t i = 0; i < 3; ++i) best.eye.subeye[i] = levels[i + 1] - levels[i];
        return best;
    }

    for (int pre = 0; pre <= 7; ++pre)
        for (int post = 0; post <= 31; ++post) {
            Codes codes = trained;
            codes.pre = pre;
            codes.post = post;
            PdEye eye = peak_distortion_eye(pulse_response(steps, codes), levels);
            ++best.searched;
            if (eye.height > best.eye.height) {
                best.pre = pre;
                best.post = post;
                best.eye = eye;
            }
        }
    return best;
}

}  // namespace model
