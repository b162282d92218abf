# OpenROAD-flow-scripts design config for the nutile block (ihp-sg13g2 platform as the kit gives it,
# plus nutile's LEF, Liberty and GDS). NUTILE_ROOT and NUTILE_CELLS are set by `make block`.
export DESIGN_NAME     = nutile_block
export DESIGN_NICKNAME = nutile_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NUTILE_ROOT)/tests/cases/block/nutile_block.v
export SDC_FILE      = $(NUTILE_ROOT)/tests/cases/block/constraint.sdc

NUTILE_LEF ?= $(NUTILE_ROOT)/views/nutile.lef
export ADDITIONAL_LEFS      = $(NUTILE_LEF)
export ADDITIONAL_TYP_LIBS  = $(NUTILE_ROOT)/views/nutile_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(NUTILE_ROOT)/views/nutile_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(NUTILE_ROOT)/views/nutile_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(wildcard $(NUTILE_CELLS)/nutile_*.gds)
# the kit's IO and SRAM views are not needed here
export LOAD_ADDITIONAL_FILES = 0

# fill cells only (no decap), as the sign-off asks
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# the die is set, not derived: the kit platform's power grid (TopMetal1 straps) needs ~100 um
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 30 30 120 120
export PLACE_DENSITY    = 0.60
