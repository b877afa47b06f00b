# tx_cal: constant-Gm bias and VDRV regulator (cgm, vreg)

The calibration level sets the AFB driver's output impedance to 50 Ω a side at every corner. cgm finds the
supply at which a replica of the driver's inverter has the transconductance that R_REF prescribes, and vreg
makes that supply, VDRV, for both afb sides. cgm also biases the gates of the afb's feedback transmission
gate (vgn, vgp). Cells: spice/cgm.sp, spice/vreg.sp; level: spice/tx_cal.sp (ports as in doc/levels.md).
Budgets: architecture.md, "Blocks" and "Driver, impedance and levels". All figures below are schematic
figures from ngspice on the kit's models, run by bench/cal/cal.py (`make test-cal`, `make sweep-cal`,
`make sens-cal`); the afb is spice/afb.sp as it stands (480 + 600 fins, 8 Ω source resistors, TG 48 + 80).

## Topology

**cgm** (the dissertation cited in the README, ch. 4.3.2, eq. 4.1-4.3):
- 1X replica: the afb's inverter at 1/2.5 in every element (192 NMOS + 240 PMOS fins, 20 Ω source
  resistors), self-biased (gate = drain). At zero input current the afb's TG carries no DC current, so the
  afb's DC Zout is exactly 2.5 × 1/(gm + gds) of this inverter.
- KX replica: 13.5 × 1X, R_REF in series with its NMOS source. The two draw equal currents only where
  gm(1X)·R_REF ≈ 8; matched PMOS sources (4096 fins each) feed both from vdd, and a two-stage loop amplifier
  (NMOS pair 2048 fins a side, PMOS mirror 512 fins) moves their common gate until the two supplies meet.
  The 1X supply at lock is vfb, vreg's reference.
- R_REF: 1 kΩ at code 13 (zt_nom = 13, zt = 01101), a base resistor and five binary series segments, each
  shorted by an NMOS switch when its bit is 0; switch k has Ron = 2^k·r (fins halve from the LSB up), so each
  bit weighs exactly 2^k·14.8 Ω and the code is monotonic at every corner. R_REF rises with the code.
- Start-up (DR-11): an inverter on vfb pulls the sources' gate down while vfb < ~0.3 V.
- TG bias (DR-2): vgp is held at vss; vgn comes from a loop that feeds 10 µA through a TG replica NMOS and
  PMOS at the afb's quiescent node (a 1X/6 self-biased copy) and servoes vgn until their drops are equal:
  equal conductance, which in triode is g'm to within β·vds/2. The replica's 12 : 4 fins put that point on
  vgn = VDRV at tt, the afb's balance point (spice/afb.sp); from there the loop holds the n/p balance as
  the mobility ratio moves with temperature (ASAP7: nmos ute −0.7, pmos −1.2).
- iref: 100 µA into an NMOS diode; the amplifier tails and the TG loop's currents are its copies.

**vreg**: two-stage Miller amplifier (NMOS pair 2048 fins, PMOS mirror 512, PMOS second stage into a 40 µA
sink), PMOS pass device of 2400 fins, bypass capacitor 1 nF (ideal, {C·cfac}). The capacitor carries the
data-dependent load: the outer/inner current difference of the two sides (~1.3 mA) over PRBS windows of a few
ns leaves < 1 mV of ripple, and it holds VDRV at 8 GHz (0.02 Ω). Self-biased (no bias pin): a 50 kΩ
resistor into an NMOS diode.

## Figures per corner (make sweep-cal, every check but one met)

The R_REF code is the one nearest 1 kΩ, read in place at every code (what ztrim lands on). "Full" is both
afb sides at the outer level, 0.2 V differential into 50 Ω a side (a floating DC current source into the afb
inputs stands in for ptap); the 7 mA drop is vreg alone with a 7 mA sink (both sides' budget with margin).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| R_REF code | 13 | 1 | 30 | 30 |
| R_REF (ohm) | 999.9 | 994.4 | 1000.5 | 1000.0 |
| VDRV quiescent (V) | 0.5094 | 0.4979 | 0.5609 | 0.5134 |
| VDRV full (V) | 0.5088 | 0.4966 | 0.5601 | 0.5130 |
| vfb − VDRV quiescent / full (mV) | 0.07 / 0.71 | 0.47 / 1.77 | 0.11 / 0.84 | 0.00 / 0.36 |
| vdd − VDRV full (V) | 0.191 | 0.168 | 0.105 | 0.222 |
| vreg drop at 7 mA (mV) | 23 | 33 | 26 | 24 |
| afb current from VDRV, full (mA) | 2.74 | 2.70 | 2.65 | 2.79 |
| Zout a side, zero input, 1 MHz (ohm) | 50.06 | 52.62 | 50.94 | 48.05 |
| vgn (V) | 0.518 | 0.510 | 0.567 | 0.519 |
| cgm power (mW) | 0.362 | 0.426 | 0.306 | 0.333 |
| vreg's own power (mW, pass current excluded) | 0.067 | 0.051 | 0.065 | 0.094 |
| vreg phase margin quiescent / full (deg) | 84 / 70 | 87 / 79 | 87 / 78 | 83 / 63 |
| vreg crossover full (MHz) | 124 | 59 | 101 | 208 |
| cgm main loop PM / GM (deg / dB) | 116 / 17.7 | 108 / 21.6 | 105 / 21.5 | 110 / 17.3 |
| TG loop PM / GM (deg / dB) | 113 / 45.6 | 105 / 51.2 | 94 / 49.7 | 111 / 42.6 |
| VDRV ripple under 256 random PAM4 symbols (mV pp) | 0.9 | 0.8 | 0.8 | 1.0 |
| start-up from zero, supply ramp 100 ns: settled within 2 mV (µs) | 0.61 | 1.98 | 0.39 | 0.10 |
| start-up from the held zero state (µs) | 2.96 | 4.13 | 2.62 | 2.03 |

R_REF steps: 1.41-1.49 % of nominal at every corner (1.15-1.8 % of the value), monotonic; range ×0.808 to
×1.265 of nominal at tt, so rfac 0.8 and 1.2 both trim to an inner code (30 and 1). `make test-cal` (tt, and
ss_cold for VDRV and start-up) meets its 18 checks: Zout 50.06 Ω, cgm 0.36 mW, code 13 = 999.9 Ω.

The start-up from zero at ss_cold (DR-11) is in doc/cal_startup.png (`make plot-cal`, from the sweep).

## Not met, open

- **VDRV at ss_hot is 0.498 V, below DR-6's 0.52 V.** VDRV is wherever the afb reaches 50 Ω; with spice/afb.sp
  as sized it is 0.498 (ss_hot) to 0.561 V (ss_cold). A driver about 15 % smaller in fins would move both up
  by ~20 mV (0.52 and ~0.58 V) and keep ss_cold under 0.60 V; cgm's replica then scales with it (1X = afb/2.5,
  K retuned for 50 Ω). A finding for spice/afb.sp, not changed here.
