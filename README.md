# Brafi: a 32 Gb/s PAM4 transmitter on ASAP7

Brafi is a 16 GBd (32 Gb/s) PAM4 transmitter IP for a data-centre host or accelerator link chip, on ASAP7
low-threshold FinFETs at 0.7 V (±5 %, −20 to 105 °C). Its driver is a current-driven active-feedback (AFB)
inverter with the FFE summed as currents at the driver's input, carried over from a 28 nm design ("A Study on
Low-Power, High-Speed PAM-4 Transmitter with Current-Driven Feedback Driver", doctoral dissertation, Seoul
National University, 2019, ch. 3.3.2 and 4.3): the pad sees one driver and no tap slices. This is a
pre-layout design on predictive models: every figure below is from schematics (or from the model, where it
says so), never from an extracted layout.

```
 word[31:0] @1G ─► LOGIC (SV, CK1) ─ PRBS7/31, Gray ─► ser32 32:16 (CK2 2 GHz)
                                                          │ 16 lines @2G (kit flip-flops in the lane)
   CK2 ─► ckbuf_h ─► rt2 ×8 (2:1 retime onto CK4 phases) + rtb ×2 (boundary) ◄──┘
                       │ MSB d0..d3, LSB d0..d3 @4G (rotated copies per tap)
 CK4<0:3> ─► ckbuf_q ×4 ─► mux4q ×6 = {MSB,LSB}×{pre,main,post} ─► ptap ×6 (64 units a slice, DFC)
                                                                    │ currents summed at drvin_p/n
 IREF ─► pbias (unit currents, level trim) ─────────────────────────┘
 icgm ─► cgm (constant-Gm replica, R_REF, start-up, TG gate bias) ─► vreg ─► VDRV ─► afb ×2 ─► pad_p/n
                                                      ─► channel (8 dB at 8 GHz) ─► pads ─► 50 Ω/side ─► RX
```

## Results

Every figure is from the schematic (ngspice, ASAP7 LVT model cards), none from the model (not built yet)
nor from a layout. Lane: `signoff sim -j 2 signoff/brafi.toml lane --corner tt,ss_hot,ss_cold,ff_cold`
(the sign-off's lane bench, bench/lane.py: PRBS7 from the logic through every IP cell as transistors, pads,
the channel and 50 Ω a side, FFE pre/main/post 0/48/16 set by hand, zt and lt at their nominal codes).
A short run proves no low error rate: 256 bits compared a corner, about 9 CPU-minutes each.

| Figure (row) | tt | ss_hot | ss_cold | ff_cold | Limit | Source, run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors (prbs_tt, prbs) | **0** | **0** | **0** | **0** | 0 | schematic, lane |
| Bits compared (prbs_bits) | 256 | 256 | 256 | 256 | ≥ 254 | schematic, lane |
| Smallest far-end sub-eye height (eye_height) | 32.0 mV | 11.9 mV | 28.7 mV | 37.1 mV | ≥ 35 mVppd at ss_hot, ss_cold (model-chosen FFE) | schematic, lane; **unmet**, codes by hand |
| Smallest far-end sub-eye width (eye_width) | 0.355 UI | 0.204 UI | 0.342 UI | 0.389 UI | ≥ 0.30 UI at ss_hot, ss_cold | schematic, lane; **unmet** at ss_hot |
| Energy per bit, IP supply (energy) | 0.098 pJ | 0.086 pJ | 0.090 pJ | 0.111 pJ | ≤ 0.6 (stretch 0.4) at tt | schematic, lane; logic's power not yet added |
| VDRV (DR-6 window 0.52-0.60 V at ss) | 0.510 V | 0.472 V | 0.581 V | 0.531 V | | schematic, lane; **ss_hot below the window** |
| Channel loss at 8 GHz (channel_loss) | 8.00 dB | | | | 7.8-8.2 dB | schematic, `signoff sim ... channel --corner tt` |
| Channel pulse against FFT of S21 (channel_pulse) | 0.10 % | | | | ≤ 5 % | schematic, same run |

Block figures (schematic, the blocks' own benches; the trimmed rows wait for the blocks bench):

| Figure | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| Outer swing into 100 Ω, FFE off, untrimmed | 0.384 Vppd | 0.330 Vppd | 0.383 Vppd | 0.398 Vppd | `make test-drv`, `make sweep-drv` |
| Zout per side over the 4 levels, untrimmed | 45-58 Ω | 58-67 Ω | 39-57 Ω | 33-64 Ω | same |
| RLM, untrimmed (lt at 0 %) | 0.974 | 0.841 | 0.992 | 0.958 | same |
| Zout at zero input, set by tx_cal (R_REF nominal) | 50.1 Ω | 52.6 Ω | 50.9 Ω | 48.1 Ω | `make sweep-cal` |
| Least hold / setup margin, rt2 rtb mux4q inputs (goal 9.4 ps) | 24.2 / 46.3 ps | 33.1 / 41.6 ps | 30.5 / 43.6 ps | 20.3 / 49.7 ps | `make ser-timing-corners` (doc/timing.md) |

The per-block notes (doc/ser.md, doc/drv.md, doc/cal.md, doc/channel.md, doc/lane.md) give each figure's run
in full. What changed from the 28 nm original, and why, is in doc/drv.md and doc/cal.md (a datasheet that
gathers it comes with the model and the corners).

Runs: `make lane` is `signoff sim signoff/brafi.toml lane --corner tt`; `make check` runs the tests and
`signoff run signoff/brafi.toml` (every bench at tt, ss_hot, ss_cold and ff_cold). What is not met or not
built yet is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints. A whole
CI run (`bash .ci/run` on a clean clone, 8 cores) took 1035 s: the project's tests 5 minutes, `signoff run`
723 s (the lane's four corners side by side), and ended SIGNOFF OPEN: prbs_tt, prbs, prbs_bits, energy,
channel_loss and channel_pulse met, every other row on the pending list.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, Verilator, Icarus,
Yosys, OpenROAD and the ASAP7 kit under $PDK_ROOT are on it):

    make lane      # the whole transistor lane at tt: PRBS7 through pads and channel, its eye, errors and energy
    make check     # build everything, the project's tests, then `signoff run signoff/brafi.toml`

`.ci/run` installs the packages it uses, then calls `make check`.

### Sign-off

The project needs the `signoff` command (installed on this machine at /usr/local/bin/signoff; `signoff help`).
It is the project's sign-off: it runs the project's benches at every corner and holds each figure to the
specification's limits, which are in `signoff/brafi.limits.toml` (a byte copy of the locked limits). Its last
line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | What |
|---|---|
| `spice/` | the IP's cells, one subcircuit a file, and the levels tx_ser, tx_drv, tx_cal, tx_lane |
| `bench/` | decks and bench scripts: the lane, the channel, block benches, behavioural stand-ins (bench/standins) |
| `rtl/`, `tb/` | the logic (SystemVerilog) and its benches; `lane_io`, the lane's stimulus and checker program |
| `meas/` | measurement code (C++) with its tests: receiver, eye, energy, return loss, channel loss and pulse |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the timing table, the review tables, failures, attempts, plots, gm/ID and delay tables |
| `tests/` | test inputs written by the project (cases) and planted faults (faults) |

Documents: [doc/levels.md](doc/levels.md) (levels and conventions), [doc/review.md](doc/review.md) (the design
review's findings and their tests), [doc/design_review.rst](doc/design_review.rst) (cases of a second review),
[doc/failures.md](doc/failures.md) (design failures, with cause and fix), block notes in doc/*.md.
