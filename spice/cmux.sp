* cmux: trim current steering, input select and sampling
.subckt cmux vdd vss sel0 sel1 sel2 ph0 ph1 itrim rref rext padp padn vdrv vdac inp inn

* invert the select and phase bits
Ni0n s0b  sel0 vss  vss nmos_lvt l=20n nfin=1
Ni0p s0b  sel0 vdd  vdd pmos_lvt l=20n nfin=1
Ni1n s1b  sel1 vss  vss nmos_lvt l=20n nfin=1
Ni1p s1b  sel1 vdd  vdd pmos_lvt l=20n nfin=1
Ni2n s2b  sel2 vss  vss nmos_lvt l=20n nfin=1
Ni2p s2b  sel2 vdd  vdd pmos_lvt l=20n nfin=1
Ni3n s0   s0b  vss  vss nmos_lvt l=20n nfin=1
Ni3p s0   s0b  vdd  vdd pmos_lvt l=20n nfin=1
Ni4n s1   s1b  vss  vss nmos_lvt l=20n nfin=1
Ni4p s1   s1b  vdd  vdd pmos_lvt l=20n nfin=1
Ni5n s2   s2b  vss  vss nmos_lvt l=20n nfin=1
Ni5p s2   s2b  vdd  vdd pmos_lvt l=20n nfin=1
Ni6n p1b  ph1  vss  vss nmos_lvt l=20n nfin=1
Ni6p p1b  ph1  vdd  vdd pmos_lvt l=20n nfin=1
Ni7n p0b  ph0  vss  vss nmos_lvt l=20n nfin=1
Ni7p p0b  ph0  vdd  vdd pmos_lvt l=20n nfin=1

* decode sel 1 (R_REF)
Na1a d1b  s2b  a1x  vss nmos_lvt l=20n nfin=2
Na1b a1x  s1b  a1y  vss nmos_lvt l=20n nfin=2
Na1c a1y  s0   vss  vss nmos_lvt l=20n nfin=2
Na1d d1b  s2b  vdd  vdd pmos_lvt l=20n nfin=1
Na1e d1b  s1b  vdd  vdd pmos_lvt l=20n nfin=1
Na1f d1b  s0   vdd  vdd pmos_lvt l=20n nfin=1
No1n d1   d1b  vss  vss nmos_lvt l=20n nfin=2
No1p d1   d1b  vdd  vdd pmos_lvt l=20n nfin=2

* decode sel 2 (REXT)
Na2a d2b  s2b  a2x  vss nmos_lvt l=20n nfin=2
Na2b a2x  s1   a2y  vss nmos_lvt l=20n nfin=2
Na2c a2y  s0b  vss  vss nmos_lvt l=20n nfin=2
Na2d d2b  s2b  vdd  vdd pmos_lvt l=20n nfin=1
Na2e d2b  s1   vdd  vdd pmos_lvt l=20n nfin=1
Na2f d2b  s0b  vdd  vdd pmos_lvt l=20n nfin=1
No2n d2   d2b  vss  vss nmos_lvt l=20n nfin=2
No2p d2   d2b  vdd  vdd pmos_lvt l=20n nfin=2

* decode sel 3 (padp)
Na3a d3b  s2b  a3x  vss nmos_lvt l=20n nfin=2
Na3b a3x  s1   a3y  vss nmos_lvt l=20n nfin=2
Na3c a3y  s0   vss  vss nmos_lvt l=20n nfin=2
Na3d d3b  s2b  vdd  vdd pmos_lvt l=20n nfin=1
Na3e d3b  s1   vdd  vdd pmos_lvt l=20n nfin=1
Na3f d3b  s0   vdd  vdd pmos_lvt l=20n nfin=1
No3n d3   d3b  vss  vss nmos_lvt l=20n nfin=2
No3p d3   d3b  vdd  vdd pmos_lvt l=20n nfin=2

* decode sel 4 (padn)
Na4a d4b  s2   a4x  vss nmos_lvt l=20n nfin=2
Na4b a4x  s1b  a4y  vss nmos_lvt l=20n nfin=2
Na4c a4y  s0b  vss  vss nmos_lvt l=20n nfin=2
Na4d d4b  s2   vdd  vdd pmos_lvt l=20n nfin=1
Na4e d4b  s1b  vdd  vdd pmos_lvt l=20n nfin=1
Na4f d4b  s0b  vdd  vdd pmos_lvt l=20n nfin=1
No4n d4   d4b  vss  vss nmos_lvt l=20n nfin=2
No4p d4   d4b  vdd  vdd pmos_lvt l=20n nfin=2

* decode sel 5 (VDRV/2)
Na5a d5b  s2   a5x  vss nmos_lvt l=20n nfin=2
Na5b a5x  s1b  a5y  vss nmos_lvt l=20n nfin=2
Na5c a5y  s0   vss  vss nmos_lvt l=20n nfin=2
Na5d d5b  s2   vdd  vdd pmos_lvt l=20n nfin=1
Na5e d5b  s1b  vdd  vdd pmos_lvt l=20n nfin=1
Na5f d5b  s0   vdd  vdd pmos_lvt l=20n nfin=1
No5n d5   d5b  vss  vss nmos_lvt l=20n nfin=2
No5p d5   d5b  vdd  vdd pmos_lvt l=20n nfin=2

