SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG = signoff/vco.toml

# whole circuit at the typical corner, printing its figures
all: top

top startup freq power push alc_step bias detector tune coil:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

coil-netlist:
	$(PYTHON) model/coil_netlist.py

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

.PHONY: all top startup freq power push alc_step bias detector tune coil coil-netlist unit signoff test
