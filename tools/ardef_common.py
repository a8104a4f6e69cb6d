"""ARDEF shared helpers for Python entry points: kit check (nokit), corners, cells, safe writes."""
import os
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
KNOWN_KITS = ("sky130A",)


class ArdefError(Exception):
    """A clear, named input error (unknown kit, cell or corner; broken view)."""


def check_kit(pdk=None, pdk_root=None):
    """Return (pdk_root, pdk) or raise ArdefError('nokit: ...') naming the kit."""
    pdk = pdk if pdk is not None else os.environ.get("PDK", "sky130A")
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "/opt/pdk")
    if pdk not in KNOWN_KITS:
        raise ArdefError(f"nokit: kit '{pdk}' is not known to ARDEF (known: {', '.join(KNOWN_KITS)})")
    if not os.path.isdir(os.path.join(pdk_root, pdk, "libs.tech")):
        raise ArdefError(f"nokit: kit '{pdk}' has no set-up under PDK_ROOT={pdk_root}")
    return pdk_root, pdk


def kit_dir():
    """The folder of the kit in use ($PDK_ROOT/$PDK), checked as check_kit does (nokit otherwise)."""
    pdk_root, pdk = check_kit()
    return os.path.join(pdk_root, pdk)


def corners(path=None):
    """Read tech/corners.tsv: {name: dict(section, temp, vdd, rc, ci)} in file order."""
    path = path or os.path.join(ROOT, "tech", "corners.tsv")
    out = {}
    with open(path) as f:
        for line in f:
            if not line.strip() or line.startswith("#"):
                continue
            name, section, temp, vdd, rc, ci = line.split()
            out[name] = dict(name=name, section=section, temp=float(temp), vdd=float(vdd),
                             rc=rc, ci=ci == "1")
    return out


def corner(name):
    """One corner by name, or ArdefError naming the unknown corner."""
    c = corners()
    if name not in c:
        raise ArdefError(f"unknown corner '{name}' (known: {', '.join(c)})")
    return c[name]


CELL_LIST = os.path.join(ROOT, "cells", "cells.tsv")
CELL_COLUMNS = ("cell", "edges", "pulse", "function")


def cell_list(path=None):
    """The one list of the library's cells (cells/cells.tsv): [dict(cell, edges, pulse, function)] in
    file order; ArdefError naming a broken line, a repeated cell or a row without its folder."""
    path = path or CELL_LIST
    if not os.path.isfile(path):
        raise ArdefError(f"cell list '{path}' not found")
    rows, head = [], None
    for n, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        cols = line.split("\t")
        if head is None:
            if tuple(cols) != CELL_COLUMNS:
                raise ArdefError(f"cell list '{path}' line {n}: header must be {' '.join(CELL_COLUMNS)}")
            head = cols
            continue
        row = dict(zip(head, cols))
        if len(cols) != len(head) or row["edges"] not in ("both", "rise") or not row["cell"].startswith("ardef_sc__"):
            raise ArdefError(f"cell list '{path}' line {n}: want {len(head)} columns, edges both|rise, "
                             f"an ardef_sc__ name: {line!r}")
        if any(r["cell"] == row["cell"] for r in rows):
            raise ArdefError(f"cell list '{path}' line {n}: cell '{row['cell']}' repeated")
        if not os.path.isdir(os.path.join(os.path.dirname(os.path.abspath(path)), row["cell"])):
            raise ArdefError(f"cell list '{path}' line {n}: no folder cells/{row['cell']}/")
        rows.append(row)
    return rows


def cells():
    """Names of the library's cells, in the order of the one list (cells/cells.tsv)."""
    return [r["cell"] for r in cell_list()]


def cell_info(name):
    """The list row of one cell (dict), or ArdefError naming the unknown cell."""
    for r in cell_list():
        if r["cell"] == name:
            return r
    raise ArdefError(f"unknown cell '{name}' (known: {', '.join(cells())})")


def cell(name):
    """Check a cell name, or ArdefError naming the unknown cell."""
    if name not in cells():
        raise ArdefError(f"unknown cell '{name}' (known: {', '.join(cells())})")
    return name


SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
CONTROL_PINS = ("CLK", "RESET_B", "SET_B")
_DATA_PIN = r"^([DQ])(\d*)$"


def subckt_pins(path, cell):
    """Pins of `cell` from the .subckt line (with + continuations) of a SPICE file, in order."""
    import re
    if not os.path.isfile(path):
        raise ArdefError(f"netlist of cell '{cell}' not found: {path}")
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [p for p in w[2:] if "=" not in p]
    raise ArdefError(f"{path}: no '.subckt {cell}' line")


def pin_roles(cell, pins, where="its schematic"):
    """Roles of a cell's pins: dict(pins, control=[CLK, RESET_B, SET_B present], bits=[(D, Q), ...]).
    Data pins pair by suffix (D/Q, or D0/Q0, D1/Q1 ...), bits in suffix order; an unknown pin,
    a missing CLK or an unpaired data pin is an ArdefError naming it."""
    import re
    dpins, qpins, control = {}, {}, []
    for p in pins:
        m = re.match(_DATA_PIN, p)
        if p in CONTROL_PINS:
            control.append(p)
        elif m:
            (dpins if m.group(1) == "D" else qpins)[m.group(2)] = p
        elif p not in SUPPLY_PINS:
            raise ArdefError(f"cell '{cell}' ({where}): pin '{p}' has no known role "
                             f"(known: {', '.join(CONTROL_PINS + SUPPLY_PINS)}, D<n>/Q<n>)")
    if "CLK" not in control:
        raise ArdefError(f"cell '{cell}' ({where}): no CLK pin")
    if not dpins or sorted(dpins) != sorted(qpins):
        raise ArdefError(f"cell '{cell}' ({where}): data pins do not pair: D {sorted(dpins.values())}, "
                         f"Q {sorted(qpins.values())}")
    order = sorted(dpins, key=lambda s: (s != "", int(s) if s else 0))
    return dict(pins=list(pins), control=control, bits=[(dpins[s], qpins[s]) for s in order])


def cell_pins(name):
    """pin_roles of a listed cell, read from its reference schematic cells/<cell>/<cell>.spice."""
    cell(name)
    path = os.path.join(ROOT, "cells", name, name + ".spice")
    return pin_roles(name, subckt_pins(path, name), os.path.relpath(path, ROOT))


def atomic_write(path, text):
    """Write text to path through a temporary file, so nothing is left half-written."""
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".tmp_")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, path)


def main_guard(fn):
    """Every entry point's start: check the kit (nokit), run fn(); print an ArdefError as 'error: ...'
    and exit 2. A check of reports or Liberty files reads no kit, but what it judges was made with one."""
    try:
        check_kit()
        return fn()
    except ArdefError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
