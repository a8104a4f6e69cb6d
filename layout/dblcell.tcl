# ARDEF double-height cell frame (Magic Tcl, read by layout/build.tcl before the cell's source).
# The procs every two-row cell shares, in the namespace `cell` of the cell's own source, which sets:
#   W (cell width), X (dict: column -> x), devs (device table: name type w column row ...).
# Coordinates are the cell's floorplan in um: x, and y of the bottom row; row 1 (the top row) is
# mirrored about the cell's top edge. Technology numbers come from [ardef::r].
namespace eval cell {}

# x of a column
proc cell::x {c} {
  variable X
  return [dict get $X $c]
}

# y of a bottom-row coordinate v in row h (row 1 is mirrored about the cell's top)
proc cell::y {h v} {
  if {$h} { return [expr {[ardef::r cell_h] - $v}] }
  return $v
}

# centre y of a device of type t (n/p) and width w in row h
proc cell::dev_y {h t w} {
  if {$t eq "n"} { return [y $h [expr {[ardef::r ndiff_y0] + $w/2.0}]] }
  return [y $h [expr {[ardef::r pdiff_y1] - $w/2.0}]]
}

# place every transistor of a device table (by default the cell's devs)
proc cell::place {{table ""}} {
  variable devs
  if {$table eq ""} { set table $devs }
  foreach {name t w c h} $table {
    set model [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
    ardef::mos $name $model $w [x $c] [dev_y $h $t $w]
  }
}

# rectangle in bottom-row coordinates, mirrored for row h
proc cell::r {h layer x1 y1 x2 y2} {
  ardef::rect $layer $x1 [y $h $y1] $x2 [y $h $y2]
}

# a wire of width w on layer through points {x v x v ...} of row h
proc cell::wire {h layer w pts} {
  set p {}
  foreach {xx v} $pts { lappend p $xx [y $h $v] }
  ardef::wire $layer $w $p
}

# li from the S/D stripe at x (row h, type t) to its rail
proc cell::to_rail {h t xs} {
  set c [expr {[ardef::r li_w]/2.0}]
  if {$t eq "n"} {
    r $h locali [expr {$xs-$c}] 0 [expr {$xs+$c}] 0.40
  } else {
    r $h locali [expr {$xs-$c}] 2.30 [expr {$xs+$c}] [ardef::r row_h]
  }
}

# poly contact at (x, level v) of row h, its li pad long in dir (v or h)
proc cell::pad {h xx v {dir v}} { ardef::pc $xx [y $h $v] $dir }

# mcon at (x, level v) of row h, its met1 long in dir (h or v)
proc cell::mc {h xx v {dir h}} { ardef::mc $xx [y $h $v] $dir }

# via1 at (x, level v) of row h
proc cell::via {h xx v} { ardef::v1 $xx [y $h $v] }

# met1 / met2 wire through points {x v ...} of row h
proc cell::m1 {h pts} { wire $h metal1 [ardef::r m1_w] $pts }
proc cell::m2 {h pts} { wire $h metal2 [ardef::r m2_w] $pts }

# implant hints reaching the cell edges, so abutted cells leave no slivers
proc cell::hints {} {
  variable W
  set H [ardef::r cell_h]; set o [ardef::r impl_ox]
  set n1 [ardef::r nsdm_y1]; set p0 [ardef::r psdm_y0]; set v0 [ardef::r hvtp_y0]
  return [list \
    NSDM [list [list 0 -$o $W $n1] [list 0 [expr {$H-$n1}] $W [expr {$H+$o}]]] \
    PSDM [list [list 0 $p0 $W [expr {$H-$p0}]]] \
    HVTP [list [list 0 $v0 $W [expr {$H-$v0}]]]]
}

# one rectangular S/D contact on the stripe shared by columns c1 (left, device width w1) and c2 (right,
# w2) of row h, type t (n/p): two gencell contacts of different heights 0.075 um apart merge into an
# L-shaped region, for which Magic's GDS output (squares-grid) may write no cut at all; the stripe keeps
# the wider device's contact column only, a rectangle inside both diffusions
proc cell::sd_contact {h t c1 w1 c2 w2} {
  set layer [expr {$t eq "n" ? "ndiffc" : "pdiffc"}]
  set diff [expr {$t eq "n" ? "ndiffusion" : "pdiffusion"}]
  set off [ardef::r sd_off]
  set old [list [sd_contact_rect $t [expr {[x $c1]+$off}] $w1] [sd_contact_rect $t [expr {[x $c2]-$off}] $w2]]
  # erasing a contact erases its diffusion and its li too: both come back where the contacts were
  foreach rc $old { ardef::setbox {*}[mirror $h $rc]; erase $layer }
  foreach rc $old { r $h $diff {*}$rc; r $h locali {*}$rc }
  r $h $layer {*}[lindex $old [expr {$w2 >= $w1 ? 1 : 0}]]
}

# a gencell S/D contact rectangle {x1 v1 x2 v2} (bottom-row levels) at x for a device of type t, width w
proc cell::sd_contact_rect {t xc w} {
  set k [expr {[ardef::r licon]/2.0}]; set e [ardef::r sd_cont_inset]
  if {$t eq "n"} {
    set v0 [ardef::r ndiff_y0]; set v1 [expr {$v0 + $w}]
  } else {
    set v1 [ardef::r pdiff_y1]; set v0 [expr {$v1 - $w}]
  }
  return [list [expr {$xc-$k}] [expr {$v0+$e}] [expr {$xc+$k}] [expr {$v1-$e}]]
}

# a rectangle {x1 v1 x2 v2} of bottom-row levels as layout coordinates {x1 y1 x2 y2} of row h
proc cell::mirror {h rc} {
  lassign $rc x1 v1 x2 v2
  return [list $x1 [y $h $v1] $x2 [y $h $v2]]
}

# the three rails (the middle one's li cut around the li crossings gaps {{x1 x2} ...}) and the nwell
proc cell::rails {{gaps {}}} {
  variable W
  set H [ardef::r cell_h]; set rh [ardef::r row_h]
  ardef::hrail $W 0
  ardef::hrail $W $rh 1 $gaps
  ardef::hrail $W $H
  set ox [ardef::r nwell_ox]; set y0 [ardef::r nwell_y0]
  ardef::rect nwell -$ox $y0 [expr {$W+$ox}] [expr {$H-$y0}]
}

# x ranges of the middle rail's li between the crossings gaps (sorted; li.3 around each)
proc cell::rail_segments {gaps} {
  variable W
  set s [ardef::r li_s]; set x0 0; set out {}
  foreach g $gaps {
    lappend out [list $x0 [expr {[lindex $g 0]-$s}]]
    set x0 [expr {[lindex $g 1]+$s}]
  }
  lappend out [list $x0 $W]
  return $out
}

# an input pin on the whole li pad of a poly contact at (x, level v) of row h (router access)
proc cell::in_pin {name h xx v i use} {
  set c [expr {[ardef::r licon]/2.0}]; set e [expr {$c + [ardef::r li_enc1]}]
  ardef::pin $name locali [expr {$xx-$c}] [y $h [expr {$v-$e}]] [expr {$xx+$c}] [y $h [expr {$v+$e}]] $i input $use
}

# an output pin on the top row's output wall (n-to-p li) centred at x
proc cell::out_pin {name xo i} {
  set k [expr {[ardef::r li_w]/2.0}]
  ardef::pin $name locali [expr {$xo-$k}] [y 1 [expr {[ardef::r pdiff_y1]+0.02}]] [expr {$xo+$k}] \
    [y 1 [expr {[ardef::r ndiff_y0]-0.02}]] $i output signal
}

# the power pins after port index i: VGND on both outer rails (met1 and li), VNB, VPB, VPWR on the
# middle rail (its li between the crossings gaps); returns the last index
proc cell::power_pins {i {gaps {}}} {
  variable W
  set H [ardef::r cell_h]; set rh [ardef::r row_h]
  set m [ardef::r m1_rail_hw]; set l [ardef::r li_rail_hw]
  foreach yc [list 0 $H] {
    ardef::pin VGND metal1 0 [expr {$yc-$m}] $W [expr {$yc+$m}] [expr {$yc ? $i : [incr i]}] inout ground
    ardef::pin VGND locali 0 [expr {$yc-$l}] $W [expr {$yc+$l}] $i inout ground
  }
  ardef::pin VNB pwell 0.145 -0.085 0.315 0.085 [incr i] inout ground
  set o [ardef::r nwell_ox]; set n0 [ardef::r nwell_y0]
  ardef::pin VPB nwell -$o $n0 [expr {$W+$o}] [expr {$H-$n0}] [incr i] inout power
  ardef::pin VPWR metal1 0 [expr {$rh-$m}] $W [expr {$rh+$m}] [incr i] inout power
  foreach seg [rail_segments $gaps] {
    ardef::pin VPWR locali [lindex $seg 0] [expr {$rh-$l}] [lindex $seg 1] [expr {$rh+$l}] $i inout power
  }
  return $i
}
