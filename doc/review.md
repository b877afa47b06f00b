# Review table: the design review's findings and what shows each gone

The design review of the plan (its findings DR-1 to DR-13 are in the project's shared design-review record)
named a test for each finding. This table gives, for each, the test or run in this repository that shows it
gone, or the pending row that says it is not built yet. The cases of a second review are in
[design_review.rst](design_review.rst).

| DR | Finding (short) | Test or run | Status |
|---|---|---|---|
| 1 | Replica mismatch reaches Zout untrimmed | mismatch bench (8 seeds, Zout per seed); a run with +10 mV on cgm's device alone | pending: `brafi:spec:mismatch_zout` (mismatch bench not built); cgm's replica is ≥ afb/4 (spice/cgm.sp) |
| 2 | TG n/p ratio moves Zout with temperature | blocks at ss_hot and ss_cold: Zout per side and level | pending: `brafi:spec:zout_low`, `zout_high` (blocks bench not built); cgm holds vgn/vgp from a replica loop (spice/cgm.sp; not yet measured per level at the slow corners) |
| 3 | Comparator dead band and current-copy mismatch in ztrim | logic bench with a comparator offset of ±15 mV at rfac 0.8 and 1.2 | pending: `ccomp`, `cmux`, `logic-control` (not built) |
| 4 | Return loss at the far trim code | blocks: rl_db at every code, both slow corners | pending: `brafi:spec:return_loss` (blocks bench not built); `rl` measurement and its test in meas/ |
| 5 | Level trim range and resolution | logic bench with planted MSB:LSB errors; blocks prints the ltrim code | pending: `brafi:spec:rlm`, `ldac`, `logic-control`; pbias's level trim spans −35 %..+15 % in 6 bits (spice/pbias.sp) |
| 6 | No supply window for VDRV at 0.665 V | lane prints `vdrv` and `vdrv_drop` at every corner; `make sweep-cal` at both slow corners | partly met: the regulator's drop at 7 mA is 23-33 mV at every corner (make sweep-cal); VDRV at ss_hot is below the 0.52 V floor (0.498 V in make sweep-cal, 0.472 V in the ss_hot lane): pending `dr6-vdrv-window` |
| 7 | drvin starves the tap sinks | `make test-drv`: ptap + afb at tt, tap currents within 2 % at the four levels and at the FFE peak | missed, a listed miss: worst 9.1 % at tt, 24.5 % at ss_hot (make sweep-drv); pending `dr7-tap-currents` |
| 8 | FFE peaks push afb into triode | `make test-drv`: FFE peak against the FFE-off outer level | met at every corner: the FFE peak (pre 4, post 16) is within 0.12 mV of the FFE-off outer level, by construction (main = 64 − pre − post); doc/drv.md |
| 9 | Bit order not tied to wire order | `make test-logic`: checker error-free at latencies 0 to 15 symbols; tests/faults/bit_reversal.patch applied to a copy makes it fail | met (tt; RTL) |
| 10 | CK2 selection races a CK4 retime in rt2 | `make test-ser` and the timing table in doc/timing.md (setup and hold at every rt2, rtb and mux4q input, tt) | met at every corner: least setup margin 41.6 ps (ss_hot), least hold 20.3 ps (ff_cold), both ≥ 0.15 UI = 9.4 ps; CK2's select edges ≥ 0.48 UI from any CK4 retiming edge (`make ser-timing-corners`, doc/timing.md); the tt lane with CK2 shifted by ±0.5 UI is error-free (`make sweep-lane-ck2`, doc/lane.md) |
| 11 | Bring-up cannot tell failure from success | cgm started from zero at ss_cold (`make test-cal`); logic bench with REXT open, shorted, 2 kΩ | cgm part met: tx_cal starts from the held zero state at ss_cold and settles in 2.6 µs, from a supply ramp in 0.39 µs (`make test-cal`, doc/cal.md); logic part pending: `logic-control` |
| 12 | Model eye and transistor eye are different figures | meas/tests/test_pd.cpp: a synthetic pulse whose peak-distortion and PRBS eyes are known | measurement test met; lane model_error_pct pending: `brafi:spec:model_agreement` |
| 13 | CI time | .ci/run prints each test's time and signoff's; the lane runs its corners side by side | met in part: the lane takes about 9 CPU-min a corner (against 8 planned) and signoff runs its four corners side by side; .ci/run prints each test's time and signoff's (a whole CI run took 1035 s on 8 cores, 723 s of it signoff) |
