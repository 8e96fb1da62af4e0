# ----------------------------------------------------------------------------
# config.mk : OpenROAD-flow-scripts design of the capture-control block
# ----------------------------------------------------------------------------

BLOCK_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR  := $(patsubst %/,%,$(dir $(BLOCK_DIR)))

export DESIGN_NAME     = capture_control
export DESIGN_NICKNAME = capture_control
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(BLOCK_DIR)/capture_control.v
export SDC_FILE        = $(BLOCK_DIR)/constraint.sdc

# ============================================================================
# Library views
# ============================================================================

# The platform builds its Liberty lists from the corner lists, and a cell
# given only in ADDITIONAL_LIBS stays unknown to synthesis. The library has
# no fast corner, and the flow reads the typical list alone while CORNERS is
# unset, so the fast list keeps the kit's cells only.
ROW_CELLS                   = cu_inv_x1

export ADDITIONAL_LEFS      = $(ROW_CELLS:%=$(PROJECT_DIR)/lef/%.lef)
export ADDITIONAL_GDS       = $(ROW_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(PROJECT_DIR)/lib/cutclock_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/cutclock_slow_1p08V_125C.lib

# ============================================================================
# Floorplan
# ============================================================================

# The platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130

export MAKE_TRACKS        = $(BLOCK_DIR)/make_tracks.tcl
export PDN_TCL            = $(BLOCK_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL  = $(BLOCK_DIR)/keep_cells.tcl

# ============================================================================
# Placement and routing
# ============================================================================

export PLACE_DENSITY      = 0.60

# OR_SEED is the flow's only seed, and it is the detailed router's. Placement
# takes no seed, and two runs of this block gave the same DEF.
export OR_SEED            = 7

# Fill uses the kit's fill cells alone, without its decap cells, which the
# machine's notes report as breaking M1.b in the kit's deck.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
