# ardef_sc__tgdetbb2_1 layout source (Magic Tcl, read by layout/build.tcl after layout/dblcell.tcl, the
# double-height cell frame whose procs it uses, and layout/tgbit.tcl, the transmission-gate bit).
# Two-bit shared-clock transmission-gate dual-edge D flip-flop with active-low set and reset, double
# height, 31 sites. Each bit is drawn as ardef_sc__tgdetbb_1's columns c0..c8 (layout/tgbit.tcl: latch
# H and OAI21 H in the bottom row, latch L and OAI21 L in the top row) into a cell of its own, in bit
# coordinates; bit 0 is placed as drawn at the left edge, bit 1 mirrored in x at the right edge, and
# both are flattened.
# The middle holds what both bits share, drawn in cell coordinates: bottom row the R and CKN inverters
# (shared diffusion) and the CKN poly pad that rises through the middle rail as the gate of the CKP
# inverter in the top row; top row the output inverters Q0 and Q1 (shared diffusion) and CKP.
# Shared nets run through the middle from bit to bit: the clocks on the met1 tracks of both rows
# (bottom CKN/CLK, top CKP/CKN), R on met2 in the bottom row, SET_B on met2 in the top row.
# Coordinates are um (x, and y of the bottom row; the top row is mirrored by cell::y); rule numbers
# come from [ardef::r].
source [file join $::env(ARDEF_ROOT) layout tgbit.tcl]
namespace eval cell {
  variable W 14.26
  # gate columns: c0..c8 are bit coordinates (tgbit's), k0, k1, m0..m2 the middle's cell coordinates
  variable X [dict merge $BITX [dict create k0 6.40 k1 6.92 m0 6.40 m1 6.86 m2 7.86]]
  # devices of one bit: name type w column row (row 0 = bottom, row 1 = top, mirrored in y)
  variable bitdevs [concat [bit_devs 0] [bit_devs 1]]
  # the shared devices of the middle: bottom row R and CKN (k0, k1: 0.52 apart, so CKN's wider
  # diffusion stays poly.4 from R's gate), top row Q0, Q1 (m0, m1) and CKP (m2)
  variable middevs {
    XR_N   n 0.42 k0 0  XR_P   p 0.84 k0 0
    XCKN_N n 0.52 k1 0  XCKN_P p 0.94 k1 0
    XQ_N0  n 0.6  m0 1  XQ_P0  p 0.84 m0 1
    XQ_N1  n 0.6  m1 1  XQ_P1  p 0.84 m1 1
    XCKP_N n 0.6  m2 1  XCKP_P p 0.86 m2 1
  }
  # both tables (cell::w looks a width up in it; draw_bit and cell_draw place one table each)
  variable devs [concat $bitdevs $middevs]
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

# x, level and mcon level of a middle pad by name
proc cell::mpad {name} {
  variable PADS
  foreach {n c h xx v m} $PADS { if {$n eq $name} { return [list $xx $v $m] } }
  error "unknown middle pad '$name'"
}

# ---------------------------------------------------------------- a bit (bit coordinates)

# the li of a bit's pads in the top row: SET_B's reaching right for its mcon and the router; the
# A pad's reaching right of c8 to its mcon
proc cell::bit_pad_li {} {
  variable PADM
  setb_li [expr {[sb_x]+0.045}]
  r 1 locali [expr {[x c8]-0.085}] [expr {$PADM-0.085}] [expr {[x8top]+0.085}] [expr {$PADM+0.085}]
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
  variable bitdevs; variable W; variable T1O; variable T2
  file delete -force $name.mag
  load $name
  place $bitdevs
  ardef::flatten_devices
  bit_supplies
  bit_gates
  bit_joins $variant
  bit_pad_li
  # the clock tracks run to the cell's middle, where the other bit's tracks meet them
  set xe [expr {$W/2.0}]
  foreach h {0 1} { clock_twist $h; clock_tracks $h [list $xe $T1O] [list $xe $T2] }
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
  variable SBL; variable SBP; variable SBV
  setb_li_pin $i
  set e [expr {[ardef::r via1]/2.0 + [ardef::r via1_enc1]}]
  ardef::pin SET_B metal1 $SBP [y 1 [expr {$SBL-0.13}]] [expr {$SBV-$e}] [y 1 [expr {$SBL+0.13}]] $i input signal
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
  set i [power_pins 5 [crossings {0 1}]]
  out_pin Q0 [out_x [lindex [mpad q0] 0] -1] [incr i]
  out_pin Q1 [out_x [lindex [mpad q1] 0] 1] [incr i]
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
  cell::place $cell::middevs
  ardef::flatten_devices
  cell::mid_supplies
  cell::mid_gates
  cell::mid_joins
  cell::mid_metal
  cell::setb_middle
  cell::rails [cell::crossings {0 1}]
  cell::pins
  ardef::props $cell::W ardef_sc_dbl [cell::hints]
}
