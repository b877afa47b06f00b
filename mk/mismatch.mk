# Mismatch bench
.PHONY: mismatch-tt

# the eight seeds of the sign-off's bench, DR-1's die (cgm's KX NMOS alone at +10 mV) and the die without offsets
mismatch-tt: model
	python3 bench/mismatch/run.py --corner tt --dir $(B)/work/mismatch/tt --kx --nominal

SWEEPS += mismatch-tt
