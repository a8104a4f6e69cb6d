# Read LEF files with OpenROAD after the platform's tech LEF, for checks/lef_read.py.
# Environment: ARDEF_TECH_LEF (read first), ARDEF_LEFS (our LEF files, in order).
# Before each of our files prints "ARDEF-LEF-BEGIN <file>", so every message that follows is that
# file's; a read that stops prints "ARDEF-LEF-ERROR <file>: <message>". Ends with ARDEF-LEF-END.

# read one of our LEF files between markers
proc lef_read_one {path} {
  utl::report "ARDEF-LEF-BEGIN $path"
  if {[catch {read_lef $path} err]} { utl::report "ARDEF-LEF-ERROR $path: $err" }
}

read_lef $::env(ARDEF_TECH_LEF)
foreach path $::env(ARDEF_LEFS) { lef_read_one $path }
utl::report "ARDEF-LEF-END"
exit 0
