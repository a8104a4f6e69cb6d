"""PDN zones gate: no cell shape on met2 or met3 where the platform's power grid lands its via
stacks on the cell's rails.

  pdn_zones.py derive --out ZONES.tsv [--platform sky130hd] [--pdn PDN.tcl]
  pdn_zones.py check  --cell NAME [--gds CELL.gds] [--lef CELL.lef] [--zones ZONES.tsv]
  pdn_zones.py damage --cell NAME --gds IN.gds --out OUT.gds [--lef CELL.lef] [--zones ZONES.tsv]

derive: OpenROAD (checks/pdn_zones.tcl) reads the platform's tech LEF (TECH_LEF of its config.mk),
floorplans rows of its site (PLACE_SITE) and runs its pdn.tcl (PDN_TCL). Every met2 and met3 box of
the grid (via boxes and pdngen's fill patches) covers a followpin rail; its reach above and below the
rail centre is read from the database. A layer's zone half-height is its larger reach (a cell may sit
flipped) plus the layer's spacing rule (tech/<PDK>/rules.tcl: m2_s met2.2, m3_s met3.2). Written to
ZONES.tsv (um) with the row height and the rail layer.
check: the cell's rails lie at every multiple of the row height over its height (GDS boundary; the
LEF SIZE must agree), named by the LEF's power pins on the rail layer. Every shape and label of the
GDS layer number of met2 (69/x) and met3 (70/x), at any hierarchy level, must stay out of the open
band rail +- half-height over the whole width: a shape at exactly the spacing from the pad passes,
one grid step closer fails. Without --zones the zones are derived first; without --gds/--lef the
built views of the cell are used.
damage: a copy of the GDS with a met2 strap (width m2_w) across the middle rail, for the failing case.
Exit 0 pass, 1 fail (each offending shape named with cell, layer, rail), 2 bad input.
"""
import argparse
import os
import shutil
import subprocess
import tempfile
from decimal import Decimal

import signoff as so
from signoff import ArdefError, kdb

ZONE_RULES = {"met2": "m2_s", "met3": "m3_s"}   # zone layers and their spacing rule keys
STRAP_RULE = "m2_w"                              # width of the damaged copy's met2 strap
CORE_UM = (60.0, 59.84)                          # test floorplan: two stripes of each grid layer
BIG = 10 ** 9                                    # nm: the zone band runs over any width


