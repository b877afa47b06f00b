# Brafi: 16 GBd PAM4 transmitter on ASAP7. `make lane` runs the lane at tt; `make check` is what CI runs.
# Each part adds its own rules in mk/*.mk: build steps to BUILD, tests to TESTS, long sweeps to SWEEPS.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
ROOT  := $(abspath .)
B     := $(ROOT)/build
JOBS  ?= $(shell nproc)
CXXFLAGS_COMMON := -O2 -std=c++17 -Wall -Wextra
BUILD :=
TESTS :=
SWEEPS :=
export PDK_ROOT ?= /opt/pdk

.PHONY: all build test lane check signoff sweeps clean meas
all: build

include $(sort $(wildcard mk/*.mk))

# Measurement code (C++): a library, its command-line tools and their tests under ctest.
meas: $(B)/meas/.built
$(B)/meas/.built: $(wildcard meas/*.txt meas/lib/* meas/src/* meas/tests/*)
	cmake -S meas -B $(B)/meas -DCMAKE_BUILD_TYPE=Release -DLANE_IO=$(B)/logic/lane_io > /dev/null
	cmake --build $(B)/meas -j $(JOBS)
	touch $@
# The chain test runs the bench receiver into the logic's checker, so the tests need lane_io too.
test-meas: meas logic
	cd $(B)/meas && ctest --output-on-failure -j $(JOBS)
BUILD += meas
TESTS += test-meas

# Run one plot generator on a small sweep that CI writes, into build/, so that a missing Python module fails.
.PHONY: test-plots
test-plots:
	@rm -rf $(B)/plots && mkdir -p $(B)/plots
	awk 'BEGIN { for (k = 1; k <= 250; k++) { f = k * 1e8; x = f / 3e9; \
	  printf "%g %.9g %.9g\n", f, 1 / (1 + x * x), -x / (1 + x * x) } }' > $(B)/plots/s21.txt
	python3 tools/plot_channel.py $(B)/plots/s21.txt $(B)/plots/channel_loss.png
	test -s $(B)/plots/channel_loss.png
TESTS += test-plots

build: $(BUILD)

# The project's own tests, every one run even after a failure, JOBS at a time; each prints its wall and CPU
# time, for the CI budget (DR-13). A test case that fails and stays in as a listed miss prints 'listed miss'
# and fails nothing.
test: build
	@bash tools/run_tests.sh $(JOBS) $(B)/tests $(sort $(TESTS))

# The main job: the sign-off's lane bench at the typical corner, run standalone into build/lane/tt: the
# model's extraction and training find the codes, then the whole transistor lane carries PRBS7 through pads
# and channel (about 15 CPU-minutes), with its energy split by level. Its rows are judged by `make check`.
lane: build
	python3 bench/lane.py lane --model --corner tt --dir $(B)/lane/tt --energy-by-level

# The project's sign-off: every bench at every corner, judged against signoff/brafi.limits.toml.
signoff: build
	@s=$$(date +%s); signoff run signoff/brafi.toml -v; echo "time: signoff run $$(( $$(date +%s) - s )) s"

# CI: the tests, then the sign-off whatever the tests gave; fails if either failed.
check: build
	@rc=0; $(MAKE) --no-print-directory test || rc=1; $(MAKE) --no-print-directory signoff || rc=1; exit $$rc

sweeps: $(SWEEPS)

clean:
	rm -rf build
