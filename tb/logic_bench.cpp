// logic_bench: brafi_logic trimming the plant
#include "Vbrafi_logic.h"
#include "verilated.h"

#include "plant.h"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// register addresses
constexpr int kCtrl = 0x00, kFfe = 0x01, kZtOverride = 0x02, kLtOverride = 0x03, kStatus = 0x04,
              kState = 0x05, kZt = 0x06, kLt = 0x07, kRlm = 0x08, kLevel0 = 0x09, kEyeFloor = 0x12,
              kRlmMin = 0x13, kSettleZt = 0x18,
              kErrorsLow = 0x20, kErrorsHigh = 0x21, kBitsLow = 0x22, kBitsHigh = 0x23;

// status bits
constexpr int kZtEnd = 1 << 0, kZtTimeout = 1 << 1, kBiasLow = 1 << 2, kBiasHigh = 1 << 3,
              kLtSkip = 1 << 4, kLtEnd = 1 << 5, kLtRlm = 1 << 6, kLtEye = 1 << 7, kLtTimeout = 1 << 8,
              kFailures = 0x3FF, kLock = 1 << 13, kDone = 1 << 15;

constexpr int kReadAvg = 4;
constexpr int kNominalZt = 13, kNominalLt = 32;
constexpr long kCycleBudget = 4000000;

enum State { Reset, Ztrim, BiasWait, Ltrim, FfeLoad, Data };
const char* const kStateName[] = {"RESET", "ZTRIM", "BIAS_WAIT", "LTRIM", "FFE_LOAD", "DATA", "6", "7"};

int g_checks = 0, g_failures = 0, g_listed = 0;

void check(bool ok, const std::string& what) {
  ++g_checks;
  if (!ok) ++g_failures;
  std::printf("%s %s\n", ok ? "PASS" : "FAIL", what.c_str());
  std::fflush(stdout);
}

// Check a case that is a listed miss: a failure is printed and counted, and fails no run
void check_listed(bool ok, const std::string& what) {
  ++g_checks;
  if (!ok) ++g_listed;
  std::printf("%s %s\n", ok ? "PASS" : "listed miss:", what.c_str());
  std::fflush(stdout);
}

std::string format(const char* fmt, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* fmt, ...) {
  char text[512];
  va_list args;
  va_start(args, fmt);
  std::vsnprintf(text, sizeof text, fmt, args);
  va_end(args);
  return text;
}

// brafi_logic with its two clocks, the plant on its calibration port and a loop-back of its lines
class Bench {
 public:
  explicit Bench(const model::PlantParams& params)
      : context_(new VerilatedContext), top_(new Vbrafi_logic(context_.get())), plant_(params) {
    top_->clk1_i = 0;
    top_->clk2_i = 0;
    top_->rst_i = 1;
    top_->reg_wr_i = 0;
    top_->reg_addr_i = 0;
    top_->reg_wdata_i = 0;
    top_->cmp_i = 0;
    top_->rx_vld_i = 0;
    top_->rx_word_i = 0;
    top_->eval();
  }
  ~Bench() { top_->final(); }

  Vbrafi_logic& top() { return *top_; }
  model::Plant& plant() { return plant_; }
  long cycles() const { return cycles_; }
  const std::vector<int>& states() const { return states_; }
  long data_cycle() const { return data_cycle_; }

