# Sequencer on the stock sky130hd flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk

export DESIGN_NAME = ovastep_seq
export DESIGN_NICKNAME = ovastep_seq
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Yosys netlist from scripts/synth.tcl, with the output buffers and the clock gate
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/seq/ovastep_seq.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners: VDDD 1.62 to 1.98 V, -40 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Hold repair with plain buffers, as in synthesis
# The delay cells' long-channel stages slowed the whole-macro transients about fivefold.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__clkdlybuf* sky130_fd_sc_hd__dlymetal*

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# The synthesis buffers drive the bias enable and the gate drivers, so they stay.
export REMOVE_ABC_BUFFERS = 0
export POST_PDN_TCL = $(FLOW_DIR)/preserve.tcl
export DONT_BUFFER_PORTS = 1
