#!/usr/bin/env python3
"""Output limits of a Liberty: max_capacitance from the transition tables, and their check.

usage: limits.py [--cell CELL ...] LIB [LIB ...]
Checks EVERY output pin of EVERY cell (or of the cells named; each must be in every file): it states max_transition and max_capacitance;
max_capacitance lies inside the characterized loads (never extrapolated); and every transition
table of the pin, at the worst characterized input slew, stays <= max_transition at every load
up to max_capacitance (bilinear interpolation, as OpenSTA reads the table).
Exit 0: every output within its limits; 1: problems (each named); 2: unreadable input.

The characterizer (characterize.py) writes max_capacitance with max_load() on the very numbers
it writes into the tables, rounded down (floor_sig), so its own check here cannot fail on rounding.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "tools")]
import libparse as lp  # noqa: E402
from ardef_common import main_guard  # noqa: E402

# slack for float rounding of one interpolation (1e-6 ps); no margin: a max_capacitance one unit
# of its 7th significant digit too large moves a 10 ns/pF transition by 1e-7 ns
TOL_NS = 1e-9
TRANSITIONS = ("rise_transition", "fall_transition")


def crossing(loads, row, limit):
    """Largest load up to which a row (piecewise linear over loads) stays <= limit; None if it
    starts above the limit; the last load if it never crosses (no extrapolation)."""
    if row[0] > limit:
        return None
    for j in range(len(loads) - 1):
        if row[j + 1] > limit:
            return loads[j] + (limit - row[j]) / (row[j + 1] - row[j]) * (loads[j + 1] - loads[j])
    return loads[-1]


def max_load(tables, limit):
    """max_capacitance for max_transition `limit`: the smallest crossing over every row (input
    slew) of every transition table [(loads, rows)]; None if a row starts above the limit."""
    out = None
    for loads, rows in tables:
        for row in rows:
            c = crossing(loads, row, limit)
            if c is None:
                return None
            out = c if out is None else min(out, c)
    return out


def floor_sig(x, digits=7):
    """x rounded down to `digits` significant digits (a written limit never exceeds the crossing)."""
    if x <= 0:
        return x
    k = digits - 1 - math.floor(math.log10(x))
    n = math.floor(x * 10 ** k)
    n += (n + 1) / 10 ** k <= x          # x * 10**k rounded just below a whole number
    n -= n / 10 ** k > x                 # ... or just above it
    return n / 10 ** k


def transition_tables(pin):
    """[(label, table group)] of every rise/fall_transition table of a pin."""
    out = []
    for t in pin.find("timing"):
        for g in t.groups:
            if g.kind in TRANSITIONS:
                label = f"{t.attrs.get('related_pin', '?')} {t.attrs.get('timing_type', 'combinational')} {g.kind}"
                out.append((label, g))
    return out


def loads_of(g):
    """The load index of a transition table (index_2, or index_1 of a table over load only)."""
    i1, i2, _ = lp.table(g)
    if i1 is None:
        raise lp.LibertyError(f"table {g.kind} has no index: no load axis")
    return i2 if i2 is not None else i1


def worst_at(g, load):
    """Worst (largest) transition of a table over its characterized input slews at a load."""
    i1, i2, _ = lp.table(g)
    if i2 is None:       # a table over load only
        return lp.lookup(g, load)
    return max(lp.lookup(g, s, load) for s in i1)


def pin_problems(where, pin):
    """Problems of one output pin's limits (empty list when within them)."""
    bad = []
    mt, mc = pin.attrs.get("max_transition"), pin.attrs.get("max_capacitance")
    if mt is None:
        bad.append(f"{where}: no max_transition")
    if mc is None:
        bad.append(f"{where}: no max_capacitance")
    tabs = transition_tables(pin)
    if not tabs:
        bad.append(f"{where}: no transition table to check max_capacitance against")
    if bad:
        return bad
    mt, mc = float(mt), float(mc)
    for label, g in tabs:
        loads = loads_of(g)
        if mc > loads[-1] or mc < loads[0]:
            bad.append(f"{where}: max_capacitance {mc:.7g} outside the characterized loads "
                       f"{loads[0]:g}..{loads[-1]:g} of {label} (extrapolated)")
            continue
        for c in [x for x in loads if x < mc] + [mc]:
            tr = worst_at(g, c)
            if tr > mt + TOL_NS:
                bad.append(f"{where}: {label} {tr:.7g} ns at load {c:.7g} (max_capacitance {mc:.7g}), "
                           f"worst input slew, above max_transition {mt:g}")
                break
    return bad


def problems(path, cells=None):
    """Problems of every output pin of every cell (or of the cells named) of a Liberty file;
    LibertyError if unreadable."""
    lib = lp.read(path)
    bad, outputs = [], 0
    have = [c.args[0] for c in lib.find("cell")]
    bad += [f"{path}: no cell '{c}'" for c in cells or [] if c not in have]
    for cell in lib.find("cell"):
        if cells and cell.args[0] not in cells:
            continue
        for pin in cell.find("pin"):
            if pin.attrs.get("direction") == "output":
                outputs += 1
                bad += pin_problems(f"{os.path.basename(path)}: {cell.args[0]}/{pin.args[0]}", pin)
    if not outputs:
        bad.append(f"{path}: no output pin")
    return bad


def main(args):
    """Command line: check each file; exit 0, 1 (problems) or 2 (unreadable)."""
    cells, paths = [], []
    while args:
        a = args.pop(0)
        if a == "--cell" and args:
            cells.append(args.pop(0))
        else:
            paths.append(a)
    if not paths or any(p.startswith("-") for p in paths):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    rc = 0
    for p in paths:
        try:
            bad = problems(p, cells)
        except lp.LibertyError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        for b in bad:
            print(f"limits: {b}")
        which = f" ({', '.join(cells)})" if cells else ""
        print(f"limits: {p}{which}: {'FAIL' if bad else 'every output within max_transition at max_capacitance'}")
        rc = rc or (1 if bad else 0)
    return rc


if __name__ == "__main__":
    sys.exit(main_guard(lambda: main(sys.argv[1:])))