* decode the dump: the trim current goes to neither resistor
Nm1n dmb  d1b  dmx  vss nmos_lvt l=20n nfin=2
Nm2n dmx  d2b  vss  vss nmos_lvt l=20n nfin=2
Nm1p dmb  d1b  vdd  vdd pmos_lvt l=20n nfin=1
Nm2p dmb  d2b  vdd  vdd pmos_lvt l=20n nfin=1
Nmon dm   dmb  vss  vss nmos_lvt l=20n nfin=2
Nmop dm   dmb  vdd  vdd pmos_lvt l=20n nfin=2

* decode idle: sel 0 and ph 0
Na0a d0   sel0 vss  vss nmos_lvt l=20n nfin=1
Na0b d0   sel1 vss  vss nmos_lvt l=20n nfin=1
Na0c d0   sel2 vss  vss nmos_lvt l=20n nfin=1
Na0d d0   sel0 a0x  vdd pmos_lvt l=20n nfin=1
Na0e a0x  sel1 a0y  vdd pmos_lvt l=20n nfin=1
Na0f a0y  sel2 vdd  vdd pmos_lvt l=20n nfin=1
Nidn idb  d0   idx  vss nmos_lvt l=20n nfin=2
Nidm idx  p0b  idy  vss nmos_lvt l=20n nfin=2
Nidl idy  p1b  vss  vss nmos_lvt l=20n nfin=2
Nidp idb  d0   vdd  vdd pmos_lvt l=20n nfin=1
Nido idb  p0b  vdd  vdd pmos_lvt l=20n nfin=1
Nidq idb  p1b  vdd  vdd pmos_lvt l=20n nfin=1

* decode ph 1 (sample) or idle, and ph 3 (ldac)
Np1a spb  ph0  spx  vss nmos_lvt l=20n nfin=2
Np1b spx  p1b  vss  vss nmos_lvt l=20n nfin=2
Np1c spb  ph0  vdd  vdd pmos_lvt l=20n nfin=1
Np1d spb  p1b  vdd  vdd pmos_lvt l=20n nfin=1
Nspn sp   spb  spy  vss nmos_lvt l=20n nfin=4
Nspm spy  idb  vss  vss nmos_lvt l=20n nfin=4
Nspp sp   spb  vdd  vdd pmos_lvt l=20n nfin=2
Nspq sp   idb  vdd  vdd pmos_lvt l=20n nfin=2
Np3a dab  ph0  dax  vss nmos_lvt l=20n nfin=2
Np3b dax  ph1  vss  vss nmos_lvt l=20n nfin=2
Np3c dab  ph0  vdd  vdd pmos_lvt l=20n nfin=1
Np3d dab  ph1  vdd  vdd pmos_lvt l=20n nfin=1
Ndan da   dab  vss  vss nmos_lvt l=20n nfin=2
Ndap da   dab  vdd  vdd pmos_lvt l=20n nfin=2

* steer the one trim current; each path sits near 0.1 V, so the source never leaves saturation
Nc1  itrim d1   rref vss nmos_lvt l=20n nfin=4 nf=2
Nc2  itrim d2   rext vss nmos_lvt l=20n nfin=4 nf=2
Nc3  itrim dm   dmp  vss nmos_lvt l=20n nfin=4 nf=2
Rdm  dmp   vss  {1k*rfac}

* hold the trim current's node while the switches hand over, so that the source never leaves saturation
Cit  itrim vss  {50f*cfac}

* divide VDRV by two; 1 pF keeps the comparator's kick off the divider
Rh1  vdrv  vh   {20k*rfac}
Rh2  vh    vss  {20k*rfac}
Ch   vh    vss  {1p*cfac}

* select onto inp; the sense taps are apart from the current path, so no switch drop enters
Nt1n inp   d1   rref vss nmos_lvt l=20n nfin=4
Nt1p inp   d1b  rref vdd pmos_lvt l=20n nfin=4
Nt2n inp   d2   rext vss nmos_lvt l=20n nfin=4
Nt2p inp   d2b  rext vdd pmos_lvt l=20n nfin=4
Nt3n inp   d3   padp vss nmos_lvt l=20n nfin=4
Nt3p inp   d3b  padp vdd pmos_lvt l=20n nfin=4
Nt4n inp   d4   padn vss nmos_lvt l=20n nfin=4
Nt4p inp   d4b  padn vdd pmos_lvt l=20n nfin=4
Nt5n inp   d5   vh   vss nmos_lvt l=20n nfin=4
Nt5p inp   d5b  vh   vdd pmos_lvt l=20n nfin=4

* tie inp to vss with sel 0, where every select switch is off and inp would float on leakage
Nrs  inp   d0   vss  vss nmos_lvt l=20n nfin=1

