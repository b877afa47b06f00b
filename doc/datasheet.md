# Brafi datasheet

Brafi is one lane of a 16 GBd (32 Gb/s) PAM4 transmitter on ASAP7 low-threshold FinFETs at 0.7 V. Its
driver is a current-driven active-feedback (AFB) inverter on each side: the FFE taps are summed as currents
at the driver's input, so the pad sees one driver and no tap slices. A constant-Gm replica and a regulator
set the driver's impedance, and the lane's logic trims it at start-up against a precision resistor (REXT),
checks the driver's supply, trims the MSB:LSB weight for the best level-mismatch ratio, loads the FFE codes
and sends PRBS. You supply the clocks, IREF, REXT and a register port. The design is pre-layout: every
figure below is from schematics (ngspice on the kit's BSIM-CMG cards) or from the link model, as the tables
say, never from an extracted layout.

```
 word[31:0] @1G ─► brafi_logic (CK1) ─► ser32 32:16 (CK2) ─► 16 lines ─► rt2 ×8, rtb ×2 ─► mux4q ×6 ─► ptap ×6
 IREF ─► pbias (unit currents, level trim) ─────────────────────────────────────────────────┘ currents at drvin
 IREF ─► cgm (constant-Gm replica, R_REF trim) ─► vreg ─► VDRV ─► afb ×2 ─► padp/padn ─► channel
 R_REF, REXT, pads, VDRV/2 ─► cmux ─► ccomp ◄─ ldac ─► brafi_logic (trims)
```

## Operating conditions

| Parameter | Value | Notes |
|---|---|---|
| Supply vdd | 0.7 V ±5 % | one supply for every cell; the logic's own supply is the flow's |
| Temperature | −20 to 105 °C | ss is run at both ends (ss_hot, ss_cold) |
| Corners | tt (0.7 V, 25 °C), ss_hot (0.665 V, 105 °C), ss_cold (0.665 V, −20 °C), ff_cold (0.735 V, −20 °C) | resistors ×rfac 0.8-1.2 and capacitors ×cfac with the corner |
| IREF | 100 µA into iref | the benches drive it behind 100 kΩ ∥ 1 pF |
| REXT | 1.000 kΩ ±0.1 % from rext to vss | the impedance trim's reference |
| CK1 | 1 GHz | the logic and its register port |
| CK2 | 2 GHz, rising edges on CK1's | the logic's 16 output flops and rt2 |
| CK4<0:3> | 4 GHz, 0/90/180/270° | rt2, rtb, mux4q; rising CK4<0> on CK2's |
| Channel | 8 dB at 8 GHz, 200 fF of pad at each end, 50 Ω a side at the far end | the benches' package and trace model |

## Ports

### The analog lane (spice/tx_lane.sp)

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V and ground |
| ck2, ck4_0 … ck4_3 | in | CK2 and the four CK4 phases, rail to rail |
| m0 … m7, l0 … l7 | in | the 16 CK2 lines from brafi_logic's q_o (m of symbol j on m_j, l on l_j), launched by CK2 flops |
| iref | in | IREF |
| rref | analog | the R_REF node, for test only |
| rext | analog | REXT to vss |
| pre0-2, main0-6, post0-4 | in | FFE codes from the logic |
| lt0-5, zt0-4 | in | level-trim and R_REF codes |
| ztm | in | ZTRIM mode: cgm's own current leaves R_REF |
| sel0-2, ph0-1, cmp_ck, ldac0-10 | in | the trim path's select, phase, strobe and DAC code |
| cmp | out | the comparator's decision |
| padp, padn | out | the driver's outputs, to the pads |
| vdrv | analog | the regulated driver supply, for test only |

### The logic (rtl/brafi_logic.sv)

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk1_i | in | 1 | CK1, 1 GHz |
| clk2_i | in | 1 | CK2, 2 GHz, rising edges on CK1's |
| rst_i | in | 1 | synchronous, active high, CK1 domain; the sequence starts when it falls |
| reg_wr_i, reg_addr_i, reg_wdata_i | in | 1, 8, 16 | register write, CK1 |
| reg_rdata_o | out | 16 | the register at reg_addr_i, valid the cycle after the address |
| zt_o | out | 5 | R_REF code, R_REF rises with the code |
| lt_o | out | 6 | level-trim code, 32 is 0 % |
| pre_o, main_o, post_o | out | 3, 7, 5 | FFE codes, main = 64 − pre − post |
| ztm_o | out | 1 | ZTRIM mode |
| cal_sel_o | out | 3 | 0 none, 1 trim current into R_REF and V(rref), 2 into REXT and V(rext), 3 padp, 4 padn, 5 VDRV/2 |
| cal_ph_o | out | 2 | 0 idle, 1 sample, 2 compare with the sample, 3 compare with ldac |
| cmp_ck_o | out | 1 | comparator strobe, one CK1 cycle |
| ldac_o | out | 11 | ldac code, 0.25 mV a step nominal |
| cmp_i | in | 1 | 1 when the selected voltage is above the reference, valid the cycle after the strobe |
| q_o | out | 16 | the CK2 lines, q[j] = m and q[8 + j] = l of symbol j |
| rx_vld_i, rx_word_i | in | 1, 32 | received bits for the checker, one word a CK1 cycle, bit 0 oldest |
| state_o | out | 3 | 0 RESET, 1 ZTRIM, 2 BIAS_WAIT, 3 LTRIM, 4 FFE_LOAD, 5 DATA |
| done_o | out | 1 | high in DATA |

## Registers

Addresses not listed read 0. Writes to read-only registers are ignored. The sequence and the settle counts
are described in the logic's guide ("The logic: brafi_logic").

| Addr | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | 0 | rw | PRBS31 (1) or PRBS7 (0), generator and checker |
| | | 1 | 1 | rw | Gray coding on |
| | | 2 | 0 | rw | ZT override: ZTRIM is skipped and zt_o = ZT_VALUE |
| | | 3 | 0 | rw | LT override: LTRIM is skipped and lt_o = LT_VALUE |
| | | 4 | 0 | w1 | restart the sequence from RESET |
| | | 5 | 0 | w1 | clear the checker and its counters |
| 0x01 | FFE | 2:0, 12:8 | 0, 0 | rw | pre, post; used from FFE_LOAD on |
| 0x02 | ZT_VALUE | 4:0 | 13 | rw | zt under override |
| 0x03 | LT_VALUE | 5:0 | 32 | rw | lt under override |
| 0x04 | STATUS | 9:0 | 0 | r, w1c | sticky failure bits (below) |
| | | 13 | 0 | r | checker locked |
| | | 15 | 0 | r | done (DATA) |
| 0x05 | STATE | 2:0 | 0 | r | state, as state_o |
| 0x06 | ZT | 4:0, 12:8 | 13, 13 | r | code the search ended at, zt_o in use |
| 0x07 | LT | 5:0, 13:8 | 0, 32 | r | code LTRIM kept, lt_o in use |
| 0x08 | RLM | 15:0 | 0 | r | RLM at the kept code, Q1.15 (32768 = 1.0) |
| 0x09-0x0C | LEVEL0-3 | 15:0 | 0 | r | D0..D3 at the kept code, signed, ldac steps/4 (0.0625 mV nominal) |
| 0x10 | VDRV_LOW | 10:0 | 900 | rw | window's low edge for VDRV/2, ldac code (0.225 V) |
| 0x11 | VDRV_HIGH | 10:0 | 1300 | rw | window's high edge, ldac code (0.325 V) |
| 0x12 | EYE_FLOOR | 15:0 | 120 | rw | mean-eye floor, ldac steps (30 mV) |
| 0x13 | RLM_MIN | 15:0 | 29491 | rw | RLM floor, Q1.15 (0.90) |
| 0x18-0x1D | SETTLE_* | 15:0 | 32, 64, 48, 8192, 512, 512 | rw | settle counts in CK1 cycles: ZT, SAMPLE, LDAC, BIAS, LT, LEVEL |
| 0x20, 0x21 | ERRORS | 15:0 | 0 | r | checker's bit errors, low and high half |
| 0x22, 0x23 | BITS | 15:0 | 0 | r | bits compared, low and high half |

| STATUS bit | Name | Set when |
|---|---|---|
| 0 | zt_end | ZTRIM ended at code 0 or 31 |
| 1 | zt_timeout | ZTRIM ran out of time |
| 2 | bias_low | BIAS_WAIT timed out with VDRV/2 below VDRV_LOW |
| 3 | bias_high | BIAS_WAIT timed out with VDRV/2 above VDRV_HIGH |
| 4 | lt_skip | LTRIM skipped after a BIAS_WAIT failure |
| 5 | lt_end | LTRIM's best code was 0 or 63 |
| 6 | lt_rlm | its RLM was below RLM_MIN |
| 7 | lt_eye | its mean eye was below EYE_FLOOR |
| 8 | lt_timeout | LTRIM ran out of time |
| 9 | ffe_timeout | FFE_LOAD ran out of time |

## Bringing the lane up

Run the clocks, hold rst_i for a few CK1 cycles and release it: the trims run by themselves and the lane
reaches DATA. Then read STATUS, where bits 9:0 all zero mean that every trim passed, and write the FFE codes
(the model's choice at each corner is in the results below). The logic's guide ("Using it from a host") has
the whole procedure, the counters and a restart.

RESULTS_PLACEHOLDER
