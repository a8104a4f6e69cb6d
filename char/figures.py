#!/usr/bin/env python3
"""ARDEF comparison report: every cell of the list next to sky130_fd_sc_hd__dfbbp_1, all from the same bench.

usage: figures.py --ours DIR --ref DIR --corners C1 C2 ... --out reports/figures.md [--title T]
                  [--kit-check PCT] [--tsv F] [--cells CELL ...]
DIR holds <lib>__<corner>.lib files (ours: ardef_sc__<corner>.lib, every cell of the list in each,
or of --cells; ref: ardef_ref__<corner>.lib). At each corner the report has one column a cell, in
the order of the list, then dfbbp_1. Figures are read from the Liberty tables at the report point of
char/settings.tsv.
--kit-check PCT: fail (exit 1) if dfbbp_1 CLK->Q at tt differs from the kit's own tt_025C_1v80
Liberty by more than PCT percent (a sanity check of the bench; KIT_NOTES: 1.01-1.08x after
extraction, at tt). Other corners are printed next to the kit's figures, not checked: no
extracted-vs-Liberty ratio is known for them (measured here: x0.97 / x0.86 at ss_n40C_1v60).
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ardef_common as ac  # noqa: E402
import bench  # noqa: E402
import libparse as lp  # noqa: E402

REF = "sky130_fd_sc_hd__dfbbp_1"
# kit Liberty corner printed next to each of our corners; True: checked against the limit
KIT_CORNER = {"tt_027C_1v80": ("tt_025C_1v80", True), "ss_n40C_1v60": ("ss_n40C_1v60", False),
              "ff_n40C_1v95": ("ff_n40C_1v95", False)}


def cell_bits(cell):
    """The bits [(D, Q), ...] of a Liberty cell group: input pins D<s> paired with output pins Q<s> by
    suffix s, in suffix order (a reference cell's Q_N is no bit)."""
    pins = {p.args[0]: p.attrs.get("direction") for p in cell.find("pin")}
    sfx = [m.group(1) for p, d in pins.items() for m in [re.fullmatch(r"D(\d*)", p)] if m and d == "input"]
    out = [(f"D{x}", f"Q{x}") for x in sorted(sfx, key=lambda x: (x != "", int(x or 0))) if pins.get(f"Q{x}") == "output"]
    if not out:
        raise lp.LibertyError(f"cell {cell.args[0]}: no D/Q pin pair")
    return out


def bit_figures(cell, dname, qname, s, c, d):
    """{name: value} of one bit's CLK->Q, setup and hold at each CLK edge the cell uses."""
    q, dpin, f = cell.one("pin", qname), cell.one("pin", dname), {}
    for e in ("rising", "falling"):
        try:
            t = lp.timing(q, "CLK", f"{e}_edge")
        except lp.LibertyError:
            continue
        f[f"cq_{e}_r"] = lp.lookup(t.one("cell_rise"), s, c)
        f[f"cq_{e}_f"] = lp.lookup(t.one("cell_fall"), s, c)
        for k in ("setup", "hold"):
            t = lp.timing(dpin, "CLK", f"{k}_{e}")
            f[f"{k}_{e}_r"] = lp.lookup(t.one("rise_constraint"), s, d)
            f[f"{k}_{e}_f"] = lp.lookup(t.one("fall_constraint"), s, d)
    return f


def figures(cell, s, c, d):
    """{name: value} of a cell group at CLK slew s, load c (pF), D slew d; None where not defined.
    CLK->Q, setup and hold: the worst (largest) over the cell's bits, and of a cell of several bits
    each bit's too (key '<figure>@<Q pin>'). Per bit: area / bits; clock energy a captured bit = the
    cell's clock energy a cycle / (edges used x bits)."""
    clk, bits = cell.one("pin", "CLK"), cell_bits(cell)
    f = {"area": float(cell.attrs["area"]), "clk_cap": 1000 * float(clk.attrs["capacitance"]),
         "leak": float(cell.attrs["cell_leakage_power"]), "bits": float(len(bits))}
    f["area_bit"] = f["area"] / len(bits)
    per = {q: bit_figures(cell, dn, q, s, c, d) for dn, q in bits}
    for k in per[bits[0][1]]:
        f[k] = max(p[k] for p in per.values())
        if len(bits) > 1:
            f.update({f"{k}@{q}": p[k] for q, p in per.items()})
    ip = clk.one("internal_power")
    f["e_cycle"] = 1000 * (lp.lookup(ip.one("rise_power"), s) + lp.lookup(ip.one("fall_power"), s))
    edges = sum(1 for e in ("rising", "falling") if f"cq_{e}_r" in f)
    f["e_bit"] = f["e_cycle"] / (edges * len(bits))
    return f


def read_cell(path, name):
    """The named cell group of a Liberty file (the kit's large files: only that cell is parsed)."""
    with open(path) as fh:
        text = fh.read()
    m = re.search(r'\n\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not m:
        raise lp.LibertyError(f"{path}: no cell {name}")
    depth, i = 0, m.end() - 1
    for i in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
    return lp.cell(lp.parse("library (x) {" + text[m.start():i + 1] + "}", path), name)


def pair(a, b, fmt):
    """'a / b' with a format, '-' where missing."""
    if a is None or b is None:
        return "-"
    return f"{a:{fmt}} / {b:{fmt}}"


ROWS = [("area", "um2", lambda f: f"{f['area']:.2f}"),
        ("bits", "-", lambda f: f"{f['bits']:.0f}"),
        ("area a bit", "um2", lambda f: f"{f['area_bit']:.2f}"),
        ("CLK rise -> Q rise / fall", "ns", lambda f: pair(f.get("cq_rising_r"), f.get("cq_rising_f"), ".3f")),
        ("CLK fall -> Q rise / fall", "ns", lambda f: pair(f.get("cq_falling_r"), f.get("cq_falling_f"), ".3f")),
        ("setup, rising edge, D rise / fall", "ns",
         lambda f: pair(f.get("setup_rising_r"), f.get("setup_rising_f"), ".3f")),
        ("setup, falling edge, D rise / fall", "ns",
         lambda f: pair(f.get("setup_falling_r"), f.get("setup_falling_f"), ".3f")),
        ("hold, rising edge, D rise / fall", "ns",
         lambda f: pair(f.get("hold_rising_r"), f.get("hold_rising_f"), ".3f")),
        ("hold, falling edge, D rise / fall", "ns",
         lambda f: pair(f.get("hold_falling_r"), f.get("hold_falling_f"), ".3f")),
        ("clock energy a cycle (rise + fall edge)", "fJ", lambda f: f"{f['e_cycle']:.1f}"),
        ("clock energy a captured bit (a cycle / (edges used x bits))", "fJ", lambda f: f"{f['e_bit']:.1f}"),
        ("CLK capacitance", "fF", lambda f: f"{f['clk_cap']:.2f}"),
        ("leakage (mean of states)", "nW", lambda f: f"{f['leak']:.4f}")]


def short(cell):
    """A cell's name as the report's columns print it (library prefix dropped)."""
    return cell.split("__", 1)[-1]


def table(corners, ours, ref):
    """Markdown table: one row a figure; at each corner one column a cell of ours, then dfbbp_1.
    ours: {cell: {corner: figures}} in the order of the list."""
    cols = [(c, cell, ours[cell][c]) for c in corners for cell in ours] + [(c, REF, ref[c]) for c in corners]
    cols.sort(key=lambda x: corners.index(x[0]))           # stable: per corner, the cells, then dfbbp_1
    head = "| figure | unit | " + " | ".join(f"{short(cell)} {c}" for c, cell, _ in cols) + " |"
    out = [head, "|" + "---|" * (2 + len(cols))]
    for name, unit, fn in ROWS:
        out.append(f"| {name} | {unit} | " + " | ".join(fn(f) for _, _, f in cols) + " |")
    return out


BIT_ROWS = [(name, unit, key) for name, unit, key in (
    ("CLK rise -> {q} rise / fall", "ns", "cq_rising"), ("CLK fall -> {q} rise / fall", "ns", "cq_falling"),
    ("setup, rising edge, {d} rise / fall", "ns", "setup_rising"),
    ("setup, falling edge, {d} rise / fall", "ns", "setup_falling"),
    ("hold, rising edge, {d} rise / fall", "ns", "hold_rising"), ("hold, falling edge, {d} rise / fall", "ns", "hold_falling"))]


def bit_table(corners, ours, bits):
    """Markdown table of each bit of the cells of several bits (bits: {cell: [(D, Q)]}): their CLK->Q,
    setup and hold at each corner; [] when every cell has one bit."""
    multi = [x for x in ours if len(bits[x]) > 1]
    if not multi:
        return []
    cols = [(c, x) for c in corners for x in multi]
    out = ["", "Each bit of the cells of several bits (the table above: the worst over the bits):", "",
           "| bit figure | unit | " + " | ".join(f"{short(x)} {c}" for c, x in cols) + " |",
           "|" + "---|" * (2 + len(cols))]
    for i in range(max(len(bits[x]) for x in multi)):
        for name, unit, key in BIT_ROWS:
            cells = []
            for c, x in cols:
                if i >= len(bits[x]):
                    cells.append("-")
                    continue
                q, f = bits[x][i][1], ours[x][c]
                cells.append(pair(f.get(f"{key}_r@{q}"), f.get(f"{key}_f@{q}"), ".3f"))
            out.append(f"| {name.format(q=f'Q{i}', d=f'D{i}')} | {unit} | " + " | ".join(cells) + " |")
    return out


def netlists(path):
    """{cell: netlist} named in the comment of a merged library file (char/merge_lib.py)."""
    head = open(path).read().split("*/", 1)[0]
    return dict(re.findall(r"cell (\S+), netlist (\S+) \(sha256", head))


def extraction_note(nets):
    """Text on the netlists: each cell's R+C extraction of its own layout, or the cells that were not."""
    other = {x: n for x, n in nets.items() if not n.endswith(f"{x}_rc.spice")}
    if not other:
        return ""
    return " EXCEPT " + "; ".join(f"`{x}`: PRE-LAYOUT, characterized on `{n}` (not an extraction of its layout)"
                                 for x, n in other.items())


def tsv_text(corners, ours, ref):
    """Machine-readable figures: one row a (role, cell, corner, figure key, value)."""
    out = ["# generated by char/figures.py, do not edit", "# role\tcell\tcorner\tfigure\tvalue"]
    for role, cell, figs in [("ours", cell, ours[cell]) for cell in ours] + [("ref", REF, ref)]:
        for c in corners:
            for k in sorted(figs[c]):
                out.append(f"{role}\t{cell}\t{c}\t{k}\t{figs[c][k]:.6g}")
    return "\n".join(out) + "\n"


def kit_cells(corners, pdk_root, pdk):
    """{corner: (kit corner, checked, dfbbp_1 cell group of the kit's Liberty)} for known corners."""
    out = {}
    for corner in corners:
        if corner in KIT_CORNER:
            kc, checked = KIT_CORNER[corner]
            path = os.path.join(pdk_root, pdk, "libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{kc}.lib")
            out[corner] = (kc, checked, read_cell(path, REF))
    return out


def kit_table(kits, ref, s, c, d):
    """Markdown table: dfbbp_1 through this bench next to the kit's own Liberty."""
    corners = list(kits)
    head = "| figure | unit | " + " | ".join(f"bench {k} | kit {kits[k][0]}" for k in corners) + " |"
    out = [head, "|" + "---|" * (2 + 2 * len(corners))]
    kf = {k: figures(kits[k][2], s, c, d) for k in corners}
    for name, unit, fn in ROWS:
        if "falling edge" in name or "CLK fall" in name or "captured bit" in name or name in ("bits", "area a bit"):
            continue
        out.append(f"| {name} | {unit} | " + " | ".join(f"{fn(ref[k])} | {fn(kf[k])}" for k in corners) + " |")
    return out


def kit_lines(kits, ref, s, c, pct):
    """Sanity lines (and failures) for dfbbp_1 CLK->Q against the kit's Liberty."""
    lines, bad = [], []
    for corner, (kc, checked, cell) in kits.items():
        t = lp.timing(cell.one("pin", "Q"), "CLK", "rising_edge")
        kr, kf = lp.lookup(t.one("cell_rise"), s, c), lp.lookup(t.one("cell_fall"), s, c)
        mr, mf = ref[corner]["cq_rising_r"], ref[corner]["cq_rising_f"]
        lines.append(f"- {corner}: dfbbp_1 CLK->Q x{mr / kr:.3f} / x{mf / kf:.3f} of the kit's {kc} Liberty"
                     + (f" (limit {pct:g} %)" if checked else " (not checked)"))
        for m, k in ((mr, kr), (mf, kf)):
            if checked and abs(m / k - 1) > pct / 100:
                bad.append(f"{corner}: dfbbp_1 CLK->Q {m:.3f} ns vs kit {k:.3f} ns: beyond {pct:g} %")
    return lines, bad


def main():
    """Write the figures table (and the kit sanity lines) as a generated markdown file."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ours", required=True)
    ap.add_argument("--ref", required=True)
    ap.add_argument("--corners", nargs="+", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--title", default="ARDEF figures")
    ap.add_argument("--kit-check", type=float, default=None)
    ap.add_argument("--tsv", default=None, help="also write the figures as a TSV (role cell corner figure value)")
    ap.add_argument("--settings", default=os.path.join(HERE, "settings.tsv"))
    ap.add_argument("--cells", nargs="+", default=None, help="cells of the list to report (default: all)")
    a = ap.parse_args()
    pdk_root, pdk = ac.check_kit()
    corners = [ac.corner(c)["name"] for c in a.corners]
    cells = [ac.cell(x) for x in a.cells] if a.cells else ac.cells()
    cells = [x for x in ac.cells() if x in cells]           # the order of the list
    cfg = bench.load_settings(a.settings)
    s, c, d = cfg["figures_slew"], cfg["figures_load"], cfg["figures_slew"]
    ours, ref, bits, nets = {x: {} for x in cells}, {}, {}, {}
    for k in corners:
        try:
            path = os.path.join(a.ours, f"ardef_sc__{k}.lib")
            lib = lp.read(path)
            nets.update({x: n for x, n in netlists(path).items() if x in cells})
            for x in cells:
                ours[x][k] = figures(lp.cell(lib, x), s, c, d)
                bits[x] = cell_bits(lp.cell(lib, x))
            ref[k] = figures(lp.cell(lp.read(os.path.join(a.ref, f"ardef_ref__{k}.lib")), REF), s, c, d)
        except lp.LibertyError as e:
            raise ac.ArdefError(str(e))
    kinds = ", ".join(f"`{x}` ({'dual-edge' if ac.cell_info(x)['edges'] == 'both' else 'rising edge only'})"
                      for x in cells)
    text = [f"<!-- generated by char/figures.py, do not edit -->", f"# {a.title}", "",
            f"{kinds} next to `{REF}` (rising edge only), each extracted R+C from its own",
            f"layout{extraction_note(nets)} and characterized by the same bench (char/characterize.py, 10 % CLK->Q push-out",
            f"constraints). Point: CLK and D slew {s:g} ns (20-80 %), load {c * 1000:g} fF; "
            "energy from VPWR+VPB with D = Q (no output change). A cell of several bits: CLK->Q, setup and",
            "hold are the worst (largest) over its bits (each bit: the second table); area a bit = area / bits;",
            "clock energy a captured bit = the cell's clock energy a cycle / (CLK edges used x bits).", ""]
    text += table(corners, ours, ref) + bit_table(corners, ours, bits)
    bad = []
    if a.kit_check is not None:
        kits = kit_cells(corners, pdk_root, pdk)
        lines, bad = kit_lines(kits, ref, s, c, a.kit_check)
        text += ["", "Bench check: dfbbp_1 through this bench (extracted here) next to the kit's own Liberty "
                 "(kit tables interpolated; the kit's tt is 25 C):", ""] + kit_table(kits, ref, s, c, d)
        text += [""] + lines
    ac.atomic_write(a.out, "\n".join(text) + "\n")
    print(f"wrote {a.out}")
    if a.tsv:
        ac.atomic_write(a.tsv, tsv_text(corners, ours, ref))
        print(f"wrote {a.tsv}")
    for b in bad:
        print(f"error: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
