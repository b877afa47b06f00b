// Training without the logic
#include <stdexcept>

#include "train.h"

namespace model {

struct LogicBench::State {};

LogicBench::LogicBench(const std::string&) {
    throw std::runtime_error("this build has no rtl/brafi_logic.sv, so it cannot train");
}
LogicBench::~LogicBench() = default;
Training LogicBench::train(long) { return {}; }
void LogicBench::write_ffe(int, int) {}
DataRun LogicBench::run_data(long, const Link&) { return {}; }

bool have_logic() { return false; }

}  // namespace model
