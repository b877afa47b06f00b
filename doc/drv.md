# The driver: afb, ptap, pbias and tx_drv

The current-driven active-feedback (AFB) driver with current-summing FFE of "A Study on Low-Power, High-Speed
PAM-4 Transmitter with Current-Driven Feedback Driver" (ch. 3.3.2, 4.3.1), carried to ASAP7 LVT at 0.7 V.
Ports and budgets: architecture.md ("Blocks", "Driver, impedance and levels"); the level: doc/levels.md.
All figures here are schematic (transistor) figures from the block benches in bench/drv/, one corner each,
with VDRV and the TG gates from a bench supply standing for tx_cal (below). Design failures and what changed
because of them: doc/failures.md ("Driver").

## What is where

| Cell | Does | Sizes (fins, l = 20 nm) |
|---|---|---|
| afb | inverter Nmn/Nmp from `in` to `out`, source degeneration, TG feedback `in`–`out` | Nmn 480, Nmp 600, Rs 8 Ω x rfac each; TG Nfn 48 (gate vgn), Nfp 80 (gate vgp) |
| ptap | up to 64 cascoded PMOS unit sources steered to op/on, DFC, the slice's half-current sinks | unit: source 4, cascode 4, switches 2 + 2, DFC 1 + 1; sink 2-stack 6 + 6 a half-unit |
| pbias | IREF diode, MSB/LSB references (2:1, level trim), cascode gate, sink references, icgm | IREF diode 64; MSB mirror 31, LSB base 10, trim 2..64 fins of a 1/32 sub-reference |
| tx_drv | 6 ptap + pbias + 2 afb (level, no devices of its own) | pre `ng=3 sk=0`, post `ng=5 sk=0`, main `ng=7 sk=1` |

ptap ports: `vdd vss d db c0 c1 c2 c3 c4 c5 c6 se bp vcp bn op on`, parameters `ng` (code groups present) and
`sk` (sinks present). pbias ports: `vdd vss iref lt0 lt1 lt2 lt3 lt4 lt5 bpm bnm bpl bnl vcp icgm`.

- Unit currents (tt, nominal trim): MSB 16.1 µA, LSB 8.07 µA; a slice's 64 units. Outer level: 96 LSB units
  = 0.77 mA into one afb and out of the other.
- Level trim: LSB reference 15.63 µA + lt × 0.195 µA; **lt_zero = 44** (0 %), code 0 = −35.5 %, code 63 =
  +15.3 %, 0.81 % a code (DR-5). MSB is 2 × the LSB at code 44.
- icgm: 100 µA (16-fin PMOS, 4 × a 25 µA diode) sourced into tx_cal's `icgm`.
- d/db input capacitance of ptap: about 0.4 fF a pin (2 + 3-fin inverter and its 0.15 fF wire), for the
  mux4q loads. The cell re-squares the edge with two local inverters, so a 22 ps 20-80 % edge at d/db is
  enough; the tap current edge follows those inverters, identical in all six taps.
- Signs: main steers d-high units into drvn (padn falls): with FFE off, level 3 gives the most positive
  v(padp) − v(padn) (checked, case 3 of bench/drv/levels.sp). pre and post steer into drvp (opposite sign).

## Operating points (bench/drv/vdrv.sp, zero input current, one afb into 50 Ω)

| Corner | VDRV for Zout = 50 Ω | R_F0 (TG) | C of afb at `in` | R_F0 x C | C of afb at `out` |
|---|---|---|---|---|---|
| tt | 0.508 V | 423 Ω | 40 fF | 17.0 ps | 14.3 fF |
| ss_hot | 0.506 V | 395 Ω | 39 fF | 15.6 ps | 13.6 fF |
| ss_cold | 0.561 V | 445 Ω | 38 fF | 16.9 ps | 13.4 fF |
| ff_cold | 0.508 V | 453 Ω | 41 fF | 18.5 ps | 15.1 fF |

The pad node carries the afb's 14-15 fF plus 5 fF of route: ≤ 30 fF beyond the pad (DR-4) holds. R_F x C at
`in` is 16-19 ps against DR-4's 10 ps (failure 5): the ptap outputs add about 15 fF more at drvin.

## Block figures (bench/drv/run.py; `make test-drv` at tt, `make sweep-drv` for the others)