  // run one CK1 cycle, CK2's mid-cycle edge, then the plant and the loop-back
  // Read q_o after each rising edge of CK2, because ser32 launches it on the falling edge: that is the
  // value that rt2 takes in the cycle.
  void cycle() {
    model::LogicOutputs out;
    top_->clk1_i = 1;
    top_->clk2_i = 1;
    top_->eval();
    out.q_first = top_->q_o;
    top_->clk2_i = 0;
    top_->eval();
    out.zt = top_->zt_o;
    out.lt = top_->lt_o;
    out.pre = top_->pre_o;
    out.main = top_->main_o;
    out.post = top_->post_o;
    out.ztm = top_->ztm_o;
    out.cal_sel = top_->cal_sel_o;
    out.cal_ph = top_->cal_ph_o;
    out.cmp_ck = top_->cmp_ck_o;
    out.ldac = top_->ldac_o;
    top_->clk1_i = 0;
    top_->clk2_i = 1;
    top_->eval();
    out.q_second = top_->q_o;
    top_->clk2_i = 0;
    top_->eval();

    plant_.cycle(out);
    top_->cmp_i = plant_.cmp();
    if (loop_) {
      uint32_t word = pack(out.q_first, out.q_second);
      if (flip_bit_ >= 0) {
        word ^= 1u << flip_bit_;
        flip_bit_ = -1;
      }
      top_->rx_word_i = word;
      top_->rx_vld_i = 1;
    } else {
      top_->rx_vld_i = 0;
    }
    top_->eval();

    ++cycles_;
    const int state = top_->state_o;
    if (states_.empty() || states_.back() != state) states_.push_back(state);
    if (state == Data && data_cycle_ < 0) data_cycle_ = cycles_;
  }

  void reset() {
    top_->rst_i = 1;
    for (int i = 0; i < 4; ++i) cycle();
    top_->rst_i = 0;
    states_.clear();
  }

  void write(int address, int data) {
    top_->reg_wr_i = 1;
    top_->reg_addr_i = static_cast<uint8_t>(address);
    top_->reg_wdata_i = static_cast<uint16_t>(data);
    top_->eval();
    cycle();
    top_->reg_wr_i = 0;
    top_->eval();
  }

  int read(int address) {
    top_->reg_addr_i = static_cast<uint8_t>(address);
    top_->eval();
    cycle();
    return top_->reg_rdata_o;
  }

  // restart the sequence with a control word and forget the path so far
  void restart(int control) {
    write(kCtrl, control | 0x10);
    for (int i = 0; i < 4 && top_->state_o != Reset; ++i) cycle();
    states_.clear();
    data_cycle_ = -1;
  }

  uint32_t read32(int low, int high) {
    const uint32_t lower = static_cast<uint32_t>(read(low));
    return lower | (static_cast<uint32_t>(read(high)) << 16);
  }

  bool run_to_data(long budget = kCycleBudget) {
    while (top_->state_o != Data && cycles_ < budget) cycle();
    return top_->state_o == Data && top_->done_o;
  }

  void loop_back(bool on, bool gray) {
    loop_ = on;
    gray_ = gray;
  }
  void flip_next(int bit) { flip_bit_ = bit; }

 private:
  // decode the 16 symbols of a cycle into 32 bits, bit 0 oldest
  uint32_t pack(uint16_t first, uint16_t second) const {
    uint32_t word = 0;
    int n = 0;
    for (uint16_t q : {first, second})
      for (int j = 0; j < 8; ++j, ++n) {
        const int m = (q >> j) & 1, l = (q >> (8 + j)) & 1;
        const int msb = m, lsb = gray_ ? (m ^ l) : l;
        word |= static_cast<uint32_t>(msb) << (2 * n);
        word |= static_cast<uint32_t>(lsb) << (2 * n + 1);
      }
    return word;
  }

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vbrafi_logic> top_;
  model::Plant plant_;
  long cycles_ = 0;
  long data_cycle_ = -1;
  std::vector<int> states_;
  bool loop_ = false, gray_ = true;
  int flip_bit_ = -1;
};

std::string path_of(const std::vector<int>& states) {
  std::string text;
  for (int s : states) text += (text.empty() ? "" : " ") + std::string(kStateName[s & 7]);
  return text;
}

std::string status_text(int status) {
  static const char* const names[] = {"zt_end", "zt_timeout", "bias_low", "bias_high", "lt_skip",
                                      "lt_end", "lt_rlm", "lt_eye", "lt_timeout", "ffe_timeout"};
  std::string text;
  for (int b = 0; b < 10; ++b)
    if (status & (1 << b)) text += (text.empty() ? "" : ",") + std::string(names[b]);
  return text.empty() ? "none" : text;
}

