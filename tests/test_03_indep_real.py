"""Level 3, gate 7 on the real views: the independent bench (benches/indep, its own decks, not
the characterizer's code) re-measures one entry of every Liberty entry type of every cell of the
list (cells/cells.tsv), every bit of a multi-bit cell (its schematic's D<n>/Q<n>: ardef_common.cell_pins),
in the committed library Liberty at each CI corner on the cell's R+C netlist,
through the cell's gate target (`make indep-<cell>`, which records its pass); every entry is within
its tolerance, the checked arc within max(5 %, 2 ps); Q's worst transition, measured at its
max_capacitance and the largest input slew, is its max_transition within max(5 %, 2 ps); and every
corrupted copy of the same Liberty (x2, x0.5 - a halved delay among them -, rise/fall and edge
swaps, setup for hold, recovery for removal) is caught or reported as physically
indistinguishable, none missed.

A Liberty value whose boundary lies outside its narrowed bracket is measured again over the whole
bracket, and that measurement is what the check reports: the two patches of the shared case
c-indep-bracket (tests/fixtures/, a doubled setup and a negated hold of one cell) and a doubled
recovery and a halved CLK pulse width of another, each within two resolutions of the unchanged
Liberty's measurement in the run above (its measured.json) and failing its entry."""
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "benches", "indep"),
                os.path.join(ROOT, "benches", "verilog")]
import ardef_common as ac  # noqa: E402
import decks  # noqa: E402
import indep  # noqa: E402
import libedit  # noqa: E402
import liberty  # noqa: E402
import plan  # noqa: E402
import spicerun  # noqa: E402

CORNERS = [n for n, c in ac.corners().items() if c["ci"]]


@pytest.mark.parametrize("cell", ac.cells())
def test_committed_liberty_passes_independent_check(cell):
    rec = os.path.join(ROOT, "build", "gates", "indep", f"{cell}.ok")
    if os.path.exists(rec):
        os.remove(rec)
    p = subprocess.run(["make", "-C", ROOT, f"indep-{cell}", f"CORNERS={' '.join(CORNERS)}"],
                       capture_output=True, text=True, timeout=3600)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and os.path.exists(rec), out[-3000:]
    for corner in CORNERS:
        lib = os.path.join(ROOT, "lib", f"ardef_sc__{corner}.lib")
        run = os.path.join(ROOT, "build", "indep", cell, corner)
        report = open(os.path.join(run, "report.txt")).read()
        assert f"PASS: 0 of" in report and f"({lib}, {cell})" in report, report[-3000:]
        bits = ac.cell_pins(cell)["bits"]
        for d, q in bits:
            assert f"PASS {q}<-CLK rising_edge cell_rise" in report and f"PASS {q}<-CLK falling_edge cell_fall" in report
            assert f"PASS {q} max_transition at max_capacitance" in report
            assert f"PASS {d}<-CLK setup_falling rise_constraint" in report and f"PASS {d} capacitance" in report
        assert "[D=1]" in report and "[D=0]" in report          # the CLK pulse widths: both values
        c = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "indep", "corruptions.py"), "--lib", lib,
                            "--measured", os.path.join(run, "measured.json"), "--out", os.path.join(run, "corrupt")],
                           capture_output=True, text=True, timeout=600)
        assert c.returncode == 0 and " 0 missed" in c.stdout, c.stdout[-3000:] + c.stderr
        for _, q in bits:
            assert f"CAUGHT            x0.5 {q}<-CLK rising_edge cell_rise  " in c.stdout  # a halved delay
            for what in (f"x2 {q} max_transition at max_capacitance", f"x0.5 {q} max_transition at max_capacitance",
                         f"x2 {q} max_capacitance", f"x0.5 {q} max_capacitance"):
                assert f"CAUGHT            {what}  " in c.stdout, what


TT = "tt_027C_1v80"
BRACKET_CASE = os.path.join(ROOT, "tests", "fixtures", "c-indep-bracket")


def patched_lib(tmp_path, patch):
    """The committed tt Liberty with one patch of the shared case applied, in a folder of its own."""
    (tmp_path / "lib").mkdir()
    shutil.copy(os.path.join(ROOT, "lib", f"ardef_sc__{TT}.lib"), tmp_path / "lib")
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path.parent))
    p = subprocess.run(["git", "apply", os.path.join(BRACKET_CASE, patch)], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return str(tmp_path / "lib" / f"ardef_sc__{TT}.lib")


def edited_lib(tmp_path, cell, pin, related, ttype, table, factor):
    """The committed tt Liberty's cell with one table scaled, written to a file of its own."""
    lib = libedit.clone(liberty.Library(os.path.join(ROOT, "lib", f"ardef_sc__{TT}.lib"), cell))
    libedit.scale_table(lib.timing(pin, related, ttype), table, factor)
    path = tmp_path / "edited.lib"
    path.write_text(libedit.dump(lib))
    return str(path)


@pytest.mark.parametrize("cell,key,make", [
    ("ardef_sc__tgdetbb_1", "D<-CLK setup_rising rise_constraint", lambda p: patched_lib(p, "setup_x2.patch")),
    ("ardef_sc__tgdetbb_1", "D<-CLK hold_falling fall_constraint", lambda p: patched_lib(p, "hold_neg.patch")),
    ("ardef_sc__pldetbb_1", "RESET_B<-CLK recovery_rising rise_constraint",
     lambda p: edited_lib(p, "ardef_sc__pldetbb_1", "RESET_B", "CLK", "recovery_rising", "rise_constraint", 2.0)),
    ("ardef_sc__pldetbb_1", "CLK<-CLK min_pulse_width rise_constraint",
     lambda p: edited_lib(p, "ardef_sc__pldetbb_1", "CLK", "CLK", "min_pulse_width", "rise_constraint", 0.5))],
    ids=["c-indep-bracket setup_x2", "c-indep-bracket hold_neg", "recovery x2", "pulse width x0.5"])
def test_a_value_outside_its_bracket_is_measured_over_the_whole_bracket(cell, key, make, tmp_path):
    stored = os.path.join(ROOT, "build", "indep", cell, TT, "measured.json")
    assert os.path.isfile(stored), f"{stored}: the unchanged Liberty's measurement (make indep-{cell})"
    entry, = [e for e in indep.load_measured(stored)[0] if e.key == key]
    before = next(x["measured"] for x in json.load(open(stored))["entries"] if x["key"] == key)
    lib = liberty.Library(make(tmp_path), cell)
    entries = [e for e in plan.plan(lib) if e.key == key]
    lib_val = plan.lib_value(lib, entries[0].ref, entries[0].point)
    assert abs(lib_val - before) > 2 * max(entry.tol[0] * abs(before), entry.tol[1] * 1e9)   # far outside
    folder = spicerun.run_folder(str(tmp_path / "run"))
    got, note = indep.measure(lib, entries, ac.corner(TT), indep.rc_netlist(cell), folder, 5e-15,
                              len(os.sched_getaffinity(0)))[key]
    res = max(entry.tol[0] * abs(before), entry.tol[1] * 1e9) / 5     # the unchanged run's resolution
    assert abs(got - before) <= 2 * res, (key, got, before, note)
    assert os.path.exists(os.path.join(folder, "full0.sp")) and "floor" not in note and "fails even" not in note
    assert not indep.judge(entries[0], lib_val, got)[0]
