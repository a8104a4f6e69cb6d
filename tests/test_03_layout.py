"""Level 3: every cell of the list is rebuilt from its Tcl source, matches its reference schematic
in netgen LVS, and every damaged copy for the LVS gate (each kind of its damage table: a removed
only contact, an inner node cut, two inputs swapped), its planted-fault copy and a schematic with one
transistor width changed fail LVS. The make targets run here record the gates build, extract, lvs,
fault and damage-lvs of each cell."""
import hashlib
import glob
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import ardef_common as ac  # noqa: E402
import damage_lvs  # noqa: E402

CELLS = ac.cells()
DAMAGE_KINDS = ("contact", "cut", "swap")


def built(cell):
    """The cell's build folder."""
    return os.path.join(ROOT, "build", "cells", cell)


def make(*targets):
    """Run make in the repository; return (rc, output)."""
    r = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_rebuild_from_source_and_lvs(cell):
    b = built(cell)
    shutil.rmtree(b, ignore_errors=True)
    rc, out = make(f"build-{cell}", f"extract-{cell}", f"lvs-{cell}")
    assert rc == 0, out
    for ext in ("mag", "gds", "lef"):
        assert os.path.getsize(os.path.join(b, f"{cell}.{ext}")) > 1000
    assert f"LVS {cell}: circuits match uniquely" in out
    rep = open(os.path.join(b, "lvs", "report.txt")).read()
    assert "Circuits match uniquely" in rep and "Cell pin lists are equivalent" in rep


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_catches_each_damaged_copy(cell):
    kinds = [row["kind"] for row in damage_lvs.read_cases(cell)]
    assert sorted(kinds) == sorted(DAMAGE_KINDS), f"{cell}: damage table kinds {kinds}"
    rc, out = make(f"damage-lvs-{cell}")
    assert rc == 0, out
    for kind in DAMAGE_KINDS:
        assert re.search(rf"^damage {cell} {kind} .*: LVS FAILS - caught$", out, re.M), out
    assert "NOT caught" not in out


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_checker_rejects_the_planted_fault_copy(cell, tmp_path):
    rc, out = make(f"fault-{cell}")
    assert rc == 0, out
    lay = os.path.join(ROOT, "build", "fault", cell, "extract", f"{cell}_lvs.spice")
    sch = os.path.join(ROOT, "cells", cell, f"{cell}.spice")
    r = subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), lay, sch, cell, str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr


def widened(sch):
    """The schematic text with the first transistor's width grown by 0.1 um, and that device's name."""
    m = re.search(r"^(X\S+) (.*sky130_fd_pr__\S+ .*\bw=)([\d.]+)", sch, re.M)
    assert m, "no transistor with w= in the schematic"
    w = float(m.group(3))
    return sch[:m.start(3)] + f"{w + 0.1:g}" + sch[m.end(3):], m.group(1)


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_checker_rejects_a_width_error(cell, tmp_path):
    """A schematic with one transistor width changed must not pass (property error)."""
    sch = open(os.path.join(ROOT, "cells", cell, f"{cell}.spice")).read()
    bad, dev = widened(sch)
    assert bad != sch
    p = tmp_path / "bad.spice"
    p.write_text(bad)
    rc, out = make(f"extract-{cell}")
    assert rc == 0, out
    lay = os.path.join(built(cell), "extract", f"{cell}_lvs.spice")
    r = subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), lay, str(p), cell, str(tmp_path / "lvs")],
                       capture_output=True, text=True)
    assert r.returncode == 1, f"{dev} widened: " + r.stdout + r.stderr
    good = tmp_path / "good.spice"
    good.write_text(sch)
    r = subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), lay, str(good), cell, str(tmp_path / "lvs_good")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_sees_a_contact_missing_only_in_the_gds(cell, tmp_path):
    """The cell's extraction reads its GDS: a copy of the GDS without the cuts of the damage table's
    'contact' box (the .mag keeps them) fails LVS; the GDS as built passes."""
    rc, out = make(f"lvs-{cell}")
    assert rc == 0, out
    box = next(r["box"] for r in damage_lvs.read_cases(cell) if r["kind"] == "contact")
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(os.path.join(built(cell), f"{cell}.gds"))
    top = ly.cell(cell)
    cut = kdb.Region(kdb.DBox(*[float(v) for v in box]).to_itype(ly.dbu))
    shapes = top.shapes(ly.find_layer(66, 44))
    gone = [s for s in shapes.each() if kdb.Region(s.polygon).overlapping(cut).count()]
    assert gone, f"no licon cut in the contact box {box} of {cell}.gds"
    for s in gone:
        shapes.erase(s)
    ly.write(str(tmp_path / f"{cell}.gds"))
    for gds, expect in ((tmp_path / f"{cell}.gds", 1), (os.path.join(built(cell), f"{cell}.gds"), 0)):
        out = tmp_path / ("cut" if expect else "as_built")
        env = dict(os.environ, ARDEF_CELL=cell, ARDEF_IN=str(gds), ARDEF_OUT=str(out))
        subprocess.run([os.path.join(ROOT, "layout", "run_magic.sh"), os.path.join(ROOT, "layout", "extract.tcl"),
                        str(out) + ".log", "ARDEF-EXTRACT-OK"], env=env, check=True, timeout=300)
        r = subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), str(out / f"{cell}_lvs.spice"),
                            os.path.join(ROOT, "cells", cell, f"{cell}.spice"), cell, str(out / "lvs")],
                           capture_output=True, text=True)
        assert r.returncode == expect, r.stdout + r.stderr
    assert "ARDEF_IN=$3/$1/$1.gds" in open(os.path.join(ROOT, "mk", "layout.mk")).read()


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_is_reproducible(cell, tmp_path):
    """Two extractions of the same layout give the same R+C netlist, byte for byte (Magic's own
    element order changes from run to run; layout/extract.tcl puts it in a canonical order)."""
    rc, out = make(f"build-{cell}")
    assert rc == 0, out
    text = []
    for k in range(2):
        out = tmp_path / f"e{k}"
        env = dict(os.environ, ARDEF_CELL=cell, ARDEF_IN=os.path.join(built(cell), f"{cell}.gds"), ARDEF_OUT=str(out))
        subprocess.run([os.path.join(ROOT, "layout", "run_magic.sh"), os.path.join(ROOT, "layout", "extract.tcl"),
                        str(tmp_path / f"e{k}.log"), "ARDEF-EXTRACT-OK"], env=env, check=True, timeout=300)
        text.append((out / f"{cell}_rc.spice").read_text())
    assert text[0] == text[1]
    caps = [l.split()[1:] for l in text[0].splitlines() if l.startswith("C")]
    assert caps == sorted(caps) and len(caps) > 100


@pytest.mark.parametrize("cell", CELLS)
def test_committed_liberty_was_made_from_this_layout(cell):
    """The R+C netlist extracted now is the one the committed Liberty records (sha256 prefix in its
    header): a layout or extraction change that is not followed by `make liberty-install` stops here."""
    rc, out = make(f"extract-{cell}")
    assert rc == 0, out
    net = open(os.path.join(built(cell), "extract", f"{cell}_rc.spice"), "rb").read()
    digest = hashlib.sha256(net).hexdigest()[:16]
    libs = glob.glob(os.path.join(ROOT, "lib", "ardef_sc__*.lib"))
    assert libs
    for lib in libs:
        head = open(lib).read().split("*/", 1)[0]
        assert re.search(rf"cell {cell}, netlist \S+ \(sha256 {digest}\)", head), \
            f"{lib} was not made from the current netlist {digest} of {cell}"
