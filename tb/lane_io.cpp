// lane_io: lane stimulus and checker
#include "Vlane_path.h"
#include "verilated.h"

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Fail : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The Verilated path with its two aligned clocks: CK2 at twice CK1, rising edges coinciding.
class Path {
 public:
  Path() : ctx_(new VerilatedContext), m_(new Vlane_path(ctx_.get())) {
    m_->clk1_i = 0; m_->clk2_i = 0; m_->rst_i = 1; m_->sel31_i = 0; m_->gray_i = 1;
    m_->rx_vld_i = 0; m_->rx_word_i = 0;
    m_->eval();
  }
  ~Path() { m_->final(); }
  Vlane_path& io() { return *m_; }
  // One CK2 cycle: rising edge (CK1 rises with it on even cycles, falls on odd ones), then falling edge.
  // Returns true if CK1 rose at this cycle's start.
  bool ck2_cycle() {
    const bool ck1_rise = (n2_ % 2) == 0;
    m_->clk2_i = 1;
    m_->clk1_i = ck1_rise ? 1 : 0;
    m_->eval();
    m_->clk2_i = 0;
    m_->eval();
    ++n2_;
    return ck1_rise;
  }
  // One CK1 cycle (two CK2 cycles), starting at a CK1 rising edge.
  void ck1_cycle() { ck2_cycle(); ck2_cycle(); }
  void reset(bool sel31, bool gray, int ck1_cycles = 4) {
    m_->sel31_i = sel31; m_->gray_i = gray; m_->rst_i = 1;
    for (int i = 0; i < ck1_cycles; ++i) ck1_cycle();
    m_->rst_i = 0;
  }

 private:
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vlane_path> m_;
  uint64_t n2_ = 0;
};

struct Opts {
  long cycles = -1;
  int prbs = 7;
  int gray = 1;
  std::string stim, levels;
};

long parse_int(const std::string& flag, const std::string& v) {
  char* end = nullptr;
  long x = std::strtol(v.c_str(), &end, 10);
  if (v.empty() || *end != '\0') throw Fail("lane_io: " + flag + " wants an integer, got '" + v + "'");
  return x;
}

Opts parse(int argc, char** argv, int first) {
  Opts o;
  for (int i = first; i < argc; ++i) {
    std::string a = argv[i];
    if (i + 1 >= argc) throw Fail("lane_io: " + a + " wants a value");
    std::string v = argv[++i];
    if (a == "--cycles") o.cycles = parse_int(a, v);
    else if (a == "--prbs") o.prbs = static_cast<int>(parse_int(a, v));
    else if (a == "--gray") o.gray = static_cast<int>(parse_int(a, v));
    else if (a == "--stim") o.stim = v;
    else if (a == "--levels") o.levels = v;
    else throw Fail("lane_io: unknown option " + a);
  }
  if (o.prbs != 7 && o.prbs != 31) throw Fail("lane_io: --prbs must be 7 or 31");
  if (o.gray != 0 && o.gray != 1) throw Fail("lane_io: --gray must be 1 or 0");
  return o;
}

int cmd_gen(const Opts& o) {
  if (o.cycles <= 0) throw Fail("lane_io gen: --cycles N (N > 0) is required");
  if (o.stim.empty() || o.levels.empty()) throw Fail("lane_io gen: --stim FILE and --levels FILE are required");
  std::ofstream st(o.stim), lv(o.levels);
  if (!st) throw Fail("lane_io gen: cannot write " + o.stim);
  if (!lv) throw Fail("lane_io gen: cannot write " + o.levels);

  Path p;
  p.reset(o.prbs == 31, o.gray == 1);
  // Pipeline fill: CK2 cycles after reset before the first word's symbols 0..7 are on q.
  long fill = 0;
  for (;;) {
    p.ck2_cycle();
    if (p.io().sym0_o) break;
    if (++fill > 16) throw Fail("lane_io gen: ser32 never loaded a word (sym0 stays low)");
  }
  const char* head =
      "# brafi lane stimulus from rtl/lane_path.sv (prbs, gray, ser32), written by lane_io gen\n";
  st << head << "# PRBS" << o.prbs << ", Gray " << (o.gray ? "on" : "off") << ", " << o.cycles
     << " CK2 cycles from the first data cycle; CK2 cycles of pipeline fill after reset left out: " << fill << "\n"
     << "# one line a CK2 cycle: q[0] first, m0..m7 then l0..l7\n";
  lv << head << "# PRBS" << o.prbs << ", Gray " << (o.gray ? "on" : "off")
     << ", one level L (2m + l) a line in send order\n";
  for (long c = 0; c < o.cycles; ++c) {
    if (c > 0) p.ck2_cycle();
    const uint32_t q = p.io().q_o;
    std::string line(16, '0');
    for (int k = 0; k < 16; ++k) line[k] = ((q >> k) & 1) ? '1' : '0';
    st << line << '\n';
    for (int j = 0; j < 8; ++j) lv << (2 * ((q >> j) & 1) + ((q >> (8 + j)) & 1)) << '\n';
  }
  st.close(); lv.close();
  if (!st || !lv) throw Fail("lane_io gen: write error on " + o.stim + " or " + o.levels);
  std::printf("lane_io gen: %ld CK2 cycles, %ld symbols, PRBS%d, Gray %s\n", o.cycles, 8 * o.cycles,
              o.prbs, o.gray ? "on" : "off");
  return 0;
}

