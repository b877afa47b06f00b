# Measurement code: design failures

## 1. rx aligned a PRBS7 reference at a wrong latency
- Seen: on an ngspice run of PRBS7 PAM4 through an RC low-pass, with a reference whose true latency (−7
  symbols) lay outside the search 0..64, rx reported latency 57, a fit of 0.80 and every sub-eye closed,
  instead of failing.
- Cause: the latency was chosen by the share of variance that free per-level means explain. In PRBS7 sent two
  bits a symbol, the MSB stream 64 symbols on is the LSB stream (b[2n + 128] = b[2n + 1], period 127), so
  a reference shifted by 64 symbols still groups the samples well.
- Fix: the latency is chosen by the correlation of the samples with the level index (signed r²): the true
  alignment fits 0.997, the echo 0.17 to 0.29, unrelated levels below 0.2. test_rx holds a reference at
  latency −7 that must fail.

## 2. The usable-alignment floor sat near chance
- Seen: unrelated reference levels reached a fit of 0.20 at 100 symbols (best of 65 latencies × 250 phases)
  against a floor of 0.30.
- Cause: the floor was set without measuring the best fit that chance gives over the whole search.
- Fix: floor 0.5, the fit of an eye whose ISI power equals its main cursor's; chance now reaches 0.11 (test_rx).

## 3. A closed-eye test case that rx opened
- Seen: the synthetic eye with sub-eye 1 at −10 mV measured +20 mV at an edge phase.
- Cause: the test case, not rx: its edge dips (made to set the sub-eye widths) took level 1 far below the
  level-2 samples near the UI's edges, so a phase there did open the smallest sub-eye more, as the rule asks.
- Fix: the closed-eye case has no dips; the width cases keep them, with every eye open.

## 4. A short pulse does not show DR-12's gap
- Seen: residual ISI of 0.14 h_0 on four cursors gave a PRBS7 eye (254 symbols) of 62 mV against the
  peak-distortion eye's 58 mV, 6.5 % apart, where DR-12 states 18 to 24 %.
- Cause: PRBS7 meets nearly every worst pattern of four cursors in 127 symbols; the gap grows with the number
  of cursors that carry the ISI.
- Fix: test_pd puts the same 0.14 h_0 on eight cursors (16.5 %) and records both figures.
