# The lane bench: design failures

## 1. No operating point with a bench clock edge at t = 0
- Seen: the first stand-in lane stopped at its operating point ("Timestep too small; initial timepoint:
  trouble with node ck2"), the flops' outputs NaN after gmin and source stepping.
- Cause: the first CK2 edge was placed at 250 ps, so a CK2 falling edge (and CK4 edges) sat at t = 0: the
  operating point had CK2 at mid-rail, every flop's master and slave half open, a metastable network.
- Fix: the first CK4<0> / CK2 rising edge is at 281.25 ps, so every bench edge is 31.25 ps off a multiple of
  62.5 ps; with a CK2 shift (DR-10 sweep) an edge that would straddle t = 0 is taken as done before it. Every
  clock is at a rail at t = 0, in a state it has in operation.

## 2. The kit flops' extraction made the lane five times slower
- Seen: 16 flops alone took 60 s of CPU for 1.5 ns; the stand-in lane 10 min for 7.5 ns, most of it theirs.
- Cause: the kit's cell netlist is extracted: 386 wire resistors and 400 capacitors a flop, about 200 nodes,
  all solved at every time step.
- Fix: bench/kitcells.py --reduce shorts the wire resistors (0.5-40 ohm: RC below 0.01 ps) and keeps every
  device and every capacitance on the merged nets; the flop's clock-to-QN moves from 44.1 to 43.8 ps at tt,
  and the 16 flops take 11 s for 1.5 ns. KLU is used as the solver.

## 3. No operating point once the levels were transistors
- Seen: with the real tx_drv the operating point failed at tt after gmin and source stepping ("Transient op
  failed, timestep too small"), with "singular matrix" warnings on internal nodes (#di, #t) of ptap devices;
  with `option rshunt=1e12` tt converged, but ss_cold still failed, and so did ss_cold with the real tx_ser
  alone (stand-in tx_drv and tx_cal), while the stand-in tx_ser converged in 12 s.
- Cause: nodes that nothing but a gate or an off device holds: clocked (C2MOS, tri-state) nodes of rt2, rtb
  and mux4q in the clock state at t = 0, whose leakage at -20 C is far below a picoamp, and the internal nodes
  of ptap's unused (m = 0 / single-finger DFC) devices. Newton sees a near-singular matrix.
- Fix (bench): `option rshunt`, first 10 Gohm from every node to ground, then 1 Gohm (0.74 nA at most, 0.4 %
  of pbias's smallest trim step, 0.01 % of a ptap unit) when the later cells failed again at ss_cold under
  signoff; if an operating point still fails, both steps are run once more with 100 Mohm (printed as
  rshunt_ohm). And the operating point in two steps: first the same deck with tx_ser's 12 outputs tied
  to the rails (100 ohm) in place of tx_ser, whose operating point converges by gmin stepping at every corner;
  its node voltages are then the .nodeset of the whole lane's operating point (9 s at ss_cold). A start from
  those voltages with `uic` instead was tried and dropped: the devices' internal nodes cannot be given initial
  values, start at 0 V, and the inrush (tens of amperes for femtoseconds) left the slow bias loops in another
  state (2.3 mA from Vdd_ip instead of 4.3 mA at ss_cold, VDRV drifting). The clocks start in a state they
  have in operation (periodic from before t = 0, every clock at a rail at t = 0) rather than all low, which is
  no state of the quarter-rate muxes.

## 4. ss_hot: rt2 #0 retimes a stale db (the DR-10 race), found by the lane
- Seen: the lane with transistor tx_ser (stand-in tx_drv and tx_cal) at ss_hot: 304 bit errors, checker never
  locked, eye closed; at tt the same lane is error-free. Probing tx_ser: the MSB taps err at symbols 4 (and 0)
  only, i.e. line 0 (rt2 #0, retimed on CK4<2>), which shows the previous value 1.5 UI too long.
- Cause: at ss_hot the CK2 spine c2 (after ckbuf_h) rises 1.44 UI and falls 1.6 UI after c4_0 (ckbuf_h is
  slower than ckbuf_q at the slow corner, and its duty is 52 %): the CK2 falling edge that selects the held db
  comes 25 ps (0.4 UI, at the 50 % points) before the CK4<2> edge that retimes it, too little for rt2's c2b
  inverter, select and master at ss_hot. The same lane with CK2 (and its flops) 0.3 UI earlier at the bench
  (--ck2-shift -0.3) is error-free at ss_hot (64 bits, 21.4 mV).
- Fix: not in the lane's files: the bench keeps CK2 on CK4<0> as the architecture states. The same errors,
  rarer, were seen at ss_cold with every level as transistors (3 bit errors, late lock; every wrong symbol at
  position 4 of its CK2 cycle). The tx_ser level then moved CK2 at the rt2 earlier (ckbuf_h: 0.7 UI after
  CK4 at tt) and reworked rt2; with those cells the transistor lane is error-free at tt, ss_hot, ss_cold and
  ff_cold (256 bits each).

## 5. ss_hot: VDRV below its window and a compressed middle eye (seen, not the lane's cells)
- Seen: the transistor lane at ss_hot, FFE 0/48/16: error-free, but VDRV 0.472 V (architecture.md's window at
  ss is 0.52-0.60 V, DR-6), outer levels +-72 mV at the far end against +-90 mV at tt, and the middle sub-eye
  12 mV against 27-37 mV for the outer two (level means -73.6, -15.4, 17.6, 70.3 mV).
- Cause: for the tx_cal and tx_drv levels (the regulator's headroom at 105 C and the level spacing at the
  nominal level-trim code); the lane uses the nominal zt and lt codes until the trims run on the model.
- Fix: none in the lane; reported to those levels.

## 6. The stand-in lane lost its operating point
- Seen: after the two-step operating point, `make lane-standin` failed in lane_init.sp (flops NaN, the
  stand-in regulator at its 20 mA clamp); with either stand-in tx_drv or stand-in tx_cal replaced by its
  transistors the same deck converged by gmin stepping.
- Cause: the stand-in regulator's pass current was clamped with max/min: in its clamp it has no derivative,
  and with the stand-in driver's resistive load VDRV then has two DC solutions for Newton to wander between.
- Fix: the stand-in pass device is linear (1 S, no clamp); the stand-in driver also divides by max(vdd, 0.1 V)
  so that source stepping never divides by zero. The stand-in lane is error-free again (66 s at tt).
