* two small levels for the ammeter tests
.subckt tx_ser vdd vss ck2 q
Rs vdd q 1k
.ends tx_ser
.subckt tx_drv vdd vss a b padp padn
Rd vdd padp 1k
.ends tx_drv
