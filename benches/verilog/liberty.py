"""Small Liberty reader for ARDEF benches: one cell's groups, units, tables and lookups.

Used by benches/verilog/gen_specify.py and benches/indep (not by char/). It parses the
library header (units, templates) and one cell only, so a 12 MB kit Liberty reads in well
under a second. Values come back in SI units (s, F, J, W) through Library.si_*.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import ardef_common  # noqa: E402

TOKEN = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+', re.S)


class LibertyError(Exception):
    """A Liberty that cannot be read or lacks what the caller asked for (named in the text)."""


class Group:
    """One Liberty group: name, arguments, simple attributes, complex attributes, subgroups."""

    def __init__(self, name, args):
        self.name, self.args = name, args
        self.attrs, self.complex, self.groups = {}, [], []

    def find(self, name, arg=None):
        """Subgroups called name (and with first argument arg, when given)."""
        return [g for g in self.groups if g.name == name and (arg is None or g.args[:1] == [arg])]

    def cx(self, name):
        """Arguments of the first complex attribute called name, or None."""
        for n, a in self.complex:
            if n == name:
                return a
        return None


def _unquote(tok):
    """Strip the quotes of a Liberty string token."""
    return tok[1:-1] if tok.startswith('"') else tok


def _tokens(text):
    """Liberty text to a token list (comments, blanks and line continuations dropped)."""
    text = text.replace("\\\n", " ").replace("\\\r\n", " ")
    out = []
    for m in TOKEN.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*"):
            continue
        out.append(t)
    return out


def _parse(toks, i, name, args):
    """Parse a group body starting after its '{'; return (Group, index after '}')."""
    g = Group(name, args)
    while i < len(toks):
        t = toks[i]
        if t == "}":
            return g, i + 1
        if t == ";":
            i += 1
            continue
        nxt = toks[i + 1] if i + 1 < len(toks) else ""
        if nxt == ":":
            vals = []
            i += 2
            while toks[i] != ";" and toks[i] != "}" and not (i + 1 < len(toks) and toks[i + 1] in (":", "(")):
                vals.append(_unquote(toks[i]))
                i += 1
            g.attrs[t] = " ".join(vals)
            continue
        if nxt == "(":
            j, a = i + 2, []
            while toks[j] != ")":
                if toks[j] != ",":
                    a.append(_unquote(toks[j]))
                j += 1
            j += 1
            if j < len(toks) and toks[j] == "{":
                sub, i = _parse(toks, j + 1, t, a)
                g.groups.append(sub)
            else:
                g.complex.append((t, a))
                i = j
            continue
        i += 1
    return g, i


def _block_end(text, start):
    """Index just past the '}' that closes the '{' found at or after start."""
    depth, i = 0, text.index("{", start)
    for m in re.finditer(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', text[i:], re.S):
        s = m.group(0)
        if s == "{":
            depth += 1
        elif s == "}":
            depth -= 1
            if depth == 0:
                return i + m.end()
    raise LibertyError("unbalanced braces")


def _unit(text, table):
    """Number and unit suffix ('1ns', '1nW') to an SI factor, by the given suffix table."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*", text)
    if not m or m.group(2).lower() not in table:
        raise LibertyError(f"unknown unit '{text}'")
    return float(m.group(1) or 1) * table[m.group(2).lower()]


def cell_names(path):
    """Names of the cell groups of a Liberty file, in file order (read by pattern, not parsed)."""
    try:
        with open(path) as f:
            text = re.sub(r"/\*.*?\*/", "", f.read(), flags=re.S)
    except OSError as e:
        raise LibertyError(f"cannot read Liberty {path}: {e.strerror}")
    return re.findall(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)', text)


def cell_of(path, given=None):
    """The cell to read: the one given (it must be in the file), else the file's only cell."""
    names = cell_names(path)
    if given:
        if given not in names:
            raise LibertyError(f"{path}: no cell '{given}' (cells: {', '.join(names) or 'none'})")
        return given
    if len(names) != 1:
        raise LibertyError(f"{path} holds {len(names)} cells ({', '.join(names)}): name one with --cell")
    return names[0]


