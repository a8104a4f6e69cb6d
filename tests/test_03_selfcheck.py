"""Level 3: the self-checking counter (benches/selfcheck, Ribas et al. section III) on the
RC-extracted netlist of every cell of the list: each good cell runs every step and writes full
coverage tables; each cell's planted-fault copy fails and the deck names the step (`make selfcheck
selfcheck-fault`, which records both gates on every cell). The deck's checker, the fault target and
the retention bench fail where they must (on the list's first cell: they are the same for every cell);
a cell that is not dual-edge is refused by name."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "selfcheck"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import deck  # noqa: E402
import report  # noqa: E402
import sc_model  # noqa: E402
import selfcheck  # noqa: E402
from ardef_common import ArdefError, cells, corner, corners  # noqa: E402

CELLS = cells()
CELL = CELLS[0]                           # for the checks that are the same for every cell
HOT = "tt_125C_1v80"                      # SC_CORNER: the retention corner
GOOD_CORNERS = [HOT] + [c for c, v in corners().items() if v["ci"] and c != HOT]
GOOD_NET = os.path.join(ROOT, "build", "cells", CELL, "extract", f"{CELL}_rc.spice")
SC_PY = [os.environ.get("PYTHON_EXE", sys.executable), os.path.join(ROOT, "benches", "selfcheck", "selfcheck.py")]
RET_PY = SC_PY[:1] + [os.path.join(ROOT, "benches", "selfcheck", "retention.py")]


@pytest.fixture(scope="module")
def runs():
    """`make selfcheck selfcheck-fault` over every cell (jobs sized to the cores we may use): (rc, output)."""
    p = subprocess.run(["make", f"-j{len(os.sched_getaffinity(0))}", "selfcheck", "selfcheck-fault"], cwd=ROOT,
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return p.returncode, p.stdout


def _run(cell):
    """The cell's selfcheck run folder."""
    return os.path.join(ROOT, "build", "selfcheck", cell)


def _result(cell, corner_name, label):
    """result.json of one run folder."""
    return json.load(open(os.path.join(_run(cell), corner_name, label, "result.json")))


# ---------------- simulator runs through make ----------------

@pytest.mark.parametrize("cell", CELLS)
def test_good_cell_passes_every_step(runs, cell):
    rc, out = runs
    assert rc == 0, out
    for c in GOOD_CORNERS:
        res = _result(cell, c, "good")
        assert res["status"] == "pass", res
        assert res["steps"] == res["total_steps"] == len(sc_model.build_schedule().steps)
        assert res["netlist"] == os.path.join(ROOT, "build", "cells", cell, "extract", f"{cell}_rc.spice")
        assert f"selfcheck good {cell} {c}: PASS" in out
        log = open(os.path.join(_run(cell), c, "good", "ngspice.log")).read()
        assert f"SELFCHECK PASS steps {res['steps']}" in log


@pytest.mark.parametrize("cell", CELLS)
def test_coverage_tables_written_and_match_unmet(runs, cell):
    for c in GOOD_CORNERS:
        res = _result(cell, c, "good")
        md = open(os.path.join(_run(cell), c, "good", "coverage.md")).read()
        rows = [ln.split("\t") for ln in open(os.path.join(_run(cell), c, "good", "coverage.tsv"))
                if ln[:2] in ("a\t", "b\t", "c\t")]
        for t in "abc":
            got, total = res["coverage"][t]
            mine = [r for r in rows if r[0] == t]
            assert len(mine) == total
            assert sum(r[7] != "-" for r in mine) == got
        a, b = res["coverage"]["a"], res["coverage"]["b"]
        assert f"(a) steady states: {a[0]}/{a[1]}" in md and f"(b) single-input output transitions: {b[0]}/{b[1]}" in md
        # a run that passed every step reaches what the schedule was designed for: every row
        assert a == [20, 20] and b == [20, 20]
        unmet = open(os.path.join(ROOT, "reports", "unmet.tsv")).read()
        assert f"selfcheck {cell} {c} " not in unmet