| Figure | tt | ss_hot | ss_cold | ff_cold | Row or DR |
|---|---|---|---|---|---|
| Outer swing into 100 Ω, FFE off (Vppd) | 0.384 | **0.330** | **0.383** | 0.398 | ≥ 0.40 at slow corners |
| RLM, untrimmed (lt = 44) | 0.974 | 0.841 | 0.992 | 0.958 | ≥ 0.95 after trim |
| Zout per side, min–max over 4 levels (Ω) | 45.2–58.2 | 57.8–67.1 | 39.1–56.6 | 32.9–63.5 | 50 ± 12 % after trim |
| Return loss, worst level, to 8 GHz (dB) | 9.8 | 8.7 | 9.4 | 12.8 | ≥ 8 at slow corners |
| FFE peak (pre 4, post 16) over FFE-off outer (mV) | 0.006 | 0.12 | 0.0004 | 0.0005 | DR-8: equal by construction (≤ 0.12 mV) |
| DR-7: worst source / sink / afb input current (%) | 3.7 / 8.1 / 9.1 | 11.0 / 13.1 / 24.5 | 6.4 / 4.7 / 13.0 | 1.0 / 5.6 / 6.8 | ≤ 2 (missed) |
| Driver power from VDRV, mean of 4 levels (mW at vdd) | 1.33 | 1.25 | 1.22 | 1.41 | 3.5 (both sides) |
| Pre-driver + pbias static power (mW) | 1.30 | 1.12 | 1.11 | 1.45 | 1.5 + 0.3 |

Zout is the static small-signal impedance of each side at each FFE-off level (10 µA into one pad, then the
other; the far end's 100 Ω taken out of the measured 2x2 matrix). The pre-driver figure is static (tap
currents, pbias); in the transient below, with the two main taps' lines toggling, vdd's mean current rose
from 1.84 to 1.96 mA (the data buffers, 0.08 mW): with all six taps' lines toggling, about 0.25 mW more,
so ptap ≈ 1.35 mW (1.1 static) and pbias ≈ 0.2 mW at tt, against 1.5 and 0.3 mW. VDRV's mean current in that run was
1.88 mA (1.32 mW at vdd).

A transient sanity check (tt, FFE off, MSB and LSB main lines toggling at 16 GBd from bench PWL sources
with 20 ps edges behind 100 Ω, 32 symbols, 200 fF pads and the far end at the pads, no channel; run by
hand, not a committed bench): near-end smallest sub-eye 97.6 mV at the best phase, level means −188, −67,
+58, +188 mV, about 1 UI from the d/db edge to the pad; bias-line ripple 0.16 mV (bpm) and 0.05 mV (bnm).
DFC check, same setup with main held at level 3 and the pre and post lines toggling at code 0: 10.7 mV p-p
on vod (189 mV); with the DFC at full size 23.4 mV, with its data polarity swapped 43.9 mV (half size is the
best of the three, as the dissertation's Fig. 4.5 found).

![Zout per side and levels](drv_levels.png)

What the table says:
- Met: DR-8 by construction (pre + main + post = 64; the peak equals the outer level to < 0.2 mV), return
  loss at both slow corners (thin at ss_hot, 0.7 dB), the driver's power, the pad-node capacitance.
- Missed, open: the swing at the slow corners (ss_hot 0.33 Vppd), Zout flatness over levels at the cold
  corners (one polarity low at the outer level, the other high at the inner level), DR-7's 2 % (sinks at
  drvin's lowest, 0.10-0.15 V, and cascodes at drvin's highest at 105 °C), DR-4's 10 ps, and DR-6's 0.52 V
  floor at ss_hot (0.506 V).

Zout "after trim": cgm's replica trims the afb at zero input current; the levels sit where the table puts
them relative to that (failure 7), so a trimmed afb reads 58-67 Ω at ss_hot's levels and 33-63 Ω at ff_cold's.
At ss_hot, with VDRV set for 63 Ω at zero current (the top of the R_REF range), the inner-level return loss is
6.2 dB; for 41 Ω it is 11.5 dB. Neither degeneration (8, 12, 16 Ω), TG size, vgn offset nor tap current
brought all four corners inside ±12 % (failure 7). What would: a driver whose impedance is mostly a resistor
(an on-chip termination in parallel with a higher-impedance afb, the replica copying both), or a driver supply
high enough to put the inverter in strong inversion; both change architecture.md's plan and are not done here.

## The TG gate bias (for cgm): what the afb expects

The afb was sized with vgn = VDRV and vgp = vss, as the original fixed them. vgn (and vgp) are strong knobs:
raising vgn strengthens the NMOS TG, lowers R_F, the swing and the K factor's lift of Zout, and moves the Zout
tilt between positive and negative levels. At ss_cold (bench/drv/levels.sp, vgp = 0, FFE off):

| vgn at ss_cold | swing (Vppd) | RLM | Zout min–max (Ω) |
|---|---|---|---|
| 0.50 V | 0.467 | 0.888 | 29.6–116 |
| 0.53 V | 0.429 | 0.922 | 35.6–77.3 |
| 0.561 V (= VDRV) | 0.383 | 0.992 | 39.1–56.6 |
| 0.59 V | 0.338 | 0.873 | 42.6–60.6 |
| 0.62 V | 0.291 | 0.765 | 45.6–58.4 |

At tt and ss_hot, vgn as an offset from VDRV (same bench):

