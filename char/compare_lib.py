#!/usr/bin/env python3
"""Compare a regenerated Liberty file with the committed one.

usage: compare_lib.py COMMITTED NEW [--cell CELL ...] [--rel 0.01] [--abs-ps 0.5] [--show 10]
Every number must agree within --rel of the committed value, or within --abs-ps for
figures in time units (delays, transitions, constraints), whichever is larger; table
indices and every non-numeric attribute must be equal, and both files must hold the same
groups. Cells are paired by name: without --cell both files must hold the same cells in the
same order (a cell missing from or extra in either file is named); with --cell only those cells
are compared (each must be in both files), with the library header. Exit 0: equal within limits;
1: mismatches (the first ones named); 2: unreadable input.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "tools")]
import libparse as lp  # noqa: E402
from ardef_common import main_guard  # noqa: E402

TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint"}
# groups told apart by these attributes besides kind and args
KEYS = {"timing": ("related_pin", "timing_type", "when"), "internal_power": ("related_pin", "when"),
        "leakage_power": ("when",)}
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3, "100ps": 0.1, "10ps": 1e-2}


def label(g):
    """Printable name of a group: kind(args)[key attributes]."""
    keys = [g.attrs[k] for k in KEYS.get(g.kind, ()) if k in g.attrs]
    return f"{g.kind}({','.join(g.args)})" + (f"[{' '.join(keys)}]" if keys else "")


def as_float(s):
    """A float from an attribute value, or None."""
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


class Compare:
    """Walk two Liberty trees side by side and collect mismatches."""

    def __init__(self, rel, abs_ns):
        self.rel, self.abs_ns = rel, abs_ns
        self.bad, self.count = [], 0

    def near(self, ref, new, is_time):
        """True if new is within the limit of ref."""
        lim = max(self.rel * abs(ref), self.abs_ns if is_time else 0.0)
        return abs(new - ref) <= lim * (1 + 1e-9)

    def figure(self, path, ref, new, is_time):
        """Check one number and record a mismatch."""
        self.count += 1
        if not self.near(ref, new, is_time):
            pct = (new - ref) / abs(ref) * 100 if ref else float("inf")
            lim = f"{self.rel * 100:g} %" + (f" or {self.abs_ns * 1000:g} ps" if is_time else "")
            self.bad.append(f"{path}: committed {ref:.7g}, new {new:.7g} ({pct:+.2f} %, limit {lim})")

    def group(self, path, a, b):
        """Compare two groups with the same label."""
        for k in sorted(set(a.attrs) | set(b.attrs)):
            va, vb = a.attrs.get(k), b.attrs.get(k)
            if va is None or vb is None:
                self.bad.append(f"{path}/{k}: only in {'committed' if vb is None else 'new'} file")
            elif as_float(va) is not None and as_float(vb) is not None:
                self.figure(f"{path}/{k}", float(va), float(vb), False)
            elif va != vb:
                self.bad.append(f"{path}/{k}: committed {va!r}, new {vb!r}")
        self.complex(path, a, b)
        self.subgroups(path, a, b)

    def complex(self, path, a, b):
        """Compare complex attributes: indices exactly, values within limits, others as text."""
        ca, cb = {}, {}
        for k, v in a.complex:
            ca.setdefault(k, []).append(v)
        for k, v in b.complex:
            cb.setdefault(k, []).append(v)
        for k in sorted(set(ca) | set(cb)):
            if k not in ca or k not in cb:
                self.bad.append(f"{path}/{k}: only in {'committed' if k not in cb else 'new'} file")
            elif k == "values":
                self.values(path, a.kind, ca[k][0], cb[k][0])
            elif k.startswith("index_"):
                if lp.numbers(ca[k][0]) != lp.numbers(cb[k][0]):
                    self.bad.append(f"{path}/{k}: committed {ca[k][0]}, new {cb[k][0]}")
            elif ca[k] != cb[k]:
                self.bad.append(f"{path}/{k}: committed {ca[k]}, new {cb[k]}")

    def values(self, path, kind, va, vb):
        """Compare the numbers of two values() attributes one by one."""
        va, vb = _flat(lp.numbers(va)), _flat(lp.numbers(vb))
        if len(va) != len(vb):
            self.bad.append(f"{path}/values: {len(va)} numbers committed, {len(vb)} new")
            return
        for i, (x, y) in enumerate(zip(va, vb)):
            self.figure(f"{path}/values[{i}]", x, y, kind in TIME_TABLES)

    def subgroups(self, path, a, b):
        """Pair subgroups by label (in order for repeated labels) and compare each pair."""
        la, lb_ = {}, {}
        for g in a.groups:
            la.setdefault(label(g), []).append(g)
        for g in b.groups:
            lb_.setdefault(label(g), []).append(g)
        for k in list(la) + [k for k in lb_ if k not in la]:
            ga, gb = la.get(k, []), lb_.get(k, [])
            if len(ga) != len(gb):
                self.bad.append(f"{path}/{k}: {len(ga)} in committed file, {len(gb)} in new file")
                continue
            for x, y in zip(ga, gb):
                self.group(f"{path}/{k}", x, y)


def _flat(v):
    """A flat list of numbers from a number or nested lists."""
    if isinstance(v, list):
        return [y for x in v for y in _flat(x)]
    return [v]


def cell_names(lib):
    """Names of the cell groups of a library, in file order."""
    return [g.args[0] if g.args else "" for g in lib.groups if g.kind == "cell"]


def split_cells(lib):
    """(copy of the library without its cell groups, {cell name: [cell groups]})."""
    head = lp.Node(lib.kind, lib.args)
    head.attrs, head.complex = lib.attrs, lib.complex
    head.groups = [g for g in lib.groups if g.kind != "cell"]
    cells = {}
    for g in lib.groups:
        if g.kind == "cell":
            cells.setdefault(g.args[0] if g.args else "", []).append(g)
    return head, cells


def compare_cells(c, path, ref, new, only):
    """Compare the cell groups of two libraries (only those named in `only`, if given)."""
    rh, rc = split_cells(ref)
    nh, nc = split_cells(new)
    names = list(only) if only else cell_names(ref) + [n for n in cell_names(new) if n not in rc]
    if not only and [n for n in cell_names(ref) if n in nc] != [n for n in cell_names(new) if n in rc]:
        c.bad.append(f"{path}: cells in another order: committed {cell_names(ref)}, new {cell_names(new)}")
    for name in names:
        a, b = rc.get(name, []), nc.get(name, [])
        if len(a) != 1 or len(b) != 1:
            where = ("missing from both files" if not a and not b else "in the new file only" if not a
                     else "in the committed file only" if not b else f"{len(a)} times committed, {len(b)} times new")
            c.bad.append(f"{path}/cell({name}): {where}")
            continue
        c.group(f"{path}/cell({name})", a[0], b[0])
    return rh, nh


def compare(ref_path, new_path, rel=0.01, abs_ps=0.5, cells=None):
    """(mismatch list, figures compared) of two Liberty files (all cells, or those named in
    `cells`); LibertyError if one is unreadable."""
    ref, new = lp.read(ref_path), lp.read(new_path)
    unit = ref.attrs.get("time_unit", "1ns")
    if unit not in TIME_UNITS:
        raise lp.LibertyError(f"{ref_path}: time_unit {unit!r} is not one of {', '.join(TIME_UNITS)}")
    c = Compare(rel, abs_ps * 1e-3 / TIME_UNITS[unit])
    if label(ref) != label(new):
        c.bad.append(f"library: committed {label(ref)}, new {label(new)}")
    rh, nh = compare_cells(c, label(ref), ref, new, cells)
    c.group(label(ref), rh, nh)
    return c.bad, c.count


def main():
    """Command line: exit 0 (within limits), 1 (mismatches), 2 (unreadable input)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("committed")
    ap.add_argument("new")
    ap.add_argument("--cell", action="append", default=None, help="compare only this cell (repeatable)")
    ap.add_argument("--rel", type=float, default=0.01, help="relative limit (0.01 = 1 %%)")
    ap.add_argument("--abs-ps", type=float, default=0.5, help="absolute limit for times (ps)")
    ap.add_argument("--show", type=int, default=10, help="mismatches to print")
    a = ap.parse_args()
    try:
        bad, n = compare(a.committed, a.new, a.rel, a.abs_ps, a.cell)
    except lp.LibertyError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if bad:
        print(f"compare_lib: {len(bad)} mismatches of {a.new} against {a.committed}; first ones:")
        for m in bad[:a.show]:
            print(f"  {m}")
        return 1
    which = f"cell(s) {', '.join(a.cell)} of " if a.cell else ""
    print(f"compare_lib: {which}{a.new} matches {a.committed} ({n} figures within "
          f"{a.rel * 100:g} % or {a.abs_ps:g} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
