# rlm, attempt 1: the level trim re-centred in pbias

What was changed: pbias's LSB reference went from a 10-fin base and a trim DAC on a 32-fin diode (0 % at
lt 44) to an 11-fin base, an always-on 8-fin DAC leg and a DAC on a 30-fin diode. lt 32 now carries the
current that lt 44 carried, within 1 % at the four corners, and the range is −30 % to +29 % of the LSB unit
at tt, against −39.5 % to +16.6 % before (unit currents simulated with drvin at 0.28 V). The nominal code
went to 32 in the logic, the model's defaults, the extraction, the benches and bench/codes_nominal.txt.

Run: `python3 bench/drv/run.py CORNER DIR ztrim trim` (schematic) at each corner, one at a time, and the
same command on a copy of the previous commit for the "before" column.

| Corner | Best lt, before (RLM) | Best lt, now (RLM) | RLM one code either side | Step (% of the LSB unit) |
|---|---|---|---|---|
| tt | 55 (0.9955) | 42 (0.9951) | 0.987, 0.994 | 0.94 |
| ss_hot | 61 (0.9983) | 47 (0.9962) | 0.988, 0.992 | 0.94 |
| ss_cold | 62 (0.9970) | 48 (0.9983) | 0.992, 0.990 | 0.88 |
| ff_cold | 51 (0.9981) | 39 (0.9988) | 0.992, 0.983 | 0.96 |

The codes where the LSB unit matches an MSB unit 8 % high, 8 % low and 29 % low, from the unit currents'
straight line against the code (not simulated with mismatch), are 51, 33 and 8 at tt, 57, 37 and 12 at
ss_hot, 58, 38 and 11 at ss_cold, and 48, 30 and 7 at ff_cold, so each lies inside 1-62 with at least four
codes to spare.

Figures read at the nominal code did not move beyond the code's 1 % match:

| Corner | Swing before, now (Vppd) | Zout before, now (ohm) |
|---|---|---|
| tt | 0.42202, 0.42219 | 45.45-56.78, 45.46-56.80 |
| ss_hot | 0.38388, 0.38403 | 63.94-67.04, 63.93-67.02 |
| ss_cold | 0.44307, 0.44385 | 38.31-59.83, 38.30-59.81 |
| ff_cold | 0.44284, 0.44275 | 31.80-54.79, 31.80-54.77 |

Figure: RLM 0.995-0.999 at the best code on the driver's block bench at every corner, with the best code
between 39 and 48.

Blocks bench at ss_cold (`signoff sim signoff/brafi.toml blocks --corner ss_cold`, schematic, 11.7 CPU-min):
the model trained to zt 29 and lt 50 with no failure bit, and the transistors read RLM 0.975 there, which
meets the row (0.95) and misses the stretch (0.98). On the same bench at zt 29 the transistors read 0.989,
0.999 and 0.975 at lt 47, 48 and 50 (rlm.sp rerun by hand in a copy of the run folder), so the model's
code sat two codes above the transistors' best.
