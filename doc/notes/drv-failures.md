# Driver (afb, ptap, pbias, tx_drv): design failures

## 1. The AFB's Zout fell from 50 to 30 ohm at the outer levels
- Seen: first cut (inverter 400 + 500 fins, no degeneration, TG at vgn = vdd): one afb into 50 ohm at tt,
  Zout 50.7 ohm at zero input current, 40 ohm at the inner level and 30 ohm at the outer level
  (static, ±10 uA at the pad).
- Cause: at VDRV ≈ 0.51 V the inverter sits at |vgs| ≈ VDRV/2 ≈ Vth, in weak inversion, where a class-AB
  pair's gm grows with the load current (gm ∝ I_n + I_p with I_n·I_p held): the 2 mA an outer level puts into
  50 ohm doubles gm. The 28 nm original ran its inverter in strong inversion.
- Fix: 8 ohm (x rfac) source degeneration on both inverter devices (caps each device's gm near 1/Rs), the
  inverter grown to 480 + 600 fins to keep 50 ohm at the same VDRV, and the TG gates at vgn = VDRV, vgp = 0
  (the original's choice) so that the TG saturates at large input current and its K = g'mn/g'mp < 1 lifts
  Zout there (eq. 3.12/3.16). tt: 45.2 to 58.2 ohm over the four levels and both sides. Still open at
  ss_cold (39 to 57 ohm, one polarity low; the TG gate bias moves it, doc/drv.md).

## 2. The VDRV window of DR-6 cannot hold both slow corners
- Seen: VDRV for a 50 ohm afb at zero input current: ss_cold 0.561 V, ss_hot 0.506 V, tt 0.508 V, ff_cold
  0.509 V (bench/drv/vdrv.sp). DR-6 asks ≤ 0.57 V (met at ss_cold) and ≥ 0.52 V (missed by 14 mV at ss_hot).
- Cause: at |vgs| ≈ 0.25-0.28 V, below the zero-temperature-coefficient point, the hot device is stronger (Vth
  falls faster than mobility): hot needs 55-60 mV less VDRV than cold for the same gm. No n:p ratio changes
  this (4:5, 1:1 and 1:2 all gave 60 mV). The window is 50 mV once ≤ 0.57 V holds at ss_cold.
- Fix: none inside the window; ss_cold kept at 0.561 V (≤ 0.57 V) and the swing at ss_hot checked at its
  VDRV instead (0.33 Vppd, RLM 0.84 untrimmed: item 5).

## 3. DR-7: the tap sinks and sources lost 15-20 % at the outer levels
- Seen: first ptap (plain PMOS sources, NMOS sinks in every tap): tap currents at the outer level 13-20 %
  below their value with drvin held at its common mode (bench/drv/taps.sp), tt.
- Cause: drvin moves ±0.13 V around VDRV/2 (0.11 to 0.38 V); l = 20 nm devices have gds/ID ≈ 0.4-0.8 /V,
  and the net tap current is the difference of a source and a sink, which doubles the relative error. The
  sinks cannot be cascoded at 0.11 V.
- Fix: cascoded PMOS sources (vcp from pbias, 0.12 V across the source); the sinks taken out of pre and post
  (pre + main + post = 64, so each slice's half-current is constant) and put in the main taps only as NMOS
  2-stacks at 1.3 uA/fin. tt now: sources 3.7 %, sinks 8.1 %, afb input current 9.1 % at the outer levels.
  The 2 % of DR-7 is not met: `make test-drv` fails on it and stays in as a listed miss.

## 4. One ptap size for all six taps doubled the capacitance at drvin
- Seen: with 64 units of switches and DFC in every tap (192 a slice), return loss at the inner levels was
  7.8 dB at tt (bench/drv/rl.sp), the drvin node carrying about as much ptap capacitance as afb gate.
- Cause: pre uses 7 units and post 31, but their switches and DFC devices all hang on drvin.
- Fix: ptap parameters ng (groups present: pre 3, post 5, main 7) and sk (sinks present); a group left out
  keeps one unit, disabled. Inner-level return loss 9.8 dB at tt.

## 5. Return loss and swing trade through the TG's dynamic resistance
- Seen: at tt, TG sizes 16/28, 12/20, 24/40 (x4 fins) trade inner-level RL 11.3 / 9.8 / 13.2 dB against
  swing 0.30 / 0.38 / 0.21 Vppd at equal current; doubling the unit current gave 1.5x the swing and 2 dB less
  RL. Adopted: 48/80 fins (RL 8.7 dB ss_hot, 9.4 dB ss_cold; swing 0.33 / 0.38 Vppd): the swing row is
  missed at the slow corners.
- Cause: the inner-level return loss is set by R_F x C at drvin, with R_F the TG's dynamic resistance at the
  inner level's input current; the swing per unit of current is set by the same R_F. R_F0 x C_afb = 17 ps
  at tt (DR-4 asks ≤ 10 ps).
- Fix: open. Options recorded in doc/drv.md (higher TG gate drive with more tap current; fewer inverter
  fins with a higher VDRV, which DR-6's ceiling forbids).

## 6. Parameters that removed devices (m = 0) stopped the operating point
- Seen: ptap with m = 0 on the switches of absent groups and on the sinks of pre/post: gmin and source
  stepping failed at every corner.
- Cause: nodes left with only m = 0 devices (the sink stack's middle, an absent group's cascode drain) float.
- Fix: absent groups keep one unit (nf = 1) and the unused sinks one half-unit held off by se; no m = 0.

## 7. The levels' Zout is not the quiescent Zout that the replica trims
- Seen: with VDRV set for 50 ohm at zero input current (what cgm's self-biased replica holds), the static
  Zout at the four levels was 45-58 ohm at tt, 58-67 ohm at ss_hot, 39-57 ohm at ss_cold, 33-63 ohm at
  ff_cold. At ss_hot with VDRV set for 63 ohm (the top of the trim range) the inner-level return loss fell
  to 6.2 dB; for 41 ohm it was 11.5 dB and the levels sat at 47-58 ohm.
- Cause: two level-dependent effects of opposite sign whose balance moves with temperature: the saturated
  TG's K < 1 raises Zout with input current (strongest hot), the weak-inversion inverter's gm rises with load
  current (strongest cold). A replica at zero input current sees neither.
- Fix: open. Tried at all four corners (bench/drv/run.py decks): degeneration 12 and 16 ohm, TG sizes
  x1/2 to x2, vgn from VDRV − 0.05 V to VDRV + 0.10 V, unit current x1.5; none brought every corner inside
  ±12 % (best spreads: 12 ohm 1.21/1.22/1.43/1.86, max/min at tt/ss_hot/ss_cold/ff_cold).
