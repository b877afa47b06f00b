# Wire-load study

Every wire load in Brafi's cells and benches is written `{C*cfac*wfac}`, so one parameter doubles them all.
The wire-load study runs the blocks and lane benches and the serialiser's timing table with `wfac` = 2 at
every corner and compares each margin with the same figure at `wfac` = 1. It is a study, not a sign-off: a
row that fails here stays out of the pending list and is listed under "Results" in the datasheet.

## Running it

Run the whole study from a built tree:

    BRAFI_BENCH_JOBS=2 make -j2 wireload

This takes about 4 CPU-hours, most of it the serialiser's eight tables, and keeps to four cores. Each
bench runs through `signoff sim signoff/brafi.toml BENCH --corner C --at wfac=2`, with its log and exit code
in build/wireload/ and its run folder in build/wireload/BENCH_C/. A run that stops, or misses a row, is
recorded and the next one starts. `make ser-timing-wfac1` and `make ser-timing-wfac2` write the
serialiser's tables at every corner into build/work/ser/timing_C_wN.txt. Every figure of every run is then
collected by tools/wireload_table.py into build/wireload/table.txt, with FAILED and the bench's own message
for a run that gave no figures.

Note that `signoff sim` exits with 1 for a missed row as well as for a bench that stopped, so the table,
not the exit code, tells them apart.

## Margins

A margin is the figure less its limit, signed so that a negative margin fails. The serialiser's margins
are measured against the 0.15 UI goal (9.4 ps). The wfac 1 figures of the blocks and lane benches are from
the clean-clone CI run of commit 172a49b; the wfac 2 figures from `make wireload` at commit 1264623. The
serialiser's tables at both factors are from `make ser-timing-wfac1` and `make ser-timing-wfac2` at commit
b6f1561, the least margin over the inputs of each group and both edges.

