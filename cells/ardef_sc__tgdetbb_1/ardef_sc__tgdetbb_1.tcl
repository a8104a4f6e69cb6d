# ardef_sc__tgdetbb_1 layout source (Magic Tcl, read by layout/build.tcl after layout/dblcell.tcl, the double-height
# cell frame whose procs it uses).
# Transmission-gate dual-edge D flip-flop with active-low set and reset, double height,
# 16 sites. Each row holds one latch, so no net crosses the middle VPWR rail on met2:
#   bottom row (VGND y=0, VPWR y=2.72): latch H, OAI21 H, CKN and R inverters, the n half of D's
#   inverter; top row (mirrored, VGND y=5.44): latch L, OAI21 L, CKP and output inverters, the p
#   half of D's inverter.
# Nets cross the middle rail in poly (D, SET_B, R, CKN) and in li1 (DN, Y) only.
# Coordinates are this cell's floorplan in um (x, and y of the bottom row; the top row is
# mirrored by cell::y); rule numbers come from [ardef::r].
namespace eval cell {
  variable W 7.36
  # gate columns: x of each column, the same in both rows
  variable X [dict create c0 0.50 c1 1.015 c2 2.035 c3 2.495 c4 2.955 c5 3.415 \
                          c6 4.435 c7 4.895 c8 5.355 c9 6.385 c10 6.845]
  # devices: name type w column row (row 0 = bottom, row 1 = top, mirrored in y)
  variable devs {
    XDN_N  n 0.42 c0 0
    XTIH_N n 0.42 c1 0  XTIH_P p 0.5  c1 0
    XFH_NC n 0.42 c2 0  XFH_PC p 0.5  c2 0
    XFH_NB n 0.42 c3 0  XFH_PB p 0.5  c3 0
    XMH_NB n 0.42 c4 0  XMH_PB p 0.5  c4 0
    XMH_NC n 0.42 c5 0  XMH_PC p 0.5  c5 0
    XOH_NS n 0.62 c6 0  XOH_PS p 0.82 c6 0
    XOH_NR n 0.62 c7 0  XOH_PR p 0.82 c7 0
    XOH_NA n 0.62 c8 0  XOH_PA p 0.82 c8 0
    XCKN_N n 0.42 c9 0  XCKN_P p 0.84 c9 0
    XR_N   n 0.42 c10 0 XR_P   p 0.84 c10 0
    XDN_P  p 0.84 c0 1
    XTIL_N n 0.42 c1 1  XTIL_P p 0.5  c1 1
    XFL_NC n 0.42 c2 1  XFL_PC p 0.5  c2 1
    XFL_NB n 0.42 c3 1  XFL_PB p 0.5  c3 1
    XML_NB n 0.42 c4 1  XML_PB p 0.5  c4 1
    XML_NC n 0.42 c5 1  XML_PC p 0.5  c5 1
    XOL_NS n 0.62 c6 1  XOL_PS p 0.82 c6 1
    XOL_NR n 0.62 c7 1  XOL_PR p 0.82 c7 1
    XOL_NA n 0.62 c8 1  XOL_PA p 0.82 c8 1
    XCKP_N n 0.6  c9 1  XCKP_P p 0.84 c9 1
    XQ_N   n 0.6  c10 1 XQ_P   p 0.84 c10 1
  }
  # channel levels (bottom-row y, um). Latch columns: LO/HI pads of split gates with their mcons
  # on the tracks T1/T2 and a MID track between; the OAI and inverter columns: pads at PAD with
  # mcons at PADM, the clock tracks moved out to T1O/T2O; T0/T3: mcons on the n/p stripes
  variable LO 1.05
  variable HI 1.59
  variable T1 0.97
  variable T2 1.67
  variable MID 1.32
  variable PAD 1.26
  variable PADM 1.30
  variable INV 1.24
  variable INV0 1.24
  variable CLKM 1.30
  variable T1O 0.82
  variable T2O 1.90
  variable T0 0.495
  variable T3 2.225
  variable M2A 2.20
  variable M2B 0.60
  # x of the CKN poly that crosses the rail between the OAI and inverter columns
  variable XCK 5.87
}

