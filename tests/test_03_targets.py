"""The design targets of each cell (char/targets.tsv) against the figures (reports/figures.tsv):
the unmet list holds exactly the targets not met (for the list, and for each cell alone); the
figures of every cell of the list at the CI corners are the committed Liberty's; the checker's
cases sit just inside and just past every kind of limit; a `*` row is judged for every cell, a cell
given one target id twice or an unknown cell is an error."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import bench  # noqa: E402
import figures  # noqa: E402
import libparse as lp  # noqa: E402
import targets  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "targets")
CLI = [sys.executable, os.path.join(ROOT, "char", "targets.py")]


def run(*args):
    """targets.py with arguments; the completed process."""
    return subprocess.run(CLI + list(args), capture_output=True, text=True)


CI = [k for k, v in ac.corners().items() if v["ci"]]


def test_committed_unmet_rows_are_the_targets_not_met():
    p = run("check")
    assert p.returncode == 0, p.stdout + p.stderr
    assert " rows ok" in p.stdout


@pytest.mark.parametrize("cell", ac.cells())
def test_committed_unmet_rows_of_each_cell(cell):
    p = run("check", "--cell", cell)
    assert p.returncode == 0 and f"targets: {cell}: " in p.stdout and " rows ok" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("name", ac.cells())
def test_figures_of_each_cell_are_the_committed_liberty(name, corner):
    """reports/figures.tsv at each CI corner = the figures read now from lib/ (6 digits)."""
    figs = targets.read_figures(targets.FIGURES)
    cfg = bench.load_settings(os.path.join(ROOT, "char", "settings.tsv"))
    s, c = cfg["figures_slew"], cfg["figures_load"]
    for corner in [corner]:
        cell = lp.cell(lp.read(os.path.join(ROOT, "lib", f"ardef_sc__{corner}.lib")), name)
        now = figures.figures(cell, s, c, s)
        have = figs[(name, corner)]
        assert set(now) == set(have), corner
        for k, v in now.items():
            assert have[k] == pytest.approx(v, rel=1e-5, abs=1e-9), (corner, k)


CASE_CELLS = ["ardef_sc__aa_1"]      # the cell of the cases written for the test


def test_cases_just_inside_pass_just_past_fail():
    res = targets.judge(os.path.join(CASES, "targets.tsv"), os.path.join(CASES, "figures.tsv"), CASE_CELLS)
    verdict = {(tid, c): met for _, tid, c, _, _, _, _, met in res}
    ids = ("area", "clkq", "balance", "hold", "setup", "energy")
    assert all(verdict[(t, "tt_027C_1v80")] for t in ids), verdict
    assert not any(verdict[(t, "ss_n40C_1v60")] for t in ids), verdict
    assert len(targets.rows(res)) == len(ids)


def test_check_catches_a_missing_and_a_stale_row(tmp_path):
    u = tmp_path / "unmet.tsv"
    shutil.copy(os.path.join(ROOT, "reports", "unmet.tsv"), u)
    args = ["--targets", os.path.join(CASES, "targets.tsv"), "--figures", os.path.join(CASES, "figures.tsv"),
            "--unmet", str(u), "--cells", *CASE_CELLS]
    assert run("check", *args).returncode == 1
    assert run("update", *args).returncode == 0
    assert run("check", *args).returncode == 0
    lines = u.read_text().splitlines()
    u.write_text("\n".join(ln for ln in lines if " hold ss_n40C_1v60" not in ln) + "\n")
    p = run("check", *args)
    assert p.returncode == 1 and "missing row" in p.stdout
    u.write_text("\n".join(lines + ["target ardef_sc__aa_1 hold tt_027C_1v80: hold\t<= 0 ns\t0.1 ns"]) + "\n")
    p = run("check", *args)
    assert p.returncode == 1 and "stale row" in p.stdout


@pytest.mark.parametrize("field,value,named", [(3, "xx_1C_1v00", "xx_1C_1v00"), (2, "speed", "speed")])
def test_unknown_corner_or_figure_named(tmp_path, field, value, named):
    rows = [ln.split("\t") for ln in open(os.path.join(CASES, "targets.tsv")).read().splitlines()
            if ln and not ln.startswith("#")]
    rows[0][field] = value
    t = tmp_path / "targets.tsv"
    t.write_text("\n".join("\t".join(r) for r in rows) + "\n")
    p = run("report", "--targets", str(t), "--figures", os.path.join(CASES, "figures.tsv"), "--cells", *CASE_CELLS)
    assert p.returncode == 2 and named in p.stderr


def star_case(tmp_path, extra=()):
    """Case targets with every cell field `*` (plus extra rows) and case figures of two cells, bb_1 a copy of aa_1."""
    rows = [ln.split("\t") for ln in open(os.path.join(CASES, "targets.tsv")).read().splitlines()
            if ln and not ln.startswith("#")]
    t = tmp_path / "targets.tsv"
    t.write_text("\n".join("\t".join(["*"] + r[1:]) for r in rows) + "\n" + "".join(x + "\n" for x in extra))
    figs = open(os.path.join(CASES, "figures.tsv")).read()
    f = tmp_path / "figures.tsv"
    f.write_text(figs + "".join(ln.replace("ardef_sc__aa_1", "ardef_sc__bb_1") + "\n"
                                for ln in figs.splitlines() if ln.startswith("ours\tardef_sc__aa_1")))
    return str(t), str(f)


def test_star_row_is_judged_for_every_cell(tmp_path):
    t, f = star_case(tmp_path)
    cells = ["ardef_sc__aa_1", "ardef_sc__bb_1"]
    res = targets.judge(t, f, cells)
    one = targets.judge(os.path.join(CASES, "targets.tsv"), os.path.join(CASES, "figures.tsv"), CASE_CELLS)
    assert len(res) == 2 * len(one)
    for cell in cells:                   # each cell judged on its own figures: the same verdicts as aa_1 alone
        assert [r[1:] for r in res if r[0] == cell] == [r[1:] for r in one]
    assert {r.split()[1] for r in targets.rows(res)} == set(cells)
    u = tmp_path / "unmet.tsv"
    u.write_text("what\ttarget\tmeasured\n")
    args = ["--targets", t, "--figures", f, "--unmet", str(u), "--cells", *cells]
    assert run("update", *args).returncode == 0
    for cell in cells:
        p = run("check", *args, "--cell", cell)
        assert p.returncode == 0 and f"{cell}: 6 of 12 met, 6 rows ok" in p.stdout, p.stdout + p.stderr
    lines = u.read_text().splitlines()
    u.write_text("\n".join(ln for ln in lines if not ln.startswith("target ardef_sc__bb_1 hold ss")) + "\n")
    assert run("check", *args, "--cell", "ardef_sc__aa_1").returncode == 0
    p = run("check", *args, "--cell", "ardef_sc__bb_1")
    assert p.returncode == 1 and "missing row: target ardef_sc__bb_1 hold ss_n40C_1v60" in p.stdout, p.stdout
    p = run("update", *args, "--cell", "ardef_sc__aa_1")
    assert p.returncode == 2 and "--cell is for check" in p.stderr, p.stderr


@pytest.mark.parametrize("extra,named", [
    ("ardef_sc__bb_1\thold\thold_worst\tci\t0\tns\ttwice", "target 'hold' of cell ardef_sc__bb_1 given twice"),
    ("ardef_sc__zz_1\tarea2\tarea\tci\t1\tum2\tunknown cell", "unknown cell 'ardef_sc__zz_1'")])
def test_a_target_twice_or_an_unknown_cell_is_named(tmp_path, extra, named):
    t, f = star_case(tmp_path, [extra])
    p = run("report", "--targets", t, "--figures", f, "--cells", "ardef_sc__aa_1", "ardef_sc__bb_1")
    assert p.returncode == 2 and named in p.stderr, p.stderr


@pytest.mark.parametrize("cell", ac.cells())
def test_make_targets_check_records_the_gate(cell):
    rec = os.path.join(ROOT, "build", "gates", "targets-check", f"{cell}.ok")
    if os.path.exists(rec):
        os.remove(rec)
    p = subprocess.run(["make", "-C", ROOT, f"targets-check-{cell}"], capture_output=True, text=True)
    assert p.returncode == 0 and f"targets: {cell}: " in p.stdout and os.path.exists(rec), p.stdout + p.stderr


MB = ("ardef_sc__aa_1", "ardef_sc__mb_2")     # the cells of the multi-bit cases: one bit, two bits
MB_FILES = [os.path.join(CASES, "multibit_targets.tsv"), os.path.join(CASES, "multibit_figures.tsv")]


def test_multibit_targets_just_inside_pass_just_past_fail():
    """Issue 7: a `bits>1` row judges only cells of several bits; area a bit, energy a captured bit and
    the worst bit's CLK->Q each just met at tt and just missed at ss; the `*` area row takes the area a bit."""
    res = targets.judge(*MB_FILES, list(MB))
    verdict = {(cell, tid, c): met for cell, tid, c, _, _, _, _, met in res}
    assert not [k for k in verdict if k[0] == MB[0] and k[1].startswith("mb_")]     # one bit: not selected
    for tid in ("clkq", "mb_area", "mb_ebit"):
        assert verdict[(MB[1], tid, "tt_027C_1v80")] and not verdict[(MB[1], tid, "ss_n40C_1v60")], tid
    assert all(verdict[(MB[1], "area", c)] for c in CI)      # area a bit 27.6 <= 1.2 x 32.5; the cell's 55.3 is not
    assert all(verdict[(MB[0], tid, c)] for tid in ("area", "clkq") for c in CI)
    assert sorted(r.split(":")[0] for r in targets.rows(res)) == sorted(
        f"target {MB[1]} {t} ss_n40C_1v60" for t in ("clkq", "mb_area", "mb_ebit"))


