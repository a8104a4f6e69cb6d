"""Damaged LEF copies for the LEF check's failing cases.

  damage_lef.py moved    --lef IN.lef --gds CELL.gds --cell NAME --out OUT.lef [--pin NAME]
  damage_lef.py truncate --lef IN.lef --out OUT.lef

moved: the first PORT shape of one signal pin (the first non-supply pin unless --pin) is moved in x
so that it starts 0.05 um beyond the right edge of the GDS shapes carrying the pin's label; only
that line changes. The copy is checked to fail the pin check before it is kept.
truncate: the first half of the file's lines (a LEF cut short, for the broken-input case).
"""
import argparse
import re

import lef_check
import signoff as so
from signoff import ArdefError

GAP_NM = 50  # how far beyond its labelled shape the moved pin shape starts
NUM = r"-?\d+(?:\.\d+)?"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")  # kit-order supply pins


def pick_pin(macro, name):
    """The pin to move: `name`, or the first pin that is neither a supply (by USE or name) nor empty."""
    if name:
        if name not in macro["pins"]:
            raise ArdefError(f"MACRO {macro['name']} has no PIN {name}")
        return macro["pins"][name]
    for p in macro["pins"].values():
        if p["use"] not in ("POWER", "GROUND") and p["name"] not in SUPPLIES and any(p["ports"]):
            return p
    raise ArdefError(f"MACRO {macro['name']} has no signal pin with a PORT shape")


def shape_line(lines, macro, pin):
    """Index of the first RECT/POLYGON line inside PIN `pin` of MACRO `macro`."""
    state = 0
    for i, ln in enumerate(lines):
        w = ln.split()
        if state == 0 and w[:2] == ["MACRO", macro]:
            state = 1
        elif state == 1 and w[:2] == ["PIN", pin]:
            state = 2
        elif state == 2 and w[:1] in (["RECT"], ["POLYGON"]):
            return i
        elif state == 2 and w[:2] == ["END", pin]:
            break
    raise ArdefError(f"no RECT/POLYGON line for PIN {pin} of MACRO {macro} (one shape a line expected)")


def shift_x(line, dx_nm):
    """The RECT/POLYGON line with every x coordinate moved by dx_nm (one statement on the line)."""
    head, body = re.match(r"(\s*(?:RECT|POLYGON)\s+(?:MASK\s+\d+\s+)?)(.*)", line).groups()
    nums = re.findall(NUM, body.split(";")[0])
    vals = [round(float(v) * 1000) + (dx_nm if k % 2 == 0 else 0) for k, v in enumerate(nums)]
    return head + " ".join(f"{v / 1000:.3f}" for v in vals) + " ;"


def moved(args):
    """Write the moved-pin copy and check it fails the pin check."""
    macro = so.lef_macro(so.read_lef(args.lef), args.cell)
    ly = so.load_layout(args.gds)
    cell = so.get_cell(ly, args.cell, args.gds)
    pin = pick_pin(macro, args.pin)
    layer, poly = next(s for port in pin["ports"] for s in port)
    on = lef_check.labelled_shapes(ly, cell, layer, pin["name"], {})
    if on is None:
        raise ArdefError(f"PIN {pin['name']}: no '{pin['name']}' label on {layer} in {args.gds}")
    dx = on.bbox().right - poly.bbox().left + GAP_NM
    with open(args.lef) as f:
        lines = f.read().split("\n")
    i = shape_line(lines, args.cell, pin["name"])
    lines[i] = shift_x(lines[i], dx)
    so.atomic_write(args.out, "\n".join(lines))
    errs = lef_check.pin_errors(so.lef_macro(so.read_lef(args.out), args.cell), ly, cell)
    if not any(e.startswith(f"PIN {pin['name']} ") for e in errs):
        raise ArdefError(f"moving PIN {pin['name']} did not break the pin check")
    print(f"moved PIN {pin['name']} {layer} shape by {dx / 1000:.3f} um in x (line {i + 1})")


def truncate(args):
    """Write the first half of the LEF's lines."""
    with open(args.lef) as f:
        lines = f.read().split("\n")
    so.atomic_write(args.out, "\n".join(lines[: len(lines) // 2]) + "\n")
    print(f"truncated {args.lef} to {len(lines) // 2} of {len(lines)} lines")


def main():
    """Command line."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["moved", "truncate"])
    ap.add_argument("--lef", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--gds")
    ap.add_argument("--cell")
    ap.add_argument("--pin")
    args = ap.parse_args()
    if args.mode == "moved":
        if not (args.gds and args.cell):
            raise ArdefError("moved needs --gds and --cell")
        moved(args)
    else:
        truncate(args)


if __name__ == "__main__":
    so.main_guard(main)
