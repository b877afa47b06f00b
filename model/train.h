// Training on the Verilated logic
#pragma once
#include <functional>
#include <memory>
#include <string>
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
    long early_strobes = 0;          // the plant's count of strobes made before a step had settled
    std::vector<TracePoint> trace;   // every change of state, zt or lt
};

struct DataRun {
    Codes codes;                     // read back from the logic's outputs in DATA
    long symbols = 0;
    long bit_errors = -1;            // the logic's error counter
    long bits_checked = -1;          // the logic's bit counter
    double cpu_s = 0;
};

// Decided levels for the levels sent, at the given codes
using Link = std::function<std::vector<int>(const Codes&, const std::vector<int>& levels)>;

// brafi_logic, Verilated, on the trim plant of one parameter file
class LogicBench {
public:
    explicit LogicBench(const std::string& params_path);
    ~LogicBench();

    // Runs from reset through ZTRIM, BIAS_WAIT and LTRIM; throws std::runtime_error on a time-out
    Training train(long max_cycles);

    // Writes pre and post into the logic's FFE register
    void write_ffe(int pre, int post);

    // Runs DATA for some CK1 cycles with the link closing the loop from q_o to rx_word_i
    DataRun run_data(long cycles, const Link& link);

private:
    struct State;
    std::unique_ptr<State> state_;
};

// False when the model was built without rtl/brafi_logic.sv
bool have_logic();

}  // namespace model
