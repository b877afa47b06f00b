// Trim plant
#include "plant.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

struct Entry {
  int line = 0;
  std::vector<std::string> values;
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& what) {
  throw std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

double number(const std::string& path, int line, const std::string& key, const std::string& text) {
  errno = 0;
  char* end = nullptr;
  const double x = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(x))
    fail(path, line, "key " + key + ": '" + text + "' is not a number");
  return x;
}

}  // namespace

// read the plant's keys and leave the others to the model
PlantParams read_plant_params(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open the parameter file");

  // split into keys
  std::map<std::string, Entry> keys;
  std::string text;
  int line = 0;
  while (std::getline(in, text)) {
    ++line;
    const size_t hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);
    std::istringstream words(text);
    std::string key;
    if (!(words >> key)) continue;
    Entry entry;
    entry.line = line;
    for (std::string value; words >> value;) entry.values.push_back(value);
    if (entry.values.empty()) fail(path, line, "key " + key + " has no value");
    if (keys.count(key)) fail(path, line, "key " + key + " given again (first on line " +
                                          std::to_string(keys[key].line) + ")");
    keys[key] = entry;
  }
  if (line == 0) throw std::runtime_error(path + ":1: the parameter file is empty");

  auto find = [&](const std::string& key) -> const Entry& {
    auto it = keys.find(key);
    if (it == keys.end()) fail(path, line, "missing key " + key + " (end of file)");
    return it->second;
  };
  auto values = [&](const std::string& key, size_t count) {
    const Entry& entry = find(key);
    if (count && entry.values.size() != count)
      fail(path, entry.line, "key " + key + " wants " + std::to_string(count) + " values, has " +
                                 std::to_string(entry.values.size()));
    std::vector<double> x;
    for (const auto& v : entry.values) x.push_back(number(path, entry.line, key, v));
    return x;
  };
  auto scalar = [&](const std::string& key) { return values(key, 1)[0]; };
  auto positive = [&](const std::string& key) {
    const double x = scalar(key);
    if (!(x > 0)) fail(path, find(key).line, "key " + key + " must be positive");
    return x;
  };
  auto settle = [&](const std::string& key) {
    const double x = scalar(key);
    if (x < 0) fail(path, find(key).line, "key " + key + " must not be negative");
    return x;
  };

  PlantParams p;
  const Entry& corner = find("corner");
  if (corner.values.size() != 1) fail(path, corner.line, "key corner wants 1 value, has " +
                                                           std::to_string(corner.values.size()));
  p.corner = corner.values[0];

  const auto rref = values("rref_ohm", 32);
  for (double r : rref)
    if (!(r > 0)) fail(path, find("rref_ohm").line, "key rref_ohm: every resistance must be positive");
  std::copy(rref.begin(), rref.end(), p.rref_ohm.begin());
  p.rext_ohm = positive("rext_ohm");
  p.itrim_a = positive("itrim_a");
  p.unit_msb_a = positive("unit_msb_a");
  const auto lsb = values("unit_lsb_a", 64);
  std::copy(lsb.begin(), lsb.end(), p.unit_lsb_a.begin());

  // read a driver map, ascending in current
  auto read_map = [&](const std::string& prefix, std::vector<double>& iin, std::vector<double>& vp,
                      std::vector<double>& vn) {
    const std::string key = prefix + "iin_a";
    iin = values(key, 0);
    const int map_line = find(key).line;
    if (iin.size() < 2) fail(path, map_line, "key " + key + " wants at least 2 values");
    for (size_t i = 1; i < iin.size(); ++i)
      if (!(iin[i] > iin[i - 1])) fail(path, map_line, "key " + key + " must rise");
    vp = values(prefix + "vp_v", iin.size());
    vn = values(prefix + "vn_v", iin.size());
  };

  // the whole static map, and the FFE-off map where the file has it
  read_map("drv_", p.drv_iin_a, p.drv_vp_v, p.drv_vn_v);
  if (keys.count("drv_off_iin_a"))
    read_map("drv_off_", p.drv_off_iin_a, p.drv_off_vp_v, p.drv_off_vn_v);
  else if (keys.count("drv_off_vp_v") || keys.count("drv_off_vn_v"))
    fail(path, line, "drv_off_vp_v and drv_off_vn_v need drv_off_iin_a");

  p.vdrv_v = positive("vdrv_v");
  p.cmp_offset_v = scalar("cmp_offset_v");
  p.ldac_step_v = positive("ldac_step_v");
  p.ldac_offset_v = scalar("ldac_offset_v");
  p.settle_zt_s = settle("settle_zt_s");
  p.settle_lt_s = settle("settle_lt_s");
  p.settle_ldac_s = settle("settle_ldac_s");
  p.settle_sample_s = settle("settle_sample_s");
  p.settle_bias_s = settle("settle_bias_s");
  p.settle_level_s = settle("settle_level_s");
  return p;
}

// ---- first-order steps ----

double Plant::Node::at(double t) const {
  if (settle <= 0 || t - t_change >= 10 * settle) return target;
  return target + (start - target) * std::exp(-5 * (t - t_change) / settle);
}

