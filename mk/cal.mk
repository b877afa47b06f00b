# Calibration level benches
.PHONY: test-cal sweep-cal powerup-cal temp-cal sweep-cross-cal sens-cal plot-cal

# check tt and ss_cold, power-up at ss_cold included
test-cal:
	python3 bench/cal/cal.py test $(B)/cal/test

# run every deck at every corner, with the 31-symbol and power-up runs at the slow corners
sweep-cal:
	python3 bench/cal/cal.py sweep $(B)/cal/sweep

# start tx_cal and tx_drv from a 1 us supply ramp at ss_cold and ss_hot
powerup-cal:
	python3 bench/cal/cal.py powerup $(B)/cal/powerup

# move the temperature at a fixed R_REF code, ss
temp-cal:
	python3 bench/cal/cal.py temp $(B)/cal/temp

# run the crossed corners
sweep-cross-cal:
	python3 bench/cal/cal.py cross $(B)/cal/cross

# read Zout's sensitivity to each device's threshold, tt
sens-cal:
	python3 bench/cal/cal.py sens $(B)/cal/sens

# plot the sweep's 31-symbol runs into doc/cal_ripple.png
plot-cal:
	python3 bench/cal/plot_ripple.py $(B)/cal/sweep doc/cal_ripple.png

TESTS += test-cal
SWEEPS += sweep-cal
