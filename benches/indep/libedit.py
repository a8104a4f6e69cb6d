#!/usr/bin/env python3
"""Write a parsed Liberty (header + one cell) back out, and make corrupted copies of it.

Used by tests/test_03_indep.py to show that the independent check catches a factor of 2, a
rise/fall swap, a rising/falling-edge swap, setup-for-hold, and a single table value moved by
5.5 % (while 4.5 % passes). Only benches/verilog/liberty.py objects are touched.

Test-case Liberties of multi-bit cells (tests/cases), from the command line:
  libedit.py widen --lib L --cell C --bits N --name NEW [--mixed] --out F
      the one-bit cell C as an N-bit cell NEW: its D/Q entries copied to every bit (D0/Q0 ...), the
      shared ones (CLK, SET_B, RESET_B capacitances, CLK internal power, leakage) times N: the
      numbers of N independent copies of C side by side (not a characterization of NEW)
  libedit.py fill --lib L --measured M.json --out F
      every entry measured by benches/indep (measured.json) set to its measurement at its point
"""
import argparse
import copy
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "verilog"), os.path.join(HERE, "..", "..", "tools")]
from ardef_common import atomic_write, main_guard  # noqa: E402

NUMBER = re.compile(r"^-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _q(v):
    """A value as Liberty text: bare number, else quoted string."""
    return v if NUMBER.match(v) else f'"{v}"'


def _write(g, ind=0):
    """Liberty text of a group and everything in it."""
    pad = "    " * ind
    args = ", ".join(_q(a) for a in g.args)
    out = [f"{pad}{g.name} ({args}) {{"]
    for k, v in g.attrs.items():
        out.append(f"{pad}    {k} : {_q(v)} ;")
    for k, a in g.complex:
        out.append(f"{pad}    {k} ({', '.join(_q(x) for x in a)}) ;")
    for s in g.groups:
        out.append(_write(s, ind + 1))
    out.append(f"{pad}}}")
    return "\n".join(out)


def dump(lib, note="written by benches/indep/libedit.py"):
    """Liberty text of a Library: its header groups and attributes, then its one cell."""
    head = copy.copy(lib.header)
    head.groups = list(lib.header.groups) + [lib.cell]
    return f"/* {note} */\n" + _write(head) + "\n"


def clone(lib):
    """Deep copy of a Library, to corrupt without touching the original."""
    return copy.deepcopy(lib)


def _timing(lib, pin, related, ttype):
    """The timing group (raises LibertyError when missing)."""
    return lib.timing(pin, related, ttype)


def _table_group(group, table):
    """Table subgroup called table."""
    for s in group.groups:
        if s.name == table:
            return s
    raise KeyError(table)


def _map_values(tg, fn):
    """Apply fn(row, col, value) -> value to every number of a table group's values."""
    new = []
    for n, a in tg.complex:
        if n == "values":
            rows = []
            for i, row in enumerate(a):
                vals = [float(x) for x in row.replace(",", " ").split()]
                rows.append(", ".join(f"{fn(i, j, v):.10g}" for j, v in enumerate(vals)))
            a = rows
        new.append((n, a))
    tg.complex = new


def scale_table(group, table, factor):
    """Multiply a whole table by factor."""
    _map_values(_table_group(group, table), lambda i, j, v: v * factor)


def set_point(lib, group, table, point, value):
    """Set one table entry (at a table point given by variable -> index value) to value."""
    tg = _table_group(group, table)
    t = lib.table(group, table)
    pos = [int(min(range(len(idx)), key=lambda k: abs(idx[k] - point[var]))) for var, idx in zip(t.vars, t.index)]
    if len(pos) == 1:
        pos = [0] + pos
    _map_values(tg, lambda i, j, v: value if [i, j] == pos[-2:] else v)


def rename_tables(group, a, b):
    """Swap two tables of a group (cell_rise <-> cell_fall, rise_power <-> fall_power, ...)."""
    for s in group.groups:
        if s.name == a:
            s.name = b
        elif s.name == b:
            s.name = a


def swap_timing_types(lib, pin, related, t1, t2):
    """Swap the timing_type of two arcs (rising_edge <-> falling_edge, setup_rising <-> hold_rising)."""
    g1, g2 = _timing(lib, pin, related, t1), _timing(lib, pin, related, t2)
    g1.attrs["timing_type"], g2.attrs["timing_type"] = t2, t1


def swap_pins(lib, a, b):
    """Swap two pins of the cell (each pin group takes the other's name: Q0 <-> Q1)."""
    pa, pb = lib.pin(a), lib.pin(b)
    pa.args, pb.args = [b] + pa.args[1:], [a] + pb.args[1:]


def scale_attr(group, attr, factor):
    """Multiply a simple numeric attribute (capacitance, cell_leakage_power) by factor."""
    group.attrs[attr] = f"{float(group.attrs[attr]) * factor:.10g}"


def _rename_expr(text, names):
    """A Liberty expression with whole identifiers renamed by names {old: new}."""
    return re.sub(r"[A-Za-z_]\w*", lambda m: names.get(m.group(0), m.group(0)), text)


def _bit_names(ffs, b):
    """Identifier renames of bit b: D/Q to D<b>/Q<b>, each ff state variable X to X<b> (X_N to X<b>_N)."""
    names = {"D": f"D{b}", "Q": f"Q{b}"}
    for g in ffs:
        for a in g.args:
            names[a] = f"{a[:-2]}{b}_N" if a.endswith("_N") else f"{a}{b}"
    return names


def _widen_when(when, bits, mixed):
    """A one-bit `when` state for every bit alike, or (mixed) with the odd bits' D and Q inverted."""
    out = []
    for lit in when.split("&"):
        neg, name = lit.startswith("!"), lit.lstrip("!")
        if name not in ("D", "Q"):
            out.append(lit)
            continue
        out += [("!" if neg != (mixed and b % 2 == 1) else "") + f"{name}{b}" for b in range(bits)]
    return "&".join(out)


def _widen_shared(lib, bits):
    """Multiply the shared entries by bits: CLK/SET_B/RESET_B capacitances, CLK internal power, leakage."""
    for pin in ("CLK", "SET_B", "RESET_B"):
        g = lib.pin(pin)
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if a in g.attrs:
                scale_attr(g, a, bits)
        for ip in g.find("internal_power"):
            for t in ip.groups:
                scale_table(ip, t.name, bits)
    if "cell_leakage_power" in lib.cell.attrs:
        scale_attr(lib.cell, "cell_leakage_power", bits)
    for g in lib.cell.find("leakage_power"):
        scale_attr(g, "value", bits)


def widen(lib, bits, name, mixed=False):
    """A copy of a one-bit Library as a bits-bit cell called name (see the module text); with mixed,
    states with set and reset released also get a mixed copy (odd bits' D and Q inverted), valued as
    the alike one (a placeholder for fill())."""
    out = clone(lib)
    out.cell_name, out.cell.args = name, [name]
    _widen_shared(out, bits)
    ffs = out.cell.find("ff")
    groups = []
    for g in out.cell.groups:
        if g.name == "leakage_power" and "when" in g.attrs:
            when = g.attrs["when"]
            g.attrs["when"] = _widen_when(when, bits, False)
            groups.append(g)
            if mixed and bits > 1 and "!SET_B" not in when and "!RESET_B" not in when:
                mixed = copy.deepcopy(g)
                mixed.attrs["when"] = _widen_when(when, bits, True)
                groups.append(mixed)
        elif g.name == "ff" or (g.name == "pin" and g.args[:1] in (["D"], ["Q"])):
            groups += [_bit_copy(g, _bit_names(ffs, b)) for b in range(bits)]
        else:
            groups.append(g)
    out.cell.groups = groups
    return out


def _bit_copy(g, names):
    """A copy of a ff or pin group for one bit: its name, next_state and function renamed."""
    c = copy.deepcopy(g)
    c.args = [names.get(a, a) for a in c.args]
    for a in ("next_state", "function"):
        if a in c.attrs:
            c.attrs[a] = _rename_expr(c.attrs[a], names)
    return c


def fill(lib, measured_json):
    """Set every entry of a measured.json (benches/indep) in lib to its measurement at its point
    (a power entry: the mean of its two states; a limit: max_transition)."""
    import plan as planmod
    data = json.load(open(measured_json))
    for d in data["entries"]:
        e, v = planmod.Entry(d["kind"], d["key"], d["ref"], d["point"]), d["measured"]
        if v is None:
            raise ValueError(f"{measured_json}: {e.key} was not measured")
        v = sum(v) / len(v) if isinstance(v, list) else v
        r = e.ref
        if r["what"] == "table":
            set_point(lib, planmod._group(lib, r), r["table"], e.point, float(f"{v:.4g}"))
        elif r["what"] in ("pin_attr", "limit"):
            lib.pin(r["pin"]).attrs[r.get("attr", "max_transition")] = f"{v:.4g}"
        elif r["what"] == "cell_leakage":
            lib.cell.attrs["cell_leakage_power"] = f"{v:.4g}"
        else:
            [g for g in lib.cell.find("leakage_power") if g.attrs.get("when") == r["when"]][0].attrs["value"] = f"{v:.4g}"
    return lib


def main():
    """Command line: widen a one-bit cell, or fill a Liberty with a measurement."""
    import liberty
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("widen", "fill"))
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell")
    ap.add_argument("--bits", type=int, default=2)
    ap.add_argument("--name")
    ap.add_argument("--measured")
    ap.add_argument("--mixed", action="store_true", help="widen: add the mixed leakage states")
    ap.add_argument("--note", default="")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    lib = liberty.Library(a.lib, liberty.cell_of(a.lib, a.cell))
    new = widen(lib, a.bits, a.name, a.mixed) if a.what == "widen" else fill(clone(lib), a.measured)
    atomic_write(a.out, dump(new, a.note or f"written by benches/indep/libedit.py {a.what}"))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
