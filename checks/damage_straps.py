"""Damaged copy of a cell's GDS (KLayout Python): met2 straps across its interior supply rail(s).

  damage_straps.py --gds IN.gds --cell NAME --out OUT.gds [--pitch UM] [--within X0 X1]

The defect of the first ardef_sc__tgdetbb_1 layout (issue 5): met2 of internal nets crossing the
middle VPWR rail. Each strap is a 0.26 um met2 vertical from a via1 on an internal met1 shape
near the rail to STRAP_BEYOND_UM past the rail's centre line, so it covers the grid's met2 pad
(0.37 um tall, centred on the rail); or a 0.14 um met2 extension of an internal met2 shape near the
rail, the same distance past it (as the first layout's straps were: met2 of a net that crossed the
rail). In the cell alone a strap only joins metal of its own net
(cell LVS still matches); under a grid via stack it shorts that net to the supply, which block
LVS must catch. Interior rails: full-width met1 shapes not on the cell's top or bottom edge.
Straps keep m2.2 (0.14 um) from the cell's met2 and from each other, one every --pitch um at
most; a via1 needs its met1 enclosure inside the anchor shape and keeps 0.17 um from other via1.
--within X0 X1 (um, cell coordinates) keeps only straps that reach into that x range (where the
block's stack lands). met2 of the cell itself that already crosses the pad band there counts as
a strap (the first layout is such a copy as it is). Fails when there is none and no room for one.
Prints each strap. The copy keeps every cell name.
"""
import argparse
import os

import signoff as so
import ardef_common as ac  # noqa: E402 (on the path set by signoff)
from signoff import ArdefError, kdb

VIA1 = (68, 44)          # via1 cut layer (met1-met2)
CUT_UM = 0.15            # via1 cut (via.1a)
M1_ENC_UM = (0.085, 0.055)   # met1 enclosure of via1, x and y (via.4a / via.5a)
M2_ENC_UM = (0.055, 0.085)   # met2 enclosure of via1, x and y (m2.4 / m2.5)
M2_SPACE_UM = 0.14       # m2.2
VIA1_SPACE_UM = 0.17     # via.2
REACH_UM = 0.8           # anchor shapes whose edge is at most this far from the rail
STRAP_BEYOND_UM = 0.3    # how far past the rail's centre line a strap reaches
STEP_UM = 0.005          # x search step
PAD_HALF_UM = 0.185      # half height of the sky130hd grid's met2 pad on a rail (1.54 x 0.37 um)


def um(ly, v):
    """um -> dbu."""
    return round(v / ly.dbu)


def interior_rails(m1, bnd):
    """Full-width met1 boxes of the cell that touch neither its top nor its bottom edge."""
    out = []
    for p in m1.each():
        b = p.bbox()
        if b.left <= bnd.left and b.right >= bnd.right and b.bottom > bnd.bottom and b.top < bnd.top:
            out.append(b)
    return out


def strap_at(ly, x, rail, anchor, above):
    """(cut, met2 strap) for a via1 at x in `anchor` on one side of `rail`, or None if it does not fit."""
    half = um(ly, CUT_UM) // 2
    ex, ey = um(ly, M1_ENC_UM[0]), um(ly, M1_ENC_UM[1])
    ab = anchor.bbox()
    # the cut as near the rail as the anchor's enclosure allows
    yc = ab.bottom + ey + half if above else ab.top - ey - half
    cut = kdb.Box(x - half, yc - half, x + half, yc + half)
    if not (kdb.Region(cut.enlarged(ex, ey)) - kdb.Region(anchor)).is_empty():
        return None
    mx, my = um(ly, M2_ENC_UM[0]), um(ly, M2_ENC_UM[1])
    rc = rail.center().y
    beyond = um(ly, STRAP_BEYOND_UM)
    y0, y1 = (rc - beyond, cut.top + my) if above else (cut.bottom - my, rc + beyond)
    return cut, kdb.Box(x - half - mx, y0, x + half + mx, y1)


def anchors(m1, rail, reach):
    """Internal met1 polygons within `reach` dbu of the rail, each with its side (above the rail?)."""
    out = []
    for p in m1.each():
        b = p.bbox()
        if b.left <= rail.left and b.right >= rail.right:
            continue  # a rail
        if b.bottom >= rail.top and b.bottom - rail.top <= reach:
            out.append((p, True))
        elif b.top <= rail.bottom and rail.bottom - b.top <= reach:
            out.append((p, False))
    return out


def m2_straps(ly, m2, rail, reach, window, bnd):
    """Candidate straps extending internal met2 shapes within reach of the rail: [(x, None, met2 box)]."""
    w2, space = um(ly, 0.14) // 2, um(ly, M2_SPACE_UM)
    rc, beyond = rail.center().y, um(ly, STRAP_BEYOND_UM)
    out = []
    for p in m2.each():
        b = p.bbox()
        above = b.bottom >= rail.top and b.bottom - rail.top <= reach
        if not above and not (b.top <= rail.bottom and rail.bottom - b.top <= reach):
            continue
        others = m2 - kdb.Region(p)
        for x in range(b.left + w2, b.right - w2 + 1, um(ly, STEP_UM)):
            # the anchor's edge facing the rail under this strap
            part = kdb.Region(p) & kdb.Region(kdb.Box(x - w2, b.bottom, x + w2, b.top))
            if part.is_empty() or part.bbox().width() < 2 * w2:
                continue
            pb = part.bbox()
            y0, y1 = (rc - beyond, pb.bottom + w2) if above else (pb.top - w2, rc + beyond)
            box = kdb.Box(x - w2, y0, x + w2, y1)
            if (box.left < bnd.left or box.right > bnd.right or not in_window(box, window)
                    or not others.interacting(kdb.Region(box.enlarged(space, space))).is_empty()):
                continue
            out.append((x, None, box))
    return out


