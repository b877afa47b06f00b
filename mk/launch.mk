# Launch of the 16 CK2 lines: rt2's launch window at the slow and fast corners, the lane's launch flops
# shifted to the routed insertion delay's earliest and latest
.PHONY: ser-launch-corners lane-launch test-lane-launch

# the launch window at ss_hot, ss_cold and ff_cold (recorded, failures too); tt's comes with ser-timing
# Start each end's bisection 26 ps wide about the edge that the corner's rt2 margins predict (the launch delay
# of the margin run plus rt2 da's least setup margin, less db's least hold margin), to take three steps
# instead of six from tt's wide brackets.
LAUNCH_BRACKETS_ss_hot := 84,110,-177,-203
LAUNCH_BRACKETS_ss_cold := 86,112,-186,-212
LAUNCH_BRACKETS_ff_cold := 98,124,-208,-234
ser-launch-corners: meas
	@mkdir -p $(SER_W); for c in ss_hot ss_cold ff_cold; do out=$(SER_W)/launch_$$c; rm -f $$out.txt; \
	  echo "launch window at $$c ($$out.log)"; \
	  case $$c in ss_hot) b=$(LAUNCH_BRACKETS_ss_hot);; ss_cold) b=$(LAUNCH_BRACKETS_ss_cold);; \
	    ff_cold) b=$(LAUNCH_BRACKETS_ff_cold);; esac; \
	  python3 bench/ser/timing.py $(B)/meas $$c $(SER_W)/timing_$$c $$out.txt --launch-only \
	    --launch-brackets $$b --launch-steps 3 > $$out.log 2>&1 \
	  && tail -3 $$out.txt || echo "launch window at $$c: FAILED (recorded, $$out.log)"; done
SWEEPS += ser-launch-corners

# the lane at ss_hot and ff_cold with every launch flop at the earliest and at the latest insertion delay of
# flow/q_o_insertion.txt (recorded, failures too); two lanes at a time, each one ngspice thread
LAUNCH_LANE = python3 bench/lane.py lane --model --corner $(1) --dir $(LANE_W)/launch_$(1)_$(2) --launch-at $(2) \
	> $(LANE_W)/launch_$(1)_$(2).log 2>&1 && echo "lane at $(1), launch flops at the $(2): done" \
	|| echo "lane at $(1), launch flops at the $(2): FAILED (recorded, $(LANE_W)/launch_$(1)_$(2).log)"
lane-launch: build
	@mkdir -p $(LANE_W); for c in ss_hot ff_cold; do \
	  { $(call LAUNCH_LANE,$${c},earliest); } & { $(call LAUNCH_LANE,$${c},latest); }; wait; done; \
	for c in ss_hot ff_cold; do for at in earliest latest; do echo "== $$c, $$at"; \
	  grep -E "^(bit_errors|bits_compared|eye_mv|eye_ui|lane_cpu_s|bench_cpu_s) =" $(LANE_W)/launch_$${c}_$$at.log \
	  || true; done; done
SWEEPS += lane-launch

# the launch delays reader on a valid file and faulty ones (tests/cases/lane_launch_*.txt)
test-lane-launch:
	python3 bench/test_lane_launch.py
TESTS += test-lane-launch
