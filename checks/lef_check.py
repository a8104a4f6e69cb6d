"""LEF checks of one cell (gate 5).

  lef_check.py --cell NAME --lef BUILT.lef --committed CELL.lef --gds CELL.gds [--check all|diff|pins|site]

  diff: the regenerated LEF equals the committed one after dropping date lines only (comment lines
        holding a date or a time of day); any other difference fails and is shown.
  pins: every PIN shape (RECT/POLYGON under PORT, per layer) lies on a shape of that layer in the GDS
        that carries a label with the pin's name (layers and label datatypes: checks/layers.tsv).
  site: the macro names the site (default ardef_sc_dbl) and its SIZE has the site's height and a
        width that is a multiple of the site width (site sizes from tech/ardef_sc__sites.lef).
Exit 0 when all asked checks pass, 1 when one fails, 2 on bad input (missing or broken LEF/GDS).
"""
import argparse
import difflib
import os
import re

import signoff as so
from signoff import ArdefError, kdb

SITES_LEF = os.path.join(so.ROOT, "tech", "ardef_sc__sites.lef")
DATE_RE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b|\b\d{1,2}:\d{2}:\d{2}\b|"
                     r"\b(Jan|Feb|Mar|Apr|May|Jun|Jul|Aug|Sep|Oct|Nov|Dec)[a-z]* +\d{1,2}\b")


def date_line(line):
    """True for a comment line that carries a date or a time of day."""
    return line.lstrip().startswith("#") and DATE_RE.search(line) is not None


def lef_diff(built, committed):
    """Unified diff lines between two LEF files after dropping date lines (empty when equal)."""
    texts = []
    for p in (built, committed):
        so.read_lef(p)  # a missing or broken LEF stops here with its name
        with open(p) as f:
            texts.append([ln for ln in f.read().splitlines() if not date_line(ln)])
    return list(difflib.unified_diff(texts[1], texts[0], committed, built, lineterm=""))


def gds_in_nm(ly):
    """Transformation from the layout's database units to nm (the LEF reader's unit)."""
    return kdb.ICplxTrans(ly.dbu / 0.001)


def labelled_shapes(ly, cell, layer, pin, cache):
    """Region (nm) of the merged `layer` shapes of `cell` that carry a text `pin`; None if no such text."""
    lt = so.layers()[layer]
    key = (layer, "shapes")
    if key not in cache:
        cache[key] = so.region(ly, cell, lt["shapes"]).transformed(gds_in_nm(ly))
    t = gds_in_nm(ly)
    marks = kdb.Texts()
    for name, x, y in so.texts(ly, cell, lt["labels"]):
        if name == pin:
            p = t * kdb.Point(x, y)
            marks.insert(kdb.Text(name, kdb.Trans(p.x, p.y)))
    if marks.is_empty():
        return None
    return cache[key].interacting(marks)


def pin_errors(macro, ly, cell):
    """Messages for PIN shapes not lying on a GDS shape of their layer labelled with the pin's name."""
    errs, cache, known = [], {}, so.layers()
    move = kdb.Trans(-macro["foreign_pt"][0], -macro["foreign_pt"][1])
    for pin in macro["pins"].values():
        shapes = [s for port in pin["ports"] for s in port]
        if not shapes:
            errs.append(f"PIN {pin['name']}: no PORT shape")
        for layer, poly in shapes:
            if layer not in known or not known[layer]["labels"]:
                errs.append(f"PIN {pin['name']}: LEF layer {layer} has no GDS label layer in checks/layers.tsv")
                continue
            on = labelled_shapes(ly, cell, layer, pin["name"], cache)
            where = f"PIN {pin['name']} {layer} {poly.transformed(move).to_dtype(0.001)}"
            if on is None:
                errs.append(f"{where}: no '{pin['name']}' label on {layer} in the GDS")
                continue
            off = kdb.Region(poly.transformed(move)) - on
            if not off.is_empty():
                errs.append(f"{where}: {off.area() / 1e6:.4f} um2 not on a {layer} shape labelled {pin['name']}")
    return errs


def site_errors(macro, sites_lef, site):
    """Messages when the macro does not name `site` or its SIZE does not fit the site's grid."""
    sites = so.read_lef(sites_lef).sites
    if site not in sites or sites[site]["size"] is None:
        raise ArdefError(f"site LEF {sites_lef} defines no SITE {site} with a SIZE")
    sw, sh = sites[site]["size"]
    errs = []
    if macro["site"] != site:
        errs.append(f"SITE is {macro['site']}, not {site}")
    if macro["size"] is None:
        return errs + ["no SIZE"]
    w, h = macro["size"]
    if h != sh:
        errs.append(f"SIZE height {h / 1000:.3f} um is not the site height {sh / 1000:.3f} um")
    if w <= 0 or w % sw:
        errs.append(f"SIZE width {w / 1000:.3f} um is not a multiple of the site width {sw / 1000:.3f} um")
    return errs


def run(args):
    """Run the asked checks; return [(check name, list of messages)]."""
    asked = ["diff", "pins", "site"] if args.check == "all" else [args.check]
    macro = so.lef_macro(so.read_lef(args.lef), args.cell)
    out = []
    if "diff" in asked:
        if not args.committed:
            raise ArdefError("check diff needs --committed")
        out.append(("diff", lef_diff(args.lef, args.committed)))
    if "pins" in asked:
        if not args.gds:
            raise ArdefError("check pins needs --gds")
        ly = so.load_layout(args.gds)
        out.append(("pins", pin_errors(macro, ly, so.get_cell(ly, args.cell, args.gds))))
    if "site" in asked:
        out.append(("site", site_errors(macro, args.sites, args.site)))
    return out


def main():
    """Command line: print each check's verdict and messages; exit 1 if any check fails."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--lef", required=True, help="LEF to check (the one the build regenerated)")
    ap.add_argument("--committed", help="committed LEF (cells/<cell>/<cell>.lef)")
    ap.add_argument("--gds", help="the cell's GDS")
    ap.add_argument("--check", default="all", choices=["all", "diff", "pins", "site"])
    ap.add_argument("--sites", default=SITES_LEF)
    ap.add_argument("--site", default="ardef_sc_dbl")
    args = ap.parse_args()
    failed = 0
    for name, msgs in run(args):
        print(f"lef_check {args.cell} {name} {'FAIL' if msgs else 'PASS'}")
        for m in msgs:
            print(f"  {m}")
        failed += bool(msgs)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(so.main_guard(main))
