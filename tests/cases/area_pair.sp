* area test: an inverter pair placed once at ng = 3
.subckt pair vdd vss a y ng=1
.param unit=4
Nn y a vss vss nmos_lvt l=20n nfin={unit} nf={ng>2 ? 5 : 1}
Np y a vdd vdd pmos_lvt l=20n nfin=6 nf={2*ng}
Cm a y {1.5p*cfac}
Cw y vss {0.15f*cfac*wfac}
.ends pair

Xp vdd vss in out pair ng=3
