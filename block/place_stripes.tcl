# ARDEF: fix every instance of our library (master name matching ARDEF_STRIPE_MASTERS) under a
# stripe of the grid (layer ARDEF_STRIPE_LAYER), before global placement, so that the grid's via
# stacks land on its rails inside it. Sourced by the POST_PDN hook (block/pdn_post.tcl).
# Each master's instances, in name order, take the supply nets' stripes in turn (VDD, VSS, VDD,
# ...), so every master has a stack on its VPWR rail and on its VGND rails. A slot is a row of the
# master's site, the whole stripe width inside the cell, the stripe kept clear of the master's pins
# near the stack's rails where the cell allows (else the cell centred on it, snapped to the site
# grid: a 14.26 um cell centred crowded its CLK, Q1, SET_B pins and left 19 route violations),
# clear of every placed instance; the nearest to the core centre wins.
# Well taps (CLASS CORE WELLTAP) may move out of the way: a tap under the slot goes beside the
# cell, in its own row, onto free sites, on the side that keeps its wells' taps closest (tap_moves) (the platform's checkerboard leaves
# 13.34 um between the taps of a double-height row, less than a 31-site cell; Magic's latch-up
# rules in block-drc check the moved taps). The instances become FIRM: the placers leave them there.
set ::ardef_tool place_stripes
# pins within this distance (um) of the rails a stack lands on count; a stripe this far (um) from
# all of them is clear enough (the stack's met2 pad is 1.54 um wide on a 1.6 um stripe)
set ::ardef_pin_band_um 1.0
set ::ardef_pin_gap_um 0.5
source [file join [file dirname [info script]] odb_common.tcl]

# rows of a site: list of {x0 y0 x1 site_width}
proc site_rows {block site} {
  set out {}
  foreach row [$block getRows] {
    if { [[$row getSite] getName] ne $site } { continue }
    lassign [$row getOrigin] x y
    set sw [[$row getSite] getWidth]
    lappend out [list $x $y [expr {$x + [$row getSiteCount] * $sw}] $sw]
  }
  return $out
}

# x ranges {x0 x1} (master frame) of the master's signal pin shapes on routing layers within
# band (dbu) of its rails of a supply type (POWER or GROUND): what a stack on those rails crowds
proc pins_near_rails {m type band} {
  set rails {}; set pins {}
  foreach mt [$m getMTerms] {
    set t [$mt getSigType]
    foreach mp [$mt getMPins] {
      foreach g [$mp getGeometry] {
        set l [$g getTechLayer]
        if { $l eq "NULL" || [$l getType] ne "ROUTING" } { continue }
        set box [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]]
        if { $t eq $type && [$g xMax] - [$g xMin] >= [$m getWidth] } { lappend rails $box }
        if { $t ni {POWER GROUND} } { lappend pins $box }
      }
    }
  }
  set out {}
  foreach p $pins {
    foreach r $rails {
      if { [lindex $p 3] > [lindex $r 1] - $band && [lindex $p 1] < [lindex $r 3] + $band } {
        lappend out [list [lindex $p 0] [lindex $p 2]]; break
      }
    }
  }
  return $out
}

# x gap (dbu) from [s0, s1] to the nearest range of xs, at most cap
proc pin_gap {s0 s1 xs cap} {
  set g $cap
  foreach r $xs { set g [expr {min($g, max([lindex $r 0] - $s1, $s0 - [lindex $r 1], 0))}] }
  return $g
}