struct Expect {
  std::vector<int> path = {Ztrim, BiasWait, Ltrim, FfeLoad, Data};
  int failures = 0;                // the exact failure bits
  bool zt_ideal = true;            // zt within one of the plant's ideal
  int zt = -1;                     // or exactly this code
  int zt_found = -1;               // the search's own result
  bool lt_best = true;             // lt within one of the plant's best
  int lt = -1;                     // or exactly this code
  bool settle_clean = true;        // no early strobe or hold
  bool levels = true;              // RLM and D0..D3 registers against the plant
  bool lt_listed = false;          // the kept code and the RLM register are a listed miss
  bool data = false;               // loop-back in DATA
};

// Run the sequence from reset and check what the case expects
void judge(const std::string& name, Bench& bench, const Expect& expect) {
  const bool reached = bench.run_to_data();
  auto& plant = bench.plant();
  const auto& count = plant.counters();
  std::printf("logic_bench: %s: %s after %.1f us, %ld strobes\n", name.c_str(), path_of(bench.states()).c_str(),
              bench.cycles() * 1e-3, count.strobes);
  check(reached, name + ": DATA reached, done high");

  std::vector<int> path = bench.states();
  if (!path.empty() && path.front() == Reset) path.erase(path.begin());
  check(path == expect.path, name + ": sequence " + path_of(path));

  const int status = bench.read(kStatus);
  check((status & kFailures) == expect.failures,
        name + ": failure bits " + status_text(status & kFailures) + ", expected " + status_text(expect.failures));
  check((status & kDone) != 0, name + ": status done bit");

  const int zt = bench.top().zt_o, lt = bench.top().lt_o;
  const int zt_reg = bench.read(kZt), lt_reg = bench.read(kLt);
  check(((zt_reg >> 8) & 31) == zt && ((lt_reg >> 8) & 63) == lt, name + ": ZT and LT registers show the codes in use");
  if (expect.zt >= 0) {
    check(zt == expect.zt, name + format(": zt %d, expected %d", zt, expect.zt));
  } else if (expect.zt_ideal) {
    const int ideal = plant.ideal_zt();
    check(std::abs(zt - ideal) <= 1, name + format(": zt %d, plant's ideal %d (R_REF %.1f ohm, REXT %.1f ohm)", zt,
                                                   ideal, plant.rref(zt), plant.rext()));
  }
  if (expect.zt_found >= 0)
    check((zt_reg & 31) == expect.zt_found, name + format(": search ended at %d, expected %d", zt_reg & 31, expect.zt_found));

  const int lt_found = lt_reg & 63;
  std::printf("logic_bench: %s: zt %d, lt %d in use, LTRIM kept lt %d, plant's best lt %d\n", name.c_str(), zt, lt,
              lt_found, plant.best_lt());
  if (expect.lt >= 0) {
    check(lt == expect.lt, name + format(": lt %d, expected %d", lt, expect.lt));
  }
  if (expect.lt_best) {
    const int best = plant.best_lt();
    (expect.lt_listed ? check_listed : check)(
        std::abs(lt_found - best) <= 1, name + format(": LTRIM kept lt %d, plant's best %d (RLM %.4f there, %.4f at "
                                                      "the best)", lt_found, best, plant.rlm(lt_found), plant.rlm(best)));
    if (expect.lt < 0) check(lt == lt_found, name + format(": lt %d in use is the code LTRIM kept", lt));
  }

  if (expect.levels) {
    const double rlm = bench.read(kRlm) / 32768.0;
    (expect.lt_listed ? check_listed : check)(
        std::fabs(rlm - plant.rlm(lt_found)) < 0.01,
        name + format(": RLM register %.4f, plant %.4f at lt %d", rlm, plant.rlm(lt_found), lt_found));
    double worst = 0;
    for (int level = 0; level < 4; ++level) {
      const double read = static_cast<int16_t>(bench.read(kLevel0 + level)) * 0.25e-3 / kReadAvg;
      worst = std::max(worst, std::fabs(read - plant.level_diff(level, lt_found)));
    }
    check(worst < 0.375e-3, name + format(": levels D0..D3 within 1.5 ldac steps of the plant (worst %.3f mV)", worst * 1e3));
  }

  if (expect.settle_clean)
    check(count.early_strobes == 0,
          name + format(": no strobe before its step settled (%ld strobes, %ld early, %ld early holds)", count.strobes,
                        count.early_strobes, count.early_holds));
  check(count.idle_strobes == 0 && count.rref_with_cgm == 0 && count.ffe_on_reads == 0,
        name + format(": strobes only on a selected compare, R_REF sampled only in ZTRIM mode, pads read with FFE off "
                      "(%ld, %ld, %ld)", count.idle_strobes, count.rref_with_cgm, count.ffe_on_reads));
  const bool trimmed_lt = !(expect.failures & (kLtSkip | kLtTimeout)) &&
                          std::find(expect.path.begin(), expect.path.end(), Ltrim) != expect.path.end();
  const long pad_reads = trimmed_lt ? 64L * 4 * kReadAvg * 11 : 0;
  check(count.reads_padp == pad_reads && count.reads_padn == pad_reads,
        name + format(": pad reads %ld and %ld, expected %ld each", count.reads_padp, count.reads_padn, pad_reads));

  if (!expect.data) return;

  // loop the lines back into the checker
  bench.loop_back(true, true);
  for (int i = 0; i < 300; ++i) bench.cycle();
  const int locked = bench.read(kStatus) & kLock;
  const uint32_t errors = bench.read32(kErrorsLow, kErrorsHigh), bits = bench.read32(kBitsLow, kBitsHigh);
  check(locked && errors == 0 && bits >= 250 * 32,
        name + format(": loop-back %s with %u errors in %u bits", locked ? "locked" : "not locked", errors, bits));
  bench.flip_next(17);
  for (int i = 0; i < 20; ++i) bench.cycle();
  const uint32_t errors_after = bench.read32(kErrorsLow, kErrorsHigh);
  check(errors_after == 1, name + format(": one flipped bit counts %u error", errors_after));

  // clear the counters, then run PRBS31 and clear again once the old sequence has left the loop
  bench.write(kCtrl, 0x22);
  for (int i = 0; i < 4; ++i) bench.cycle();
  const uint32_t cleared = bench.read32(kErrorsLow, kErrorsHigh);
  bench.write(kCtrl, 0x03);
  for (int i = 0; i < 20; ++i) bench.cycle();
  bench.write(kCtrl, 0x23);
  for (int i = 0; i < 300; ++i) bench.cycle();
  const int locked31 = bench.read(kStatus) & kLock;
  const uint32_t errors31 = bench.read32(kErrorsLow, kErrorsHigh), bits31 = bench.read32(kBitsLow, kBitsHigh);
  check(cleared == 0 && locked31 && errors31 == 0 && bits31 >= 200 * 32,
        name + format(": counters cleared to %u, PRBS31 loop-back %s with %u errors in %u bits", cleared,
                      locked31 ? "locked" : "not locked", errors31, bits31));
  bench.write(kCtrl, 0x02);

  // write the FFE codes in DATA
  bench.write(kFfe, (10 << 8) | 2);
  bench.cycle();
  check(bench.top().pre_o == 2 && bench.top().post_o == 10 && bench.top().main_o == 52,
        name + format(": FFE follows its register (pre %d, post %d, main %d)", bench.top().pre_o,
                      bench.top().post_o, bench.top().main_o));
  bench.loop_back(false, true);
}

