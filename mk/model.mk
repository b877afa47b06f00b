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
