CONFIG := signoff/ishquadosc.toml
CORNER ?= tt_3v3_27
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: test meas sim tran corners signoff plots clean layout lvs pex layout-plot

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

# drawn core: magic writes the gds, then the rppd marker that it leaves out is added
layout: build/gds/osc_core.gds

build/gds/osc_core.gds: layout/osc_core.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl
	python3 layout/extblock.py $@

# match against the schematic; writes build/extracted/osc_core.spice
lvs: layout
	$(SIGNOFF) extract signoff/osc_core.toml osc_core

# whole circuit on the extracted core at one corner
pex: lvs
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

layout-plot: layout
	python3 layout/plot.py build/gds/osc_core.gds doc/osc_core_layout.png

clean:
	rm -rf build
