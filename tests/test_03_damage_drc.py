"""Gate 13: a damaged copy (one spacing 0.01 um under its rule) is caught by Magic and KLayout.

Kit cases: dfbbp_1 cut on met1, li1 and poly, between taps: both engines report the cut rule.
Failing case of the damage check itself: the undamaged sandwich is not "caught". The damage
script refuses a layout already breaking the rule. Our cells: a met1 cut is caught by both;
a missing build fails the test.
"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import damage_drc  # noqa: E402
import damage_gds  # noqa: E402
import signoff as so  # noqa: E402
from signoff import ArdefError, kdb  # noqa: E402

KIT_DFF = "sky130_fd_sc_hd__dfbbp_1"


def cli(script, *args):
    """Run a checks/ script; return the completed process (text output)."""
    return subprocess.run([sys.executable, os.path.join(so.HERE, script), *args], capture_output=True, text=True)


@pytest.fixture(scope="module")
def kit_cell():
    """Run folder with kit dfbbp_1 alone in its own GDS."""
    run = so.run_folder("test_03_damage")
    gds = os.path.join(run, "dfbbp_1.gds")
    assert cli("wrap.py", "alone", "--gds", so.kit_path("gds"), "--cell", KIT_DFF, "--out", gds).returncode == 0
    return dict(run=run, gds=gds)


@pytest.mark.parametrize("layer", ["met1", "li1", "poly"])
def test_kit_cut_is_caught_by_both(kit_cell, layer):
    run = os.path.join(kit_cell["run"], layer)
    p = cli("damage_drc.py", "--gds", kit_cell["gds"], "--cell", KIT_DFF, "--run", run, "--layer", layer)
    assert p.returncode == 0, p.stdout + p.stderr
    rule = so.spacing_rules()[layer]
    assert "magic caught" in p.stdout and f"({rule['magic']})" in p.stdout
    assert "klayout caught" in p.stdout and rule["klayout"] in p.stdout.split("klayout caught")[1]


def test_damaged_copy_is_cut_exactly(kit_cell):
    out = os.path.join(kit_cell["run"], "cut.gds")
    assert cli("damage_gds.py", "--gds", kit_cell["gds"], "--cell", KIT_DFF, "--out", out).returncode == 0
    orig = so.load_layout(kit_cell["gds"])
    before = so.region(orig, orig.cell(KIT_DFF), [(68, 20)])
    ly = so.load_layout(out)
    after = so.region(ly, ly.cell(KIT_DFF), [(68, 20)])
    assert before.space_check(140).is_empty() and not after.space_check(140).is_empty()
    assert after.space_check(130).is_empty() and after.count() == before.count()


def test_undamaged_copy_is_not_caught(kit_cell):
    run = so.run_folder("test_03_damage", "clean")
    taps = os.path.join(run, "taps.gds")
    p = cli("wrap.py", "taps", "--gds", kit_cell["gds"], "--cell", KIT_DFF, "--out", taps)
    res = damage_drc.catches(taps, p.stdout.strip(), "met1", run)
    assert res == dict(magic=(False, 0, {}), klayout=(False, 0, {}))


def test_dirty_input_is_refused(kit_cell):
    ly = kdb.Layout()
    c = ly.create_cell("GAP")
    m1 = ly.layer(68, 20)
    c.shapes(m1).insert(kdb.Box(0, 0, 1000, 1000))
    c.shapes(m1).insert(kdb.Box(1100, 0, 2100, 1000))
    with pytest.raises(ArdefError, match="already breaks met1"):
        damage_gds.find_cut(ly, c, "GAP", "met1")
    c.shapes(m1).clear()
    c.shapes(m1).insert(kdb.Box(0, 0, 1000, 1000))
    with pytest.raises(ArdefError, match="no met1 gap"):
        damage_gds.find_cut(ly, c, "GAP", "met1")


@pytest.mark.parametrize("cell", so.cells())
def test_our_cell_cut_is_caught_by_both(cell):
    """make damage-drc-<cell>: the cut copy between taps is caught by Magic and KLayout."""
    rc, out = so.make(f"damage-drc-{cell}")
    assert rc == 0, out
    assert f"damage_drc {cell} magic caught" in out and f"damage_drc {cell} klayout caught" in out, out


def test_default_layer_falls_back_to_li1():
    run = so.run_folder("test_03_damage", "fallback")
    ly = kdb.Layout()
    c = ly.create_cell("ONLYLI")
    c.shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    c.shapes(ly.layer(67, 20)).insert(kdb.Box(0, 2000, 1000, 3000))
    c.shapes(ly.layer(67, 20)).insert(kdb.Box(1300, 2000, 2300, 3000))
    src, out = os.path.join(run, "in.gds"), os.path.join(run, "out.gds")
    so.write_layout(ly, src)
    layer, box, rule = damage_gds.damage(src, "ONLYLI", out)
    assert layer == "li1" and rule["klayout"] == "li.3"
    assert (round(box.left, 3), round(box.right, 3)) in [(1.0, 1.14), (1.16, 1.3)]  # gap 0.3 -> 0.16 um
    with pytest.raises(ArdefError, match="no met1 gap"):
        damage_gds.damage(src, "ONLYLI", os.path.join(run, "x.gds"), "met1")
    assert not os.path.exists(os.path.join(run, "x.gds"))
