# ardef_sc__tgdetbb2_1 layout source (Magic Tcl, read by layout/build.tcl after layout/dblcell.tcl, the
# double-height cell frame whose procs it uses).
# Two-bit shared-clock transmission-gate dual-edge D flip-flop with active-low set and reset, double
# height, 31 sites. Each bit is drawn as ardef_sc__tgdetbb_1's columns c0..c8 (latch H and OAI21 H in
# the bottom row, latch L and OAI21 L in the top row) into a cell of its own, in bit coordinates; bit 0
# is placed as drawn at the left edge, bit 1 mirrored in x at the right edge, and both are flattened.
# The middle holds what both bits share, drawn in cell coordinates: bottom row the R and CKN inverters
# (shared diffusion) and the CKN poly pad that rises through the middle rail as the gate of the CKP
# inverter in the top row; top row the output inverters Q0 and Q1 (shared diffusion) and CKP.
# Shared nets run through the middle from bit to bit: the clocks on the met1 tracks of both rows
# (bottom CKN/CLK, top CKP/CKN), R on met2 in the bottom row, SET_B on met2 in the top row.
# Coordinates are um (x, and y of the bottom row; the top row is mirrored by cell::y); rule numbers
# come from [ardef::r].
namespace eval cell {
  variable W 14.26
  # gate columns: c0..c8 are bit coordinates (tgdetbb_1's), m0..m2 the middle's cell coordinates
  variable X [dict create c0 0.50 c1 1.015 c2 2.035 c3 2.495 c4 2.955 c5 3.415 \
                          c6 4.435 c7 4.895 c8 5.355 k0 6.40 k1 6.92 m0 6.40 m1 6.86 m2 7.86]
  # devices of one bit: name type w column row (row 0 = bottom, row 1 = top, mirrored in y)
  variable bitdevs {
    XDN_N  n 0.42 c0 0
    XTIH_N n 0.42 c1 0  XTIH_P p 0.5  c1 0
    XFH_NC n 0.42 c2 0  XFH_PC p 0.5  c2 0
    XFH_NB n 0.42 c3 0  XFH_PB p 0.5  c3 0
    XMH_NB n 0.42 c4 0  XMH_PB p 0.5  c4 0
    XMH_NC n 0.42 c5 0  XMH_PC p 0.5  c5 0
    XOH_NS n 0.62 c6 0  XOH_PS p 0.82 c6 0
    XOH_NR n 0.62 c7 0  XOH_PR p 0.82 c7 0
    XOH_NA n 0.62 c8 0  XOH_PA p 0.82 c8 0
    XDN_P  p 0.84 c0 1
    XTIL_N n 0.42 c1 1  XTIL_P p 0.5  c1 1
    XFL_NC n 0.42 c2 1  XFL_PC p 0.5  c2 1
    XFL_NB n 0.42 c3 1  XFL_PB p 0.5  c3 1
    XML_NB n 0.42 c4 1  XML_PB p 0.5  c4 1
    XML_NC n 0.42 c5 1  XML_PC p 0.5  c5 1
    XOL_NS n 0.62 c6 1  XOL_PS p 0.82 c6 1
    XOL_NR n 0.62 c7 1  XOL_PR p 0.82 c7 1
    XOL_NA n 0.62 c8 1  XOL_PA p 0.82 c8 1
  }
  # the shared devices of the middle: bottom row R and CKN (k0, k1: 0.52 apart, so CKN's wider
  # diffusion stays poly.4 from R's gate), top row Q0, Q1 (m0, m1) and CKP (m2)
  variable middevs {
    XR_N   n 0.42 k0 0  XR_P   p 0.84 k0 0
    XCKN_N n 0.52 k1 0  XCKN_P p 0.94 k1 0
    XQ_N0  n 0.6  m0 1  XQ_P0  p 0.84 m0 1
    XQ_N1  n 0.6  m1 1  XQ_P1  p 0.84 m1 1
    XCKP_N n 0.6  m2 1  XCKP_P p 0.86 m2 1
  }
  # the table cell::place draws (set to one of the two above)
  variable devs {}
  # channel levels (bottom-row y, um), as in tgdetbb_1: latch pads LO/HI with clock tracks T1/T2 and
  # MID between; OAI pads at PAD, mcons at PADM; T1O the clock track past the OAI; T0/T3 mcons on
  # the n/p stripes; M2A/M2B met2 levels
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
  # SET_B's met2 in the top row: under the A vias (SB1) past the OAI, over the Q pads (SB2) through
  # the middle, rising at SBX (bit coordinates); its met1 pin in the middle of the top row above
  # the T2 track: via at SBV (cell x, level SBL), met1 pin from SBP to the via (clear of the
  # router's mcons on the Q1 wall)
  variable SB1 0.915
  variable SB2 1.70
  variable SBX 5.87
  variable SBV 8.22
  variable SBL 2.11
  variable SBP 7.50
  # where a bit's Y met2 ends (bit coordinates); the middle carries it on to its Q pad
  variable YEND 6.00
  # middle pads: name column row x level (pads of neighbouring gates at least 0.48 apart, poly.2;
  # CKN's pad low under its wider pmos, CKP's as high as its nmos allows) and the level of the mcon
  # on the pad ('-': none)
  variable PADS {
    rb  k0 0 6.38 1.20 -
    clk k1 0 6.92 1.15 1.21
    q0  m0 1 6.39 1.24 1.30
    q1  m1 1 6.87 1.24 1.30
    ckp m2 1 7.86 1.23 1.30
    ckx m2 0 7.86 1.24 -
  }
  # R's via on its output wall, above the bottom row's clock tracks (RESET_B's pad beside it stays
  # free of met1 for the router)
  variable RV 2.11
}

