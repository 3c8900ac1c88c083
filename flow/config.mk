# ORFS configuration of the sequencer (sky130hd), run by flow/run.py
export DESIGN_NAME = agas_sequencer
export DESIGN_NICKNAME = agas_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(AGAS_ROOT)/rtl/agas_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AGAS_ROOT)/flow/agas_sequencer.sdc

# About 40 cells, so the core is set by the ports and the power straps rather than by the cells.
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# The outputs go straight to the phase driver's latches beside the block, and port buffers cost
# 0.16 ns of the half period at ss_n40C_1v60.
export DONT_BUFFER_PORTS = 1

# Repair at both ends of the kit's Liberty. ss_n40C_1v60 is the slower of the two slow files here.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# no clock tree, see flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AGAS_ROOT)/flow/post_cts.tcl

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export NUM_CORES = 2