// ---- cases ----

model::PlantParams load(const std::string& folder, const std::string& corner) {
  return model::read_plant_params(folder + "/plant_" + corner + ".txt");
}

void normal_trims(const std::string& folder) {
  for (const char* corner : {"tt", "ss_hot", "ss_cold", "ff_cold"}) {
    Bench bench(load(folder, corner));
    bench.reset();
    Expect expect;
    expect.data = true;

    // expect the fallback where the plant's best lt is an end code, the driver's miss
    const int best = bench.plant().best_lt();
    if (best == 0 || best == 63) {
      std::printf("listed miss: %s normal: the plant's best lt is the end code %d (RLM %.3f there, %.3f at lt %d), "
                  "so LTRIM must fail and fall back\n", corner, best, bench.plant().rlm(best), bench.plant().rlm(kNominalLt),
                  kNominalLt);
      expect.failures = kLtEnd;
      expect.lt = kNominalLt;
    }
    judge(std::string(corner) + " normal", bench, expect);
  }
}

void bring_up_failures(const std::string& folder) {
  struct Case {
    const char* name;
    model::Rext rext;
    double ohm;
    int found;
  };
  for (const Case& c : {Case{"REXT open", model::Rext::open, 1000, 31}, Case{"REXT shorted", model::Rext::shorted, 1000, 0},
                        Case{"REXT 2 kohm", model::Rext::value, 2000, 31}}) {
    auto params = load(folder, "tt");
    params.rext = c.rext;
    params.rext_ohm = c.ohm;
    Bench bench(params);
    bench.reset();
    Expect expect;
    expect.failures = kZtEnd;
    expect.zt = kNominalZt;
    expect.zt_found = c.found;
    expect.data = true;
    judge(c.name, bench, expect);

    // clear the sticky bit by writing it
    bench.write(kStatus, kZtEnd);
    const int status = bench.read(kStatus);
    check((status & kFailures) == 0, std::string(c.name) + format(": zt_end cleared by writing 1 (status %04x)", status));
  }

  auto params = load(folder, "tt");
  params.vdrv_stuck = true;
  params.vdrv_stuck_v = 0;
  Bench bench(params);
  bench.reset();
  Expect expect;
  expect.path = {Ztrim, BiasWait, FfeLoad, Data};
  expect.failures = kBiasLow | kLtSkip;
  expect.lt = kNominalLt;
  expect.lt_best = false;
  expect.levels = false;
  expect.data = true;
  judge("VDRV stuck at 0", bench, expect);

  params = load(folder, "tt");
  params.vdrv_v = 0.70;
  Bench high(params);
  high.reset();
  expect.failures = kBiasHigh | kLtSkip;
  expect.data = false;
  judge("VDRV at 0.70 V", high, expect);
}

