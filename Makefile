PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.deps

.PHONY: all check test signoff gds tables stimulus top plots sweeps datasheet deps flow clean

all: signoff

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# Drawn core, not committed
gds: $(STAMP)
	$(PYTHON) layout/halic_core.py --out build/gds/halic_core.gds

# Every configuration whole; SIGNOFF FAIL or ERROR stops the build.
signoff: gds
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
		name=$$(basename $$config .toml); \
		test -f build/signoff/$$name/spec/table.md && cp build/signoff/$$name/spec/table.md build/results-$$name.md; \
	done
	@echo "== pending (signoff/pending)"
	@cat signoff/pending

check: test gds signoff

# Stock OpenROAD flow on halic_tmc into build/flow, then its slack and route violations
flow:
	flow/run.sh
	$(PYTHON) -m halic.flowreport build/flow

tables: $(STAMP)
	$(PYTHON) -m halic.gmid

stimulus:
	$(PYTHON) -m halic.zcd stimulus > benches/zcd_stimulus.inc
	$(PYTHON) -m halic.zcd stimulus --fused > benches/zcd_fused_stimulus.inc

# Controller synthesised by Yosys into sg13g2 cells, committed
top:
	$(PYTHON) -m halic.netlist > cells/halic_top.spice

# Main curves at tt with the extracted core, and the core layout, into docs/figures.
plots: gds
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib klayout
	signoff sim signoff/halic.toml dc_trip --corner tt --samples 0 --out build/plots/dc_trip
	signoff sim signoff/halic.toml zcd --corner tt --samples 0 --out build/plots/zcd
	$(PYTHON) -m halic.plots --dc build/plots/dc_trip/spec/dc_trip/tt --zcd build/plots/zcd/spec/zcd/tt
	$(PYTHON) layout/halic_core.py --out build/gds/halic_core.gds --png docs/figures/halic_core_layout.png

# Datasheet sweeps outside CI, recorded in docs/data
sweeps: gds
	$(PYTHON) -m halic.sweeps supply --out docs/data/supply.csv
	$(PYTHON) -m halic.sweeps delay --out docs/data/delay_overdrive.csv

# Datasheet tables and curves from the recorded signoff run (make signoff) and sweeps
datasheet: gds
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib klayout
	$(PYTHON) -m halic.datasheet --run build/signoff/halic --sweeps docs/data
	$(PYTHON) layout/halic_core.py --out build/gds/halic_core.gds --png docs/figures/halic_core_layout.png

clean:
	rm -rf build
