"""KLayout DRC of one cell with the kit sign-off deck (sky130A_mr.drc); counts the .lyrdb items.

  drc_klayout.py --gds X.gds --cell TOP --report X.lyrdb [--rd key=value ...]

Deck switches default to feol=true beol=true offgrid=true seal=false floating_met=false thr=1.
The deck checks nothing without feol/beol/offgrid, so any run without all three true is refused,
and so is an unknown switch name (the deck silently ignores e.g. 'topcell'). Violations are counted
from the report database through klayout.rdb, never from the log. Prints "klayout_drc <cell> <count>"
and one "rule <items> <category>" line per violated rule; exit 0 clean, 1 violations, 2 bad input.
"""
import argparse
import os
import subprocess
import sys

import klayout.rdb as rdb

import signoff as so
from signoff import ArdefError

DEFAULTS = dict(feol="true", beol="true", offgrid="true", seal="false", floating_met="false", thr="1")
REQUIRED_ON = ("feol", "beol", "offgrid")
KNOWN = set(DEFAULTS) | {"input", "top_cell", "report", "sram_exclude"}
# a rule category the report must hold for each rule group to show that the group ran
GROUP_MARKERS = {"feol": "poly.2", "beol": "m1.2", "offgrid": "m1_OFFGRID"}


def deck_path():
    """The kit's sign-off DRC deck."""
    pdk_root, pdk = so.check_kit()
    return os.path.join(pdk_root, pdk, "libs.tech", "klayout", "drc", f"{pdk}_mr.drc")


def switches(gds, cell, report, extra):
    """The -rd switches for a run: defaults, then `extra` ('key=value'), checked; refuses unsafe sets."""
    rd = dict(DEFAULTS)
    for kv in extra:
        if "=" not in kv:
            raise ArdefError(f"deck switch '{kv}' is not key=value")
        k, v = kv.split("=", 1)
        rd[k] = v
    unknown = sorted(set(rd) - KNOWN)
    if unknown:
        raise ArdefError(f"unknown deck switch {', '.join(unknown)} (known: {', '.join(sorted(KNOWN))})")
    off = [k for k in REQUIRED_ON if rd.get(k) not in ("true", "1")]
    if off:
        raise ArdefError(f"refusing to run: {', '.join(off)} not true (the deck would check nothing)")
    rd.update(input=os.path.abspath(gds), top_cell=cell, report=os.path.abspath(report))
    return rd


def command(rd):
    """The klayout batch command line for the deck with switches `rd`."""
    cmd = ["klayout", "-b", "-r", deck_path()]
    for k in sorted(rd):
        cmd += ["-rd", f"{k}={rd[k]}"]
    return cmd


def count_items(report):
    """(items, {rule: items} of violated rules, set of all rule names) of a .lyrdb report."""
    db = rdb.ReportDatabase("")
    try:
        db.load(report)
    except Exception as e:
        raise ArdefError(f"broken report {report}: {str(e).splitlines()[0]}")
    names = {c.rdb_id(): c.name() for c in db.each_category()}
    per = {}
    for item in db.each_item():
        name = names[item.category_id()]
        per[name] = per.get(name, 0) + 1
    if sum(per.values()) != db.num_items():
        raise ArdefError(f"report {report}: {db.num_items()} items but {sum(per.values())} in categories")
    return db.num_items(), per, set(names.values())


def groups_missing(rules):
    """Rule groups (feol, beol, offgrid) whose marker rule is absent from a report's categories."""
    return [g for g, r in GROUP_MARKERS.items() if r not in rules]


def run(gds, cell, report, extra=(), log=None):
    """Run the deck on `cell` of `gds`; return (count, {rule: items}). Bad input raises ArdefError."""
    so.get_cell(so.load_layout(gds), cell, gds)
    tmp = report + ".tmp.lyrdb"
    rd = switches(gds, cell, tmp, extra)
    for p in (report, tmp):
        if os.path.exists(p):
            os.remove(p)
    log = log or report + ".log"
    with open(log, "w") as f:
        rc = subprocess.call(command(rd), stdout=f, stderr=subprocess.STDOUT)
    try:
        if rc != 0 or not os.path.isfile(tmp):
            raise ArdefError(f"klayout DRC of '{cell}' in {gds} failed (exit {rc}), see {log}")
        total, per, rules = count_items(tmp)
        missing = groups_missing(rules)
        if missing:
            raise ArdefError(f"report {report}: rule groups {', '.join(missing)} did not run")
        os.replace(tmp, report)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
    return total, per



def check_in_context(mode, cell, gds, lef, folder):
    """Wrap a cell (mode taps or array, checks/wrap.py) and run both engines on the wrapper.
    Returns dict(wrap=completed process, top, magic=(rc, count, rules, log), klayout=(count, per rule))."""
    out = os.path.join(folder, f"{cell}__{mode}.gds")
    p = subprocess.run([sys.executable, os.path.join(so.HERE, "wrap.py"), mode, "--gds", gds, "--cell", cell,
                        "--lef", lef, "--out", out], capture_output=True, text=True)
    res = dict(wrap=p, top=None, magic=None, klayout=None)
    if p.returncode != 0:
        return res
    top = p.stdout.strip()
    res.update(top=top, magic=so.magic_drc(out, top, os.path.join(folder, f"{mode}.magic.txt")),
               klayout=run(out, top, os.path.join(folder, f"{mode}.lyrdb")))
    return res

def main():
    """Command line: run, print the count and rules, exit 1 on violations."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--report", required=True, help=".lyrdb to write")
    ap.add_argument("--rd", action="append", default=[], help="deck switch key=value (repeatable)")
    args = ap.parse_args()
    total, per = run(args.gds, args.cell, args.report, args.rd)
    lines = [f"klayout_drc {args.cell} {total}"] + [f"rule {n} {k}" for k, n in sorted(per.items())]
    print("\n".join(lines))
    return 1 if total else 0



def engines(folder, top):
    """(Magic count, Magic rule lines, KLayout count, KLayout count per rule) of a make DRC run of `top`
    in `folder` (drc_magic.tcl's <top>.magic.txt and this deck's <top>.lyrdb); ArdefError without a count."""
    report = os.path.join(folder, f"{top}.magic.txt")
    with open(report) as f:
        lines = f.read().splitlines()
    n = [int(ln.split()[2]) for ln in lines if ln.startswith(f"magic_drc {top} ")]
    if len(n) != 1:
        raise ArdefError(f"{report}: no count of {top}")
    k, per, _ = count_items(os.path.join(folder, f"{top}.lyrdb"))
    return n[0], [ln for ln in lines if ln.startswith("rule ")], k, per

if __name__ == "__main__":
    raise SystemExit(so.main_guard(main))
