CONFIG := signoff/ishquadosc.toml
CORNER ?= tt_3v3_27
SIGNOFF ?= signoff

.PHONY: test meas sim tran corners signoff plots clean

test: meas signoff

meas:
	python3 -m pytest -q tests

signoff:
	@echo "signoff/pending:"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

tran:
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

# one bench at one corner: make sim BENCH=stab CORNER=ff_3v6_85
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners:
	$(SIGNOFF) run $(CONFIG) --only spec -v

# needs matplotlib; reads the tran table of the last signoff run
plots:
	python3 doc/plots.py $(wildcard build/signoff/ishquadosc/spec/tran/tt_3v3_27/tran.dat)

clean:
	rm -rf build