# the box {x0 y0 x1 y1} of a w x h cell on a row with the whole stripe inside it, or {} if none:
# of the site positions, the one whose stripe keeps the largest gap (up to cap) to the pins of xs
# (pins_near_rails), then the one nearest to centred on the stripe
proc slot_on {row stripe w h xs cap} {
  lassign $row rx0 ry rx1 sw
  lassign $stripe net sx0 sy0 sx1 sy1
  if { $sy0 > $ry || $sy1 < $ry + $h } { return {} }
  set xc [expr {$rx0 + round(($sx0 + $sx1 - $w - 2 * $rx0) / (2.0 * $sw)) * $sw}]
  set best {}
  for {set k [expr {int(ceil(double($sx1 - $w - $rx0) / $sw))}]} {$rx0 + $k * $sw <= $sx0} {incr k} {
    set x [expr {$rx0 + $k * $sw}]
    if { $x < $rx0 || $x + $w > $rx1 } { continue }
    set key [list [expr {-[pin_gap [expr {$sx0 - $x}] [expr {$sx1 - $x}] $xs $cap]}] [expr {abs($x - $xc)}] $x]
    if { $best eq {} || [lindex $key 0] < [lindex $best 0] ||
         ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1]) } { set best $key }
  }
  if { $best eq {} } { return {} }
  set x [lindex $best 2]
  return [list $x $ry [expr {$x + $w}] [expr {$ry + $h}]]
}

# true when a box overlaps any box of a list
proc overlaps_any {b boxes} {
  foreach t $boxes { if { [boxes_overlap $b $t] } { return 1 } }
  return 0
}

# the farthest x distance (dbu) from a point of the core's width to a tap among boxes (taps of one
# row and the rows above and below it, which share its wells): what Magic's LU.2/LU.3 measure
proc tap_reach {boxes core} {
  set xs [lsort -integer -index 0 [lmap t $boxes {list [lindex $t 0] [lindex $t 2]}]]
  if { [llength $xs] == 0 } { return [expr {[$core xMax] - [$core xMin]}] }
  set far [expr {[lindex $xs 0 0] - [$core xMin]}]
  set end [lindex $xs 0 1]
  foreach r [lrange $xs 1 end] {
    set far [expr {max($far, ([lindex $r 0] - $end) / 2)}]
    set end [expr {max($end, [lindex $r 1])}]
  }
  return [expr {max($far, [$core xMax] - $end)}]
}

# moves {{tap x} ...} that clear slot b of the taps (list of {inst box}), or "no" when one cannot
# move: each tap goes beside the cell, to the side that leaves its wells' taps the shorter reach
# (tap_reach over its row and the rows above and below), then the nearer side
proc tap_moves {b taken taps core} {
  lassign $b bx0 by0 bx1 by1
  set moves {}
  set cur {}
  foreach t $taps { dict set cur [lindex $t 0] [lindex $t 1] }
  foreach t $taps {
    lassign $t inst tb
    if { ![boxes_overlap $b $tb] } { continue }
    lassign $tb tx0 ty0 tx1 ty1
    set tw [expr {$tx1 - $tx0}]; set th [expr {$ty1 - $ty0}]
    set best {}
    foreach nx [list [expr {$bx0 - $tw}] $bx1] {
      set nb [list $nx $ty0 [expr {$nx + $tw}] $ty1]
      if { $nx < [$core xMin] || $nx + $tw > [$core xMax] } { continue }
      set others [concat $taken [list $b]]
      set wells [list $nb]
      dict for {i ib} $cur {
        if { $i eq $inst } { continue }
        lappend others $ib
        if { abs([lindex $ib 1] - $ty0) <= $th } { lappend wells $ib }
      }
      if { [overlaps_any $nb $others] } { continue }
      set key [list [tap_reach $wells $core] [expr {abs($nx - $tx0)}] $nx]
      if { $best eq {} || [lindex $key 0] < [lindex $best 0] ||
           ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1]) } { set best $key }
    }
    if { $best eq {} } { return no }
    set nx [lindex $best 2]
    lappend moves [list $inst $nx]
    dict set cur $inst [list $nx $ty0 [expr {$nx + $tw}] $ty1]
  }
  return $moves
}