@pytest.mark.parametrize("cell", CELLS)
def test_planted_fault_fails_and_names_the_step(runs, cell):
    rc, out = runs
    assert rc == 0, out
    res = _result(cell, HOT, "fault")
    assert res["status"] == "fail", res
    k = res["step"]
    assert 0 < k < res["total_steps"]
    assert f"selfcheck fault {cell} {HOT}: FAIL" in out
    assert f"wrong state at step {k} ({res['step_name']})" in out
    log = open(os.path.join(_run(cell), HOT, "fault", "ngspice.log")).read()
    assert f"SELFCHECK FAIL step {k} " in log
    assert res["coverage"]["b"][0] < 20          # coverage counts stop at the wrong state


@pytest.mark.parametrize("cell", CELLS)
def test_retention_step_exposes_the_cut_node(runs, cell):
    fault = json.load(open(os.path.join(_run(cell), HOT, "hold-fault", "retention.json")))
    lost = [v for v in fault["loss_s"].values() if v is not None]
    assert fault["cell"] == cell and fault["ok"] and lost and fault["hold_s"] >= fault["margin"] * max(lost)
    good = json.load(open(os.path.join(_run(cell), HOT, "hold-good", "retention.json")))
    assert good["ok"] and all(v is None for v in good["loss_s"].values())


