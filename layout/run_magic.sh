#!/bin/bash
# Run one ARDEF Magic Tcl script in batch mode; pass only if the script printed its OK marker.
# usage: layout/run_magic.sh SCRIPT.tcl LOGFILE MARKER   (inputs through ARDEF_* variables)
set -u
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"
if [ "$PDK" != "sky130A" ]; then echo "error: nokit: kit '$PDK' is not known to ARDEF (known: sky130A)" >&2; exit 2; fi
[ $# -eq 3 ] || { echo "usage: layout/run_magic.sh SCRIPT.tcl LOGFILE MARKER" >&2; exit 2; }
script=$1; log=$2; marker=$3
rc=$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc
[ -f "$rc" ] || { echo "error: nokit: no Magic set-up for kit '$PDK' under $PDK_ROOT" >&2; exit 2; }
mkdir -p "$(dirname "$log")"
magic -dnull -noconsole -rcfile "$rc" "$script" </dev/null >"$log" 2>&1
if ! grep -q "^$marker" "$log"; then
  echo "error: $(basename "$script") failed, see $log" >&2
  grep -E "ARDEF-.*ERROR" -A3 "$log" >&2
  exit 1
fi
