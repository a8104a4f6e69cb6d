"""Output limits of the Liberty (char/limits.py, written by char/characterize.py): EVERY output of
EVERY cell in EVERY committed lib/*.lib states max_transition and max_capacitance, and its
transition tables at max_capacitance (worst characterized input slew) stay <= max_transition,
interpolated inside the tables, never extrapolated. The committed max_capacitance is the largest
such load (one step more fails) and is what the writer derives from the committed tables.

Failing cases (tests/cases/liberty/limits_*.lib, small copies written directly): max_capacitance one step
(1 in its 7th digit) too large, at the largest characterized load (the old writer), past it
(extrapolated); no max_transition; a middle input slew worse than the largest. Passing: exactly at
the crossing and one step inside. Bad input: a broken Liberty, a max_transition past the
characterized slews, a Q too slow even at the smallest load.
"""
import glob
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import bench  # noqa: E402
import characterize  # noqa: E402
import libparse as lp  # noqa: E402
import limits  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "liberty")
SETTINGS = os.path.join(ROOT, "char", "settings.tsv")
LIBS = sorted(glob.glob(os.path.join(ROOT, "lib", "*.lib")))
PY = os.environ.get("PYTHON_EXE", sys.executable)


def outputs(path):
    """[(where, pin group)] of every output pin of every cell of a Liberty file."""
    return [(f"{os.path.basename(path)}: {c.args[0]}/{p.args[0]}", p)
            for c in lp.read(path).find("cell") for p in c.find("pin") if p.attrs.get("direction") == "output"]


def step_up(value):
    """A number one unit of its 7th significant digit larger (the next value the writer could write)."""
    x = float(value)
    return float(f"{x + 10 ** (math.floor(math.log10(x)) - 6):.7g}")


def test_committed_libs_exist():
    names = {os.path.basename(p) for p in LIBS}
    for corner in (n for n, c in ac.corners().items() if c["ci"]):
        assert f"ardef_sc__{corner}.lib" in names


@pytest.mark.parametrize("path", LIBS, ids=os.path.basename)
def test_every_output_within_max_transition_at_max_capacitance(path):
    assert outputs(path), path
    assert limits.problems(path) == []
    settings = bench.load_settings(SETTINGS)
    for _, pin in outputs(path):
        assert float(pin.attrs["max_transition"]) == settings["max_transition"]


@pytest.mark.parametrize("path", LIBS, ids=os.path.basename)
def test_committed_max_capacitance_is_the_largest(path):
    for where, pin in outputs(path):
        top = max(limits.loads_of(g)[-1] for _, g in limits.transition_tables(pin))
        mc = pin.attrs["max_capacitance"]
        pin.attrs["max_capacitance"] = f"{step_up(mc):.7g}"
        bad = limits.pin_problems(where, pin)
        assert bad, (where, mc)                       # one step more fails: the limit is the largest
        if float(mc) < top:                           # bound by max_transition, not by the tables
            assert any("above max_transition" in b for b in bad), bad
            pin.attrs["max_capacitance"] = f"{top:.7g}"   # the old writer: the largest characterized load
            assert any("above max_transition" in b for b in limits.pin_problems(where, pin))


def results_of(path, cell, edges, bits):
    """Characterizer results {key: [(delay, transition) of each bit]} read back from the Q tables of a
    Liberty (bits: the cell's [(D, Q)])."""
    c = lp.cell(lp.read(path), cell)
    r = {}
    for n, (_, qn) in enumerate(bits):
        q = c.one("pin", qn)
        for _, ttype, _, key, qdirs in characterize.q_arcs(edges):
            t = [x for x in q.find("timing") if x.attrs["timing_type"] == ttype][0]
            for qd in qdirs:
                i1, i2, d = lp.table(t.one(f"cell_{qd}"))
                _, _, s = lp.table(t.one(f"{qd}_transition"))
                for a, slew in enumerate(i1):
                    for b, load in enumerate(i2):
                        r.setdefault(key + (qd, slew, load), [None] * len(bits))[n] = (d[a][b], s[a][b])
    return r, i1, i2


@pytest.mark.parametrize("path", LIBS, ids=os.path.basename)
@pytest.mark.parametrize("name", ac.cells())
def test_writer_derives_the_committed_max_capacitance(path, name):
    cell = lp.cell(lp.read(path), name)
    edges = characterize.profile(cell.args[0])["edges"]
    bits = ac.cell_pins(name)["bits"]
    r, slews, loads = results_of(path, cell.args[0], edges, bits)
    cfg = dict(bench.load_settings(SETTINGS), slews=slews, loads=loads)
    for n, (_, qn) in enumerate(bits):            # each bit's Q from its own tables
        got = characterize.q_max_capacitance(cfg, r, edges, path, n)
        assert f"{got:.7g}" == cell.one("pin", qn).attrs["max_capacitance"], qn
        with pytest.raises(ac.ArdefError, match="already at the smallest characterized load"):
            characterize.q_max_capacitance(dict(cfg, max_transition=0.01), r, edges, path, n)


