"""Gate 2 in an array: 2 x 2 abutment (X-mirrored and Y-flipped neighbours, taps on both sides).

The array builder (wrap.py) checks every instance's VGND/VPWR labels against the rail pattern
(VGND on even multiples of 2.72 um, VPWR on odd). Passing: a double-height stand-in (kit dfbbp_1
and a Y-flipped copy above it) in a 2 x 2 array, clean in Magic and KLayout. Failing: arrangements
that put a rail on the wrong row. Our cells: clean arrays (make drc-<cell>); a missing build fails the test.

Mixed abutment array (make drc-mixed, checks/wrap.py mixed): every cell of the list next to every cell
(itself too) in the four row orientations, side by side and stacked, between taps. Passing: two kit
stand-ins (dfbbp_1, inv_1 made double height) clean and complete; our cells clean, every pair there.
Failing: a removed instance (pairs named), an overlap, cells of two heights, unpaired arguments; a
damaged copy (spacing cut) of a cell of ours inside the mixed array is caught by both engines.
"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import damage_drc  # noqa: E402
import damage_gds  # noqa: E402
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
    """make drc-<cell> (gate drc): the 2 x 2 array and the tap sandwich count 0 in both engines."""
    rc, out = so.make(f"drc-{cell}")
    assert rc == 0, out
    for w in ("array", "taps"):
        n, rules, k, per = drc_klayout.engines(so.build_dir("checks", "drc", cell), f"{cell}__{w}")
        assert (n, rules) == (0, []), (w, rules)
        assert (k, per) == (0, {}), f"KLayout {w}: {k} violations {per}"


# ---------------- mixed abutment array (make drc-mixed) ----------------

MIXED = "ardef_sc__mixed"


def test_closed_walk_takes_every_pair_once():
    for n in (1, 2, 3, 12):
        nodes = list(range(n))
        walk = wrap.closed_walk(nodes)
        steps = list(zip(walk, walk[1:]))
        assert len(walk) == n * n + 1 and walk[0] == walk[-1]
        assert sorted(steps) == sorted((a, b) for a in nodes for b in nodes)
        rows = wrap.mixed_rows(nodes)
        assert [r[0] for r in rows] == walk
        assert {r for r in rows} >= {(a, b) for a in nodes for b in nodes}


@pytest.fixture(scope="module")
def kit_mixed():
    """Two double-height stand-ins from kit cells (dfbbp_1 and inv_1, each with a Y-flipped copy on top)."""
    run = so.run_folder("test_04_mixed")
    out = {}
    for name, kit_cell in (("DBL", KIT_DFF), ("DBLI", "sky130_fd_sc_hd__inv_1")):
        gds = os.path.join(run, f"{name}.gds")
        p = cli("wrap.py", "stack", "--gds", so.kit_path("gds"), "--cell", kit_cell, "--out", gds, "--name", name)
        assert p.returncode == 0, p.stderr
        out[name] = gds
    return dict(run=run, gds=out)


def mixed_args(parts, extra=()):
    """wrap.py mixed arguments for {name: gds}."""
    args = ["mixed"]
    for name, gds in parts.items():
        args += ["--cell", name, "--gds", gds]
    return args + list(extra)


def test_mixed_array_of_kit_standins_is_clean_and_complete(kit_mixed):
    out, rep = os.path.join(kit_mixed["run"], "mixed.gds"), os.path.join(kit_mixed["run"], "mixed.pairs.txt")
    p = cli("wrap.py", *mixed_args(kit_mixed["gds"], ["--out", out, "--name", "KMIX", "--report", rep]))
    assert p.returncode == 0 and p.stdout.strip() == "KMIX", p.stderr
    with open(rep) as f:
        text = f.read()
    assert "instances 130 rows 65 nodes 8" in text and "side_by_side 64/64" in text and "stacked 64/64" in text
    rc, n, rules, log = so.magic_drc(out, "KMIX", os.path.join(kit_mixed["run"], "mixed.magic.txt"))
    assert (rc, n, rules) == (0, 0, {}), log
    k, per = drc_klayout.run(out, "KMIX", os.path.join(kit_mixed["run"], "mixed.lyrdb"))
    assert (k, per) == (0, {}), f"KLayout: {k} violations {per}"


def test_mixed_array_missing_pair_or_overlap_is_named(kit_mixed):
    ly = so.load_layout(kit_mixed["gds"]["DBL"])
    box = so.boundary(ly, ly.cell("DBL"), "DBL")
    out = kdb.Layout()
    out.dbu = 0.001
    c = wrap.copy_in(out, ly, ly.cell("DBL"))
    top = out.create_cell("TOP")
    walk = wrap.mixed_rows([("DBL", o) for o in wrap.LEF_ORIENT])
    for r, row in enumerate(walk):
        for k, (_, o) in enumerate(row):
            wrap.place(top, c, box, k * box.width(), r * box.height(), *wrap.LEF_ORIENT[o])
    assert wrap.missing_pairs(top, {"DBL": box}) == []
    row5 = [i for i in top.each_inst() if (i.trans * box).left == 0 and (i.trans * box).bottom == 5 * box.height()]
    assert len(row5) == 1
    row5[0].delete()
    gone = wrap.missing_pairs(top, {"DBL": box})
    assert gone and all(g.endswith(": not side by side") or g.endswith(": not stacked") for g in gone), gone
    wrap.place(top, c, box, box.width() // 2, 0, False, False)
    assert any(" overlaps DBL at " in g for g in wrap.missing_pairs(top, {"DBL": box}))


def test_mixed_array_refuses_bad_input(kit_mixed):
    run = kit_mixed["run"]
    p = cli("wrap.py", *mixed_args({"DBL": kit_mixed["gds"]["DBL"], "sky130_fd_sc_hd__buf_1": so.kit_path("gds")},
                                   ["--out", os.path.join(run, "x.gds")]))
    assert p.returncode == 2 and "differ in height" in p.stderr and not os.path.exists(os.path.join(run, "x.gds"))
    p = cli("wrap.py", "mixed", "--cell", "DBL", "--cell", "DBLI", "--gds", kit_mixed["gds"]["DBL"],
            "--out", os.path.join(run, "x.gds"))
    assert p.returncode == 2 and "once for each --cell" in p.stderr
    p = cli("wrap.py", "taps", "--cell", "DBL", "--cell", "DBLI", "--gds", kit_mixed["gds"]["DBL"],
            "--out", os.path.join(run, "x.gds"))
    assert p.returncode == 2 and "only mixed takes several" in p.stderr


def test_mixed_array_of_our_cells_is_clean():
    """make drc-mixed (gate drc-mixed on every cell): every cell next to every cell (itself too) in
    R0/MX/MY/R180, side by side and stacked, between taps: Magic and KLayout count 0."""
    cells = so.cells()
    rc, out = so.make("drc-mixed")
    assert rc == 0, out
    folder = so.build_dir("checks", "drc-mixed")
    n, rules, k, per = drc_klayout.engines(folder, MIXED)
    assert (n, rules) == (0, []), rules
    assert (k, per) == (0, {}), f"KLayout: {k} violations {per}"
    nodes = 4 * len(cells)
    with open(os.path.join(folder, f"{MIXED}.pairs.txt")) as f:
        text = f.read()
    assert f"cells {' '.join(cells)}\n" in text
    assert f"side_by_side {nodes * nodes}/{nodes * nodes}" in text and f"stacked {nodes * nodes}/{nodes * nodes}" in text
    ly = so.load_layout(os.path.join(folder, f"{MIXED}.gds"))
    boxes = {c: wrap.cell_size(ly, ly.cell(c), "", so.cell_views(c)["lef"]) for c in cells}
    assert wrap.missing_pairs(ly.cell(MIXED), boxes) == []


def test_damaged_copy_in_the_mixed_array_is_caught():
    """One cell of the list replaced by its damaged copy (a spacing cut) in the mixed array: both
    engines count the cut rule."""
    cells = so.cells()
    bad = cells[0]
    run = so.run_folder("test_04_mixed", "damaged")
    v = so.cell_views(bad)
    damaged = os.path.join(run, f"{bad}_damaged.gds")
    layer, box, rule = damage_gds.damage(v["gds"], bad, damaged)
    args = ["mixed"]
    for c in cells:
        args += ["--cell", c, "--gds", damaged if c == bad else so.cell_views(c)["gds"], "--lef", so.cell_views(c)["lef"]]
    out = os.path.join(run, "mixed_damaged.gds")
    p = cli("wrap.py", *args, "--out", out, "--name", "DMIX")
    assert p.returncode == 0, p.stderr
    res = damage_drc.catches(out, "DMIX", layer, run)
    assert res["magic"][0] and res["klayout"][0], res
