#!/usr/bin/env python3
"""Design targets of each cell (char/targets.tsv) judged on the figures (reports/figures.tsv).

  targets.py report [--targets F] [--figures F]          print each target, its measure and verdict
  targets.py update [--targets F] [--figures F] [--unmet F]  rewrite the 'target ' rows of the unmet list
  targets.py check  [--targets F] [--figures F] [--unmet F] [--cell C]  exit 1 unless the unmet list holds
                     exactly the rows of the targets not met (of cell C only, with --cell)
A target row's cell is a cell of the list (cells/cells.tsv), `*`: every cell of the list, or
`bits>N`: every cell of the list with more than N bits (its figure `bits`), each judged on its own
figures. A cell's target id may be given once (a `*` row and a row of the cell with the same id is
an error).
Exit: 0 fine, 1 a check failed, 2 bad input (unknown figure, corner or cell; broken file).
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ardef_common as ac  # noqa: E402
import unmet  # noqa: E402

TARGETS = os.path.join(HERE, "targets.tsv")
FIGURES = os.path.join(ac.ROOT, "reports", "figures.tsv")
PREFIX = "target "
REF = "sky130_fd_sc_hd__dfbbp_1"


def read_tsv(path, ncols, what):
    """Non-comment rows of a TSV file, each with exactly ncols fields; ArdefError naming the file."""
    if not os.path.isfile(path):
        raise ac.ArdefError(f"{what} '{path}' not found")
    rows = []
    for n, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != ncols:
            raise ac.ArdefError(f"{what} '{path}' line {n}: want {ncols} tab-separated fields: {line!r}")
        rows.append(f)
    return rows


def read_figures(path):
    """{(cell, corner): {figure: value}} of reports/figures.tsv."""
    out = {}
    for role, cell, corner, key, value in read_tsv(path, 5, "figures table"):
        try:
            out.setdefault((cell, corner), {})[key] = float(value)
        except ValueError:
            raise ac.ArdefError(f"figures table '{path}': {cell} {corner} {key}: not a number: {value!r}")
    return out


def derived(f):
    """The figures a target can name, from one cell's figures at one corner (None: not defined)."""
    cq = {e: [f[k] for k in (f"cq_{e}_r", f"cq_{e}_f") if k in f] for e in ("rising", "falling")}
    worst = [max(v) for v in cq.values() if v]
    d = dict(area=f.get("area"), area_bit=f.get("area_bit"), e_bit=f.get("e_bit"),
             clkq_worst=max(worst) if worst else None)
    d["edge_balance_pct"] = 100.0 * (max(worst) / min(worst) - 1) if len(worst) == 2 else None
    for kind in ("setup", "hold"):
        v = [f[k] for k in f if k.startswith(kind + "_") and "@" not in k]
        d[f"{kind}_worst"] = max(v) if v else None
    return d


def corners_of(spec):
    """Corner names of a target's corners field ('ci' = the CI corners); unknown names are errors."""
    known = ac.corners()
    out = []
    for c in spec.split(","):
        if c == "ci":
            out += [k for k, v in known.items() if v["ci"]]
        elif c in known:
            out.append(c)
        else:
            raise ac.ArdefError(f"unknown corner '{c}' in the targets (known: ci, {', '.join(known)})")
    return out


def selected(cell, cells, nbits):
    """The cells a target row's cell field names: `*` all, `bits>N` those of more than N bits
    (nbits: {cell: bits}), else the one cell; ArdefError naming an unknown cell or selector."""
    if cell == "*":
        return list(cells)
    if cell.startswith("bits>"):
        try:
            n = int(cell[5:])
        except ValueError:
            raise ac.ArdefError(f"unknown cell selector '{cell}' in the targets (bits>N with a whole N)")
        missing = [c for c in cells if c not in nbits]
        if missing:
            raise ac.ArdefError(f"no figure 'bits' of {', '.join(missing)} for the targets' '{cell}' (run make figures)")
        return [c for c in cells if nbits[c] > n]
    if cell not in cells:
        raise ac.ArdefError(f"unknown cell '{cell}' in the targets (known: *, bits>N, {', '.join(cells)})")
    return [cell]


