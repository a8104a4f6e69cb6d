# ARDEF drawing library for Magic 8.3 (batch). Procs place sky130A gencell transistors and
# draw rails, contacts, wires and pins. All coordinates in um; technology numbers come from
# tech/<kit>/rules.tcl through [ardef::r KEY].
namespace eval ardef {
  variable devices {}
}

# value of a technology number
proc ardef::r {key} {
  variable rules
  return [lindex [dict get $rules $key] 0]
}

# a number in um as Magic text
proc ardef::um {v} {
  return [format %.3fum $v]
}

# set the box to a rectangle given in um, any corner order
proc ardef::setbox {x1 y1 x2 y2} {
  set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
  set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
  box values [u $xa] [u $ya] [u $xb] [u $yb]
}

# paint one rectangle
proc ardef::rect {layer x1 y1 x2 y2} {
  setbox $x1 $y1 $x2 $y2
  paint $layer
}

# erase one layer inside a rectangle
proc ardef::cut {layer x1 y1 x2 y2} {
  setbox $x1 $y1 $x2 $y2
  erase $layer
}

# a Manhattan path of width w through points {x y x y ...}, ends extended by w/2
proc ardef::wire {layer w pts} {
  set h [expr {$w / 2.0}]
  foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
    if {$x2 eq ""} break
    rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
                [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
  }
}

# gencell parameters for one transistor (no guard ring, no gate contact, no vias)
proc ardef::mos_params {model w} {
  set p [dict create w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 0 \
           viasrc 0 viadrn 0 viagate 0]
  if {[string match *pfet* $model]} { dict set p dev_sub_type {} }
  return $p
}

# stop if the generator would clamp or did clamp any requested parameter
proc ardef::check_params {name model req stored} {
  foreach k {w l nf m} {
    set a [dict get $req $k]; set b [dict get $stored $k]
    if {abs($a - $b) > 1e-9} {
      error "device $name ($model): $k requested $a, generator gives $b"
    }
  }
}

# place one gencell transistor centred at (x,y); refuses any clamped parameter
proc ardef::mos {name model w x y} {
  set req [mos_params $model $w]
  set full [magic::gencell_defaults $model sky130 $req]
  check_params $name $model $req [sky130::${model}_check $full]
  set cname [magic::gencell_makecell sky130::$model {*}$req]
  check_params $name $model $req [cellname property $cname parameters]
  set top [cellname list self]
  load $top
  getcell $cname child 0 0 parent [u $x] [u $y]
  identify $name
  variable devices
  lappend devices $name
  return $name
}

# flatten every placed transistor into the cell (kit cells are flat; pfets need the cell's well)
proc ardef::flatten_devices {} {
  variable devices
  foreach d $devices {
    select cell $d
    flatten -doinplace
  }
  select clear
  set devices {}
}