def test_fault_target_fails_when_given_a_good_cell(runs, tmp_path):
    r = subprocess.run(SC_PY + ["--cell", CELL, "--netlist", GOOD_NET, "--corner", HOT, "--run-dir",
                                str(tmp_path / "sc"), "--label", "fault", "--expect-fail"], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "planted fault NOT detected" in r.stdout
    r = subprocess.run(RET_PY + ["--cell", CELL, "--netlist", GOOD_NET, "--corner", HOT, "--run-dir",
                                 str(tmp_path / "ret"), "--expect", "fault"], capture_output=True, text=True)
    assert r.returncode == 1 and "holds every value" in r.stdout, r.stdout + r.stderr


def test_deck_stops_at_a_wrong_expected_state(runs, tmp_path):
    """The deck's own checker, good netlist, one expected bit flipped at step 5: it must stop there."""
    sched = sc_model.build_schedule()
    q = list(sched.steps[5]["q"])
    q[2] ^= 1
    sched.steps[5]["q"] = tuple(q)
    cor = corner(HOT)
    selfcheck.prepare(str(tmp_path), sched, GOOD_NET, CELL, cor)
    rc, _ = selfcheck.run_ngspice(str(tmp_path))
    res, trace = selfcheck.verdict(str(tmp_path), rc, sched, cor["vdd"])
    assert rc == 1 and res["status"] == "fail" and res["step"] == 5, res
    assert len(trace) == 5


# ---------------- no simulator ----------------

def test_golden_schedule_reaches_full_coverage():
    sched = sc_model.build_schedule()
    steady, events = sc_model.coverage(sched.steps)
    cnt = sc_model.summary(steady, events)
    assert cnt["a"] == (20, 20) and cnt["b"] == (20, 20)
    kinds = [s["kind"] for s in sched.steps]
    assert sched.n >= 3 and kinds.count("hold") == 2
    assert {s["clk"] for s in sched.steps if s["kind"] == "hold"} == {0, 1}
    jumps = [s for s in sched.steps if s["name"].startswith("jump: ")]
    assert len(jumps) == 2 and all(any(j["s"]) and any(j["r"]) for j in jumps)


def test_coverage_falls_without_the_set_wins_steps():
    sc = sc_model.Schedule()
    sc.async_set("general reset off", reset_off=range(1, sc.n + 1))
    sc.count_to(5)
    sc.jump(sets=(2, 4), resets=(1, 3))
    sc.count_to(3)
    cnt = sc_model.summary(*sc_model.coverage(sc.steps))
    assert cnt["a"][0] < 20 and cnt["b"][0] < 20
    rows = report.unmet_rows(CELL, HOT, cnt)
    assert len(rows) == 2 and all(r.split("\t")[1].startswith("100%") for r in rows)


def _fake_run(path, sched, upto, result, wrong_at=None):
    """Write trace.txt/result.txt as the deck would, Q flipped at step wrong_at."""
    vdd, lines = 1.8, []
    for st in sched.steps[:upto + 1]:
        q = list(st["q"])
        if st["index"] == wrong_at:
            q[0] ^= 1
        v = [st["clk"]] + [1 - x for x in st["s"]] + [1 - x for x in st["r"]] + list(st["d"]) + q
        lines.append(f"trace {st['index']} 1e-9 " + " ".join(f"{x * vdd:g}" for x in v))
    (path / "trace.txt").write_text("\n".join(lines) + "\n")
    (path / "result.txt").write_text(result + "\n")


def test_verdict_reads_pass_fail_and_rejects_a_disagreeing_trace(tmp_path):
    sched = sc_model.build_schedule()
    last = len(sched.steps) - 1
    _fake_run(tmp_path, sched, last, f"PASS {last + 1}")
    assert selfcheck.verdict(str(tmp_path), 0, sched, 1.8)[0]["status"] == "pass"
    _fake_run(tmp_path, sched, 7, "FAIL 7 1e-9", wrong_at=7)
    res, trace = selfcheck.verdict(str(tmp_path), 1, sched, 1.8)
    assert res["status"] == "fail" and res["step"] == 7 and "step 7" in res["message"] and len(trace) == 7
    _fake_run(tmp_path, sched, last, f"PASS {last + 1}", wrong_at=9)
    assert selfcheck.verdict(str(tmp_path), 0, sched, 1.8)[0]["status"] == "error"


def test_unmet_rows_replaced_and_others_kept(tmp_path):
    p = tmp_path / "unmet.tsv"
    p.write_text("what\ttarget\tmeasured\nother thing\t1\t2\n")
    report.update_unmet(str(p), CELL, HOT, dict(a=(18, 20), b=(20, 20), c=(1, 60)))
    text = p.read_text()
    assert "other thing\t1\t2" in text
    assert f"selfcheck {CELL} {HOT} steady-state coverage\t100% (20/20)\t90% (18/20)" in text
    assert "transition" not in text
    report.update_unmet(str(p), CELL, HOT, dict(a=(20, 20), b=(20, 20), c=(1, 60)))
    assert p.read_text() == "what\ttarget\tmeasured\nother thing\t1\t2\n"


def test_bad_inputs_are_named(tmp_path):
    with pytest.raises(ArdefError, match="nosuch.spice"):
        deck.subckt_ports(str(tmp_path / "nosuch.spice"), CELL)
    bad = tmp_path / "noq.spice"
    bad.write_text(f".subckt {CELL} CLK D RESET_B SET_B VGND VNB VPB VPWR QQ\n.ends\n")
    with pytest.raises(ArdefError, match="lacks pins Q"):
        deck.instance_line(1, deck.subckt_ports(str(bad), CELL), str(bad), CELL)
    r = subprocess.run(SC_PY + ["--cell", CELL, "--netlist", str(bad), "--corner", "tt_999C", "--run-dir",
                                str(tmp_path / "r")], capture_output=True, text=True)
    assert r.returncode == 2 and "unknown corner 'tt_999C'" in r.stderr
    r = subprocess.run(SC_PY + ["--cell", "ardef_sc__nosuch_1", "--netlist", str(bad), "--run-dir", str(tmp_path / "r")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "unknown cell 'ardef_sc__nosuch_1'" in r.stderr


def test_a_cell_that_is_not_dual_edge_is_refused(monkeypatch):
    """The counter counts at both CLK edges: a cell of the list with edges 'rise' is refused by name."""
    import ardef_common
    rows = [dict(r) for r in ardef_common.cell_list()]
    rows[0]["edges"] = "rise"
    monkeypatch.setattr(ardef_common, "cell_list", lambda path=None: rows)
    with pytest.raises(ArdefError, match=f"cell '{CELL}' loads Q on CLK edges 'rise'"):
        deck.dual_edge_cell(CELL)
    rows[0]["edges"] = "both"
    assert deck.dual_edge_cell(CELL)["cell"] == CELL
