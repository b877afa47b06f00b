# Serialiser and clocks (tx_ser): design note

Schematic figures (pre-layout, ngspice on the kit's LVT BSIM-CMG cards), typical corner unless stated.
Blocks, ports and budgets: architecture.md ("Blocks", "Clocks, bit order and timing"); levels and bit order:
doc/levels.md; timing table: doc/timing.md. Sizes cite doc/tables/delay_lvt.csv (`make tables-delay`).

## Topology

```
 CK2 ──► ckbuf_h (4 inverters, ~1 UI longer than ckbuf_q) ──► c2 ──► rt2 ×8 (ck2)
 CK4<k> ─► ckbuf_q (2 inverters) ──► c4_k spine ──► mux4q ×6 (ck0..ck3), rt2 / rtb (one phase each)

 m<j>, m<j+4> ─► rt2 #j ─► line j ──┬─► mux main  d<j>
 (j = 0..3, per slice)              ├─► mux post  d<j+1>     (post d0 = rtb: line 3, 4 UI later)
                                    └─► mux pre   d<j-1>     (pre d3 = line 0's next symbol)
```

- **rt2** (60 devices): while ck2 is high, da is selected and a static latch follows db; ck2 falling closes the
  latch and selects the held db. A positive-edge C2MOS flop (clocked feedback, so no fight) retimes the
  selection on its CK4 phase. The latch holds db past the CK2 edge that launches the next cycle, so the 16
  lines need to be valid only from ~2 UI to ~5 UI after their launch: the window of launch delay is wide.
- **Retiming phases**: line j is read in three UI (pre, main, post) and changes in the fourth, on the CK4
  edge that closes its last read: line 0 on CK4<2>, line 1 on CK4<3>, line 2 on CK4<0>. Line 3 changes on
  CK4<0> too, one UI before post has read it, and **rtb** (the same flop behind an input inverter) takes it
  on CK4<2> and holds it for post's input 0. So the retiming edges use CK4<0>, <2> and <3> only, and the ck2
  select edges can sit between CK4<0> and CK4<2> (DR-10 asks for ≥ 0.3 UI to the retiming edge: the window is
  0.3 to 1.7 UI after CK4<0>; **ckbuf_h** places ck2 ~0.93 UI after CK4<0> at tt, the middle of it).
- **mux4q** (60 devices): input i is selected while ck<i> and ck<i+3> (= !ck<i+1>) are both high: each branch
  is a tri-state inverter with two clocked devices in series on each side (NMOS ck<i>, ck<i+3>; PMOS
  ck<i+2>, ck<i+1>). The edge that opens branch i is the one that closes branch i-1, so branches hand over
  without a gap. Two identical banks (data, and local complements of the data) drive q and qb through equal
  inverters, so q and qb switch on the same clock edges (no single-to-differential skew).
- **ckbuf_q**: two inverters 4/5 → 20/25 fins, p/n = 5/4 where rise and fall delays match, into ~13 fF
  (six mux4q, rt2/rtb clock pins, 2 fF spine). **ckbuf_h**: three 1-fin inverters each loaded with 1.0 fF
  (delay), then 4/5 fins into the eight rt2 and the 2 fF spine.

What changed from the 28 nm original ("A Study on Low-Power, High-Speed PAM-4 Transmitter with
Current-Driven Feedback Driver", ch. 4.3.3): the original generates the taps in half-rate 2:1 serialisers with
shared flip-flops at CK2/CK2B; here the last stage is quarter-rate (four CK4 phases from the bench), so the
taps are rotated copies of four 4 GHz lines and only one extra retimer a slice (rtb) is needed. Its
tri-state-inverter flip-flops are kept (C2MOS here); the pre-charge/discharge devices of its last-stage mux
are not: the quarter-rate mux's outputs drive only ptap's input inverters (~0.3 fF + 0.5 fF route).

## Figures (tt unless stated; runs in doc/timing.md)

See doc/timing.md for the timing table, the launch window and the corner runs. Summary of `make test-ser`
(tx_ser alone, 0.7 V, 25 °C, lines from flip-flop-like sources, 4 CK2 cycles):

| Figure | Value | Budget / row |
|---|---|---|
| every UI of main/pre/post = symbol n / n+1 / n−1, true and complement | symbols 1..37 right | test-ser |
| open window of the outputs (q − qb ≥ 0.35 V) | ≥ 48.8 ps of 62.5 ps | — |
| tx_ser supply power (clock buffers, retimers, muxes) | 0.25 mW | 2.0 mW (0.9 + 0.5 + 0.6) |
| ckbuf_q phase error, duty | see doc/timing.md | ≤ 2 ps, 50 ± 2 % |
| ck2 at the rt2 after CK4<0> (DR-10) | ~0.93 UI; nearest retiming edge ≥ 0.9 UI away | ≥ 0.3 UI |
| latency, CK2 launch edge → symbol 0 on main | 4 UI + ~41 ps (ckbuf_q + mux4q) | — |
