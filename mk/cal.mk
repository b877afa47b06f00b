# Calibration level tx_cal: cgm, vreg and dload (spice/), benches in bench/cal/ run by cal.py.
#   make test-cal         tt and ss_cold: trim, operating point, VDRV impedance, vreg loop, start-up
#   make sweep-cal        every corner; the slow corners add the 31-symbol run and the power-up run
#   make powerup-cal      the power-up run from a 1 us supply ramp at ss_cold and ss_hot
#   make temp-cal         VDRV from -20 to 105 C at ss at a fixed R_REF code
#   make sweep-cross-cal  the crossed corners
#   make sens-cal         Zout's sensitivity to each device's threshold at tt
#   make plot-cal         doc/cal_ripple.png from the sweep's 31-symbol runs
.PHONY: test-cal sweep-cal powerup-cal temp-cal sweep-cross-cal sens-cal plot-cal

test-cal:
	python3 bench/cal/cal.py test $(B)/cal/test

sweep-cal:
	python3 bench/cal/cal.py sweep $(B)/cal/sweep

powerup-cal:
	python3 bench/cal/cal.py powerup $(B)/cal/powerup

temp-cal:
	python3 bench/cal/cal.py temp $(B)/cal/temp

sweep-cross-cal:
	python3 bench/cal/cal.py cross $(B)/cal/cross

sens-cal:
	python3 bench/cal/cal.py sens $(B)/cal/sens

plot-cal:
	python3 bench/cal/plot_ripple.py $(B)/cal/sweep doc/cal_ripple.png

TESTS += test-cal
SWEEPS += sweep-cal
