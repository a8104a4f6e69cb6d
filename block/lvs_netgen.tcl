# ARDEF block LVS in netgen (batch, `netgen -batch source block/lvs_netgen.tcl`):
# Magic's extraction of the merged GDS against the block's powered Verilog netlist,
# whose cells come from the kit's libs.ref spice and our cells' spice.
# Env: ARDEF_LAYOUT (extracted spice), ARDEF_REF_V (powered Verilog), ARDEF_CELL_SPICE
# (our cells' spice, space separated), ARDEF_TOP_CELL, ARDEF_OUT, PDK_ROOT, PDK.
# Writes lvs.rpt (netgen's report) in ARDEF_OUT; the verdict is read by block/lvs_verdict.py.

# value of an environment variable, or a clear error naming it
proc env_or_die {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "error: lvs_netgen: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

# a file that must exist, or a clear error naming it
proc need_file {path what} {
  if { ![file readable $path] } { puts stderr "error: lvs_netgen: $what not found: $path"; exit 2 }
  return $path
}

# read both sides and compare; the report goes to $out/lvs.rpt
proc run_lvs {} {
  set kit $::env(PDK_ROOT)/[env_or_die PDK]
  set top [env_or_die ARDEF_TOP_CELL]
  set out [env_or_die ARDEF_OUT]
  set layout [need_file [env_or_die ARDEF_LAYOUT] "extracted layout netlist"]
  set refv [need_file [env_or_die ARDEF_REF_V] "powered Verilog netlist"]
  set kitsp [need_file $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice "kit cell spice"]
  set setup [need_file $kit/libs.tech/netgen/${::env(PDK)}_setup.tcl "netgen setup"]
  set c1 [readnet spice $layout]
  set c2 [readnet spice $kitsp]
  foreach sp [env_or_die ARDEF_CELL_SPICE] { readnet spice [need_file $sp "cell spice"] $c2 }
  readnet verilog $refv $c2
  lvs "$c1 $top" "$c2 $top" $setup $out/lvs.rpt
}

run_lvs
