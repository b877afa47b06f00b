# Serialiser and clocks (tx_ser)

tx_ser turns the 16 CK2 lines from the logic into the driver's six full-rate tap signals, main, post and pre
of each slice, true and complement. In each slice four rt2 make four 4 GHz lines from pairs of 2 GHz lines,
an rtb holds line 3 for the post mux, and three mux4q read the lines on the four CK4 phases. ckbuf_h buffers
CK2 to the eight rt2, and four ckbuf_q buffer the CK4 phases onto their spines. You drive CK2 and the four
CK4 phases from the bench, and the lines from the logic's CK2 flops.

The ports, the bit order and the budgets are in the architecture ("Blocks", "Clocks, bit order and timing")
and in "Levels, ports and the signals between them". The margin of every input is in "Serialiser timing".
The figures here are schematic (pre-layout, ngspice on the kit's LVT BSIM-CMG cards) at tt unless a corner
is named, and the sizes come from the delay table that `make tables-delay` writes.

## Topology

```
 CK2 ──► ckbuf_h (4 inverters, ~1 UI longer than ckbuf_q) ──► c2 ──► rt2 ×8 (ck2)
 CK4<k> ─► ckbuf_q (2 inverters) ──► c4_k spine ──► mux4q ×6 (ck0..ck3), rt2 / rtb (one phase each)

 m<j>, m<j+4> ─► rt2 #j ─► line j ──┬─► mux main  d<j>
 (j = 0..3, per slice)              ├─► mux post  d<j+1>     (post d0 = rtb: line 3, 4 UI later)
                                    └─► mux pre   d<j-1>     (pre d3 = line 0's next symbol)
```

- **rt2** (42 devices). While ck2 is high, da is selected and a static latch follows db. When ck2 falls, the
  latch closes and the held db is selected. A positive-edge C2MOS flop with clocked feedback, so that
  nothing fights, retimes the selection on its CK4 phase. The latch holds db past the CK2 edge that
  launches the next cycle, so the 16 lines need to be valid only from about 2 UI to about 5 UI after their
  launch, which makes the window of launch delay wide.
- **Retiming phases.** Line j is read in three UI (pre, main, post) and changes in the fourth, on the CK4
  edge that closes its last read. Line 0 changes on CK4<2>, line 1 on CK4<3> and line 2 on CK4<0>. Line 3
  changes on CK4<0> too, one UI before post has read it, so **rtb** (the same flop behind an input inverter)
  takes it on CK4<2> and holds it for post's input 0. The retiming edges therefore use CK4<0>, <2> and <3>
  only, and the ck2 select edges sit between CK4<0> and CK4<2>. DR-10 asks for at least 0.3 UI between a
  select edge and a retiming edge, which gives a window of 0.3 to 1.7 UI after CK4<0>. **ckbuf_h** places
  ck2 inside that window at every corner (Results below), early enough for the select to reach rt2 #0's
  flop before CK4<2> samples it.
- **mux4q** (76 devices). Input i is selected while ck<i> and ck<i+3> (the complement of ck<i+1>) are both
  high. Each branch is a tri-state inverter with two clocked devices in series on each side (NMOS ck<i> and
  ck<i+3>, PMOS ck<i+2> and ck<i+1>). The edge that opens branch i closes branch i-1, so the branches hand
  over without a gap. Two identical banks, one for the data and one for their local complements, drive q
  and qb through equal inverters, so q and qb switch on the same clock edges and no single-to-differential
  skew arises. In each branch a 1-fin holder drives the data node of the stack that the data turns off to
  the value that the other stack pulls the output to. The branch then brings no charge from 4 UI earlier
  onto the output when it opens.
- **ckbuf_q** has two inverters of 4/5 and 20/25 fins. Their p/n ratio of 5/4 equalises the rise and fall
  delays. It drives about 13 fF (six mux4q, the rt2 and rtb clock pins and the 2 fF spine). **ckbuf_h** has
  three 1-fin inverters, each loaded with 0.6 fF for delay, and then 4/5 fins into the eight rt2 and the
  2 fF spine.

### What changed from the 28 nm original

The original ("A Study on Low-Power, High-Speed PAM-4 Transmitter with Current-Driven Feedback Driver",
ch. 4.3.3) generates the taps in half-rate 2:1 serialisers with shared flip-flops on CK2 and CK2B. Here the
last stage is quarter-rate on the four CK4 phases from the bench, so the taps are rotated copies of four
4 GHz lines, and only one extra retimer a slice (rtb) is needed. The tri-state-inverter flip-flops are kept
as C2MOS. The pre-charge and discharge devices of the original's last-stage mux are left out, because the
quarter-rate mux drives only ptap's input inverters (about 0.3 fF and a 0.5 fF route).

## Results

`make test-ser` runs tx_ser alone at tt, and `make ser-corners` at every corner (bench/ser/run_ser.py). The
lines come from flip-flop-like sources launched 43 ps after the CK2 edge for 3 CK2 cycles, and the outputs
drive ptap-sized input inverters. ser_check checks every UI of symbols 1 to 29, ser_edges the edges, and
.meas the clocks. Every row passes at every corner. The figures are those of mux4q with its holders
("Data-dependent timing and the mux4q holders" below).

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget / row |
|---|---|---|---|---|---|
| main/pre/post = symbol n / n+1 / n−1 in every UI, q and qb | right | right | right | right | test-ser |
| narrowest open window of an output (q − qb ≥ 0.35 V), ps | 55.5 | 49.0 | 53.8 | 57.3 | — |
| slowest mux4q output edge 20-80 %, ps | 7.0 | 10.4 | 8.4 | 5.2 | ≤ 21.9 (0.35 UI) at ss |
| ckbuf_q phase error (spread of the four delays), ps | 0.68 | 0.87 | 0.73 | 0.58 | ≤ 2 |
| ckbuf_q duty, % | 50.07-50.10 | 50.35-50.39 | 50.07-50.11 | 49.98-50.01 | 50 ± 2 |
| ck2 at the rt2 after CK4<0>, rising / falling, UI | 0.71 / 0.77 | 1.08 / 1.19 | 0.97 / 1.05 | 0.48 / 0.52 | 0.3..1.7 (DR-10) |
| nearest retiming edge from a ck2 select edge, UI | 0.71 | 0.81 | 0.95 | 0.48 | ≥ 0.3 (DR-10) |
| tx_ser supply power, mW | 0.27 | 0.24 | 0.22 | 0.32 | 2.0 (clocks 0.9, retimers 0.5, muxes 0.6) |

Symbol j of the cycle launched on a CK2 edge is on main in UI 4 + j after that edge, on pre one UI earlier
and on post one UI later. The output's open window starts 41 ps after the nominal UI start at tt (ckbuf_q
15 ps, mux4q clock to output about 22 ps, and the swing to 0.35 V differential), 56 ps at ss_hot and 33 ps
at ff_cold.

