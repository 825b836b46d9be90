export PROCESS = ihp-sg13g2

# TECHNOLOGY AND LIBRARY
# The kit's technology LEF is read where it lies; the cell views are copied in by make platform.
include $(PLATFORM_DIR)/slice.mk

export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/omnislice_site.lef
export ADDITIONAL_LEFS += $(filter-out $(SC_LEF),$(sort $(wildcard $(PLATFORM_DIR)/lef/*.lef)))

export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# CORNERS
# The OpenROAD steps read each corner's Liberty from TT_LIB_FILES and SS_LIB_FILES, while
# synthesis still reads LIB_FILES. The flow's steps depend on LIB_FILES alone, so a new ss
# Liberty with an unchanged tt one leaves a built block as it was.
# Each corner also reads the kit's Liberty of that corner, because the SDC drives every input from
# the kit's sg13g2_buf_2. No kit cell may be placed, so all of them are dont_use.
export CORNERS = tt ss
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/omnislice_typ_1p20V_25C.lib $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/omnislice_slow_1p08V_125C.lib $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export LIB_FILES ?= $(TT_LIB_FILES)

# CELLS
export FILL_CELLS = FILL1 FILL2 FILL4
export TIEHI_CELL_AND_PORT = TIEHI Y
export TIELO_CELL_AND_PORT = TIELO Y
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y
# Every step reads DONT_USE_CELLS, so it must exist even when empty.
export DONT_USE_CELLS ?=
export DONT_USE_CELLS += sg13g2_*

# FLOORPLAN
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= Metal3
export IO_PLACER_V ?= Metal2

# PLACEMENT
export PLACE_DENSITY ?= 0.70

# ROUTING
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# The library has no antenna diode, so antenna repair has nothing to insert.
export SKIP_ANTENNA_REPAIR ?= 1

# FINAL REPORT
# The report's own timing sections give the worst over all corners, so one section per
# corner is appended after them.
export POST_FINAL_REPORT_TCL = $(PLATFORM_DIR)/corner_report.tcl

# STREAM OUT
# The kit's KLayout technology and its LEF/DEF layer map are used where they lie.
export KLAYOUT_TECH_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt
export GDS_LAYER_MAP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map

# SUPPLIES
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
