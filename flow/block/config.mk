export DESIGN_NAME = yarrow_block
export PLATFORM = yarrow_hv

export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/yarrow_block.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# eight rows of 96 sites, so that dicesync_hv_plain with a tap at each end fits between a row's end
# taps; the floorplan snaps the core's lower edge to whole rows from the die origin, so the core
# starts one row up
export DIE_AREA = 0 0 51.84 67.20
export CORE_AREA = 2.88 6.72 48.96 60.48
export PLACE_DENSITY = 0.70
