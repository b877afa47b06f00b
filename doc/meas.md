# Measurement tools (meas/)

C++17, built by `make meas` into build/meas, tested by `make test-meas` (ctest: `test_*` programs on signals
with known answers, `cli_*` scripts that run each tool on tests/cases/meas_* and on missing or garbled inputs).
Every tool reads ngspice `wrdata` files through the strict reader of wave.h, prints its figures as
`name = value`, one a line, and on any input it cannot use exits 1 with `TOOL: error: ...` on stderr. Comment
lines a tool adds to stdout start with `#` and hold no `=`.

## rx: the bench receiver (lane: eye_mv, eye_ui)

`rx --wave FILE --ui 62.5e-12 --t0 T --n N --ref LEVELS --out DECISIONS [--lat-max 64] [--step 0.25e-12]`

- FILE: far-end differential voltage (time, volts). Symbol k = 0..N−1 occupies [t0 + k·UI, t0 + (k+1)·UI)
  and is sampled at t0 + k·UI + phase, phase on a grid of `step` over [0, UI).
- LEVELS: the sent levels (0..3, one a line, `#` comments), the first being the symbol sent at the window's
  start. Symbol k carries LEVELS[k − latency]. The latency (0..lat-max) is found from the samples: the one
  whose level indices correlate best (r²) with the samples at some phase. Below r² = 0.5 there is no usable
  alignment. Only the N − latency symbols with a reference enter the eye (pick N ≥ lat + 127 to see a whole
  PRBS7 period); all N are decided.
- Phase: the one that opens the smallest sub-eye most (the middle of the run when several tie). Thresholds:
  midway between the level means at that phase. The phase grid is [0, UI) (the width scan may go beyond it):
  a window whose eye centre falls just before t0 at latency 0 is cut at phase 0, so start the window at
  least a symbol before the first expected symbol.
- Height of sub-eye i (0 = lowest): lowest sample of levels above it less highest sample of levels at or below
  it. Width of sub-eye i: the span of phase around the chosen phase over which it stays open at its own
  threshold (every upper sample above, every lower sample below), edges interpolated between steps, at most
  1 UI. `eye_mv` is the least height and `eye_ui` the least width, each over all three sub-eyes on its own:
  the narrowest sub-eye need not be the lowest one.
- Prints `eye_mv eye_ui phase_ps latency_sym eye_mv_0..2 eye_ui_0..2 level_mv_0..3`; writes the N decided
  levels to DECISIONS, one a line and nothing else. A closed eye (or a swapped polarity) is a negative height
  and a zero width. Fails on: a missing or garbled file, a window outside the waveform, too few symbols for
  all four levels, no usable alignment, bad options.

## energy (lane: energy_pj)

`energy --wave FILE --vdd V --t1 T1 --t2 T2 --bits N [--column C]`: FILE is `wrdata` of i(vsrc), negative
while the source delivers power (ngspice). E = ∫ vdd·(−i) dt over [t1, t2], trapezoids with interpolated ends;
prints `energy_pj` (E/N, pJ/bit) and `power_mw` (E/(t2 − t1)). Fails on a window outside the data, a net
energy that is not positive (a source absorbing power, or a probe of the wrong sign), N < 1.

## rl (blocks: rl_db) and Zout per side

`rl --sweep FILE [--z0 100] [--fmin 10e6] [--fmax 8e9]`: FILE is `wrdata v(padp,padn)` of an AC analysis that
drives 1 A from padn to padp, so its columns are f, Re Z_d, Im Z_d. Γ = (Z_d − 100)/(Z_d + 100),
RL = −20·log10|Γ|; prints the smallest over 10 MHz..8 GHz (every point inside, both ends interpolated) as
`rl_db`, 200 dB for a perfect match. Fails when the sweep does not cover the band or its frequency does not
increase. `zout_per_side(V1, I1, V2, I2)` (rl.h): Zout = −ΔV/ΔI from two static points of one side, I the
current a bench source draws out of the pad.

## pd: the peak-distortion eye (model, DR-12)

`pd_subeye_heights(h, main, amplitudes)` (pd.h): the worst case over all symbol patterns, from the pulse
response at the cursors: height_i = (a_{i+1} − a_i)·h_0 − (a_max − a_min)·Σ_{k≠0}|h_k| for h_0 > 0. It is
not the PRBS eye: test_pd synthesises a pulse with residual ISI 0.14 h_0 on eight cursors, whose PD eye is
58.0 mV and whose PRBS7 eye (254 symbols, enumerated in the test and measured by rx) is 69.5 mV, 16.5 %
apart; with the same ISI on four cursors PRBS7 comes within 6.5 % of PD. The model's agreement row therefore
compares the model and the transistors under rx's rules on the same bits, never the PD eye.