| Margin | Limit | Corner | wfac 1 | wfac 2 | Run (wfac 1; wfac 2) | Moved by |
|---|---|---|---|---|---|---|
| Eye height (mV) | ≥ 35 | ss_hot | −4.0 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads: the extraction stops (below) |
| Eye height (mV) | ≥ 35 | ss_cold | +7.0 | −135.7, 4 bit errors | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads (rt2 #0's select, below) |
| Eye width (UI) | ≥ 0.30 | ss_hot | +0.029 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| Eye width (UI) | ≥ 0.30 | ss_cold | +0.077 | −0.300, 4 bit errors | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads (rt2 #0's select, below) |
| Swing (Vppd) | ≥ 0.40 | ss_hot | −0.013 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| Swing (Vppd) | ≥ 0.40 | ss_cold | +0.055 | +0.055 | CI 172a49b; wireload, 1264623 | none (operating point) |
| Zout low (ohm) | ≥ 44 | tt | +1.57 | +1.57 | CI 172a49b; wireload, 1264623 | none (operating point) |
| Zout low (ohm) | ≥ 44 | ss_hot | +20.48 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| Zout low (ohm) | ≥ 44 | ss_cold | −5.83 | −5.83 | CI 172a49b; wireload, 1264623 | none (operating point) |
| Zout low (ohm) | ≥ 44 | ff_cold | −12.25 | −12.25 | CI 172a49b; wireload, 1264623 | none (operating point) |
| Zout high (ohm) | ≤ 56 | tt | −1.39 | −1.39 | CI 172a49b; wireload, 1264623 | none (operating point) |
| Zout high (ohm) | ≤ 56 | ss_hot | −9.96 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| Zout high (ohm) | ≤ 56 | ss_cold | −3.04 | −3.04 | CI 172a49b; wireload, 1264623 | none (operating point) |
| Zout high (ohm) | ≤ 56 | ff_cold | −0.19 | −0.19 | CI 172a49b; wireload, 1264623 | none (operating point) |
| Return loss, 32 codes (dB) | ≥ 8 | ss_hot | −2.61 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| Return loss, 32 codes (dB) | ≥ 8 | ss_cold | +0.69 | **−0.05** | CI 172a49b; wireload, 1264623 | afb's Cw_in at drvin (−0.53 dB), afb's Cw_out and ptap's op, on wires (the rest) |
| RLM | ≥ 0.95 | ss_hot | +0.045 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| RLM | ≥ 0.95 | ss_cold | +0.049 | +0.049 | CI 172a49b; wireload, 1264623 | none (operating point) |
| De-emphasis max (dB) | ≥ 6 | tt | +0.10 | +0.10 | CI 172a49b; wireload, 1264623 | none (operating point) |
| De-emphasis max (dB) | ≥ 6 | ss_hot | +0.19 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| De-emphasis max (dB) | ≥ 6 | ss_cold | +0.45 | +0.45 | CI 172a49b; wireload, 1264623 | none (operating point) |
| De-emphasis max (dB) | ≥ 6 | ff_cold | +0.18 | +0.18 | CI 172a49b; wireload, 1264623 | none (operating point) |
| De-emphasis step (dB) | ≤ 1 | tt | +0.38 | +0.38 | CI 172a49b; wireload, 1264623 | none (operating point) |
| De-emphasis step (dB) | ≤ 1 | ss_hot | +0.29 | stopped | CI 172a49b; wireload, 1264623 | ckbuf_h's wire loads |
| De-emphasis step (dB) | ≤ 1 | ss_cold | +0.38 | +0.38 | CI 172a49b; wireload, 1264623 | none (operating point) |
| De-emphasis step (dB) | ≤ 1 | ff_cold | +0.41 | +0.41 | CI 172a49b; wireload, 1264623 | none (operating point) |
| rt2 da hold (ps) | ≥ 9.4 | tt | +283.4 | +292.5 | ser-timing-wfac1/2, b6f1561 | the CK2 lines' 2.0 fF routes (arrival +6.7 to +8.6 ps at tt); rt2's window, not isolated |
| rt2 da hold (ps) | ≥ 9.4 | ss_hot | +288.0 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| rt2 da hold (ps) | ≥ 9.4 | ss_cold | +286.4 | +302.2 | ser-timing-wfac1/2, b6f1561 | the CK2 lines' 2.0 fF routes (arrival +6.7 to +8.6 ps at tt); rt2's window, not isolated |
| rt2 da hold (ps) | ≥ 9.4 | ff_cold | +278.1 | +285.9 | ser-timing-wfac1/2, b6f1561 | the CK2 lines' 2.0 fF routes (arrival +6.7 to +8.6 ps at tt); rt2's window, not isolated |
| rt2 da setup (ps) | ≥ 9.4 | tt | +67.0 | +56.0 | ser-timing-wfac1/2, b6f1561 | the CK2 lines' 2.0 fF routes (arrival +6.7 to +8.6 ps at tt); rt2's window, not isolated |
| rt2 da setup (ps) | ≥ 9.4 | ss_hot | +55.2 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| rt2 da setup (ps) | ≥ 9.4 | ss_cold | +59.3 | +44.8 | ser-timing-wfac1/2, b6f1561 | the CK2 lines' 2.0 fF routes (arrival +6.7 to +8.6 ps at tt); rt2's window, not isolated |
| rt2 da setup (ps) | ≥ 9.4 | ff_cold | +71.8 | +64.9 | ser-timing-wfac1/2, b6f1561 | the CK2 lines' 2.0 fF routes (arrival +6.7 to +8.6 ps at tt); rt2's window, not isolated |
| rt2 db hold (ps) | ≥ 9.4 | tt | +228.7 | +228.0 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| rt2 db hold (ps) | ≥ 9.4 | ss_hot | +207.0 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| rt2 db hold (ps) | ≥ 9.4 | ss_cold | +215.8 | +216.8 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| rt2 db hold (ps) | ≥ 9.4 | ff_cold | +238.1 | +241.0 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| rt2 db setup (ps) | ≥ 9.4 | tt | +240.6 | +242.3 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| rt2 db setup (ps) | ≥ 9.4 | ss_hot | +258.5 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| rt2 db setup (ps) | ≥ 9.4 | ss_cold | +254.2 | +254.7 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| rt2 db setup (ps) | ≥ 9.4 | ff_cold | +231.6 | +229.6 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| rtb d hold (ps) | ≥ 9.4 | tt | +149.4 | +160.7 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps); rtb's window, not isolated |
| rtb d hold (ps) | ≥ 9.4 | ss_hot | +163.3 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| rtb d hold (ps) | ≥ 9.4 | ss_cold | +159.7 | +175.0 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps); rtb's window, not isolated |
| rtb d hold (ps) | ≥ 9.4 | ff_cold | +141.6 | +149.0 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps); rtb's window, not isolated |
| rtb d setup (ps) | ≥ 9.4 | tt | +72.7 | +59.7 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps); rtb's window, not isolated |
| rtb d setup (ps) | ≥ 9.4 | ss_hot | +57.9 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| rtb d setup (ps) | ≥ 9.4 | ss_cold | +63.2 | +45.3 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps); rtb's window, not isolated |
| rtb d setup (ps) | ≥ 9.4 | ff_cold | +82.7 | +74.0 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps); rtb's window, not isolated |
| mux4q main d0..d2 hold (ps) | ≥ 9.4 | tt | +81.5 | +87.8 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d0..d2 hold (ps) | ≥ 9.4 | ss_hot | +88.3 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q main d0..d2 hold (ps) | ≥ 9.4 | ss_cold | +87.8 | +95.4 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d0..d2 hold (ps) | ≥ 9.4 | ff_cold | +74.7 | +79.8 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d0..d2 setup (ps) | ≥ 9.4 | tt | +95.8 | +90.2 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d0..d2 setup (ps) | ≥ 9.4 | ss_hot | +88.4 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q main d0..d2 setup (ps) | ≥ 9.4 | ss_cold | +90.5 | +82.6 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d0..d2 setup (ps) | ≥ 9.4 | ff_cold | +99.3 | +95.7 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| mux4q main d3 hold (ps) | ≥ 9.4 | tt | +17.9 | +24.2 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d3 hold (ps) | ≥ 9.4 | ss_hot | +24.4 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q main d3 hold (ps) | ≥ 9.4 | ss_cold | +24.1 | +31.9 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d3 hold (ps) | ≥ 9.4 | ff_cold | +11.2 | +16.4 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d3 setup (ps) | ≥ 9.4 | tt | +160.7 | +155.0 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d3 setup (ps) | ≥ 9.4 | ss_hot | +153.9 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q main d3 setup (ps) | ≥ 9.4 | ss_cold | +155.5 | +147.5 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q main d3 setup (ps) | ≥ 9.4 | ff_cold | +163.9 | +160.3 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| mux4q post d0 hold (ps) | ≥ 9.4 | tt | +78.7 | +85.1 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d0 hold (ps) | ≥ 9.4 | ss_hot | +84.8 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q post d0 hold (ps) | ≥ 9.4 | ss_cold | +84.8 | +92.9 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d0 hold (ps) | ≥ 9.4 | ff_cold | +72.3 | +77.5 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d0 setup (ps) | ≥ 9.4 | tt | +100.3 | +94.6 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d0 setup (ps) | ≥ 9.4 | ss_hot | +93.9 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q post d0 setup (ps) | ≥ 9.4 | ss_cold | +95.2 | +86.9 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d0 setup (ps) | ≥ 9.4 | ff_cold | +103.3 | +99.6 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| mux4q post d1..d3 hold (ps) | ≥ 9.4 | tt | +19.3 | +25.6 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d1..d3 hold (ps) | ≥ 9.4 | ss_hot | +26.2 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q post d1..d3 hold (ps) | ≥ 9.4 | ss_cold | +25.5 | +33.3 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d1..d3 hold (ps) | ≥ 9.4 | ff_cold | +12.4 | +17.5 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d1..d3 setup (ps) | ≥ 9.4 | tt | +158.9 | +153.2 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d1..d3 setup (ps) | ≥ 9.4 | ss_hot | +151.6 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q post d1..d3 setup (ps) | ≥ 9.4 | ss_cold | +153.6 | +145.6 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q post d1..d3 setup (ps) | ≥ 9.4 | ff_cold | +162.3 | +158.7 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| mux4q pre d0, d1, d3 hold (ps) | ≥ 9.4 | tt | +144.4 | +150.7 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d0, d1, d3 hold (ps) | ≥ 9.4 | ss_hot | +151.3 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q pre d0, d1, d3 hold (ps) | ≥ 9.4 | ss_cold | +150.7 | +158.4 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d0, d1, d3 hold (ps) | ≥ 9.4 | ff_cold | +137.5 | +142.6 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d0, d1, d3 setup (ps) | ≥ 9.4 | tt | +33.7 | +28.1 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d0, d1, d3 setup (ps) | ≥ 9.4 | ss_hot | +26.5 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q pre d0, d1, d3 setup (ps) | ≥ 9.4 | ss_cold | +28.5 | +20.5 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d0, d1, d3 setup (ps) | ≥ 9.4 | ff_cold | +37.2 | +33.6 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |
| mux4q pre d2 hold (ps) | ≥ 9.4 | tt | +80.6 | +87.0 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d2 hold (ps) | ≥ 9.4 | ss_hot | +87.2 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q pre d2 hold (ps) | ≥ 9.4 | ss_cold | +86.9 | +94.7 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d2 hold (ps) | ≥ 9.4 | ff_cold | +74.0 | +79.1 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d2 setup (ps) | ≥ 9.4 | tt | +97.9 | +92.3 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d2 setup (ps) | ≥ 9.4 | ss_hot | +91.0 | stopped | ser-timing-wfac1/2, b6f1561 | the rt2 db sweep finds no window (not traced) |
| mux4q pre d2 setup (ps) | ≥ 9.4 | ss_cold | +92.7 | +84.7 | ser-timing-wfac1/2, b6f1561 | rt2's 1.0 fF q route Cw_q (arrival +3.5 to +4.4 ps at tt) and rt2's local nets (the rest of +5.8 to +8.5 ps) |
| mux4q pre d2 setup (ps) | ≥ 9.4 | ff_cold | +101.2 | +97.5 | ser-timing-wfac1/2, b6f1561 | moves under 5 ps |

