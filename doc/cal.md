# tx_cal: VDRV, its regulator and the dummy load

tx_cal sets the AFB driver's output impedance. cgm finds the supply at which a replica of the driver's
inverter has the transconductance that R_REF prescribes (vfb), vreg copies that voltage onto VDRV for both
afb sides, and dload keeps VDRV's current flat while the data moves between inner and outer levels. cgm
also biases the gates of the afb's feedback transmission gates (vgn, vgp). You set the impedance with the
R_REF code zt, which ZTRIM finds at start-up. Every figure in this document is a schematic figure
(transistors of the PDK, ideal resistors and capacitors with the corner's spread) from ngspice, with its
run and corner given beside it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| icgm | in | 100 µA from pbias, sunk by cgm's NMOS diode; dload mirrors the same diode |
| zt0..zt4 | in | R_REF code, bit 0 first; R_REF rises with the code, code 13 is ×1.00 |
| rref | inout | top of R_REF, for the trim path |
| vdrv | out | the afb supply |
| vgn, vgp | out | afb feedback gate bias |
| ztm | in | ZTRIM mode: high, cgm's own current leaves R_REF, which then carries only the current from outside |
| mmain, mmainb, lmain, lmainb | in | the main tap's MSB and LSB lines, true and complement, from tx_ser (the same nets as tx_drv's) |

The cells inside are cgm (`vdd vss iref zt0..zt4 rref vfb vgn vgp ztm`), vreg (`vdd vss vref vdrv`) and
dload (`vdd vss vdrv ib m mb l lb`), where dload's `ib` is the icgm net.

## Normal operation

After power-up the cgm loop locks within about 1 µs of the supply reaching its final value, and VDRV
follows vfb to within 0.4 mV at every corner. ZTRIM is run with ztm high, then ztm is returned low for
the rest of the sequence. During data, dload draws the difference between the outer-level and the
inner-level afb current from VDRV whenever the main tap sends an inner level (MSB ≠ LSB), and draws the
same current from vdd on the outer levels. VDRV therefore sees nearly the same load on every symbol, and
the regulator only has to follow slow changes.

## vreg

vreg is a two-stage Miller amplifier driving a PMOS pass device of 2400 fins. The NMOS input pair (2048 fins
a device) and its PMOS mirror (512 fins a device) are large because their offset is VDRV's error against
the replica. Compensation is 8 pF with a 10 kΩ nulling resistor. Above the resistor's zero (about 2 MHz)
the amplifier's gain is flat at gm1·Rz, so the loop crosses over on the slope of the output pole that the
400 pF bypass capacitor makes with the load. The crossover therefore grows with the pass device's gm, from
about 35 MHz at zero input at ss_hot to about 260 MHz at the outer level at ff_cold.

The closed-loop impedance of VDRV is about 1/(2π·f_c·C_byp) below the crossover. It peaks at 3-10 Ω
between 5 and 30 MHz, depending on load and corner.

## dload

dload decodes |level| from the main tap's four lines in two AOI22 gates (outer: m = l, inner: m ≠ l), so
that its steering is complementary and glitch-free on the inner-to-inner and outer-to-outer transitions.
Each gate output is buffered by two inverters, the same depth as ptap's data buffers, onto one switch of a
current-steering pair. The tail is a 320-fin NMOS mirror of cgm's 100 µA iref diode (20 fins), so the
dummy current is 1.5 mA at every corner, set by IREF like the tap currents. With 192 fins a switch, the
tail node stays near 0.27 V whichever switch conducts, so the tail current does not step when the data
does.

The dummy current is fixed, while the afb's outer-inner current difference follows the swing. It is matched
to the difference at the specified outer swing (0.42 Vppd). Where the built driver's swing differs, the
residual step is the difference between the two.

## Capacitors

All on-chip capacitors of a lane are listed below, with their area at 10 fF/µm² (MOS) or 2 fF/µm² (MOM,
floating). Wire loads are not capacitors of the design and are not counted. The pads' 200 fF belong to
the bench. The run of `make test-cal` prints this table from the netlists (tx_lane down through every
cell) and checks the budget.

CAPTABLE

## Results

RESULTS

## Power-up

POWERUP

## VDRV over temperature at a fixed code

TEMP

## Crossed corners

CROSS

## Open items

OPEN

## What changed from the 28 nm original, and why

- **K = 13.5 instead of 2, replica afb/2.5 with the afb's own source resistors.** At VDRV ≈ 0.5 V the ASAP7
  LVT replicas run in weak to moderate inversion, where gm·R_REF at lock grows only as about 4·ln K. R_REF
  is pinned at 1 kΩ (ZTRIM compares it with REXT), and the replica must stay large for matching, so
  gm·R_REF must be about 8.
- **A regulator with a small bypass and a dummy load.** The original drove its output stage from a plain
  supply. Here VDRV is regulated, and at 0.665 V the regulator cannot follow a 1.9 ns load step with a
  capacitor that fits in 500 pF. The dummy load takes the data out of VDRV's current instead.
- **TG gates from a replica loop** (the original fixed them at the driver's rails), a start-up circuit, and
  two-stage amplifiers, because at 0.665 V a single stage has neither the gain nor the output range.

## Benches

| Command | Runs | CPU time |
|---|---|---|
| `make test-cal` | tt and ss_cold: R_REF at every code, operating point, VDRV impedance, vreg and cgm loops (tt), start-up of tx_cal alone (ss_cold) | TESTCPU |
| `make sweep-cal` | every corner; the slow corners add the 31-symbol run and the power-up run; writes `build/cal/sweep/cal_sweep.md` | SWEEPCPU |
| `make powerup-cal` | the power-up run at ss_cold and ss_hot | PWRCPU |
| `make temp-cal` | VDRV at ss from -20 to 105 °C at a fixed code | TEMPCPU |
| `make sweep-cross-cal` | the crossed corners | CROSSCPU |
| `make sens-cal` | Zout's sensitivity to a 10 mV threshold step on each device, tt | |
| `make plot-cal` | doc/cal_ripple.png from the sweep's 31-symbol runs | |

Every figure is computed by ngspice and printed as `fig NAME VALUE`. A deck that does not run, a missing
or non-numeric figure, or a transient that stops short of its end fails the run. A missed goal is printed
as a listed miss and fails nothing. A deck whose operating point fails is run again with 1 GΩ in place of
1 TΩ from every node, with the other linear solver, without cgm's starting guess, or with 100 MΩ, and the
run prints which one it used.
