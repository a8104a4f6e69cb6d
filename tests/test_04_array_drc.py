"""Gate 2 in an array: 2 x 2 abutment (X-mirrored and Y-flipped neighbours, taps on both sides).

The array builder (wrap.py) checks every instance's VGND/VPWR labels against the rail pattern
(VGND on even multiples of 2.72 um, VPWR on odd). Passing: a double-height stand-in (kit dfbbp_1
and a Y-flipped copy above it) in a 2 x 2 array, clean in Magic and KLayout. Failing: arrangements
that put a rail on the wrong row. Our cells: clean arrays; a missing build fails the test.
"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import drc_klayout  # noqa: E402
import signoff as so  # noqa: E402
import wrap  # noqa: E402
from signoff import kdb  # noqa: E402

KIT_DFF = "sky130_fd_sc_hd__dfbbp_1"
ROW = 2720


def cli(script, *args):
    """Run a checks/ script; return the completed process (text output)."""
    return subprocess.run([sys.executable, os.path.join(so.HERE, script), *args], capture_output=True, text=True)


@pytest.fixture(scope="module")
def standin():
    """Run folder with the double-height stand-in DBL (kit dfbbp_1 + its Y-flipped copy) and its array."""
    run = so.run_folder("test_04_array")
    dbl, arr = os.path.join(run, "dbl.gds"), os.path.join(run, "dbl_array.gds")
    p = cli("wrap.py", "stack", "--gds", so.kit_path("gds"), "--cell", KIT_DFF, "--out", dbl, "--name", "DBL")
    assert p.returncode == 0, p.stderr
    p = cli("wrap.py", "array", "--gds", dbl, "--cell", "DBL", "--out", arr)
    assert p.returncode == 0, p.stderr
    return dict(run=run, dbl=dbl, array=arr, top=p.stdout.strip())


def test_array_layout(standin):
    ly = so.load_layout(standin["array"])
    top = ly.cell(standin["top"])
    insts = [(i.cell.name, str(i.trans)) for i in top.each_inst()]
    cells = sorted(t for n, t in insts if n == "DBL")
    assert cells == sorted(["r0 460,0", "m90 24380,0", "m0 460,10880", "r180 24380,10880"])
    taps = [t for n, t in insts if n == so.TAP_CELL]
    assert len(taps) == 8 and sum(t.startswith("m0") for t in taps) == 4
    assert wrap.rail_errors(ly, top, ROW) == []


def test_standin_rails_seen_through_hierarchy(standin):
    ly = so.load_layout(standin["dbl"])
    found = {(n, y) for n, _, y in so.texts(ly, ly.cell("DBL"), [(68, 5)]) if n in so.POWER_LABELS}
    assert found == {("VGND", 0), ("VPWR", ROW), ("VGND", 2 * ROW)}


def test_standin_array_is_clean(standin):
    rc, n, rules, out = so.magic_drc(standin["array"], standin["top"], os.path.join(standin["run"], "a.magic.txt"))
    assert (rc, n, rules) == (0, 0, {}), out
    k, per = drc_klayout.run(standin["array"], standin["top"], os.path.join(standin["run"], "a.lyrdb"))
    assert (k, per) == (0, {}), f"KLayout: {k} violations {per}"


def misplaced(path, y, flip):
    """Layout TOP with one kit dfbbp_1 at height y (flipped in Y or not); returns (layout, top)."""
    kit = so.load_layout(so.kit_path("gds"))
    ly = kdb.Layout()
    c = wrap.copy_in(ly, kit, kit.cell(KIT_DFF))
    top = ly.create_cell("TOP")
    wrap.place(top, c, so.boundary(kit, kit.cell(KIT_DFF), path), 0, y, False, flip)
    return ly, top


@pytest.mark.parametrize("y,flip,bad", [(0, False, False), (ROW, True, False), (ROW, False, True),
                                        (0, True, True), (ROW // 2, False, True)])
def test_rail_pattern_check(y, flip, bad):
    ly, top = misplaced("kit", y, flip)
    errs = wrap.rail_errors(ly, top, ROW)
    assert bool(errs) == bad, errs


def test_double_height_off_its_rows_fails(standin):
    ly = so.load_layout(standin["dbl"])
    top = ly.create_cell("TOP")
    wrap.place(top, ly.cell("DBL"), so.boundary(ly, ly.cell("DBL"), "dbl"), 0, ROW, False, False)
    errs = wrap.rail_errors(ly, top, ROW)
    assert errs and all(e.startswith("DBL") and "rail there is" in e for e in errs), errs


def test_array_smaller_than_2x2_refused(standin):
    p = cli("wrap.py", "array", "--cols", "1", "--gds", standin["dbl"], "--cell", "DBL",
            "--out", os.path.join(standin["run"], "small.gds"))
    assert p.returncode == 2 and "at least 2 x 2" in p.stderr


@pytest.mark.parametrize("cell", so.cells())
def test_our_cell_array_is_clean(cell):
    if so.missing_views(cell):
        pytest.fail(so.missing_views(cell))
    v = so.cell_views(cell)
    r = drc_klayout.check_in_context("array", cell, v["gds"], v["lef"], so.run_folder("test_04_array", cell))
    assert r["wrap"].returncode == 0, r["wrap"].stderr
    rc, n, rules, out = r["magic"]
    assert (rc, n, rules) == (0, 0, {}), out
    k, per = r["klayout"]
    assert (k, per) == (0, {}), f"KLayout: {k} violations {per}"
