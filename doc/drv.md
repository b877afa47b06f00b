# The driver: afb, ptap, pbias and tx_drv

The driver is the current-driven active-feedback (AFB) inverter of "A Study on Low-Power, High-Speed PAM-4
Transmitter with Current-Driven Feedback Driver" (ch. 3.3.2, 4.3.1), carried to ASAP7 LVT at 0.7 V. Six
ptap cells (MSB and LSB, each with pre, main and post taps) steer PMOS unit currents into the summing nodes
drvp and drvn, and one afb a side turns that current into the pad voltage. pbias makes the unit currents
from IREF, with the level trim, and cgm (with vreg in tx_cal) sets VDRV so that the afb's impedance follows
R_REF. All figures below are schematic (transistor) figures from ngspice on the PDK's models.

## Cells and ports

| Cell | Ports, in order | Parameters |
|---|---|---|
| ptap | vdd vss d db c0 c1 c2 c3 c4 c5 c6 se bp bn bcn op on | ng (code groups present), sk (sinks present) |
| pbias | vdd vss iref lt0 lt1 lt2 lt3 lt4 lt5 bpm bnm bpl bnl bcn icgm itrim | |
| afb | vdrv vss vgn vgp in out | |
| cgm | vdd vss iref zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm | |
| tx_drv | vdd vss vdrv vgn vgp iref icgm (12 data lines) pre0-2 main0-6 post0-4 lt0-5 padp padn itrim | |

