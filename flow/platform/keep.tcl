# The netlist comes through SYNTH_NETLIST_FILES, so its buffers, tie cells and spare cells are
# there by design. The floorplan's timing repair and the resizer would remove or resize them,
# and dead-logic removal would take a spare whose output drives nothing.
# global_connect passes over a dont_touch instance (ODB-0383), so the supplies are joined first
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set kept {}
set ties {}
foreach name {TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT} {
  lappend ties [[ord::get_db] findMaster [lindex $::env($name) 0]]
}
foreach inst [[ord::get_db_block] getInsts] {
  set cell [get_lib_cells -quiet */[[$inst getMaster] getName]]
  if { $cell eq "" } {
    continue
  }
  set keep [get_property $cell is_buffer]
  set outputs 0
  set driving 0
  foreach iterm [$inst getITerms] {
    if { [$iterm isOutputSignal] } {
      incr outputs
      set net [$iterm getNet]
      if { $net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
        incr driving
      }
    }
  }
  if { [$inst getMaster] in $ties } {
    set keep 1
  }
  if { $outputs && !$driving } {
    set keep 1
  }
  if { $keep } {
    set_dont_touch [get_cells [$inst getName]]
    lappend kept [$inst getName]
  }
}
puts "dont_touch on [llength $kept] netlist instances: [lsort -dictionary $kept]"
