"""Readers of the committed figure reports (reports/figures.md, reports/sweep.md, written by
char/figures.py): their markdown tables as columns keyed by (cell, corner)."""
import os
import re

from ardef_common import ROOT, ArdefError

FIGURES = os.path.join(ROOT, "reports", "figures.md")
SWEEP = os.path.join(ROOT, "reports", "sweep.md")
REF_CELL = "sky130_fd_sc_hd__dfbbp_1"
PREFIXES = ("ardef_sc__", "sky130_fd_sc_hd__")
# the rows every report table carries (first column), in this order
ROW_AREA = "area"
ROW_AREA_BIT = "area a bit"
ROW_CQ_RISE = "CLK rise -> Q rise / fall"
ROW_CQ_FALL = "CLK fall -> Q rise / fall"
ROW_SETUP = ("setup, rising edge, D rise / fall", "setup, falling edge, D rise / fall")
ROW_HOLD = ("hold, rising edge, D rise / fall", "hold, falling edge, D rise / fall")
ROW_E_CYCLE = "clock energy a cycle (rise + fall edge)"
ROW_E_BIT = "clock energy a captured bit (a cycle / (edges used x bits))"


def short(cell):
    """Name of a cell as the reports print it (library prefix dropped)."""
    for p in PREFIXES:
        if cell.startswith(p):
            return cell[len(p):]
    return cell


def tables(path):
    """Every markdown table of a file as (header cells, [row cells]), or ArdefError naming the file."""
    if not os.path.isfile(path):
        raise ArdefError(f"report '{path}' not found")
    out, cur = [], None
    for line in open(path).read().splitlines():
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cur is None:
                cur = (cells, [])
                out.append(cur)
            elif not all(re.fullmatch(r"-+", c) for c in cells):
                cur[1].append(cells)
        else:
            cur = None
    return out


def columns(path):
    """{(short cell, corner): {row name: text}} of the report's main table, the first one headed
    'figure | unit | <cell> <corner> | ...' (the bench check after it, dfbbp_1 next to the kit's own
    Liberty, is read by benches/indep/figcheck.py: bench_figures)."""
    for head, rows in tables(path):
        if head[:2] != ["figure", "unit"]:
            continue
        out = {}
        for i, h in enumerate(head[2:], 2):
            w = h.split()
            if len(w) != 2:
                raise ArdefError(f"report '{path}': column '{h}' is not '<cell> <corner>'")
            out[(w[0], w[1])] = {r[0]: r[i] for r in rows if len(r) == len(head)}
        return out
    raise ArdefError(f"report '{path}' has no table headed 'figure | unit | ...'")


def units(path):
    """{row name: unit} of the report's main table."""
    for head, rows in tables(path):
        if head[:2] == ["figure", "unit"]:
            return {r[0]: r[1] for r in rows if len(r) == len(head)}
    raise ArdefError(f"report '{path}' has no table headed 'figure | unit | ...'")


def number(text):
    """A figure as float, None for '-'; ArdefError otherwise."""
    if text.strip() == "-":
        return None
    try:
        return float(text)
    except ValueError:
        raise ArdefError(f"'{text}' is not a figure")


def pair(text):
    """An 'a / b' figure as (a, b) floats (None for '-'), or ('-' alone) (None, None)."""
    if text.strip() == "-":
        return None, None
    parts = text.split("/")
    if len(parts) != 2:
        raise ArdefError(f"'{text}' is not an 'a / b' figure")
    return number(parts[0]), number(parts[1])


def corners_of(cols):
    """Corners of a report's columns, in column order."""
    seen = []
    for _, corner in cols:
        if corner not in seen:
            seen.append(corner)
    return seen


def cells_of(cols):
    """Short cell names of a report's columns, in column order."""
    seen = []
    for cell, _ in cols:
        if cell not in seen:
            seen.append(cell)
    return seen
