# ARDEF: make a deliberately wrong copy of the block database for the rail check's failing cases.
# Env: ARDEF_ODB (input), ARDEF_OUT (output .odb), ARDEF_FAULT:
#   nofix  - rip up the grid and run the platform's pdngen with the double-height rows present,
#            oriented as initialize_floorplan makes them (R0, MX, R0, ... from the bottom)
#   moved  - move the first double-height cell up by one unithd row (2.72 um)
#   PLATFORM_DIR and ADDITIONAL_SITES as in the flow (nofix sources the platform pdn.tcl).
source [file join [file dirname [info script]] pdn_rows.tcl]

# rows of the double-height sites, bottom first
proc dbl_rows {block} {
  set rows {}
  foreach row [$block getRows] {
    if { [lsearch -exact [ardef_dbl_sites] [[$row getSite] getName]] >= 0 } {
      lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
  }
  return [lmap r [lsort -integer -index 0 $rows] {lindex $r 1}]
}

# the flow without the row fix: alternating double-height rows, then pdngen
proc fault_nofix {block} {
  set i 0
  foreach row [dbl_rows $block] {
    lassign [$row getOrigin] x y
    set args [list [$row getName] [$row getSite] $x $y [expr {$i % 2 ? "MX" : "R0"}] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
    odb::dbRow_create $block {*}$args
    incr i
  }
  foreach net [$block getNets] {
    foreach sw [$net getSWires] { odb::dbSWire_destroy $sw }
  }
  source $::env(PLATFORM_DIR)/pdn.tcl
  pdngen
}

# one double-height cell one unithd row up
proc fault_moved {block} {
  foreach inst [$block getInsts] {
    set s [[$inst getMaster] getSite]
    if { $s ne "NULL" && [lsearch -exact [ardef_dbl_sites] [$s getName]] >= 0 } {
      lassign [$inst getLocation] x y
      $inst setLocation $x [expr {$y + 2720}]
      puts "rails_fault: moved [$inst getName] from $y to [expr {$y + 2720}]"
      return
    }
  }
  error "rails_fault: no double-height cell to move"
}

read_db $::env(ARDEF_ODB)
set block [ord::get_db_block]
switch $::env(ARDEF_FAULT) {
  nofix { fault_nofix $block }
  moved { fault_moved $block }
  default { puts stderr "error: rails_fault: unknown ARDEF_FAULT '$::env(ARDEF_FAULT)' (nofix, moved)"; exit 2 }
}
write_db $::env(ARDEF_OUT)
exit 0
