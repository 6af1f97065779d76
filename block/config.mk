BLOCK_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
ROOT := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = ondrip_block
export DESIGN_NICKNAME = ondrip_block
export PLATFORM = sky130hd

# NETLIST AND CONSTRAINTS
# The structural netlist goes to the floorplan as written, with no synthesis.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)ondrip_block.v
export SDC_FILE = $(BLOCK_DIR)ondrip_block.sdc

# ONDRIP VIEWS
export ONDRIP_CELLS = sabl_and2_1
export ADDITIONAL_LEFS = $(ROOT)/lef/sabl_and2_1.lef
export ADDITIONAL_LIBS = $(ROOT)/lib/ondrip__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(ROOT)/build/gds/sabl_and2_1.gds
export DONT_USE_CELLS = $(ONDRIP_CELLS)

# RAILS
# buffer_ports puts a kit buffer on every port, rails included, so it is switched off.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch_rails.tcl

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# ANTENNAS
# A diode on one rail would load it alone and add a cell that the rail check refuses, so the
# flow repairs no antenna and the routed report counts what is left.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
