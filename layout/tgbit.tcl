# ARDEF transmission-gate bit (Magic Tcl): the drawing of one bit of a transmission-gate dual-edge
# D flip-flop with active-low set and reset, shared by the cells that source it after
# layout/dblcell.tcl and before their own procs (ardef_sc__tgdetbb_1, ardef_sc__tgdetbb2_1).
# A bit fills columns c0..c8 of both rows: bottom row D's inverter (n half), latch H (input gate c1,
# feedback c2/c3, mux leg c4/c5) and OAI21 H (c6..c8); top row (mirrored) the same for latch L and
# the p half of D's inverter. Procs live in the namespace `cell` like dblcell.tcl's; the cell sets
# W, X (with the columns of BITX) and devs (with the rows of [cell::bit_devs h]). Coordinates are
# the bit's floorplan in um (x, and y of the bottom row); rule numbers come from [ardef::r].
namespace eval cell {
  # the bit's gate columns (x of each, the same in both rows)
  variable BITX [dict create c0 0.50 c1 1.015 c2 2.035 c3 2.495 c4 2.955 c5 3.415 \
                             c6 4.435 c7 4.895 c8 5.355]
  # the bit's transistor pairs after D's inverter: name stem, name suffix, column, n width, p width
  # (bit_devs names them X<stem><H|L>_<N|P><suffix>, H in the bottom row, L in the top row)
  variable BITCOLS {
    TI "" c1 0.42 0.5   F C c2 0.42 0.5   F B c3 0.42 0.5   M B c4 0.42 0.5   M C c5 0.42 0.5
    O  S  c6 0.62 0.82  O R c7 0.62 0.82  O A c8 0.62 0.82
  }
  # D's inverter: its nmos in the bottom row, its pmos in the top row (column c0)
  variable BITDN {XDN_N n 0.42 c0 0 XDN_P p 0.84 c0 1}
  # channel levels (bottom-row y, um). Latch columns: LO/HI pads of split gates with their mcons on
  # the clock tracks T1/T2 and a MID track between; OAI pads at PAD with mcons at PADM; T1O the
  # clock track moved out past the B landing; T0/T3 mcons on the n/p stripes; M2A/M2B met2 levels
  variable LO 1.05
  variable HI 1.59
  variable T1 0.97
  variable T2 1.67
  variable MID 1.32
  variable PAD 1.26
  variable PADM 1.30
  variable T1O 0.82
  variable T0 0.495
  variable T3 2.225
  variable M2A 2.20
  variable M2B 0.60
}

# the device table rows of a bit's row h: D's inverter half, then the latch and OAI pairs
proc cell::bit_devs {h} {
  variable BITCOLS; variable BITDN
  set r [expr {$h ? "L" : "H"}]
  set out [lrange $BITDN [expr {5*$h}] [expr {5*$h+4}]]
  foreach {g s c wn wp} $BITCOLS {
    lappend out X$g${r}_N$s n $wn $c $h X$g${r}_P$s p $wp $c $h
  }
  return $out
}

# width of the device of type t in column c, row h of the table devs (0 if none)
proc cell::w {h t c} {
  variable devs
  foreach {name tt w cc hh} $devs {
    if {$tt eq $t && $cc eq $c && $hh == $h} { return $w }
  }
  return 0
}

# x in cell coordinates of bit coordinate u of bit b (bit 0 as drawn, bit 1 mirrored at the right edge)
proc cell::bx {b u} {
  variable W
  return [expr {$b ? $W - $u : $u}]
}

# x ranges of the li crossings of the middle rail (DN and Y) of the bits listed, left to right
proc cell::crossings {bits} {
  set c [expr {[ardef::r li_w]/2.0}]
  set out {}
  foreach b $bits {
    foreach u [list [expr {[x c1]-0.22}] [expr {[x c5]+0.22}]] {
      set xs [bx $b $u]
      lappend out [list [expr {$xs-$c}] [expr {$xs+$c}]]
    }
  }
  return [lsort -real -index 0 $out]
}

# S/D stripes of a bit on the rails: B's stack, the OAI's supplies, D's inverter
proc cell::bit_supplies {} {
  set mid34 [expr {([x c3]+[x c4])/2.0}]
  set s67 [expr {([x c6]+[x c7])/2.0}]; set s78 [expr {([x c7]+[x c8])/2.0}]
  set l0 [expr {[x c0]-0.22}]
  foreach h {0 1} {
    to_rail $h n $mid34; to_rail $h p $mid34
    to_rail $h p $s67; to_rail $h n $s78
  }
  to_rail 0 n $l0
  to_rail 1 p $l0
}

