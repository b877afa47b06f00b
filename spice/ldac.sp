* ldac: level-measurement DAC, 11-bit R-2R
.subckt ldac vdd vss vtop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 out

* buffer each code bit; the second inverter is the leg switch, run from vtop. PMOS 88 : NMOS 64 fins
* match their on-resistance (82 ohm at tt); each leg resistor gives
* up those 82 ohm, so that the legs stay at twice the series resistors
Nb0n  cb0  code0 vss  vss  nmos_lvt l=20n nfin=1
Nb0p  cb0  code0 vdd  vdd  pmos_lvt l=20n nfin=1
Nw0n  w0   cb0   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw0p  w0   cb0   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb1n  cb1  code1 vss  vss  nmos_lvt l=20n nfin=1
Nb1p  cb1  code1 vdd  vdd  pmos_lvt l=20n nfin=1
Nw1n  w1   cb1   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw1p  w1   cb1   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb2n  cb2  code2 vss  vss  nmos_lvt l=20n nfin=1
Nb2p  cb2  code2 vdd  vdd  pmos_lvt l=20n nfin=1
Nw2n  w2   cb2   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw2p  w2   cb2   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb3n  cb3  code3 vss  vss  nmos_lvt l=20n nfin=1
Nb3p  cb3  code3 vdd  vdd  pmos_lvt l=20n nfin=1
Nw3n  w3   cb3   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw3p  w3   cb3   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb4n  cb4  code4 vss  vss  nmos_lvt l=20n nfin=1
Nb4p  cb4  code4 vdd  vdd  pmos_lvt l=20n nfin=1
Nw4n  w4   cb4   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw4p  w4   cb4   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb5n  cb5  code5 vss  vss  nmos_lvt l=20n nfin=1
Nb5p  cb5  code5 vdd  vdd  pmos_lvt l=20n nfin=1
Nw5n  w5   cb5   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw5p  w5   cb5   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb6n  cb6  code6 vss  vss  nmos_lvt l=20n nfin=1
Nb6p  cb6  code6 vdd  vdd  pmos_lvt l=20n nfin=1
Nw6n  w6   cb6   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw6p  w6   cb6   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb7n  cb7  code7 vss  vss  nmos_lvt l=20n nfin=1
Nb7p  cb7  code7 vdd  vdd  pmos_lvt l=20n nfin=1
Nw7n  w7   cb7   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw7p  w7   cb7   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb8n  cb8  code8 vss  vss  nmos_lvt l=20n nfin=1
Nb8p  cb8  code8 vdd  vdd  pmos_lvt l=20n nfin=1
Nw8n  w8   cb8   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw8p  w8   cb8   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb9n  cb9  code9 vss  vss  nmos_lvt l=20n nfin=1
Nb9p  cb9  code9 vdd  vdd  pmos_lvt l=20n nfin=1
Nw9n  w9   cb9   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw9p  w9   cb9   vtop vtop pmos_lvt l=20n nfin=4 nf=22
Nb10n  cb10  code10 vss  vss  nmos_lvt l=20n nfin=1
Nb10p  cb10  code10 vdd  vdd  pmos_lvt l=20n nfin=1
Nw10n  w10   cb10   vss  vss  nmos_lvt l=20n nfin=4 nf=16
Nw10p  w10   cb10   vtop vtop pmos_lvt l=20n nfin=4 nf=22

* terminate the ladder through a switch held on, matching the legs
Nwtn  wt   vdd     vss  vss  nmos_lvt l=20n nfin=4 nf=16
Rt    n0   wt   {(200k-82)*rfac}