# width of the device of type t in column c, row h (0 if none), in either table
proc cell::w {h t c} {
  variable bitdevs; variable middevs
  foreach {name tt w cc hh} [concat $bitdevs $middevs] {
    if {$tt eq $t && $cc eq $c && $hh == $h} { return $w }
  }
  return 0
}

# x, level and mcon level of a middle pad by name
proc cell::mpad {name} {
  variable PADS
  foreach {n c h xx v m} $PADS { if {$n eq $name} { return [list $xx $v $m] } }
  error "unknown middle pad '$name'"
}

# x in cell coordinates of bit coordinate u of bit b (bit 1 is mirrored)
proc cell::bx {b u} {
  variable W
  return [expr {$b ? $W - $u : $u}]
}

# ---------------------------------------------------------------- rails and supplies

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

# x ranges of the li crossings of the middle rail: DN and Y of each bit
proc cell::crossings {} {
  set c [expr {[ardef::r li_w]/2.0}]
  set out {}
  foreach b {0 1} {
    foreach u [list [expr {[x c1]-0.22}] [expr {[x c5]+0.22}]] {
      set xs [bx $b $u]
      lappend out [list [expr {$xs-$c}] [expr {$xs+$c}]]
    }
  }
  return [lsort -real -index 0 $out]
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

# ---------------------------------------------------------------- gates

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

# x of the bottom row's AH pad on column c8 (right of the column, as in tgdetbb_1)
proc cell::x8pad {} { return [expr {[x c8]+0.02}] }

# x of the pads of the input gate c1 (right of the column, as in tgdetbb_1)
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

# ---------------------------------------------------------------- li joins of a bit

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

# the n-to-p joins of the chain ends, the storage nodes and the rail crossings of DN and Y;
# SET_B's pad reaches right (top row) for its mcon and the router
proc cell::bit_joins {variant} {
  variable PAD
  foreach h {0 1} {
    jog $h [expr {[x1pad]-0.425}] [expr {[x1pad]-0.255}]
    storage_node $h $variant
    jog $h [expr {[x c5]+0.255}] [expr {[x c5]+0.425}]
    jog $h [expr {[x c6]-0.425}] [expr {[x c6]-0.255}]
  }
  li_cross [expr {[x c1]-0.22}]
  li_cross [expr {[x c5]+0.22}]
  r 1 locali [expr {[x c6]-0.085}] [expr {$PAD-0.085}] [expr {[sb_x]+0.045}] [expr {$PAD+0.085}]
  variable PADM
  r 1 locali [expr {[x c8]-0.085}] [expr {$PADM-0.085}] [expr {[x8top]+0.085}] [expr {$PADM+0.085}]
}

# ---------------------------------------------------------------- metal of a bit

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

# the clock tracks of a row from the latch's columns to the middle of the cell, where the other
# bit's tracks meet them: T1 steps down to T1O past the B landing
proc cell::clock_tracks {h} {
  variable T1; variable T2; variable T1O; variable W
  set xe [expr {$W/2.0}]
  foreach v [list $T1 $T2] { mc $h [x c5] $v }
  set xs [expr {[x c6]-0.25}]
  m1 $h [list [x c2] $T1 $xs $T1 $xs $T1O $xe $T1O]
  m1 $h [list [x c2] $T2 $xe $T2]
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

# a bit's shared nets toward the middle: R (bottom, met2 from its c7 pad to the cell's middle),
# Y (top, met2 from its li crossing to YEND), SET_B (top, met2 from the far end of its pad's li,
# under the A via, up at SBX and over to the cell's middle)
proc cell::bit_signals {} {
  variable T0; variable M2B; variable PADM; variable PAD; variable W
  variable SB1; variable SB2; variable SBX; variable YEND
  set xe [expr {$W/2.0}]
  m2 0 [list $xe $M2B [x c7] $M2B [x c7] 1.32]
  via 0 [x c7] 1.32; mc 0 [x c7] $PADM
  set y0 [expr {[x c5]+0.22}]; set yv [expr {[x c5]+0.385}]
  mc 1 $y0 $T0; via 1 $yv $M2B
  m1 1 [list $y0 $T0 $yv $T0 $yv $M2B]
  m2 1 [list $yv $M2B $YEND $M2B]
  set xs [sb_x]
  mc 1 [expr {$xs-0.04}] $PAD v; via_v 1 $xs $PAD
  m2 1 [list $xs $PAD $xs $SB1 $SBX $SB1 $SBX $SB2 $xe $SB2]
  # the via's pad as wide down to the wire (no met2 notch beside it)
  set c [expr {[ardef::r via1]/2.0 + [ardef::r via1_enc]}]; set k [expr {[ardef::r m2_w]/2.0}]
  r 1 metal2 [expr {$xs-$c}] [expr {$SB1-$k}] [expr {$xs+$c}] $PAD
}

# x of SET_B's via (its mcon 0.04 left of it on the pad's li), right of c7's gate: its met1 (long
# in y) stays m1.2 from the top row's A via, which sits right of c8 (x8top) to make room for it
proc cell::sb_x {} { return [expr {[x c7]+0.13}] }

# x of the top row's A via and mcon: right of c8, on li reaching right from the pad
proc cell::x8top {} { return [expr {[x c8]+0.10}] }

# via1 at (x, level v) of row h with its met1 and met2 pads both long in y
proc cell::via_v {h xx v} {
  set c [expr {[ardef::r via1]/2.0 + [ardef::r via1_enc]}]
  set d [expr {[ardef::r via1]/2.0 + [ardef::r via1_enc1]}]
  r $h via1 [expr {$xx-$c}] [expr {$v-$c}] [expr {$xx+$c}] [expr {$v+$c}]
  r $h metal1 [expr {$xx-$c}] [expr {$v-$d}] [expr {$xx+$c}] [expr {$v+$d}]
  r $h metal2 [expr {$xx-$c}] [expr {$v-$d}] [expr {$xx+$c}] [expr {$v+$d}]
}

# draw one bit into cell `name` (bit coordinates); variant good or fault
proc cell::draw_bit {name variant} {
  variable bitdevs; variable devs
  file delete -force $name.mag
  load $name
  set devs $bitdevs
  place
  ardef::flatten_devices
  bit_supplies
  bit_gates
  bit_joins $variant
  foreach h {0 1} { clock_twist $h; clock_tracks $h }
  storage 0 [x8pad]
  storage 1 [x8top]
  bit_signals
}

# place bit cell `name` in the current cell, mirrored in x for bit 1, and flatten it into the cell
proc cell::place_bit {b name} {
  variable W
  if {$b} {
    getcell $name h child 0 0 parent [ardef::u $W] 0
  } else {
    getcell $name child 0 0 parent 0 0
  }
  identify bit$b
  select cell bit$b
  flatten -doinplace
  select clear
}

# ---------------------------------------------------------------- the middle (cell coordinates)

# the middle's devices, gates, pads and the CKN poly that rises into the top row as CKP's gate
proc cell::mid_gates {} {
  variable PADS
  foreach {c h} {k0 0 k1 0 m0 1 m1 1 m2 1} { gate $h $c full }
  foreach {n c h xx v m} $PADS { pad $h $xx $v }
  set pt [expr {[ardef::r pdiff_y1] + [ardef::r poly_ext] - 0.005}]
  lassign [mpad ckx] xx v
  vpoly $xx 0 $v 1 $pt
}

# the middle's supply stripes: the shared stripe of each row's pair, CKP's left stripe
proc cell::mid_supplies {} {
  foreach {h a b} {0 k0 k1 1 m0 m1} {
    set s [expr {([x $a]+[x $b])/2.0}]
    to_rail $h n $s; to_rail $h p $s
  }
  set l [expr {[x m2]-0.22}]
  to_rail 1 n $l; to_rail 1 p $l
  # the bottom row's pair have different widths: one contact column on their shared stripe
  sd_contact 0 n k0 [w 0 n k0] k1 [w 0 n k1]
  sd_contact 0 p k0 [w 0 p k0] k1 [w 0 p k1]
}

# an output wall (n-to-p li) of the inverter whose pad is at xp, on side -1 (left) or 1 (right),
# li.3 from the pad's li
proc cell::out_jog {h xp side} {
  set a [expr {$xp + $side*0.255}]; set b [expr {$xp + $side*0.425}]
  jog $h [expr {min($a,$b)}] [expr {max($a,$b)}]
}

# x centre of an output wall (for its mcon and its pin)
proc cell::out_x {xp side} { return [expr {$xp + $side*0.34}] }

# the middle's li: output walls of R, CKN (bottom), Q0, Q1, CKP (top); CKN to the rising poly's pad
proc cell::mid_joins {} {
  foreach {n h side} {rb 0 -1 clk 0 1 q0 1 -1 q1 1 1 ckp 1 1} {
    out_jog $h [lindex [mpad $n] 0] $side
  }
  lassign [mpad ckx] xc vc
  set k [expr {[ardef::r li_w]/2.0}]
  r 0 locali [out_x [lindex [mpad clk] 0] 1] [expr {$vc-$k}] $xc [expr {$vc+$k}]
}

# SET_B's via up from its met2 in the middle of the top row, and the met1 of its pin
proc cell::setb_middle {} {
  variable SB2; variable SBV; variable SBL; variable SBP
  via 1 $SBV $SBL
  m2 1 [list $SBV $SBL $SBV $SB2]
  r 1 metal1 $SBP [expr {$SBL-0.13}] $SBV [expr {$SBL+0.13}]
}

# the middle's metal: CKN and CKP outputs onto their T1O tracks, CLK and the top row's CKN pad
# onto their T2 tracks, R onto its met2, Y0 and Y1 on to their Q pads
proc cell::mid_metal {} {
  variable T0; variable T1O; variable T2; variable M2B; variable PADM; variable RV; variable W
  variable YEND
  foreach {n h} {clk 0 ckp 1} {
    set xo [out_x [lindex [mpad $n] 0] 1]
    mc $h $xo $T0; m1 $h [list $xo $T0 $xo $T1O]
  }
  foreach {n h} {clk 0 ckp 1} {
    lassign [mpad $n] xx v vm
    mc $h $xx $vm; m1 $h [list $xx $vm $xx $T2]
  }
  set xr [out_x [lindex [mpad rb] 0] -1]
  mc 0 $xr $RV; via 0 $xr $RV
  m2 0 [list $xr $RV $xr $M2B]
  foreach {n b} {q0 0 q1 1} {
    set xq [lindex [mpad $n] 0]
    m2 1 [list [bx $b $YEND] $M2B $xq $M2B $xq 1.32]
    via 1 $xq 1.32; mc 1 $xq [lindex [mpad $n] 2]
  }
}

# ---------------------------------------------------------------- pins

# an input pin on the whole li pad of a poly contact at (x, level v) of row h
proc cell::in_pin {name h xx v i use} {
  set c [expr {[ardef::r licon]/2.0}]; set e [expr {$c + [ardef::r li_enc1]}]
  ardef::pin $name locali [expr {$xx-$c}] [y $h [expr {$v-$e}]] [expr {$xx+$c}] [y $h [expr {$v+$e}]] $i input $use
}

# an output pin on the output wall of the inverter whose pad is at xp (top row)
proc cell::out_pin {name xp side i} {
  set xo [out_x $xp $side]
  set k [expr {[ardef::r li_w]/2.0}]
  ardef::pin $name locali [expr {$xo-$k}] [y 1 [expr {[ardef::r pdiff_y1]+0.02}]] [expr {$xo+$k}] \
    [y 1 [expr {[ardef::r ndiff_y0]-0.02}]] $i output signal
}

# CLK also on its met1: the landing on its pad and the wire up to the track
proc cell::clk_metal_pin {} {
  variable T2
  lassign [mpad clk] xx v vm
  set w [expr {[ardef::r m1_w]/2.0}]
  ardef::pin CLK metal1 [expr {$xx-0.145}] [expr {$vm-0.115}] [expr {$xx+0.145}] [expr {$vm+0.115}] 1 input clock
  ardef::pin CLK metal1 [expr {$xx-$w}] [expr {$vm+0.115}] [expr {$xx+$w}] [expr {$T2+$w}] 1 input clock
}

# SET_B: bit 0's li reaching right from its pad (tgdetbb_1's pin) and the met1 in the middle of the
# top row (its pure met1, left of the via), where the router reaches it
proc cell::setb_pin {i} {
  variable PAD; variable SBL; variable SBP; variable SBV
  set c [expr {[ardef::r licon]/2.0}]; set k [expr {[ardef::r li_w]/2.0}]
  set ys [y 1 $PAD]
  ardef::pin SET_B locali [expr {[x c6]-$c}] [expr {$ys-$k}] [expr {[x c6]+0.265}] [expr {$ys+$k}] $i input signal
  set e [expr {[ardef::r via1]/2.0 + [ardef::r via1_enc1]}]
  ardef::pin SET_B metal1 $SBP [y 1 [expr {$SBL-0.13}]] [expr {$SBV-$e}] [y 1 [expr {$SBL+0.13}]] $i input signal
}

# the power pins: rails (met1 and li), the wells
proc cell::power_pins {i} {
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
  foreach seg [rail_segments] {
    ardef::pin VPWR locali [lindex $seg 0] [expr {$rh-$l}] [lindex $seg 1] [expr {$rh+$l}] $i inout power
  }
  return $i
}

# pins in the schematic's order: CLK D0 D1 RESET_B SET_B VGND VNB VPB VPWR Q0 Q1
proc cell::pins {} {
  variable W; variable MID
  lassign [mpad clk] xc vc
  in_pin CLK 0 $xc $vc 1 clock
  clk_metal_pin
  in_pin D0 0 [xdpad] $MID 2 signal
  in_pin D1 0 [expr {$W-[xdpad]}] $MID 3 signal
  lassign [mpad rb] xr vr
  in_pin RESET_B 0 $xr $vr 4 signal
  setb_pin 5
  set i [power_pins 5]
  out_pin Q0 [lindex [mpad q0] 0] -1 [incr i]
  out_pin Q1 [lindex [mpad q1] 0] 1 [incr i]
}

# draw the cell; variant good or fault (bit 1's slave latch L: its storage node AL1 cut from the
# n side of its feedback)
proc cell_draw {variant} {
  if {$variant ni {good fault}} { error "unknown variant '$variant'" }
  set top [cellname list self]
  cell::draw_bit ${top}_bit0 good
  cell::draw_bit ${top}_bit1 $variant
  load $top
  cell::place_bit 0 ${top}_bit0
  cell::place_bit 1 ${top}_bit1
  set cell::devs $cell::middevs
  cell::place
  ardef::flatten_devices
  cell::mid_supplies
  cell::mid_gates
  cell::mid_joins
  cell::mid_metal
  cell::setb_middle
  cell::rails
  cell::pins
  ardef::props $cell::W ardef_sc_dbl [cell::hints]
}
