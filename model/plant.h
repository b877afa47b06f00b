// Trim plant: the analog answers to brafi_logic's calibration outputs
#pragma once
#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace model {

// REXT as the bench connects it
enum class Rext { value, open, shorted };

struct PlantParams {
  // parameter file keys
  std::string corner;
  std::array<double, 32> rref_ohm{};
  double rext_ohm = 0;
  double itrim_a = 0;
  double unit_msb_a = 0;
  std::array<double, 64> unit_lsb_a{};
  std::vector<double> drv_iin_a, drv_vp_v, drv_vn_v;
  // FFE off alone, at every lt of the map; LTRIM's levels come from it where the file has it
  std::vector<double> drv_off_iin_a, drv_off_vp_v, drv_off_vn_v;
  double vdrv_v = 0;
  double cmp_offset_v = 0;
  double ldac_step_v = 0;
  double ldac_offset_v = 0;
  double settle_zt_s = 0;
  double settle_lt_s = 0;
  double settle_ldac_s = 0;
  double settle_sample_s = 0;
  double settle_bias_s = 0;
  double settle_level_s = 0;

  // cases a bench sets after reading the file
  Rext rext = Rext::value;
  double rext_open_v = 0.7;        // the trim current source at its supply with REXT open
  bool vdrv_stuck = false;         // VDRV held at vdrv_stuck_v whatever the loop does
  double vdrv_stuck_v = 0;
  double cmp_offset_raw_v = 0;     // offset before auto-zero, seen in full against ldac
  double msb_scale = 1;            // planted MSB:LSB error on the MSB unit
  double cycle_s = 1e-9;           // CK1 period
};

// Read the keys above from a parameter file. Throws std::runtime_error naming the file and the line on a
// missing key, a wrong count of values or a number that does not parse.
PlantParams read_plant_params(const std::string& path);

// brafi_logic's outputs as the plant sees them in one CK1 cycle
struct LogicOutputs {
  int zt = 13;
  int lt = 32;
  int pre = 0;
  int main = 64;
  int post = 0;
  bool ztm = false;
  int cal_sel = 0;
  int cal_ph = 0;
  bool cmp_ck = false;
  int ldac = 0;
  uint16_t q_first = 0;   // q_o after the CK2 edge that coincides with CK1's
  uint16_t q_second = 0;  // q_o after the CK2 edge halfway through the cycle
};

// What the logic did, counted by the plant
struct PlantCounters {
  long cycles = 0;
  long strobes = 0;           // every cmp_ck pulse
  long reads_rref = 0;        // strobes by cal_sel
  long reads_rext = 0;
  long reads_padp = 0;
  long reads_padn = 0;
  long reads_vdrv = 0;
  long early_strobes = 0;     // strobes made before a step in their path had settled
  long early_holds = 0;       // samples held before the input had settled or tracked long enough
  long idle_strobes = 0;      // strobes with nothing selected or no compare phase
  long rref_with_cgm = 0;     // R_REF sampled while ztm was low (cgm's own current in R_REF)
  long ffe_on_reads = 0;      // pad reads while pre or post was not 0
};

// The trim path cycle by cycle. A step that changed less than its settling time ago is still moving from
// its old value towards its new one, with the settling time taken as five time constants.
class Plant {
 public:
  explicit Plant(const PlantParams& params);

  // Advance one CK1 cycle with the logic's outputs after the edge. A strobe in this cycle decides, and
  // cmp() gives the decision from the next cycle on.
  void cycle(const LogicOutputs& out);
  bool cmp() const { return cmp_out_; }

  const PlantCounters& counters() const { return counters_; }
  double time_s() const { return static_cast<double>(counters_.cycles) * p_.cycle_s; }

  // Settled figures, for the bench's expected answers
  double rref(int zt) const;
  double rext() const;
  double vdrv() const;
  double unit_msb() const { return p_.unit_msb_a * p_.msb_scale; }
  double unit_lsb(int lt) const;
  double drive_current(int level, int lt, int pre, int main, int post) const;
  double pad_p(int level, int lt, int pre = 0, int main = 64, int post = 0) const;
  double pad_n(int level, int lt, int pre = 0, int main = 64, int post = 0) const;
  double level_diff(int level, int lt) const { return pad_p(level, lt) - pad_n(level, lt); }
  double rlm(int lt) const;
  double mean_eye(int lt) const;
  int ideal_zt() const;
  int best_lt() const;

 private:
  // First-order step: value(t) = target + (start - target) exp(-5 (t - t_change) / settle)
  struct Node {
    double start = 0, target = 0, t_change = -1, settle = 0;
    double at(double t) const;
    bool settled(double t) const;
    void move(double t, double new_target, double settle_s);
  };

  double pad_target(bool p_side, const LogicOutputs& out) const;
  double source(int sel, double t) const;
  bool source_settled(int sel, double t) const;
  double input(double t) const;
  bool input_settled(double t) const;
  double tracked(double t) const;
  void strobe(double t, const LogicOutputs& out);

  PlantParams p_;
  PlantCounters counters_;
  LogicOutputs last_;
  bool started_ = false;
  bool cmp_out_ = false, cmp_next_ = false;
  Node rref_, vdrv_, ldac_, padp_, padn_;
  int input_sel_ = 0;
  double input_error_ = 0, input_t_ = -1;
  double stored_ = 0, track_error_ = 0, track_t_ = -1;
  bool stored_early_ = false;
};

}  // namespace model