* ladder, R = 100 kohm
Rl0   n0   w0   {(200k-82)*rfac}
Rl1   n1   w1   {(200k-82)*rfac}
Rl2   n2   w2   {(200k-82)*rfac}
Rl3   n3   w3   {(200k-82)*rfac}
Rl4   n4   w4   {(200k-82)*rfac}
Rl5   n5   w5   {(200k-82)*rfac}
Rl6   n6   w6   {(200k-82)*rfac}
Rl7   n7   w7   {(200k-82)*rfac}
Rl8   n8   w8   {(200k-82)*rfac}
Rl9   n9   w9   {(200k-82)*rfac}
Rl10   out   w10   {(200k-82)*rfac}
Rs0   n0   n1   {100k*rfac}
Rs1   n1   n2   {100k*rfac}
Rs2   n2   n3   {100k*rfac}
Rs3   n3   n4   {100k*rfac}
Rs4   n4   n5   {100k*rfac}
Rs5   n5   n6   {100k*rfac}
Rs6   n6   n7   {100k*rfac}
Rs7   n7   n8   {100k*rfac}
Rs8   n8   n9   {100k*rfac}
Rs9   n9   out   {100k*rfac}

* scale the full scale to 0.696 vtop with a load of 2.2895 R, so that a step at 0.735 V stays under
* 0.25 mV and the top code still reaches 0.46 V at 0.665 V
Rld   out  vss  {228.95k*rfac}

* add wire loads
Cw1   cb0   vss {0.15f*cfac*wfac}
Cw2   cb1   vss {0.15f*cfac*wfac}
Cw3   cb2   vss {0.15f*cfac*wfac}
Cw4   cb3   vss {0.15f*cfac*wfac}
Cw5   cb4   vss {0.15f*cfac*wfac}
Cw6   cb5   vss {0.15f*cfac*wfac}
Cw7   cb6   vss {0.15f*cfac*wfac}
Cw8   cb7   vss {0.15f*cfac*wfac}
Cw9   cb8   vss {0.15f*cfac*wfac}
Cw10  cb9   vss {0.15f*cfac*wfac}
Cw11  cb10  vss {0.15f*cfac*wfac}
Cw12  w0    vss {0.15f*cfac*wfac}
Cw13  w1    vss {0.15f*cfac*wfac}
Cw14  w2    vss {0.15f*cfac*wfac}
Cw15  w3    vss {0.15f*cfac*wfac}
Cw16  w4    vss {0.15f*cfac*wfac}
Cw17  w5    vss {0.15f*cfac*wfac}
Cw18  w6    vss {0.15f*cfac*wfac}
Cw19  w7    vss {0.15f*cfac*wfac}
Cw20  w8    vss {0.15f*cfac*wfac}
Cw21  w9    vss {0.15f*cfac*wfac}
Cw22  w10   vss {0.15f*cfac*wfac}
Cw23  wt    vss {0.15f*cfac*wfac}
Cw24  n0    vss {0.15f*cfac*wfac}
Cw25  n1    vss {0.15f*cfac*wfac}
Cw26  n2    vss {0.15f*cfac*wfac}
Cw27  n3    vss {0.15f*cfac*wfac}
Cw28  n4    vss {0.15f*cfac*wfac}
Cw29  n5    vss {0.15f*cfac*wfac}
Cw30  n6    vss {0.15f*cfac*wfac}
Cw31  n7    vss {0.15f*cfac*wfac}
Cw32  n8    vss {0.15f*cfac*wfac}
Cw33  n9    vss {0.15f*cfac*wfac}
Cw34  out   vss {0.15f*cfac*wfac}
Cw35  vtop  vss {0.15f*cfac*wfac}
Cw36  code0 vss {0.15f*cfac*wfac}
Cw37  code1 vss {0.15f*cfac*wfac}
Cw38  code2 vss {0.15f*cfac*wfac}
Cw39  code3 vss {0.15f*cfac*wfac}
Cw40  code4 vss {0.15f*cfac*wfac}
Cw41  code5 vss {0.15f*cfac*wfac}
Cw42  code6 vss {0.15f*cfac*wfac}
Cw43  code7 vss {0.15f*cfac*wfac}
Cw44  code8 vss {0.15f*cfac*wfac}
Cw45  code9 vss {0.15f*cfac*wfac}
Cw46  code10 vss {0.15f*cfac*wfac}
.ends ldac
