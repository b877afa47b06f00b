// Training on the Verilated logic
#include "train.h"

#include <ctime>
#include <stdexcept>

#include "Vbrafi_logic.h"
#include "plant.h"
#include "verilated.h"

namespace model {

namespace {

constexpr uint8_t kAddrControl = 0x00;
constexpr uint8_t kAddrFfe = 0x01;
constexpr uint8_t kAddrZtValue = 0x02;
constexpr uint8_t kAddrLtValue = 0x03;
constexpr uint8_t kAddrStatus = 0x04;
constexpr uint8_t kAddrRlm = 0x08;
constexpr uint8_t kAddrSettleFirst = 0x18;
constexpr uint8_t kAddrErrorsLow = 0x20;
constexpr uint8_t kAddrErrorsHigh = 0x21;
constexpr uint8_t kAddrBitsLow = 0x22;
constexpr uint8_t kAddrBitsHigh = 0x23;
constexpr int kStateLtrim = 3;
constexpr int kStateData = 5;
constexpr int kResetCycles = 4;
constexpr uint16_t kControlGrayRestart = 0x12;
constexpr uint16_t kControlPrbs31 = 0x01;
constexpr uint16_t kControlOverrides = 0x0c;

}  // namespace

struct LogicBench::State {
    VerilatedContext context;
    std::unique_ptr<Vbrafi_logic> logic;
    std::unique_ptr<Plant> plant;
    long cycle = 0;
    LogicOutputs last;

    // Advances one CK1 cycle: CK1 and CK2 rise together, CK2 rises again half way
    LogicOutputs step() {
        LogicOutputs out;
        logic->clk1_i = 1;
        logic->clk2_i = 1;
        logic->eval();
        out.q_first = logic->q_o;
        logic->clk2_i = 0;
        logic->eval();
        logic->clk1_i = 0;
        logic->clk2_i = 1;
        logic->eval();
        out.q_second = logic->q_o;
        logic->clk2_i = 0;
        logic->eval();

        out.zt = logic->zt_o;
        out.lt = logic->lt_o;
        out.pre = logic->pre_o;
        out.main = logic->main_o;
        out.post = logic->post_o;
        out.ztm = logic->ztm_o;
        out.cal_sel = logic->cal_sel_o;
        out.cal_ph = logic->cal_ph_o;
        out.cmp_ck = logic->cmp_ck_o;
        out.ldac = logic->ldac_o;

        // answer the strobe from the next edge on
        plant->cycle(out);
        logic->cmp_i = plant->cmp();
        ++cycle;
        last = out;
        return out;
    }

    void write(uint8_t address, uint16_t data) {
        logic->reg_wr_i = 1;
        logic->reg_addr_i = address;
        logic->reg_wdata_i = data;
        step();
        logic->reg_wr_i = 0;
    }

