// FFE search
#pragma once
#include "receiver.h"

namespace model {

struct FfeChoice {
    int pre = 0;
    int post = 0;
    PdEye eye;
    int searched = 0;
};

// Every pre (0..7) x post (0..31) code at the trained trim codes; the largest smallest sub-eye is kept,
// and of equal ones the first in pre-major order
FfeChoice search_ffe(const Params& params, const StepSet& steps, const Codes& trained);

}  // namespace model
