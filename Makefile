CORNER ?= tt_27
VENV ?= venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/almond_line.toml
RUNS := build/signoff/almond_line.sim
RECORDS := build/records
TRIM := build/trim

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT := build/layout/da_core.gds
MERGED := build/pex/da_core.spice

.PHONY: sparams noise wake trim headroom lines test check venv layout layout-plot drc lvs pex model-check
.PHONY: crossings mismatch headroom-corners wake-coupling drift estimates plots datasheet-table linearity
.PHONY: replica ripple ground-record channel

venv:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy scikit-rf matplotlib pytest

sparams: $(MERGED)
	signoff sim $(CONFIG) sparams --corner $(CORNER)
	mkdir -p build
	cp $(RUNS).sparams/spec/sparams/$(CORNER)/almond_line.s2p build/almond_line_$(CORNER).s2p
	$(PYTHON) -m almond_line.readback build/almond_line_$(CORNER).s2p

noise wake: $(MERGED)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

linearity: $(MERGED)
	mkdir -p $(RECORDS)
	$(PYTHON) -m almond_line.model_bench linearity $(RECORDS)/linearity > $(RECORDS)/linearity.md; \
	  status=$$?; cat $(RECORDS)/linearity.md; exit $$status

model-check: $(MERGED)
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) -m almond_line.model_bench compare $(RUNS).model/spec/model/$(CORNER)

trim: $(MERGED)
	signoff sim $(CONFIG) trim --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 --samples 0 -j 2 --out $(TRIM)/corners
	signoff sim $(CONFIG) trim --corner tt_27 --samples 20 -j 2 --out $(TRIM)/mismatch
	$(PYTHON) -m almond_line.procedure $(TRIM)

headroom:
	signoff sim benches/headroom.toml headroom --corner $(CORNER) --schematic
	grep -E '^code |^[0-9]+ [0-9.e+-]+ ' build/signoff/headroom.sim.headroom/spec/headroom/$(CORNER)/run.log

replica: $(MERGED)
	signoff sim benches/replica.toml replica --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 -j 2 \
	  --out $(RECORDS)/replica
	signoff sim benches/replica.toml replica_vds --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 --schematic -j 2 \
	  --out $(RECORDS)/replica_vds

crossings mismatch wake-coupling drift estimates ripple ground-record channel: $(MERGED)

crossings mismatch headroom-corners wake-coupling drift estimates ripple ground-record channel:
	mkdir -p $(RECORDS)
	$(PYTHON) -m almond_line.sweeps $@ --out $(RECORDS)/$@ > $(RECORDS)/$@.md; \
	  status=$$?; cat $(RECORDS)/$@.md; exit $$status

plots: $(MERGED)
	$(PYTHON) -m almond_line.plots --out build/plots

datasheet-table:
	$(PYTHON) -m almond_line.datasheet_table --values build/signoff/almond_line/spec/values.csv

lines:
	$(PYTHON) -m almond_line.stagger --centre --shares --plot doc/plots/stagger.png

layout:
	rm -f $(LAYOUT)
	$(MAKE) --no-print-directory $(LAYOUT)

$(LAYOUT): layout/da_core.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/da_core.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	grep -E '^(MIM|core|da_core:|resistance table|\||budget|cell gate|cell drain|cell source)' build/layout.log
	@if grep -q -E '^(Error|invalid command|can.t read)' build/layout.log; then grep -E '^(Error|invalid command|can.t read)' build/layout.log; exit 1; fi
	@if grep -q -E '^budget .*MISSED' build/layout.log; then echo "layout: a resistance budget is missed"; exit 1; fi
	@grep -q -E '^budget gate' build/layout.log || (echo "layout: no resistance table"; exit 1)
	test -s $(LAYOUT)

# Merge the fingers of the extraction that every row simulates
$(MERGED): $(LAYOUT) layout/extract.tcl almond_line/extraction.py
	$(PYTHON) -m almond_line.extraction --gds $(LAYOUT) --out $@ --rcfile $(MAGICRC)

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/plots/da_core_layout.png

drc lvs: layout
	signoff run signoff/da_core.toml --only $@

pex: layout
	$(MAKE) --no-print-directory $(MERGED)
	signoff extract $(CONFIG) da_core

test:
	$(PYTHON) -m pytest -q

check: test layout
	$(MAKE) --no-print-directory $(MERGED)
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending
