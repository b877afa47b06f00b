# Levels, ports and the signals between them

The leaf cells and their ports are architecture.md's ("Blocks"). This page fixes the levels above them, which
the benches `.include` from spice/, and the conventions on the wires between them.

## Conventions
- Every `iref`-type pin takes a current flowing into the cell, sunk by an NMOS diode inside it.
- Code and trim bits (pre<2:0>, main<6:0>, post<4:0>, lt<5:0>, zt<4:0>) are static logic levels from the
  register block: 0 V or vdd. Bit 0 is the least significant.
- Data lines are rail-to-rail CMOS. MSB lines carry weight 2, LSB lines weight 1.
- Level of a symbol: L = 2·m + l (0..3), m and l the MSB and LSB lines after Gray coding. With FFE off
  (main 64, pre 0, post 0), L = 3 gives the most positive v(padp) − v(padn), L = 0 the most negative.
- Gray coding (default on): data bits (b_msb, b_lsb) → lines m = b_msb, l = b_msb ⊕ b_lsb; decode:
  b_msb = L >> 1, b_lsb = (L >> 1) ⊕ (L & 1).
- Bit order (DR-9): word bit 0 leaves first. Symbol n of a word (n = 0..15) carries bits 2n (MSB) and 2n+1
  (LSB). A CK2 cycle carries 8 symbols: the first CK2 cycle of a word symbols 0..7, the second 8..15.

## The 16 CK2 lines (logic → rt2)
ser32's output `q[15:0]`, one value a CK2 cycle: q[j] = MSB line of symbol j of the cycle (j = 0..7),
q[8 + j] = LSB line of symbol j. In the lane these are the D inputs of 16 kit flip-flops clocked by CK2, whose
outputs are the nets m0..m7 and l0..l7 (each 2.0 fF route).

## Levels
| Level | File | Ports (in order) |
|---|---|---|
| tx_ser | spice/tx_ser.sp | vdd vss ck2 ck4_0 ck4_1 ck4_2 ck4_3 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb |
| tx_drv | spice/tx_drv.sp | vdd vss vdrv vgn vgp iref icgm mpre mpreb mmain mmainb mpost mpostb lpre lpreb lmain lmainb lpost lpostb pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 main6 post0 post1 post2 post3 post4 lt0 lt1 lt2 lt3 lt4 lt5 padp padn itrim |
| tx_cal | spice/tx_cal.sp | vdd vss icgm zt0 zt1 zt2 zt3 zt4 rref vdrv vgn vgp ztm mmain mmainb lmain lmainb |
| tx_trim | spice/tx_trim.sp | vdd vss itrim rref rext padp padn vdrv sel0 sel1 sel2 ph0 ph1 ck code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 out |
| tx_lane | spice/tx_lane.sp | the four above, wired; its ports add the bench's REXT pin, ztm and the trim path's controls from the logic (sel, ph, cmp_ck, ldac0..ldac10, cmp) |

- tx_ser: ckbuf_h, ckbuf_q ×4, rt2 ×8, rtb ×2, mux4q ×6. Its six outputs are the selected symbol of each tap at
  full rate, true and complement: main = symbol n, post = symbol n − 1, pre = symbol n + 1, for each slice.
- tx_drv: ptap ×6 and pbias (the current-summing pre-driver with DFC), afb ×2. `iref` is the bench's IREF;
  `icgm` and `itrim` are copies of it that pbias sources into tx_cal's icgm pin and into the trim path. Pre
  and post taps are summed with the sign opposite to main. main = 64 − pre − post is computed by the logic.
- tx_cal: cgm, vreg and dload: the constant-Gm replica loop, R_REF and its trim code, start-up, the TG gate
  bias vgn/vgp, the VDRV regulator, and the dummy load on VDRV keyed by the main tap's |level|. `rref`
  exposes the R_REF node for ztrim; with `ztm` high, cgm's own current leaves R_REF.
- tx_trim: cmux, ccomp and ldac: the trim current steered into R_REF or REXT, the sampled voltage, the
  comparator and the level DAC that the logic's ZTRIM, BIAS_WAIT and LTRIM read through (doc/trim.md).
