# Gurquad

CONFIG := signoff/gurquad.toml
PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: mixer sim test unit signoff pending plots clean layout layout-png

mixer:
	signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 0

# any bench at one corner: make sim BENCH=loop CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# OPEN (exit 0) leaves only what signoff/pending lists; FAIL and ERROR stop here
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# datasheet curves, from fresh mixer and loop runs at tt (needs matplotlib)
plots:
	signoff sim $(CONFIG) mixer loop --corner tt --samples 0 --out build/plots
	$(PYTHON) doc/plots.py build/plots/spec doc

# switch core GDS and its extraction with the fingers merged, which the benches simulate
layout:
	mkdir -p build/gds build/pex
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/switch_core.tcl </dev/null
	$(PYTHON) layout/merge_fingers.py build/pex/switch_core.magic.spice circuits/switch_core.spice switch_core build/pex/switch_core.spice

# layout picture for the documents (the kit's Python with the klayout module)
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py build/gds/switch_core.gds doc/switch_core_layout.png