def test_multibit_limits_are_the_issues_factors():
    res = {(cell, tid, c): lim for cell, tid, c, _, lim, _, _, _ in targets.judge(*MB_FILES, list(MB))}
    assert res[(MB[1], "mb_area", "tt_027C_1v80")] == pytest.approx(0.85 * 32.5)
    assert res[(MB[1], "mb_ebit", "tt_027C_1v80")] == pytest.approx(0.35 * 36)     # dfbbp_1's energy a cycle
    rows = [r for r in targets.read_tsv(targets.TARGETS, 7, "targets") if r[0] == "bits>1"]
    assert {(r[2], r[4]) for r in rows} == {("area_bit", "x0.85"), ("e_bit", "x0.35")}


@pytest.mark.parametrize("cell,named", [("bits>one", "unknown cell selector 'bits>one'"),
                                        ("bits>1", "no figure 'bits' of ardef_sc__aa_1")])
def test_a_bad_selector_or_missing_bits_is_named(tmp_path, cell, named):
    t = tmp_path / "targets.tsv"
    t.write_text(f"{cell}\tx\tarea_bit\tci\tx1\tum2\twhy\n")
    figs = os.path.join(CASES, "figures.tsv") if cell == "bits>1" else MB_FILES[1]
    p = run("report", "--targets", str(t), "--figures", figs, "--cells", "ardef_sc__aa_1")
    assert p.returncode == 2 and named in p.stderr, p.stderr


def test_area_and_energy_are_per_bit():
    f = {"area": 55.0, "area_bit": 27.5, "e_bit": 12.0, "cq_rising_r": 0.4, "cq_rising_r@Q1": 0.4,
         "setup_rising_r": 0.1, "setup_rising_r@Q0": 0.1}
    d = targets.derived(f)
    assert d["area_bit"] == 27.5 and d["e_bit"] == 12.0 and d["setup_worst"] == 0.1 and d["clkq_worst"] == 0.4