These results fail at wfac 2:

- At ss_hot, the blocks and lane benches stop in the model's extraction. Its serialiser deck reads the
  MSB slice's symbol 4 wrong wherever line 0 goes from 0 to 1 between da and db, so no Zout, return loss,
  swing, eye or energy is measured there. ckbuf_h's own wire loads do it: in a copy of that deck, doubling
  only ckbuf_h's four wire loads gives the same errors, and doubling every other wire load with ckbuf_h's
  left at 1 gives none. CK2 then falls at the rt2 90 ps after CK4<0> (74 ps at wfac 1), 34.6 ps before rt2
  #0's CK4<2> sample (51 ps at wfac 1), and the select and master of rt2 #0 need more than that. DR-10's
  0.3 UI distance is still met.
- At ss_hot, the serialiser's timing table stops as well: the rt2 db sweep finds no window, because its
  earliest and latest copies behave alike. This was not traced to a net.
- At ss_cold, the transistor lane has 4 bit errors in 160 compared bits and a closed eye (the receiver
  reads −100.7 mV), so the bench stops before it prints its figures. Every error is at symbol 4 of its CK2
  cycle on the MSB slice, the signature of the ss_hot failure. The same lane with ckbuf_h's four wire
  loads at 1 and every other wire load at 2 (same codes, a copy of the cells netlist) is error-free at
  40.3 mV and 0.383 UI, so ckbuf_h's wire loads do it here too. The ss_cold timing table at wfac 2 meets
  every goal, because none of its rows times rt2's select path.