| Cell | Sizes (fins, l = 20 nm) |
|---|---|
| afb | inverter 376 n + 550 p with 9.4 ohm source resistors, feedback gate 44 n (vgn) + 72 p (vgp) |
| ptap unit | source 16, switches 3 + 3 (gate at vss when on, so each is also the unit's cascode), DFC 1 + 1; sink half-unit 8 with an 8-fin cascode |
| pbias | MSB unit 19.4 uA and LSB unit 9.9 uA at lt = 32 by fin ratio (21.8 and 12.7 uA simulated at tt), level trim −30 % to +29 % of the LSB unit in 0.94 % steps, bcn for 0.06 V across each sink |
| cgm | 1X replica 142 n + 208 p (afb/2.65), KX 13.5 x 1X, R_REF 1 kohm at code 13 |

A main tap with d high steers its units into drvn, so level 3 gives the most positive v(padp) − v(padn),
and pre and post steer the other way. Only the main taps carry sinks (se high), because pre + main + post
= 64 units keeps each slice's half-current constant. Each code group has its own pair of switch-gate
NANDs, so a disabled group holds both switches off and its source pulls its own drain to vdd at zero
current. No node of ptap is then defined by leakage alone.

## Normal operation

Trim runs in this order:
1. ztm is asserted. cgm's KX replica leaves R_REF, and pbias's itrim (100 uA) is steered by cmux into rref
   and then into REXT. The code whose R_REF is nearest REXT is kept.
2. ztm is released and the constant-Gm loop settles VDRV for that code.
3. The level trim code is chosen for the best RLM with FFE off.

You must keep itrim out of rref while ztm is low, because cgm then carries its own loop current there.
While ztm is high the replica sources are held off and VDRV falls, so the loop starts again from its
start-up circuit when ztm is released. R_REF at code 30 reads 1000.6 ohm at ff, 0.665 V, 105 °C and
1000.5 ohm at ss_cold (both rfac 0.8), so the open ztm switch leaks well under 0.1 % of itrim even hot.

The levels above tx_drv connect these pins:

| Pin | Connects to | Note |
|---|---|---|
| tx_drv itrim | tx_trim itrim (cmux) | 100 uA sourced out of pbias |
| tx_drv icgm | tx_cal icgm (cgm's iref) | 100 uA sourced out of pbias |
| tx_cal ztm (new, passed to cgm's last port) | brafi_logic ztm_o | logic level |
| tx_cal rref | tx_trim rref | top of R_REF |

cgm carries no .nodeset, so a bench that solves the loop's operating point directly gives Newton its own
starting point (bench/drv/trimbench.spice has one).

## drvin budget at the slow corners

The output moves ±0.105 V a side (0.42 Vppd) into 50 ohm, so the inverter carries 2.1 mA of load current
plus the tap current that flows through R_F. With gm = 20 mS (50 ohm) and the transresistance
(gm·R_F − 1)/(gm + 1/R_L), the tap current for 0.105 V and drvin's excursion (I_load + I_tap)/gm are:

| Term | ss_hot | ss_cold |
|---|---|---|
| VDRV (50 ohm at zero current) | 0.538 V | 0.580 V |
| drvin at rest, the inverter's trip point | 0.279 V | 0.291 V |
| R_F at zero current | 361 ohm | 407 ohm |
| tap current for 0.105 V | 0.68 mA | 0.59 mA |
| gate swing for the load current, 2.1 mA/gm | 0.105 V | 0.105 V |
| tap current over gm | 0.034 V | 0.030 V |
| drvin highest | 0.418 V | 0.426 V |
| drvin lowest | 0.140 V | 0.156 V |
| room above drvin (vdd − highest) | 0.247 V | 0.239 V |
| needed by a PMOS unit, source saturated and switch in triode | 0.20 V | 0.18 V |
| needed by a cascoded NMOS sink (6 kT/q) | 0.196 V | 0.131 V |

FFE peaks stay within these figures, because the peak current never exceeds the FFE-off outer level. On
paper the budget closes at ss_cold with 25 mV to spare at the sinks and fails at ss_hot by 56 mV there.
Even with drvin's rest point moved to the middle, ss_hot would lack 9 mV. Note that a unit's switch, gate at vss, acts as its cascode only while drvin stays below about |Vth| (0.3 V),
so above that the unit's current rests on its bare source. The block bench is worse than the paper,
because the inverter's large-signal transconductance at the outer level is 16-18 mS and taps that leave
saturation lose current: drvin spans 0.084-0.445 V at ss_hot (0.39 Vppd) and 0.125-0.443 V at ss_cold
(0.44 Vppd), bench/drv/levels.sp.

## Results

The figures come from the block bench, `python3 bench/drv/run.py CORNER DIR` (`make sweep-drv`), on the
schematic. "After trim" is tx_drv with cgm and vreg at the R_REF code that ztrim.sp finds against 1 kohm
(REXT), with FFE off. Levels, swing and Zout are read at the nominal lt = 32, and RLM at the best lt code.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| R_REF code after ztrim (ohm) | 13 (999.7) | 1 (994.5) | 30 (1000.5) | 30 (1000.0) |
| VDRV after trim (V) | 0.531 | 0.528 | 0.580 | 0.530 |
| Outer swing after trim (Vppd) | 0.422 | **0.384** | 0.444 | 0.443 |
| Zout, min-max over 4 levels and 2 sides (ohm) | 45.5-**56.8** | **63.9-67.0** | **38.3-59.8** | **31.8**-54.8 |
| RLM at the best lt code (code) | 0.995 (42) | 0.996 (47) | 0.998 (48) | 0.999 (39) |
| Return loss at the trimmed code, worse of outer and inner level (dB) | | **7.92** | 9.32 | |
| Return loss, worst of the 32 R_REF codes (dB) | | **5.61** | 9.24 | |
| DR-7 worst source / sink / afb input current (%) | 7.3 / 11.7 / 14.6 | 12.4 / 21.9 / 24.0 | 7.1 / 5.4 / 15.6 | 7.0 / 6.0 / 13.4 |
| FFE peak (pre 4, post 16) above the FFE-off outer level, DR-8 (mV) | 0.000 | 0.000 | 0.000 | 0.000 |
| R_F x C of the afb alone at drvin (ps) | 14.0 | 12.8 | 13.9 | 15.2 |
| VDRV for 50 ohm at zero current, bench supply (V) | 0.529 | 0.538 | 0.580 | 0.523 |
| Return loss at that VDRV, worst level (dB) | 9.98 | 8.72 | 9.65 | 12.7 |
| Driver power from VDRV, mean of 4 levels (mW) | 1.53 | 1.46 | 1.46 | 1.66 |
| Pre-driver and pbias static power (mW) | 1.76 | 1.63 | 1.50 | 1.96 |

The table is from `make sweep-drv` after the level trim was re-centred. The figures read at the nominal lt
moved with its LSB unit, which lt 32 matches to within one trim step (+0.3 % at tt, +0.4 % at ss_hot,
+1.0 % at ss_cold, −0.1 % at ff_cold). Against the same decks run on the former pbias, DR-7's worst
current went from 14.62, 23.93, 15.55 and 13.37 % to 14.62, 23.96, 15.59 and 13.37 % (tt, ss_hot, ss_cold,
ff_cold), the swing after trim moved by at most +0.8 mV (ss_cold) and Zout after trim by at most 0.03 ohm.
The worst return loss over the codes reads 5.61 and 9.24 dB against the 5.62 and 9.29 dB that this table
held before.

Bold figures miss their goal. Levels, Zout and RLM are static (10 uA into each pad in turn, the far end's
100 ohm taken out). The return loss of a code is the worse of the outer and inner level, from
bench/drv/rlcodes.sp and meas's `rl`. At ss_hot it is 8.07 dB at code 0 and falls below 8 dB from code 1
upward, always at the inner level.

![Zout per side and level after trim](drv_levels.png)

What the table says:
- Met on the block bench: VDRV after trim inside 0.52-0.60 V at both slow corners, the swing at ss_cold
  and tt, RLM at the best lt code at every corner with that code inside 1-62, and return loss at every
  code at ss_cold.
- Missed: the swing at ss_hot, Zout after trim at every corner (ss_hot's levels all sit near 65 ohm, and at
  the cold corners one side's outer level falls below 44 ohm), return loss at ss_hot, DR-7's 2 %, DR-4's
  10 ps.
- The pre-driver's static power is 1.76 mW at tt against 1.5 mW for the taps and 0.3 mW for pbias.

## Level trim

pbias adds the level trim to the LSB reference only, so every LSB source and sink follows it. The reference
is an 11-fin base mirror of IREF, an always-on 8-fin leg and a 6-bit DAC, both on a 30-fin sub-reference
diode. lt 32 is the nominal code (trim 0 %). Because the mirrors' drains sit 0.14-0.25 V above their diodes,
DIBL makes the units differ from their fin ratios, and 2 I_lsb / I_msb at lt 32 is 1.16 at tt, 1.15 at
ss_hot, 1.10 at ss_cold and 1.21 at ff_cold (unit copies with drvin at 0.28 V). The driver's compressed
outer levels need 1.25-1.31 at the best code, so every corner trims upward from lt 32.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Code 0 and code 63 against the nominal LSB unit | −30.3 %, +28.7 % | −30.3 %, +29.0 % | −28.4 %, +27.2 % | −31.1 %, +29.3 % |
| Step (% of the nominal LSB unit) | 0.94 | 0.94 | 0.88 | 0.96 |
| Best lt on the block bench (RLM) | 42 (0.995) | 47 (0.996) | 48 (0.998) | 39 (0.999) |
| RLM one code below and above the best | 0.987, 0.994 | 0.988, 0.992 | 0.992, 0.990 | 0.992, 0.983 |
| Code for an MSB unit 8 % high, 8 % low, 29 % low | 51, 33, 8 | 57, 37, 12 | 58, 38, 11 | 48, 30, 7 |

The last row scales the best code's LSB unit by the MSB error along the unit currents' straight line against
the code. It was not simulated with mismatch. Every such code lies inside 1-62 with at least four codes to
spare, and one code off the best still gives RLM 0.983 or more, which covers the model's one-code
difference.

## Splitting the ±12 % of Zout

| Term | Kind | Share | On the block bench |
|---|---|---|---|
| Trim step, half of a 1.5 % code | fixed | 0.75 % | 0.75 % |
| Constant-Gm factor over corners, cgm at zero current | fixed | 2.5 % | about 8 % at ss_hot, whose VDRV after trim sits 12 mV lower against its 50-ohm point than tt's |
| Level spread, outer against inner level and side against side | fixed | 4 % | ±11 % at tt, ±22 % at ss_cold, ±27 % at ff_cold |
| Tap loading at drvin | fixed | 1 % | about 25 % at ss_hot (1.3 kohm at drvin) |
| TG ratio, held by cgm's TG loop | fixed | 1 % | part of the level spread at -20 °C |
| Replica-to-afb mismatch, 3 sigma | random | 2.5 % | not run here (the mismatch bench) |
| Loop and regulator offsets, 3 sigma | random | 1.1 % | not run here |

The fixed terms add to 9.25 %, and the two random ones in quadrature to 2.73 %, which closes at 12 %. The
level spread and the tap loading are the terms that the design misses by far: the replica at zero current
sees neither the tap loading at drvin nor the class-AB gm rise at the outer levels. cgm's replica is set to
afb/2.65, 6 % above afb/2.5, which centres tt's four levels.

At ss_cold the two sides of the outer level part (59.4 and 38.3 ohm) because cgm's TG loop holds vgn at
VDRV there. With vgn 30 mV above VDRV (a bench supply, levels.sp) RLM at the nominal lt rises from 0.888
to 0.973 and the swing falls from 0.438 to 0.401 Vppd, so a TG bias that tracks the levels rather than the
quiescent node would also move the best lt code towards the nominal one.

## Crossed corners

`make sweep-cross-drv` runs trim.sp after ztrim.sp at four crossings, each from a header written in its run
folder. Passive spreads where the crossing leaves them open: ss at 0.735 V takes ss_cold's rfac 0.8 and
cfac 1.1, ff at 0.665 V takes ff_cold's 0.8 and 0.9.

| Crossing | R_REF code (ohm) | VDRV (V) | Swing (Vppd) | Zout after trim (ohm) | RLM (lt) |
|---|---|---|---|---|---|
| ss, 0.735 V, -20 °C | 30 (1000.4) | 0.580 | 0.457 | **38.6**-**57.1** | 1.000 (43) |
| ff, 0.665 V, 105 °C | 30 (1000.6) | 0.450 | **0.381** | **43.4**-**58.4** | 0.997 (39) |
| ss, 0.665 V, 105 °C, rfac 0.8, cfac 0.9 | 30 (1001.1) | 0.520 | 0.402 | **59.5-64.9** | 0.996 (46) |
| ff, 0.735 V, -20 °C, rfac 1.2, cfac 1.1 | 3 (1005.1) | 0.533 | 0.413 | **33.0**-**57.6** | 0.997 (41) |

Every crossing trims and converges, and none ends ztrim or ltrim on an end code. The ss pair at rfac 0.8
(ss_cold and the third crossing) trims to the same code 30 and holds VDRV at 0.580 and 0.520 V, so one code
keeps VDRV inside 0.52-0.60 V from -20 to 105 °C, with no margin at the hot end. The ff die at 0.665 V and
105 °C runs its afb at VDRV 0.450 V, because a fast hot inverter reaches 50 ohm at a low supply. The VDRV
window applies to ss only, but its swing is 0.381 Vppd. At ff, 0.735 V, -20 °C, one side's outer level falls
to 33.0 ohm, the widest level spread seen. The table is from a rerun on the final cells (pbias with its own
trim-current copy and the re-centred level trim). The run before them read 22.7-61.7 ohm at that crossing,
an ill-conditioned figure that moved by a third with a change of pbias smaller than a trim step.
Zout after trim misses at every crossing, as at the locked corners. A first run of this target, before the
ztm switch was split, ended ztrim at code 31 at the ff crossing, and one before the level-trim search was
mended reported RLM 0.911 at the last crossing (Design failures, "ztrim ended on code 31 at ff and 105 °C"
and "The level-trim search of trim.sp stopped far from the best code").

## Benches

| Deck | Does |
|---|---|
| bench/drv/vdrv.sp | bisects VDRV for 50 ohm at zero current (the bench supply of levels, taps, rl) and prints R_F and the afb's capacitances |
| bench/drv/levels.sp | FFE-off levels and FFE peaks, Zout per side and level, supply currents |
| bench/drv/taps.sp | DR-7: tap currents with drvin free against drvin held at its common mode |
| bench/drv/rl.sp | differential impedance at the pads at each level, for meas's `rl` |
| bench/drv/ztrim.sp | ztrim through ztm and itrim: binary search of R_REF against 1 kohm, writes ztcode.spice |
| bench/drv/trim.sp | tx_drv with cgm and vreg at that code: levels, Zout, swing, best lt code and RLM |
| bench/drv/rlcodes.sp | the loop closed at every R_REF code, impedance at the outer and inner level |

`make test-drv` runs tt without the return-loss decks, and `make test-drv-ss_hot` and `make test-drv-ss_cold`
run the trim at the slow corners (about 6 CPU-minutes together, side by side in `make test`). They fail
only on a bench that cannot run, and every missed goal prints as a listed miss.
`make sweep-drv` runs every deck at the four corners (about 12 CPU-minutes), `make sweep-cross-drv` the
crossed corners. `python3 bench/drv/plot_levels.py doc/drv_levels.png tt=DIR ...` draws the plot above
from the trim.log files of those runs. Each run prints the CPU time of every deck.

## Data path

Each ptap re-squares d and db with two inverters and then one NAND a code group, which drives that group's
switch gates. A transient at tt with the main lines toggling at 16 GBd (15 ps edges behind 100 ohm, pads
and far end, no channel, in a deck tr.sp that was run by hand and is not committed) gave 42 ps from the d edge to the pad's zero
crossing and a 22 ps 20-80 % edge, against 36 ps and 22 ps for the first-cut ptap in the same deck.

## Planted fault

tests/faults/msb_reference.patch doubles the fins of pbias's MSB reference, so the MSB unit current halves.
On a patched copy at tt, trim.sp gives RLM 0.466 at the best lt code (code 0), against 0.995 unpatched
(`python3 bench/drv/run.py tt DIR ztrim trim` in the copy).

The sign-off's fault entry runs `make model-trim-check` on the patched copy: the trim plant's keys at
ss_hot, then the logic's trims on the model. On the patched copy LTRIM ends with status 0x60 (lt_end and
lt_rlm), lt falls back to 32, and the logic's RLM reads 0.472, so the target fails with
`FAIL model training status 96 at ss_hot`. A clean copy trims to zt 2 and lt 47 with status 0 (RLM 0.995).
Each run takes 111-121 CPU-s, about 80 s of wall time on two cores.

## What changed from the 28 nm original, and why

- The inverter runs at |vgs| ≈ VDRV/2 ≈ Vth, in weak inversion, where a class-AB pair's gm rises with the
  load current. Source resistors limit that rise, and the original's separate strong-inversion supply is
  not available here.
- The pre-driver has no higher supply, so its sources are PMOS at low current density whose steering
  switch doubles as the cascode, with one cascoded NMOS half-current sink a side in the main taps.
- FFE shares 64 units a slice among the three taps, so the peak never exceeds the FFE-off outer level.
- R_REF can be taken out of the loop (ztm), so that ztrim compares R_REF with REXT at one current.
