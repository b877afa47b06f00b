* ckbuf_q: CK4 phase buffer
.subckt ckbuf_q vdd vss a y

* invert the phase into the output stage's 2.7 fF, about 6 ps
Nin an a vss vss nmos_lvt l=20n nfin=4
Nip an a vdd vdd pmos_lvt l=20n nfin=5

* drive the spine, about 13 fF (6 mux4q, 4 flop clocks, 2 fF route), with edges near 10 ps
* Both stages take p/n = 5/4, where rise and fall delays are equal, so the buffer keeps the duty cycle.
Non y an vss vss nmos_lvt l=20n nfin=20
Nop y an vdd vdd pmos_lvt l=20n nfin=25

* add wire loads
Cw_an an vss {0.15f*cfac*wfac}
Cw_y y vss {2.0f*cfac*wfac}
.ends ckbuf_q