# width of the device of type t in column c, row h (0 if none)
proc cell::w {h t c} {
  variable devs
  foreach {name tt w cc hh} $devs {
    if {$tt eq $t && $cc eq $c && $hh == $h} { return $w }
  }
  return 0
}

# the three rails (li rail cut where li crosses the middle one) and the nwell
proc cell::rails {} {
  variable W
  set H [ardef::r cell_h]; set rh [ardef::r row_h]
  ardef::hrail $W 0
  ardef::hrail $W $rh 1 [crossings]
  ardef::hrail $W $H
  set ox [ardef::r nwell_ox]; set y0 [ardef::r nwell_y0]
  ardef::rect nwell -$ox $y0 [expr {$W+$ox}] [expr {$H-$y0}]
}

# x ranges of the li crossings of the middle rail: DN and Y
proc cell::crossings {} {
  set c [expr {[ardef::r li_w]/2.0}]
  set out {}
  foreach xs [list [expr {[x c1]-0.22}] [expr {[x c5]+0.22}]] {
    lappend out [list [expr {$xs-$c}] [expr {$xs+$c}]]
  }
  return $out
}

# x ranges of the middle rail's li between its cuts (li.3 around each crossing)
proc cell::rail_segments {} {
  variable W
  set s [ardef::r li_s]; set x0 0; set out {}
  foreach g [crossings] {
    lappend out [list $x0 [expr {[lindex $g 0]-$s}]]
    set x0 [expr {[lindex $g 1]+$s}]
  }
  lappend out [list $x0 $W]
  return $out
}

