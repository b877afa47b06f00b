* tx_ser stand-in (behavioural, bench only): the serialiser's ports as in the levels note (Levels, tx_ser),
* the function of ckbuf/rt2/rtb/mux4q without their transistors. Used by the lane bench only when asked for
* (bench/lane.py --standin tx_ser); never in the sign-off lane.
* Timing as the real path: the 16 CK2 lines are held on CK2 low (A, symbols 0..7), symbols 4..7 are held
* again on CK2 high (B) so that a CK2 cycle leaves as 8 symbols in the next CK2 cycle: 0..3 while CK2 is high,
* 4..7 while it is low, symbol j of each half in the UI where CK4<j>.!CK4<j+1> (the mux4q rule). The stream
* S is the pre tap (symbol n+1); main and post are S delayed by 1 and 2 UI on matched lossless lines.
.subckt tx_ser vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7
+ mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb
Xm vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 mpre mpreb mmain mmainb mpost mpostb ser8_si
Xl vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 l0 l1 l2 l3 l4 l5 l6 l7 lpre lpreb lmain lmainb lpost lpostb ser8_si
.ends tx_ser

* one slice: 8 lines of a CK2 cycle -> full-rate pre/main/post, true and complement
.subckt ser8_si vdd vss ck2 c0 c1 c2 c3 d0 d1 d2 d3 d4 d5 d6 d7 pre preb main mainb post postb
* switch model: on below/above mid-rail of the clock, 100 ohm on
.model swl_si sw vt=0 vh=0.01 ron=100 roff=1e12
* hold A: tracks while CK2 is low (control = vdd/2 - ck2 > 0), holds while it is high; 5 fF a line
Bl ckl vss V=v(vdd)/2-v(ck2)
S0 d0 a0 ckl vss swl_si
S1 d1 a1 ckl vss swl_si
S2 d2 a2 ckl vss swl_si
S3 d3 a3 ckl vss swl_si
S4 d4 a4 ckl vss swl_si
S5 d5 a5 ckl vss swl_si
S6 d6 a6 ckl vss swl_si
S7 d7 a7 ckl vss swl_si
Ca0 a0 vss 5f
Ca1 a1 vss 5f
Ca2 a2 vss 5f
Ca3 a3 vss 5f
Ca4 a4 vss 5f
Ca5 a5 vss 5f
Ca6 a6 vss 5f
Ca7 a7 vss 5f
* hold B (symbols 4..7): buffered copy of A, tracks while CK2 is high
Bh ckh vss V=v(ck2)-v(vdd)/2
Bb4 ab4 vss V=v(a4)
Bb5 ab5 vss V=v(a5)
Bb6 ab6 vss V=v(a6)
Bb7 ab7 vss V=v(a7)
S4b ab4 b4 ckh vss swl_si
S5b ab5 b5 ckh vss swl_si
S6b ab6 b6 ckh vss swl_si
S7b ab7 b7 ckh vss swl_si
Cb4 b4 vss 5f
Cb5 b5 vss 5f
Cb6 b6 vss 5f
Cb7 b7 vss 5f
* the 8:1 selection: CK2 high -> A0..A3, low -> B4..B7; UI j of a half where CK4<j> high and CK4<j+1> low
Bsel s vss V=u(v(ck2)-v(vdd)/2)*(
+   v(a0)*u(v(c0)-v(vdd)/2)*u(v(vdd)/2-v(c1)) + v(a1)*u(v(c1)-v(vdd)/2)*u(v(vdd)/2-v(c2))
+ + v(a2)*u(v(c2)-v(vdd)/2)*u(v(vdd)/2-v(c3)) + v(a3)*u(v(c3)-v(vdd)/2)*u(v(vdd)/2-v(c0)))
+ + u(v(vdd)/2-v(ck2))*(
+   v(b4)*u(v(c0)-v(vdd)/2)*u(v(vdd)/2-v(c1)) + v(b5)*u(v(c1)-v(vdd)/2)*u(v(vdd)/2-v(c2))
+ + v(b6)*u(v(c2)-v(vdd)/2)*u(v(vdd)/2-v(c3)) + v(b7)*u(v(c3)-v(vdd)/2)*u(v(vdd)/2-v(c0)))
* edges: 8 ps RC (20-80 % about 11 ps)
Rs s sf 1k
Cs sf vss 8f
* taps: pre = S, main = S one UI later, post = two UI later (matched 50 ohm lines)
Bt0 t0 vss V=v(sf)
T1 t0 vss t1 vss z0=50 td=62.5p
Rt1 t1 vss 50
Bt1 t1b vss V=v(t1)
T2 t1b vss t2 vss z0=50 td=62.5p
Rt2 t2 vss 50
Bo1 pre vss V=v(sf)
Bo2 preb vss V=v(vdd)-v(sf)
Bo3 main vss V=v(t1)
Bo4 mainb vss V=v(vdd)-v(t1)
Bo5 post vss V=v(t2)
Bo6 postb vss V=v(vdd)-v(t2)
.ends ser8_si