# poly contact with its licon centred at (x,y): poly pad (licon.8/8a, long in y) and
# li pad with li.5 on both ends of one axis: v (long in y) or h (long in x)
proc ardef::pc {x y {lidir v}} {
  set c [expr {[r licon] / 2.0}]
  set e [r pc_enc]; set e1 [r pc_enc1]; set l1 [r li_enc1]
  rect poly [expr {$x-$c-$e}] [expr {$y-$c-$e1}] [expr {$x+$c+$e}] [expr {$y+$c+$e1}]
  rect polycont [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
  switch $lidir {
    v { rect locali [expr {$x-$c}] [expr {$y-$c-$l1}] [expr {$x+$c}] [expr {$y+$c+$l1}] }
    h { rect locali [expr {$x-$c-$l1}] [expr {$y-$c}] [expr {$x+$c+$l1}] [expr {$y+$c}] }
    default { error "pc: unknown li direction '$lidir'" }
  }
}

# li-to-met1 contact (mcon) centred at (x,y) with its met1 pad long in dir h or v
proc ardef::mc {x y {dir h}} {
  set c [expr {[r mcon] / 2.0}]
  set e [r m1_enc]; set e1 [r m1_enc1]
  rect locali [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
  rect viali [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
  if {$dir eq "h"} {
    rect metal1 [expr {$x-$c-$e1}] [expr {$y-$c-$e}] [expr {$x+$c+$e1}] [expr {$y+$c+$e}]
  } else {
    rect metal1 [expr {$x-$c-$e}] [expr {$y-$c-$e1}] [expr {$x+$c+$e}] [expr {$y+$c+$e1}]
  }
}

# via1 at (x,y): Magic's via1 is drawn at cut + 2 x via.4a; pads of met1 (long in x)
# and met2 (long in y) add via.5a
proc ardef::v1 {x y} {
  set c [expr {[r via1]/2.0 + [r via1_enc]}]
  set d [expr {[r via1]/2.0 + [r via1_enc1]}]
  rect via1 [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
  rect metal1 [expr {$x-$d}] [expr {$y-$c}] [expr {$x+$d}] [expr {$y+$c}]
  rect metal2 [expr {$x-$c}] [expr {$y-$d}] [expr {$x+$c}] [expr {$y+$d}]
}

# met2 wire (width m2.1) through points
proc ardef::m2 {pts} { wire metal2 [r m2_w] $pts }

# li wire (width li.1) through points
proc ardef::li {pts} { wire locali [r li_w] $pts }

# met1 wire (width m1.1) through points
proc ardef::m1 {pts} { wire metal1 [r m1_w] $pts }

# poly wire (width poly.1a) through points
proc ardef::po {pts} { wire poly [r poly_w] $pts }

# a horizontal power rail at height y: met1 and li1 of the kit's widths, mcons every site;
# gaps: x ranges {{x1 x2} ...} where li crosses the rail (li rail cut li.3 around them, no mcon)
proc ardef::hrail {width y {li 1} {gaps {}}} {
  set mh [r m1_rail_hw]; set lh [r li_rail_hw]
  rect metal1 0 [expr {$y-$mh}] $width [expr {$y+$mh}]
  if {!$li} return
  set s [r li_s]; set c [expr {[r mcon]/2.0}]
  set cuts {}
  foreach g $gaps { lappend cuts [list [expr {[lindex $g 0]-$s}] [expr {[lindex $g 1]+$s}]] }
  set x0 0
  foreach g [lsort -real -index 0 $cuts] {
    if {[lindex $g 0] > $x0} { rect locali $x0 [expr {$y-$lh}] [lindex $g 0] [expr {$y+$lh}] }
    set x0 [lindex $g 1]
  }
  if {$x0 < $width} { rect locali $x0 [expr {$y-$lh}] $width [expr {$y+$lh}] }
  set dx [r rail_via_dx]
  for {set x [expr {$dx/2.0}]} {$x < $width} {set x [expr {$x+$dx}]} {
    set free 1
    foreach g $cuts { if {$x+$c > [lindex $g 0] && $x-$c < [lindex $g 1]} { set free 0 } }
    if {$free} { rect viali [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}] }
  }
}

# a label on a rectangle made a port of the cell (pins in kit order get increasing indices);
# a second label of the same name and index adds a shape to the same port
proc ardef::pin {name layer x1 y1 x2 y2 index class use} {
  setbox $x1 $y1 $x2 $y2
  label $name c $layer
  port make $index
  port $name class $class
  port $name use $use
}

# cell properties: fixed bbox, LEF class/site/symmetry, implant hints to the edges
proc ardef::props {width site hints} {
  set w [u $width]; set h [u [r cell_h]]
  property FIXED_BBOX 0 0 $w $h
  property LEFclass CORE
  property LEFsite $site
  property LEFsymmetry "X Y"
  foreach {layer rects} $hints {
    set v {}
    foreach rc $rects { foreach c $rc { lappend v [u $c] } }
    property MASKHINTS_$layer {*}$v
  }
}

# um -> Magic internal units (0.005 um)
proc ardef::u {v} {
  return [expr {int(round($v / [r grid]))}]
}