class Library:
    """Header (units, templates) and one cell of a Liberty file."""

    def __init__(self, path, cell):
        self.path, self.cell_name = path, cell
        with open(path) as f:
            text = re.sub(r"/\*.*?\*/", " ", f.read(), flags=re.S)     # a comment may say "cell (..."
        m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text)
        if not m:
            raise LibertyError(f"{path}: no cell '{cell}'")
        first = re.search(r'\bcell\s*\(', text)
        head = text[:first.start()] + "}"
        toks = _tokens(head)
        if len(toks) < 4 or toks[0] != "library":
            raise LibertyError(f"{path}: not a Liberty library")
        self.header, _ = _parse(toks, toks.index("{") + 1, "library", [_unquote(toks[2])])
        body = _tokens(text[m.start():_block_end(text, m.start())])
        self.cell, _ = _parse(body, body.index("{") + 1, "cell", [cell])
        self._units()

    def _units(self):
        """SI factors of the library's time, capacitance, voltage, leakage and energy units."""
        h = self.header.attrs
        self.t_unit = _unit(h.get("time_unit", "1ns"), {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12})
        self.v_unit = _unit(h.get("voltage_unit", "1V"), {"v": 1, "mv": 1e-3})
        self.p_unit = _unit(h.get("leakage_power_unit", "1nW"),
                            {"w": 1, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12})
        cap = self.header.cx("capacitive_load_unit") or ["1", "pf"]
        self.c_unit = float(cap[0]) * {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}[cap[1].lower()]
        self.e_unit = self.c_unit * self.v_unit ** 2

    def template(self, name):
        """lu_table_template or power_lut_template group called name, or None."""
        for kind in ("lu_table_template", "power_lut_template"):
            for g in self.header.find(kind, name):
                return g
        return None

    def pin(self, name):
        """The cell's pin group called name."""
        p = self.cell.find("pin", name)
        if not p:
            raise LibertyError(f"{self.path}: cell {self.cell_name} has no pin '{name}'")
        return p[0]

    def pin_names(self):
        """Names of the cell's pin groups, in file order (pg_pins are not pins)."""
        return [g.args[0] for g in self.cell.find("pin") if g.args]

    def bits(self):
        """The cell's (D, Q) pairs in bit order (ardef_common.pin_roles of its pins): [("D", "Q")] for
        a one-bit cell, [("D0", "Q0"), ("D1", "Q1"), ...] for a multi-bit one; LibertyError naming a
        pin without a role or an unpaired data pin."""
        try:
            return ardef_common.pin_roles(self.cell_name, self.pin_names(), f"Liberty {self.path}")["bits"]
        except ardef_common.ArdefError as e:
            raise LibertyError(str(e))

    def timing(self, pin, related, ttype):
        """The timing group of pin with related_pin and timing_type, or LibertyError naming it."""
        for t in self.pin(pin).find("timing"):
            if t.attrs.get("related_pin") == related and t.attrs.get("timing_type", "combinational") == ttype:
                return t
        raise LibertyError(f"{self.path}: no {ttype} arc {related}->{pin} in {self.cell_name}")

    def has_timing(self, pin, related, ttype):
        """True when the arc exists."""
        try:
            self.timing(pin, related, ttype)
            return True
        except LibertyError:
            return False

    def table(self, group, what):
        """Table `what` (cell_rise, rise_constraint, ...) of a timing/power group as a Table."""
        g = [s for s in group.groups if s.name == what]
        if not g:
            raise LibertyError(f"{self.path}: table {what} missing ({group.name} {group.attrs.get('timing_type', '')} "
                               f"{group.attrs.get('related_pin', '')})")
        return Table(self, g[0])


def _floats(args):
    """Flatten Liberty number strings ('1, 2', '3') to a float array."""
    return np.array([float(x) for a in args for x in a.replace(",", " ").split()])


class Table:
    """A 0-, 1- or 2-D Liberty table with named axes, values in library units."""

    def __init__(self, lib, g):
        tmpl = lib.template(g.args[0]) if g.args and g.args[0] != "scalar" else None
        self.name = g.name
        self.vars, self.index = [], []
        for k in (1, 2, 3):
            idx = g.cx(f"index_{k}") or (tmpl.cx(f"index_{k}") if tmpl else None)
            if idx is None:
                break
            self.index.append(_floats(idx))
            self.vars.append(tmpl.attrs.get(f"variable_{k}", f"variable_{k}") if tmpl else f"variable_{k}")
        vals = g.cx("values")
        if vals is None:
            raise LibertyError(f"{lib.path}: table {g.name} has no values")
        shape = tuple(len(i) for i in self.index)
        self.values = _floats(vals).reshape(shape if shape else ())

    def axis(self, var):
        """Position of the axis whose template variable is var, or None."""
        return self.vars.index(var) if var in self.vars else None

    def at(self, **point):
        """Value at a point given by template variable names (bilinear, no extrapolation)."""
        if not self.index:
            return float(self.values)
        coords = []
        for k, var in enumerate(self.vars):
            if var not in point:
                raise LibertyError(f"table {self.name}: no value given for axis {var}")
            x, idx = point[var], self.index[k]
            if x < idx[0] - 1e-12 or x > idx[-1] + 1e-12:
                raise LibertyError(f"table {self.name}: {var}={x} outside {idx[0]}..{idx[-1]} (no extrapolation)")
            coords.append(x)
        return _interp(self.index, self.values, coords)


def _interp(index, values, coords):
    """Multilinear interpolation of a grid at coords (within the grid)."""
    if not index:
        return float(values)
    idx, x = index[0], coords[0]
    j = int(np.clip(np.searchsorted(idx, x) - 1, 0, max(len(idx) - 2, 0)))
    if len(idx) == 1:
        return _interp(index[1:], values[0], coords[1:])
    lo = _interp(index[1:], values[j], coords[1:])
    hi = _interp(index[1:], values[j + 1], coords[1:])
    w = (x - idx[j]) / (idx[j + 1] - idx[j])
    return float(lo + w * (hi - lo))