bool Plant::Node::settled(double t) const { return t - t_change >= settle * (1 - 1e-9); }

void Plant::Node::move(double t, double new_target, double settle_s) {
  start = at(t);
  target = new_target;
  t_change = t;
  settle = settle_s;
}

Plant::Plant(const PlantParams& params) : p_(params) {}

// ---- settled figures ----

double Plant::rref(int zt) const { return p_.rref_ohm.at(static_cast<size_t>(zt)); }

double Plant::rext() const {
  switch (p_.rext) {
    case Rext::open: return INFINITY;
    case Rext::shorted: return 0;
    default: return p_.rext_ohm;
  }
}

double Plant::vdrv() const { return p_.vdrv_stuck ? p_.vdrv_stuck_v : p_.vdrv_v; }

double Plant::unit_lsb(int lt) const { return p_.unit_lsb_a.at(static_cast<size_t>(lt)); }

// I_in = (main - pre - post) ((2m - 1) I_msb + (2l - 1) I_lsb)
double Plant::drive_current(int level, int lt, int pre, int main, int post) const {
  const int m = level >> 1, l = level & 1;
  return (main - pre - post) * ((2 * m - 1) * unit_msb() + (2 * l - 1) * unit_lsb(lt));
}

namespace {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (at <= x.front()) return y.front();
  if (at >= x.back()) return y.back();
  const size_t k = static_cast<size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
  const double f = (at - x[k - 1]) / (x[k] - x[k - 1]);
  return y[k - 1] + f * (y[k] - y[k - 1]);
}

}  // namespace

// A stuck VDRV leaves the afb without supply, so both pads sit at VDRV/2. At FFE off the pads come from the
// FFE-off map, because the FFE codes' points of the whole map sum other tap currents to the same I_in.
double Plant::pad_p(int level, int lt, int pre, int main, int post) const {
  if (p_.vdrv_stuck) return p_.vdrv_stuck_v / 2;
  const bool off = pre == 0 && post == 0 && !p_.drv_off_iin_a.empty();
  return interpolate(off ? p_.drv_off_iin_a : p_.drv_iin_a, off ? p_.drv_off_vp_v : p_.drv_vp_v,
                     drive_current(level, lt, pre, main, post));
}

double Plant::pad_n(int level, int lt, int pre, int main, int post) const {
  if (p_.vdrv_stuck) return p_.vdrv_stuck_v / 2;
  const bool off = pre == 0 && post == 0 && !p_.drv_off_iin_a.empty();
  return interpolate(off ? p_.drv_off_iin_a : p_.drv_iin_a, off ? p_.drv_off_vn_v : p_.drv_vn_v,
                     drive_current(level, lt, pre, main, post));
}

// RLM = min(A, B, C) / ((A + B + C) / 3)
double Plant::rlm(int lt) const {
  const double a = level_diff(1, lt) - level_diff(0, lt);
  const double b = level_diff(2, lt) - level_diff(1, lt);
  const double c = level_diff(3, lt) - level_diff(2, lt);
  const double sum = a + b + c, least = std::min(a, std::min(b, c));
  if (sum <= 0 || least <= 0) return 0;
  return least / (sum / 3);
}

double Plant::mean_eye(int lt) const { return (level_diff(3, lt) - level_diff(0, lt)) / 3; }

int Plant::ideal_zt() const {
  int best = 0;
  for (int c = 1; c < 32; ++c)
    if (std::fabs(rref(c) - rext()) < std::fabs(rref(best) - rext())) best = c;
  return best;
}

int Plant::best_lt() const {
  int best = 0;
  for (int c = 1; c < 64; ++c)
    if (rlm(c) > rlm(best)) best = c;
  return best;
}

// ---- the path cycle by cycle ----

// The pads follow the mean of the 16 symbols of the cycle, so data on the lines never settles
double Plant::pad_target(bool p_side, const LogicOutputs& out) const {
  double sum = 0;
  for (uint16_t q : {out.q_first, out.q_second})
    for (int j = 0; j < 8; ++j) {
      const int level = 2 * ((q >> j) & 1) + ((q >> (8 + j)) & 1);
      sum += p_side ? pad_p(level, out.lt, out.pre, out.main, out.post)
                    : pad_n(level, out.lt, out.pre, out.main, out.post);
    }
  return sum / 16;
}

double Plant::source(int sel, double t) const {
  switch (sel) {
    case 1: return p_.itrim_a * rref_.at(t);
    case 2: return std::min(p_.itrim_a * rext(), p_.rext_open_v);
    case 3: return padp_.at(t);
    case 4: return padn_.at(t);
    case 5: return vdrv_.at(t) / 2;
    default: return 0;
  }
}

bool Plant::source_settled(int sel, double t) const {
  switch (sel) {
    case 1: return rref_.settled(t);
    case 3: return padp_.settled(t);
    case 4: return padn_.settled(t);
    case 5: return vdrv_.settled(t);
    default: return true;
  }
}

