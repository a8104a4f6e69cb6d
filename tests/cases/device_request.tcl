# Test case (written directly, not generated): the gencell wrapper must place a legal device and refuse one the
# generator would clamp. Prints DEVICE-OK / DEVICE-REFUSED lines for tests/test_02_devices.py.
source $::env(ARDEF_ROOT)/tech/sky130A/rules.tcl
source $::env(ARDEF_ROOT)/layout/ardef.tcl
cellname create devtest
load devtest
units internal
snap internal
foreach {name model w} {
  XOK  sky130_fd_pr__nfet_01v8     0.42
  XOKP sky130_fd_pr__pfet_01v8_hvt 0.42
  XLOW sky130_fd_pr__nfet_01v8     0.30
  XLOWP sky130_fd_pr__pfet_01v8_hvt 0.36
} {
  if {[catch {ardef::mos $name $model $w 1.0 1.0} err]} {
    puts "DEVICE-REFUSED $name: $err"
  } else {
    puts "DEVICE-OK $name"
  }
}
puts ARDEF-DEVICES-DONE
quit -noprompt