* sample inp onto inn in phase 1; the sampled voltages sit below 0.3 V, so an NMOS switch is enough
* The switch is on while idle too, so that inn and the hold capacitor follow inp to vss and nothing is left
* to leakage; a reset device on the hold node itself would add its leakage to every held sample.
Nsa  inn   sp   inp  vss nmos_lvt l=20n nfin=4

* hold the sample on 1 pF, taken off inn in phase 3 so that ldac drives only the comparator
Nhn  inn   dab  hold vss nmos_lvt l=20n nfin=4 nf=2
Nhp  inn   da   hold vdd pmos_lvt l=20n nfin=4 nf=2
Cs   hold  vss  {1p*cfac}

* connect ldac in phase 3 through two switches in series, which cut the leakage into a held sample
Nd1n inn   da   dx   vss nmos_lvt l=20n nfin=2
Nd1p inn   dab  dx   vdd pmos_lvt l=20n nfin=2
Nd2n dx    da   vdac vss nmos_lvt l=20n nfin=2
Nd2p dx    dab  vdac vdd pmos_lvt l=20n nfin=2

* add wire loads
Cw4   s0b   vss {0.15f*cfac*wfac}
Cw5   s1b   vss {0.15f*cfac*wfac}
Cw6   s2b   vss {0.15f*cfac*wfac}
Cw7   s0    vss {0.15f*cfac*wfac}
Cw8   s1    vss {0.15f*cfac*wfac}
Cw9   s2    vss {0.15f*cfac*wfac}
Cw10  p1b   vss {0.15f*cfac*wfac}
Cw11  a1x   vss {0.15f*cfac*wfac}
Cw12  a1y   vss {0.15f*cfac*wfac}
Cw13  d1b   vss {0.15f*cfac*wfac}
Cw14  d1    vss {0.15f*cfac*wfac}
Cw15  a2x   vss {0.15f*cfac*wfac}
Cw16  a2y   vss {0.15f*cfac*wfac}
Cw17  d2b   vss {0.15f*cfac*wfac}
Cw18  d2    vss {0.15f*cfac*wfac}
Cw19  a3x   vss {0.15f*cfac*wfac}
Cw20  a3y   vss {0.15f*cfac*wfac}
Cw21  d3b   vss {0.15f*cfac*wfac}
Cw22  d3    vss {0.15f*cfac*wfac}
Cw23  a4x   vss {0.15f*cfac*wfac}
Cw24  a4y   vss {0.15f*cfac*wfac}
Cw25  d4b   vss {0.15f*cfac*wfac}
Cw26  d4    vss {0.15f*cfac*wfac}
Cw27  a5x   vss {0.15f*cfac*wfac}
Cw28  a5y   vss {0.15f*cfac*wfac}
Cw29  d5b   vss {0.15f*cfac*wfac}
Cw30  d5    vss {0.15f*cfac*wfac}
Cw31  dmb   vss {0.15f*cfac*wfac}
Cw32  dmx   vss {0.15f*cfac*wfac}
Cw33  dm    vss {0.15f*cfac*wfac}
Cw34  spb   vss {0.15f*cfac*wfac}
Cw35  spx   vss {0.15f*cfac*wfac}
Cw36  sp    vss {0.15f*cfac*wfac}
Cw58  p0b   vss {0.15f*cfac*wfac}
Cw59  d0    vss {0.15f*cfac*wfac}
Cw60  a0x   vss {0.15f*cfac*wfac}
Cw61  a0y   vss {0.15f*cfac*wfac}
Cw62  idb   vss {0.15f*cfac*wfac}
Cw63  idx   vss {0.15f*cfac*wfac}
Cw64  idy   vss {0.15f*cfac*wfac}
Cw65  spy   vss {0.15f*cfac*wfac}
Cw37  dab   vss {0.15f*cfac*wfac}
Cw38  dax   vss {0.15f*cfac*wfac}
Cw39  da    vss {0.15f*cfac*wfac}
Cw40  dmp   vss {0.15f*cfac*wfac}
Cw41  vh    vss {0.15f*cfac*wfac}
Cw42  hold  vss {0.15f*cfac*wfac}
Cw43  dx    vss {0.15f*cfac*wfac}
Cw44  itrim vss {0.15f*cfac*wfac}
Cw45  rref  vss {0.15f*cfac*wfac}
Cw46  rext  vss {0.15f*cfac*wfac}
Cw47  padp  vss {0.15f*cfac*wfac}
Cw48  padn  vss {0.15f*cfac*wfac}
Cw49  vdrv  vss {0.15f*cfac*wfac}
Cw50  vdac  vss {0.15f*cfac*wfac}
Cw51  inp   vss {0.15f*cfac*wfac}
Cw52  inn   vss {0.15f*cfac*wfac}
Cw53  sel0  vss {0.15f*cfac*wfac}
Cw54  sel1  vss {0.15f*cfac*wfac}
Cw55  sel2  vss {0.15f*cfac*wfac}
Cw56  ph0   vss {0.15f*cfac*wfac}
Cw57  ph1   vss {0.15f*cfac*wfac}
.ends cmux