- At ss_cold, the return loss falls to 7.95 dB (zt 31, level 1). The wire loads at drvin do it: doubling
  only afb's 5 fF Cw_in costs 0.53 dB, and with ptap's output wires and afb's Cw_out the whole 0.73 dB.

The static figures (Zout, RLM, swing, de-emphasis, VDRV) are the same at both factors to every printed
digit, because they are operating points. At tt and ff_cold the lane at wfac 2 is error-free with 256 bits
compared: the smallest sub-eye is 38.2 mV and 0.381 UI at tt (39.7 mV, 0.371 UI at wfac 1) and 37.5 mV,
0.351 UI at ff_cold (37.7 mV, 0.355 UI), and the energy is 0.162 and 0.179 pJ/bit (0.160, 0.177). Both ran
at a 2 ps step, their 3 ps runs having stopped. The serialiser's margins move by up to 18 ps (rtb d's setup
at ss_cold) and stay above the goal wherever the table runs; the least is mux4q main d3's hold at ff_cold,
16.4 ps over the goal.

## Energy by level

The lane bench splits the energy by level, each from its own supply ammeter over the compared window
(the lane and blocks benches, "The lane"). The runs are at wfac 1 on the model's codes, at commit b6f1561:
`make lane` at tt, `make plot-lane-ss_hot` and `make plot-lane-ss_cold`.

| Level | tt | ss_hot | ss_cold |
|---|---|---|---|
| tx_ser (serialiser and clock buffers) | 0.0080 pJ/bit (5.0 %) | 0.0071 pJ/bit (4.8 %) | 0.0066 pJ/bit (4.8 %) |
| tx_drv (ptap, pbias; afb from VDRV) | 0.0638 pJ/bit (39.9 %) | 0.0603 pJ/bit (40.7 %) | 0.0548 pJ/bit (39.6 %) |
| tx_cal (cgm, vreg with VDRV's load, dload) | 0.0864 pJ/bit (54.0 %) | 0.0792 pJ/bit (53.5 %) | 0.0754 pJ/bit (54.5 %) |
| tx_trim (idle) | 0.0018 pJ/bit (1.1 %) | 0.0014 pJ/bit (1.0 %) | 0.0017 pJ/bit (1.2 %) |
| energy_pj (i(Vdd_ip)) | 0.1600 pJ/bit | 0.1481 pJ/bit | 0.1385 pJ/bit |
| Run | `make lane` | `make plot-lane-ss_hot` | `make plot-lane-ss_cold` |

Note that each share is what the level draws from vdd. The afb pair runs from VDRV, which vreg makes from
vdd inside tx_cal, so the driver's output current and the dummy load's are in tx_cal's share, and tx_drv's
share is the tap currents and their bias. The two levels take 94 % of the energy at each corner. The
levels' sum equals energy_pj within 0.01 %. The eyes of these runs are within 0.0004 mV of the CI run's and
the energies equal, so the ammeters change nothing. At tt and ss_cold the lane ran on ngspice's sparse
solver, because KLU stops on those decks once the ammeters are in.
