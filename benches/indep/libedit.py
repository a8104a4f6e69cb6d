"""Write a parsed Liberty (header + one cell) back out, and make corrupted copies of it.

Used by tests/test_03_indep.py to show that the independent check catches a factor of 2, a
rise/fall swap, a rising/falling-edge swap, setup-for-hold, and a single table value moved by
5.5 % (while 4.5 % passes). Only benches/verilog/liberty.py objects are touched.
"""
import copy
import re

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
