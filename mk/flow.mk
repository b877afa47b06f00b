# The logic's OpenROAD flow: brafi_logic through the kit's stock flow into build/flow, timed at the slow and
# fast Liberty corners (flow/run_flow.py). `make flow` rewrites flow/q_o_insertion.txt, which the lane reads:
# commit it after a change to rtl/ or flow/.
.PHONY: flow flow-timing test-flow

flow:
	python3 flow/run_flow.py --insertion flow/q_o_insertion.txt

# time the routed block in build/flow again, after a change to flow/timing.tcl or tb/power_tb.sv alone
flow-timing:
	python3 flow/run_flow.py --timing-only --insertion flow/q_o_insertion.txt

# the script's readers on reports that are missing, short or inconsistent
test-flow:
	python3 flow/test_run_flow.py

TESTS += test-flow