// The cmux input follows its source, with the error left at the last selection change decaying
double Plant::input(double t) const {
  const double decay = p_.settle_sample_s > 0 ? std::exp(-5 * (t - input_t_) / p_.settle_sample_s) : 0;
  return source(input_sel_, t) + input_error_ * decay;
}

bool Plant::input_settled(double t) const {
  return t - input_t_ >= p_.settle_sample_s * (1 - 1e-9) && source_settled(input_sel_, t);
}

// The sample capacitor tracks the input, with the error at the start of phase 1 decaying
double Plant::tracked(double t) const {
  const double decay = p_.settle_sample_s > 0 ? std::exp(-5 * (t - track_t_) / p_.settle_sample_s) : 0;
  return input(t) + track_error_ * decay;
}

void Plant::cycle(const LogicOutputs& out) {
  const double t = time_s();
  ++counters_.cycles;

  // show the decision of the last strobe
  cmp_out_ = cmp_next_;

  // start every step settled at the first cycle
  if (!started_) {
    started_ = true;
    rref_ = Node{rref(out.zt), rref(out.zt), -1e9, 0};
    const double v = p_.vdrv_stuck ? p_.vdrv_stuck_v : (out.ztm ? 0.0 : p_.vdrv_v);
    vdrv_ = Node{v, v, -1e9, 0};
    const double dac = p_.ldac_offset_v + out.ldac * p_.ldac_step_v;
    ldac_ = Node{dac, dac, -1e9, 0};
    padp_ = Node{pad_target(true, out), pad_target(true, out), -1e9, 0};
    padn_ = Node{pad_target(false, out), pad_target(false, out), -1e9, 0};
    input_sel_ = out.cal_sel;
    input_t_ = -1e9;
    track_t_ = -1e9;
    last_ = out;
    last_.cmp_ck = false;
    last_.cal_ph = 0;
  }

  // hold the sample as phase 1 ends
  if (last_.cal_ph == 1 && out.cal_ph != 1) {
    stored_ = tracked(t);
    stored_early_ = t - track_t_ < p_.settle_sample_s * (1 - 1e-9) || !input_settled(t);
    if (stored_early_) ++counters_.early_holds;
  }

  // move the steps that changed
  if (out.zt != last_.zt) rref_.move(t, rref(out.zt), p_.settle_zt_s);
  if (out.ztm != last_.ztm && !p_.vdrv_stuck) vdrv_.move(t, out.ztm ? 0.0 : p_.vdrv_v, p_.settle_bias_s);
  if (out.ldac != last_.ldac) ldac_.move(t, p_.ldac_offset_v + out.ldac * p_.ldac_step_v, p_.settle_ldac_s);
  const double target_p = pad_target(true, out), target_n = pad_target(false, out);
  if (target_p != padp_.target || target_n != padn_.target) {
    const bool code_step = out.lt != last_.lt || out.pre != last_.pre || out.post != last_.post;
    const bool line_step = out.q_first != last_.q_first || out.q_second != last_.q_second;
    double settle = 0;
    if (code_step) settle = std::max(settle, p_.settle_lt_s);
    if (line_step) settle = std::max(settle, p_.settle_level_s);
    padp_.move(t, target_p, settle);
    padn_.move(t, target_n, settle);
  }

  // switch the cmux input
  if (out.cal_sel != input_sel_) {
    const double before = input(t);
    input_sel_ = out.cal_sel;
    input_t_ = t;
    input_error_ = before - source(input_sel_, t);
  }

  // start tracking as phase 1 begins
  if (out.cal_ph == 1 && last_.cal_ph != 1) {
    track_t_ = t;
    track_error_ = stored_ - input(t);
  }
  if (out.cal_ph == 1 && out.cal_sel == 1 && !out.ztm && last_.cal_ph != 1) ++counters_.rref_with_cgm;

  if (out.cmp_ck) strobe(t, out);
  last_ = out;
}

void Plant::strobe(double t, const LogicOutputs& out) {
  ++counters_.strobes;
  switch (out.cal_sel) {
    case 1: ++counters_.reads_rref; break;
    case 2: ++counters_.reads_rext; break;
    case 3: ++counters_.reads_padp; break;
    case 4: ++counters_.reads_padn; break;
    case 5: ++counters_.reads_vdrv; break;
    default: break;
  }
  if ((out.cal_sel == 3 || out.cal_sel == 4) && (out.pre != 0 || out.post != 0)) ++counters_.ffe_on_reads;

  // compare with the sample, where the offset before auto-zero cancels
  if (out.cal_sel != 0 && out.cal_ph == 2) {
    if (!input_settled(t) || stored_early_) ++counters_.early_strobes;
    cmp_next_ = input(t) - stored_ + p_.cmp_offset_v > 0;
    return;
  }

  // compare with ldac, offset and all
  if (out.cal_sel != 0 && out.cal_ph == 3) {
    if (!input_settled(t) || !ldac_.settled(t)) ++counters_.early_strobes;
    cmp_next_ = input(t) - ldac_.at(t) + p_.cmp_offset_raw_v + p_.cmp_offset_v > 0;
    return;
  }

  ++counters_.idle_strobes;
  cmp_next_ = false;
}

}  // namespace model
