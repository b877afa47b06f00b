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
	cmake -S meas -B $(B)/meas -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(B)/meas -j $(JOBS)
	touch $@
test-meas: meas
	cd $(B)/meas && ctest --output-on-failure -j $(JOBS)
BUILD += meas
TESTS += test-meas

build: $(BUILD)

# The project's own tests; each prints its time, for the CI budget (DR-13).
test: build
	@for t in $(TESTS); do s=$$(date +%s); $(MAKE) --no-print-directory $$t || exit 1; \
	  echo "time: $$t $$(( $$(date +%s) - s )) s"; done

# The main job: the whole transistor lane at the typical corner, its errors, eye and energy.
lane: build
	signoff sim signoff/brafi.toml lane --corner tt

# The project's sign-off: every bench at every corner, judged against signoff/brafi.limits.toml.
signoff: build
	@s=$$(date +%s); signoff run signoff/brafi.toml -v; echo "time: signoff run $$(( $$(date +%s) - s )) s"

check: build test signoff

sweeps: $(SWEEPS)

clean:
	rm -rf build
