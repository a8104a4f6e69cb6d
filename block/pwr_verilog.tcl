# ARDEF: write the block's powered Verilog netlist (supply pins included) for LVS.
# Env: ARDEF_ODB (routed database), ARDEF_OUT_V (output .v).
foreach v {ARDEF_ODB ARDEF_OUT_V} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts stderr "error: pwr_verilog: environment variable $v is not set"; exit 2
  }
}
if { ![file readable $::env(ARDEF_ODB)] } { puts stderr "error: pwr_verilog: no database $::env(ARDEF_ODB)"; exit 2 }
read_db $::env(ARDEF_ODB)
write_verilog -include_pwr_gnd $::env(ARDEF_OUT_V).tmp
file rename -force $::env(ARDEF_OUT_V).tmp $::env(ARDEF_OUT_V)
exit 0