def expand(rows, cells, nbits=None):
    """Target rows per cell: a `*` row once for every cell, a `bits>N` row for each cell of more bits
    (nbits: {cell: bits}); ArdefError naming an unknown cell or a target id given twice for one cell."""
    out, seen = [], set()
    for cell, *rest in rows:
        for c in selected(cell, cells, nbits or {}):
            if (c, rest[0]) in seen:
                raise ac.ArdefError(f"target '{rest[0]}' of cell {c} given twice (a `*` row and the cell's own?)")
            seen.add((c, rest[0]))
            out.append([c] + rest)
    return out


def judge(targets_path, figures_path, cells=None):
    """Every (cell, id, corner, measured, limit, unit, why, met) of the targets table; `*` rows for
    every cell of `cells` (default: the cell list)."""
    figs = read_figures(figures_path)
    out = []
    nbits = {cell: f["bits"] for (cell, _), f in figs.items() if "bits" in f}
    rows = expand(read_tsv(targets_path, 7, "targets table"), cells if cells is not None else ac.cells(), nbits)
    for cell, tid, fig, spec, limit, unit, why in rows:
        for c in corners_of(spec):
            if (cell, c) not in figs:
                raise ac.ArdefError(f"no figures of {cell} at {c} in '{figures_path}' (run make figures)")
            got = derived(figs[(cell, c)])
            if fig not in got:
                raise ac.ArdefError(f"unknown figure '{fig}' in the targets (known: {', '.join(sorted(got))})")
            if got[fig] is None:
                raise ac.ArdefError(f"figure '{fig}' of {cell} at {c} is not defined")
            if limit.startswith("x"):
                if (REF, c) not in figs:
                    raise ac.ArdefError(f"no figures of {REF} at {c} in '{figures_path}'")
                lim = float(limit[1:]) * derived(figs[(REF, c)])[fig]
            else:
                lim = float(limit)
            out.append((cell, tid, c, got[fig], lim, unit, why, got[fig] <= lim + 1e-12))
    return out


def rows(results):
    """Unmet-list rows of the targets not met."""
    return [f"{PREFIX}{cell} {tid} {c}: {why}\t<= {lim:.4g} {unit}\t{got:.4g} {unit}"
            for cell, tid, c, got, lim, unit, why, met in results if not met]


def main():
    """Report, update or check the targets' rows of the unmet list."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("action", choices=("report", "update", "check"))
    ap.add_argument("--targets", default=TARGETS)
    ap.add_argument("--figures", default=FIGURES)
    ap.add_argument("--unmet", default=unmet.PATH)
    ap.add_argument("--cell", default=None, help="check: only the targets of this cell of the list")
    ap.add_argument("--cells", nargs="+", default=None, help="the cells `*` stands for (default: the list)")
    a = ap.parse_args()
    res = judge(a.targets, a.figures, a.cells)
    if a.cell and a.action == "update":
        raise ac.ArdefError("update rewrites every target row: --cell is for check and report")
    if a.cell:
        if a.cell not in (a.cells or ac.cells()):
            raise ac.ArdefError(f"unknown cell '{a.cell}' (known: {', '.join(a.cells or ac.cells())})")
        res = [r for r in res if r[0] == a.cell]
    want = rows(res)
    if a.action == "report":
        for cell, tid, c, got, lim, unit, why, met in res:
            print(f"{'met    ' if met else 'NOT MET'} {cell} {tid} {c}: {got:.4g} {unit} (limit {lim:.4g})")
        return 0
    if a.action == "update":
        unmet.replace_rows(a.unmet, PREFIX, want)
        print(f"targets: {len(want)} of {len(res)} not met, rows written to {a.unmet}")
        return 0
    mine = f"{PREFIX}{a.cell} " if a.cell else PREFIX
    have = [r for r in ("\t".join(x) for x in unmet.read_rows(a.unmet)) if r.startswith(mine)]
    bad = [f"missing row: {r}" for r in want if r not in have] + [f"stale row: {r}" for r in have if r not in want]
    for b in bad:
        print(f"targets: {b}")
    which = f"{a.cell}: " if a.cell else ""
    print(f"targets: {which}{len(res) - len(want)} of {len(res)} met, {len(want)} rows" + (" ok" if not bad else " MISMATCH"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
