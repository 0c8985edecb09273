PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.deps

.PHONY: all check test signoff tables stimulus deps clean

all: signoff

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# Every configuration whole; SIGNOFF FAIL or ERROR stops the build.
signoff: $(STAMP)
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
		name=$$(basename $$config .toml); \
		test -f build/signoff/$$name/spec/table.md && cp build/signoff/$$name/spec/table.md build/results-$$name.md; \
	done
	@echo "== pending (signoff/pending)"
	@cat signoff/pending

check: test signoff

tables: $(STAMP)
	$(PYTHON) -m halic.gmid

stimulus:
	$(PYTHON) -m halic.zcd stimulus > benches/zcd_stimulus.inc

clean:
	rm -rf build
