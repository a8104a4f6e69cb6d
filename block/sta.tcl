# ARDEF block sign-off STA (run by openroad, which holds OpenSTA and OpenRCX).
# Two CI corners, each a Liberty pair and an OpenRCX rule (stated in block/spec.tsv):
#   tt: our tt_027C_1v80 + kit tt_025C_1v80 (the kit has no 27 C Liberty: 25 vs 27 C mismatch)
#       RC rules.openrcx.sky130A.nom.calibre
#   ss: our ss_n40C_1v60 + kit ss_n40C_1v60, RC rules.openrcx.sky130A.max.calibre
# Derates come from the SDC. Pass: setup and hold slack >= 0 at each corner, no max slew/cap violator
# (no fanout limit is set): OpenSTA's violator count is 0 and each corner's worst max slew and max
# capacitance slack is >= 0 (the count alone misses a capacitance under 1 fF past its limit: OpenSTA
# takes a slack within 1e-15 of its internal unit, the farad, for 0), no check_setup warning
# (unconstrained endpoint, missing delay, loop).
# Env: ARDEF_ODB (routed database), ARDEF_SDC, ARDEF_LIB_DIR (our Liberty), ARDEF_OUT (run folder),
# PDK_ROOT, PDK. Writes <corner>.spef, sta_<corner>.rpt, sta_checks.rpt, sta_setup.rpt,
# sta_summary.tsv; exit 1 on a fail, 2 on bad input. The summary also gives each corner's worst
# max slew and max capacitance check (rows max_slew_<corner>, max_cap_<corner>: slack, value, limit,
# pin; ns and pF), so that a case can set a limit just past what the block has.

set ardef_corners {
  tt {ours ardef_sc__tt_027C_1v80.lib kit sky130_fd_sc_hd__tt_025C_1v80.lib rc rules.openrcx.sky130A.nom.calibre}
  ss {ours ardef_sc__ss_n40C_1v60.lib kit sky130_fd_sc_hd__ss_n40C_1v60.lib rc rules.openrcx.sky130A.max.calibre}
}

# value of an environment variable, or a clear error naming it
proc env_or_die {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "error: sta: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}

# a file that must exist, or a clear error naming it
proc need_file {path what} {
  if { ![file readable $path] } {
    puts stderr "error: sta: $what not found: $path"
    exit 2
  }
  return $path
}

# full paths of one corner's files: dict ours kit rc
proc corner_files {c} {
  set d [dict get $::ardef_corners $c]
  set kit $::env(PDK_ROOT)/$::env(PDK)
  return [dict create \
    ours [need_file [env_or_die ARDEF_LIB_DIR]/[dict get $d ours] "our Liberty ($c)"] \
    kit  [need_file $kit/libs.ref/sky130_fd_sc_hd/lib/[dict get $d kit] "kit Liberty ($c)"] \
    rc   [need_file $kit/libs.tech/openlane/[dict get $d rc] "OpenRCX rules ($c)"]]
}

# extract one corner's parasitics with its rule file, write and load its SPEF
proc extract_corner {c rc out} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rc
  write_spef $out/$c.spef.tmp
  file rename -force $out/$c.spef.tmp $out/$c.spef
  read_spef -corner $c $out/$c.spef
}

# nominal temperature stated in a Liberty file (for the 25 vs 27 C note)
proc lib_temp {path} {
  set f [open $path]; set t [read $f]; close $f
  if { [regexp {nom_temperature\s*:\s*([-0-9.]+)} $t -> v] } { return [format %g $v] }
  return "?"
}

# check_setup warnings (unconstrained endpoints, missing delays, clocks, loops) into a file; their count
proc setup_warnings {path} {
  check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock \
    -multiple_clock -loops -generated_clocks > $path
  set f [open $path]; set t [read $f]; close $f
  return [regexp -all -line {^Warning} $t]
}

# count of check violators of one type across corners
proc violators {kind} {
  switch $kind {
    slew    { return [sta::max_slew_violation_count] }
    cap     { return [sta::max_capacitance_violation_count] }
  }
}