- **Zout over corners at zero input: −4.0 % (ff_cold) to +5.1 % (ss_hot)** against the ±4 % line for the
  constant-Gm factor (architecture.md). The lock holds gm·R_REF, while Zout = 1/(gm + gds) and the ratio of
  gm to gds and the inversion level move with corner.
- **Mismatch (DR-1).** `make sens-cal` gives Zout's change for a 10 mV threshold step on each device, and a
  sigma from all of them with 30 mV/√fins. Its last complete run (tt, the present sizes) gave: 1X replica
  NMOS/PMOS −11.6/−11.5 %, KX NMOS +5.2 % (DR-1's "+10 mV on the 2X device": within 12 %), replica sources
  −30/+53 % (4096 fins: 0.47 mV sigma), cgm pair and mirror ±5.5-7 %, vreg pair and mirror ±7-9 %, the
  afb's own devices +8.8 %; sigma ≈ 5.2 %. The replica-to-afb term (~3.5 %) is set
  by the replica's size and the afb's weak source degeneration (the inverter's current is exponential in
  its threshold). Listed miss: the sweep, a DC sweep a device, still loses single sweeps to the kit model's
  Newton run-away (doc/failures.md, "tx_cal"), so the target can fail without a design cause.
- **DR-2** (Zout per side and per level at ss_hot and ss_cold) is the blocks bench's figure with the real
  ptap; the TG loop here holds the replica's balance, its effect on Zout per level is not measured here.
- **ztrim (DR-3)**: the loop's own KX current (~0.17 mA at lock) flows in R_REF too, so V(rref) =
  (I_KX + I_trim)·R_REF, and REXT sees I_trim alone; the ztrim path must measure with equal currents or
  subtract the loop's share.

## What changed from the 28 nm original, and why

- **K = 13.5 instead of 2, replica afb/2.5 with the afb's own source resistors.** At VDRV ≈ 0.5 V the
  ASAP7 LVT replicas run in weak to moderate inversion, where gm·R_REF at lock grows only as ~4·ln K. R_REF
  is pinned at 1 kΩ (ztrim compares it with REXT), and DR-1 wants the replica ≥ afb/4 (here afb/2.5 for
  its mismatch), so gm·R_REF must be ~8: K = 13.5. It also lifts I·R_REF at lock to ~0.17 V, so a KX
  threshold error moves Zout by 5 %/10 mV instead of ~20 %.
- **The replica's current is exponential in its threshold**, so the replica is kept large (afb/2.5) and the
  loop's matched sources, pair and mirrors are large, with every PMOS above 40 nA a fin: at 105 °C a PMOS fin
  leaks 2.4 nA at vsg = 0 and weak-inversion devices would lose their gain.
- **A 5-bit R_REF trim with Ron-scaled switches** (the original trimmed R_REF without a stated structure):
  a 14.8 Ω LSB beside switches of a few Ω needs the switch resistance folded into each bit's weight.
- **TG gates from a replica loop** (the original fixed them at the driver's rails; DR-2).
- **A start-up circuit** (DR-11) and **two-stage amplifiers**: at 0.665 V a single stage has neither the gain
  nor the output range; both loops are Miller-compensated (margins in the table).
- **1 nF of bypass** on VDRV, a stated ideal capacitor with the corner's spread; the regulator handles DC
  and slow steps, the capacitor the data.

## Benches (bench/cal/, run by cal.py)

cal_trim.sp (R_REF at every code, in place) · cal_dc.sp (operating point, power, Zout at 1 MHz, the outer
level by a slow ramp) · vreg_loop.sp and cgm_loop.sp (loop gains, loops opened in test copies that cal.py
writes) · vreg_drop.sp (drop at 7 mA) · cal_ripple.sp (VDRV under random PAM4 data) · cal_startup.sp and
cal_zero.sp (from zero, DR-11) · cal_sens.sp (DR-1 sensitivities). Every figure is computed by ngspice and
printed as `fig NAME VALUE`; a missing or non-numeric figure or a transient short of its stop time fails the
run. The operating point converges with the lane bench's options (KLU, rshunt 1 TΩ) and cgm's .nodeset.
