# Measurement tools

Brafi's figures on transistors are taken from ngspice output by a small C++17 library (meas/lib) and one
command-line tool for each figure (meas/src). The benches call the tools and forward their `name = value`
lines to the sign-off, so every figure that the limits file judges on a waveform comes from this code. You
build it with `make meas` (into build/meas) and test it with `make test-meas`, which also builds the logic's
`lane_io` because one test runs the receiver into the logic's checker.

## Normal operation

Every tool reads ngspice `wrdata` files through one strict reader. Time or frequency is in the first column
and values follow, and `*` and `#` lines are comments. It prints its figures as `name = value`, one a line, and
comment lines that start with `#` and hold no `=`. On any input it cannot use it exits with status 1 and a
single line `TOOL: error: MESSAGE` on stderr, where the message names the file and the line when the fault
is in a file. A missing file, a garbled number, a short row, a time that goes backwards, an unknown option,
a number with a unit (`8GHz`, `0.7V`) and a window outside the data all stop the tool.

| Tool | Used by | Inputs | Prints |
|---|---|---|---|
| rx | lane | `--wave` far-end differential voltage, `--ref` levels sent, `--ui`, `--t0`, `--n`, `--out`, optional `--lat-max` (64), `--step` (0.25 ps) | `eye_mv`, `eye_ui`, `phase_ps`, `latency_sym`, per sub-eye `eye_mv_0..2` and `eye_ui_0..2`, `level_mv_0..3`; the N decided levels to `--out` |
| energy | lane | `--wave` current of the supply source (negative while it delivers, as ngspice signs it), `--vdd`, `--t1`, `--t2`, `--bits`, optional `--column` | `energy_pj` (pJ/bit), `power_mw` |
| rl | driver benches | `--sweep` impedance between the pads under a 1 A differential AC drive, optional `--z0` (100), `--fmin` (10 MHz), `--fmax` (8 GHz) | `rl_db`, the worst return loss in the band |
| chan_loss | channel | `AC_FILE` S21 sweep (f, Re, Im), optional frequency (8 GHz) | `loss_db` |
| chan_pulse | channel | `AC_FILE`, `TRAN_FILE` (t, vin, t, vout), stop time, optional grid step | `pulse_error_pct` |
| ser_edges | serialiser | `--wave` with `--ncols` vectors, `--vdd`, `--t0`, `--t1`, optional `--limit` | each vector's slowest 20-80 % edges, `edge_max_ps`, and a PASS or FAIL verdict with `--limit` |
| ser_margin | timing table | `--wave` copies of a cell's output (a comma-separated list of files), `--shifts`, `--ref`, `--vdd`, `--t0`, `--t1`, optional `--limit`, `--arrival`, `--goal` | `window_lo_ps`, `window_hi_ps`, and the margins of an arrival |
| ser_check | serialiser | `--wave` of tx_ser's twelve outputs, `--pattern` symbols sent, `--t-first`, `--ui`, `--delay`, `--first`, `--last` | each tap's open window and a PASS or FAIL verdict |

The model uses two functions of the library directly: `pd_subeye_heights` (pd.h), the peak-distortion eye,
and `zout_per_side` (rl.h), the output impedance from two static points.

## The bench receiver

rx samples the far-end differential voltage once a symbol, at one phase for the whole window. Symbol k
occupies [t0 + k·UI, t0 + (k+1)·UI). The levels file holds the levels sent, one 0..3 a line, and rx finds the
latency (0 to `--lat-max` symbols) at which the level indices correlate best with the samples. Below a fit
(r²) of 0.5 there is no usable alignment and rx stops. It then picks the phase that opens the smallest
sub-eye most, with thresholds midway between the level means at that phase.

The reference is used only to align the samples, to group them by level for the means, and to choose the
phase. Every decision is made from its own sample against the three thresholds, so a closed sub-eye gives
decision errors at exactly the symbols whose samples lie across its threshold. Symbols before the latency
have no reference and enter no eye, but they are decided all the same.

The height of sub-eye i is the lowest sample of the levels above it less the highest sample of the levels at
or below it. Its width is the span of phase around the chosen phase over which it stays open at its own
threshold, at most 1 UI. `eye_mv` is the least height and `eye_ui` the least width, each taken over the
three sub-eyes on its own, so the narrowest sub-eye need not be the lowest. A closed eye or a swapped
polarity gives a negative height and a zero width, not an error.

Note that the phase grid covers [0, UI) of each symbol. Start the window at least a symbol before the first
expected symbol, because an eye centre that falls just before t0 at latency 0 would be cut at phase 0.

## Tests

`make test-meas` runs ctest over two kinds of test. Each `test_*` program checks a library function on a
signal with a known answer, tight enough to catch a factor of 2, a swapped edge or sign, and picks a worst
from unequal values given in both orders. Each `cli_*` script runs the tools as the benches do. Every test
writes only into a folder of its own (a `mkdtemp` folder for a program, build/meas/NAME for a script).

| Test | Checks |
|---|---|
| test_rx | sub-eyes of known height and width in both orders (the review's case of 40/37/41 mV and 0.28/0.36/0.31 UI gives 37 mV and 0.28 UI); windows off centre; a latency of 5 and of 30 symbols; a closed sub-eye whose decisions are wrong at exactly the symbols across its threshold; four symbols planted at a neighbouring level, decided wrong while the other 96 are right; a reference that differs from the waveform at three symbols, where the decisions follow the waveform |
| test_pd | the peak-distortion eye of a known pulse (58.0 mV) against its PRBS7 eye measured by rx (69.5 mV) |
| test_energy, test_rl, test_chan, test_wave | known answers for energy per bit, return loss and Zout, channel loss and pulse error, and the waveform reader |
| test_ser_check, test_ser_edges, test_ser_margin | known windows, edges and timing margins, with the worst tap, edge or copy in both orders |
| cli_chain | `lane_io gen` writes 320 PRBS7 levels, pam4_wave makes a waveform of them, rx decides it and `lane_io check` counts bit errors: 0 on an open eye, exactly 3 with three symbols planted at a neighbouring level, and errors on an eye closed to −30 mV |
| cli_rx, cli_energy, cli_rl, cli_chan, cli_ser | each tool on a known case from tests/cases, then on inputs that must fail |

A negative case must fail for the reason it plants, so each one starts from an input that the same test
has just run cleanly, changes one thing in a copy within its own folder, and checks both the exit status and
the expected message. A script stops when a committed input in tests/cases is missing, and the
`test_*` programs check the text of every error they provoke.

The waveform of the command-line rx case (tests/cases/meas_rx_review_wave.txt and its reference) is written
by `test_rx --write-cases DIR`, and test_rx checks that the committed copy is still what it would write.
`test_ser_check --write-cases DIR` writes the ser_check case into the script's own folder at run time.
