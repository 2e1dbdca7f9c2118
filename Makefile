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

# the whole sign-off of each configuration, with its wall time and its longest single ngspice run
# in the log; a run's time is from its command file being written to its log's last write
CONFIGS = signoff/vco.toml signoff/crossings.toml

signoff:
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); start=$$(date +%s); \
		$(SIGNOFF) run $$config || status=1; end=$$(date +%s); \
		echo "timing: signoff run of $$name took $$((end - start)) s of wall time"; \
		longest=$$(find build/signoff/$$name -name run.log.cmd | while read -r cmd; do \
			dir=$$(dirname "$$cmd"); [ -f "$$dir/run.log" ] || continue; \
			echo "$$(( $$(stat -c %Y "$$dir/run.log") - $$(stat -c %Y "$$cmd") )) $$dir"; done | sort -n | tail -n 1); \
		if [ -z "$$longest" ]; then echo "timing: no run log found under build/signoff/$$name" >&2; exit 1; fi; \
		echo "timing: longest single run of $$name $${longest%% *} s, $${longest#* }"; \
	done; exit $$status

test: unit signoff

.PHONY: all top startup freq power push alc_step bias detector tune coil coil-netlist unit signoff test