| Cell | Devices | Fins | In tx_ser |
|---|---|---|---|
| ckbuf_q | 4 | 54 | 4 |
| ckbuf_h | 8, and three 0.6 fF capacitors | 15 | 1 |
| rt2 | 42 | 71 | 8 |
| rtb | 24 | 39 | 2 |
| mux4q | 76 | 210 | 6 |

Every rt2, rtb and mux4q input meets its setup and hold goal at all four corners and at tt with every wire
load doubled, and the window of launch delay is given in "Serialiser timing" (doc/ser_timing.png).

When the lines come from kit flip-flops as in the lane (DFFHQNx1, copied at run time by bench/kitcells.py,
clocked by the bench's CK2 behind 150 Ω, 2.0 fF routes), `python3 bench/ser/run_ser.py build/meas tt DIR
--cycles 3 --src kit` passes at tt with symbols 1 to 29 right and a narrowest window of 48.8 ps. The
flip-flops launch 48.4 ps after the CK2 edge, inside the launch window. That run takes about ten times as
long as the test, so the test uses flip-flop-like sources.

The launch window and the kit flip-flop run were made at tt only.

## Data-dependent timing and the mux4q holders

Before its holders, mux4q had 60 devices, and an output edge came 3 to 4 ps later when its branch had held
the opposite value 4 UI earlier. The data node of the stack that the data turned off floated with that
value. In the lane this spread reached the far end as a loss of eye (the third attempt on eye_height). The
holders changed these figures:

| Figure | Before | With holders | Run |
|---|---|---|---|
| spread of the output edges against the UI grid, ss_hot | 10.4-11.2 ps p-p | 3.1 ps p-p (0.8 ps rms) | tx_ser alone, `bench/ser/ser_tb.py DIR --cycles 12 --src pwl --launch 30`, ngspice in DIR |
| output edge 20-80 %, ss_hot, same run | 11.3 ps | 10.2 ps | same |
| narrowest open window, tt / ss_hot / ss_cold / ff_cold | 48.8 / 41.0 / 46.0 / 52.5 ps | 55.5 / 49.0 / 53.8 / 57.3 ps | `make test-ser`, and `make ser-corners`' command at each corner |
| tx_ser supply power, tt | 0.25 mW | 0.27 mW | `make test-ser` |
| least hold / setup margin, ss_hot | 33.1 / 41.6 ps | 33.8 / 35.9 ps (pre d0, d1, d3) | `python3 bench/ser/timing.py build/meas ss_hot DIR OUT --skip-launch` |
| least hold / setup margin, ff_cold | 20.3 / 49.7 ps | 20.6 / 46.5 ps | same at ff_cold |
| least hold / setup margin, tt | 24.2 / 46.3 ps | 27.2 / 43.1 ps | same at tt |

No margin is below 0.15 UI in any of these timing runs. The holders load each data line with two more fins,
which costs the pre inputs about 6 ps of setup at ss_hot. The launch window, the kit flip-flop run and the
wire-load study were not rerun with the holders, and the crossed corners below were.

## Crossed corners

`make sweep-cross-ser` runs the tx_ser test once at each crossing of supply, temperature and spread that the
specification's ranges allow, each with its own corner header, as `make sweep-cross-drv` does. Every
crossing passes with mux4q's holders in. Symbols 1 to 29 are right on all six taps, and the mux4q edges
stay far inside the 0.35 UI limit. Note that the run prints "tx_ser at tt", because tt names only the
cells' corner while the header is the crossing's.

| Crossing | ckbuf_q phase error (ps) | duty (%) | DR-10 distance (UI) | slowest output edge, 20-80 % (ps) | narrowest open window (ps) |
|---|---|---|---|---|---|
| ss, 0.735 V, −20 °C, rfac 0.8, cfac 1.1 | 0.68 | 50.03-50.07 | 0.864 | 7.6 | 55.0 |
| ff, 0.665 V, 105 °C, rfac 0.8, cfac 0.9 | 0.71 | 50.10-50.16 | 0.594 | 6.8 | 55.3 |
| ss, 0.665 V, 105 °C, rfac 0.8, cfac 0.9 | 0.88 | 50.32-50.37 | 0.916 | 9.5 | 51.5 |
| ff, 0.735 V, −20 °C, rfac 1.2, cfac 1.1 | 0.58 | 49.99-50.02 | 0.563 | 5.6 | 56.8 |