// Reads decided levels, one 0..3 a line; '#' lines are comments. Anything else names file and line.
std::vector<int> read_levels(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Fail("lane_io check: cannot open levels file " + path);
  std::vector<int> lv;
  std::string line;
  long n = 0;
  while (std::getline(in, line)) {
    ++n;
    size_t a = line.find_first_not_of(" \t\r");
    size_t b = line.find_last_not_of(" \t\r");
    std::string t = (a == std::string::npos) ? std::string() : line.substr(a, b - a + 1);
    if (!t.empty() && t[0] == '#') continue;
    if (t.size() != 1 || t[0] < '0' || t[0] > '3')
      throw Fail(path + ":" + std::to_string(n) + ": not a level 0..3: '" + line + "'");
    lv.push_back(t[0] - '0');
  }
  if (in.bad()) throw Fail(path + ": read error");
  if (lv.empty()) throw Fail(path + ": no levels in the file");
  return lv;
}

int cmd_check(const Opts& o) {
  if (o.levels.empty()) throw Fail("lane_io check: --levels FILE is required");
  if (o.cycles >= 0 || !o.stim.empty()) throw Fail("lane_io check: --cycles and --stim belong to gen");
  const std::vector<int> lv = read_levels(o.levels);
  // Decode, bit 2n = MSB and 2n+1 = LSB of symbol n, in arrival order.
  std::vector<uint8_t> bits;
  bits.reserve(2 * lv.size());
  for (int L : lv) {
    const int msb = L >> 1;
    const int lsb = o.gray ? (msb ^ (L & 1)) : (L & 1);
    bits.push_back(static_cast<uint8_t>(msb));
    bits.push_back(static_cast<uint8_t>(lsb));
  }
  const size_t words = bits.size() / 32;
  if (bits.size() % 32)
    std::fprintf(stderr, "lane_io check: %zu trailing bits (less than a word) not fed to the checker\n",
                 bits.size() % 32);

  Path p;
  p.reset(o.prbs == 31, o.gray == 1);
  long lock_bit = -1, losses = 0;
  bool was_locked = false;
  for (size_t w = 0; w < words; ++w) {
    uint32_t x = 0;
    for (int i = 0; i < 32; ++i) x |= static_cast<uint32_t>(bits[32 * w + i]) << i;
    p.io().rx_word_i = x;
    p.io().rx_vld_i = 1;
    p.ck1_cycle();
    const bool locked = p.io().lock_o;
    if (locked && lock_bit < 0) lock_bit = static_cast<long>(32 * (w + 1));
    if (was_locked && !locked) ++losses;
    was_locked = locked;
  }
  // let the count of the last words reach the counters, five CK1 cycles behind the words
  p.io().rx_vld_i = 0;
  for (int i = 0; i < 6; ++i) p.ck1_cycle();
  const unsigned long errs = p.io().err_cnt_o, cmp = p.io().bit_cnt_o;
  if (losses)
    std::fprintf(stderr, "lane_io check: the checker lost lock %ld time(s); bits received while it "
                 "hunted again are not compared\n", losses);
  if (lock_bit < 0) {
    std::fprintf(stderr, "lane_io check: the checker never locked on %s (%zu levels, PRBS%d, Gray %s); "
                 "every received bit counts as an error\n", o.levels.c_str(), lv.size(), o.prbs,
                 o.gray ? "on" : "off");
    std::printf("bit_errors = %zu\nbits_compared = 0\nlock_bit = -1\n", bits.size());
    return 0;
  }
  // print no other 'name = number' line on stdout, because the lane bench passes stdout to signoff
  std::printf("bit_errors = %lu\nbits_compared = %lu\nlock_bit = %ld\n", errs, cmp, lock_bit);
  return 0;
}