| vgn − VDRV | tt: swing, RLM, Zout (Ω), RL (dB) | ss_hot: swing, RLM, Zout (Ω), RL (dB) |
|---|---|---|
| −0.05 V | 0.446, 0.866, 37.9–88.6, 9.2 | 0.372, 0.927, 45.6–78.7, 8.2 |
| 0 | 0.384, 0.974, 45.2–58.2, 9.8 | 0.330, 0.841, 57.8–67.1, 8.7 |
| +0.05 V | 0.308, 0.816, 41.8–60.8, 12.2 | 0.281, 0.728, 55.5–63.2, 10.2 |
| +0.10 V | 0.234, 0.711, 40.9–56.0, 14.1 | |

The condition that balances the two polarities (equal Zout of the side whose input current is positive and of
the side whose input current is negative, at the outer level) is g'mp = g'mn of the TG at the operating point
(in = out = VDRV/2): vgn ≈ VDRV at tt, about VDRV + 0.06 V at ss_cold. That is DR-2's drift, and what cgm's
TG replica loop should hold; the swing then falls at ss_cold (table), which the unit current has to cover.
A TG replica in cgm must copy the afb's TG ratio: Nfn 48 fins (gate vgn) to Nfp 80 fins (gate vgp), i.e.
12 : 20 at afb/4. With vgp = vss, equal conductance of the two at in = out = VDRV/2 lands near vgn ≈ VDRV + 10
mV at tt (doc/tables/gmid_lvt.csv: nmos_lvt 1.37x pmos_lvt a fin at |vgs| 0.255 V, against 80/48 = 1.67),
which is where the tt tilt balances in the table above.

tx_lane's bench stand-in ties vgn to vdd and vgp to vss: with this afb that gives a strong TG, a third of the
swing at tt (0.145 Vppd) and RLM 0.69; the afb expects vgn near VDRV.

## What changed from the 28 nm original, and why

- Supply and inversion level: 0.7 V with 0.29-0.33 V thresholds puts the inverter at |vgs| ≈ VDRV/2 ≈ Vth, in
  weak inversion, where the class-AB pair's gm grows with the load current. Added source degeneration (8 Ω)
  and kept the TG weak (gates at VDRV/vss as the original) so its K < 1 lifts Zout where gm grows. The
  original's inverter ran in strong inversion from a separate driver supply.
- No high pre-driver supply: the original's pre-driver sat on a higher supply (HVDD in its Fig. 4.6); here
  drvin moves ±0.13 V around 0.25 V inside a 0.665 V supply. Hence PMOS unit sources with a cascode
  (vcp), current steering between the two sides, and one constant half-current sink a side (DR-7's fix),
  placed in the main taps only because pre + main + post = 64 holds the slice's total constant.
- FFE code space (DR-8): 64 units a slice shared by the three taps, so the peak never exceeds the FFE-off
  outer level; the original added pre and post to a fixed main.
- Level trim (DR-5): −35 % to +15 % of the LSB unit in 6 bits with a stated 0 % code, where the original
  trimmed the LSB in a narrower range.
- One ptap cell for six taps, with parameters that leave out what a tap never uses, to hold drvin's
  capacitance (return loss).

## Benches

| Deck | Does | Prints |
|---|---|---|
| bench/drv/vdrv.sp | one afb into 50 Ω: bisects VDRV for Zout = 50 Ω (the bench supply for the others), the TG's R_F and the afb's capacitances | vdrv_b zout_at_vdrv rf0_ohm cin_afb_f cout_afb_f rf_c_afb_s; writes vdrv.spice |
| bench/drv/levels.sp | tx_drv with pads and far end: FFE-off levels and FFE peaks, Zout per side per level, supply currents | swing_vppd rlm zout_min_ohm zout_max_ohm ffe_* dr8_excess_mv p_drv_vdd_mw p_pre_vdd_mw failed_points |
| bench/drv/taps.sp | DR-7: pbias + 6 ptap + 2 afb, each case free and with drvin held at its common mode | dr7_src_worst_pct dr7_sink_worst_pct dr7_in_worst_pct dr7_worst_pct dr7_fail |
| bench/drv/rl.sp | differential impedance at the pads, 10 MHz-8 GHz, at each level (far end on 1 mH) | rl_L0..rl_L3 sweeps for meas's `rl` |

`bench/drv/run.py CORNER DIR` runs them; `make test-drv` (tt, about 1 min) fails while DR-7's 2 % is missed:
that failure is a listed miss, not a broken bench. `make tables-gmid` regenerates doc/tables/gmid_lvt.csv
(bench/tables/gmid.py: nmos_lvt and pmos_lvt, nfin = 1, |vgs| 0 to vdd in 5 mV, |vds| 0.1/0.2/0.3/0.45 V,
four corners; id, gm, gds, gm/ID, cgg, fT per fin, from the OSDI model's own outputs).
