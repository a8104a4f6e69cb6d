"""The design targets of each cell (char/targets.tsv) against the figures (reports/figures.tsv):
the unmet list holds exactly the targets not met; the figures of our cell at the CI corners are the
committed Liberty's; the checker's cases sit just inside and just past every kind of limit."""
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


def test_committed_unmet_rows_are_the_targets_not_met():
    p = run("check")
    assert p.returncode == 0, p.stdout + p.stderr
    assert " rows ok" in p.stdout


def test_figures_of_our_cell_are_the_committed_liberty():
    """reports/figures.tsv at each CI corner = the figures read now from lib/ (6 digits)."""
    figs = targets.read_figures(targets.FIGURES)
    cfg = bench.load_settings(os.path.join(ROOT, "char", "settings.tsv"))
    s, c = cfg["figures_slew"], cfg["figures_load"]
    ci = [k for k, v in ac.corners().items() if v["ci"]]
    for corner in ci:
        cell = lp.cell(lp.read(os.path.join(ROOT, "lib", f"ardef_sc__{corner}.lib")), figures.OURS)
        now = figures.figures(cell, s, c, s)
        have = figs[(figures.OURS, corner)]
        assert set(now) == set(have), corner
        for k, v in now.items():
            assert have[k] == pytest.approx(v, rel=1e-5, abs=1e-9), (corner, k)


def test_cases_just_inside_pass_just_past_fail():
    res = targets.judge(os.path.join(CASES, "targets.tsv"), os.path.join(CASES, "figures.tsv"))
    verdict = {(tid, c): met for _, tid, c, _, _, _, _, met in res}
    ids = ("area", "clkq", "balance", "hold", "setup", "energy")
    assert all(verdict[(t, "tt_027C_1v80")] for t in ids), verdict
    assert not any(verdict[(t, "ss_n40C_1v60")] for t in ids), verdict
    assert len(targets.rows(res)) == len(ids)


def test_check_catches_a_missing_and_a_stale_row(tmp_path):
    u = tmp_path / "unmet.tsv"
    shutil.copy(os.path.join(ROOT, "reports", "unmet.tsv"), u)
    args = ["--targets", os.path.join(CASES, "targets.tsv"), "--figures", os.path.join(CASES, "figures.tsv"),
            "--unmet", str(u)]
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
    p = run("report", "--targets", str(t), "--figures", os.path.join(CASES, "figures.tsv"))
    assert p.returncode == 2 and named in p.stderr
