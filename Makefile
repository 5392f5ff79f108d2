# Gurquad

CONFIG := signoff/gurquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: mixer sim test unit signoff pending plots clean

mixer:
	signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 0

# any bench at one corner: make sim BENCH=loop CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, each whole; OPEN (exit 0) leaves only what signoff/pending lists
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build

# datasheet curves, from fresh mixer and loop runs at tt (needs matplotlib)
plots:
	signoff sim $(CONFIG) mixer loop --corner tt --samples 0 --out build/plots
	$(PYTHON) doc/plots.py build/plots/spec doc
