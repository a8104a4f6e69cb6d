"""Gate 13: both DRC engines must catch a damaged copy of a cell (one spacing 0.01 um under its rule).

  damage_drc.py --gds CELL.gds --cell NAME --run DIR [--layer met1|li1|poly] [--lef CELL.lef]

Makes the damaged copy (damage_gds.py), places it between tap cells (wrap.py taps), runs Magic
(drc_magic.tcl) and KLayout (drc_klayout.py) on it. Caught = a nonzero count that names the cut
rule (Magic "(met1.2)", KLayout "m1.2", ... from checks/spacing_rules.tsv). Exit 0 when both
engines caught it, 1 when either missed it, 2 on bad input.
"""
import argparse
import os
import subprocess
import sys

import damage_gds
import drc_klayout
import signoff as so
from signoff import ArdefError


def tool(script, *args):
    """Run one of the checks/ scripts; its error output becomes an ArdefError."""
    p = subprocess.run([sys.executable, os.path.join(so.HERE, script), *args], capture_output=True, text=True)
    if p.returncode != 0:
        raise ArdefError(f"{script} failed: {(p.stderr or p.stdout).strip()}")
    return p.stdout.strip()


def damaged_sandwich(gds, cell, run, layer=None, lef=None):
    """Write the damaged copy and its tap sandwich into `run`; return (sandwich GDS, top, layer, note)."""
    bad = os.path.join(run, f"{cell}_damaged.gds")
    layer, box, rule = damage_gds.damage(gds, cell, bad, layer)
    note = f"damaged {cell}: {layer} gap {rule['space'] - damage_gds.CUT_UM:.3f} um, added {box}"
    taps = os.path.join(run, f"{cell}_damaged_taps.gds")
    top = tool("wrap.py", "taps", "--gds", bad, "--cell", cell, "--out", taps, *(["--lef", lef] if lef else []))
    return taps, top, layer, note


def catches(gds, top, layer, run):
    """{engine: (caught, count, rules)} for Magic and KLayout on `top` of `gds` and the rule of `layer`."""
    rule = so.spacing_rules()[layer]
    rc, n, rules, out = so.magic_drc(gds, top, os.path.join(run, f"{top}.magic.txt"))
    if rc not in (0, 1) or n is None:
        raise ArdefError(f"Magic DRC of '{top}' in {gds} did not run: {out.strip().splitlines()[-1:]}")
    magic = (n > 0 and any(f"({rule['magic']})" in w for w in rules), n, rules)
    k, per = drc_klayout.run(gds, top, os.path.join(run, f"{top}.lyrdb"))
    klay = (k > 0 and rule["klayout"] in per, k, per)
    return dict(magic=magic, klayout=klay)


def main():
    """Command line: report each engine's result; exit 1 if one missed the damage."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run", required=True, help="run folder (build/checks/...)")
    ap.add_argument("--layer", choices=sorted(so.spacing_rules()), help="default: see damage_gds.py")
    ap.add_argument("--lef")
    args = ap.parse_args()
    os.makedirs(args.run, exist_ok=True)
    taps, top, layer, note = damaged_sandwich(args.gds, args.cell, args.run, args.layer, args.lef)
    print(note)
    res = catches(taps, top, layer, args.run)
    for eng, (ok, n, rules) in res.items():
        print(f"damage_drc {args.cell} {eng} {'caught' if ok else 'MISSED'} {n} violations: "
              f"{', '.join(sorted(rules))}")
    return 0 if all(r[0] for r in res.values()) else 1


if __name__ == "__main__":
    raise SystemExit(so.main_guard(main))
