"""Level 3: every cell of the list is rebuilt from its Tcl source, matches its reference schematic
in netgen LVS, and every damaged copy for the LVS gate (each kind of its damage table: a removed
only contact, an inner node cut, two inputs swapped), its planted-fault copy and a schematic with one
transistor's W or L just past the kit's netgen tolerance, or two of its ports swapped in the .subckt
line, fail LVS (just within the tolerance passes). The make targets run here record the gates build, extract, lvs,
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


def kit_tolerance(device, prop):
    """Relative tolerance of a device property in the kit's netgen set-up (its `tolerance {w x} {l y}`
    line in the block of `lappend devices` that names the device)."""
    text = open(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                             "libs.tech", "netgen", f"{os.environ.get('PDK', 'sky130A')}_setup.tcl")).read()
    for block in text.split("set devices {}")[1:]:
        if re.search(rf"^lappend devices {re.escape(device)}$", block, re.M):
            return float(re.search(rf"tolerance .*\{{{prop} ([\d.]+)\}}", block).group(1))
    raise AssertionError(f"{device} not in the kit's netgen set-up")


def first_device(sch, model):
    """(match of w=, match of l=) of the first transistor of a model in a schematic text."""
    line = re.search(rf"^X\S+ .*\b{model} .*$", sch, re.M)
    assert line, f"no {model} in the schematic"
    return [re.compile(rf"\b{k}=([\d.]+)").search(sch, line.start(), line.end()) for k in ("w", "l")]


def scaled(sch, m, factor):
    """The schematic text with one property value (a match of first_device) times factor."""
    return sch[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + sch[m.end(1):]


def lvs_rc(cell, lay, text, run):
    """Exit code of the LVS gate's script on a schematic text written into run."""
    os.makedirs(run, exist_ok=True)
    p = os.path.join(run, f"{cell}.spice")
    open(p, "w").write(text)
    return subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), lay, p, cell, os.path.join(run, "lvs")],
                          capture_output=True, text=True).returncode


MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_checker_judges_w_and_l_at_the_kit_tolerance(cell, tmp_path):
    """W or L of the first nfet and the first pfet 1.5 x the kit's netgen tolerance off fails LVS (a
    property error); 0.5 x it off passes, as does the schematic as it is."""
    rc, out = make(f"extract-{cell}")
    assert rc == 0, out
    lay = os.path.join(built(cell), "extract", f"{cell}_lvs.spice")
    sch = open(os.path.join(ROOT, "cells", cell, f"{cell}.spice")).read()
    assert lvs_rc(cell, lay, sch, tmp_path / "as_is") == 0
    for model in MODELS:
        for prop, m in zip(("w", "l"), first_device(sch, model)):
            tol = kit_tolerance(model, prop)
            for side, k, want in (("past", 1.5, 1), ("in", 0.5, 0)):
                for sign in (1, -1):
                    run = tmp_path / f"{model[14:]}_{prop}_{side}_{sign}"
                    got = lvs_rc(cell, lay, scaled(sch, m, 1 + sign * k * tol), run)
                    assert got == want, f"{cell} {model} {prop} x{1 + sign * k * tol:g}: LVS exit {got}, want {want}"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_checker_rejects_swapped_ports(cell, tmp_path):
    """Each two neighbouring ports of the schematic's .subckt line swapped (nothing else changed) fail
    LVS: netgen pairs pins by name, the gate also compares the order."""
    rc, out = make(f"extract-{cell}")
    assert rc == 0, out
    lay = os.path.join(built(cell), "extract", f"{cell}_lvs.spice")
    sch = open(os.path.join(ROOT, "cells", cell, f"{cell}.spice")).read()
    m = re.search(rf"^(\.subckt\s+{cell}\s+)(.*)$", sch, re.M | re.I)
    ports = m.group(2).split()
    assert len(ports) == len(ac.cell_pins(cell)["pins"])
    for i in range(len(ports) - 1):
        p = list(ports)
        p[i], p[i + 1] = p[i + 1], p[i]
        text = sch[:m.start(2)] + " ".join(p) + sch[m.end(2):]
        assert lvs_rc(cell, lay, text, tmp_path / f"swap{i}") == 1, f"{cell}: ports {p[i + 1]} and {p[i]} swapped pass LVS"


