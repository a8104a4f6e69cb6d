#!/usr/bin/env python3
"""Corrupted copies of a Liberty, and whether the independent check catches each of them.

  corruptions.py --lib L --measured <run>/measured.json [--cell C] [--out folder]

The standard list, built from the entries the check measured: every entry x2 and x0.5 (and the
max_capacitance of the measured output limit); rise/fall
swaps (cell_rise/cell_fall, rise/fall_transition, rise/fall_constraint, CLK rise/fall_power);
rising/falling-edge swaps (CLK->Q arcs, setup, hold, recovery, removal); setup given for hold and
recovery for removal; every bit's arcs and constraints of a multi-bit cell, and neighbouring bits
swapped (Q0<->Q1, D0<->D1). Each copy is written out, read back and compared with the measurement.
A corruption is CAUGHT when an entry it changed fails; it is INDISTINGUISHABLE when every value
it changed stays within that entry's tolerance of the measurement (the swapped numbers are too
close to each other for any check to tell); MISSED otherwise (a defect). Exit 1 if any is missed.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path[:0] = [HERE, os.path.join(ROOT, "benches", "verilog"), os.path.join(ROOT, "tools")]
import indep  # noqa: E402
import libedit  # noqa: E402
import liberty  # noqa: E402
import plan as planmod  # noqa: E402
from ardef_common import ArdefError, atomic_write, main_guard  # noqa: E402


def _group(lib, ref):
    """Group holding an entry's value in a (copied) Library."""
    if ref["what"] == "table":
        return planmod._group(lib, ref)
    if ref["what"] in ("pin_attr", "limit"):
        return lib.pin(ref["pin"])
    if ref["what"] == "cell_leakage":
        return lib.cell
    return [g for g in lib.cell.find("leakage_power") if g.attrs.get("when") == ref["when"]][0]


def _scale(ref, factor):
    """Corruption: multiply one entry's table or attribute by factor."""
    def fn(lib):
        """Scale the entry's values in lib."""
        g = _group(lib, ref)
        if ref["what"] == "table":
            libedit.scale_table(g, ref["table"], factor)
        else:
            libedit.scale_attr(g, {"pin_attr": ref.get("attr"), "cell_leakage": "cell_leakage_power",
                                   "leakage_when": "value", "limit": "max_transition"}[ref["what"]], factor)
    return fn


def _rename(ref, a, b):
    """Corruption: swap two tables of one group."""
    return lambda lib: libedit.rename_tables(planmod._group(lib, ref), a, b)


def _retype(pin, t1, t2):
    """Corruption: swap the timing_type of two arcs of pin related to CLK."""
    return lambda lib: libedit.swap_timing_types(lib, pin, "CLK", t1, t2)


SWAP_TABLES = {"cell_rise": "cell_fall", "rise_transition": "fall_transition",
               "rise_constraint": "fall_constraint", "rise_power": "fall_power"}


def standard(lib, entries):
    """[(name, function mutating a Library copy)] for a Liberty and the measured entries."""
    out = []
    for e in entries:
        out += [(f"x2 {e.key}", _scale(e.ref, 2.0)), (f"x0.5 {e.key}", _scale(e.ref, 0.5))]
    for e in (e for e in entries if e.ref["what"] == "limit"):
        cap = dict(what="pin_attr", pin=e.ref["pin"], attr="max_capacitance")
        out += [(f"x2 {e.ref['pin']} max_capacitance", _scale(cap, 2.0)),
                (f"x0.5 {e.ref['pin']} max_capacitance", _scale(cap, 0.5))]
    seen = set()
    for e in entries:
        r = e.ref
        if r["what"] != "table" or r["table"] not in SWAP_TABLES:
            continue
        grp = (r["group"], r["pin"], r.get("related"), r.get("ttype"), min(r["table"], SWAP_TABLES[r["table"]]))
        if grp in seen or not all(n in {s.name for s in planmod._group(lib, r).groups} for n in
                                  (r["table"], SWAP_TABLES[r["table"]])):
            continue
        seen.add(grp)
        where = f"{r['pin']}<-{r['related']} {r['ttype']}" if r["group"] == "timing" else f"{r['pin']} internal_power"
        out.append((f"rise/fall swap {where} "
                    f"{r['table']}<->{SWAP_TABLES[r['table']]}", _rename(r, r["table"], SWAP_TABLES[r["table"]])))
    bits = lib.bits()
    pairs = [(q, "rising_edge", "falling_edge", "edge swap") for _, q in bits]
    for d, _ in bits:
        for kind in ("setup", "hold"):
            pairs.append((d, f"{kind}_rising", f"{kind}_falling", "edge swap"))
    for pin in ("SET_B", "RESET_B"):
        for kind in ("recovery", "removal"):
            pairs.append((pin, f"{kind}_rising", f"{kind}_falling", "edge swap"))
        for edge in ("rising", "falling"):
            pairs.append((pin, f"recovery_{edge}", f"removal_{edge}", "recovery-for-removal"))
    for d, _ in bits:
        for edge in ("rising", "falling"):
            pairs.append((d, f"setup_{edge}", f"hold_{edge}", "setup-for-hold"))
    measured_arcs = {(e.ref.get("pin"), e.ref.get("ttype")) for e in entries}
    for pin, t1, t2, what in pairs:
        if lib.has_timing(pin, "CLK", t1) and lib.has_timing(pin, "CLK", t2) and \
                ((pin, t1) in measured_arcs or (pin, t2) in measured_arcs):
            out.append((f"{what} {pin} {t1}<->{t2}", _retype(pin, t1, t2)))
    return out + _bit_swaps(bits, {e.ref.get("pin") for e in entries})


