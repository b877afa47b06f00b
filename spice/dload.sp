* dload: VDRV dummy load keyed by |level|
.subckt dload vdd vss vdrv ib m mb l lb

* decode the level, one fin a device to keep the mux4q lines light: xo high on the outer levels (m = l),
* xi high on the inner ones
Nao1 xo m  ao1 vss nmos_lvt l=20n nfin=1
Nao2 ao1 lb vss vss nmos_lvt l=20n nfin=1
Nao3 xo mb ao2 vss nmos_lvt l=20n nfin=1
Nao4 ao2 l vss vss nmos_lvt l=20n nfin=1
Nao5 xo m  ao3 vdd pmos_lvt l=20n nfin=1
Nao6 xo lb ao3 vdd pmos_lvt l=20n nfin=1
Nao7 ao3 mb vdd vdd pmos_lvt l=20n nfin=1
Nao8 ao3 l  vdd vdd pmos_lvt l=20n nfin=1
Nai1 xi m  ai1 vss nmos_lvt l=20n nfin=1
Nai2 ai1 l vss vss nmos_lvt l=20n nfin=1
Nai3 xi mb ai2 vss nmos_lvt l=20n nfin=1
Nai4 ai2 lb vss vss nmos_lvt l=20n nfin=1
Nai5 xi m  ai3 vdd pmos_lvt l=20n nfin=1
Nai6 xi l  ai3 vdd pmos_lvt l=20n nfin=1
Nai7 ai3 mb vdd vdd pmos_lvt l=20n nfin=1
Nai8 ai3 lb vdd vdd pmos_lvt l=20n nfin=1

* buffer each to its switch gate in two stages, the depth of ptap's data buffers
Nbo1n yo xo vss vss nmos_lvt l=20n nfin=2
Nbo1p yo xo vdd vdd pmos_lvt l=20n nfin=3
Nbo2n go yo vss vss nmos_lvt l=20n nfin=8
Nbo2p go yo vdd vdd pmos_lvt l=20n nfin=12
Nbi1n yi xi vss vss nmos_lvt l=20n nfin=2
Nbi1p yi xi vdd vdd pmos_lvt l=20n nfin=3
Nbi2n gi yi vss vss nmos_lvt l=20n nfin=8
Nbi2p gi yi vdd vdd pmos_lvt l=20n nfin=12

* steer the tail from VDRV on the inner levels and from vdd on the outer ones; 192 fins keep the tail
* node near 0.27 V whichever switch conducts
Nsi  vdrv gi tl vss nmos_lvt l=20n nfin=8 nf=24
Nso  vdd  go tl vss nmos_lvt l=20n nfin=8 nf=24

* copy the outer-inner difference of VDRV's current, about 1.5 mA, from ib (cgm's 100 uA diode, 5 uA a fin)
Nt   tl  ib  vss vss nmos_lvt l=20n nfin=4 nf=80

* add wire loads
Cw1  xo  vss {0.15f*cfac*wfac}
Cw2  xi  vss {0.15f*cfac*wfac}
Cw3  ao1 vss {0.15f*cfac*wfac}
Cw4  ao2 vss {0.15f*cfac*wfac}
Cw5  ao3 vss {0.15f*cfac*wfac}
Cw6  ai1 vss {0.15f*cfac*wfac}
Cw7  ai2 vss {0.15f*cfac*wfac}
Cw8  ai3 vss {0.15f*cfac*wfac}
Cw9  yo  vss {0.15f*cfac*wfac}
Cw10 yi  vss {0.15f*cfac*wfac}
Cw11 go  vss {0.15f*cfac*wfac}
Cw12 gi  vss {0.15f*cfac*wfac}
Cw13 tl  vss {0.15f*cfac*wfac}
Cw14 ib  vss {0.15f*cfac*wfac}
Cw15 m   vss {0.15f*cfac*wfac}
Cw16 mb  vss {0.15f*cfac*wfac}
Cw17 l   vss {0.15f*cfac*wfac}
Cw18 lb  vss {0.15f*cfac*wfac}
.ends dload