def run_grid(run, platform, pdn):
    """Run checks/pdn_zones.tcl in `run`; its 'ardef_pdn' lines split into words."""
    env = dict(os.environ, ARDEF_TECH_LEF=so.platform_file("TECH_LEF", platform),
               ARDEF_PDN_TCL=pdn or so.platform_file("PDN_TCL", platform),
               ARDEF_SITE=so.platform_value("PLACE_SITE", platform), ARDEF_CORE="%g %g" % CORE_UM)
    if not os.path.isfile(env["ARDEF_PDN_TCL"]):
        raise ArdefError(f"missing pdn script {env['ARDEF_PDN_TCL']}")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(so.HERE, "pdn_zones.tcl")],
                       cwd=run, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(os.path.join(run, "openroad.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or "ARDEF-PDN-OK" not in p.stdout:
        errs = [ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln] or ["no output"]
        raise ArdefError(f"platform '{platform}' grid: OpenROAD failed ({errs[-1]}), see {run}/openroad.log")
    return [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("ardef_pdn ")]


def grid_shapes(lines):
    """(dbu, row site, row height, rails, boxes) from the grid print-out; boxes = [(layer, Box)]."""
    dbu, site, row_h, rails, boxes = None, None, None, [], []
    for w in lines:
        if w[0] == "dbu":
            dbu = int(w[1])
        elif w[0] == "row":
            site, row_h = w[1], int(w[2])
        elif w[0] == "wire" and w[3] == "FOLLOWPIN":
            rails.append((w[2], kdb.Box(*map(int, w[4:8]))))
        elif w[0] in ("wire", "via"):
            boxes.append((w[3] if w[0] == "via" else w[2], kdb.Box(*map(int, w[-4:]))))
    if dbu is None or row_h is None or not rails:
        raise ArdefError("platform grid: no database units, rows or followpin rails in OpenROAD's output")
    return dbu, site, row_h, rails, boxes


def to_nm(v, dbu):
    """A database length as integer nm (the OpenROAD database unit is 1/dbu um)."""
    nm = Decimal(v) * 1000 / dbu
    if nm != nm.to_integral_value():
        raise ArdefError(f"platform grid: {v} dbu at {dbu} dbu/um is off the 1 nm grid")
    return int(nm)


def pad_reach(rails, boxes, layer):
    """(below, above, width, rails hit) of the grid's `layer` boxes around the rail centre they cover."""
    below = above = width = 0
    hit = set()
    for name, box in boxes:
        if name != layer:
            continue
        on = [i for i, (_, r) in enumerate(rails) if box.bottom <= r.center().y <= box.top
              and box.left < r.right and r.left < box.right]
        if not on:
            raise ArdefError(f"platform grid: a {layer} box {box} covers no followpin rail")
        yc = rails[on[0]][1].center().y
        below, above = max(below, yc - box.bottom), max(above, box.top - yc)
        width = max(width, box.width())
        hit.update(on)
    if not hit:
        raise ArdefError(f"platform grid: no {layer} via pad on any followpin rail "
                         f"(does its pdn.tcl connect the rails to a stripe above {layer}?)")
    return below, above, width, hit


def derive(run, platform=None, pdn=None):
    """The zones of the platform's grid: dict(platform, site, row_h, rail_layer, rails, stacked, layers) in nm."""
    platform = platform or so.PLATFORM
    dbu, site, row_h, rails, boxes = grid_shapes(run_grid(run, platform, pdn))
    layers, stacked = {}, set()
    for layer, key in ZONE_RULES.items():
        space, rule = so.tech_rule_nm(key)
        below, above, width, hit = pad_reach(rails, boxes, layer)
        stacked |= hit
        below, above, width = (to_nm(v, dbu) for v in (below, above, width))
        layers[layer] = dict(below=below, above=above, width=width, rule=rule, space=space,
                             half=max(below, above) + space)
    rail_layers = sorted({r[0] for r in rails})
    if len(rail_layers) != 1:
        raise ArdefError(f"platform grid: followpins on several layers {rail_layers}")
    return dict(platform=platform, site=site, row_h=to_nm(row_h, dbu), rail_layer=rail_layers[0],
                rails=len(rails), stacked=len(stacked), layers=layers)


def um(nm):
    """nm as an um string with 3 decimals."""
    return f"{nm / 1000:.3f}"


def box_text(b):
    """A box (nm) as printed in messages: (x0, y0)-(x1, y1) in um."""
    return f"({um(b.left)}, {um(b.bottom)})-({um(b.right)}, {um(b.top)})"


def write_zones(path, z):
    """Write the zones file (um), marked generated, atomically."""
    rows = [f"# generated by checks/pdn_zones.py derive, do not edit: platform {z['platform']} "
            f"(config.mk TECH_LEF, PLACE_SITE, PDN_TCL), rules tech/<PDK>/rules.tcl",
            f"# followpin rails with a via stack on the test floorplan: {z['stacked']} of {z['rails']}",
            f"row_h\t{um(z['row_h'])}\t{z['site']}",
            f"rail_layer\t{z['rail_layer']}",
            "# layer\tpad below rail\tpad above rail\tpad width\trule\tspacing\tzone half-height (um)"]
    for name, v in z["layers"].items():
        rows.append("\t".join([name, um(v["below"]), um(v["above"]), um(v["width"]), v["rule"],
                               um(v["space"]), um(v["half"])]))
    so.atomic_write(path, "\n".join(rows) + "\n")


def read_zones(path):
    """Read a zones file written by write_zones, or ArdefError naming it."""
    if not os.path.isfile(path):
        raise ArdefError(f"missing zones file {path} (run pdn_zones.py derive)")
    z = dict(layers={})
    nm = lambda s: so.um2dbu(s, path)  # noqa: E731
    try:
        with open(path) as f:
            for line in f:
                w = line.rstrip("\n").split("\t")
                if line.startswith("#") or not line.strip():
                    continue
                if w[0] == "row_h":
                    z["row_h"], z["site"] = nm(w[1]), w[2]
                elif w[0] == "rail_layer":
                    z["rail_layer"] = w[1]
                else:
                    z["layers"][w[0]] = dict(below=nm(w[1]), above=nm(w[2]), width=nm(w[3]), rule=w[4],
                                             space=nm(w[5]), half=nm(w[6]))
    except (IndexError, ArdefError) as e:
        raise ArdefError(f"broken zones file {path}: {e}")
    if "row_h" not in z or "rail_layer" not in z or set(z["layers"]) != set(ZONE_RULES):
        raise ArdefError(f"broken zones file {path}: needs row_h, rail_layer and layers {', '.join(ZONE_RULES)}")
    return z


def zones_for(args):
    """The zones: read from --zones, or derived now (platform from --platform) in a temporary run folder."""
    if args.zones:
        return read_zones(args.zones)
    run = tempfile.mkdtemp(dir=so.run_folder("pdn_zones", clean=False), prefix="derive_")
    z = derive(run, args.platform, args.pdn)  # on an error the run folder stays for its openroad.log
    shutil.rmtree(run)
    return z


def cell_rails(ly, cell, gds, lef, z):
    """[(name, y in nm)] of the cell's rails: multiples of the row height over the boundary height."""
    scale = ly.dbu / 0.001
    b = so.boundary(ly, cell, gds).transformed(kdb.ICplxTrans(scale))
    h, row_h = b.height(), z["row_h"]
    if h <= 0 or h % row_h:
        raise ArdefError(f"cell {cell.name}: height {um(h)} um is not a multiple of the platform row {um(row_h)} um")
    names = {}
    if lef:
        macro = so.lef_macro(so.read_lef(lef), cell.name)
        if macro["size"] is None or macro["size"][1] != h:
            raise ArdefError(f"cell {cell.name}: LEF {lef} SIZE height differs from the GDS boundary ({um(h)} um)")
        move = kdb.Trans(-macro["foreign_pt"][0], -macro["foreign_pt"][1])
        for pin in macro["pins"].values():
            if pin["use"] in ("POWER", "GROUND"):
                for layer, poly in (s for port in pin["ports"] for s in port):
                    if layer == z["rail_layer"]:
                        box = poly.transformed(move).bbox()
                        for k in range(h // row_h + 1):
                            if box.bottom <= k * row_h <= box.top:
                                names.setdefault(k, pin["name"])
    return [(names.get(k, "(no power pin)"), b.bottom + k * row_h) for k in range(h // row_h + 1)]


def zone_shapes(ly, cell, gds_layer):
    """(layer/datatype, description, Region or y of a label) of every shape on GDS layer number `gds_layer`."""
    t = kdb.ICplxTrans(ly.dbu / 0.001)
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer != gds_layer:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s, tr = it.shape(), t * it.trans()
            ld = f"{info.layer}/{info.datatype}"
            if s.is_text():
                p = tr * kdb.Point(s.text.x, s.text.y)
                out.append((ld, f"label '{s.text.string}' at ({um(p.x)}, {um(p.y)})", p.y))
            elif s.polygon is not None:
                poly = s.polygon.transformed(tr)
                out.append((ld, f"shape {box_text(poly.bbox())}", kdb.Region(poly)))
            it.next()
    return out


def check_cell(gds, name, lef, z):
    """Messages for every met2/met3 shape of cell `name` in the PDN zone of one of its rails."""
    ly = so.load_layout(gds)
    cell = so.get_cell(ly, name, gds)
    rails = cell_rails(ly, cell, gds, lef, z)
    known, errs = so.layers(), []
    for layer, v in z["layers"].items():
        shapes = zone_shapes(ly, cell, known[layer]["shapes"][0][0])
        for rail, y in rails:
            lo, hi = y - v["half"], y + v["half"]
            band = kdb.Region(kdb.Box(-BIG, lo, BIG, hi))
            for ld, what, geo in shapes:
                inside = lo < geo < hi if isinstance(geo, int) else not (geo & band).is_empty()
                if inside:
                    errs.append(f"cell {name}: {layer} {ld} {what} in the PDN zone of rail {rail} y={um(y)} "
                                f"(no {layer} in {um(lo)}..{um(hi)} um: grid via pad "
                                f"{um(max(v['below'], v['above']))} + {v['rule']} {um(v['space'])})")
    return errs


def damage(gds, name, lef, z, out):
    """Copy of the GDS with a met2 strap across the middle rail; returns the strap box (nm)."""
    ly = so.load_layout(gds)
    cell = so.get_cell(ly, name, gds)
    rails = cell_rails(ly, cell, gds, lef, z)
    _, y = rails[len(rails) // 2]
    w, _ = so.tech_rule_nm(STRAP_RULE)
    grid, _ = so.tech_rule_nm("grid")
    b = so.boundary(ly, cell, gds).transformed(kdb.ICplxTrans(ly.dbu / 0.001))
    x = b.center().x // grid * grid
    half = z["layers"]["met2"]["half"]
    strap = kdb.Box(x, y - half - w, x + w, y + half + w)
    li = ly.layer(*so.layers()["met2"]["shapes"][0])
    cell.shapes(li).insert(strap.transformed(kdb.ICplxTrans(0.001 / ly.dbu)))
    so.write_layout(ly, out)
    return strap


def views(args):
    """GDS and LEF paths: the given ones, or the cell's built views (the cell name checked first)."""
    if args.gds:
        return args.gds, args.lef
    v = so.cell_views(so.cell(args.cell))
    return v["gds"], args.lef or v["lef"]


def main():
    """Command line: derive, check or damage; see the module docstring."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["derive", "check", "damage"])
    ap.add_argument("--cell")
    ap.add_argument("--gds")
    ap.add_argument("--lef")
    ap.add_argument("--zones")
    ap.add_argument("--out")
    ap.add_argument("--platform", default=so.PLATFORM)
    ap.add_argument("--pdn", help="a pdn.tcl other than the platform's")
    args = ap.parse_args()
    so.check_kit()
    if args.what == "derive":
        if not args.out:
            raise ArdefError("derive needs --out")
        run = so.run_folder("pdn_zones", "derive_" + os.path.basename(args.out))
        z = derive(run, args.platform, args.pdn)
        write_zones(args.out, z)
        print(f"pdn_zones derived {args.platform}: " + ", ".join(
            f"{n} +-{um(v['half'])} um" for n, v in z["layers"].items()) + f" around rails every {um(z['row_h'])} um")
        return 0
    if not args.cell:
        raise ArdefError(f"{args.what} needs --cell")
    gds, lef = views(args)
    z = zones_for(args)
    if args.what == "damage":
        if not args.out:
            raise ArdefError("damage needs --out")
        s = damage(gds, args.cell, lef, z, args.out)
        print(f"damaged {args.cell}: met2 strap {box_text(s)}")
        return 0
    errs = check_cell(gds, args.cell, lef, z)
    print(f"pdn_zones {args.cell} {'FAIL' if errs else 'PASS'}")
    for e in errs:
        print(f"  {e}")
    return 1 if errs else 0


if __name__ == "__main__":
    raise SystemExit(so.main_guard(main))
