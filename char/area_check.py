#!/usr/bin/env python3
"""Check the area of every cell of a Liberty file against its LEF's SIZE.

usage: area_check.py [--cell CELL ...] LIB [LIB ...]
Each cell (every cell of the file, or those named) must state an area that is positive, carries no
placeholder of char/characterize.py and equals width x height of the MACRO SIZE of its LEF (the
committed cells/<cell>/<cell>.lef first, else the built one; kit cells: the kit's LEF).
Exit 0: every area is its LEF's; 1: problems (each named); 2: unreadable input or unknown cell.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ardef_common as ac  # noqa: E402
import characterize  # noqa: E402
import libparse as lp  # noqa: E402


def problems(path, cells=None):
    """Area problems of the cells of one Liberty file (empty list: every area is its LEF's)."""
    pdk_root, pdk = ac.check_kit()
    have = [g.args[0] for g in lp.read(path).find("cell")]
    bad = [f"{path}: no cell '{c}'" for c in cells or [] if c not in have]
    for cell in [c for c in have if not cells or c in cells]:
        area, lef = characterize.lef_area(cell, characterize.lef_candidates(
            cell, characterize.profile(cell)["lef"], pdk_root, pdk))
        bad += characterize.area_problems(path, cell, area)
    return bad


def main():
    """Command line: exit 0 (every area right), 1 (problems), 2 (bad input)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append", default=None)
    ap.add_argument("libs", nargs="+")
    a = ap.parse_args()
    rc = 0
    for path in a.libs:
        try:
            bad = problems(path, a.cell)
        except lp.LibertyError as e:
            raise ac.ArdefError(str(e))
        for b in bad:
            print(f"area_check: {b}")
        which = f" ({', '.join(a.cell)})" if a.cell else ""
        print(f"area_check: {path}{which}: {'FAIL' if bad else 'every area is its LEF SIZE'}")
        rc = rc or (1 if bad else 0)
    return rc


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
