"""KLayout batch script: a PNG of one cell's layout with the kit's layer colours.

Run by `make pictures` (mk/pictures.mk):
  klayout -zz -r layout/picture.py -rd cell=NAME -rd gds=FILE.gds -rd out=FILE.png [-rd width=PIXELS]
The kit's layer properties come from $PDK_ROOT/$PDK/libs.tech/klayout/tech/$PDK.lyp. An unknown
cell, kit, missing GDS or a GDS without that top cell stops with 'error: ...' naming it (exit 2);
the PNG is written to a temporary name and renamed, so nothing half-written is left.
"""
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ardef_common as ac  # noqa: E402

MARGIN = 0.05  # blank border around the cell, as a fraction of its size


def arg(name, default=None):
    """Value of a -rd variable (KLayout puts them in this script's globals), or default."""
    v = globals().get(name, default)
    if v is None:
        raise ac.ArdefError(f"picture.py needs -rd {name}=...")
    return v


def layer_props():
    """Path of the kit's KLayout layer properties (nokit error for an unknown kit)."""
    root, pdk = ac.check_kit()
    lyp = os.path.join(root, pdk, "libs.tech", "klayout", "tech", f"{pdk}.lyp")
    if not os.path.isfile(lyp):
        raise ac.ArdefError(f"nokit: kit '{pdk}' has no KLayout layer properties {lyp}")
    return lyp


def open_view(cell, gds, lyp):
    """A LayoutView showing top cell `cell` of gds, all levels, kit colours, white background."""
    if not os.path.isfile(gds):
        raise ac.ArdefError(f"cell '{cell}': no GDS {gds} (run make build)")
    view = pya.LayoutView()
    idx = view.load_layout(gds, True)
    cv = view.cellview(idx)
    top = cv.layout().cell(cell)
    if top is None:
        raise ac.ArdefError(f"cell '{cell}' is not in {gds}")
    cv.cell = top
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(box.width() * MARGIN, box.height() * MARGIN))
    return view, box


def save(view, box, out, width):
    """Write the PNG (height from the cell's aspect ratio) through a temporary name."""
    height = max(1, round(width * box.height() / box.width()))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp.png"
    view.save_image(tmp, width, height)
    os.replace(tmp, out)
    return height


def main():
    """Check the inputs, draw, save; print one line."""
    cell = ac.cell(arg("cell"))
    view, box = open_view(cell, arg("gds"), layer_props())
    width = int(arg("width", "1600"))
    out = arg("out")
    height = save(view, box, out, width)
    print(f"picture {cell}: {width} x {height} px, {os.path.relpath(out, os.getcwd())}")


try:
    main()
except ac.ArdefError as e:
    sys.stderr.write(f"error: {e}\n")
    sys.stderr.flush()
    sys.exit(2)
