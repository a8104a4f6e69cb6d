"""Place a cell for DRC in context (KLayout Python): between kit tap cells, or in a mirrored/flipped array.

  wrap.py taps  --gds CELL.gds --cell NAME --out OUT.gds [--lef CELL.lef]
  wrap.py array --gds CELL.gds --cell NAME --out OUT.gds [--lef CELL.lef] [--cols 2] [--rows 2]
  wrap.py stack --gds CELL.gds --cell NAME --out OUT.gds --name NEW    (double-height stand-in)
  wrap.py alone --gds CELL.gds --cell NAME --out OUT.gds               (the cell's tree on its own)

Tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1, one rail row high) are stacked on both sides of every row,
every second one flipped in Y, so rails alternate VGND (even multiples of the row height) and VPWR (odd).
Array: horizontal neighbours are mirrored in X, vertical neighbours flipped in Y. Every placed instance's
VGND/VPWR li1/met1 labels are checked against that rail pattern before anything is written.
The top cell is NAME__taps / NAME__array / NEW; it is printed on stdout.
"""
import argparse

import signoff as so
from signoff import ArdefError, kdb

# orientation of a slot: (mirror in X: x -> -x, flip in Y: y -> -y)
_ORIENT = {(False, False): kdb.Trans.R0, (True, False): kdb.Trans.M90,
           (False, True): kdb.Trans.M0, (True, True): kdb.Trans.R180}


NM = 0.001  # database unit of every layout wrap.py writes (um)


def cell_size(ly, cell, gds, lef):
    """Outline Box (nm) of the cell: from its LEF SIZE/ORIGIN if given, else from its boundary layer."""
    if not lef:
        return so.boundary(ly, cell, gds).transformed(kdb.ICplxTrans(ly.dbu / NM))
    m = so.lef_macro(so.read_lef(lef), cell.name)
    if m["size"] is None:
        raise ArdefError(f"LEF {lef}: MACRO {cell.name} has no SIZE")
    (ox, oy), (w, h) = m["origin"], m["size"]
    return kdb.Box(-ox, -oy, w - ox, h - oy)


def copy_in(out, ly, cell):
    """Copy `cell` and its tree from layout `ly` into `out`, keeping its name; return the new cell."""
    if out.cell(cell.name) is not None:
        raise ArdefError(f"cell name '{cell.name}' used twice")
    new = out.create_cell(cell.name)
    new.copy_tree(cell)
    return new


def place(top, cell, box, x, y, mirror_x, flip_y):
    """Instance of `cell` (outline `box`) with its outline's lower-left at (x, y) in the given orientation."""
    t = kdb.Trans(_ORIENT[(mirror_x, flip_y)], 0, 0)
    ll = (t * box).p1
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(_ORIENT[(mirror_x, flip_y)], x - ll.x, y - ll.y)))


def tap_columns(top, tap, tbox, xs, rows):
    """Tap cells at each x of `xs` for `rows` rail rows, every odd row flipped in Y."""
    for x in xs:
        for k in range(rows):
            place(top, tap, tbox, x, k * tbox.height(), False, k % 2 == 1)


def rows_of(box, tbox, name):
    """Number of rail rows a cell spans; its height must be a whole number of tap heights."""
    if box.height() % tbox.height():
        raise ArdefError(f"cell '{name}' height {box.height() / 1000} um is not a multiple of the "
                         f"row height {tbox.height() / 1000} um")
    return box.height() // tbox.height()


def rail_errors(ly, top, row_h):
    """Messages for VGND/VPWR li1/met1 labels of top's instances that sit off their rail row."""
    lt = so.layers()
    pairs = lt["li1"]["labels"] + lt["met1"]["labels"]
    errs = []
    for inst in top.each_inst():
        found = set()
        for name, x, y in so.texts(ly, inst.cell, pairs):
            if name not in so.POWER_LABELS:
                continue
            p = inst.trans * kdb.Point(x, y)
            k = round(p.y / row_h)
            found.add(name)
            want = "VGND" if k % 2 == 0 else "VPWR"
            if abs(p.y - k * row_h) > row_h / 10 or name != want:
                errs.append(f"{inst.cell.name} at {inst.trans}: {name} label at y={p.y / 1000:.3f} um "
                            f"(rail there is {want})")
        for name in set(so.POWER_LABELS) - found:
            errs.append(f"{inst.cell.name} at {inst.trans}: no {name} label on li1/met1")
    return errs