def _bit_swaps(bits, measured_pins):
    """Corruptions of a multi-bit cell: the pins of two neighbouring bits swapped (Q<n> <-> Q<n+1>,
    D<n> <-> D<n+1>): each bit's numbers given to the other."""
    out = []
    for (d0, q0), (d1, q1) in zip(bits, bits[1:]):
        for a, b in ((q0, q1), (d0, d1)):
            if a in measured_pins and b in measured_pins:
                out.append((f"bit swap {a}<->{b}", lambda lib, a=a, b=b: libedit.swap_pins(lib, a, b)))
    return out


def _within(lib, e, meas):
    """True when the Liberty value of e lies within tolerance of its measurement."""
    ent = planmod.Entry(e.kind, e.key, e.ref, e.point, (e.tol[0], e.tol[1] / indep._si(lib, e.kind)))
    return indep.judge(ent, planmod.lib_value(lib, e.ref, e.point), meas)[0]


def run(lib_path, measured_json, folder, cell=None):
    """[(name, verdict, failing keys)] of every standard corruption of a Liberty's cell (the one
    given, else the one measured.json names, else the file's only cell)."""
    good = indep.load_lib(lib_path, cell or indep.measured_cell(measured_json))
    entries, meas = indep.load_measured(measured_json)
    results = []
    for k, (name, fn) in enumerate(standard(good, entries)):
        bad = libedit.clone(good)
        fn(bad)
        path = os.path.join(folder, f"corrupt{k:03d}.lib")
        atomic_write(path, libedit.dump(bad, f"corrupted copy: {name}"))
        lib = liberty.Library(path, good.cell_name)
        lines, _ = indep.compare(lib, entries, meas)
        failing = {ln.split(" [")[0][5:] for ln in lines if ln.startswith("FAIL")}
        changed = [e for e in entries if planmod.lib_value(lib, e.ref, e.point) != planmod.lib_value(good, e.ref, e.point)]
        if failing & {e.key for e in changed}:
            verdict = "CAUGHT"
        elif all(_within(lib, e, meas[e.key][0]) for e in changed):
            verdict = "INDISTINGUISHABLE"
        else:
            verdict = "MISSED"
        results.append((name, verdict, sorted(failing)))
    return results


def main():
    """Command line: run the standard corruptions, print one line each, exit 1 if any is missed."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--measured", required=True)
    ap.add_argument("--cell", help="cell of the Liberty (default: measured.json's, else the only one)")
    ap.add_argument("--out", help="folder for the corrupted copies (default: beside measured.json)")
    a = ap.parse_args()
    for p in (a.lib, a.measured):
        if not os.path.isfile(p):
            raise ArdefError(f"not found: {p}")
    folder = a.out or os.path.join(os.path.dirname(os.path.abspath(a.measured)), "corrupt")
    try:
        res = run(a.lib, a.measured, folder, a.cell)
    except liberty.LibertyError as e:
        raise ArdefError(str(e))
    lines = [f"{v:17s} {n}" + (f"  (fails: {', '.join(f)})" if f else "") for n, v, f in res]
    counts = {v: sum(1 for _, x, _ in res if x == v) for v in ("CAUGHT", "INDISTINGUISHABLE", "MISSED")}
    summary = (f"{'FAIL' if counts['MISSED'] else 'PASS'}: {len(res)} corruptions: {counts['CAUGHT']} caught, "
               f"{counts['INDISTINGUISHABLE']} indistinguishable, {counts['MISSED']} missed")
    atomic_write(os.path.join(folder, "corruptions.txt"),
                 "\n".join(["# generated by benches/indep/corruptions.py, do not edit"] + lines + [summary]) + "\n")
    print("\n".join(lines + [summary]))
    return 1 if counts["MISSED"] else 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
