# ARDEF: OpenROAD Tcl procs shared by the block's hooks and checks (sourced; set ::ardef_tool first
# for error messages). A "stripe" is a vertical STRIPE wire of a supply net on the grid's stripe
# layer (met4 in sky130hd); a "stack" is the grid's vias from the followpin layer up to it.

# value of an environment variable, or a clear error naming it (exit 2)
proc env_or_die {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "error: $::ardef_tool: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

# a master-frame box placed by the instance (location = lower-left of the placed box)
proc place_box {inst x0 y0 x1 y1} {
  set m [$inst getMaster]
  set w [$m getWidth]; set h [$m getHeight]
  lassign [$inst getLocation] lx ly
  switch [$inst getOrient] {
    R0   { return [list [expr {$lx+$x0}] [expr {$ly+$y0}] [expr {$lx+$x1}] [expr {$ly+$y1}]] }
    MX   { return [list [expr {$lx+$x0}] [expr {$ly+$h-$y1}] [expr {$lx+$x1}] [expr {$ly+$h-$y0}]] }
    MY   { return [list [expr {$lx+$w-$x1}] [expr {$ly+$y0}] [expr {$lx+$w-$x0}] [expr {$ly+$y1}]] }
    R180 { return [list [expr {$lx+$w-$x1}] [expr {$ly+$h-$y1}] [expr {$lx+$w-$x0}] [expr {$ly+$h-$y0}]] }
    default { error "$::ardef_tool: [$inst getName] has orientation [$inst getOrient]" }
  }
}

# placed bounding box {x0 y0 x1 y1} of an instance
proc inst_box {inst} {
  set b [$inst getBBox]
  return [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
}

# true when two boxes {x0 y0 x1 y1} overlap with positive area
proc boxes_overlap {a b} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  return [expr {min($ax1,$bx1) > max($ax0,$bx0) && min($ay1,$by1) > max($ay0,$by0)}]
}

# vertical stripes of the supply nets on a layer: list of {net x0 y0 x1 y1}, by net then x
proc supply_stripes {block layer} {
  set out {}
  foreach net [$block getNets] {
    if { [$net getSigType] ni {POWER GROUND} } { continue }
    foreach sw [$net getSWires] {
      foreach w [$sw getWires] {
        if { [$w isVia] || [$w getWireShapeType] ne "STRIPE" } { continue }
        if { [[$w getTechLayer] getName] ne $layer } { continue }
        if { [$w getDY] <= [$w getDX] } { continue }
        lappend out [list [$net getName] [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
      }
    }
  }
  return [lsort -index 0 [lsort -integer -index 1 $out]]
}

# via levels of a stack from layer `from` up to layer `to`: list of "bottom/top" routing layer pairs
proc stack_levels {from to} {
  set tech [ord::get_db_tech]
  set lo [[$tech findLayer $from] getRoutingLevel]
  set hi [[$tech findLayer $to] getRoutingLevel]
  if { $lo == 0 || $hi <= $lo } { error "$::ardef_tool: no via stack from $from to $to" }
  set out {}
  for {set l $lo} {$l < $hi} {incr l} {
    lappend out "[[$tech findRoutingLayer $l] getName]/[[$tech findRoutingLayer [expr {$l + 1}]] getName]"
  }
  return $out
}

# special-wire vias of a net: list of {bottom/top x0 y0 x1 y1 sbox}
proc net_vias {net} {
  set out {}
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if { ![$w isVia] } { continue }
      set v [$w getBlockVia]
      if { $v eq "NULL" } { set v [$w getTechVia] }
      lappend out [list "[[$v getBottomLayer] getName]/[[$v getTopLayer] getName]" \
        [$w xMin] [$w yMin] [$w xMax] [$w yMax] $w]
    }
  }
  return $out
}

# placed instances whose master name matches a glob, sorted by master then instance name
proc our_insts {block pattern} {
  set out {}
  foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if { [string match $pattern $m] } { lappend out [list $m [$inst getName] $inst] }
  }
  return [lmap r [lsort -index 0 [lsort -index 1 $out]] {lindex $r 2}]
}
