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

# the whole sign-off, with its wall time and its longest single ngspice run in the log;
# a run's time is from its command file being written to its log's last write
signoff:
	@start=$$(date +%s); status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; end=$$(date +%s); \
	echo "timing: signoff run took $$((end - start)) s of wall time"; \
	longest=$$(find build/signoff/vco -name run.log.cmd | while read -r cmd; do \
		dir=$$(dirname "$$cmd"); [ -f "$$dir/run.log" ] || continue; \
		echo "$$(( $$(stat -c %Y "$$dir/run.log") - $$(stat -c %Y "$$cmd") )) $$dir"; done | sort -n | tail -n 1); \
	if [ -z "$$longest" ]; then echo "timing: no run log found under build/signoff/vco" >&2; exit 1; fi; \
	echo "timing: longest single run $${longest%% *} s, $${longest#* }"; \
	exit $$status

test: unit signoff

.PHONY: all top startup freq power push alc_step bias detector tune coil coil-netlist unit signoff test
