# padtempadc_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = padtempadc_ctrl
export DESIGN_NICKNAME = padtempadc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/padtempadc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The SDC sets its period by a variable, which the flow's own search misses
export ABC_CLOCK_PERIOD_IN_PS = 30517578
export ABC_AREA = 1

# The same cells as the synthesis of mk/logic.mk are kept out
export DONT_USE_CELLS = sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe* \
  sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_*

# Slow and fast corners
# The kit has no Liberty at 0 or 70 C, so the corners lie outside the range.
# Removal of pd has the least slack at the cold slow corner and hold at the
# hot fast one, so those two are repaired. benches/flow.py also times the
# other two.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Switched supply
# The block's power net is VDDL, which the header switch cuts in power-down.
# Decap cells fill the empty rows so that VDDL holds its own charge at each
# clock edge, with fill_1 and fill_2 for the gaps under three sites.
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = VDDL 1.8
export GND_NETS_VOLTAGES = VSS 0.0
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
  sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1

# Floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Small clock buffers
# The clock is 32.768 kHz, so the tree needs no strength, and the default
# clkbuf_16 roots more than double its leakage at the fast corner.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Timing repair after the clock tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PADTEMPADC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