// ---- selftest: known answers ----
int g_fail = 0, g_pass = 0;
void expect(bool ok, const std::string& what) {
  if (ok) { ++g_pass; std::printf("PASS %s\n", what.c_str()); }
  else    { ++g_fail; std::printf("FAIL %s\n", what.c_str()); }
}

// Serial reference: s[n] = s[n-a] ^ s[n-b], history given oldest first.
std::vector<uint8_t> serial_prbs(int a, int b, std::vector<uint8_t> s, size_t n) {
  const size_t h = s.size();
  while (s.size() < h + n) s.push_back(s[s.size() - a] ^ s[s.size() - b]);
  return std::vector<uint8_t>(s.begin() + h, s.end());
}

int cmd_selftest() {
  // PRBS7 from the all-ones state (x^7 + x^6 + 1): the first 32 bits, first bit leftmost, typed in.
  const std::string prbs7_first = "00000010000011000010100011110010";
  // PRBS31 from the all-ones state (x^31 + x^28 + 1): 28 zeros, then the ones three bits on.
  const std::string prbs31_first = "00000000000000000000000000001110";
  for (int sel31 = 0; sel31 <= 1; ++sel31) {
    Path p;
    p.io().sel31_i = sel31; p.io().gray_i = 1; p.io().rst_i = 1;
    p.ck1_cycle();
    // During reset word_o holds the first word after the all-ones seed.
    const uint32_t w0 = p.io().word_o;
    if (!sel31) {
      std::string got;
      for (int i = 0; i < 32; ++i) got += ((w0 >> i) & 1) ? '1' : '0';
      expect(got == prbs7_first, "prbs7 first word after reset is " + prbs7_first + " (bit 0 first), got " + got);
    } else {
      std::string got;
      for (int i = 0; i < 32; ++i) got += ((w0 >> i) & 1) ? '1' : '0';
      expect(got == prbs31_first, "prbs31 first word after reset is " + prbs31_first + " (bit 0 first), got " + got);
    }
    p.io().rst_i = 0;
    // Collect words: bit 0 first into a serial stream.
    const int nw = sel31 ? 4096 : 64;
    std::vector<uint8_t> s;
    std::vector<uint32_t> words, lines;
    for (int w = 0; w < nw; ++w) {
      const uint32_t x = p.io().word_o;
      words.push_back(x);
      lines.push_back(p.io().lines_o);
      for (int i = 0; i < 32; ++i) s.push_back((x >> i) & 1);
      p.ck1_cycle();
    }
    const int a = sel31 ? 31 : 7, b = sel31 ? 28 : 6;
    const std::vector<uint8_t> hist(s.begin(), s.begin() + a);
    const std::vector<uint8_t> ref = serial_prbs(a, b, hist, s.size() - a);
    expect(std::equal(ref.begin(), ref.end(), s.begin() + a),
           std::string(sel31 ? "prbs31" : "prbs7") + " stream (bit 0 of each word first) follows s[n] = s[n-" +
               std::to_string(a) + "] ^ s[n-" + std::to_string(b) + "]");
    if (!sel31) {
      int period = 0;
      for (int t = 1; t <= 200 && !period; ++t) {
        bool same = true;
        for (size_t i = 0; i + t < s.size() && same; ++i) same = s[i] == s[i + t];
        if (same) period = t;
      }
      expect(period == 127, "prbs7 period is 127, got " + std::to_string(period));
      int ones = 0;
      for (int i = 0; i < 127; ++i) ones += s[i];
      expect(ones == 64, "prbs7 has 64 ones a period, got " + std::to_string(ones));
    } else {
      int run = 0, maxrun = 0;
      for (uint8_t v : s) { run = v ? run + 1 : 0; if (run > maxrun) maxrun = run; }
      expect(maxrun <= 31, "prbs31: no run of ones beyond 31, longest " + std::to_string(maxrun));
    }
    // Gray, from a typed table: bits (msb, lsb) 00 -> L 0, 01 -> 1, 11 -> 2, 10 -> 3.
    const int gray_L[4] = {0, 1, 3, 2};  // index msb*2 + lsb
    bool ok = true;
    for (size_t w = 0; w < words.size(); ++w)
      for (int n = 0; n < 16; ++n) {
        const int msb = (words[w] >> (2 * n)) & 1, lsb = (words[w] >> (2 * n + 1)) & 1;
        const int L = 2 * ((lines[w] >> (2 * n)) & 1) + ((lines[w] >> (2 * n + 1)) & 1);
        ok = ok && L == gray_L[2 * msb + lsb];
      }
    expect(ok, std::string(sel31 ? "prbs31" : "prbs7") + ": gray maps bits 00 01 11 10 to levels 0 1 2 3");
  }
  // Gray off, and ser32's order and latency: the word launched at CK1 edge k (CK2 edge 2k) is read on q after
  // CK2 cycle 2k+3 (symbols 0..7) and 2k+4 (8..15); q[j] = m, q[8 + j] = l of symbol j of the cycle. q is
  // launched on the falling edge, so the value read after cycle e is the one that rt2 takes in cycle e+1.
  for (int gray = 0; gray <= 1; ++gray) {
    Path p;
    p.reset(false, gray == 1);           // ends just before a CK1 edge: the next CK2 edge is even
    std::vector<uint32_t> lines;         // lines launched at CK1 edge k, k counted from here
    bool order_ok = true, sym0_ok = true, plain_ok = true;
    int checked = 0;
    for (int e = 0; e < 2 * 40; ++e) {
      const bool ck1 = p.ck2_cycle();
      if (ck1 != (e % 2 == 0)) throw Fail("selftest: CK1 edges out of step with CK2");
      if (ck1) {
        lines.push_back(p.io().lines_o);
        if (!gray && p.io().lines_o != p.io().word_o) plain_ok = false;
      }
      const uint32_t q = p.io().q_o;
      const bool first_half = (e % 2 == 1);
      if (e < 3) continue;               // no word through ser32's pipeline since reset yet
      if (static_cast<bool>(p.io().sym0_o) != first_half) sym0_ok = false;
      const uint32_t w = lines[(e - 3) / 2];
      for (int j = 0; j < 8; ++j) {
        const int n = first_half ? j : 8 + j;
        if (((q >> j) & 1) != ((w >> (2 * n)) & 1) || ((q >> (8 + j)) & 1) != ((w >> (2 * n + 1)) & 1))
          order_ok = false;
      }
      ++checked;
    }
    const std::string g = std::string(" (Gray ") + (gray ? "on" : "off") + ")";
    expect(sym0_ok, "ser32" + g + ": sym0 high exactly on the CK2 cycles of symbols 0..7");
    expect(order_ok && checked == 77, "ser32" + g + ": word of CK1 edge k on q after CK2 cycle 2k+3 (symbols "
           "0..7) and 2k+4 (8..15), m on q[j], l on q[8+j], " + std::to_string(checked) + " cycles");
    if (!gray) expect(plain_ok, "gray off: lines are the bits");
  }
  std::printf("selftest: %d passed, %d failed\n", g_pass, g_fail);
  return g_fail ? 1 : 0;
}

void usage() {
  std::fprintf(stderr,
               "usage: lane_io gen --cycles N [--prbs 7|31] [--gray 1|0] --stim FILE --levels FILE\n"
               "       lane_io check --levels FILE [--prbs 7|31] [--gray 1|0]\n"
               "       lane_io selftest\n");
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(1, argv);
  if (argc < 2) { usage(); return 2; }
  const std::string cmd = argv[1];
  try {
    if (cmd == "gen") return cmd_gen(parse(argc, argv, 2));
    if (cmd == "check") return cmd_check(parse(argc, argv, 2));
    if (cmd == "selftest") return cmd_selftest();
    usage();
    return 2;
  } catch (const Fail& e) {
    std::fprintf(stderr, "%s\n", e.what());
    return 1;
  }
}
