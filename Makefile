SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/vco.toml

# whole circuit at the typical corner, printing its figures
all: top

# every bench simulates the extracted core and tuning network with their fingers merged, so their layouts
# and merged netlists come first; top also loads a code through the control logic's synthesised cells
LAYOUT_GDS = build/gds/vco_core.gds build/gds/vco_tune.gds
MERGED = build/merged/vco_core.spice build/merged/vco_tune.spice
CTRL_NETLIST = build/ctrl/vco_ctrl.spice

top: $(MERGED) $(CTRL_NETLIST)
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

startup freq power push alc_step bias detector tune tune_swing band_switch standby coil model: $(MERGED)
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# the slowest start-up, at ss, 1.62 V and 125 C with high passives, read against the swing settled at 2.5 us
startup-settled: $(MERGED)
	$(SIGNOFF) sim signoff/slow_hot.toml startup_settled --corner ss_res_high_hot

coil-netlist:
	$(PYTHON) model/coil_netlist.py

# the control logic: its Icarus benches, its routed block, and its synthesised cells as a transistor netlist
rtl flow:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

ctrl-netlist: $(CTRL_NETLIST)

$(CTRL_NETLIST): rtl/vco_ctrl.sv flow/config.mk flow/ctrl_spice.py flow/Makefile
	$(MAKE) -C flow netlist

unit:
	$(PYTHON) -m pytest -q tests

# the whole sign-off of each configuration, all side by side so that the short ones fill the cores
# the whole circuit's last long runs leave idle; each configuration's output is printed once all have
# ended, with its wall time, its cpu time (every ngspice and checker process it waited for) and its longest
# single run, a run's time being from its command file being written to its log's last write. A sampler
# reads every process under build/signoff from /proc and prints cpu time by configuration and bench.
CONFIGS = signoff/vco_core.toml signoff/vco_tune.toml signoff/vco.toml signoff/crossings.toml signoff/slow_hot.toml
CPU_SAMPLES = build/cpu_samples.txt

signoff: $(MERGED) $(CTRL_NETLIST)
	@mkdir -p build/signoff; rm -f $(CPU_SAMPLES) build/status_*.txt; \
	$(PYTHON) benches/cpu_time.py watch --root build/signoff --out $(CPU_SAMPLES) & sampler=$$!; \
	start=$$(date +%s); runs=""; TIMEFORMAT='%R %U %S'; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ time { $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/status_$$name.txt; }; } \
			2> build/time_$$name.txt & runs="$$runs $$!"; \
	done; \
	wait $$runs; wall=$$(( $$(date +%s) - start )); status=0; cpu=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff_$$name.log; \
		[ "$$(cat build/status_$$name.txt 2>/dev/null)" = 0 ] || status=1; \
		read -r real user system < build/time_$$name.txt; \
		used=$$(awk -v u=$$user -v s=$$system 'BEGIN { printf "%.0f", u + s }'); cpu=$$((cpu + used)); \
		echo "timing: signoff run of $$name took $${real%.*} s of wall time and $$used s of cpu time"; \
		longest=$$(find build/signoff/$$name -name run.log.cmd | while read -r cmd; do \
			dir=$$(dirname "$$cmd"); [ -f "$$dir/run.log" ] || continue; \
			echo "$$(( $$(stat -c %Y "$$dir/run.log") - $$(stat -c %Y "$$cmd") )) $$dir"; done | sort -n | tail -n 1); \
		if [ -z "$$longest" ]; then echo "timing: no run log found under build/signoff/$$name" >&2; status=1; continue; fi; \
		echo "timing: longest single run of $$name $${longest%% *} s, $${longest#* }"; \
	done; \
	kill -TERM $$sampler; wait $$sampler || status=1; \
	echo "timing: cpu time by configuration and bench, sampled from /proc every 0.2 s"; \
	$(PYTHON) benches/cpu_time.py report $(CPU_SAMPLES) || status=1; \
	echo "timing: the sign-off runs, side by side, took $$wall s of wall time and $$cpu s ($$((cpu / 60)) min) of cpu time"; \
	exit $$status

