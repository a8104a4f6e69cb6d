# ARDEF stripe check (run by openroad): every instance of our library (master name matching
# ARDEF_MASTERS) has a whole supply stripe of the grid (layer ARDEF_STRIPE_LAYER, the full stripe
# width inside the instance's x range, across its height), and on each of its rails of that
# stripe's net the grid's full via stack (met1 up to the stripe layer) inside its x range; and
# each master has instances under the stripes of every supply net (VPWR and VGND rails both
# get stacks); and each cell named in ARDEF_CELLS has at least ARDEF_MIN_CELLS instances.
# Fails (exit 1) on NOSTRIPE, NORAIL, NOSTACK, NETMISSING, TOOFEW or UNPLACED; exit 2 on a
# missing input. Env: ARDEF_ODB, ARDEF_MASTERS (glob), ARDEF_STRIPE_LAYER, ARDEF_CELLS (the
# block's cells, space separated), ARDEF_MIN_CELLS (least number of instances of each),
# ARDEF_RPT (report file).
set ::ardef_tool check_stripes
source [file join [file dirname [info script]] odb_common.tcl]

# stripes of the list that cover a box: whole width inside its x range, spanning its y range
proc covering {stripes box} {
  lassign $box x0 y0 x1 y1
  set out {}
  foreach s $stripes {
    lassign $s net sx0 sy0 sx1 sy1
    if { $sx0 >= $x0 && $sx1 <= $x1 && $sy0 <= $y0 && $sy1 >= $y1 } { lappend out $s }
  }
  return $out
}

# placed met1 shapes of the instance's supply pins on a net: list of {pin x0 y0 x1 y1}
proc rails_of {inst net} {
  set out {}
  foreach mt [[$inst getMaster] getMTerms] {
    if { [$mt getSigType] ni {POWER GROUND} } { continue }
    set n [[$inst getITerm $mt] getNet]
    if { $n eq "NULL" || [$n getName] ne $net } { continue }
    foreach mp [$mt getMPins] {
      foreach b [$mp getGeometry] {
        if { [$b isVia] || [[$b getTechLayer] getName] ne "met1" } { continue }
        lappend out [list [$mt getName] {*}[place_box $inst [$b xMin] [$b yMin] [$b xMax] [$b yMax]]]
      }
    }
  }
  return $out
}

# via levels of the stack missing on a rail: a level counts when one of its vias lies inside the
# x range [x0, x1], overlaps the stripe and has its centre on the rail
proc missing_levels {vias levels rail stripe x0 x1} {
  lassign $rail pin rx0 ry0 rx1 ry1
  lassign $stripe net sx0 sy0 sx1 sy1
  set missing {}
  foreach lv $levels {
    set found 0
    foreach v $vias {
      lassign $v vl vx0 vy0 vx1 vy1
      set vyc [expr {($vy0 + $vy1) / 2.0}]
      if { $vl eq $lv && $vx0 >= $x0 && $vx1 <= $x1 && $vx1 > $sx0 && $vx0 < $sx1
           && $vyc >= $ry0 && $vyc <= $ry1 } { set found 1; break }
    }
    if { !$found } { lappend missing $lv }
  }
  return $missing
}

# check one instance; returns {errors nets-with-stacks report-lines}
proc check_inst {block inst stripes levels} {
  set box [inst_box $inst]
  lassign $box x0 y0 x1 y1
  set name [$inst getName]
  set under [covering $stripes $box]
  if { [llength $under] == 0 } {
    set near {}
    foreach s $stripes { if { [boxes_overlap [lrange $s 1 4] $box] } { lappend near $s } }
    return [list [list "NOSTRIPE $name box {$box} partial {$near}"] {} {}]
  }
  set errs {}; set nets {}; set lines {}
  foreach s $under {
    set net [lindex $s 0]
    set rails [rails_of $inst $net]
    if { [llength $rails] == 0 } { lappend errs "NORAIL $name has no met1 rail on $net under its stripe"; continue }
    set vias [net_vias [$block findNet $net]]
    set ok 0
    foreach r $rails {
      set miss [missing_levels $vias $levels $r $s $x0 $x1]
      if { [llength $miss] } {
        lappend errs "NOSTACK $name/[lindex $r 0] net $net rail {[lrange $r 1 4]} stripe {[lrange $s 1 4]} missing $miss"
      } else { incr ok }
    }
    if { $ok == [llength $rails] } { lappend nets $net }
    lappend lines "COVERED $name [[$inst getMaster] getName] net $net stripe {[lrange $s 1 4]} box {$box} stacks $ok/[llength $rails]"
  }
  return [list $errs $nets $lines]
}

# run the check over our instances and write the report; returns the exit code
proc check_stripes {} {
  set odb [env_or_die ARDEF_ODB]
  set pattern [env_or_die ARDEF_MASTERS]
  set layer [env_or_die ARDEF_STRIPE_LAYER]
  set cells [env_or_die ARDEF_CELLS]
  set min_cells [env_or_die ARDEF_MIN_CELLS]
  set rpt [env_or_die ARDEF_RPT]
  if { ![file readable $odb] } { puts stderr "error: check_stripes: no database $odb"; exit 2 }
  read_db $odb
  set block [ord::get_db_block]
  set stripes [supply_stripes $block $layer]
  set all_nets [lsort -unique [lmap s $stripes {lindex $s 0}]]
  set levels [stack_levels met1 $layer]
  set errs {}; set lines {}; set n 0; set masters {}
  array set seen {}
  foreach inst [our_insts $block $pattern] {
    if { ![$inst isPlaced] } { lappend errs "UNPLACED [$inst getName]"; continue }
    incr n
    lassign [check_inst $block $inst $stripes $levels] e nets l
    lappend errs {*}$e; lappend lines {*}$l
    set m [[$inst getMaster] getName]
    lappend masters $m
    if { ![info exists seen($m)] } { set seen($m) {} }
    lappend seen($m) {*}$nets
  }
  foreach m [lsort [array names seen]] {
    foreach net $all_nets {
      if { [lsearch -exact $seen($m) $net] < 0 } { lappend errs "NETMISSING $m has no instance with stacks under a $net stripe" }
    }
  }
  set counts {}
  foreach c $cells {
    set k [llength [lsearch -all -exact $masters $c]]
    lappend counts "$c $k"
    if { $k < $min_cells } { lappend errs "TOOFEW $c has $k instances matching '$pattern', want $min_cells" }
  }
  set f [open $rpt.tmp w]
  puts $f "# generated by block/check_stripes.tcl -- do not edit"
  puts $f "database $odb"
  puts $f "dbu_per_um [$block getDbUnitsPerMicron]"
  puts $f "stripes [llength $stripes] on $layer nets $all_nets"
  puts $f "stack $levels"
  puts $f "instances $n"
  foreach c $counts { puts $f "cell_instances $c" }
  puts $f "errors [llength $errs]"
  foreach e $errs { puts $f $e }
  foreach l $lines { puts $f $l }
  close $f
  file rename -force $rpt.tmp $rpt
  puts "check_stripes: $n instances of '$pattern', [llength $stripes] stripes, [llength $errs] errors"
  return [expr {[llength $errs] ? 1 : 0}]
}

exit [check_stripes]
