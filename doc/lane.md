# The lane bench

`bench/lane.py` is the `lane` command bench of signoff/brafi.toml: the whole transmitter lane at one corner,
PRBS7 from the logic through every IP cell, the pads and the channel to the bench receiver. It prints
`bit_errors`, `bits_compared`, `eye_mv`, `eye_ui`, `energy_pj` (the limits file's lane rows) and `power_mw`,
`vdrv`, `vdrv_drop`, `latency_sym`, `lock_bit`, `rshunt_ohm`, `sim_s`, `lane_s`. `model_error_pct` is not produced yet: the
model comes in the next work.

## What it runs
1. Corner: under `signoff` the corner's header and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in $SIGNOFF_DIR;
   standalone `python3 bench/lane.py --corner C --dir D` writes them with bench/corner.py.
2. Stimulus: `build/logic/lane_io gen --prbs 7 --gray 1` for warm-up (6 CK2 cycles, 3 ns: VDRV and the
   pipeline fills and the supply current settles) and the compared window (152 symbols, 19 CK2 cycles: the
   checker locks within its first 32 bits and compares 256, at least 254): 27 CK2 cycles sent, 432 bits,
   13.0 ns simulated (the run stops 4 UI after the window at the far end).
3. Deck (written into the run folder as lane.sp): the header and cells; spice/tx_ser.sp, tx_drv.sp,
   tx_cal.sp and tx_lane.sp; bench/pad.sp (200 fF, near end with the corner's cfac, far end fixed),
   bench/channel_model.sp and bench/rx_term.sp (50 ohm a side to a centre node with 10 pF).
   - Supplies: Vdd_ip feeds the IP's cells only; Vdd_b (same voltage) the bench's flops and the code levels.
   - Clocks: CK2 and CK4<0:3> (0/90/180/270 deg), rail-to-rail PWL with 10 ps 10-90 % edges behind 150 ohm;
     CK2's rising edges on CK4<0>'s, one at 281.25 ps so that no edge falls at t = 0 (the clocks run from
     before t = 0, every one at a rail there). CK1 is not needed by the transistors. `--ck2-shift X` moves
     CK2 and its flops by X UI (DR-10 sweep).
   - The 16 CK2 lines: kit flops DFFHQNx1_ASAP7_75t_L (run-time copy by bench/kitcells.py, devices M->N,
     extracted wire resistors shorted, all capacitance kept) clocked by the bench CK2; D = the inverse of the
     stimulus bit (QN inverts), changing half a CK2 cycle before its edge; each line with 2.0 fF.
   - IREF 100 uA behind 100 kohm || 1 pF into tx_drv's iref. REXT 1.000 kohm to vss hangs on its own node
     for the later ztrim path; rref is left to R_REF alone.
   - Codes: FFE pre 0, post 16, main 48 by hand (the model chooses them in the next work; at tt post 16 gave
     the largest smallest sub-eye of post 12, 16, 20 and pre 2 / post 16); zt at cgm's nominal code (13,
     R_REF x1.000), lt at pbias's 0 % code (44), both read from the cells' headers.
   - Operating point in two steps (doc/failures.md, "The lane bench" 3): lane_init.sp, the same deck with tx_ser's
     outputs tied to the rails, gives the .nodeset of the whole lane's operating point; `rshunt` 1 Gohm on
     every node (0.74 nA at most), and only if an operating point still fails, both steps once more with
     100 Mohm; the value used is printed as `rshunt_ohm`.
   - Transient: largest step 1 ps, KLU; saved and written (wrdata): the far-end differential, i(Vdd_ip),
     v(vdrv).
4. After ngspice: the run must reach its stop time (last time point, and both waveform files); build/meas/rx
   over the compared window (reference from the symbol sent at the window's start, so its latency is the
   lane's delay in symbols); `lane_io check` on its decisions; build/meas/energy over the same window and
   bits (2 a symbol); VDRV is ngspice's average over the window. Any failed step exits non-zero.

Stand-ins (bench/standins/tx_ser.sp, tx_drv.sp, tx_cal.sp: behavioural, with the levels' ports) are
selected only by `--standin tx_ser,tx_drv,tx_cal`, never by default; the sign-off bench uses spice/ alone.

## Runs
Standalone runs (`python3 bench/lane.py --corner C --dir D [...]`) and the sign-off run, one ngspice thread
each; CPU is ngspice's wall time on one core. The cells changed between runs as their levels were closed.

| Run | Levels | Corner | FFE pre/main/post | errors / bits | eye mV / UI | energy pJ/bit | VDRV V | CPU s |
|---|---|---|---|---|---|---|---|---|
| stand-ins | all stand-ins | tt | 0/56/8 | 0 / 256 | 3.5 / 0.07 | (stand-in) | (stand-in) | 102 |
| stand-ins | all stand-ins | tt | 0/52/12 | 0 / 256 | 24.9 / 0.31 | (stand-in) | (stand-in) | 105 |
| stand-ins | all stand-ins | tt | 2/52/10 | 0 / 256 | 21.8 / 0.26 | (stand-in) | (stand-in) | 120 |
| stand-ins | all stand-ins | tt | 0/48/16 | 0 / 256 | 45.2 / 0.38 | (stand-in) | (stand-in) | 122 |
| stand-ins | all stand-ins | ss_hot | 0/56/8 | 0 / 256 | 24.3 / 0.31 | (stand-in) | (stand-in) | 102 |
| tx_ser real | tx_drv, tx_cal stand-ins | tt | 0/52/12 | 0 / 256 | 25.1 / 0.28 | (stand-in) | (stand-in) | 573 |
| tx_ser, tx_cal real | tx_drv stand-in | tt | 0/52/12 | 0 / 256 | 25.1 / 0.28 | (stand-in) | 0.518 | 548 |
| all transistors | - | tt | 0/52/12 | 0 / 256 | 18.4 / 0.23 | 0.098 | 0.508 | 794 |
| tx_ser real | tx_drv, tx_cal stand-ins | ss_hot | 0/52/12 | 304 / 0 (no lock) | closed | - | - | 466 |
| same, CK2 -0.3 UI | tx_drv, tx_cal stand-ins | ss_hot | 0/52/12 | 0 / 64 (short run) | 21.4 / 0.17 | - | - | 173 |
| **signoff sim lane --corner tt** | all transistors | tt | 0/52/12 | **0 / 256** | 17.5 / 0.23 | **0.098** | 0.508 | 841 |
| all transistors, post 20 | - | tt | 0/44/20 | 0 / 256 | 26.2 / 0.35 | 0.095 | 0.508 | 624 |
| all transistors, post 16 | - | tt | 0/48/16 | 0 / 256 | 31.8 / 0.36 | 0.097 | 0.508 | 702 |
| all transistors, pre 2 post 16 | - | tt | 2/46/16 | 0 / 256 | 31.3 / 0.39 | 0.097 | 0.510 | 620 |
| all transistors (op from the whole deck) | - | ss_cold | 0/48/16 | 3 / 96 (lock at bit 192) | closed | 0.090 | 0.581 | 602 |

The ss_hot failure of the transistor tx_ser above is the DR-10 race at rt2 #0 (doc/failures.md, "The lane bench" 4),
and the ss_cold one the same race, rarer. With the reworked ckbuf_h and rt2 and the two-step operating point,
`signoff sim -j 2 signoff/brafi.toml lane --corner tt,ss_hot,ss_cold,ff_cold`, every level as transistors,
FFE 0/48/16, zt 13, lt 44 (18 min on two cores):

| Corner | errors / bits | eye mV / UI | energy pJ/bit | power mW | VDRV V | vdrv_drop V | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0 / 256 | 32.0 / 0.355 | 0.098 | 3.14 | 0.510 | 0.190 | 515 |
| ss_hot | 0 / 256 | 11.9 / 0.204 | 0.086 | 2.76 | 0.472 | 0.193 | 484 |
| ss_cold | 0 / 256 | 28.7 / 0.342 | 0.090 | 2.87 | 0.581 | 0.084 | 484 |
| ff_cold | 0 / 256 | 37.1 / 0.389 | 0.111 | 3.55 | 0.531 | 0.204 | 504 |

Rows: prbs_tt, prbs, prbs_bits, energy and energy_stretch met at every corner run; eye_height and eye_width
missed (11.9 mV and 0.20 UI at ss_hot, 28.7 mV at ss_cold): those rows are for the model-chosen codes, which
come in the next work, and at ss_hot the middle sub-eye is small and VDRV is below its window
(doc/failures.md, "The lane bench" 5); model_agreement is not measured (no model yet). An earlier `make lane` (tt alone,
before the last cell changes) gave 0 / 256, 32.04 mV, 0.356 UI, 0.098 pJ/bit, 504 s; it exits non-zero
because `signoff sim` prints every lane row at the corner asked for, eye_height at tt and model_agreement
included. The eye at tt:

![far-end eye at tt](lane_eye_tt.png)

DR-10 sweep (`make sweep-lane-ck2`, tt, CK2 and its flops shifted at the bench): -0.5 UI: 0 errors in 256
bits, 32.05 mV, 0.356 UI (536 s); +0.5 UI: 0 errors in 256 bits, 32.03 mV, 0.356 UI (564 s).

Run time: about 8-9 min of one core a corner with every level as transistors (about 1 980 device instances,
the 16 flops' 384 included; 432 bits sent, 13.0 ns), against DR-13's 8 CPU-min; the stand-in lane about 1 min.

Make targets (mk/lane.mk): `make lane` (signoff, tt), `lane-standin`, `lane-tt`, `lane-ss_hot`,
`sweep-lane-ck2`.
