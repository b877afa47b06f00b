# Levels, ports and the signals between them

A Brafi lane is built in four levels above the leaf cells: tx_ser, tx_drv, tx_cal and tx_trim, wired
together in tx_lane. The benches `.include` them from spice/. The leaf cells and their ports are those of the
architecture ("Blocks"), and the conventions below hold on every wire between them.

## Conventions
- Every `iref`-type pin takes a current flowing into the cell, sunk by an NMOS diode inside it.
- Code and trim bits (pre<2:0>, main<6:0>, post<4:0>, lt<5:0>, zt<4:0>) are static logic levels from the
  register block: 0 V or vdd. Bit 0 is the least significant.
- Data lines are rail-to-rail CMOS. MSB lines carry weight 2, LSB lines weight 1.
- The level of a symbol is L = 2·m + l (0..3), where m and l are the MSB and LSB lines after Gray coding.
  With FFE off (main 64, pre 0, post 0), L = 3 gives the most positive v(padp) − v(padn) and L = 0 the most
  negative.
- Gray coding is on by default. The data bits (b_msb, b_lsb) are sent as m = b_msb and l = b_msb ⊕ b_lsb,
  and they are decoded as b_msb = L >> 1 and b_lsb = (L >> 1) ⊕ (L & 1).
- Word bit 0 leaves first (DR-9). Symbol n of a word (n = 0..15) carries bits 2n (MSB) and 2n+1 (LSB). A
  CK2 cycle carries 8 symbols, so the first CK2 cycle of a word carries symbols 0..7 and the second 8..15.

## The 16 CK2 lines (logic → rt2)
ser32's output `q[15:0]` changes once a CK2 cycle. q[j] is the MSB line of symbol j of the cycle
(j = 0..7), and q[8 + j] is the LSB line of symbol j. In the lane these drive the D inputs of 16 kit
flip-flops clocked by CK2, whose outputs are the nets m0..m7 and l0..l7, each with a 2.0 fF route.

## Levels
| Level | File | Ports (in order) |
|---|---|---|
| tx_ser | spice/tx_ser.sp | vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb |
| tx_drv | spice/tx_drv.sp | vdd vss vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4 lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim |
| tx_cal | spice/tx_cal.sp | vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb |
| tx_trim | spice/tx_trim.sp | vdd vss itrim rref rext padp padn vdrv sel0 sel1 sel2 ph0 ph1 ck code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 out |
| tx_lane | spice/tx_lane.sp | the four above, wired; its ports add the bench's REXT pin, ztm and the trim path's controls from the logic (sel, ph, cmp_ck, ldac0..ldac10, cmp) |

- tx_ser contains ckbuf_h, four ckbuf_q, eight rt2, two rtb and six mux4q. Its six outputs carry the
  selected symbol of each tap at full rate, true and complement, with main = symbol n, post = symbol n − 1
  and pre = symbol n + 1 in each slice.
- tx_drv contains six ptap and pbias (the current-summing pre-driver with DFC) and two afb. `iref` is the
  bench's IREF, and `icgm` and `itrim` are copies of it that pbias sources into tx_cal's icgm pin and into
  the trim path. Pre and post taps are summed with the sign opposite to main. main = 64 − pre − post is
  computed by the logic.
- tx_cal contains cgm, vreg and dload, that is, the constant-Gm replica loop, R_REF and its trim code,
  start-up, the TG gate bias vgn/vgp, the VDRV regulator, and the dummy load on VDRV keyed by the main tap's
  |level|. `rref` exposes the R_REF node for ztrim. With `ztm` high, cgm's own current leaves R_REF.
- tx_trim contains cmux, ccomp and ldac, which steer the trim current into R_REF or REXT, sample the
  selected voltage and compare it with the sample or the level DAC. The logic's ZTRIM, BIAS_WAIT and LTRIM
  read through it ("Trim path").
