# Area estimate (tools/area.py): doc/area.md from the cells that tx_lane places
.PHONY: area test-area
AREA_NETLISTS := $(sort $(wildcard spice/*.sp))

# count fins and capacitors; rerun and commit doc/area.md after a cell changes
area: doc/area.md
doc/area.md: tools/area.py $(AREA_NETLISTS)
	python3 tools/area.py --top tx_lane --out $@ $(AREA_NETLISTS)

# the counter on a two-device case, a missing file, an unevaluable size and the lane's own cells
test-area:
	python3 tools/test_area.py

TESTS += test-area