# top of the n gate poly and bottom of the p gate poly of column c in row h (bottom-row y)
proc cell::poly_ends {h c} {
  set e [expr {[ardef::r poly_ext] - 0.005}]
  set ne [expr {[ardef::r ndiff_y0] + [w $h n $c] + $e}]
  set pe [expr {[ardef::r pdiff_y1] - [w $h p $c] - $e}]
  return [list $ne $pe]
}

# poly of a gate column through the channel: full (n and p joined) or split (n up to the LO
# pad, p down to the HI pad)
proc cell::gate {h c kind} {
  variable LO; variable HI
  lassign [poly_ends $h $c] ne pe
  set xx [x $c]
  switch $kind {
    full  { wire $h poly [ardef::r poly_w] [list $xx $ne $xx $pe] }
    split { wire $h poly [ardef::r poly_w] [list $xx $ne $xx $LO]
            wire $h poly [ardef::r poly_w] [list $xx $HI $xx $pe] }
    default { error "gate: unknown kind '$kind'" }
  }
}

# vertical poly from level v0 of row h0 to level v1 of row h1 at x (crosses the middle rail)
proc cell::vpoly {xx h0 v0 h1 v1} {
  ardef::wire poly [ardef::r poly_w] [list $xx [y $h0 $v0] $xx [y $h1 $v1]]
}

# x of the bottom row's AH pad on column c8 (right of the column: clear of the R pad, poly.2)
proc cell::x8pad {} { return [expr {[x c8]+0.02}] }

# x of the pads of the input gate c1: right of the column, clear (licon.9) of the wide pmos of D's
# inverter beside it in the top row and leaving room for D's pin pad (npc.2 from the cell edge)
proc cell::x1pad {} { return [expr {[x c1]+0.17}] }

# x of D's pin pad: its npc (npc_enc around the licon) keeps npc.2 from the cell's edge
proc cell::xdpad {} {
  return [expr {[ardef::r npc_s] + [ardef::r npc_enc] + [ardef::r licon]/2.0}]
}

# x range of the li block of storage node A between the input gate and the feedback
proc cell::xa {h} { return [list [expr {[x1pad]+0.255}] [expr {[x c2]-0.255}]] }

# the latch columns of a row: split input/feedback/mux-leg gates, the B stack gates
proc cell::latch_gates {h} {
  variable MID; variable LO; variable HI
  foreach c {c1 c2 c5} { gate $h $c split }
  foreach c {c2 c5} { pad $h [x $c] $LO; pad $h [x $c] $HI }
  pad $h [x1pad] $LO; pad $h [x1pad] $HI
  foreach c {c3 c4} { gate $h $c full }
  # B: one pad on a poly block joining the two stack gates
  r $h poly [expr {[x c3]-0.075}] [expr {$MID-0.165}] [expr {[x c4]+0.075}] [expr {$MID+0.165}]
  pad $h [expr {([x c3]+[x c4])/2.0}] $MID
}

# every gate, pad and rail-crossing poly of a bit
proc cell::bit_gates {} {
  variable MID; variable PAD
  foreach h {0 1} {
    latch_gates $h
    foreach c {c6 c7 c8} { gate $h $c full }
  }
  # D: n gate of the bottom row, on through the rail to the p gate of the top row; pin pad left of it
  set pt [expr {[ardef::r pdiff_y1] + [ardef::r poly_ext] - 0.005}]
  vpoly [x c0] 0 [lindex [poly_ends 0 c0] 0] 1 $pt
  pad 0 [xdpad] $MID
  # SET_B and R: the p gates of the two rows joined through the rail; SET_B's pad in the top
  # row, R's in the bottom row, the A pads on c8
  foreach c {c6 c7} { vpoly [x $c] 0 $pt 1 $pt }
  pad 1 [x c6] $PAD
  pad 0 [x c7] $PAD
  pad 0 [x8pad] $PAD
  pad 1 [x c8] $PAD
}

# li rectangle from x1 to x2 over the whole row height of row h (n stripe to p stripe)
proc cell::jog {h x1 x2} {
  r $h locali $x1 [expr {[ardef::r ndiff_y0]-0.02}] $x2 [expr {[ardef::r pdiff_y1]+0.02}]
}

# li from the p stripe at x of the bottom row through the middle rail to the top row's
proc cell::li_cross {xs} {
  set c [expr {[ardef::r li_w]/2.0}]
  set v [expr {[ardef::r pdiff_y1]-0.2}]
  ardef::rect locali [expr {$xs-$c}] [y 0 $v] [expr {$xs+$c}] [y 1 $v]
}

