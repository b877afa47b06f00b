* tx_lane whose driver takes its supply from another net
.subckt tx_lane vdd vss ck2 a b padp padn vdrv
Xser vdd vss ck2 a tx_ser
Xdrv vdrv vss a b padp padn tx_drv
.ends tx_lane
