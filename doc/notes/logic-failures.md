# Logic data path: failures

- **Icarus reported unknown outputs after reset that were known.** Seen: tb/lane_path_tb.sv flagged an
  unknown output after reset in three of four cases while every value it printed was 0 or 1. Cause: Icarus
  13.0 returns 1 for `$isunknown` of a concatenation of known variables (`$isunknown({a, b})` with a = 3,
  b = 0 gives 1; a single operand gives 0). Fix: test the XOR reduction against x, `(^{...}) !== 1'bx`;
  checked by a copy of ser32 without the reset of its output flops, which the bench then flags.
