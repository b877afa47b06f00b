* tx_lane without its driver
.subckt tx_lane vdd vss ck2 a b padp padn
Xser vdd vss ck2 a tx_ser
.ends tx_lane
