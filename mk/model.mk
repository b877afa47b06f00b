# Link model
.PHONY: model test-model model-tt model-trace
MODEL_DIR   := $(B)/model
MODEL_RTL   := $(sort $(wildcard rtl/*.sv))
MODEL_LOGIC_LIB := $(MODEL_DIR)/logic/Vbrafi_logic__ALL.a
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)/include

# verilate the logic into a library; -j 2 because the cores are shared
$(MODEL_LOGIC_LIB): $(MODEL_RTL) rtl/brafi_logic.sv
	@mkdir -p $(MODEL_DIR)/logic
	verilator --cc --build -j 2 -Wno-fatal --top-module brafi_logic -CFLAGS "-O2 -std=c++17" \
	  -Mdir $(MODEL_DIR)/logic $(MODEL_RTL) > $(MODEL_DIR)/logic/verilator.log 2>&1 \
	  || { tail -40 $(MODEL_DIR)/logic/verilator.log; exit 1; }

# build brafi_model around the Verilated logic and the trim plant
model: $(MODEL_DIR)/.built
$(MODEL_DIR)/.built: $(wildcard model/*.h model/*.cpp model/CMakeLists.txt model/tests/*) $(wildcard meas/lib/*) \
                     $(MODEL_LOGIC_LIB)
	cmake -S model -B $(MODEL_DIR)/cmake -DCMAKE_BUILD_TYPE=Release -DLOGIC_MDIR=$(MODEL_DIR)/logic \
	  -DVERILATOR_INCLUDE=$(VERILATOR_INCLUDE) > /dev/null
	cmake --build $(MODEL_DIR)/cmake -j 2
	cp $(MODEL_DIR)/cmake/brafi_model $(MODEL_DIR)/brafi_model
	touch $@

# run the tests, each in its own temporary folder
test-model: model
	cd $(MODEL_DIR)/cmake && ctest --output-on-failure -j 2

# extract and train at tt (about 3.5 CPU-min)
model-tt: model
	@mkdir -p $(B)/work/model/tt
	python3 bench/model/extract.py --corner tt --dir $(B)/work/model/tt
	$(MODEL_DIR)/brafi_model train --params $(B)/work/model/tt/model.params --codes-out $(B)/work/model/tt/codes.txt \
	  --trace $(B)/work/model/tt/trace.txt

# draw doc/model_trace.png from the tt training
model-trace: model-tt
	python3 bench/model/plot_trace.py $(B)/work/model/tt/trace.txt doc/model_trace.png

BUILD += model
TESTS += test-model

# Long runs, the bathtub and the margin scan: sweeps, never CI. LONG_DIR holds a folder a corner.
.PHONY: model-long model-bathtub model-margin-scan
LONG_DIR  ?= $(B)/long
LONG_BITS ?= 4194304
# zt codes of the margin scan: each takes a link extraction of its own (about 3 CPU-minutes at ss_hot)
SCAN_ZT   ?= 0 1 2 3 4 6 8 10 12 14 16 18 20 22 24 26 28 30 31

# extract, train and run PRBS7 and PRBS31 through the logic's checker at every corner, into one table
model-long: model
	python3 bench/model/long.py --dir $(LONG_DIR) --bits $(LONG_BITS) --table $(LONG_DIR)/long.txt

# ss_hot alone, for the plots, where model-long has not run
$(LONG_DIR)/ss_hot/codes.txt: | model
	python3 bench/model/long.py --dir $(LONG_DIR) --corners ss_hot --bits $(LONG_BITS) \
	  --table $(LONG_DIR)/long_ss_hot.txt

# draw doc/bathtub_ss_hot.png from a PRBS31 phase sweep at the trained codes
model-bathtub: $(LONG_DIR)/ss_hot/codes.txt
	$(MODEL_DIR)/brafi_model bathtub --params $(LONG_DIR)/ss_hot/model.params --codes $(LONG_DIR)/ss_hot/codes.txt \
	  --pattern prbs31 --symbols 131072 --table-out $(LONG_DIR)/ss_hot/bathtub.txt
	python3 bench/model/plot_bathtub.py $(LONG_DIR)/ss_hot/bathtub.txt doc/bathtub_ss_hot.png

# draw doc/margin_scan.png: the PD eye over lt, and over zt from a link extraction at each code of SCAN_ZT
model-margin-scan: $(LONG_DIR)/ss_hot/codes.txt
	python3 bench/model/margin_scan.py --dir $(LONG_DIR)/ss_hot --zt "$(SCAN_ZT)"
	python3 bench/model/plot_margin_scan.py $(LONG_DIR)/ss_hot/scan_lt.txt $(LONG_DIR)/ss_hot/scan_zt.txt \
	  doc/margin_scan.png

SWEEPS += model-long model-bathtub model-margin-scan

# The logic's trims on the trim plant alone at one corner (TRIM_CHECK_CORNER): the plant's keys from block
# simulations (the map at FFE off, the comparator and ldac, no settling), then ZTRIM, BIAS_WAIT and LTRIM.
# Fails when the logic's status is not 0. It is the shortest run that shows a driver fault on the model, and
# the pbias_msb_reference fault runs it (about a CPU minute and a half at ss_hot).
.PHONY: model-trim-check
TRIM_CHECK_CORNER ?= ss_hot
TRIM_CHECK_DIR = $(B)/work/trim_check/$(TRIM_CHECK_CORNER)
model-trim-check: model
	@rm -rf $(TRIM_CHECK_DIR) && mkdir -p $(TRIM_CHECK_DIR)
	@echo "model-trim-check: the trim plant's keys at $(TRIM_CHECK_CORNER) into $(TRIM_CHECK_DIR)"
	python3 bench/model/extract.py --plant-only --codes-only --corner $(TRIM_CHECK_CORNER) --dir $(TRIM_CHECK_DIR) \
	  > $(TRIM_CHECK_DIR)/extract.log 2>&1 || { tail -20 $(TRIM_CHECK_DIR)/extract.log; exit 1; }
	@grep '^extract_cpu_s' $(TRIM_CHECK_DIR)/extract.log
	$(MODEL_DIR)/brafi_model trim --params $(TRIM_CHECK_DIR)/plant.params --codes-out $(TRIM_CHECK_DIR)/codes.txt \
	  | tee $(TRIM_CHECK_DIR)/trim.log
	@log=$(TRIM_CHECK_DIR)/trim.log; status=$$(awk '$$1 == "model_status" { print $$3 }' $$log); \
	  if [ -z "$$status" ]; then echo "FAIL model training status not printed (log $$log)"; exit 1; fi; \
	  if [ "$$status" != 0 ]; then \
	    echo "FAIL model training status $$status at $(TRIM_CHECK_CORNER), not 0 (log $$log)"; exit 1; fi; \
	  echo "model-trim-check: the logic's status is 0 at $(TRIM_CHECK_CORNER)"
