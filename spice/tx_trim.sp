* tx_trim: trim path level
.subckt tx_trim vdd vss itrim rref rext padp padn vdrv sel0 sel1 sel2 ph0 ph1 ck
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 out

* select, steer and sample
Xmux vdd vss sel0 sel1 sel2 ph0 ph1 itrim rref rext padp padn vdrv vdac inp inn cmux

* compare
Xcmp vdd vss ck inp inn out ccomp

* set the compare level from vdd; the logic scales its reads against V(rext)
Xdac vdd vss vdd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 vdac ldac

* add route loads between the cells
Cw1 inp  vss {0.15f*cfac*wfac}
Cw2 inn  vss {0.15f*cfac*wfac}
Cw3 vdac vss {0.15f*cfac*wfac}
.ends tx_trim
