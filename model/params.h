// Model parameter file
#pragma once
#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int kZtCodes = 32;
constexpr int kLtCodes = 64;
constexpr int kLevels = 4;
constexpr int kSerTerms = 7;

struct Params {
    std::string path;
    std::string title;
    std::string corner;

    // trim path
    std::vector<double> rref_ohm;     // R_REF at zt = 0..31
    double rext_ohm = 0;
    double itrim_a = 0;
    double cmp_offset_v = 0;
    double ldac_step_v = 0;
    double ldac_offset_v = 0;
    double vdrv_v = 0;

    // tap currents
    double unit_msb_a = 0;
    std::vector<double> unit_lsb_a;   // LSB unit at lt = 0..63

    // driver static map, ascending in current
    std::vector<double> drv_iin_a, drv_vp_v, drv_vn_v;

    // settling of each analog step
    double settle_zt_s = 0, settle_lt_s = 0, settle_ldac_s = 0;
    double settle_sample_s = 0, settle_bias_s = 0, settle_level_s = 0;

    // far-end step responses, step_v[L][M] for L != M, and a longer 0 -> 3 step for their slow tail
    double step_dt_s = 0;
    std::array<std::array<std::vector<double>, kLevels>, kLevels> step_v;
    std::vector<double> step_tail_v;

    // serialiser timing of each tap's lines (pre, main, post): delay after the UI edge, mux slots 1..3,
    // mux input changed since its last turn, previous run of 1 UI, previous run of 2 UI
    std::array<std::vector<double>, 3> ser_s;

    // codes at which the map and the steps were taken
    int extract_zt = 0;
    int extract_lt = 0;
};

// Which keys a reader needs: every key, or the link's own without the trim path's (itrim_a, cmp_offset_v,
// ldac_step_v, ldac_offset_v, settle_*), which the FFE search and the replay never read
enum class KeySet { all, link };

// Reads a parameter file. A missing file, an unknown or repeated key, a wrong count of values, an
// unparsed number or a missing key throws ParamError with "FILE:LINE: ..." at its start.
Params read_params(const std::string& path, KeySet needed = KeySet::all);

// Writes one in the same format, for tests and for the extraction's merge.
void write_params(const Params& p, const std::string& path);

}  // namespace model
