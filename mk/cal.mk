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
