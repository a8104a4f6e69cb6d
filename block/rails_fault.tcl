# ARDEF: make a deliberately wrong copy of the block database for the failing cases of the rail
# check (block/check_rails.tcl) and of the stripe check (block/check_stripes.tcl).
# Env: ARDEF_ODB (input), ARDEF_OUT (output .odb), ARDEF_FAULT:
#   nofix     - rip up the grid and run the platform's pdngen with the double-height rows present,
#               oriented as initialize_floorplan makes them (R0, MX, R0, ... from the bottom)
#   moved     - move the first double-height cell up by one unithd row (2.72 um)
#   offstripe - move the first of our cells left until its right edge meets its stripe's left edge
#   left      - move it so its left edge is ARDEF_SHIFT dbu right of its stripe's left edge
#   right     - move it so its right edge is ARDEF_SHIFT dbu left of its stripe's right edge
#   novia     - delete the met1-met2 vias of the stack on its rails (the stripe stays)
#   onenet    - move each of our cells under a stripe of the first net (by name) under the
#               nearest stripe of another net, same row
#   fewer     - one instance less of our first master (by name): with a second master of ours in
#               the block its last instance becomes one of the second (same pins, same place, the
#               total stays), else it is deleted
#   PLATFORM_DIR and ADDITIONAL_SITES as in the flow (nofix sources the platform pdn.tcl);
#   ARDEF_MASTERS (glob) and ARDEF_STRIPE_LAYER for the stripe faults.
source [file join [file dirname [info script]] pdn_rows.tcl]
set ::ardef_tool rails_fault
source [file join [file dirname [info script]] odb_common.tcl]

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
      $inst setPlacementStatus PLACED
      $inst setLocation $x [expr {$y + 2720}]
      puts "rails_fault: moved [$inst getName] from $y to [expr {$y + 2720}]"
      return
    }
  }
  error "rails_fault: no double-height cell to move"
}

# the first of our cells and the stripe that lies over it (most overlap): {inst stripe}
proc first_under_stripe {block} {
  set inst [lindex [our_insts $block [env_or_die ARDEF_MASTERS]] 0]
  if { $inst eq "" } { error "rails_fault: no instance of a master matching '$::env(ARDEF_MASTERS)'" }
  lassign [inst_box $inst] x0 y0 x1 y1
  set best {}; set most 0
  foreach s [supply_stripes $block [env_or_die ARDEF_STRIPE_LAYER]] {
    set o [expr {min($x1, [lindex $s 3]) - max($x0, [lindex $s 1])}]
    if { $o > $most } { set most $o; set best $s }
  }
  if { $best eq {} } { error "rails_fault: no stripe over [$inst getName]" }
  return [list $inst $best]
}

# move an instance to a new x (dbu), same row (a FIRM one is made PLACED first)
proc move_x {inst x} {
  lassign [$inst getLocation] x0 y
  $inst setPlacementStatus PLACED
  $inst setLocation $x $y
  puts "rails_fault: moved [$inst getName] x from $x0 to $x"
}

# our first cell off its stripe, or to an edge of it (left/right, ARDEF_SHIFT dbu past it)
proc fault_shift {block which} {
  lassign [first_under_stripe $block] inst s
  set w [[$inst getMaster] getWidth]
  switch $which {
    offstripe { move_x $inst [expr {[lindex $s 1] - $w}] }
    left  { move_x $inst [expr {[lindex $s 1] + [env_or_die ARDEF_SHIFT]}] }
    right { move_x $inst [expr {[lindex $s 3] - [env_or_die ARDEF_SHIFT] - $w}] }
  }
}

# delete the met1-met2 vias under the first cell's stripe on its rails
proc fault_novia {block} {
  lassign [first_under_stripe $block] inst s
  lassign [inst_box $inst] x0 y0 x1 y1
  set n 0
  foreach v [net_vias [$block findNet [lindex $s 0]]] {
    lassign $v lv vx0 vy0 vx1 vy1 sbox
    set yc [expr {($vy0 + $vy1) / 2}]
    if { $lv eq "met1/met2" && $vx0 < $x1 && $vx1 > $x0 && $yc >= $y0 && $yc <= $y1 } {
      odb::dbSBox_destroy $sbox
      incr n
    }
  }
  if { $n == 0 } { error "rails_fault: no met1-met2 via under [$inst getName]" }
  puts "rails_fault: deleted $n met1-met2 vias under [$inst getName]"
}

# every cell of ours under a stripe of the first net moved under the nearest stripe of another
proc fault_onenet {block} {
  set stripes [supply_stripes $block [env_or_die ARDEF_STRIPE_LAYER]]
  set first [lindex [lsort -unique [lmap s $stripes {lindex $s 0}]] 0]
  set n 0
  foreach inst [our_insts $block [env_or_die ARDEF_MASTERS]] {
    lassign [inst_box $inst] x0 y0 x1 y1
    foreach s $stripes {
      lassign $s net sx0 sy0 sx1 sy1
      if { $net ne $first || $sx0 < $x0 || $sx1 > $x1 } { continue }
      set best {}
      foreach o $stripes {
        if { [lindex $o 0] eq $first } { continue }
        set d [expr {[lindex $o 1] - $sx0}]
        if { $best eq {} || abs($d) < abs($best) } { set best $d }
      }
      if { $best eq {} } { error "rails_fault: only $first stripes" }
      move_x $inst [expr {[lindex [$inst getLocation] 0] + $best}]
      incr n
      break
    }
  }
  if { $n == 0 } { error "rails_fault: no cell of ours under a $first stripe" }
}

# one instance of our first master less: swapped to the first other master of ours that it can
# take (same pins: a two-bit cell cannot stand in for a one-bit one), or deleted when none can
proc fault_fewer {block} {
  set insts [our_insts $block [env_or_die ARDEF_MASTERS]]
  set masters [lsort -unique [lmap i $insts {[$i getMaster] getName}]]
  if { [llength $masters] == 0 } { error "rails_fault: no instance of a master matching '$::env(ARDEF_MASTERS)'" }
  set first [lindex $masters 0]
  set mine {}
  foreach i $insts { if { [[$i getMaster] getName] eq $first } { lappend mine $i } }
  set inst [lindex $mine end]
  foreach name [lrange $masters 1 end] {
    set other [[ord::get_db] findMaster $name]
    if { [$inst swapMaster $other] } {
      puts "rails_fault: [$inst getName] is now an instance of $name (was $first)"
      return
    }
    puts "rails_fault: [$inst getName] cannot take master $name"
  }
  puts "rails_fault: deleted [$inst getName] ($first)"
  odb::dbInst_destroy $inst
}

read_db $::env(ARDEF_ODB)
set block [ord::get_db_block]
switch $::env(ARDEF_FAULT) {
  nofix { fault_nofix $block }
  moved { fault_moved $block }
  offstripe - left - right { fault_shift $block $::env(ARDEF_FAULT) }
  novia { fault_novia $block }
  onenet { fault_onenet $block }
  fewer { fault_fewer $block }
  default {
    puts stderr "error: rails_fault: unknown ARDEF_FAULT '$::env(ARDEF_FAULT)' (nofix moved offstripe left right novia onenet fewer)"
    exit 2
  }
}
write_db $::env(ARDEF_OUT)
exit 0
