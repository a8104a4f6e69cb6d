#!/bin/bash
# netgen LVS of an extracted netlist against the cell's reference schematic (written directly, not
# extracted) with the kit's set-up. Passes only if netgen says "Circuits match uniquely", no pin fails
# to match, and the two .subckt lines list the same ports in the same order: netgen pairs pins by
# name, but every bench, the R+C extraction and every positional instance bind to the order.
# usage: checks/lvs.sh LAYOUT.spice SCHEMATIC.spice CELL RUNDIR [by-name]
# by-name: the layout's port order is not the cell's (a copy that KLayout wrote: Magic's GDS reader
# numbers the ports in the order the labels come, which KLayout does not keep): pins by name only.
set -u

# the ports of CELL's .subckt line in FILE, in order (continuation lines joined), one line
ports_of() {
  awk -v cell="$2" 'BEGIN { IGNORECASE = 1 }
    on && /^\+/ { sub(/^\+/, ""); printf " %s", $0; next }
    on { exit }
    tolower($1) == ".subckt" && $2 == cell { on = 1; for (i = 3; i <= NF; i++) printf " %s", $i }' "$1" | xargs
}

: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
[ "$PDK" = "sky130A" ] || { echo "error: nokit: kit '$PDK' is not known to ARDEF (known: sky130A)" >&2; exit 2; }
[ $# -ge 4 ] || { echo "usage: checks/lvs.sh LAYOUT.spice SCHEMATIC.spice CELL RUNDIR [by-name]" >&2; exit 2; }
lay=$1; sch=$2; cell=$3; run=$4; order=${5:-ordered}
[ "$order" = ordered ] || [ "$order" = by-name ] || { echo "error: lvs.sh: unknown 5th argument '$order' (by-name)" >&2; exit 2; }
for f in "$lay" "$sch"; do [ -s "$f" ] || { echo "error: no netlist $f" >&2; exit 2; }; done
grep -qi "^\.subckt $cell\b" "$sch" || { echo "error: unknown cell '$cell' in $sch" >&2; exit 2; }
mkdir -p "$run"; rm -f "$run/report.txt"
(cd "$run" && netgen -batch lvs "$lay $cell" "$sch $cell" \
   "$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl" report.txt >netgen.log 2>&1)
rep=$run/report.txt
pl=$(ports_of "$lay" "$cell"); ps=$(ports_of "$sch" "$cell")
[ "$order" = by-name ] && pl=$(tr ' ' '\n' <<<"$pl" | sort | xargs) && ps=$(tr ' ' '\n' <<<"$ps" | sort | xargs)
if [ -z "$pl" ] || [ "$pl" != "$ps" ]; then
  echo "LVS $cell: FAIL: port order of the .subckt lines differs: layout '$pl', schematic '$ps'" >&2
  exit 1
fi
if [ -f "$rep" ] && grep -q "Circuits match uniquely" "$rep" && ! grep -qi "failed pin matching\|pin lists are not equivalent\|mismatch\|property errors" "$rep"; then
  echo "LVS $cell: circuits match uniquely"
  exit 0
fi
echo "LVS $cell: FAIL (see $rep)" >&2
grep -iE "do not match|failed|mismatch|not equivalent" "$rep" 2>/dev/null | head -5 >&2
exit 1
