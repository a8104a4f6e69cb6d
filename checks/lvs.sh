#!/bin/bash
# netgen LVS of an extracted netlist against a reference schematic (written directly, not extracted) with the kit's set-up.
# Passes only if netgen says "Circuits match uniquely" and no pin fails to match.
# usage: checks/lvs.sh LAYOUT.spice SCHEMATIC.spice CELL RUNDIR
set -u
lay=$1; sch=$2; cell=$3; run=$4
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
[ "$PDK" = "sky130A" ] || { echo "error: nokit: kit '$PDK' is not known to ARDEF (known: sky130A)" >&2; exit 2; }
for f in "$lay" "$sch"; do [ -s "$f" ] || { echo "error: no netlist $f" >&2; exit 2; }; done
grep -qi "^\.subckt $cell\b" "$sch" || { echo "error: unknown cell '$cell' in $sch" >&2; exit 2; }
mkdir -p "$run"; rm -f "$run/report.txt"
(cd "$run" && netgen -batch lvs "$lay $cell" "$sch $cell" \
   "$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl" report.txt >netgen.log 2>&1)
rep=$run/report.txt
if [ -f "$rep" ] && grep -q "Circuits match uniquely" "$rep" && ! grep -qi "failed pin matching\|pin lists are not equivalent\|mismatch\|property errors" "$rep"; then
  echo "LVS $cell: circuits match uniquely"
  exit 0
fi
echo "LVS $cell: FAIL (see $rep)" >&2
grep -iE "do not match|failed|mismatch|not equivalent" "$rep" 2>/dev/null | head -5 >&2
exit 1
