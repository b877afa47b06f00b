* ckbuf_q: one CK4 phase buffer, bench phase in at a, the phase's spine out at y (architecture.md, "Blocks":
* 4 x 0.2 mW at tt; "Clocks": phase error after ckbuf_q <= 2 ps, duty 50 +/- 2 %). Two inverters, so y is in
* phase with a; both tapered by ~5 and sized p/n = 5/4, where rise and fall delays are equal (rows 29, 36), so
* the buffer bends the duty cycle little. The spine feeds 6 mux4q (28 gate fins each, ~1.7 fF), up to 4 rt2
* or rtb clock pins (~0.4 fF each) and its 2 fF route: ~13 fF.
* Sizes: doc/tables/delay_lvt.csv (rows cited as "row n", tt), gates 0.06 fF a fin (doc/tables/gmid_lvt.csv).
.subckt ckbuf_q vdd vss a y
* input stage: 9 fins (0.54 fF) behind the bench's 150 ohm (0.1 ps), into the output stage's 2.7 fF + wire
* (row 29, inv 4/5 into 2 fF: 6.2 ps)
Nin an a vss vss nmos_lvt l=20n nfin=4
Nip an a vdd vdd pmos_lvt l=20n nfin=5
* output stage: 20/25 fins into ~13 fF, an edge of ~10 ps at the mux4q clock gates (row 37, inv 8/10 into
* 5 fF: 7.2 ps, 8 ps edges; 2.5 x that size into 2.6 x that load)
Non y an vss vss nmos_lvt l=20n nfin=20
Nop y an vdd vdd pmos_lvt l=20n nfin=25
* wire loads (architecture.md): 0.15 fF on the local net, the 2.0 fF CK4 spine on y
Cw_an an vss {0.15f*cfac*wfac}
Cw_y y vss {2.0f*cfac*wfac}
.ends ckbuf_q