# worst max slew or max capacitance check of one corner, read from its report (the check functions
# of OpenSTA give the worst over all corners only): {slack value limit pin}, or {- - - -} with no limit
proc limit_worst {kind c} {
  sta::redirect_string_begin
  report_check_types -max_$kind -verbose -corner $c -digits 6
  set t [sta::redirect_string_end]
  if { [regexp {Pin (\S+)[^\n]*\n\s*max \S+\s+(\S+)\n\s*\S+\s+(\S+)\n-+\n\s*Slack\s+(\S+)} $t -> pin lim val slack] } {
    return [list $slack $val $lim $pin]
  }
  if { [string match "*Slack*" $t] } {
    puts stderr "error: sta: max $kind report of corner $c not understood:\n$t"
    exit 2
  }
  return {- - - -}
}

# read the routed block, both corners' Liberty and the SDC; clocks propagated
proc load_block {odb sdc names files} {
  read_db $odb
  define_corners {*}$names
  foreach c $names {
    read_liberty -corner $c [dict get $files $c kit]
    read_liberty -corner $c [dict get $files $c ours]
  }
  read_sdc $sdc
  set_propagated_clock [all_clocks]
}

# one corner's slack row (and path reports); appends to rows, sets fail on negative slack
proc corner_row {c out rows_var fail_var} {
  upvar $rows_var rows $fail_var fail
  set ws [sta::worst_slack -corner $c -max]
  set wh [sta::worst_slack -corner $c -min]
  set tns [sta::total_negative_slack -corner $c -max]
  lappend rows [format "%s\t%.4f\t%.4f\t%.4f" $c $ws $wh $tns]
  if { $ws < 0 || $wh < 0 } { set fail 1 }
  foreach mm {max min} op {> >>} {
    report_checks -corner $c -path_delay $mm -format full_clock_expanded \
      -fields {slew cap input_pin fanout} -digits 3 -group_path_count 5 {*}$op $out/sta_$c.rpt
  }
}

# design-rule and constraint-completeness rows; appends to rows, sets fail on any violator
proc check_rows {out names rows_var fail_var} {
  upvar $rows_var rows $fail_var fail
  foreach k {slew cap} {
    set n [violators $k]
    lappend rows "max_${k}_violators\t$n"
    if { $n > 0 } { set fail 1 }
    foreach c $names {
      set w [limit_worst [string map {cap capacitance} $k] $c]
      lappend rows "max_${k}_$c\t[join $w \t]"
      if { [lindex $w 0] ne "-" && [lindex $w 0] < 0 } { set fail 1 }
    }
  }
  report_check_types -max_slew -max_capacitance -violators > $out/sta_checks.rpt
  set nw [setup_warnings $out/sta_setup.rpt]
  lappend rows "check_setup_warnings\t$nw"
  if { $nw > 0 } { set fail 1 }
}

# write the summary atomically and echo it
proc write_summary {path rows} {
  set f [open $path.tmp w]
  puts $f "# generated by block/sta.tcl -- do not edit"
  puts $f [join $rows "\n"]
  close $f
  file rename -force $path.tmp $path
  puts [join $rows "\n"]
}

# the whole run; returns the exit code
proc run_sta {} {
  set odb [need_file [env_or_die ARDEF_ODB] "block database"]
  set sdc [need_file [env_or_die ARDEF_SDC] "block SDC"]
  set out [env_or_die ARDEF_OUT]
  env_or_die PDK_ROOT; env_or_die PDK
  file mkdir $out
  set names [dict keys $::ardef_corners]
  set files [dict create]
  foreach c $names { dict set files $c [corner_files $c] }
  load_block $odb $sdc $names $files
  foreach c $names { extract_corner $c [dict get $files $c rc] $out }
  set rows [list "corner\tsetup_wns_ns\thold_wns_ns\tsetup_tns_ns"]
  set fail 0
  foreach c $names { corner_row $c $out rows fail }
  check_rows $out $names rows fail
  foreach c $names {
    lappend rows "liberty_temp_$c\tours [lib_temp [dict get $files $c ours]] C, kit [lib_temp [dict get $files $c kit]] C"
  }
  lappend rows "registers_rise_clk\t[llength [all_registers -rise_clock clk]]"
  lappend rows "registers_fall_clk\t[llength [all_registers -fall_clock clk]]"
  lappend rows "result\t[expr {$fail ? {FAIL} : {PASS}}]"
  write_summary $out/sta_summary.tsv $rows
  return $fail
}

exit [run_sta]
