"""Level 3: `make pictures` draws a PNG of each cell's layout with KLayout (layout/picture.py).

Passing case: every cell of CELLS gets a PNG of the asked width, the cell's aspect ratio and many
colours. Failing cases: a blank image is judged not a layout; an unknown cell, a GDS without the
cell, a missing GDS and an unknown kit stop with an error naming them and leave no PNG.
"""
import os
import re
import subprocess
import sys

from klayout import db as kdb
from klayout import lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402

PICTURES = os.path.join(ROOT, "build", "pictures")
SCRIPT = os.path.join(ROOT, "layout", "picture.py")
WIDTH = 800
MIN_COLOURS = 8          # distinct colours on a sample grid: the kit's layers, not a blank frame
MIN_DRAWN = 0.25         # fraction of sampled pixels that are not background


def make_cells():
    """The cell list CELLS as make sees it."""
    p = subprocess.run(["make", "-s", "--no-print-directory", "-f", "mk/config.mk", "-f", "-"], cwd=ROOT,
                       input="print-cells:\n\t@echo $(CELLS)\n", capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout.split()


def lef_aspect(cell):
    """Height / width of the cell's committed LEF SIZE."""
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(os.path.join(ROOT, "cells", cell, f"{cell}.lef")).read())
    return float(m.group(2)) / float(m.group(1))


def sane_png(path, width, aspect):
    """Problems of a layout picture: size, aspect ratio, colours, drawn fraction (empty: sane)."""
    if not os.path.isfile(path):
        return [f"{path}: missing"]
    pb = lay.PixelBuffer.read_png(path)
    out = []
    if pb.width() != width:
        out.append(f"width {pb.width()} != {width}")
    if abs(pb.height() / pb.width() - aspect) > 0.15 * aspect:
        out.append(f"aspect {pb.height() / pb.width():.3f}, the cell's {aspect:.3f}")
    bg = pb.pixel(0, 0) & 0xffffff
    px = [pb.pixel(x, y) & 0xffffff for x in range(0, pb.width(), 5) for y in range(0, pb.height(), 5)]
    if len(set(px)) < MIN_COLOURS:
        out.append(f"{len(set(px))} colours")
    if sum(p != bg for p in px) < MIN_DRAWN * len(px):
        out.append(f"only {sum(p != bg for p in px) / len(px):.0%} drawn")
    return out


def picture(cell, gds, out, **env):
    """Run the KLayout script; (rc, output)."""
    p = subprocess.run(["klayout", "-zz", "-r", SCRIPT, "-rd", f"cell={cell}", "-rd", f"gds={gds}", "-rd", f"out={out}",
                        "-rd", f"width={WIDTH}"], capture_output=True, text=True, env=dict(os.environ, **env))
    return p.returncode, p.stdout + p.stderr


def test_make_pictures_draws_every_cell():
    cells = make_cells()
    assert cells
    for c in cells:
        if os.path.exists(os.path.join(PICTURES, f"{c}.png")):
            os.remove(os.path.join(PICTURES, f"{c}.png"))
    p = subprocess.run(["make", "-s", "build", "pictures", f"PICTURE_WIDTH={WIDTH}"], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    for c in cells:
        png = os.path.join(PICTURES, f"{c}.png")
        assert f"picture {c}: {WIDTH} x " in p.stdout
        assert sane_png(png, WIDTH, lef_aspect(c)) == []


def test_a_blank_image_is_not_a_layout(tmp_path):
    pb = lay.PixelBuffer(WIDTH, 500)
    pb.fill(0xffffffff)
    pb.write_png(str(tmp_path / "blank.png"))
    errs = sane_png(str(tmp_path / "blank.png"), WIDTH, 500 / WIDTH)
    assert any("colours" in e for e in errs) and any("drawn" in e for e in errs)


def test_unknown_cell_is_named(tmp_path):
    rc, out = picture("ardef_sc__nosuch_1", str(tmp_path / "x.gds"), str(tmp_path / "x.png"))
    assert rc == 2 and "unknown cell 'ardef_sc__nosuch_1'" in out
    assert not (tmp_path / "x.png").exists()
    p = subprocess.run(["make", "-s", "pictures", "CELLS=ardef_sc__nosuch_1"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "unknown cell 'ardef_sc__nosuch_1'" in p.stdout + p.stderr


def test_gds_without_the_cell_is_named(tmp_path):
    cell = ac.cells()[0]
    ly = kdb.Layout()
    top = ly.create_cell("OTHER")
    top.shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    ly.write(str(tmp_path / "other.gds"))
    rc, out = picture(cell, str(tmp_path / "other.gds"), str(tmp_path / "x.png"))
    assert rc == 2 and f"cell '{cell}' is not in" in out and not (tmp_path / "x.png").exists()
    rc, out = picture(cell, str(tmp_path / "none.gds"), str(tmp_path / "x.png"))
    assert rc == 2 and "none.gds" in out


def test_unknown_kit_is_named(tmp_path):
    rc, out = picture(ac.cells()[0], str(tmp_path / "x.gds"), str(tmp_path / "x.png"), PDK="nokit")
    assert rc == 2 and "kit 'nokit'" in out
