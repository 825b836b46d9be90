BLOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = add8
export PLATFORM = omnislice
export PLATFORM_DIR = $(BLOCK_ROOT)/build/platform/omnislice

# NETLIST AND CONSTRAINTS
# The netlist is structural already, so synthesis only copies it, and every instance is kept
# as written: no port buffers, no tie cloning and no resizing or buffering by the repair steps.
export SYNTH_NETLIST_FILES = $(BLOCK_ROOT)/blocks/add8/add8.v
export SDC_FILE = $(BLOCK_ROOT)/blocks/add8/constraint.sdc
export PRE_SYNTH_TCL = $(BLOCK_ROOT)/blocks/add8/keep_nets.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# The floorplan's timing repair still runs, and with the ss corner's negative slack it swapped
# a hybrid adder for the mirror adder, whose function is the same. No cell that has another of
# the same function may be chosen by a repair step, so every instance keeps its master. BUF_X2
# stays usable, because repair_design stops when the library has no buffer, and no other cell
# of ours can take its place.
export DONT_USE_CELLS = INV_X1 INV_X4 TIEHI TIELO MUX2_TG_X1 FA_HYB22_X1 FA_MIR28_X1
export PRE_FLOORPLAN_TCL = $(BLOCK_ROOT)/blocks/add8/dont_use.tcl
# Pin swapping would exchange an adder's A, B and CI, which the held nets refuse with an error.
export SKIP_PIN_SWAP = 1

# FLOORPLAN
# 10 rows of 96 sites hold the 628 sites of logic and the taps at about 70 % use.
# The core starts 10 sites and one row in from the die, which leaves room for the pins
# and for the NWell that reaches past the row ends and the top rail.
export DIE_AREA = 0 0 55.68 50.4
export CORE_AREA = 4.8 4.2 50.88 46.2

# ROUTING
# Pin access of the two adders takes most of the flow's CPU time, so the detailed router
# takes the access points that global routing found rather than computing them again.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
