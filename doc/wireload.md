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

## Results

The margins at both factors, the runs that made them and the nets that moved them are in the datasheet
("Brafi datasheet", "Wire loads doubled").
