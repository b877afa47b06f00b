# mismatch_rlm, attempt 1: pbias's references sixteen times larger

What was changed: spice/pbias.sp. The MSB reference (Nmm, Ndm, Ncdm), the LSB reference (Nml, Ndl, Ncdl),
the trim sub-reference (Nms, Nds, Nms2, Ndt), the offset leg and the six trim DAC legs got sixteen times
their fins, each at its old current density, so every current in them is sixteen times larger and the unit
currents they set in ptap are unchanged. The first run of the mismatch bench had found the unit-current ratio
spreading past the level trim's range (doc/failures.md, "Matching" 1).

Check before the run: the unit deck of the model's extraction on the die without offsets gave the same MSB
unit (21.35 uA) and the same LSB ratio at lt 32 (0.583) and at lt 0 and 63 (0.407, 0.751) as before. On
the eight seeds the ratio at lt 32 spread -11.8 % to +11.1 % (was -34 % to +50 %).

Run: `python3 bench/mismatch/run.py --corner tt` (schematic, seeds 1-8, the driver map at two codes, which
attempt 1 ran with; the bench now takes the extraction's five).

| Seed | lt | Status | RLM | Zout (ohm) |
|---|---|---|---|---|
| 1 | 37 | 0 | 0.969 | 44.9-55.1 |
| 2 | 58 | 0 | 0.976 | 44.0-56.1 |
| 3 | 40 | 0 | 0.983 | 44.6-58.0 |
| 4 | 32 | 0 | 0.994 | 44.6-59.0 |
| 5 | 44 | 0 | 0.982 | 44.1-62.2 |
| 6 | 25 | 0 | 0.958 | 42.6-53.9 |
| 7 | 35 | 0 | 0.987 | 48.2-63.1 |
| 8 | 32 | 0 | 0.994 | 47.5-59.1 |

Figure: worst RLM 0.958 (seed 6), which meets the row (0.95). Every seed trims without a failure bit. The
cost is about 1 mA more from vdd (0.7 mW, 0.022 pJ/bit).