def test_lvs_ports_case_of_the_fixtures():
    """The shared case c-lvs-ports (tests/fixtures/c-lvs-ports/run.sh, copied unchanged): on every cell,
    the swapped ports and a width 1.5 % off fail, 0.5 % off and the schematic as it is pass."""
    rc, out = make("extract")
    assert rc == 0, out
    p = subprocess.run(["bash", os.path.join(ROOT, "tests", "fixtures", "c-lvs-ports", "run.sh"), ROOT],
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0 and p.stdout.rstrip().endswith("c-lvs-ports: 0 wrong"), p.stdout + p.stderr
    assert p.stdout.count(": ok") == 4 * len(CELLS), p.stdout


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_sees_a_contact_missing_only_in_the_gds(cell, tmp_path):
    """The cell's extraction reads its GDS: a copy of the GDS without the cuts of the damage table's
    'contact' box (the .mag keeps them) fails LVS; the same copy with nothing cut, and the GDS as
    built, pass. Both copies are written by KLayout: Magic's reader then takes every label for a port
    in the order the labels come, so the copies lose their internal net labels (as the block's damaged
    copies do: checks/damage_straps.py) and are compared by pin name."""
    rc, out = make(f"lvs-{cell}")
    assert rc == 0, out
    box = next(r["box"] for r in damage_lvs.read_cases(cell) if r["kind"] == "contact")
    import klayout.db as kdb
    sys.path.insert(0, os.path.join(ROOT, "checks"))
    import damage_straps
    pins = set(ac.cell_pins(cell)["pins"])
    ly = kdb.Layout()
    ly.read(os.path.join(built(cell), f"{cell}.gds"))
    top = ly.cell(cell)
    damage_straps.drop_internal_labels(ly, top, pins)
    cut = kdb.Region(kdb.DBox(*[float(v) for v in box]).to_itype(ly.dbu))
    shapes = top.shapes(ly.find_layer(66, 44))
    gone = [s for s in shapes.each() if kdb.Region(s.polygon).overlapping(cut).count()]
    assert gone, f"no licon cut in the contact box {box} of {cell}.gds"
    for s in gone:
        shapes.erase(s)
    (tmp_path / "cut").mkdir()
    ly.write(str(tmp_path / "cut" / f"{cell}.gds"))
    (tmp_path / "copy").mkdir()                    # the control: written by KLayout too, nothing cut
    ly2 = kdb.Layout()
    ly2.read(os.path.join(built(cell), f"{cell}.gds"))
    damage_straps.drop_internal_labels(ly2, ly2.cell(cell), pins)
    ly2.write(str(tmp_path / "copy" / f"{cell}.gds"))
    # KLayout keeps no port order (Magic numbers the ports in label order): its copies are compared
    # by pin name; the GDS as Magic built it with the order
    for name, gds, order, expect in (("cut", tmp_path / "cut" / f"{cell}.gds", "by-name", 1),
                                     ("copy", tmp_path / "copy" / f"{cell}.gds", "by-name", 0),
                                     ("as_built", os.path.join(built(cell), f"{cell}.gds"), "ordered", 0)):
        out = tmp_path / f"x_{name}"
        env = dict(os.environ, ARDEF_CELL=cell, ARDEF_IN=str(gds), ARDEF_OUT=str(out))
        subprocess.run([os.path.join(ROOT, "layout", "run_magic.sh"), os.path.join(ROOT, "layout", "extract.tcl"),
                        str(out) + ".log", "ARDEF-EXTRACT-OK"], env=env, check=True, timeout=300)
        r = subprocess.run([os.path.join(ROOT, "checks", "lvs.sh"), str(out / f"{cell}_lvs.spice"),
                            os.path.join(ROOT, "cells", cell, f"{cell}.spice"), cell, str(out / "lvs"), order],
                           capture_output=True, text=True)
        assert r.returncode == expect, (name, r.stdout + r.stderr)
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
