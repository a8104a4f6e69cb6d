"""Gate 9: no kit cell equals ours on diff/tap/poly/li1/met1, up to translation and mirroring.

Failing cases: a renamed, moved copy of a kit cell, and mirrored copies (MX, MY, R180) are found
with their orientation. Passing: the same copy with one li1 edge grown by 0.01 um, and a
double-height stand-in. Our cells: no kit cell equal; a missing build fails the test.
"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import damage_gds  # noqa: E402
import signoff as so  # noqa: E402
import xor_kit  # noqa: E402
from signoff import ArdefError, kdb  # noqa: E402

KIT_DFF = "sky130_fd_sc_hd__dfbbp_1"
TURN = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


def cli(script, *args):
    """Run a checks/ script; return the completed process (text output)."""
    return subprocess.run([sys.executable, os.path.join(so.HERE, script), *args], capture_output=True, text=True)


def kit_copy(path, name, orient, extra=None):
    """GDS with kit dfbbp_1 copied flat as `name`, turned by `orient`, moved, plus an optional li1 box."""
    kit = so.load_layout(so.kit_path("gds"))
    ly = kdb.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell(name)
    c.copy_tree(kit.cell(KIT_DFF))
    c.flatten(True)
    if extra is not None:
        c.shapes(ly.layer(67, 20)).insert(extra)
    c.transform(kdb.Trans(TURN[orient], 1230, -4560))
    so.write_layout(ly, path)
    return path


@pytest.fixture(scope="module")
def run():
    """Run folder of this test file."""
    return so.run_folder("test_03_xor")


@pytest.mark.parametrize("orient", ["R0", "MX", "MY", "R180"])
def test_copy_of_kit_cell_is_found(run, orient):
    gds = kit_copy(os.path.join(run, f"copy_{orient}.gds"), "ardef_copy", orient)
    found, stats = xor_kit.check(gds, "ardef_copy", so.kit_path("gds"))
    assert (KIT_DFF, orient) in found
    assert stats["kit_cells"] >= 437 and stats["xor_runs"] < stats["kit_cells"]


def test_cli_fails_on_copy_and_passes_on_near_copy(run):
    gds = kit_copy(os.path.join(run, "copy.gds"), "ardef_copy", "MY")
    p = cli("xor_kit.py", "--gds", gds, "--cell", "ardef_copy", "--report", os.path.join(run, "copy.txt"))
    assert p.returncode == 1 and f"equal {KIT_DFF} MY" in p.stdout and "result FAIL" in p.stdout
    # one li1 edge grown by 0.01 um (damage_gds's li1 cut): same bounding box, so a full XOR runs
    kit = so.load_layout(so.kit_path("gds"))
    _, box, _ = damage_gds.find_cut(kit, kit.cell(KIT_DFF), "kit", "li1")
    assert box.width() == 10 or box.height() == 10
    near = kit_copy(os.path.join(run, "near.gds"), "ardef_near", "R0", box)
    p = cli("xor_kit.py", "--gds", near, "--cell", "ardef_near")
    assert p.returncode == 0 and "result PASS 0 equal" in p.stdout, p.stdout
    assert "hash_hits 0" in p.stdout and "xor_runs 0" not in p.stdout


def test_double_height_standin_matches_nothing(run):
    dbl = os.path.join(run, "dbl.gds")
    assert cli("wrap.py", "stack", "--gds", so.kit_path("gds"), "--cell", KIT_DFF, "--out", dbl,
               "--name", "DBL").returncode == 0
    found, _ = xor_kit.check(dbl, "DBL", so.kit_path("gds"))
    assert found == []


def test_empty_or_unknown_cell_is_refused(run):
    ly = kdb.Layout()
    ly.create_cell("EMPTY").shapes(ly.layer(69, 20)).insert(kdb.Box(0, 0, 500, 500))
    gds = os.path.join(run, "empty.gds")
    so.write_layout(ly, gds)
    with pytest.raises(ArdefError, match="no shapes on the compared layers"):
        xor_kit.check(gds, "EMPTY", so.kit_path("gds"))
    p = cli("xor_kit.py", "--gds", gds, "--cell", "nosuch")
    assert p.returncode == 2 and "unknown cell 'nosuch'" in p.stderr


@pytest.mark.parametrize("cell", so.cells())
def test_our_cell_equals_no_kit_cell(cell):
    """make xor-<cell>: no kit cell equals ours (gate xor)."""
    rc, out = so.make(f"xor-{cell}")
    assert rc == 0 and f"xor_kit {cell} " in out and "result PASS 0 equal" in out, out