def in_window(box, window):
    """True when a box reaches into the x range window (dbu pair, or None for anywhere)."""
    return window is None or (box.right > window[0] and box.left < window[1])


def existing(ly, m2, rails, window):
    """met2 boxes of the cell that already cross a rail's pad band inside the window."""
    half = um(ly, PAD_HALF_UM)
    out = []
    for rail in rails:
        band = kdb.Region(kdb.Box(rail.left, rail.center().y - half, rail.right, rail.center().y + half))
        out += [p.bbox() for p in m2.interacting(band).each() if in_window(p.bbox(), window)]
    return out


def plan(ly, cell, path, pitch_um, window=None):
    """(met2 already across a rail, new straps [(cut, met2 box, anchor bbox)]) in dbu, left to right."""
    lt = so.layers()
    bnd = so.boundary(ly, cell, path)
    m1 = so.region(ly, cell, lt["met1"]["shapes"])
    m2 = so.region(ly, cell, lt["met2"]["shapes"])
    v1 = so.region(ly, cell, [VIA1])
    rails = interior_rails(m1, bnd)
    if not rails:
        raise ArdefError(f"cell '{cell.name}' in {path}: no interior full-width met1 rail")
    space, vspace, pitch = um(ly, M2_SPACE_UM), um(ly, VIA1_SPACE_UM), um(ly, pitch_um)
    cands = []
    for rail in rails:
        for anchor, above in anchors(m1, rail, um(ly, REACH_UM)):
            for x in range(bnd.left, bnd.right + 1, um(ly, STEP_UM)):
                s = strap_at(ly, x, rail, anchor, above)
                if s is None:
                    continue
                cut, m2box = s
                if (m2box.left < bnd.left or m2box.right > bnd.right or not in_window(m2box, window)
                        or not m2.interacting(kdb.Region(m2box.enlarged(space, space))).is_empty()
                        or not v1.interacting(kdb.Region(cut.enlarged(vspace, vspace))).is_empty()):
                    continue
                cands.append((x, cut, m2box, anchor.bbox()))
        cands += [(x, None, box, box) for x, _, box in m2_straps(ly, m2, rail, um(ly, REACH_UM), window, bnd)]
    out = []
    for x, cut, m2box, ab in sorted(cands, key=lambda c: (c[0], c[2].bottom)):
        if out and (x - out[-1][1].center().x < pitch or m2box.left - out[-1][1].right < space):
            continue
        out.append((cut, m2box, ab))
    old = existing(ly, m2, rails, window)
    if not out and not old:
        raise ArdefError(f"cell '{cell.name}' in {path}: no internal met1 within {REACH_UM} um of an "
                         f"interior rail has room for a via1 and a strap clear of the cell's met2"
                         + ("" if window is None else " in the x range given"))
    return old, out


def drop_internal_labels(ly, cell, pins):
    """Remove the texts of nets that are not pins (a cell's internal net labels): once KLayout has
    written the file, Magic's GDS reader takes every label for a port, and the copy's own LVS would
    see an extra pin that the cell (written by Magic) does not have."""
    for li in ly.layer_indexes():
        shapes = cell.shapes(li)
        for s in [s for s in shapes.each() if s.is_text() and s.text_string not in pins]:
            shapes.erase(s)


def damage(gds, cell_name, out, pitch_um=0.6, within=None):
    """Write the copy with straps to `out`; returns (met2 already across, new straps) in um."""
    ly = so.load_layout(gds)
    cell = so.get_cell(ly, cell_name, gds)
    window = None if within is None else (um(ly, within[0]), um(ly, within[1]))
    old, straps = plan(ly, cell, gds, pitch_um, window)
    lm2, lv1 = ly.layer(*so.layers()["met2"]["shapes"][0]), ly.layer(*VIA1)
    for cut, m2box, _ in straps:
        if cut is not None:
            cell.shapes(lv1).insert(cut)
        cell.shapes(lm2).insert(m2box)
    drop_internal_labels(ly, cell, set(ac.subckt_pins(os.path.join(so.ROOT, "cells", cell_name, f"{cell_name}.spice"), cell_name)))
    so.write_layout(ly, out, tops=[cell])
    return [b.to_dtype(ly.dbu) for b in old], [tuple(None if b is None else b.to_dtype(ly.dbu) for b in s)
                                               for s in straps]


def main():
    """Command line: write the damaged copy and list its straps."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--pitch", type=float, default=0.6, help="least distance between straps (um)")
    ap.add_argument("--within", type=float, nargs=2, metavar=("X0", "X1"),
                    help="only straps reaching into this x range (um, cell coordinates)")
    args = ap.parse_args()
    old, straps = damage(args.gds, args.cell, args.out, args.pitch, args.within)
    for b in old:
        print(f"strap met2 {b} (the cell's own)")
    for cut, m2box, ab in straps:
        print(f"strap met2 {m2box} " + (f"via1 {cut} on met1 {ab}" if cut is not None else "extending met2"))
    print(f"damaged {args.cell}: {len(old)} met2 of its own and {len(straps)} added across its interior "
          f"rail(s) -> {args.out}")


if __name__ == "__main__":
    so.main_guard(main)
