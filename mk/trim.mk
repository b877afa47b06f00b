# Trim path: ccomp, cmux, ldac and the tx_trim level (bench/trim/, doc/trim.md)
.PHONY: test-trim sweep-trim sweep-cross-trim extract-trim

# cell functions at tt, about a CPU minute and a half
test-trim:
	python3 bench/trim/trim.py test --dir $(B)/trim/test

# every corner with the sensitivities and every settling step, two runs at once
sweep-trim:
	@mkdir -p $(B)/trim
	@printf '%s\n' tt ss_hot ss_cold ff_cold | xargs -P 2 -I{} sh -c \
	  'python3 bench/trim/trim.py corner --corner {} --dir $(B)/trim/sweep/{} > $(B)/trim/sweep-{}.log 2>&1; \
	   echo "sweep-trim: {} exit $$?"; tail -n 40 $(B)/trim/sweep-{}.log' || true

# the crossed corners of supply, temperature and spread
sweep-cross-trim:
	@mkdir -p $(B)/trim
	@printf '%s\n' ss_fast_supply_cold ff_slow_supply_hot ss_hot_r08_c09 ff_cold_r12_c11 | xargs -P 2 -I{} sh -c \
	  'python3 bench/trim/trim.py cross --cross {} --dir $(B)/trim/cross/{} > $(B)/trim/cross-{}.log 2>&1; \
	   echo "sweep-cross-trim: {} exit $$?"; tail -n 30 $(B)/trim/cross-{}.log' || true

# the model's trim parameters at one corner (CORNER=tt)
extract-trim:
	python3 bench/trim/extract.py --corner $(or $(CORNER),tt) --dir $(B)/trim/extract/$(or $(CORNER),tt)

TESTS += test-trim
SWEEPS += sweep-trim sweep-cross-trim
