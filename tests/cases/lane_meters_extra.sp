* tx_lane with a decoupling capacitor on vdd outside the levels
.subckt tx_lane vdd vss ck2 a b padp padn
Xser vdd vss ck2 a tx_ser
Xdrv vdd vss a b padp padn tx_drv
Cdec vdd vss 1p
.ends tx_lane