// LTRIM's own failures on a live driver: a weak one, and limits the host raised
void level_trim_failures(const std::string& folder) {
  {
    auto params = load(folder, "tt");
    const double middle = params.vdrv_v / 2;
    for (double& v : params.drv_vp_v) v = middle + (v - middle) / 10;
    for (double& v : params.drv_vn_v) v = middle + (v - middle) / 10;
    Bench bench(params);
    bench.reset();
    Expect expect;
    expect.failures = kLtEye;
    expect.lt = kNominalLt;
    // List the kept code and the RLM read as misses: at a tenth of the swing an averaged ldac step is 0.5 %
    // of an eye, so the reads resolve RLM to about 1 %, a code's worth.
    expect.lt_listed = true;
    std::printf("logic_bench: weak driver: mean eye %.1f mV at the best lt\n", bench.plant().mean_eye(bench.plant().best_lt()) * 1e3);
    judge("driver swing / 10", bench, expect);
  }
  {
    Bench bench(load(folder, "tt"));
    bench.reset();
    bench.write(kRlmMin, 32767);
    bench.restart(0x02);
    Expect expect;
    expect.failures = kLtRlm;
    expect.lt = kNominalLt;
    judge("RLM floor 0.99997", bench, expect);
  }
  {
    Bench bench(load(folder, "tt"));
    bench.reset();
    bench.write(kEyeFloor, 600);
    bench.restart(0x02);
    Expect expect;
    expect.failures = kLtEye;
    expect.lt = kNominalLt;
    judge("eye floor 150 mV", bench, expect);
  }
}

