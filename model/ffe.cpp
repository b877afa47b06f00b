// FFE search
#include "ffe.h"

namespace model {

FfeChoice search_ffe(const Params& params, const StepSet& steps, const Codes& trained) {
    FfeChoice best;
    best.eye.height = -1e9;
    const auto levels = far_levels(params, steps, trained);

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
