# A composed cell is wider than any gap that tapcell leaves between its taps, so it is placed
# before tapcell with a tap against each end, and fixed. place_tapcells keeps its checkerboard off
# fixed instances, and global and detailed placement leave them where they are.
proc place_composed_cells { cells tap_name } {
  set block [ord::get_db_block]
  set tap [[ord::get_db] findMaster $tap_name]
  if { $tap eq "NULL" } {
    error "composed cells: no master $tap_name to put against their ends"
  }
  set tap_width [$tap getWidth]
  set dbu [$block getDbUnitsPerMicron]

  # instances by name, rows from the lowest up
  set composed {}
  foreach inst [$block getInsts] {
    if { [lsearch -exact $cells [[$inst getMaster] getName]] >= 0 } {
      lappend composed [list [$inst getName] $inst]
    }
  }
  set composed [lsort -dictionary -index 0 $composed]
  set rows {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    lappend rows [list [$box yMin] [$box xMin] $row]
  }
  set rows [lsort -integer -index 0 [lsort -integer -index 1 $rows]]
  if { [llength $composed] > [llength $rows] } {
    error "composed cells: [llength $composed] instances of $cells, one to a row, and only\
      [llength $rows] rows"
  }

  foreach entry $composed row_entry [lrange $rows 0 [expr { [llength $composed] - 1 }]] {
    lassign $entry name inst
    set row [lindex $row_entry 2]
    set master [$inst getMaster]
    set box [$row getBBox]
    set site [[$row getSite] getWidth]
    set orient [$row getOrient]
    set width [expr { [$master getWidth] + 2 * $tap_width }]

    # the row keeps room for place_endcaps' tap at each of its own ends
    set room [expr { [$box dx] - 2 * $tap_width }]
    if { $width > $room } {
      error [format "composed cells: %s (%s, %.2f um) with %s at both ends needs %.2f um, and row\
        %s holds %.2f um between its end taps" $name [$master getName] \
        [expr { double([$master getWidth]) / $dbu }] $tap_name [expr { double($width) / $dbu }] \
        [$row getName] [expr { double($room) / $dbu }]]
    }
    if { $orient ne "R0" && ![$master getSymmetryX] } {
      error "composed cells: $name ([$master getName]) has no X symmetry for row [$row getName] ($orient)"
    }

    # centred in the row, rounded down to whole sites
    set x [expr { [$box xMin] + ([$box dx] - $width) / 2 / $site * $site }]
    set y [$box yMin]
    set parts {}
    foreach side {left right} {
      set part [odb::dbInst_create $block $tap ${name}_tap_$side]
      if { $part eq "NULL" } {
        error "composed cells: the name ${name}_tap_$side for a tap of $name is taken"
      }
      lappend parts $part
    }
    foreach part [linsert $parts 1 $inst] {
      $part setOrient $orient
      $part setLocation $x $y
      $part setPlacementStatus FIRM
      set x [expr { $x + [[$part getMaster] getWidth] }]
    }
    lassign [$inst getLocation] x y
    puts [format "composed cell %s (%s) fixed at (%.2f, %.2f) %s in row %s, with %s against each end" \
      $name [$master getName] [expr { double($x) / $dbu }] [expr { double($y) / $dbu }] $orient \
      [$row getName] $tap_name]
  }
}