# free slots {box tap-moves} of an instance's master under the stripes of one net, nearest the core centre first
proc free_slots {block inst stripes net taken taps} {
  set m [$inst getMaster]
  set w [$m getWidth]; set h [$m getHeight]
  set core [$block getCoreArea]
  set cx [expr {([$core xMin] + [$core xMax]) / 2.0}]
  set cy [expr {([$core yMin] + [$core yMax]) / 2.0}]
  set u [$block getDbUnitsPerMicron]
  set type [[$block findNet $net] getSigType]
  set xs [pins_near_rails $m $type [expr {round($::ardef_pin_band_um * $u)}]]
  set cap [expr {round($::ardef_pin_gap_um * $u)}]
  set out {}
  foreach row [site_rows $block [[$m getSite] getName]] {
    foreach s $stripes {
      if { [lindex $s 0] ne $net } { continue }
      set b [slot_on $row $s $w $h $xs $cap]
      if { $b eq {} || [overlaps_any $b $taken] } { continue }
      set moves [tap_moves $b $taken $taps $core]
      if { $moves eq "no" } { continue }
      lassign $b x0 y0 x1 y1
      set d [expr {hypot(($x0 + $x1) / 2.0 - $cx, ($y0 + $y1) / 2.0 - $cy)}]
      lappend out [list $d $y0 $x0 [list $b $moves]]
    }
  }
  return [lmap s [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $out]]] {lindex $s 3}]
}

# move taps ({inst x} ...) along their rows (their placement status, LOCKED, kept); returns the taps list {inst box} updated
proc apply_tap_moves {moves taps} {
  foreach mv $moves {
    lassign $mv inst nx
    lassign [$inst getLocation] ox oy
    set status [$inst getPlacementStatus]
    $inst setPlacementStatus PLACED
    $inst setLocation $nx $oy
    $inst setPlacementStatus $status
    set u [[ord::get_db_block] getDbUnitsPerMicron]
    puts "$::ardef_tool: tap [$inst getName] moved from x [expr {double($ox) / $u}] to [expr {double($nx) / $u}] um"
    set out {}
    foreach t $taps {
      if { [lindex $t 0] eq $inst } { lappend out [list $inst [inst_box $inst]] } else { lappend out $t }
    }
    set taps $out
  }
  return $taps
}

# place and fix every instance of ours under a stripe; errors name what could not be placed
proc ardef_place_under_stripes {} {
  set block [ord::get_db_block]
  set pattern [env_or_die ARDEF_STRIPE_MASTERS]
  set stripes [supply_stripes $block [env_or_die ARDEF_STRIPE_LAYER]]
  set nets [lsort -unique [lmap s $stripes {lindex $s 0}]]
  set ours [our_insts $block $pattern]
  if { [llength $ours] == 0 } { error "$::ardef_tool: no instance of a master matching '$pattern'" }
  if { [llength $nets] == 0 } { error "$::ardef_tool: no stripe on $::env(ARDEF_STRIPE_LAYER)" }
  set taken {}; set taps {}
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] || [lsearch -exact $ours $inst] >= 0 } { continue }
    if { [[$inst getMaster] getType] eq "CORE_WELLTAP" } {
      lappend taps [list $inst [inst_box $inst]]
    } else {
      lappend taken [inst_box $inst]
    }
  }
  set k 0; set last ""
  foreach inst $ours {
    set m [[$inst getMaster] getName]
    if { $m ne $last } { set k 0; set last $m }
    set net [lindex $nets [expr {$k % [llength $nets]}]]
    incr k
    set slots [free_slots $block $inst $stripes $net $taken $taps]
    if { [llength $slots] == 0 } {
      error "$::ardef_tool: no free slot under a $net stripe for [$inst getName] ($m)"
    }
    lassign [lindex $slots 0] slot moves
    set taps [apply_tap_moves $moves $taps]
    lassign $slot x y
    $inst setOrient R0
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    lappend taken [inst_box $inst]
    set u [$block getDbUnitsPerMicron]
    puts "$::ardef_tool: [$inst getName] ($m) fixed at ([expr {double($x) / $u}], [expr {double($y) / $u}]) under a $net stripe"
  }
}
