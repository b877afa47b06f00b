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
| ptap | vdd vss d db c0 c1 c2 c3 c4 c5 c6 se bp vcp bn bcn op on | ng (code groups present), sk (sinks present) |
| pbias | vdd vss iref lt0 lt1 lt2 lt3 lt4 lt5 bpm bnm bpl bnl vcp bcn icgm itrim | |
| afb | vdrv vss vgn vgp in out | |
| cgm | vdd vss iref zt0 zt1 zt2 zt3 zt4 rref vfb vgn vgp ztm | |
| tx_drv | vdd vss vdrv vgn vgp iref icgm (12 data lines) pre0-2 main0-6 post0-4 lt0-5 padp padn itrim | |

| Cell | Sizes (fins, l = 20 nm) |
|---|---|
| afb | inverter 408 n + 510 p with 9.4 ohm source resistors, feedback gate 44 n (vgn) + 72 p (vgp) |
| ptap unit | source 16, cascode 4, switches 3 + 3, DFC 1 + 1; sink half-unit 8 with a 4-fin cascode |
| pbias | MSB unit 19.4 uA, LSB unit 9.69 uA at lt = 44, vcp for 0.11 V across each source, bcn for 0.08 V across each sink |
| cgm | 1X replica 164 n + 204 p (afb/2.5), KX 13.5 x 1X, R_REF 1 kohm at code 13 |

A main tap with d high steers its units into drvn, so level 3 gives the most positive v(padp) − v(padn),
and pre and post steer the other way. Only the main taps carry sinks (se high), because pre + main + post
= 64 units keeps each slice's half-current constant. A disabled unit turns its cascode off and leaves its
source on at zero current, so no node of ptap is defined by leakage alone.

## Normal operation

Trim runs in this order:
1. ztm is asserted. cgm's KX replica leaves R_REF, and pbias's itrim (100 uA) is steered by cmux into rref
   and then into REXT. The code whose R_REF is nearest REXT is kept.
2. ztm is released and the constant-Gm loop settles VDRV for that code.
3. The level trim code is chosen for the best RLM with FFE off.

You must keep itrim out of rref while ztm is low, because cgm then carries its own loop current there.

## drvin budget at the slow corners

The output moves ±0.105 V a side (0.42 Vppd) into 50 ohm, so the inverter carries 2.1 mA of load current
plus the tap current that flows through R_F. With gm = 20 mS (50 ohm) and the transresistance
(gm·R_F − 1)/(gm + 1/R_L), the tap current for 0.105 V and drvin's excursion (I_load + I_tap)/gm are:

| Term | ss_hot | ss_cold |
|---|---|---|
| VDRV (50 ohm at zero current) | 0.538 V | 0.580 V |
| drvin at rest, VDRV/2 | 0.269 V | 0.290 V |
| R_F at zero current | 361 ohm | 408 ohm |
| tap current for 0.105 V | 0.68 mA | 0.59 mA |
| gate swing for the load current, 2.1 mA/gm | 0.105 V | 0.105 V |
| tap current over gm | 0.034 V | 0.030 V |
| drvin highest | 0.408 V | 0.425 V |
| drvin lowest | 0.130 V | 0.155 V |
| room above drvin (vdd − highest) | 0.257 V | 0.240 V |
| needed by a cascoded PMOS source and its switch | 0.23 V | 0.23 V |
| needed by a cascoded NMOS sink (6 kT/q) | 0.196 V | 0.131 V |

FFE peaks stay within these figures, because the peak current never exceeds the FFE-off outer level. The
budget closes at ss_cold with 24 mV to spare and fails at ss_hot by 66 mV at the sinks. The block bench is
worse than the paper, because the inverter's large-signal transconductance at the outer level is 16-18 mS
and taps that leave saturation lose current: drvin spans 0.09-0.41 V at ss_hot and 0.12-0.43 V at ss_cold.

## Results