void comparator_offset(const std::string& folder) {
  for (double rfac : {0.8, 1.2})
    for (double offset : {15e-3, -15e-3}) {
      auto params = load(folder, "tt");
      for (double& r : params.rref_ohm) r *= rfac;
      params.cmp_offset_raw_v = offset;
      Bench bench(params);
      bench.reset();
      Expect expect;
      judge(format("offset %+.0f mV, rfac %.1f", offset * 1e3, rfac), bench, expect);
    }
}

void level_mismatch(const std::string& folder) {
  for (double error : {0.08, -0.08, -0.29}) {
    auto params = load(folder, "tt");
    params.msb_scale = 1 + error;
    Bench bench(params);
    bench.reset();
    Expect expect;
    judge(format("MSB:LSB %+.0f %%", error * 100), bench, expect);
  }
}

// The plant's settling times as multiples of the logic's own counts, read from its registers
void settling(const std::string& folder) {
  for (double factor : {1.0, 1.5}) {
    auto params = load(folder, "tt");
    Bench probe(params);
    probe.reset();
    int count[6];
    for (int k = 0; k < 6; ++k) count[k] = probe.read(kSettleZt + k);
    const double cycle = params.cycle_s;
    params.settle_zt_s = factor * count[0] * cycle;
    params.settle_sample_s = factor * count[1] * cycle;
    params.settle_ldac_s = factor * count[2] * cycle;
    params.settle_bias_s = factor * count[3] * cycle;
    params.settle_lt_s = factor * count[4] * cycle;
    params.settle_level_s = factor * count[5] * cycle;
    Bench bench(params);
    bench.reset();
    const std::string name = format("plant settling at %.1f x the logic's counts", factor);
    bench.run_to_data();
    const auto& n = bench.plant().counters();
    std::printf("logic_bench: %s: %s, %ld strobes, %ld early, %ld early holds\n", name.c_str(),
                path_of(bench.states()).c_str(), n.strobes, n.early_strobes, n.early_holds);
    if (factor == 1.0)
      check(n.early_strobes == 0 && n.early_holds == 0 && n.strobes > 0,
            name + format(": no early strobe (%ld of %ld)", n.early_strobes, n.strobes));
    else
      check(n.early_strobes > 1000 && n.early_holds > 0,
            name + format(": the plant counts the early strobes (%ld of %ld, %ld holds)", n.early_strobes, n.strobes,
                          n.early_holds));
  }

  // a host that shortens every settle count to one cycle
  Bench bench(load(folder, "tt"));
  bench.reset();
  for (int k = 0; k < 6; ++k) bench.write(kSettleZt + k, 1);
  bench.restart(0x02);
  bench.run_to_data();
  const auto& n = bench.plant().counters();
  std::printf("logic_bench: settle counts of 1: %s, %ld strobes, %ld early\n", path_of(bench.states()).c_str(),
              n.strobes, n.early_strobes);
  check(n.early_strobes > 1000, format("settle counts of 1: the plant counts %ld early strobes", n.early_strobes));
}

void time_out_and_override(const std::string& folder) {
  // stretch ZTRIM past its time-out
  {
    Bench bench(load(folder, "tt"));
    bench.reset();
    bench.write(kSettleZt, 0xFFFF);
    bench.restart(0x02);
    Expect expect;
    expect.failures = kZtTimeout;
    expect.zt = kNominalZt;
    expect.data = true;
    judge("ZTRIM time-out", bench, expect);
  }

  // write FFE codes before a restart: the trims still read with FFE off
  {
    Bench bench(load(folder, "tt"));
    bench.reset();
    bench.write(kFfe, (10 << 8) | 2);
    bench.restart(0x02);
    Expect expect;
    judge("FFE written before a restart", bench, expect);
    check(bench.top().pre_o == 2 && bench.top().post_o == 10 && bench.top().main_o == 52,
          "FFE written before a restart: FFE codes in use in DATA");
  }

  // hold both codes by override
  {
    Bench bench(load(folder, "tt"));
    bench.reset();
    bench.write(kZtOverride, 20);
    bench.write(kLtOverride, 30);
    bench.restart(0x02 | 0x04 | 0x08);
    Expect expect;
    expect.path = {BiasWait, FfeLoad, Data};
    expect.zt = 20;
    expect.lt = 30;
    expect.lt_best = false;
    expect.levels = false;
    judge("overrides", bench, expect);
    check(bench.plant().counters().reads_rext == 0, "overrides: ZTRIM skipped, no REXT read");
  }
}

