# The link model: brafi_model (model/, C++) around the Verilated brafi_logic, its parameter extraction
# (bench/model/extract.py) and its tests.
#   make model          $(B)/model/brafi_model; with rtl/brafi_logic.sv and model/plant.cpp, Verilated in and able
#                       to train
#   make test-model     the model's tests (synthetic links, parameter files), each in its own temporary folder
#   make model-tt       extraction and training at tt into $(B)/work/model/tt (about 3 CPU-min)
#   make model-trace    doc/model_trace.png from the tt run's training trace
.PHONY: model test-model model-tt model-trace
MODEL_DIR   := $(B)/model
MODEL_LOGIC := $(and $(wildcard rtl/brafi_logic.sv),$(wildcard model/plant.cpp))
MODEL_RTL   := $(sort $(wildcard rtl/*.sv))
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)/include

ifneq ($(MODEL_LOGIC),)
MODEL_CMAKE_LOGIC := -DLOGIC_MDIR=$(MODEL_DIR)/logic -DVERILATOR_INCLUDE=$(VERILATOR_INCLUDE)
MODEL_LOGIC_LIB   := $(MODEL_DIR)/logic/Vbrafi_logic__ALL.a

# verilate the logic into a library; -j 2 because the cores are shared
$(MODEL_LOGIC_LIB): $(MODEL_RTL)
	@mkdir -p $(MODEL_DIR)/logic
	verilator --cc --build -j 2 -Wno-fatal --top-module brafi_logic -CFLAGS "-O2 -std=c++17" \
	  -Mdir $(MODEL_DIR)/logic $(MODEL_RTL) > $(MODEL_DIR)/logic/verilator.log 2>&1 \
	  || { tail -40 $(MODEL_DIR)/logic/verilator.log; exit 1; }
endif

model: $(MODEL_DIR)/.built
$(MODEL_DIR)/.built: $(wildcard model/*.h model/*.cpp model/CMakeLists.txt model/tests/*) $(wildcard meas/lib/*) \
                     $(MODEL_LOGIC_LIB)
	cmake -S model -B $(MODEL_DIR)/cmake -DCMAKE_BUILD_TYPE=Release $(MODEL_CMAKE_LOGIC) > /dev/null
	cmake --build $(MODEL_DIR)/cmake -j 2
	cp $(MODEL_DIR)/cmake/brafi_model $(MODEL_DIR)/brafi_model
	touch $@

test-model: model
	cd $(MODEL_DIR)/cmake && ctest --output-on-failure -j 2

model-tt: model
	@mkdir -p $(B)/work/model/tt
	python3 bench/model/extract.py --corner tt --dir $(B)/work/model/tt
	$(MODEL_DIR)/brafi_model train --params $(B)/work/model/tt/model.params --codes-out $(B)/work/model/tt/codes.txt \
	  --trace $(B)/work/model/tt/trace.txt

model-trace: model-tt
	python3 bench/model/plot_trace.py $(B)/work/model/tt/trace.txt doc/model_trace.png

BUILD += model
TESTS += test-model
