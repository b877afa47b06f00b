# The logic's data path: prbs, gray, ser32, chk, and lane_io

The send side of the logic (rtl/prbs.sv → rtl/gray.sv → rtl/ser32.sv) and its checker (rtl/chk.sv), wired
in rtl/lane_path.sv for the lane's stimulus and checker program tb/lane_io.cpp. Bit order, Gray coding and
the 16 CK2 lines are those of "Levels, ports and the signals between them"; the clocks those of "Brafi
architecture", section "Clocks, bit order and timing". The RTL passes Verilator 5.046 `-Wall`, Icarus
`-g2012` and Yosys `read_slang` with `synth` (no latch).

## Blocks
- **prbs** (CK1): PRBS7 `s[n] = s[n-7] ^ s[n-6]` (x^7 + x^6 + 1) and PRBS31 `s[n] = s[n-31] ^ s[n-28]`
  (x^31 + x^28 + 1), 32 bits a cycle, word bit 0 oldest (DR-9). Both sequences run side by side so the
  select can change at any time. No output inversion. Reset: the first word after an all-ones state
  (PRBS7: bits 00000010000011000010100011110010, first bit leftmost).
- **gray** (combinational): per symbol n, bits 2n (MSB) and 2n+1 (LSB) → lines m = b_msb,
  l = b_msb ^ b_lsb (on) or l = b_lsb (off). Levels L = 2m + l: bits 00 01 11 10 → 0 1 2 3.
- **ser32** (CK1 → CK2, 32:16): q[j] = m, q[8+j] = l of symbol j; symbols 0..7, then 8..15. The crossing is
  a synchronous 2:1 relation, not a synchroniser: a CK1 toggle copied at every CK2 edge marks the CK2 edge
  halfway through the CK1 cycle, which loads the word (500 ps after it was launched, and 500 ps before it
  changes); the second half goes out at the next CK2 edge. Latency: a word launched at CK1 edge k leaves from
  CK2 edges 2k+1 and 2k+2. `sym0_o` marks the cycles of symbols 0..7. The 16 outputs are registered on CK2
  and reset to 0.
- **chk** (CK1): hunts with the self-synchronising test (each received bit against the XOR of the two
  received bits that the recurrence names, over this word and the one before; the recurrence holds at every
  bit position, so any latency and any bit offset lock). LOCK_WORDS = 1 error-free, non-zero word locks it
  (32 bits tested; a dead line, all zero, never locks). The first word after reset has no word before it:
  for PRBS7 its bits 7..31 (25) are tested alone, for PRBS31 it cannot lock. Locked, the hunted word seeds
  a local sequence that runs on by itself, so one wrong bit counts once. LOSS_WORDS = 4 words in a row with
  more than LOSS_ERRS = 8 wrong bits drop the lock (slip or wrong sequence). Counters (32 bits, saturating)
  count from the first word after lock.

## lane_io
Built by `make logic` as build/logic/lane_io.
- `lane_io gen --cycles N [--prbs 7|31] [--gray 1|0] --stim FILE --levels FILE`: resets the path, then
  writes N CK2 cycles from the first cycle that carries data (the one pipeline-fill cycle after reset is
  left out, and the stim file's header says how many were). Stim: one line a CK2 cycle, 16 characters,
  q[0] first (m0..m7, l0..l7). Levels: one L = 2m + l a line, symbol j of cycle c on line 8c + j (comment
  lines, '#', not counted). Default PRBS7, Gray on.
- `lane_io check --levels FILE [--prbs 7|31] [--gray 1|0]`: decodes (Gray: b_msb = L >> 1,
  b_lsb = (L >> 1) ^ (L & 1)), packs 32 bits a word (bit 0 oldest; a trailing part-word is not fed, and
  stderr says so) and runs chk one word a CK1 cycle. Stdout is exactly `bit_errors = N`,
  `bits_compared = N`, `lock_bit = N` (the index of the first compared bit, counted from the first bit of
  the file). Never locked: stderr says so, `bits_compared = 0`, `bit_errors` = every bit received,
  `lock_bit = -1`, exit 0. A level that is not 0..3 (blank lines included), an empty file or one of comments
  only, or a missing file: exit 1, naming file and line.
- `lane_io selftest`: the known answers of prbs, gray and ser32.

Warm-up for the lane (DR-13): with d symbols of junk before the data, lock comes on the first word whose
preceding a bits (a = 7 for PRBS7, 31 for PRBS31) are data, so `lock_bit` ≤ 32·(⌈(2d + a)/32⌉ + 1), and
with d = 0 PRBS7 locks on the first word: `lock_bit` = 32. In the round-trip test, d = 0..15: PRBS7 32, 64
or 96; PRBS31 64 or 96. Bits are compared in whole words, so 254 compared bits are 256: with PRBS7 the
decisions must hold at least (lock_bit + 256)/2 symbols, 144 at d = 0 and at most d + 163 in general.

## Tests (`make test-logic`, about 15 s with the rebuild of the planted-bug copy)
tb/test_logic.sh, ending `N passed, M failed`:
- selftest: the PRBS7 and PRBS31 first words typed in, the serial recurrence over 64 (PRBS7) and 4096
  (PRBS31) words, PRBS7 period 127 with 64 ones, the Gray table, Gray off passing the bits, ser32's order and
  latency cycle by cycle (CK2 edges 2k+1 and 2k+2 for the word of CK1 edge k) and sym0;
- round trip gen → check at latencies 0..15 symbols of junk, PRBS7 and PRBS31, Gray on and off (64 cases):
  0 errors, lock_bit within the bound above (32 at d = 0 for PRBS7), bits_compared = bits fed − lock_bit;
- planted symbol errors after lock, counted exactly (Gray on: L^2 costs 2 bits, L^1 and L^3 one; Gray off:
  L^3 costs 2, L^1 and L^2 one): 3 × L^2 → 6, 3 × L^1 → 3, L^1 L^2 L^3 → 4 (on) and 4 (off), 3 × L^3 off
  → 6, PRBS31 3 × L^2 → 6, three neighbouring L^2 → 6; one in the first word → 0 errors and lock one
  word later (32 bits fewer compared);
- no lock (PRBS31 checked as PRBS7, a dead line, random levels): bits_compared 0, bit_errors all bits;
- DR-9: tests/faults/bit_reversal.patch (a deliberate test bug: prbs's oldest bit at word[31]) applied to a
  copy under build/logic/dr9 and rebuilt: the make target fails unless the round trip fails (64 of 64 fail);
- garbled, empty, comment-only and missing level files, bad options: non-zero exit, file and line named;
- Verilator -Wall lint, Yosys read_slang, Icarus benches tb/chk_tb.sv (every bit offset 0..31, one planted
  bit counted once, a one-bit slip drops and regains lock, reset clears) and tb/lane_path_tb.sv (two clock
  processes with coinciding edges; no unknown output after reset; lines read back, decoded and checked by
  chk with no error).

Mutation runs (copies under build/, run once and not kept as tests): ser32's halves swapped, its m and l
lines swapped, a wrong Gray term, chk without its non-zero guard (caught by the dead-line case, which then
locked with 0 errors in 1952 bits) and chk testing all 32 bits of the first word after reset (caught by the
PRBS7 latency-0 round trips and the before-lock case) each failed test-logic; ser32 without the reset of its
output flops failed lane_path_tb's unknown-output check.
