# Wire-load study: the blocks and lane benches and the serialiser's margins with every wire load doubled
# (signoff sim --at wfac=2), each run recorded, failures too, and all figures in $(WL)/table.txt.
# About 2 CPU-hours; `make -j2 wireload BRAFI_BENCH_JOBS=2` keeps it to 4 cores.
WL := $(B)/wireload
WL_CORNERS := tt ss_hot ss_cold ff_cold
WL_RUNS := $(foreach b,blocks lane,$(foreach c,$(WL_CORNERS),wireload-$(b)-$(c)))

# Run one bench at one corner; --out is emptied by signoff, so the log and the exit code sit beside it.
# signoff sim exits 1 for a missed row as well as for a bench that stopped.
$(WL_RUNS): build
	@mkdir -p $(WL); x=$(subst wireload-,,$@); b=$${x%%-*}; c=$${x#*-}; \
	  echo "wireload: $$b at $$c, wfac 2 ($(WL)/$$b-$$c.log)"; \
	  if signoff sim signoff/brafi.toml $$b --corner $$c --at wfac=2 -j 1 --out $(WL)/$${b}_$$c \
	    > $(WL)/$$b-$$c.log 2>&1; then rc=0; else rc=$$?; fi; echo $$rc > $(WL)/$$b-$$c.rc; \
	  if [ $$rc = 0 ]; then echo "wireload: $$b at $$c done"; \
	  elif grep -q "the command of bench $$b exited" $(WL)/$$b-$$c.log; then \
	    echo "wireload: $$b at $$c: FAILED (the bench stopped, recorded, $(WL)/$$b-$$c.log)"; \
	  else echo "wireload: $$b at $$c done, rows missed (exit $$rc, recorded in the table)"; fi

# Collect every run, the serialiser's tables at wfac 1 and 2 too.
wireload: $(WL_RUNS) ser-timing-wfac1 ser-timing-wfac2
	python3 tools/wireload_table.py $(WL) $(SER_W) > $(WL)/table.txt
	@echo "wireload: table in $(WL)/table.txt"

SWEEPS += wireload
.PHONY: wireload $(WL_RUNS)
