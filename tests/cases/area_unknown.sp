* area test: a size that names a parameter nobody sets
.subckt pair vdd vss a y ng=1
Nn y a vss vss nmos_lvt l=20n nfin={nunit*2} nf={ng}
Np y a vdd vdd pmos_lvt l=20n nfin=6 nf={2*ng}
.ends pair

Xp vdd vss in out pair ng=3
