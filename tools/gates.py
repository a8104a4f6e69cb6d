"""Gate records: did every per-cell gate pass on every cell of the one cell list?

  gates.py list                                   the expected (gate, cell) pairs, one 'gate cell' a line
  gates.py check --since FILE [--dir DIR]         every expected record exists and is newer than FILE

A per-cell gate that passed on a cell writes build/gates/<gate>/<cell>.ok as the last line of its make
recipe (mk/config.mk gate_ok). The expected pairs come from make (`make -s print-gates`: the gate list
PER_CELL_GATES of mk/main.mk over the cell list, the pulse gate only on pulsed cells), never from a
list of our own. `check` names every missing record, every record older than FILE (the gate did not
run since), and every record written since FILE under a gate or cell that is not expected (a recipe
that records under a wrong name). Exit 0 when all is well, 1 when something is named, 2 on bad input.
"""
import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ardef_common import ROOT, ArdefError, main_guard  # noqa: E402

GATE_DIR = os.path.join(os.environ.get("BUILD", os.path.join(ROOT, "build")), "gates")


def expected():
    """The expected (gate, cell) pairs, in make's order, from `make -s print-gates`."""
    p = subprocess.run(["make", "-s", "--no-print-directory", "print-gates"], cwd=ROOT, capture_output=True,
                       text=True)
    if p.returncode != 0:
        raise ArdefError(f"make print-gates failed: {(p.stderr or p.stdout).strip()}")
    pairs = []
    for line in p.stdout.split():
        gate, sep, cell = line.partition(":")
        if not sep or not gate or not cell:
            raise ArdefError(f"make print-gates printed '{line}', not gate:cell")
        pairs.append((gate, cell))
    if not pairs:
        raise ArdefError("make print-gates printed no (gate, cell) pair")
    return pairs


def records(gate_dir):
    """{(gate, cell): mtime} of the records under gate_dir (<gate>/<cell>.ok)."""
    out = {}
    if not os.path.isdir(gate_dir):
        return out
    for gate in sorted(os.listdir(gate_dir)):
        d = os.path.join(gate_dir, gate)
        if not os.path.isdir(d):
            continue
        for f in sorted(os.listdir(d)):
            if f.endswith(".ok"):
                out[(gate, f[:-3])] = os.stat(os.path.join(d, f)).st_mtime_ns
    return out


def problems(pairs, recs, since_ns):
    """Messages for missing and stale records of `pairs`, and fresh records of pairs not expected."""
    out = []
    gates = {g for g, _ in pairs}
    cells = {c for _, c in pairs}
    for gate, cell in pairs:
        if (gate, cell) not in recs:
            out.append(f"missing: gate {gate} on cell {cell} has no record")
        elif recs[(gate, cell)] < since_ns:
            out.append(f"stale: gate {gate} on cell {cell} has not passed since the start")
    for (gate, cell), t in sorted(recs.items()):
        if t >= since_ns and (gate, cell) not in pairs:
            what = f"unknown gate {gate}" if gate not in gates else \
                f"unknown cell {cell}" if cell not in cells else f"gate {gate} does not apply to cell {cell}"
            out.append(f"unexpected: record {gate}/{cell}.ok: {what}")
    return out


def main(argv=None):
    """Command line: list or check."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("list")
    ck = sub.add_parser("check")
    ck.add_argument("--since", required=True, help="a file; records must be newer than it")
    ck.add_argument("--dir", default=GATE_DIR, help="folder of the records (default build/gates)")
    a = ap.parse_args(argv)
    pairs = expected()
    if a.cmd == "list":
        print("\n".join(f"{g} {c}" for g, c in pairs))
        return 0
    if not os.path.isfile(a.since):
        raise ArdefError(f"missing start file {a.since}")
    errs = problems(pairs, records(a.dir), os.stat(a.since).st_mtime_ns)
    for e in errs:
        print(e)
    print(f"gates: {len(pairs)} expected, {len(errs)} problems")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