# mismatch: 100 detector samples at each locked corner and 20 start-ups at tt, Q 6, recorded in doc/
MONTECARLO = build/montecarlo

montecarlo: $(MERGED)
	mkdir -p $(MONTECARLO)
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) detector --corner $$corner --samples 100 --out $(MONTECARLO)/detector_$$corner; done
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --at qcoil=6 --samples 20 --out $(MONTECARLO)/startup_tt
	$(PYTHON) benches/montecarlo.py --out doc/montecarlo.rst \
		--run "tt" detector balance_amplitude_v $(MONTECARLO)/detector_tt 100 \
		--run "ss_cold" detector balance_amplitude_v $(MONTECARLO)/detector_ss_cold 100 \
		--run "ff_hot" detector balance_amplitude_v $(MONTECARLO)/detector_ff_hot 100 \
		--run "tt, Q 6" startup amp_v $(MONTECARLO)/startup_tt 20

# the drawn core and tuning network; the kit's device cells come from magic, the blocks from klayout.db
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/vco_core.py layout/vco_core_devices.tcl layout/vco_tune.py layout/vco_tune_devices.tcl layout/tune_buses.py
	mkdir -p build/core_devices build/gds
	cd build/core_devices && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/vco_core_devices.tcl > magic.log 2>&1
	$(PYTHON) layout/vco_core.py build/gds/vco_core.gds
	$(PYTHON) layout/vco_tune.py build/gds/vco_tune.gds

# magic's netlist of each drawn block, from the block's own configuration, with its parallel fingers merged
# for the whole circuit's benches
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds layout/merge_fingers.py signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

test: unit signoff

# tuning over VCTRL in 0.1 V steps on the extracted core and tuning network, each point a settled run of
# its own: codes 0, 7 (2.44 GHz at tt) and 15 at tt, codes 0 and 15 at ss_cold and ff_hot; held against
# freq's static runs at the same corners and the model's kvco at tt, recorded in doc/ with any run that failed
SWEEP = build/sweep
SWEEP_CONTROLS = 0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6

# the sweep's points run one corner at a time, each on as many workers as signoff sim starts; then freq's
# three corners and the model run side by side, four runs on the machine. Started all at once they left
# freq and the model short of their 30 minute time-outs on 8 cores. A failed run is recorded, not fatal.
sweep: $(MERGED) $(CTRL_NETLIST)
	rm -rf $(SWEEP)
	mkdir -p $(SWEEP)
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --at code=0,7,15 --at control=$(SWEEP_CONTROLS) --out $(SWEEP)/tt \
		> $(SWEEP)/tt.log 2>&1 || true
	for corner in ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) sweep --corner $$corner --at code=0,15 --at control=$(SWEEP_CONTROLS) --out $(SWEEP)/$$corner \
			> $(SWEEP)/$$corner.log 2>&1 || true; done
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) freq --corner $$corner --at qcoil=6 --out $(SWEEP)/freq_$$corner > $(SWEEP)/freq_$$corner.log 2>&1 & done; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at qcoil=6 --out $(SWEEP)/model_tt > $(SWEEP)/model_tt.log 2>&1 & \
	wait
	cd benches && $(PYTHON) sweep_record.py --out ../doc/sweep.rst \
		--run "tt" ../$(SWEEP)/tt --codes 0 7 15 \
		--run "ss_cold" ../$(SWEEP)/ss_cold --codes 0 15 \
		--run "ff_hot" ../$(SWEEP)/ff_hot --codes 0 15 \
		--freq "tt" ../$(SWEEP)/freq_tt --freq "ss_cold" ../$(SWEEP)/freq_ss_cold --freq "ff_hot" ../$(SWEEP)/freq_ff_hot \
		--model "tt" "$$(ls ../$(SWEEP)/model_tt/spec/model/*/model_curves.txt 2>/dev/null | head -n 1)"

.PHONY: all top startup startup-settled freq power push alc_step bias detector tune tune_swing band_switch standby coil coil-netlist rtl flow model ctrl-netlist unit signoff layout merged montecarlo sweep test
