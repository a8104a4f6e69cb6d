"""Level 3: the cell is rebuilt from its Tcl source, matches its hand-written schematic in netgen
LVS, and every damaged copy for the LVS gate (a removed only contact, an inner node cut, two
inputs swapped) and the planted-fault copy fail LVS."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
CELL = "ardef_sc__tgdetbb_1"
B = os.path.join(ROOT, "build", "cells", CELL)


def make(*targets):
    """Run make in the repository; return (rc, output)."""
    r = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    return r.returncode, r.stdout + r.stderr


def test_rebuild_from_source_and_lvs():
    shutil.rmtree(B, ignore_errors=True)
    rc, out = make("lvs")
    assert rc == 0, out
    for ext in ("mag", "gds", "lef"):
        assert os.path.getsize(os.path.join(B, f"{CELL}.{ext}")) > 1000
    assert "circuits match uniquely" in out
    rep = open(os.path.join(B, "lvs", "report.txt")).read()
    assert "Circuits match uniquely" in rep and "Cell pin lists are equivalent" in rep


def test_lvs_catches_each_damaged_copy():
    rc, out = make("damage-lvs")
    assert rc == 0, out
    for kind in ("contact", "cut", "swap"):
        assert f"damage {kind}" in out and "NOT caught" not in out


def test_lvs_checker_rejects_the_planted_fault_copy(tmp_path):
    rc, out = make("fault")
    assert rc == 0, out
    lay = os.path.join(ROOT, "build", "fault", CELL, "extract", f"{CELL}_lvs.spice")
    sch = os.path.join(ROOT, "cells", CELL, f"{CELL}.spice")
    r = subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), lay, sch, CELL, str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr


def test_lvs_checker_rejects_a_width_error(tmp_path):
    """A schematic with one transistor width changed must not pass (property error)."""
    sch = open(os.path.join(ROOT, "cells", CELL, f"{CELL}.spice")).read()
    bad = sch.replace("XQ_N Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.6", "XQ_N Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.5")
    assert bad != sch
    p = tmp_path / "bad.spice"
    p.write_text(bad)
    make("extract")
    r = subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), os.path.join(B, "extract", f"{CELL}_lvs.spice"),
                        str(p), CELL, str(tmp_path / "lvs")], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr


def test_extraction_is_reproducible(tmp_path):
    """Two extractions of the same layout give the same R+C netlist, byte for byte (Magic's own
    element order changes from run to run; layout/extract.tcl puts it in a canonical order)."""
    make("build")
    text = []
    for k in range(2):
        out = tmp_path / f"e{k}"
        env = dict(os.environ, ARDEF_CELL=CELL, ARDEF_IN=B, ARDEF_OUT=str(out))
        subprocess.run([os.path.join(ROOT, "layout", "run_magic.sh"), os.path.join(ROOT, "layout", "extract.tcl"),
                        str(tmp_path / f"e{k}.log"), "ARDEF-EXTRACT-OK"], env=env, check=True, timeout=300)
        text.append((out / f"{CELL}_rc.spice").read_text())
    assert text[0] == text[1]
    caps = [l.split()[1:] for l in text[0].splitlines() if l.startswith("C")]
    assert caps == sorted(caps) and len(caps) > 100


@pytest.mark.parametrize("cell", ac.cells())
def test_committed_liberty_was_made_from_this_layout(cell):
    """The R+C netlist of each cell of the list extracted now is the one the committed library Liberty
    records for that cell (sha256 prefix in its header): a layout or extraction change that is not
    followed by `make liberty-install` stops here."""
    import hashlib
    import glob
    make("extract")
    net = open(os.path.join(ROOT, "build", "cells", cell, "extract", f"{cell}_rc.spice"), "rb").read()
    digest = hashlib.sha256(net).hexdigest()[:16]
    libs = glob.glob(os.path.join(ROOT, "lib", "ardef_sc__*.lib"))
    assert libs
    for lib in libs:
        head = open(lib).read().split("*/", 1)[0]
        assert re.search(rf"cell {cell}, netlist \S+ \(sha256 {digest}\)", head), \
            f"{lib} was not made from the current netlist {digest} of {cell}"
