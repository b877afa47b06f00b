# tx_cal (cgm, vreg): design failures

Each: what was seen, its cause, the fix. Runs: bench/cal/cal.py (make test-cal, sweep-cal, sens-cal).

- **R_REF spread read as the trim's job.** First lock searches put Zout at ±17 % over corners. Cause: the
  deck gave R_REF the corner's rfac as if untrimmed; ztrim sets R_REF·rfac = REXT = 1 kΩ at every corner.
  Fix: the benches take the code whose R_REF is nearest 1 kΩ (what ztrim lands on) from an in-place read of
  all 32 codes (cal_trim.sp); with it the constant-Gm lock holds Zout within a few % over corners.
- **Series R_REF DAC with plain switches.** A 14.8 Ω LSB cannot be shorted by a switch of a few Ω without
  bending the steps. Fix: switch k has Ron = 2^k·r (fins halve from the LSB up), so every bit weighs
  2^k·(Rs − r) exactly; the fixed 31·r comes out of the base resistor. Steps 1.41-1.49 % of nominal at
  every corner, monotonic.
- **TG bias loop nearly unstable (PM 8-13°).** The transient start-up stalled at ~100 ns ("timestep too
  small"). Cause: a two-stage loop amplifier with no compensation, its second pole inside the crossover.
  Fix: Miller capacitor with a nulling resistor and more second-stage current; PM 93-113° at every corner
  (cgm_loop.sp).
- **Main cgm loop: gain margin 2.5-6 dB.** Cause: the Miller path (Cc, Rz) flattened the loop gain above its
  zero; later the larger replica sources and pair moved the poles in. Fix: Rz = 1/gm of the second stage, Cc
  8 pF, 1 pF on vc; PM > 100°, GM > 15 dB.
- **Mismatch: Zout sigma ~16 % (first sizes).** cal_sens.sp showed the replica's PMOS current sources (weak
  inversion, 256 fins) move Zout by 22-39 % per 10 mV, the vreg mirror (8 fins) by 7.5 %, and the 1X replica
  by 15 % (the inverter's current is exponential in its threshold). Fix: sources 4096 fins, amplifier pairs
  2048 and loads 512 fins, 1X replica afb/2.5 (K = 13.5 to keep 50 Ω). Sigma ~5 % at tt from cal_sens.sp;
  the replica-to-afb term (~3.5 %) stays, set by the replica's size and the driver's weak degeneration.
- **vreg lost gain at ss_hot.** Weak-inversion PMOS with tens of nA a fin meet a 2.4 nA/fin leakage at 105 °C
  and the NMOS pair had ~0.1 V over its tail with inputs at 0.6 V of 0.665 V. Seen: 21-27 mV of regulation
  error at ss_hot. Fix: every PMOS ≥ 40 nA a fin (more bias current and fewer load fins). Tried and taken
  out again: sensing 3/4 of vref and vdrv through matched ideal dividers for more headroom; the pair's gate
  capacitance spoils the dividers' compensation, and the pole-zero pair left a 7 µs tail in start-up.
- **Operating point and DC sweeps do not converge reliably.** Newton runs away to 1e100 V (the kit's OSDI
  BSIM-CMG has no voltage limiting; "singular matrix" at the devices' internal #t nodes), more so after
  alter and in DC sweeps. Fixes: .nodeset near lock in cgm; KLU and rshunt = 1 TΩ as the lane bench;
  transients (from the operating point, or from zero with backward Euler) in place of DC sweeps for the full
  load and the drop. Listed miss: cal_sens.sp (a DC sweep per device) still loses single sweeps; it is an
  analysis target (sens-cal), not a test.
- **Start-up from the held zero state failed numerically** (uic with many .ic nodes: a diode node pushed above
  vdd, then "timestep too small"). Fix: .ic on the four nodes that define the zero state (vc at vdd, v1, vfb
  and VDRV at 0), operating point solved with them held, then released; backward Euler.
- **Drop read as a 2 mV tracking limit.** Seen: 95-126 mV "drop" at ss_hot. Cause: the criterion measured the
  loop's tracking near dropout (the pass device in triode has little gain), not the ceiling of VDRV. Fix:
  drop = vdd − the highest VDRV reached at 7 mA with the reference above vdd (DR-6's ceiling): 25-32 mV at
  ss; the 2 mV tracking limit is printed beside it.
