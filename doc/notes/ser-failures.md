# Serialiser and clocks (tx_ser): design failures

- **Delay table: a .meas found no edge.** Seen: `make tables-delay` stopped at tt on the 1-fin inverter into
  20 fF, and at ss_hot on the 3-high stack into 20 fF. Cause: such a stage needs more than the 250 ps half
  period to reach 80 % of vdd (~35 uA a fin into 20 fF), so the edge never completes. Fix: the 20 fF load is
  tabled for inverters of 4 fins and more only.
- **Delay table: transient aborted at a PWL corner.** Seen: "timestep too small" at 600 ps with Gear
  integration and no step limit. Fix: trapezoidal integration with a 0.5 ps maximum step.
- **tx_ser bench: trapezoidal integration stalls; kit flip-flops are slow.** Seen: with trap the transient
  advanced ~4 ps a minute; with Gear and 16 kit flip-flops (extracted netlists) ~7 minutes a nanosecond. Fix:
  Gear with a 1 ps maximum step (edges are ~8 ps), and the test's lines come from flip-flop-like sources (PWL
  behind a two-inverter buffer), 2 minutes for four CK2 cycles.
- **CK2 too late at the rt2.** Seen: with 1.5 fF delay capacitors in ckbuf_h, CK2 reached the rt2 1.27 UI after
  CK4<0> (tt). The rt2 need their select edges 0.3-1.7 UI after CK4<0> (DR-10); 1.27 UI leaves 0.43 UI to the
  top of that window, and the slow corners stretch it. Fix: 1.0 fF, for ~1 UI at tt.
- **ser_check rejected a right output.** Seen: every tap of the first tx_ser run was right, yet the check
  failed: the open window's centre lay 67 ps after the nominal UI start, past the one-UI bound. Cause: the
  bound ignored the circuit's own delay (ckbuf_q ~15 ps + mux4q ~22 ps + the swing to the threshold). Fix:
  the expected delay is an input (35 ps at tt) and the centre must lie within a UI after it; a whole UI
  early or late still fails (test_ser_check).
- **ser_check skipped its span check.** Seen: a waveform too short for the last samples passed unnoticed
  because the phase scan stopped at the first wrong UI before sampling past the end. Fix: the span is checked
  before the scan.
- **Launch delay measured on the wrong edge.** Seen: with the lines launched 300 ps before the CK2 edge the
  bench reported a launch delay of +215 ps. Cause: the .meas looked for the line's first edge after the CK2
  edge, which is then the next cycle's. Fix: the search starts half a CK2 cycle before the edge, so delays
  from −250 to +250 ps are found, and the launch-window search stays within −240..+200 ps.
- **A sweep deck too large to finish.** Seen: the mux4q sweep as one deck of 86 copies ran over 10 minutes
  without finishing, where six copies take 15 s. Cause: the solver's cost grows faster than the circuit.
  Fix: decks of six mux4q (one set of spines, as in tx_ser) or eight rt2 (one ckbuf_h), two at a time.
- **mux4q sweep did not reach the failures.** Seen: every copy of the first mux4q sweep was right, from 2.5 ps
  before the close to 5 ps after the next opening. Cause: the mux's hold and setup times are negative (the
  clocked stack and output inverter delay the clock more than the data). Fix: sweep 30 ps before the close to
  30 ps after the opening; both ends are now found.
- **rt2 #0 took the wrong half at ss_hot.** Seen: at ss_hot every tap carried symbol 0 where symbol 4 was due
  and 4 where 8 was due: line 0 ran one sample late. Cause: ckbuf_h's lead over CK4<0> grows with the
  corner's delays (0.94 UI at tt, 1.46 UI at ss_hot with 1.0 fF), leaving ~0.55 UI from the ck2 select edge
  to rt2 #0's CK4<2> sample, less than the 1-fin select and the master latch need there. DR-10's 0.3 UI
  keeps the select edge off the retiming edge but does not cover this path. Fix: ckbuf_h's delay capacitors
  0.6 fF (lead 0.66 UI at tt, 0.43 at ff_cold, 1.02-1.13 at ss_hot, from a standalone run of the two
  buffers), and the select tri-states 2/3 fins with a 2-fin ck2 complement.
- **ss_cold: the transient failed at its first time step.** Seen: "Timestep too small; initial timepoint"
  on the bench's clock and data buffer nodes, with or without gmin and source stepping. Fix: the serialiser's
  decks start from zero (uic) and settle in the 531 ps before the first CK2 edge; the checks start 5 UI after
  it.
- **A capacitor standing for mux4q clock loads moved the reference.** Seen: at ss_hot every mux4q copy failed
  against the reference, whose output came 5 ps later than its neighbours' (2.8 ps at tt, inside the 3.1 ps
  push-out limit, so the tt windows were too strict). Cause: the reference sat alone in its deck with
  capacitors for the five missing muxes (28 fins x 0.06 fF each), more than the muxes' real clock load.
  Fix: whole chunks only (six muxes, eight flops a deck), so every copy sees the same real loads.
- **The db sweep missed the latch after ckbuf_h changed.** Seen: both ends of rt2 db's window open (every
  copy kept the old value). Cause: the sweep was centred on the old ck2 timing (80 ps after CK4<0>); with
  0.6 fF the latch closes ~15 ps earlier. Fix: a wider range (-60..+55 ps), and the bench now stops when the
  earliest and latest copies behave alike instead of printing open ends as margins.
- **The wire-load study's rt2 sweep missed the flop's window.** Seen: with every wire load doubled the bench
  stopped: rt2 da's earliest copy (25 ps before the edge) no longer took the new value. Cause: the doubled
  loads lengthen the select and master path past the sweep's range. Fix: da and rtb swept from 45 ps
  before the edge.