Block bench, `python3 bench/drv/run.py CORNER DIR` (`make sweep-drv`), schematic. "After trim" is tx_drv
with cgm and vreg at the R_REF code that ztrim.sp finds against 1 kohm (REXT).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| R_REF code after ztrim | 13 | 2 | 30 | TRIM_FF_CODE |
| VDRV after trim (V) | 0.525 | 0.518 | SSC_VDRV | TRIM_FF_VDRV |
| Outer swing after trim, FFE off (Vppd) | 0.412 | 0.351 | SSC_SWING | TRIM_FF_SWING |
| RLM at the best lt code (code) | 0.997 (57) | 0.998 (49) | SSC_RLM | TRIM_FF_RLM |
| Zout, min-max over 4 levels and 2 sides, after trim (ohm) | 48.7-60.9 | 69.6-73.3 | SSC_Z | TRIM_FF_Z |
| Return loss, worst of every R_REF code (dB) | | RLC_HOT | RLC_COLD | |
| DR-7 worst source / sink / afb input current (%) | 4.9 / 14.9 / 13.2 | 14.7 / 24.4 / 27.3 | 8.9 / 7.2 / 15.2 | 1.4 / 7.5 / 6.5 |
| R_F x C of the afb alone at drvin (ps) | 13.9 | 12.6 | 13.8 | 15.1 |
| VDRV for 50 ohm at zero current, bench supply (V) | 0.528 | 0.538 | 0.580 | 0.523 |
| Return loss at that VDRV, worst level (dB) | 9.4 | 8.2 | 8.8 | 12.3 |
| Driver power from VDRV, mean of 4 levels (mW) | 1.50 | 1.40 | 1.42 | 1.62 |
| Pre-driver and pbias static power (mW) | 1.69 | 1.50 | 1.44 | 1.87 |

Levels, Zout and RLM are static (10 uA into each pad in turn, the far end's 100 ohm taken out). The return
loss of every code is the worse of the outer and inner level, from bench/drv/rlcodes.sp and meas's `rl`.

What the table says:
- Met on the block bench: VDRV inside 0.52-0.60 V at ss_cold, RLM after level trim at every corner run,
  swing at ss_cold and ff_cold.
- Missed: the swing at ss_hot (0.351 Vppd), Zout after trim at ss_hot (all levels near 70 ohm) and at tt and
  ss_cold (one polarity of the outer level high), DR-7's 2 %, DR-4's 10 ps, VDRV after trim at ss_hot
  (0.518 V, 2 mV under the floor). doc/attempts/ holds the attempts for the swing and Zout rows.

## Splitting the ±12 % of Zout

| Term | Kind | Share |
|---|---|---|
| Trim step (1.5 % a code, half a step) | fixed | 0.75 % |
| Constant-Gm factor over corners (cgm at zero current) | fixed | 4 % |
| Level spread (outer against inner level) | fixed | 5 % |
| Tap loading (taps within 2 % in saturation) | fixed | 1 % |
| TG ratio, held by cgm's TG loop | fixed | 1 % |
| Replica-to-afb mismatch, 3 sigma, with the other random terms in quadrature | random | 3.5 % |

The fixed terms add to 11.75 % and leave 0.25 % for the random one, so the split closes only if the level
spread and the constant-Gm factor shrink together. Today the level spread alone is 8 % at tt and 25 % at
ss_hot, and the replica, which is biased at zero current and sees no tap loading, cannot take it out.

## Crossed corners

`make sweep-cross-drv` runs trim.sp after ztrim.sp at four crossings, each from a header written in its run
folder. Passive spreads where the crossing leaves them open: ss at 0.735 V takes ss_cold's rfac 0.8 and
cfac 1.1, ff at 0.665 V takes ff_cold's 0.8 and 0.9.

| Crossing | R_REF code | VDRV (V) | Swing (Vppd) | Zout after trim (ohm) | RLM |
|---|---|---|---|---|---|
CROSS_ROWS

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

`make test-drv` runs tt in full and ztrim plus trim at both slow corners. It fails only on a bench that
cannot run; every missed goal prints as a listed miss. `make sweep-drv` runs every deck at the four corners.

## What changed from the 28 nm original, and why

- The inverter runs at |vgs| ≈ VDRV/2 ≈ Vth, in weak inversion, where a class-AB pair's gm rises with the
  load current. Source resistors limit that rise, and the original's separate strong-inversion supply is
  not available here.
- The pre-driver has no higher supply, so its sources are cascoded PMOS at low current density, steered
  between the two sides, with one cascoded NMOS half-current sink a side in the main taps.
- FFE shares 64 units a slice among the three taps, so the peak never exceeds the FFE-off outer level.
- R_REF can be taken out of the loop (ztm), so that ztrim compares R_REF with REXT at one current.
