export DESIGN_NAME = vco_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vco_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends, judged one corner at a time by benches/flow.py
# ss at -40 C is slower than ss at 100 C at 1.60 V, so it is the slow corner
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# four flip-flops, in a core just large enough for one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.5

export NUM_CORES = 1
