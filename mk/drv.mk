# Driver: afb, ptap, pbias, cgm (spice/), the level tx_drv, gm/ID tables and block benches

.PHONY: tables-gmid test-drv sweep-drv sweep-cross-drv
DRV_RUN := $(B)/work/drv
PDK_ROOT ?= /opt/pdk

tables-gmid:
	@mkdir -p $(DRV_RUN)/tables
	python3 bench/tables/gmid.py $(DRV_RUN)/tables doc/tables/gmid_lvt.csv

# Run tt without the return-loss sweeps.
test-drv: meas
	@mkdir -p $(DRV_RUN)/test
	python3 bench/drv/run.py tt $(DRV_RUN)/test vdrv levels taps ztrim trim | tee $(DRV_RUN)/test/figures.txt

# the trim at both slow corners, each a test of its own so that the three run side by side
test-drv-ss_hot test-drv-ss_cold: test-drv-%: meas
	@mkdir -p $(DRV_RUN)/test_$*
	python3 bench/drv/run.py $* $(DRV_RUN)/test_$* trim | tee $(DRV_RUN)/test_$*/figures.txt
.PHONY: test-drv-ss_hot test-drv-ss_cold

# Run every deck at the four corners, return loss at every code at the slow ones.
sweep-drv: meas
	@for c in tt ss_hot ss_cold ff_cold; do mkdir -p $(DRV_RUN)/$$c; \
	  if python3 bench/drv/run.py $$c $(DRV_RUN)/$$c > $(DRV_RUN)/$$c/figures.txt 2>&1; then rc=0; else rc=$$?; fi; \
	  echo "sweep-drv $$c: exit $$rc ($(DRV_RUN)/$$c/figures.txt)"; done

# Run the trimmed levels at the four crossed corners, each from a hand-written header.
CROSS := ss_735_cold ff_665_hot ss_hot_r08c09 ff_cold_r12c11
cross_ss_735_cold    := SS -20 0.735 0.8 1.1
cross_ff_665_hot     := FF 105 0.665 0.8 0.9
cross_ss_hot_r08c09  := SS 105 0.665 0.8 0.9
cross_ff_cold_r12c11 := FF -20 0.735 1.2 1.1

# cross_headers FOLDER: FOLDER/<crossing>/cross_header.spice for every crossing
define cross_headers
	@$(foreach x,$(CROSS),mkdir -p $(1)/$(x); set -- $(cross_$(x)); \
	  printf '* %s\n.include %s/asap7/models/ngspice/7nm_%s.pm\n.option seed=1\n.temp %s\n.param vdd=%s\n.param rfac=%s\n.param cfac=%s\n.param wfac=1.0\n' \
	    $(x) $(PDK_ROOT) $$1 $$2 $$3 $$4 $$5 > $(1)/$(x)/cross_header.spice;)
endef

sweep-cross-drv: meas
	$(call cross_headers,$(DRV_RUN)/cross)
	@for x in $(CROSS); do \
	  if python3 bench/drv/run.py $$x $(DRV_RUN)/cross/$$x --header $(DRV_RUN)/cross/$$x/cross_header.spice trim \
	    > $(DRV_RUN)/cross/$$x/figures.txt 2>&1; then rc=0; else rc=$$?; fi; \
	  echo "sweep-cross-drv $$x: exit $$rc ($(DRV_RUN)/cross/$$x/figures.txt)"; done

TESTS += test-drv test-drv-ss_hot test-drv-ss_cold
SWEEPS += sweep-drv
