* tx_ser: the serialiser level: ckbuf_h, ckbuf_q x 4, rt2 x 8, rtb x 2, mux4q x 6 (doc/levels.md; blocks and
* budgets: architecture.md, "Blocks"; timing: "Clocks, bit order and timing" and DR-10; doc/ser.md,
* doc/timing.md). UI = 62.5 ps, t = 0 at a CK2 rising edge at the bench (a CK4<0> rising edge too).
* Lines: rt2 #j of a slice takes symbol j (da = m<j>) and symbol j+4 (db = m<j+4>) of a CK2 cycle and holds each
* on line j for 4 UI. Line j is read in three UI (pre, main, post), so it changes in the fourth, on the CK4
* edge that closes its last read: line 0 on CK4<2> (at 2 and 6 UI), line 1 on CK4<3> (3, 7), line 2 on CK4<0>
* (4, 8). Line 3 changes on CK4<0> (4, 8) as well, one UI before post has read it; rtb takes it on CK4<2>
* (6, 10) and holds it for the post mux (3-). So the retiming edges use CK4<0>, <2> and <3> only, ckbuf_h
* places CK2 0.7 UI after CK4<0> at the rt2 (0.5 to 1.2 UI over the corners), and no select edge comes within
* 0.3 UI of a retiming edge (DR-10).
* Muxes (input i in UI i): main (0,1,2,3); post (3- from rtb, 0, 1, 2); pre (1, 2, 3, 0+).
* Latency: symbol j (0..7) of the cycle launched at t = 0 is on main in UI 4 + j, i.e. from 4 UI (250 ps)
* after the launching CK2 edge plus ckbuf_q and mux4q (its output is open from 41 ps into that UI at tt,
* doc/ser.md); pre shows it one UI earlier and post one UI later. The 16 lines must carry a cycle's value
* from its first sample (rt2 #0's da on CK4<2>, 2 UI after the edge, less rt2's setup: the new value must be
* on the lines by ~+115 ps) until the db latches close (CK2 falling at the rt2, ~4 UI + 64 ps: the old value
* must stay until ~+310 ps); so their launch delay may lie from -197 to +118 ps of the CK2 edge at the
* bench (measured at tt: doc/timing.md).
* Wire loads of the routes between the cells are on the cells (rt2/rtb q 1.0 fF, ckbuf spines 2.0 fF, mux4q
* outputs 0.5 fF); the logic -> rt2 lines (2.0 fF) are on the logic's side.
.subckt tx_ser vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7
+ mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb
* clocks: CK2 to the rt2 spine c2, the four CK4 phases to the spines c4_0..c4_3
Xbh vdd vss ck2 c2 ckbuf_h
Xbq0 vdd vss ck4_0 c4_0 ckbuf_q
Xbq1 vdd vss ck4_1 c4_1 ckbuf_q
Xbq2 vdd vss ck4_2 c4_2 ckbuf_q
Xbq3 vdd vss ck4_3 c4_3 ckbuf_q
* slice m: lines mln0..3, boundary line mlb3
Xrtm0 vdd vss m0 m4 c2 c4_2 mln0 rt2
Xrtm1 vdd vss m1 m5 c2 c4_3 mln1 rt2
Xrtm2 vdd vss m2 m6 c2 c4_0 mln2 rt2
Xrtm3 vdd vss m3 m7 c2 c4_0 mln3 rt2
Xrbm vdd vss mln3 c4_2 mlb3 rtb
Xmxmmain vdd vss mln0 mln1 mln2 mln3 c4_0 c4_1 c4_2 c4_3 mmain mmainb mux4q
Xmxmpost vdd vss mlb3 mln0 mln1 mln2 c4_0 c4_1 c4_2 c4_3 mpost mpostb mux4q
Xmxmpre vdd vss mln1 mln2 mln3 mln0 c4_0 c4_1 c4_2 c4_3 mpre mpreb mux4q
* slice l: lines lln0..3, boundary line llb3
Xrtl0 vdd vss l0 l4 c2 c4_2 lln0 rt2
Xrtl1 vdd vss l1 l5 c2 c4_3 lln1 rt2
Xrtl2 vdd vss l2 l6 c2 c4_0 lln2 rt2
Xrtl3 vdd vss l3 l7 c2 c4_0 lln3 rt2
Xrbl vdd vss lln3 c4_2 llb3 rtb
Xmxlmain vdd vss lln0 lln1 lln2 lln3 c4_0 c4_1 c4_2 c4_3 lmain lmainb mux4q
Xmxlpost vdd vss llb3 lln0 lln1 lln2 c4_0 c4_1 c4_2 c4_3 lpost lpostb mux4q
Xmxlpre vdd vss lln1 lln2 lln3 lln0 c4_0 c4_1 c4_2 c4_3 lpre lpreb mux4q
.ends tx_ser
