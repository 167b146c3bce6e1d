CONFIG := signoff/ishquadosc.toml
CORNER ?= tt_3v3_27
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: test meas sim tran model trim corners signoff plot-deps plots model-plot datasheet budget rules crossings clean layout extracted lvs pex layout-plot logic flow

test: meas rules signoff

meas:
	python3 -m pytest -q tests

# the drawn core first: the whole circuit's rows run on its extraction
signoff: extracted
	@echo "signoff/pending:"; cat signoff/pending
	$(SIGNOFF) run signoff/osc_core.toml
	$(SIGNOFF) run $(CONFIG)

# every whole-circuit bench runs on the drawn core's extraction, so the gds comes first
tran: extracted
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

# model fitted at one corner against the transistors, and the trim search on it
model: extracted
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

trim: extracted
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER)

# one bench at one corner: make sim BENCH=stab CORNER=ff_3v6_85
sim: extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners: extracted
	$(SIGNOFF) run $(CONFIG) --only spec -v

# trim logic around the model in Icarus; MODEL=path takes another model file
logic:
	python3 benches/logic.py

# stock OpenROAD flow on the trim logic, in build/flow (about 4 minutes on 2 cores)
flow:
	flow/run.sh

# The plots read a sign-off run's folder (SIGNOFF_RUN); where it lacks a bench's
# table, that bench is simulated first (the datasheet needs every bench, as make corners runs them).
SIGNOFF_RUN ?= build/signoff/ishquadosc
TRAN_TABLE := $(SIGNOFF_RUN)/spec/tran/tt_3v3_27/tran.dat
MODEL_RUN ?= $(SIGNOFF_RUN)/spec/model/tt_3v3_27

plot-deps:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q -r doc/requirements.txt

plots: plot-deps extracted
	[ -f $(TRAN_TABLE) ] || $(SIGNOFF) sim $(CONFIG) tran --corner tt_3v3_27 --out $(SIGNOFF_RUN)
	python3 doc/plots.py $(TRAN_TABLE)

model-plot: plot-deps extracted
	[ -d $(MODEL_RUN) ] || $(SIGNOFF) sim $(CONFIG) model --corner tt_3v3_27 --out $(SIGNOFF_RUN)
	python3 doc/model_plots.py $(MODEL_RUN)

datasheet: plot-deps
	[ -f $(SIGNOFF_RUN)/report.json ] || $(MAKE) corners
	python3 doc/datasheet_plots.py $(SIGNOFF_RUN)

# CPU time of each bench of the last signoff run, or SIGNOFF_RUN=<folder>
budget:
	python3 doc/budget.py $(SIGNOFF_RUN)

# drawn core: magic writes the gds, then the rppd marker that it leaves out is added
layout: build/gds/osc_core.gds

# magic's log is long: it goes to build/gds/magic.log, and its end is shown if magic fails
build/gds/osc_core.gds: layout/osc_core.tcl layout/extblock.py
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl > build/gds/magic.log 2>&1 \
		|| { tail -n 30 build/gds/magic.log; exit 1; }
	python3 layout/extblock.py $@

# The netlist that the benches simulate: Magic extracts every gate finger as a
# transistor of its own, and layout/merge.py merges each device's parallel fingers
# into one instance with m, which costs a PSP evaluation a device rather than a finger
EXTRACTED := build/extracted/osc_core_merged.spice

extracted: $(EXTRACTED)

$(EXTRACTED): build/gds/osc_core.gds layout/merge.py signoff/extract.toml
	$(SIGNOFF) extract signoff/extract.toml osc_core
	python3 layout/merge.py build/extracted/osc_core.spice $@

# Magic's extraction matched against the schematic (signoff extract); osc_core.toml
# names the merged netlist, which must exist first
lvs: extracted
	$(SIGNOFF) extract signoff/osc_core.toml osc_core

# whole circuit on the extracted core at one corner
pex: lvs
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

layout-plot: layout
	python3 layout/plot.py build/gds/osc_core.gds doc/osc_core_layout.png

# own measurement of LU.b and the wide-metal spaces, beside the kit's DRC
GDS ?= build/gds/osc_core.gds
TOP ?= osc_core

rules: layout
	python3 layout/rules.py $(GDS) $(TOP)

# each block's shortest bench, tran and span at the crossings, outside CI; tran takes about
# 8 minutes of CPU a run and span about 22
# make crossings CROSSING_BENCHES="stab bias" CROSSINGS=ff_3v0_85 runs some of them, JOBS=4 four at a time
CROSSING_BENCHES ?=
CROSSINGS ?=
JOBS ?= 2

crossings: extracted
	rm -rf build/crossings
	mkdir -p build/crossings/logs
	git describe --always --dirty > build/crossings/revision
	python3 crossings/report.py --list $(CROSSING_BENCHES) --crossings $(CROSSINGS) > build/crossings/runs
	xargs -P $(JOBS) -L 1 sh -c '$(SIGNOFF) sim crossings/crossings.toml "$$0" --corner "$$1" --samples 0 --out "build/crossings/$$0/$$1" \
		> "build/crossings/logs/$$0.$$1.log" 2>&1; echo $$? > "build/crossings/logs/$$0.$$1.rc"' < build/crossings/runs
	python3 crossings/report.py --out doc/crossings.md

clean:
	rm -rf build
