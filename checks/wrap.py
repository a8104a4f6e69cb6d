"""Place a cell for DRC in context (KLayout Python): between kit tap cells, or in a mirrored/flipped array.

  wrap.py taps  --gds CELL.gds --cell NAME --out OUT.gds [--lef CELL.lef]
  wrap.py array --gds CELL.gds --cell NAME --out OUT.gds [--lef CELL.lef] [--cols 2] [--rows 2]
  wrap.py stack --gds CELL.gds --cell NAME --out OUT.gds --name NEW    (double-height stand-in)
  wrap.py alone --gds CELL.gds --cell NAME --out OUT.gds               (the cell's tree on its own)
  wrap.py mixed --cell A --gds A.gds [--lef A.lef] --cell B --gds B.gds [--lef B.lef] ... --out OUT.gds
                [--name TOP] [--report PAIRS.txt]                       (mixed abutment array)

Tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1, one rail row high) are stacked on both sides of every row,
every second one flipped in Y, so rails alternate VGND (even multiples of the row height) and VPWR (odd).
Array: horizontal neighbours are mirrored in X, vertical neighbours flipped in Y. Every placed instance's
VGND/VPWR li1/met1 labels are checked against that rail pattern before anything is written.
Mixed array: the cells of the library side by side and stacked, each in the four orientations of a
row (R0, MX, MY, R180 as LEF names them). Row r holds two cells between taps: its left cell follows a
closed walk through every ordered pair of (cell, orientation) nodes, so left cells stacked in
consecutive rows meet every node above every node; its right cell is chosen so that, over the rows,
every node stands right of every node. Only two cells a row: each cell's far side touches a tap,
as in the tap sandwich. Before writing, the array's own abutments are read back and every
(cell, orientation) pair must be there side by side and stacked; the report lists the counts.
The top cell is NAME__taps / NAME__array / NEW / TOP (mixed, default ardef_sc__mixed); printed on stdout.
"""
import argparse

import signoff as so
from signoff import ArdefError, kdb

# orientation of a slot: (mirror in X: x -> -x, flip in Y: y -> -y)
_ORIENT = {(False, False): kdb.Trans.R0, (True, False): kdb.Trans.M90,
           (False, True): kdb.Trans.M0, (True, True): kdb.Trans.R180}


NM = 0.001  # database unit of every layout wrap.py writes (um)
# LEF orientation names of the four row orientations and their slot form (mirror in X, flip in Y)
LEF_ORIENT = {"R0": (False, False), "MX": (False, True), "MY": (True, False), "R180": (True, True)}
_TRANS_LEF = {kdb.Trans.R0.rot: "R0", kdb.Trans.M0.rot: "MX", kdb.Trans.M90.rot: "MY", kdb.Trans.R180.rot: "R180"}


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


def closed_walk(nodes):
    """A closed walk over every ordered pair (u, v) of `nodes` (u == v too) exactly once, as a list of
    len(nodes)**2 + 1 nodes (Hierholzer on the complete directed graph with loops; deterministic)."""
    n, nxt, stack, out = len(nodes), [0] * len(nodes), [0], []
    while stack:
        u = stack[-1]
        if nxt[u] < n:
            nxt[u] += 1
            stack.append(nxt[u] - 1)
        else:
            out.append(stack.pop())
    return [nodes[i] for i in reversed(out)]


def mixed_rows(nodes):
    """[(left node, right node)] a row: left nodes walk every ordered pair (stacked), right nodes give
    every left node each node once as its right neighbour (side by side)."""
    todo = {u: list(nodes) for u in nodes}
    return [(u, todo[u].pop(0) if todo[u] else nodes[0]) for u in closed_walk(nodes)]


def load_mixed(args):
    """Output layout with every cell of the mixed array and the kit tap: (out, {name: (cell, box)}, tap, tap_box)."""
    if not (len(args.cell) == len(args.gds) and len(args.lef) in (0, len(args.cell))):
        raise ArdefError("mixed: give --gds (and --lef, if any) once for each --cell, in the same order")
    if len(set(args.cell)) != len(args.cell):
        raise ArdefError(f"mixed: a cell is given twice ({', '.join(args.cell)})")
    out = kdb.Layout()
    out.dbu = NM
    parts = {}
    for k, name in enumerate(args.cell):
        ly = so.load_layout(args.gds[k])
        src = so.get_cell(ly, name, args.gds[k])
        parts[name] = (copy_in(out, ly, src), cell_size(ly, src, args.gds[k], args.lef[k] if args.lef else None))
    kit = so.load_layout(so.kit_path("gds"))
    ktap = so.get_cell(kit, so.TAP_CELL, so.kit_path("gds"))
    tbox = so.boundary(kit, ktap, so.kit_path("gds")).transformed(kdb.ICplxTrans(kit.dbu / NM))
    heights = {box.height() for _, box in parts.values()}
    if len(heights) != 1:
        raise ArdefError("mixed: the cells differ in height (" + ", ".join(
            f"{n} {b.height() / 1000} um" for n, (_, b) in parts.items()) + "): one row height only")
    return out, parts, copy_in(out, kit, ktap), tbox


