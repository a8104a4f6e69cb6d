# ARDEF: fix every instance of our library (master name matching ARDEF_STRIPE_MASTERS) under a
# stripe of the grid (layer ARDEF_STRIPE_LAYER), before global placement, so that the grid's via
# stacks land on its rails inside it. Sourced by the POST_PDN hook (block/pdn_post.tcl).
# Each master's instances, in name order, take the supply nets' stripes in turn (VDD, VSS, VDD,
# ...), so every master has a stack on its VPWR rail and on its VGND rails. A slot is a row of the
# master's site, the cell centred on the stripe (snapped to the site grid), the whole stripe width
# inside the cell, clear of every placed instance (taps); the nearest to the core centre wins.
# The instances become FIRM: the placers leave them there.
set ::ardef_tool place_stripes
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

# the box {x0 y0 x1 y1} of a w x h cell on a row centred on a stripe, or {} if the stripe does not fit
proc slot_on {row stripe w h} {
  lassign $row rx0 ry rx1 sw
  lassign $stripe net sx0 sy0 sx1 sy1
  if { $sy0 > $ry || $sy1 < $ry + $h } { return {} }
  set x [expr {$rx0 + round(($sx0 + $sx1 - $w - 2 * $rx0) / (2.0 * $sw)) * $sw}]
  if { $x < $rx0 || $x + $w > $rx1 || $sx0 < $x || $sx1 > $x + $w } { return {} }
  return [list $x $ry [expr {$x + $w}] [expr {$ry + $h}]]
}

# free slots of an instance's master under the stripes of one net, nearest the core centre first
proc free_slots {block inst stripes net taken} {
  set m [$inst getMaster]
  set w [$m getWidth]; set h [$m getHeight]
  set core [$block getCoreArea]
  set cx [expr {([$core xMin] + [$core xMax]) / 2.0}]
  set cy [expr {([$core yMin] + [$core yMax]) / 2.0}]
  set out {}
  foreach row [site_rows $block [[$m getSite] getName]] {
    foreach s $stripes {
      if { [lindex $s 0] ne $net } { continue }
      set b [slot_on $row $s $w $h]
      if { $b eq {} } { continue }
      set free 1
      foreach t $taken { if { [boxes_overlap $b $t] } { set free 0; break } }
      if { !$free } { continue }
      lassign $b x0 y0 x1 y1
      set d [expr {hypot(($x0 + $x1) / 2.0 - $cx, ($y0 + $y1) / 2.0 - $cy)}]
      lappend out [list $d $y0 $x0 $b]
    }
  }
  return [lmap s [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $out]]] {lindex $s 3}]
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
  set taken {}
  foreach inst [$block getInsts] {
    if { [$inst isPlaced] && [lsearch -exact $ours $inst] < 0 } { lappend taken [inst_box $inst] }
  }
  set k 0; set last ""
  foreach inst $ours {
    set m [[$inst getMaster] getName]
    if { $m ne $last } { set k 0; set last $m }
    set net [lindex $nets [expr {$k % [llength $nets]}]]
    incr k
    set slots [free_slots $block $inst $stripes $net $taken]
    if { [llength $slots] == 0 } {
      error "$::ardef_tool: no free slot under a $net stripe for [$inst getName] ($m)"
    }
    lassign [lindex $slots 0] x y
    $inst setOrient R0
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    lappend taken [inst_box $inst]
    set u [$block getDbUnitsPerMicron]
    puts "$::ardef_tool: [$inst getName] ($m) fixed at ([expr {double($x) / $u}], [expr {double($y) / $u}]) under a $net stripe"
  }
}