// ---- the plant and its reader ----

void plant_known_answers(const std::string& folder) {
  auto params = load(folder, "tt");
  params.settle_ldac_s = 50e-9;
  model::Plant plant(params);

  // level signs and the drive current
  check(plant.level_diff(3, kNominalLt) > 0.15 && plant.level_diff(0, kNominalLt) < -0.15 &&
            plant.level_diff(2, kNominalLt) > 0 && plant.level_diff(1, kNominalLt) < 0,
        format("plant: levels 0..3 rise from %.1f to %.1f mV", plant.level_diff(0, kNominalLt) * 1e3, plant.level_diff(3, kNominalLt) * 1e3));
  const double outer = 64 * (params.unit_msb_a + params.unit_lsb_a[kNominalLt]);
  check(std::fabs(plant.drive_current(3, kNominalLt, 0, 64, 0) - outer) < 1e-9 &&
            std::fabs(plant.drive_current(3, kNominalLt, 2, 52, 10) - outer * 40 / 64) < 1e-9,
        format("plant: level 3 drives %.4f mA, and (main - pre - post)/64 of it with FFE", outer * 1e3));

  // strobe 10 ns and 50 ns after a 50 ns ldac step
  model::LogicOutputs out;
  out.cal_sel = 5;
  out.cal_ph = 3;
  plant.cycle(out);
  out.ldac = 4000;
  plant.cycle(out);
  for (int i = 0; i < 9; ++i) plant.cycle(out);
  out.cmp_ck = true;
  plant.cycle(out);
  out.cmp_ck = false;
  plant.cycle(out);
  check(plant.counters().early_strobes == 1, "plant: a strobe 10 ns after a 50 ns step counts as early");
  for (int i = 0; i < 40; ++i) plant.cycle(out);
  out.cmp_ck = true;
  plant.cycle(out);
  check(plant.counters().early_strobes == 1, "plant: a strobe 50 ns after the step does not");

  // compare VDRV/2 with a rising ldac at one time constant and settled
  params.ldac_step_v = 1e-3;
  params.ldac_offset_v = 0;
  params.settle_ldac_s = 50e-9;
  params.vdrv_v = 0.5;
  model::Plant moving(params);
  model::LogicOutputs probe;
  probe.cal_sel = 5;
  probe.cal_ph = 3;
  probe.ldac = 0;
  moving.cycle(probe);
  probe.ldac = 300;  // 0.3 V against 0.25 V
  moving.cycle(probe);
  for (int i = 0; i < 9; ++i) moving.cycle(probe);
  probe.cmp_ck = true;
  moving.cycle(probe);  // ldac at 0.3 (1 - e^-1) = 0.190 V
  probe.cmp_ck = false;
  moving.cycle(probe);
  const bool early = moving.cmp();
  for (int i = 0; i < 60; ++i) moving.cycle(probe);
  probe.cmp_ck = true;
  moving.cycle(probe);
  probe.cmp_ck = false;
  moving.cycle(probe);
  check(early && !moving.cmp(), "plant: VDRV/2 reads above a rising ldac at one time constant, below it settled");

  // the ideal and best codes
  check(plant.ideal_zt() == 13 && plant.best_lt() > 0 && plant.best_lt() < 63,
        format("plant: tt ideal zt %d, best lt %d (RLM %.4f)", plant.ideal_zt(), plant.best_lt(), plant.rlm(plant.best_lt())));
}

