export DESIGN_NAME = yarrow_block
export PLATFORM = yarrow_hv

export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/yarrow_block.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# six rows of 80 sites; the floorplan snaps the core's lower edge to whole rows from the die
# origin, so the core starts one row up
export DIE_AREA = 0 0 44.16 53.76
export CORE_AREA = 2.88 6.72 41.28 47.04
# rstsync_hv and its two taps, fixed in the first row, leave 69 % of the free sites to fill
export PLACE_DENSITY = 0.70
