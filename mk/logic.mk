# The logic's data path (prbs, gray, ser32, chk) and the lane's stimulus and checker program, lane_io.
# `make logic` builds $(B)/logic/lane_io; `make test-logic` runs its tests (a few seconds, plus one
# Verilator build of the DR-9 planted-bug copy).
LOGIC_SV  := rtl/prbs_pkg.sv rtl/prbs.sv rtl/gray.sv rtl/ser32.sv rtl/chk.sv rtl/lane_path.sv
LOGIC_TB  := tb/lane_io.cpp
LOGIC_DR9 := $(B)/logic/dr9

# verilate SRC_DIR OUT_DIR: lane_io from the sources under SRC_DIR into OUT_DIR (-j 2: the cores are shared).
define logic_verilate
	verilator --cc --exe --build -j 2 -Wall --top-module lane_path -CFLAGS "-O2 -std=c++17" \
	  -Mdir $(2)/obj -o $(2)/lane_io $(addprefix $(1)/,$(LOGIC_SV) $(LOGIC_TB)) > $(2)/verilator.log 2>&1 \
	  || { tail -40 $(2)/verilator.log; exit 1; }
endef

.PHONY: logic test-logic
logic: $(B)/logic/lane_io
$(B)/logic/lane_io: $(LOGIC_SV) $(LOGIC_TB)
	@mkdir -p $(B)/logic
	$(call logic_verilate,$(ROOT),$(B)/logic)

# DR-9: the planted bit reversal, applied to a copy of the sources, rebuilt.
$(LOGIC_DR9)/lane_io: $(LOGIC_SV) $(LOGIC_TB) tests/faults/bit_reversal.patch
	@rm -rf $(LOGIC_DR9) && mkdir -p $(LOGIC_DR9)/src
	cp -r rtl tb $(LOGIC_DR9)/src/
	cd $(LOGIC_DR9)/src && patch -p1 --quiet < $(ROOT)/tests/faults/bit_reversal.patch
	$(call logic_verilate,$(LOGIC_DR9)/src,$(LOGIC_DR9))

test-logic: $(B)/logic/lane_io $(LOGIC_DR9)/lane_io
	@mkdir -p $(B)/work/logic
	bash tb/test_logic.sh $(B)/logic/lane_io $(LOGIC_DR9)/lane_io $(B)/work/logic

BUILD += logic
TESTS += test-logic