def load_parts(args):
    """Output layout holding the cell and the kit tap: (out, cell, box, tap, tap_box)."""
    ly = so.load_layout(args.gds)
    src = so.get_cell(ly, args.cell, args.gds)
    box = cell_size(ly, src, args.gds, args.lef)
    kit = so.load_layout(so.kit_path("gds"))
    ktap = so.get_cell(kit, so.TAP_CELL, so.kit_path("gds"))
    out = kdb.Layout()
    out.dbu = NM
    cell = copy_in(out, ly, src)
    tap = copy_in(out, kit, ktap)
    tbox = so.boundary(kit, ktap, so.kit_path("gds")).transformed(kdb.ICplxTrans(kit.dbu / NM))
    return out, cell, box, tap, tbox


def build_taps(args):
    """Top cell NAME__taps: the cell with a column of taps on each side."""
    out, cell, box, tap, tbox = load_parts(args)
    top = out.create_cell(f"{args.cell}__taps")
    n = rows_of(box, tbox, args.cell)
    tap_columns(top, tap, tbox, [0, tbox.width() + box.width()], n)
    place(top, cell, box, tbox.width(), 0, False, False)
    return out, top, tbox.height()


def build_array(args):
    """Top cell NAME__array: cols x rows copies, X-mirrored and Y-flipped neighbours, taps each side."""
    if args.cols < 2 or args.rows < 2:
        raise ArdefError(f"array must be at least 2 x 2 (asked {args.cols} x {args.rows})")
    out, cell, box, tap, tbox = load_parts(args)
    top = out.create_cell(f"{args.cell}__array")
    n = rows_of(box, tbox, args.cell)
    tap_columns(top, tap, tbox, [0, tbox.width() + args.cols * box.width()], n * args.rows)
    for r in range(args.rows):
        for c in range(args.cols):
            place(top, cell, box, tbox.width() + c * box.width(), r * box.height(), c % 2 == 1, r % 2 == 1)
    return out, top, tbox.height()


def build_stack(args):
    """Top cell NEW: the cell and a Y-flipped copy above it (a double-height stand-in from a kit cell)."""
    ly = so.load_layout(args.gds)
    src = so.get_cell(ly, args.cell, args.gds)
    box = cell_size(ly, src, args.gds, args.lef)
    out = kdb.Layout()
    out.dbu = NM
    cell = copy_in(out, ly, src)
    top = out.create_cell(args.name)
    place(top, cell, box, 0, 0, False, False)
    place(top, cell, box, 0, box.height(), False, True)
    return out, top, box.height()


def build_alone(args):
    """The cell's own tree copied out of a library GDS (top cell NAME), e.g. one kit cell."""
    ly = so.load_layout(args.gds)
    src = so.get_cell(ly, args.cell, args.gds)
    out = kdb.Layout()
    out.dbu = NM
    return out, copy_in(out, ly, src), None


def main():
    """Command line: build, check the rails, write the GDS, print the top cell name."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["taps", "array", "stack", "alone"])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--lef", help="take the cell outline from this LEF's SIZE/ORIGIN")
    ap.add_argument("--cols", type=int, default=2)
    ap.add_argument("--rows", type=int, default=2)
    ap.add_argument("--name", help="top cell name for 'stack'")
    args = ap.parse_args()
    if args.mode == "stack" and not args.name:
        raise ArdefError("stack needs --name")
    build = {"taps": build_taps, "array": build_array, "stack": build_stack, "alone": build_alone}
    out, top, row_h = build[args.mode](args)
    errs = rail_errors(out, top, row_h) if row_h else []
    if errs:
        raise ArdefError("rail pattern broken:\n  " + "\n  ".join(errs))
    so.write_layout(out, args.out)
    print(top.name)


if __name__ == "__main__":
    so.main_guard(main)