def build_mixed(args):
    """Top cell TOP: rows of two cells of the library between taps (mixed_rows), on stacked rows."""
    out, parts, tap, tbox = load_mixed(args)
    args.boxes = {name: box for name, (_, box) in parts.items()}
    top = out.create_cell(args.name or "ardef_sc__mixed")
    nodes = [(name, o) for name in args.cell for o in LEF_ORIENT]
    m = rows_of(next(iter(parts.values()))[1], tbox, args.cell[0])
    for r, row in enumerate(mixed_rows(nodes)):
        x = tbox.width()
        tap_columns_at(top, tap, tbox, 0, r * m, m)
        for name, o in row:
            cell, box = parts[name]
            place(top, cell, box, x, r * m * tbox.height(), *LEF_ORIENT[o])
            x += box.width()
        tap_columns_at(top, tap, tbox, x, r * m, m)
    return out, top, tbox.height()


def tap_columns_at(top, tap, tbox, x, first, rows):
    """Tap cells at x for rail rows first .. first + rows - 1, every odd row flipped in Y."""
    for k in range(first, first + rows):
        place(top, tap, tbox, x, k * tbox.height(), False, k % 2 == 1)


def abutments(top, boxes):
    """Pairs ((cell, orientation), (cell, orientation)) of instances of the cells in `boxes`
    ({name: outline Box}) that touch edge to edge: (side: left, right) and (stacked: below, above)."""
    placed = []
    for inst in top.each_inst():
        name = inst.cell.name
        if name in boxes:
            placed.append(((name, _TRANS_LEF[inst.trans.rot]), inst.trans * boxes[name]))
    side, stacked = set(), set()
    for a, ba in placed:
        for b, bb in placed:
            if ba.right == bb.left and ba.bottom == bb.bottom and ba.top == bb.top:
                side.add((a, b))
            if ba.top == bb.bottom and min(ba.right, bb.right) > max(ba.left, bb.left):
                stacked.add((a, b))
    return side, stacked


def overlaps(top, boxes):
    """Messages naming instances of the cells in `boxes` whose outlines overlap."""
    placed = [(i.cell.name, i.trans, i.trans * boxes[i.cell.name]) for i in top.each_inst() if i.cell.name in boxes]
    return [f"{a} at {ta} overlaps {b} at {tb}" for k, (a, ta, ba) in enumerate(placed)
            for b, tb, bb in placed[k + 1:] if ba.overlaps(bb)]


def missing_pairs(top, boxes):
    """Messages naming each (cell, orientation) pair of `boxes`' cells not found side by side or stacked,
    and any overlap of two instances."""
    nodes = [(n, o) for n in boxes for o in LEF_ORIENT]
    side, stacked = abutments(top, boxes)
    msgs = overlaps(top, boxes)
    for kind, got in (("side by side", side), ("stacked", stacked)):
        msgs += [f"{a[0]} {a[1]} {'left of' if kind == 'side by side' else 'below'} {b[0]} {b[1]}: not {kind}"
                 for a in nodes for b in nodes if (a, b) not in got]
    return msgs


def mixed_report(top, boxes):
    """Text of the mixed array's report: cells, instances, rows, pairs covered side by side and stacked."""
    side, stacked = abutments(top, boxes)
    n = len(boxes) * len(LEF_ORIENT)
    insts = sum(1 for i in top.each_inst() if i.cell.name in boxes)
    return ("# generated by checks/wrap.py mixed, do not edit\n"
            f"mixed {top.name} cells {' '.join(boxes)}\n"
            f"instances {insts} rows {insts // 2} nodes {n}\n"
            f"side_by_side {len(side)}/{n * n}\nstacked {len(stacked)}/{n * n}\n")


def main():
    """Command line: build, check the rails, write the GDS, print the top cell name."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["taps", "array", "stack", "alone", "mixed"])
    ap.add_argument("--gds", required=True, action="append")
    ap.add_argument("--cell", required=True, action="append")
    ap.add_argument("--out", required=True)
    ap.add_argument("--lef", action="append", default=[], help="take the cell outline from this LEF's SIZE/ORIGIN")
    ap.add_argument("--report", help="mixed: write the pair counts here")
    ap.add_argument("--cols", type=int, default=2)
    ap.add_argument("--rows", type=int, default=2)
    ap.add_argument("--name", help="top cell name for 'stack' and 'mixed'")
    args = ap.parse_args()
    if args.mode == "stack" and not args.name:
        raise ArdefError("stack needs --name")
    if args.mode != "mixed":
        if len(args.cell) > 1 or len(args.gds) > 1 or len(args.lef) > 1:
            raise ArdefError(f"{args.mode} takes one --cell, --gds and --lef (only mixed takes several)")
        args.cell, args.gds, args.lef = args.cell[0], args.gds[0], (args.lef or [None])[0]
    build = {"taps": build_taps, "array": build_array, "stack": build_stack, "alone": build_alone,
             "mixed": build_mixed}
    out, top, row_h = build[args.mode](args)
    errs = rail_errors(out, top, row_h) if row_h else []
    if errs:
        raise ArdefError("rail pattern broken:\n  " + "\n  ".join(errs))
    if args.mode == "mixed":
        gone = missing_pairs(top, args.boxes)
        if gone:
            raise ArdefError(f"mixed array misses {len(gone)} pairs:\n  " + "\n  ".join(gone[:20]))
        if args.report:
            so.atomic_write(args.report, mixed_report(top, args.boxes))
    so.write_layout(out, args.out)
    print(top.name)


if __name__ == "__main__":
    so.main_guard(main)
