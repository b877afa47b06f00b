# The calibration level tx_cal: cgm (constant-Gm replica loop, R_REF trim, start-up, TG gate bias) and vreg
# (the VDRV regulator), spice/cgm.sp, spice/vreg.sp, spice/tx_cal.sp; benches in bench/cal/ (cal.py runs them).
#   make test-cal    tt: R_REF at every code, VDRV and the regulator's error and headroom with both afb sides
#                    (quiescent and outer level), Zout of the replica-set afb, cgm power, the regulator's
#                    phase margin; ss_cold: VDRV and start-up from zero (DR-6, DR-11). About 30 s.
#   make sweep-cal   every corner, every deck (adds the 7 mA drop, the data ripple and start-up everywhere);
#                    its table ($(B)/cal/sweep/cal_sweep.md) is recorded in doc/cal.md. About 3 min.
.PHONY: test-cal sweep-cal

test-cal:
	python3 bench/cal/cal.py test $(B)/cal/test

sweep-cal:
	python3 bench/cal/cal.py sweep $(B)/cal/sweep

TESTS += test-cal
SWEEPS += sweep-cal

# Zout's sensitivity to a 10 mV threshold step on each device of cgm, vreg and the afb (DR-1), tt; a DC
# sweep a device from the operating point (about 1 min). Not in TESTS or SWEEPS: an analysis whose figures
# doc/cal.md records.
.PHONY: sens-cal
sens-cal:
	python3 bench/cal/cal.py sens $(B)/cal/sens

# doc/cal_startup.png: tx_cal from zero at every corner, from the sweep's start-up runs
.PHONY: plot-cal
plot-cal:
	python3 bench/cal/plot_startup.py $(B)/cal/sweep doc/cal_startup.png
