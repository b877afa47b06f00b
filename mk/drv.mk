# The driver: afb, ptap, pbias (spice/), the level tx_drv, the gm/ID tables and the driver's block benches.
#   make tables-gmid   doc/tables/gmid_lvt.csv from ngspice sweeps of nmos_lvt/pmos_lvt at the four corners
#   make test-drv      the block benches at tt (bench/drv/run.py): VDRV, levels, Zout, DR-7 tap currents, DR-8
#                      FFE peak, return loss; then the levels (swing, Zout) at ss_hot and ss_cold. Fails on a
#                      failed analysis, a missing figure or a failed DR test; DR-7 2 % is printed as a listed miss and does not fail it
#   make sweep-drv     the same at ss_hot, ss_cold and ff_cold (results in $(B)/work/drv/<corner>/figures.txt)
.PHONY: tables-gmid test-drv sweep-drv
DRV_RUN := $(B)/work/drv

tables-gmid:
	@mkdir -p $(DRV_RUN)/tables
	python3 bench/tables/gmid.py $(DRV_RUN)/tables doc/tables/gmid_lvt.csv

test-drv: meas
	@mkdir -p $(DRV_RUN)/test $(DRV_RUN)/test_ss_hot $(DRV_RUN)/test_ss_cold
	python3 bench/drv/run.py ss_hot $(DRV_RUN)/test_ss_hot levels | tee $(DRV_RUN)/test_ss_hot/figures.txt
	python3 bench/drv/run.py ss_cold $(DRV_RUN)/test_ss_cold levels | tee $(DRV_RUN)/test_ss_cold/figures.txt
	python3 bench/drv/run.py tt $(DRV_RUN)/test | tee $(DRV_RUN)/test/figures.txt

sweep-drv: meas
	@for c in ss_hot ss_cold ff_cold; do mkdir -p $(DRV_RUN)/$$c; \
	  if python3 bench/drv/run.py $$c $(DRV_RUN)/$$c > $(DRV_RUN)/$$c/figures.txt 2>&1; then rc=0; else rc=$$?; fi; \
	  echo "sweep-drv $$c: exit $$rc ($(DRV_RUN)/$$c/figures.txt)"; done

TESTS += test-drv
SWEEPS += sweep-drv
