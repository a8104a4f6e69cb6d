# ardef_sc__tgdetbb_1 layout source (Magic Tcl, read by layout/build.tcl after layout/dblcell.tcl, the double-height
# cell frame whose procs it uses, and layout/tgbit.tcl, the transmission-gate bit it draws in columns c0..c8).
# Transmission-gate dual-edge D flip-flop with active-low set and reset, double height,
# 16 sites. Each row holds one latch, so no net crosses the middle VPWR rail on met2:
#   bottom row (VGND y=0, VPWR y=2.72): latch H, OAI21 H, CKN and R inverters, the n half of D's
#   inverter; top row (mirrored, VGND y=5.44): latch L, OAI21 L, CKP and output inverters, the p
#   half of D's inverter.
# Nets cross the middle rail in poly (D, SET_B, R, CKN) and in li1 (DN, Y) only.
# Coordinates are this cell's floorplan in um (x, and y of the bottom row; the top row is
# mirrored by cell::y); rule numbers come from [ardef::r].
source [file join $::env(ARDEF_ROOT) layout tgbit.tcl]
namespace eval cell {
  variable W 7.36
  # gate columns: the bit's c0..c8, then the inverter columns c9, c10 (the same in both rows)
  variable X [dict merge $BITX [dict create c9 6.385 c10 6.845]]
  # devices: name type w column row (row 0 = bottom, row 1 = top, mirrored in y): the bit's and
  # the CKN/R (bottom) and CKP/output (top) inverters
  variable devs [concat [bit_devs 0] {
    XCKN_N n 0.42 c9 0  XCKN_P p 0.84 c9 0
    XR_N   n 0.42 c10 0 XR_P   p 0.84 c10 0
  } [bit_devs 1] {
    XCKP_N n 0.6  c9 1  XCKP_P p 0.84 c9 1
    XQ_N   n 0.6  c10 1 XQ_P   p 0.84 c10 1
  }]
  # channel levels (bottom-row y, um) besides the bit's: the inverter columns' pads at INV (INV0 in
  # the bottom row) with the CLK mcon at CLKM, the clock track T2O
  variable INV 1.24
  variable INV0 1.24
  variable CLKM 1.30
  variable T2O 1.90
  # x of the CKN poly that crosses the rail between the OAI and inverter columns
  variable XCK 5.87
}

# S/D stripes on the rails: the bit's and the inverter pair's shared stripe
proc cell::supplies {} {
  bit_supplies
  set s910 [expr {([x c9]+[x c10])/2.0}]
  foreach h {0 1} { to_rail $h n $s910; to_rail $h p $s910 }
}

# level of the inverter pads of row h (the bottom row's wide pmos leaves a lower window)
proc cell::inv_level {h} {
  variable INV; variable INV0
  return [expr {$h ? $INV : $INV0}]
}

# x of the pad of the inverter column c9 (left of the column: clear of c10's pad, poly.2)
proc cell::x9pad {} { return [expr {[x c9]-0.02}] }

# every gate, pad and rail-crossing poly of both rows: the bit's, the inverters' and CKN's
proc cell::gates {} {
  variable PAD; variable XCK
  bit_gates
  foreach h {0 1} {
    foreach c {c9 c10} { gate $h $c full }
    pad $h $XCK $PAD
    pad $h [x9pad] [inv_level $h]
    pad $h [x c10] [inv_level $h]
  }
  # CKN: from the bottom row's channel to the top row's, between the OAI and inverter columns
  vpoly $XCK 0 $PAD 1 $PAD
}

# the bit's joins, the output walls of R and Q; bottom: CKN, joined to the crossing poly's pad; top:
# CKN from that poly's pad to the CKP inverter's pad, and on to its mcon; SET_B's pad reaches right
proc cell::joins {variant} {
  bit_joins $variant
  foreach h {0 1} { jog $h [expr {[x c10]+0.255}] [expr {[x c10]+0.425}] }
  jog 0 [expr {[x c9]-0.445}] [expr {[x c9]-0.275}]
  variable XCK; variable INV
  r 1 locali [expr {$XCK-0.16}] [expr {$INV-0.085}] [expr {[x9pad]+0.085}] [expr {$INV+0.085}]
  setb_li [expr {[x c6]+0.265}]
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
  variable MID; variable PAD; variable T2; variable INV0
  # input pins: the whole li pad of the poly contact (router access needs all of it)
  in_pin CLK 0 [x9pad] $INV0 1 clock
  in_pin D 0 [xdpad] $MID 2 signal
  in_pin RESET_B 0 [x c10] $INV0 3 signal
  setb_li_pin 4
  # CLK also on its met1 (the pad itself carries the mcon to the latch's clock track): the landing,
  # the wire up to the track and the track back to the twist, so the router reaches CLK on met1
  variable CLKM
  set w [expr {[ardef::r m1_w]/2.0}]; set xp [x9pad]; set t2 [y 0 $T2]
  ardef::pin CLK metal1 [expr {$xp-0.145}] [expr {$CLKM-0.115}] [expr {$xp+0.145}] [expr {$CLKM+0.115}] 1 input clock
  ardef::pin CLK metal1 [expr {$xp-$w}] [expr {$CLKM+0.115}] [expr {$xp+$w}] [expr {$t2-$w}] 1 input clock
  ardef::pin CLK metal1 [expr {[x1pad]+0.37-$w}] [expr {$t2-$w}] [expr {$xp+$w}] [expr {$t2+$w}] 1 input clock
  set i [power_pins 4 [crossings 0]]
  out_pin Q [expr {[x c10]+0.34}] [incr i]
}

# draw the cell; variant good or fault (slave latch feedback node cut)
proc cell_draw {variant} {
  if {$variant ni {good fault}} { error "unknown variant '$variant'" }
  cell::place
  ardef::flatten_devices
  cell::rails [cell::crossings 0]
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
