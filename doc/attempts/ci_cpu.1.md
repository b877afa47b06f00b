# ci-cpu, attempt 1: time-outs for two cores, the shortest benches for the faults, an early stop in the flow

What was changed: the bench time-outs were sized for a 2-core machine (blocks 40, lane 50, mismatch 50,
flow 90 minutes) and no bench runs at a nice level. The ccomp fault runs `make test-ccomp` (34 CPU-s, was
test-trim's 246) and the pbias MSB fault `make model-trim-check`. The flow stops after the clock tree and
times the placed block when its setup slack there is worse than -100 ps, so the layout fault costs about
6.5 CPU-minutes and not a routed flow. The logic's arithmetic was pipelined so that the flow closes timing
and its repair steps have nothing to retry. CI prints its CPU in all.

Runs: clean clones of 5134762 on cores 2 to 7 and of da36540 on cores 0 and 1 (`taskset -c 0,1 bash
.ci/run`), side by side on one 8-core machine.

Figure: 282.1 CPU-minutes in all on 6 cores (rc 0, 4190 s), against 150. The flow took 89 CPU-minutes (its
detailed routing about 58), the lanes 80, the blocks bench 48, the mismatch bench 23 and the tests 18. The
tt and ff_cold lanes ran twice, at 3 ps and then at 2 ps. The 2-core run had used 129 CPU-minutes after
75 minutes with the flow, the mismatch bench and the faults still to come, and was stopped.
