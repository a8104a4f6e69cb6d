"""ARDEF: a small Liberty reader (groups, simple and complex attributes) and table helpers."""
import re

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertyError(ValueError):
    """The Liberty text cannot be read; the message names the place."""


class Node:
    """A Liberty group: kind, args, simple attributes (dict), complex attributes, subgroups."""

    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = {}, [], []

    def find(self, kind, *args):
        """Subgroups of a kind (and these args, if given)."""
        return [g for g in self.groups if g.kind == kind and (not args or list(args) == g.args)]

    def one(self, kind, *args):
        """The single subgroup of a kind (and args), or LibertyError."""
        found = self.find(kind, *args)
        if len(found) != 1:
            raise LibertyError(f"expected one {kind}{args or ''} in {self.kind}({', '.join(self.args)}), "
                               f"found {len(found)}")
        return found[0]

    def cplx(self, key):
        """Arguments of the first complex attribute key, or None."""
        for k, v in self.complex:
            if k == key:
                return v
        return None


def tokens(text):
    """Liberty tokens with line numbers, comments and line continuations dropped."""
    line = 1
    for m in TOKEN.finditer(text):
        t = m.group(0)
        if not (t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n"):
            yield t, line
        line += t.count("\n")
    return


def unquote(t):
    """A token without its double quotes."""
    return t[1:-1] if len(t) >= 2 and t[0] == '"' and t[-1] == '"' else t


def parse(text, name="<liberty>"):
    """Parse Liberty text; return the top group Node or raise LibertyError naming file and line."""
    toks = list(tokens(text))
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, toks[-1][1] if toks else 0)

    def take(expect=None):
        t = peek()
        if t[0] is None:
            raise LibertyError(f"{name}:{t[1]}: unexpected end of file (cut short?)")
        if expect is not None and t[0] != expect:
            raise LibertyError(f"{name}:{t[1]}: expected {expect!r}, found {t[0]!r}")
        pos[0] += 1
        return t[0]

    def args():
        take("(")
        out = []
        while peek()[0] != ")":
            t = take()
            if t != ",":
                out.append(unquote(t))
        take(")")
        return out

    def group(kind, a):
        node = Node(kind, a)
        take("{")
        while peek()[0] != "}":
            key = take()
            if peek()[0] == ":":
                take(":")
                val = take()
                take(";")
                node.attrs[key] = unquote(val)
            elif peek()[0] == "(":
                a2 = args()
                if peek()[0] == "{":
                    node.groups.append(group(key, a2))
                else:
                    if peek()[0] == ";":
                        take(";")
                    node.complex.append((key, a2))
            else:
                raise LibertyError(f"{name}:{peek()[1]}: unexpected {peek()[0]!r} after {key!r}")
        take("}")
        return node

    kind = take()
    top = group(kind, args())
    if pos[0] != len(toks):
        raise LibertyError(f"{name}:{peek()[1]}: text after the library group")
    return top


def read(path):
    """Parse a Liberty file."""
    try:
        with open(path) as f:
            return parse(f.read(), path)
    except OSError as e:
        raise LibertyError(f"cannot read Liberty {path}: {e.strerror}")


def numbers(args):
    """Floats from a values/index argument list ("a, b", "c, d") -> [[a, b], [c, d]] or [a, b]."""
    try:
        rows = [[float(x) for x in a.replace(",", " ").split()] for a in args]
    except ValueError as e:
        raise LibertyError(f"not a number list: {args}: {e}")
    return rows[0] if len(rows) == 1 else rows


def table(g):
    """(index_1, index_2 or None, values) of a table group."""
    i1, i2 = g.cplx("index_1"), g.cplx("index_2")
    v = g.cplx("values")
    if v is None:
        raise LibertyError(f"table {g.kind}({', '.join(g.args)}) has no values")
    return (numbers(i1) if i1 else None), (numbers(i2) if i2 else None), numbers(v)


def lookup(g, x1, x2=None):
    """Bilinear interpolation of a table group at (x1, x2), as OpenSTA does inside the table."""
    i1, i2, v = table(g)
    if i1 is None:
        return v[0] if isinstance(v, list) else v
    if i2 is None:
        return _interp(i1, v, x1)
    col = [_interp(i2, row, x2) for row in v]
    return _interp(i1, col, x1)


def _interp(xs, ys, x):
    """Linear interpolation (and extrapolation from the end segments)."""
    if len(xs) == 1:
        return ys[0]
    i = 0
    while i < len(xs) - 2 and x > xs[i + 1]:
        i += 1
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


def cell(lib, name=None):
    """A cell group of a library (the only one if no name)."""
    cells = lib.find("cell")
    if name:
        cells = [c for c in cells if c.args == [name]]
    if len(cells) != 1:
        raise LibertyError(f"library {lib.args} has {len(cells)} cells named {name or '*'}")
    return cells[0]


def timing(pin, related, ttype):
    """The timing group of a pin with this related pin and timing type, or LibertyError."""
    found = [t for t in pin.find("timing")
             if t.attrs.get("related_pin") == related and t.attrs.get("timing_type") == ttype]
    if len(found) != 1:
        raise LibertyError(f"pin {pin.args[0]}: {len(found)} timing groups {related} {ttype}")
    return found[0]
