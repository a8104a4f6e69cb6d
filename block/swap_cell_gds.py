"""The merged block GDS with one cell's layout replaced by another GDS's (KLayout Python).

  swap_cell_gds.py --gds MERGED.gds --cell NAME --cell-gds CELL.gds --out OUT.gds

What the flow's merge step would give with CELL.gds in ADDITIONAL_GDS, without re-running place
and route: the cell NAME of the merged GDS is cleared and refilled from NAME in CELL.gds (its
whole tree). Both must hold NAME with the same outline (areaid.sc / prBoundary, or the bounding
box when neither has one): a cell of another size would not fit the placement. Exit 2 with a
message naming the file on a missing file or cell, or a changed outline.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
import signoff as so  # noqa: E402
from signoff import ArdefError  # noqa: E402


def outline(ly, cell, path):
    """The cell's outline in um: its boundary shape, else its bounding box."""
    try:
        return so.boundary(ly, cell, path).to_dtype(ly.dbu)
    except ArdefError:
        return cell.dbbox()


def swap(gds, name, cell_gds, out):
    """Write `gds` with cell `name` refilled from `cell_gds` to `out`; returns the outline."""
    ly = so.load_layout(gds)
    dst = so.get_cell(ly, name, gds)
    src_ly = so.load_layout(cell_gds)
    src = so.get_cell(src_ly, name, cell_gds)
    a, b = outline(ly, dst, gds), outline(src_ly, src, cell_gds)
    if a != b:
        raise ArdefError(f"cell '{name}' in {cell_gds} has outline {b}, in {gds} {a}: not the same cell size")
    if ly.dbu != src_ly.dbu:
        raise ArdefError(f"{cell_gds} has dbu {src_ly.dbu}, {gds} {ly.dbu}")
    dst.clear()
    dst.copy_tree(src)
    so.write_layout(ly, out)
    return a


def main():
    """Command line: write the swapped copy."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cell-gds", required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    box = swap(args.gds, args.cell, args.cell_gds, args.out)
    print(f"swap_cell_gds: {args.cell} ({box}) from {args.cell_gds} -> {args.out}")


if __name__ == "__main__":
    so.main_guard(main)
