#==============================================================================
# synth.mk : OpenROAD flow settings of the synthesised comparator
#==============================================================================
# OPRIX names the project's root; the Makefile passes it.

export DESIGN_NAME      = oprix_cmp16_reference
export PLATFORM         = sky130hd

export VERILOG_FILES    = $(OPRIX)/rtl/oprix_cmp_reference.v
export SDC_FILE         = $(OPRIX)/block/oprix_cmp16_reference.sdc

export CORE_UTILIZATION = 40
export OR_SEED          = 1

# I/O pins on the top and bottom edges only: on the right edge the router could not
# separate the met3 pins from the power grid of the small synthesised die
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