std::string temp_folder() {
  const char* base = std::getenv("TMPDIR");
  std::string pattern = std::string(base && *base ? base : "/tmp") + "/logic_bench.XXXXXX";
  std::vector<char> text(pattern.begin(), pattern.end());
  text.push_back('\0');
  if (!mkdtemp(text.data())) throw std::runtime_error("cannot make a temporary folder from " + pattern);
  return text.data();
}

std::string underscored(std::string text) {
  std::replace(text.begin(), text.end(), ' ', '_');
  return text;
}

void reader_errors(const std::string& folder) {
  std::ifstream in(folder + "/plant_tt.txt");
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  const std::string work = temp_folder();

  struct Case {
    const char* name;
    std::function<void(std::vector<std::string>&)> edit;
    const char* message;
  };
  auto replace = [](std::vector<std::string>& text, const std::string& key, const std::string& with) -> int {
    for (size_t i = 0; i < text.size(); ++i)
      if (text[i].rfind(key + " ", 0) == 0) {
        text[i] = with;
        return static_cast<int>(i + 1);
      }
    return -1;
  };
  int line = 0;
  const std::vector<Case> cases = {
      {"missing key", [&](auto& t) { line = replace(t, "itrim_a", "# itrim_a dropped"); line = static_cast<int>(t.size()); },
       "missing key itrim_a"},
      {"wrong count", [&](auto& t) { line = replace(t, "unit_lsb_a", "unit_lsb_a 1e-6 2e-6"); }, "wants 64 values, has 2"},
      {"garbled number", [&](auto& t) { line = replace(t, "vdrv_v", "vdrv_v 0.5O9"); }, "'0.5O9' is not a number"},
      {"map of unequal length", [&](auto& t) { line = replace(t, "drv_vn_v", "drv_vn_v 0.1 0.2 0.3"); }, "key drv_vn_v wants"},
  };
  for (const Case& c : cases) {
    std::vector<std::string> text = lines;
    c.edit(text);
    const std::string path = work + "/plant_" + underscored(c.name) + ".txt";
    std::ofstream out(path);
    for (const auto& l : text) out << l << '\n';
    out.close();
    std::string message = "no error";
    try {
      model::read_plant_params(path);
    } catch (const std::runtime_error& e) {
      message = e.what();
    }
    const std::string want = path + ":" + std::to_string(line) + ": ";
    check(message.rfind(want, 0) == 0 && message.find(c.message) != std::string::npos,
          std::string("reader, ") + c.name + ": " + message);
    std::remove(path.c_str());
  }
  std::string message = "no error";
  try {
    model::read_plant_params(work + "/no_such_file.txt");
  } catch (const std::runtime_error& e) {
    message = e.what();
  }
  check(message.find("no_such_file.txt: cannot open") != std::string::npos, "reader, missing file: " + message);
  rmdir(work.c_str());
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: logic_bench CASES_FOLDER [GROUP ...]\n");
    return 2;
  }
  const std::string folder = argv[1];
  std::vector<std::string> groups(argv + 2, argv + argc);
  auto wanted = [&](const std::string& group) {
    return groups.empty() || std::find(groups.begin(), groups.end(), group) != groups.end();
  };

  const std::clock_t start = std::clock();
  try {
    const std::vector<std::pair<std::string, std::function<void(const std::string&)>>> all = {
        {"plant", plant_known_answers}, {"reader", reader_errors},       {"normal", normal_trims},
        {"bring-up", bring_up_failures}, {"ltrim", level_trim_failures},  {"offset", comparator_offset},
        {"mismatch", level_mismatch},
        {"settling", settling},          {"time-out", time_out_and_override}};
    for (const auto& [group, run] : all) {
      if (!wanted(group)) continue;
      std::printf("logic_bench: %s\n", group.c_str());
      std::fflush(stdout);
      run(folder);
    }
  } catch (const std::exception& e) {
    std::fprintf(stderr, "logic_bench: error: %s\n", e.what());
    return 2;
  }
  std::printf("logic_bench: %.1f CPU-s\n", static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
  std::printf("listed misses: %d\n", g_listed);
  std::printf("failures = %d\nchecks = %d\n", g_failures, g_checks);
  return 0;
}
