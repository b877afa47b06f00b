# The lane: the whole transmitter lane, PRBS7 from the logic through tx_lane (spice/), pads and channel to the
# bench receiver (bench/lane.py, the `lane` command bench; doc/lane.md). `make lane` (top Makefile) runs it
# standalone at tt into $(B)/lane/tt; `make check` runs it under signoff at every corner. The targets here run it standalone into $(B)/work/lane/...:
#   make lane-standin   tt, all three levels as the behavioural stand-ins of bench/standins/ (about 1 min)
#   make lane-tt        tt, transistors (as the sign-off bench; about 9 min of one core)
#   make lane-ss_hot    ss_hot, transistors
#   make sweep-lane-ck2 DR-10: the tt lane with CK2 (and its flops) shifted by -0.5 and +0.5 UI; the figures
#                       of each run are in $(B)/work/lane/ck2_*/figures.txt and recorded in doc/lane.md
.PHONY: lane-standin lane-tt lane-ss_hot sweep-lane-ck2

LANE_PY := python3 bench/lane.py

lane-standin: logic meas
	$(LANE_PY) --corner tt --dir $(B)/work/lane/standin --standin tx_ser,tx_drv,tx_cal

lane-tt: logic meas
	$(LANE_PY) --corner tt --dir $(B)/work/lane/tt

lane-ss_hot: logic meas
	$(LANE_PY) --corner ss_hot --dir $(B)/work/lane/ss_hot

sweep-lane-ck2: logic meas
	$(LANE_PY) --corner tt --dir $(B)/work/lane/ck2_m0p5 --ck2-shift -0.5
	$(LANE_PY) --corner tt --dir $(B)/work/lane/ck2_p0p5 --ck2-shift 0.5

SWEEPS += sweep-lane-ck2
