#==============================================================================
# dcvsl.mk : OpenROAD flow settings of the DCVSL comparator
#==============================================================================
# OPRIX names the project's root; the Makefile passes it.

export DESIGN_NAME         = oprix_cmp16
export PLATFORM            = sky130hd

export SYNTH_NETLIST_FILES = $(OPRIX)/build/block/oprix_cmp16.v
export SDC_FILE            = $(OPRIX)/block/oprix_cmp16.sdc

export ADDITIONAL_LEFS     = $(wildcard $(OPRIX)/build/lef/oprix_dcvsl__*.lef)
export ADDITIONAL_LIBS     = $(OPRIX)/build/lib/oprix_dcvsl__tt_027C_1v80.lib
export ADDITIONAL_GDS      = $(wildcard $(OPRIX)/build/gds/oprix_dcvsl__*.gds)

export CORE_UTILIZATION    = 40
export OR_SEED             = 1

# CTS can place clkinv_1 as a dummy clock load, and lib/kit_cells has no timing
# for it, so block/sta.py would see a black box. The platform's list is appended.
export DONT_USE_CELLS      = sky130_fd_sc_hd__clkinv_1

# I/O pins on the top and bottom edges only: on the right edge the router could not
# separate the met3 pins from the power grid of the small synthesised die
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
