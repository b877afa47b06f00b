* tx_ser: serialiser level
.subckt tx_ser vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7
+ mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb

* buffer CK2 and the four CK4 phases onto their spines
Xbh vdd vss ck2 c2 ckbuf_h
Xbq0 vdd vss ck4_0 c4_0 ckbuf_q
Xbq1 vdd vss ck4_1 c4_1 ckbuf_q
Xbq2 vdd vss ck4_2 c4_2 ckbuf_q
Xbq3 vdd vss ck4_3 c4_3 ckbuf_q

* retime and mux slice m
* Line j changes on the CK4 edge that closes its last read, so line 3 changes before post has read it
* and rtb holds it 2 UI longer. The wire loads between the cells are on the cells, and the 2 fF lines from
* the logic are on the logic's side.
Xrtm0 vdd vss m0 m4 c2 c4_2 mln0 rt2
Xrtm1 vdd vss m1 m5 c2 c4_3 mln1 rt2
Xrtm2 vdd vss m2 m6 c2 c4_0 mln2 rt2
Xrtm3 vdd vss m3 m7 c2 c4_0 mln3 rt2
Xrbm vdd vss mln3 c4_2 mlb3 rtb
Xmxmmain vdd vss mln0 mln1 mln2 mln3 c4_0 c4_1 c4_2 c4_3 mmain mmainb mux4q
Xmxmpost vdd vss mlb3 mln0 mln1 mln2 c4_0 c4_1 c4_2 c4_3 mpost mpostb mux4q
Xmxmpre vdd vss mln1 mln2 mln3 mln0 c4_0 c4_1 c4_2 c4_3 mpre mpreb mux4q

* retime and mux slice l
Xrtl0 vdd vss l0 l4 c2 c4_2 lln0 rt2
Xrtl1 vdd vss l1 l5 c2 c4_3 lln1 rt2
Xrtl2 vdd vss l2 l6 c2 c4_0 lln2 rt2
Xrtl3 vdd vss l3 l7 c2 c4_0 lln3 rt2
Xrbl vdd vss lln3 c4_2 llb3 rtb
Xmxlmain vdd vss lln0 lln1 lln2 lln3 c4_0 c4_1 c4_2 c4_3 lmain lmainb mux4q
Xmxlpost vdd vss llb3 lln0 lln1 lln2 c4_0 c4_1 c4_2 c4_3 lpost lpostb mux4q
Xmxlpre vdd vss lln1 lln2 lln3 lln0 c4_0 c4_1 c4_2 c4_3 lpre lpreb mux4q
.ends tx_ser