CASE_RESULTS = [("limits_base.lib", 0, "every output within"),
                ("limits_cap_step_down.lib", 0, "every output within"),
                ("limits_cap_step_up.lib", 1, "rise_transition 0.5000001 ns at load 0.06800001"),
                ("limits_cap_next_index.lib", 1, "rise_transition 0.72 ns at load 0.09"),
                ("limits_cap_extrapolated.lib", 1, "max_capacitance 0.1 outside the characterized loads"),
                ("limits_no_max_transition.lib", 1, "case_dff/Q: no max_transition"),
                ("limits_worst_slew.lib", 1, "rise_transition 0.52 ns at load 0.068")]


@pytest.mark.parametrize("case,rc,text", CASE_RESULTS)
def test_limit_cases(case, rc, text):
    p = subprocess.run([PY, os.path.join(ROOT, "char", "limits.py"), os.path.join(CASES, case)],
                       capture_output=True, text=True)
    assert p.returncode == rc and text in p.stdout, p.stdout + p.stderr


def test_limit_cases_differ_from_base_in_one_place():
    with open(os.path.join(CASES, "limits_base.lib")) as f:
        base = f.read().split("*/", 1)[1].splitlines()
    for case, _, _ in CASE_RESULTS[1:]:
        with open(os.path.join(CASES, case)) as f:
            text = f.read().split("*/", 1)[1].splitlines()
        if len(text) == len(base):
            assert sum(a != b for a, b in zip(base, text)) == 1, case
        else:
            assert len(base) - len(text) == 1 and all(x in base for x in text), case


@pytest.mark.parametrize("path", LIBS, ids=os.path.basename)
def test_every_cell_of_the_list_has_its_outputs_checked(path):
    names = {w.split(": ", 1)[1].split("/")[0] for w, _ in outputs(path)}
    assert names == set(ac.cells())
    for cell in ac.cells():
        p = subprocess.run([PY, os.path.join(ROOT, "char", "limits.py"), "--cell", cell, path], capture_output=True, text=True)
        assert p.returncode == 0 and f"({cell}): every output within" in p.stdout, p.stdout + p.stderr


def test_limits_cli_names_a_cell_not_in_the_file():
    p = subprocess.run([PY, os.path.join(ROOT, "char", "limits.py"), "--cell", "case_nosuch",
                        os.path.join(CASES, "limits_base.lib")], capture_output=True, text=True)
    assert p.returncode == 1 and "no cell 'case_nosuch'" in p.stdout, p.stdout + p.stderr


def test_broken_liberty_is_named():
    p = subprocess.run([PY, os.path.join(ROOT, "char", "limits.py"), os.path.join(CASES, "broken.lib")],
                       capture_output=True, text=True)
    assert p.returncode == 2 and "broken.lib" in p.stderr and "end of file" in p.stderr, p.stderr


def test_crossing_and_floor():
    assert limits.crossing([1, 2, 3], [0.1, 0.3, 0.7], 0.5) == pytest.approx(2.5)
    assert limits.crossing([1, 2, 3], [0.1, 0.3, 0.4], 0.5) == 3          # never past the last load
    assert limits.crossing([1, 2, 3], [0.6, 0.7, 0.8], 0.5) is None
    assert limits.floor_sig(0.0373157381) == 0.03731573 and limits.floor_sig(0.019856919) == 0.01985691
    for x in (0.01985691, 0.068, 0.1, 0.03731573, 1.0, 0.0017):     # 7-digit numbers stay as they are
        assert limits.floor_sig(x) == x


@pytest.mark.parametrize("value,ok", [("0.5", True), ("0.3", True), ("0.50001", False), ("", False)])
def test_max_transition_setting_within_the_characterized_slews(tmp_path, value, ok):
    text = open(SETTINGS).read()
    assert "\nmax_transition\t0.5\n" in text
    path = tmp_path / "settings.tsv"
    path.write_text(text.replace("\nmax_transition\t0.5\n", f"\nmax_transition\t{value}\n" if value else "\n"))
    if ok:
        assert characterize.settings(str(path), 1.8)["max_transition"] == float(value)
    else:
        with pytest.raises(ac.ArdefError, match="max_transition"):
            characterize.settings(str(path), 1.8)
