// Training on the Verilated logic
#pragma once
#include <array>
#include <functional>
#include <memory>
#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "taps.h"

namespace model {

struct TracePoint {
    long cycle = 0;
    int state = 0;
    int zt = 0;
    int lt = 0;
};

struct Training {
    Codes codes;                     // trained zt and lt
    long trim_cycles = 0;            // from reset release to the end of LTRIM
    int state = 0;                   // state after training
    unsigned status = 0;             // status register after training
    double rlm = 0;                  // the logic's RLM at its kept lt code
    long early_strobes = 0;          // the plant's count of strobes made before a step had settled
    // the logic's settle counts after training (0x18..0x1D): zt, sample, ldac, bias, lt, level, in CK1 cycles
    std::array<long, 6> waits{};
    std::vector<TracePoint> trace;   // every change of state, zt or lt
};

struct DataRun {
    Codes codes;                     // read back from the logic's outputs in DATA
    long symbols = 0;
    long bit_errors = -1;            // the logic's error counter
    long bits_checked = -1;          // the logic's bit counter
    double cpu_s = 0;
};

// Decided levels for the levels sent, at the given codes; levels before `first` were sent before and only
// settle the link
using Link = std::function<std::vector<int>(const Codes&, const std::vector<int>& levels, size_t first)>;

// brafi_logic, Verilated, on the trim plant of one parameter file
class LogicBench {
public:
    explicit LogicBench(const std::string& params_path);
    ~LogicBench();

    // Runs from reset through ZTRIM, BIAS_WAIT and LTRIM; throws std::runtime_error on a time-out. Register
    // writes, when given, go in after reset and are followed by a restart, from which the trim time counts.
    Training train(long max_cycles, const std::vector<std::pair<uint8_t, uint16_t>>& writes = {});

    // Writes pre and post into the logic's FFE register
    void write_ffe(int pre, int post);

    // Resets the logic, writes the codes into the FFE, ZT_VALUE and LT_VALUE registers and restarts with both
    // overrides on, Gray coding on and the chosen PRBS, so that the sequence skips ZTRIM and LTRIM
    void restore(const Codes& codes, bool prbs31);

    // The status register
    unsigned status();

    // Runs DATA for some CK1 cycles with the link closing the loop from q_o to rx_word_i
    DataRun run_data(long cycles, const Link& link);

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace model