# S/D stripes on the rails: {row type x} of every stripe that is VGND or VPWR
proc cell::supplies {} {
  set mid34 [expr {([x c3]+[x c4])/2.0}]
  set s67 [expr {([x c6]+[x c7])/2.0}]; set s78 [expr {([x c7]+[x c8])/2.0}]
  set s910 [expr {([x c9]+[x c10])/2.0}]
  set l0 [expr {[x c0]-0.22}]
  foreach h {0 1} {
    to_rail $h n $mid34; to_rail $h p $mid34
    to_rail $h n $s910; to_rail $h p $s910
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

# level of the inverter pads of row h (the bottom row's wide pmos leaves a lower window)
proc cell::inv_level {h} {
  variable INV; variable INV0
  return [expr {$h ? $INV : $INV0}]
}

# x of the pad of the inverter column c9 (left of the column: clear of c10's pad, poly.2)
proc cell::x9pad {} { return [expr {[x c9]-0.02}] }

# x of the bottom row's AH pad on column c8 (right of the column: clear of the R pad, poly.2)
proc cell::x8pad {} { return [expr {[x c8]+0.02}] }

# x of the pads of the input gate c1: right of the column, clear (licon.9) of the wide pmos of D's
# inverter beside it in the top row and leaving room for D's pin pad (npc.2 from the cell edge)
proc cell::x1pad {} { return [expr {[x c1]+0.17}] }

# x of D's pin pad: its npc (npc_enc around the licon) keeps npc.2 from the cell's left edge
proc cell::xdpad {} {
  return [expr {[ardef::r npc_s] + [ardef::r npc_enc] + [ardef::r licon]/2.0}]
}

# x range of the li block of storage node A between the input gate and the feedback
proc cell::xa {h} { return [list [expr {[x1pad]+0.255}] [expr {[x c2]-0.255}]] }

# the latch columns of both rows: split input/feedback/mux-leg gates, the B stack gates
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

# every gate, pad and rail-crossing poly of both rows
proc cell::gates {} {
  variable MID; variable PAD; variable INV; variable XCK
  foreach h {0 1} {
    latch_gates $h
    foreach c {c6 c7 c8 c9 c10} { gate $h $c full }
    pad $h $XCK $PAD
    pad $h [x9pad] [inv_level $h]
    pad $h [x c10] [inv_level $h]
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
  # CKN: from the bottom row's channel to the top row's, between the OAI and inverter columns
  vpoly $XCK 0 $PAD 1 $PAD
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

# the n-to-p joins of the chain ends, the storage nodes and the rail crossings of DN and Y
proc cell::joins {variant} {
  foreach h {0 1} {
    jog $h [expr {[x1pad]-0.425}] [expr {[x1pad]-0.255}]
    storage_node $h $variant
    jog $h [expr {[x c5]+0.255}] [expr {[x c5]+0.425}]
    jog $h [expr {[x c6]-0.425}] [expr {[x c6]-0.255}]
    jog $h [expr {[x c10]+0.255}] [expr {[x c10]+0.425}]
  }
  li_cross [expr {[x c1]-0.22}]
  li_cross [expr {[x c5]+0.22}]
  # bottom: CKN, joined to the crossing poly's pad; top: CKN from that poly's pad to the CKP
  # inverter's pad, and on to its mcon; SET_B's pad reaches right for router access
  jog 0 [expr {[x c9]-0.445}] [expr {[x c9]-0.275}]
  variable XCK; variable INV; variable PAD
  r 1 locali [expr {$XCK-0.16}] [expr {$INV-0.085}] [expr {[x9pad]+0.085}] [expr {$INV+0.085}]
  r 1 locali [expr {[x c6]-0.085}] [expr {$PAD-0.085}] [expr {[x c6]+0.265}] [expr {$PAD+0.085}]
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

# the clock tracks of a row from the latch's columns out to the inverter region: T1 steps down to
# T1O past the B landing; t1end/t2end: the points where each track ends
proc cell::clock_tracks {h t1end t2end} {
  variable T1; variable T2; variable T1O
  foreach v [list $T1 $T2] { mc $h [x c5] $v }
  set xs [expr {[x c6]-0.25}]
  m1 $h [list [x c2] $T1 $xs $T1 $xs $T1O [lindex $t1end 0] $T1O {*}$t1end]
  m1 $h [list [x c2] $T2 [lindex $t2end 0] $T2 {*}$t2end]
}

# the ends of the clock tracks: bottom CKN on its jog, CLK on the CLK pad; top CKP on its
# n-to-p wall, CKN on the li from the crossing poly
proc cell::clock_ends {} {
  variable T0; variable T3; variable T1O; variable CLKM; variable XCK
  set xn [expr {[x c9]-0.36}]
  clock_tracks 0 [list $xn 0.90] [list [x9pad] $CLKM]
  mc 0 $xn 0.90
  mc 0 [x9pad] $CLKM
  set xw [expr {[x c9]-0.22}]; set xk [expr {$XCK-0.075}]
  clock_tracks 1 [list $xw $T1O] [list $xk 1.24]
  mc 1 $xk 1.24 v
  mc 1 $xw $T0; mc 1 $xw $T3
  wire 1 metal1 0.23 [list $xw $T0 $xw $T3]
}

# storage node A of a row to its OAI's A pad over met2; B from the OAI to the stack gates' pad;
# the OAI's own n-stack node (T0) and p output (T3)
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

# met2 from an mcon at (x0, v0) (via at xv) to the pad of column c (mcon on the pad), along level v
proc cell::m2_to_pad {h x0 v0 xv v c} {
  variable PADM
  mc $h $x0 $v0; via $h $xv $v
  m1 $h [list $x0 $v0 $xv $v0 $xv $v]
  m2 $h [list $xv $v [x $c] $v [x $c] 1.32]
  via $h [x $c] 1.32; mc $h [x $c] $PADM
}

# the signal nets other than clocks and storage: R (bottom), Y to the output inverter (top)
proc cell::signals {} {
  variable T0; variable M2B
  set r [expr {[x c10]+0.22}]
  m2_to_pad 0 $r $T0 $r $M2B c7
  m2_to_pad 1 [expr {[x c5]+0.22}] $T0 [expr {[x c5]+0.385}] $M2B c10
}

# pins in the kit's order
proc cell::pins {} {
  variable W; variable MID; variable INV; variable PAD; variable PADM; variable T2
  set H [ardef::r cell_h]; set rh [ardef::r row_h]
  set i 0
  # input pins: the whole li pad of the poly contact (router access needs all of it)
  set c [expr {[ardef::r licon]/2.0}]; set e [expr {$c + [ardef::r li_enc1]}]
  set k [expr {[ardef::r li_w]/2.0}]
  variable INV0
  foreach {name xx yy use} [list CLK [x9pad] $INV0 clock D [xdpad] $MID signal \
                                  RESET_B [x c10] $INV0 signal] {
    ardef::pin $name locali [expr {$xx-$c}] [expr {$yy-$e}] [expr {$xx+$c}] [expr {$yy+$e}] [incr i] input $use
  }
  # SET_B: the li reaching right from its pad (top row), clear of the B landing beside the pad
  set ys [y 1 $PAD]
  ardef::pin SET_B locali [expr {[x c6]-$c}] [expr {$ys-$k}] [expr {[x c6]+0.265}] [expr {$ys+$k}] [incr i] input signal
  # CLK also on its met1 (the pad itself carries the mcon to the latch's clock track): the landing,
  # the wire up to the track and the track back to the twist, so the router reaches CLK on met1
  variable CLKM
  set w [expr {[ardef::r m1_w]/2.0}]; set xp [x9pad]; set t2 [y 0 $T2]
  ardef::pin CLK metal1 [expr {$xp-0.145}] [expr {$CLKM-0.115}] [expr {$xp+0.145}] [expr {$CLKM+0.115}] 1 input clock
  ardef::pin CLK metal1 [expr {$xp-$w}] [expr {$CLKM+0.115}] [expr {$xp+$w}] [expr {$t2-$w}] 1 input clock
  ardef::pin CLK metal1 [expr {[x1pad]+0.37-$w}] [expr {$t2-$w}] [expr {$xp+$w}] [expr {$t2+$w}] 1 input clock
  set m [ardef::r m1_rail_hw]; set l [ardef::r li_rail_hw]
  foreach yc [list 0 $H] {
    ardef::pin VGND metal1 0 [expr {$yc-$m}] $W [expr {$yc+$m}] [expr {$yc ? $i : [incr i]}] inout ground
    ardef::pin VGND locali 0 [expr {$yc-$l}] $W [expr {$yc+$l}] $i inout ground
  }
  ardef::pin VNB pwell 0.145 -0.085 0.315 0.085 [incr i] inout ground
  set o [ardef::r nwell_ox]; set n0 [ardef::r nwell_y0]
  ardef::pin VPB nwell -$o $n0 [expr {$W+$o}] [expr {$H-$n0}] [incr i] inout power
  ardef::pin VPWR metal1 0 [expr {$rh-$m}] $W [expr {$rh+$m}] [incr i] inout power
  foreach seg [rail_segments] {
    ardef::pin VPWR locali [lindex $seg 0] [expr {$rh-$l}] [lindex $seg 1] [expr {$rh+$l}] $i inout power
  }
  set q1 [expr {[x c10]+0.255}]
  ardef::pin Q locali $q1 [y 1 [expr {[ardef::r pdiff_y1]+0.02}]] [expr {$q1+0.17}] \
    [y 1 [expr {[ardef::r ndiff_y0]-0.02}]] [incr i] output signal
}

# draw the cell; variant good or fault (slave latch feedback node cut)
proc cell_draw {variant} {
  if {$variant ni {good fault}} { error "unknown variant '$variant'" }
  cell::place
  ardef::flatten_devices
  cell::rails
  cell::supplies
  cell::gates
  cell::joins $variant
  foreach h {0 1} { cell::clock_twist $h }
  cell::storage 0 [cell::x8pad]
  cell::storage 1 [cell::x c8]
  cell::clock_ends
  cell::signals
  cell::pins
  ardef::props $cell::W ardef_sc_dbl [cell::hints]
}
