export PROCESS = 130

# Tech and libraries
export TECH_LEF = $(PLATFORM_DIR)/lef/agave.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/agave_cells.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/agave__tt_025C_3v30.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)

# The low-power flip-flop is kept out of mapping, so that the block's
# registers stay on dfxtp_1.
export DONT_USE_CELLS += agave__dfxtp_lp_1

export FILL_CELLS ?= agave__fill_1 agave__fill_2 agave__fill_4 agave__fill_8

# Yosys
export TIEHI_CELL_AND_PORT = agave__tiehilo_1 HI
export TIELO_CELL_AND_PORT = agave__tiehilo_1 LO
export MIN_BUF_CELL_AND_PORTS = agave__buf_2 A X
export ABC_DRIVER_CELL = agave__buf_2
export ABC_LOAD_IN_FF = 8
export ADDER_MAP_FILE ?=

# Floorplan
export PLACE_SITE = agave_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = agave__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.60

# CTS
export CTS_BUF_LIST ?= agave__clkbuf_4

# Route. li1 carries pin access only, because li1 wires laid in empty sites
# meet the li1 rails of fill cells placed after routing (li.3).
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# There is no diode cell, so antennas are checked and not repaired.
export SKIP_ANTENNA_REPAIR = 1

# Parasitics
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# KLayout
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt

# Supplies
export PWR_NETS_VOLTAGES ?= VPWR 3.3
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