# the storage node A of row h between the input gate and the feedback (li block in the gap);
# the fault variant cuts latch L's from the n side of its feedback
proc cell::storage_node {h variant} {
  lassign [xa $h] x1 x2
  set n0 [expr {[ardef::r ndiff_y0]-0.02}]; set n1 [expr {[ardef::r ndiff_y0]+0.44}]
  set p1 [expr {[ardef::r pdiff_y1]+0.02}]; set p0 [expr {[ardef::r pdiff_y1]-0.52}]
  # the input gate's output stripe joined to the block at the n and p levels
  set s [expr {[x c1]+0.22-0.085}]
  r $h locali $s $n0 $x1 $n1
  r $h locali $s $p0 $x1 $p1
  if {$h == 1 && $variant eq "fault"} {
    r 1 locali $x1 1.00 $x2 $p1
    r 1 locali $x1 $n0 [expr {$x1+0.17}] 1.00
  } else {
    jog $h $x1 $x2
  }
}

# the n-to-p joins of a bit's chain ends, its storage nodes and the rail crossings of DN and Y
proc cell::bit_joins {variant} {
  foreach h {0 1} {
    jog $h [expr {[x1pad]-0.425}] [expr {[x1pad]-0.255}]
    storage_node $h $variant
    jog $h [expr {[x c5]+0.255}] [expr {[x c5]+0.425}]
    jog $h [expr {[x c6]-0.425}] [expr {[x c6]-0.255}]
  }
  li_cross [expr {[x c1]-0.22}]
  li_cross [expr {[x c5]+0.22}]
}

# SET_B's pad li in the top row, reaching right from the pad on column c6 to x2 (router access)
proc cell::setb_li {x2} {
  variable PAD
  r 1 locali [expr {[x c6]-0.085}] [expr {$PAD-0.085}] $x2 [expr {$PAD+0.085}]
}

# SET_B's li pin (port index i): its pad's li reaching right, clear of the B landing beside the pad
proc cell::setb_li_pin {i} {
  variable PAD
  set c [expr {[ardef::r licon]/2.0}]; set k [expr {[ardef::r li_w]/2.0}]
  set ys [y 1 $PAD]
  ardef::pin SET_B locali [expr {[x c6]-$c}] [expr {$ys-$k}] [expr {[x c6]+0.265}] [expr {$ys+$k}] $i input signal
}

# the two clocks of a row's latch onto its tracks: the input gate's pads are the other way
# round from the feedback and mux-leg pads, so they change tracks in the gap beside it
proc cell::clock_twist {h} {
  variable T1; variable T2
  set xh [x1pad]
  set xm [expr {$xh+0.37}]; set xv [expr {$xm+0.37}]
  mc $h $xh $T1; mc $h [x c2] $T2
  m1 $h [list $xh $T1 $xm $T1 $xm $T2 [x c2] $T2]
  mc $h $xh $T2; via $h $xh $T2
  m2 $h [list $xh $T2 $xv $T2 $xv $T1]
  via $h $xv $T1; mc $h [x c2] $T1
  m1 $h [list $xv $T1 [x c2] $T1]
}

# the clock tracks of a row from the latch's columns on past the OAI: T1 steps down to T1O past
# the B landing; t1end/t2end {x v}: where each track ends (it runs along its level to x, then to v)
proc cell::clock_tracks {h t1end t2end} {
  variable T1; variable T2; variable T1O
  foreach v [list $T1 $T2] { mc $h [x c5] $v }
  set xs [expr {[x c6]-0.25}]
  m1 $h [list [x c2] $T1 $xs $T1 $xs $T1O [lindex $t1end 0] $T1O {*}$t1end]
  m1 $h [list [x c2] $T2 [lindex $t2end 0] $T2 {*}$t2end]
}

# storage node A of a row to its OAI's A pad (mcon at x xa) over met2; B from the OAI to the stack
# gates' pad; the OAI's own n-stack node (T0) and p output (T3)
proc cell::storage {h xa} {
  variable T0; variable T3; variable MID; variable M2A; variable PADM
  set xs [expr {([lindex [xa $h] 0]+[lindex [xa $h] 1])/2.0}]
  mc $h $xs $T3; via $h $xs $M2A
  m2 $h [list $xs $M2A $xa $M2A $xa 1.32]
  via $h $xa 1.32; mc $h $xa $PADM
  set b [expr {([x c3]+[x c4])/2.0}]; set xb [expr {[x c6]-0.34}]
  mc $h $b $MID; mc $h $xb $MID
  m1 $h [list $b $MID $xb $MID]
  set s6l [expr {[x c6]-0.22}]; set s67 [expr {([x c6]+[x c7])/2.0}]; set s8r [expr {[x c8]+0.22}]
  mc $h $s67 $T0; mc $h $s8r $T0; m1 $h [list $s67 $T0 $s8r $T0]
  mc $h $s6l $T3; mc $h $s8r $T3; m1 $h [list $s6l $T3 $s8r $T3]
}
