# tapcell's checkerboard starts a row up to one inner pitch in, so tap_hv also closes both ends
# of every row. TAP_DISTANCE is derived from the rule table by the Makefile.
foreach name {TAP_DISTANCE COMPOSED_CELLS} {
  if { ![info exists ::env($name)] } {
    error "$name is not set; run the flow through make block"
  }
}

cut_rows

# composed cells first, so that the checkerboard taps only the rest of each row
source $::env(PLATFORM_DIR)/composed_cells.tcl
place_composed_cells [split $::env(COMPOSED_CELLS) ,] $::env(TAP_CELL_NAME)

place_endcaps -left_edge $::env(TAP_CELL_NAME) -right_edge $::env(TAP_CELL_NAME)
place_tapcells -master $::env(TAP_CELL_NAME) -distance $::env(TAP_DISTANCE)
