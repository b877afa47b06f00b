# Trim path: ccomp, cmux, ldac and the tx_trim level (bench/trim/, doc/trim.md)
.PHONY: test-trim test-ccomp sweep-trim sweep-cross-trim extract-trim
TRIM_CORNERS := tt ss_hot ss_cold ff_cold
TRIM_CROSS := ss_fast_supply_cold ff_slow_supply_hot ss_hot_r08_c09 ff_cold_r12_c11

# cell functions at tt and the settling against the logic's waits, 1.5-4 CPU-minutes
test-trim:
	python3 bench/trim/trim.py test --dir $(B)/trim/test

# ccomp's offset and decision at tt alone, about half a CPU minute; test-trim makes the same check, and the
# sign-off's ccomp fault runs this one because it is the shortest
test-ccomp:
	python3 bench/trim/trim.py ccomp --dir $(B)/trim/ccomp

# every corner with the sensitivities and every settling step, two runs at once; the table for doc/trim.md
sweep-trim:
	@mkdir -p $(B)/trim
	@printf '%s\n' $(TRIM_CORNERS) | xargs -P 2 -I{} sh -c \
	  'python3 bench/trim/trim.py corner --corner {} --dir $(B)/trim/sweep/{} > $(B)/trim/sweep-{}.log 2>&1; \
	   rc=$$?; echo "sweep-trim: {} exit $$rc"; tail -n 30 $(B)/trim/sweep-{}.log; exit $$rc'
	python3 bench/trim/table.py $(addprefix $(B)/trim/sweep/,$(TRIM_CORNERS))

# the crossed corners of supply, temperature and spread, as the test
sweep-cross-trim:
	@mkdir -p $(B)/trim
	@printf '%s\n' $(TRIM_CROSS) | xargs -P 2 -I{} sh -c \
	  'python3 bench/trim/trim.py cross --cross {} --dir $(B)/trim/cross/{} > $(B)/trim/cross-{}.log 2>&1; \
	   rc=$$?; echo "sweep-cross-trim: {} exit $$rc"; tail -n 30 $(B)/trim/cross-{}.log; exit $$rc'
	python3 bench/trim/table.py $(addprefix $(B)/trim/cross/,$(TRIM_CROSS))

# the model's trim parameters at one corner (CORNER=tt)
extract-trim:
	python3 bench/trim/extract.py --corner $(or $(CORNER),tt) --dir $(B)/trim/extract/$(or $(CORNER),tt)

TESTS += test-trim
SWEEPS += sweep-trim sweep-cross-trim
