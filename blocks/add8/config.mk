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
