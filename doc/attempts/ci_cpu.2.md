# ci-cpu, attempt 2: the lanes at 3 ps everywhere, and a cheaper flow

What was changed: rt2's and rtb's stack nodes got their 0.15 fF wire loads, which stopped the tt and
ff_cold lanes at 3 ps steps and made them run again at 2 ps ("The lane bench" 13 in the design failures).
The flow maps every flop to DFFHQNx1 or DFFLQNx1, pads each cell by one site, and places at 35 %
utilisation and density 0.45, and ltrim's arithmetic registers lost their synchronous reset; pin access fell
from about 12 CPU-minutes to under 2, and the flow from 86 to 58 CPU-minutes on 2 threads (doc/flow.md).

Runs: clean clones of 8317afe, first on 8 cores, then on cores 0 and 1 (`taskset -c 0,1 bash .ci/run`), one
after the other on one 8-core machine; during the 2-core run, helpers' runs used cores 2 to 7.

Figure: 236.2 CPU-minutes in all on 8 cores, against 150, in 45.8 minutes (rc 0). On 2 cores the same commit
passed in 125.3 minutes (rc 0), over CI's 120, with 239.6 CPU-minutes.

Also measured, on branches that are not merged:
- One model extraction a corner for the blocks and lane benches, kept under a content key: about 24
  CPU-minutes less by estimate. It is not used, because benches share no results and write no cache.
- The unit-current deck swept in quarter steps with ramped code lines, and ldac's step and offset read at
  its end codes alone (branch extractcost): about 7.8 CPU-minutes less, every model key within 2e-8 and the
  codes unchanged at tt and ss_hot.
- tx_ser's test deck no longer runs its transient twice (a `.meas` deck in `ngspice -b` runs its analyses
  again after the control block), KLU in it, and operating points that were only read for vdd removed from
  the driver's decks (branch testcost): the six longest tests from 1463 to 1288 CPU-s.

Analysis: what is left is set by work that every run must do on its own. The eight model extractions take
about 44 CPU-minutes, the four lanes' transients about 43, the flow 58 (its detailed routing's first two
passes 33 to 35 whatever the settings), the mismatch bench 24, the blocks bench's own decks about 17 and the
tests about 21. With both branches above, CI would still take about 220 CPU-minutes.
