# Serialiser and clocks (tx_ser): delay tables, the tx_ser test, timing sweeps. Run folders under $(B)/work/ser.
SER_W := $(B)/work/ser

# Delay table of LVT stages at the four corners (the cells' sizes cite its rows).
tables-delay:
	python3 bench/tables/delay.py $(SER_W)/tables doc/tables/delay_lvt.csv
.PHONY: tables-delay test-ser ser-timing ser-timing-corners

# tx_ser at tt, lines from flip-flop-like sources (PWL behind a two-inverter buffer): main/pre/post equal to
# symbol n, n+1, n-1 in every UI from symbol 1 to 29 (3.6 CK2 cycles), checked by meas/src/ser_check.cpp.
test-ser: meas
	python3 bench/ser/run_ser.py $(B)/meas tt $(SER_W)/test --cycles 3 --src pwl --launch 30 --edge-limit 21.875
TESTS += test-ser

# Timing table (DR-10) at tt: required windows swept at each cell input, arrivals from tx_ser, the launch window;
# the table goes to $(SER_W)/timing_tt.txt and is quoted in doc/timing.md.
ser-timing: meas
	python3 bench/ser/timing.py $(B)/meas tt $(SER_W)/timing_tt $(SER_W)/timing_tt.txt
# The margins at the other corners (recorded, failures too); the launch window is swept at tt only.
ser-timing-corners: meas
	for c in ss_hot ss_cold ff_cold; do python3 bench/ser/timing.py $(B)/meas $$c $(SER_W)/timing_$$c --skip-launch \
	  $(SER_W)/timing_$$c.txt || echo "ser-timing at $$c: FAILED (recorded)"; done
SWEEPS += ser-timing ser-timing-corners

# tx_ser at the slow and fast corners (recorded, failures too): every UI right and the mux4q 20-80 % edge
# <= 0.35 UI (21.9 ps), the architecture's row at ss.
ser-corners: meas
	for c in ss_hot ss_cold ff_cold; do python3 bench/ser/run_ser.py $(B)/meas $$c $(SER_W)/test_$$c --cycles 3 \
	  --src pwl --launch 30 --edge-limit 21.875 --delay 45 || echo "tx_ser at $$c: FAILED (recorded)"; done
SWEEPS += ser-corners
.PHONY: ser-corners

# The margins of the four corners' tables drawn (doc/ser_timing.png), after ser-timing and ser-timing-corners.
ser-timing-plot:
	python3 bench/ser/plot_timing.py doc/ser_timing.png $(SER_W)/timing_tt.txt $(SER_W)/timing_ss_hot.txt \
	  $(SER_W)/timing_ss_cold.txt $(SER_W)/timing_ff_cold.txt
.PHONY: ser-timing-plot

# Wire-load study: the margins at every corner with the wire loads at 1 and at 2 (recorded, failures too),
# the launch window left out; ser-timing-wfac1 repeats ser-timing's margins so that both tables come from one run.
SER_CORNERS := tt ss_hot ss_cold ff_cold
SER_WFAC_RUNS := $(foreach w,1 2,$(foreach c,$(SER_CORNERS),ser-timing-w$(w)-$(c)))
$(SER_WFAC_RUNS): meas
	@mkdir -p $(SER_W); x=$(subst ser-timing-w,,$@); w=$${x%%-*}; c=$${x#*-}; out=$(SER_W)/timing_$${c}_w$$w; \
	  rm -f $$out.txt; \
	  echo "ser-timing at $$c, wfac $$w ($$out.log)"; \
	  python3 bench/ser/timing.py $(B)/meas $$c $$out $$out.txt --skip-launch --wfac $$w > $$out.log 2>&1 \
	  || echo "ser-timing at $$c, wfac $$w: FAILED (recorded, $$out.log)"
ser-timing-wfac1: $(filter ser-timing-w1-%,$(SER_WFAC_RUNS))
ser-timing-wfac2: $(filter ser-timing-w2-%,$(SER_WFAC_RUNS))
SWEEPS += ser-timing-wfac2
.PHONY: ser-timing-wfac1 ser-timing-wfac2 $(SER_WFAC_RUNS)

# Crossed corners (the four crossings of mk/drv.mk's CROSS): tx_ser's test once at each, recorded in
# doc/ser.md, failures too.
sweep-cross-ser: meas
	$(call cross_headers,$(SER_W)/cross)
	@for x in $(CROSS); do \
	  if python3 bench/ser/run_ser.py $(B)/meas tt $(SER_W)/cross/$$x/run --header $(SER_W)/cross/$$x/cross_header.spice \
	    --cycles 3 --src pwl --launch 30 --edge-limit 21.875 --delay 45 > $(SER_W)/cross/$$x/figures.txt 2>&1; \
	  then rc=0; else rc=$$?; fi; echo "sweep-cross-ser $$x: exit $$rc ($(SER_W)/cross/$$x/figures.txt)"; done
SWEEPS += sweep-cross-ser
.PHONY: sweep-cross-ser
