SHELL := /bin/bash
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
WORK_HOME = $(PROJECT_ROOT)/build/flow

# abc hangs where TERM is unset or dumb and TMPDIR is long
ORFS = env TMPDIR=/tmp TERM=xterm PROJECT_ROOT=$(PROJECT_ROOT) PDK_ROOT=$(PDK_ROOT) \
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(PROJECT_ROOT)/flow/config.mk \
	WORK_HOME=$(WORK_HOME) FLOW_HOME=$(FLOW_HOME)

# routed block, from a clean start
all: clean
	$(ORFS) finish

clean:
	rm -rf $(addprefix $(WORK_HOME)/,logs objects reports results)

# the transistor-level netlist of the synthesised cells
netlist:
	$(ORFS) synth
	python3 $(PROJECT_ROOT)/flow/ctrl_spice.py $(WORK_HOME)/results/sky130hd/vco_ctrl/base/1_2_yosys.v \
		$(PROJECT_ROOT)/build/ctrl/vco_ctrl.spice

.PHONY: all clean netlist