    // The register reads back the cycle after its address
    uint16_t read(uint8_t address) {
        logic->reg_addr_i = address;
        step();
        step();
        return logic->reg_rdata_o;
    }
};

LogicBench::LogicBench(const std::string& params_path) : state_(new State) {
    state_->logic = std::make_unique<Vbrafi_logic>(&state_->context);
    state_->plant = std::make_unique<Plant>(read_plant_params(params_path));
    state_->logic->rst_i = 1;
    state_->logic->reg_wr_i = 0;
    state_->logic->rx_vld_i = 0;
    state_->logic->cmp_i = 0;
}

LogicBench::~LogicBench() {
    if (state_ && state_->logic) state_->logic->final();
}

Training LogicBench::train(long max_cycles, const std::vector<std::pair<uint8_t, uint16_t>>& writes) {
    State& s = *state_;
    Training training;

    // hold reset, then release it: the sequence starts
    for (int i = 0; i < kResetCycles; ++i) s.step();
    s.logic->rst_i = 0;

    // write the host's registers and restart, Gray kept on
    if (!writes.empty()) {
        for (const auto& [address, data] : writes) s.write(address, data);
        s.write(kAddrControl, kControlGrayRestart);
    }
    const long released = s.cycle;

    // run until LTRIM ends, tracing every change
    TracePoint point;
    point.state = -1;
    while (true) {
        s.step();
        int state = s.logic->state_o;
        if (state != point.state || s.last.zt != point.zt || s.last.lt != point.lt) {
            point = {s.cycle - released, state, s.last.zt, s.last.lt};
            training.trace.push_back(point);
        }
        if (state > kStateLtrim) break;
        if (s.cycle - released > max_cycles)
            throw std::runtime_error("the logic did not leave LTRIM within " + std::to_string(max_cycles) +
                                     " cycles (state " + std::to_string(state) + ")");
    }
    training.trim_cycles = s.cycle - released;
    training.codes.zt = s.logic->zt_o;
    training.codes.lt = s.logic->lt_o;
    training.state = s.logic->state_o;
    training.status = s.read(kAddrStatus);

    // RLM is Q1.15
    training.rlm = double(s.read(kAddrRlm)) / 32768.0;
    training.early_strobes = s.plant->counters().early_strobes;

    // read back the waits that the trims counted
    for (size_t k = 0; k < training.waits.size(); ++k) training.waits[k] = s.read(uint8_t(kAddrSettleFirst + k));
    return training;
}

void LogicBench::write_ffe(int pre, int post) {
    // FFE register: pre in bits 2:0, post in bits 12:8
    state_->write(kAddrFfe, uint16_t((pre & 0x7) | ((post & 0x1f) << 8)));
}

void LogicBench::restore(const Codes& codes, bool prbs31) {
    State& s = *state_;

    // hold reset, then release it
    s.logic->rst_i = 1;
    for (int i = 0; i < kResetCycles; ++i) s.step();
    s.logic->rst_i = 0;

    // codes, then the overrides and the pattern with a restart
    write_ffe(codes.pre, codes.post);
    s.write(kAddrZtValue, uint16_t(codes.zt));
    s.write(kAddrLtValue, uint16_t(codes.lt));
    s.write(kAddrControl, uint16_t(kControlGrayRestart | kControlOverrides | (prbs31 ? kControlPrbs31 : 0)));
}

unsigned LogicBench::status() { return state_->read(kAddrStatus); }

DataRun LogicBench::run_data(long cycles, const Link& link) {
    State& s = *state_;
    DataRun data;

    // reach DATA
    for (long i = 0; s.logic->state_o != kStateData; ++i) {
        if (i > (1L << 20)) throw std::runtime_error("the logic did not reach DATA after FFE_LOAD");
        s.step();
    }
    data.codes.zt = s.last.zt;
    data.codes.lt = s.last.lt;
    data.codes.pre = s.last.pre;
    data.codes.post = s.last.post;
    if (s.last.main != data.codes.main())
        throw std::runtime_error("the logic's main " + std::to_string(s.last.main) + " is not 64 - pre - post");

    // send the logic's symbols through the link a block at a time; the decisions of one block go back to
    // the checker while the next block is sent
    const long block = 256;
    std::clock_t start = std::clock();
    std::vector<int> history;
    std::vector<uint32_t> words;
    for (long done = 0; done < cycles + block; done += block) {
        std::vector<int> levels;
        for (long i = 0; i < block; ++i) {
            s.logic->rx_vld_i = words.empty() ? 0 : 1;
            s.logic->rx_word_i = words.empty() ? 0 : words[size_t(i)];
            LogicOutputs out = s.step();
            for (uint16_t q : {out.q_first, out.q_second})
                for (int j = 0; j < 8; ++j) levels.push_back(2 * ((q >> j) & 1) + ((q >> (8 + j)) & 1));
        }
        s.logic->rx_vld_i = 0;
        if (done >= cycles) break;
        data.symbols += long(levels.size());

        // decide with the earlier symbols in front, so the link starts settled
        std::vector<int> sent = history;
        sent.insert(sent.end(), levels.begin(), levels.end());
        std::vector<int> decided = link(data.codes, sent, history.size());
        decided.erase(decided.begin(), decided.begin() + long(history.size()));
        history.assign(levels.end() - 64, levels.end());

        // pack 16 decided symbols a CK1 cycle, Gray-decoded, bit 0 oldest
        words.assign(size_t(block), 0);
        for (long i = 0; i < block; ++i)
            for (int n = 0; n < 16; ++n) {
                int level = decided[size_t(i * 16 + n)];
                int msb = level >> 1, lsb = (level >> 1) ^ (level & 1);
                words[size_t(i)] |= uint32_t(msb) << (2 * n) | uint32_t(lsb) << (2 * n + 1);
            }
    }
    data.cpu_s = double(std::clock() - start) / CLOCKS_PER_SEC;

    // read the checker's counters
    uint32_t errors = s.read(kAddrErrorsLow);
    errors |= uint32_t(s.read(kAddrErrorsHigh)) << 16;
    uint32_t bits = s.read(kAddrBitsLow);
    bits |= uint32_t(s.read(kAddrBitsHigh)) << 16;
    data.bit_errors = long(errors);
    data.bits_checked = long(bits);
    return data;
}

}  // namespace model
