# Lane and blocks benches
# bench/lane.py serves the command benches `blocks` and `lane`; run standalone it takes the nominal codes
# (bench/codes_nominal.txt) and skips the model. Run folders go under $(B)/work/.
.PHONY: blocks-tt blocks-ss_hot blocks-ss_cold blocks-ff_cold lane-tt lane-ss_hot lane-standin lane-tt-reference \
	plot-lane plot-lane-ss_hot plot-lane-ss_cold sweep-lane-ck2 \
	test-lane-codes test-lane-meters

LANE_PY := python3 bench/lane.py
LANE_W := $(B)/work/lane

# blocks measurements on the trimmed transistors
blocks-tt blocks-ss_hot blocks-ss_cold blocks-ff_cold: blocks-%: meas
	$(LANE_PY) blocks --corner $* --dir $(B)/work/blocks/$*

# the whole lane, with the blocks measurements beside it
lane-tt lane-ss_hot: lane-%: logic meas
	$(LANE_PY) lane --corner $* --dir $(LANE_W)/$* --with-blocks

# the lane alone at the settings of the first lane (1 ps steps, 6 CK2 cycles of warm-up, 152 symbols)
lane-tt-reference: logic meas
	$(LANE_PY) lane --corner tt --dir $(LANE_W)/tt_reference --max-step 1e-12 --warmup 6 --prbs-start 0 \
	  --symbols 152

# all three levels as behavioural stand-ins
lane-standin: logic meas
	$(LANE_PY) lane --corner tt --dir $(LANE_W)/standin --standin tx_ser,tx_drv,tx_cal

# doc/lane_eye_tt.png
plot-lane: logic meas
	$(LANE_PY) lane --corner tt --dir $(LANE_W)/eye_tt --eye-png doc/lane_eye_tt.png

# doc/lane_eye_ss_hot.png and doc/lane_eye_ss_cold.png, drawn by bench/lane.py --eye-png on the model's codes
# at that corner, as the lane bench runs under signoff
plot-lane-ss_hot plot-lane-ss_cold: plot-lane-%: build
	$(LANE_PY) lane --model --corner $* --dir $(LANE_W)/eye_$* --eye-png doc/lane_eye_$*.png --energy-by-level

# DR-10: CK2 and its flops shifted by half a UI either way
sweep-lane-ck2: logic meas
	$(LANE_PY) lane --corner tt --dir $(LANE_W)/ck2_m0p5 --ck2-shift -0.5
	$(LANE_PY) lane --corner tt --dir $(LANE_W)/ck2_p0p5 --ck2-shift 0.5

SWEEPS += sweep-lane-ck2

# the codes file reader on valid and faulty cases (tests/cases/lane_codes_*.txt)
test-lane-codes:
	python3 bench/test_lane_codes.py

TESTS += test-lane-codes

# the bench copy of tx_lane with an ammeter in each level's supply, on spice/tx_lane.sp and faulty cases
# (tests/cases/lane_meters_*.sp)
test-lane-meters:
	python3 bench/test_lane_meters.py

TESTS += test-lane-meters
