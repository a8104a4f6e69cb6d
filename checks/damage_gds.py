"""Damaged copy of a cell's GDS (KLayout Python): one spacing cut to 0.01 um under its rule.

  damage_gds.py --gds IN.gds --cell NAME --out OUT.gds [--layer met1|li1|poly]

Without --layer the first layer of checks/spacing_rules.tsv (met1, li1, poly) that has a gap to cut is used.
A shape of the layer is extended towards a facing neighbour so that their gap becomes
(spacing - 0.01) um (checks/spacing_rules.tsv). The copy keeps every cell name. Before writing it
checks, on the cell alone, that the layer was clean at that spacing and width, that the copy now
breaks the spacing, is nowhere closer than the cut, keeps its width and does not join two shapes.
Prints the layer, the rule names and the extension rectangle.
"""
import argparse

import signoff as so
from signoff import ArdefError, kdb

CUT_UM = 0.01      # how far under the spacing rule the damaged gap is
REACH_UM = 1.0     # facing neighbours up to (spacing + reach) apart are candidates


def facing(ep):
    """(e1, e2, gap, lo, hi, axis) for two antiparallel axis-parallel edges, else None."""
    e1, e2 = ep.first, ep.second
    if e1.dy() == 0 and e2.dy() == 0:
        lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
        hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
        return e1, e2, e2.y1 - e1.y1, lo, hi, "y"
    if e1.dx() == 0 and e2.dx() == 0:
        lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
        hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
        return e1, e2, e2.x1 - e1.x1, lo, hi, "x"
    return None


def extension(f, target):
    """Box grown out of edge e1 towards e2 over their common span, leaving a gap of `target` dbu."""
    e1, _, gap, lo, hi, axis = f
    grow = abs(gap) - target
    s = 1 if gap > 0 else -1
    if axis == "y":
        y = e1.y1
        return kdb.Box(lo, min(y, y + s * grow), hi, max(y, y + s * grow))
    x = e1.x1
    return kdb.Box(min(x, x + s * grow), lo, max(x, x + s * grow), hi)


def candidates(reg, space, width, reach):
    """Extension boxes for facing edge pairs whose gap is in [space, space + reach), smallest gap first."""
    out = []
    for ep in reg.space_check(space + reach, False, kdb.Metrics.Projection).each():
        f = facing(ep)
        if f is None or abs(f[2]) < space or f[4] - f[3] < width:
            continue
        out.append((abs(f[2]), -(f[4] - f[3]), f[3], f[0].x1, f[0].y1, f))
    return [c[-1] for c in sorted(out, key=lambda c: c[:5])]


def damage_ok(reg, new, space, target, width, avoid):
    """True when `new` breaks the spacing, nowhere goes under `target`, keeps width and shape count."""
    return (not new.space_check(space).is_empty()
            and new.space_check(target).is_empty()
            and new.width_check(width).is_empty()
            and new.count() == reg.count()
            and not new.interacting(avoid).count() > reg.interacting(avoid).count())


def find_cut(ly, cell, path, layer):
    """(layer index, extension Box, rule) for a cut that passes damage_ok, or ArdefError."""
    rule = so.spacing_rules().get(layer)
    if rule is None:
        raise ArdefError(f"no spacing rule for layer '{layer}' in checks/spacing_rules.tsv")
    lt = so.layers()
    pairs = lt[layer]["shapes"]
    reg = so.region(ly, cell, pairs)
    avoid = so.region(ly, cell, [p for a in rule["avoid"] for p in lt[a]["shapes"]])
    space, width = round(rule["space"] / ly.dbu), round(rule["width"] / ly.dbu)
    target = space - round(CUT_UM / ly.dbu)
    if not reg.space_check(space).is_empty() or not reg.width_check(width).is_empty():
        raise ArdefError(f"cell '{cell.name}' in {path} already breaks {layer} spacing/width: no clean cut")
    for f in candidates(reg, space, width, round(REACH_UM / ly.dbu)):
        box = extension(f, target)
        new = (reg + kdb.Region(box)).merged()
        if avoid.interacting(kdb.Region(box)).is_empty() and damage_ok(reg, new, space, target, width, avoid):
            return ly.layer(*pairs[0]), box, rule
    raise ArdefError(f"cell '{cell.name}' in {path}: no {layer} gap within {REACH_UM} um of the rule to cut")


def damage(gds, cell_name, out, layer=None):
    """Write the damaged copy of `cell_name` to `out`; cut `layer`, or the first layer of the table
    that has a gap to cut. Returns (layer, extension box in um, rule)."""
    ly = so.load_layout(gds)
    cell = so.get_cell(ly, cell_name, gds)
    tried = []
    for name in [layer] if layer else list(so.spacing_rules()):
        try:
            li, box, rule = find_cut(ly, cell, gds, name)
        except ArdefError as e:
            tried.append(str(e))
            continue
        cell.shapes(li).insert(box)
        so.write_layout(ly, out, tops=[cell])
        return name, box.to_dtype(ly.dbu), rule
    raise ArdefError("; ".join(tried))


def main():
    """Command line: write the damaged copy and say what was cut."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--layer", choices=sorted(so.spacing_rules()),
                    help="layer to cut (default: the first of met1, li1, poly with a gap to cut)")
    args = ap.parse_args()
    layer, box, rule = damage(args.gds, args.cell, args.out, args.layer)
    print(f"damaged {args.cell}: {layer} gap {rule['space'] - CUT_UM:.3f} um < {rule['space']:.3f} um "
          f"(magic {rule['magic']}, klayout {rule['klayout']}), added {box}")


if __name__ == "__main__":
    so.main_guard(main)
