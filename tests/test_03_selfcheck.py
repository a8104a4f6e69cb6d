"""Level 3: the self-checking counter (benches/selfcheck, Ribas et al. section III) on the
RC-extracted netlist of every cell of the list: each good cell runs every step and writes full
coverage tables; each cell's planted-fault copy fails and the deck names the step (`make selfcheck
selfcheck-fault`, which records both gates on every cell). The deck's checker, the fault target and
the retention bench fail where they must (on the list's first cell: they are the same for every cell);
a cell that is not dual-edge is refused by name.
Multi-bit cells: the counter places its bits in the instances from the cell's pins (bits of one
instance share SET_B/RESET_B); the model, the pairing, the coverage and the deck are checked on a
two-bit pin list and, in the simulator, on a two-bit stand-in made of two copies of the list's
first cell (bit 1 the planted-fault copy for the fault runs), so CI covers multi-bit decks before
a multi-bit cell is on the list. Single-bit cells keep the schedule of tests/cases/selfcheck_schedule_1bit.tsv.
The retention gate's terms (the retention step against SC_MARGIN x the slowest loss, the loss on the
planted-fault node, a good cell's losses) each have a case just past their limit and one just inside
(retention.judge on given losses, and on each cell's measured planted-fault losses)."""
import json
import os
import re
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
import retention  # noqa: E402
from ardef_common import ArdefError, cell_pins, cells, corner, corners, pin_roles  # noqa: E402

CELLS = cells()
CELL = CELLS[0]                           # for the checks that are the same for every cell
HOT = "tt_125C_1v80"                      # SC_CORNER: the retention corner
GOOD_CORNERS = [HOT] + [c for c, v in corners().items() if v["ci"] and c != HOT]
GOOD_NET = os.path.join(ROOT, "build", "cells", CELL, "extract", f"{CELL}_rc.spice")
FAULT_NET = os.path.join(ROOT, "build", "fault", CELL, "extract", f"{CELL}_rc.spice")
TWO_PINS = ["CLK", "D0", "D1", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q0", "Q1"]
TWO = sc_model.Layout(pin_roles("two-bit case", TWO_PINS)["bits"])     # a two-bit pin list
SCHED_1BIT = os.path.join(ROOT, "tests", "cases", "selfcheck_schedule_1bit.tsv")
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
        assert res["steps"] == res["total_steps"] == len(
            sc_model.build_schedule(layout=deck.cell_layout(cell)).steps)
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


def _fake_run(path, sched, upto, result, wrong_at=None, bit=0):
    """Write trace.txt/result.txt as the deck would, Q of counter bit `bit` (0-based) flipped at step wrong_at."""
    vdd, lines = 1.8, []
    for st in sched.steps[:upto + 1]:
        q = list(st["q"])
        if st["index"] == wrong_at:
            q[bit] ^= 1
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


# ---------------- multi-bit cells: model, pairing, coverage, deck (no simulator) ----------------

def _sched_rows(sched):
    """The schedule as the rows of tests/cases/selfcheck_schedule_1bit.tsv."""
    b = lambda t: "".join(str(x) for x in reversed(t))  # noqa: E731
    return ["\t".join([str(st["index"]), st["name"], st["kind"], str(st["clk"]), b(st["s"]), b(st["r"]),
                      b(st["q"]), b(st["d"]), repr(st["dur"])]) for st in sched.steps]


@pytest.mark.parametrize("cell", [c for c in CELLS if len(cell_pins(c)["bits"]) == 1])
def test_single_bit_cells_keep_their_schedule(cell):
    """A single-bit cell's counter is the one of before multi-bit cells: four instances, same steps."""
    layout = deck.cell_layout(cell)
    want = [ln for ln in open(SCHED_1BIT).read().splitlines() if ln and not ln.startswith("#")]
    assert layout.m == 4 and _sched_rows(sc_model.build_schedule(layout=layout)) == want
    assert [layout.label(i) for i in range(4)] == ["1", "2", "3", "4"]


def test_two_bit_pairing_follows_the_jumps():
    """Counter bits 1, 3 in F1 and 2, 4 in F2 (S[4,2] R[3,1] of Table III): bit 1 and 2 on Q0."""
    assert TWO.m == 2
    assert [(TWO.inst(i), TWO.pos(i)) for i in range(4)] == [(0, 0), (1, 0), (0, 1), (1, 1)]
    assert [TWO.label(i) for i in range(4)] == ["1.Q0", "2.Q0", "1.Q1", "2.Q1"]
    assert TWO.members(0) == [0, 2] and TWO.members(1) == [1, 3]


def test_two_bit_schedule_shares_set_reset_and_checks_every_bit():
    sched = sc_model.build_schedule(layout=TWO)
    for st in sched.steps:
        assert len(st["q"]) == 4 and len(st["sl"]) == len(st["rl"]) == 2
        for i in range(4):      # every counter bit follows its instance's lines
            assert st["s"][i] == st["sl"][TWO.inst(i)] and st["r"][i] == st["rl"][TWO.inst(i)]
        if st["index"]:         # and the golden model: set wins, then reset, then a CLK edge loads D
            pv = sched.steps[st["index"] - 1]
            edge = pv["clk"] != st["clk"]
            assert st["q"] == tuple(sc_model.flop_next(pv["q"][i], pv["d"][i], st["s"][i], st["r"][i], edge)
                                    for i in range(4))
    # the set-wins block moves both bits of F2 (counter bits 2 and 4) together
    both = [st for st in sched.steps if st["name"] == "F2 set on (reset on)"]
    assert both and all(st["q"][1] == st["q"][3] == 1 for st in both)
    cnt = sc_model.summary(*sc_model.coverage(sched.steps, [TWO.label(i) for i in range(4)]))
    assert cnt["a"] == (20, 20) and cnt["b"] == (20, 20)


def test_two_bit_schedule_holds_both_values_on_every_cell_bit_at_both_clk_levels():
    """A retention step for each cell bit and CLK level, where one bit of that cell bit holds 1 against
    D = 0 and another holds 0 against D = 1 (a cut feedback loses one of them)."""
    for layout in (sc_model.Layout(), TWO):
        sched = sc_model.build_schedule(layout=layout)
        for p in range(len(layout.bits)):
            for clk in (0, 1):
                seen = set()
                for st in sched.steps:
                    if st["kind"] == "hold" and st["clk"] == clk:
                        seen |= {(st["q"][i], st["d"][i]) for i in range(4) if layout.pos(i) == p}
                assert {(1, 0), (0, 1)} <= seen, (layout.bits, p, clk)
    assert [s["kind"] for s in sc_model.build_schedule(layout=TWO).steps].count("hold") == 4


def test_layouts_that_do_not_fit_are_refused():
    with pytest.raises(ArdefError, match="a cell of 4 bits does not fit"):
        sc_model.Layout([(f"D{i}", f"Q{i}") for i in range(4)])
    with pytest.raises(ArdefError, match="a cell of 3 bits does not fit"):
        sc_model.Layout([(f"D{i}", f"Q{i}") for i in range(3)])
    sc = sc_model.Schedule(layout=TWO)      # F1 holds counter bits 1 and 3: no set and reset at once
    with pytest.raises(ArdefError, match="F1 would get set and reset at once"):
        sc.jump(sets=(1, 2), resets=(3,))
    assert deck.drives_pins("x", TWO_PINS) and deck.drives_pins("x", deck.PINS)
    assert not deck.drives_pins("x", [p for p in TWO_PINS if p != "Q1"])
    assert not deck.drives_pins("x", [p for p in deck.PINS if p != "SET_B"])


def test_two_bit_deck_places_bits_and_lines(tmp_path):
    net = tmp_path / "two.spice"
    net.write_text(".subckt twobit " + " ".join(TWO_PINS) + "\n.ends\n")
    sched = sc_model.build_schedule(layout=TWO)
    deck.write_deck(str(tmp_path / "d.cir"), sched, str(net), "twobit", corner(HOT), "/kit", "sky130A")
    text = (tmp_path / "d.cir").read_text()
    assert "\nX1 clk d1 d3 rb1 sb1 vgnd vgnd vpwr vpwr q1 q3 twobit\n" in text
    assert "\nX2 clk d2 d4 rb2 sb2 vgnd vgnd vpwr vpwr q2 q4 twobit\n" in text
    assert text.count("\nVSB") == text.count("\nVRB") == 2 and "\nX3 " not in text
    assert all(f"\nVEX{i} " in text and f"\nBD{i} " in text for i in range(1, 5))    # every bit checked
    assert "meas tran sb3v find v(sb1) at=$tc" in text and "meas tran q4v find v(q4) at=$tc" in text
    net.write_text(".subckt twobit " + " ".join(p for p in TWO_PINS if p != "Q1") + "\n.ends\n")
    with pytest.raises(ArdefError, match="lacks pins Q1"):
        deck.write_deck(str(tmp_path / "d.cir"), sched, str(net), "twobit", corner(HOT), "/kit", "sky130A")


def test_two_bit_verdict_names_the_wrong_bit_and_coverage_counts_every_bit(tmp_path):
    """A wrong value on one bit of one instance (counter bit 3 = F1's Q1) at step 12."""
    sched = sc_model.build_schedule(layout=TWO)
    last = len(sched.steps) - 1
    _fake_run(tmp_path, sched, last, f"PASS {last + 1}")
    res, trace = selfcheck.verdict(str(tmp_path), 0, sched, 1.8)
    assert res["status"] == "pass" and len(trace) == last + 1
    cnt = report.write_coverage(str(tmp_path), trace, dict(res, cell="twobit", label="good", corner=HOT), TWO)
    assert cnt["a"] == (20, 20) and cnt["b"] == (20, 20)
    bits = report.bit_coverage(trace, TWO)
    assert list(bits) == ["Q0", "Q1"] and all(bits[q]["a"][0] > 0 and bits[q]["b"][0] > 0 for q in bits)
    fns = {ln.split("\t")[-1].strip() for ln in open(tmp_path / "coverage.tsv") if ln[:2] in ("a\t", "b\t")}
    assert {"1.Q0", "2.Q0", "1.Q1", "2.Q1"} <= fns
    assert "| Q1 | " in (tmp_path / "coverage.md").read_text()
    _fake_run(tmp_path, sched, 12, "FAIL 12 1e-9", wrong_at=12, bit=2)
    res, trace = selfcheck.verdict(str(tmp_path), 1, sched, 1.8)
    assert res["status"] == "fail" and res["step"] == 12 and len(trace) == 12
    assert res["wrong_bits"] == ["counter bit 3 = F1.Q1"] and "F1.Q1" in res["message"]


def test_fault_node_is_read_from_the_schematic(tmp_path):
    sch, net = tmp_path / "sch.spice", tmp_path / "net.spice"
    sch.write_text("* Planted-fault node: AL1, the storage node of bit 1\n.subckt twobit CLK\n.ends\n")
    net.write_text(".subckt twobit CLK\nM1 AL1 CLK VGND VGND n\n.ends\n")
    assert retention.fault_node("twobit", str(net), str(sch)) == ("AL1", "AL1", "planted-fault node AL1")
    net.write_text(".subckt twobit CLK\nM1 AL1.n1 CLK VGND VGND n\n.ends\n")
    named, node, why = retention.fault_node("twobit", str(net), str(sch))
    assert named == "AL1" and node is None and "not a net of the netlist" in why
    sch.write_text(".subckt twobit CLK\n.ends\n")
    assert retention.fault_node("twobit", str(net), str(sch))[:2] == (None, None)
    ok, msg = retention.judge({"H1 Q1": 2e-5, "H1 Q0": None}, "fault", 1e-3, 3, 1e-2, "AL1", {"H1": None})
    assert not ok and "node AL1: held in every case" in msg
    ok, msg = retention.judge({"H1 Q1": 2e-5, "H1 Q0": None}, "fault", 1e-3, 3, 1e-2, "AL1", {"H1": 1.9e-5})
    assert ok and "H1: lost after 19.0 us" in msg
    assert not retention.judge({"H1 Q0": None}, "good", 1e-3, 3, 1e-2, "AL1", {"H1": 1e-4})[0]


# ---------------- the retention gate's limits (issue 16): each term just past and just inside ----------------
# judge() of retention.py on given losses: the margin term (retention step >= SC_MARGIN x the slowest
# Q loss) exactly at SC_MARGIN and one part in a million under it, and the node term (a loss on the
# planted-fault node, when the netlist has it) with the node lost in one case only and in none; the
# good side with one value lost. Losses are powers of two seconds, so that SC_MARGIN x a loss is exact.

SC_MARGIN = float(re.search(r"^SC_MARGIN\s*\?=\s*(\S+)", open(os.path.join(ROOT, "mk", "selfcheck.mk")).read(),
                            re.M).group(1))
UNDER = 1 - 1e-6                          # just under a limit, relatively
LOSS = 2.0 ** -15                         # a loss time of about 30.5 us
WINDOW = 1e-2


def _losses(**lost):
    """Loss times of the four cases, None (held) where not given."""
    return {name: lost.get(name) for name, _, _ in retention.CASES}


def test_retention_limit_margin_is_the_benchs():
    # the gate's margin (make) is the bench's own default: neither alone can be loosened
    args = retention.parse_args(["--cell", CELL, "--netlist", "x", "--run-dir", "x", "--expect", "fault"])
    assert SC_MARGIN == args.margin and SC_MARGIN > 1


@pytest.mark.parametrize("ratio,ok", [(1.0, True), (UNDER, False)])
def test_retention_limit_margin(ratio, ok):
    # the slowest of two losses sets the limit; the other loss alone would pass at this step
    hold = SC_MARGIN * LOSS * ratio
    got, msg = retention.judge(_losses(H1=LOSS, L1=LOSS * 0.75), "fault", hold, SC_MARGIN, WINDOW)
    assert got is ok, msg
    assert retention.judge(_losses(L1=LOSS * 0.75), "fault", hold, SC_MARGIN, WINDOW)[0]


@pytest.mark.parametrize("node_lost,ok", [(("L1",), True), ((), False)])
def test_retention_limit_node_loss(node_lost, ok):
    # the margin met exactly; the named node lost in one case passes, held in every case fails
    loss = _losses(H1=LOSS)
    nloss = _losses(**{k: LOSS for k in node_lost})
    got, msg = retention.judge(loss, "fault", SC_MARGIN * LOSS, SC_MARGIN, WINDOW, "AL1", nloss)
    assert got is ok, msg
    assert retention.judge(loss, "fault", SC_MARGIN * LOSS * UNDER, SC_MARGIN, WINDOW, "AL1", nloss)[0] is False


@pytest.mark.parametrize("lost,ok", [({}, True), ({"L0": WINDOW}, False)])
def test_retention_limit_good_cell(lost, ok):
    # a good cell holds every value for the window: one value lost at the window's end fails
    got, msg = retention.judge(_losses(**lost), "good", 1e-3, SC_MARGIN, WINDOW)
    assert got is ok, msg
    assert retention.judge(_losses(**lost), "good", 1e-3, SC_MARGIN, WINDOW, "AL1", _losses(H1=WINDOW))[0] is False


@pytest.mark.parametrize("cell", CELLS)
def test_retention_gate_on_the_measured_loss(runs, cell):
    # the planted-fault run's own losses: a retention step of exactly SC_MARGIN x its slowest loss
    # passes, one part in a million shorter fails
    js = json.load(open(os.path.join(_run(cell), HOT, "hold-fault", "retention.json")))
    worst = max(v for v in js["loss_s"].values() if v is not None)
    node = js.get("node") if js.get("node_in_netlist") else None
    assert js["margin"] == SC_MARGIN, js["margin"]
    for ratio, ok in ((1.0, True), (UNDER, False)):
        got, msg = retention.judge(js["loss_s"], "fault", SC_MARGIN * worst * ratio, SC_MARGIN, js["window_s"],
                                   node, js.get("node_loss_s"))
        assert got is ok, (cell, ratio, msg)


# ---------------- multi-bit decks in the simulator: a two-bit stand-in ----------------

def _stand_in(path, faulty_bit=None):
    """A two-bit cell made of two copies of CELL's extracted netlist sharing CLK, SET_B and RESET_B;
    bit faulty_bit is CELL's planted-fault extraction instead."""
    ports = deck.subckt_ports(GOOD_NET, CELL)
    text = open(GOOD_NET).read()
    if faulty_bit is not None:
        text += re.sub(rf"^(\.subckt\s+){CELL}\b", rf"\g<1>{CELL}_fault", open(FAULT_NET).read(),
                       flags=re.M | re.I)
    out = [text, ".subckt twobit " + " ".join(TWO_PINS)]
    for b in (0, 1):
        sub = CELL + ("_fault" if b == faulty_bit else "")
        out.append(f"X{b} " + " ".join(f"{p}{b}" if p in ("D", "Q") else p for p in ports) + f" {sub}")
    path.write_text("\n".join(out + [".ends", ""]))
    return str(path)


@pytest.fixture(scope="module")
def two_bit(runs, tmp_path_factory):
    """Good, wrong-expected and fault counter runs and the fault retention run of the stand-in, two at a time."""
    d = tmp_path_factory.mktemp("two_bit")
    good, bad = _stand_in(d / "good.spice"), _stand_in(d / "fault.spice", faulty_bit=1)
    cor = corner(HOT)
    wrong = sc_model.build_schedule(layout=TWO)
    q = list(wrong.steps[5]["q"])
    q[2] ^= 1                                 # counter bit 3 = F1's Q1
    wrong.steps[5]["q"] = tuple(q)
    scheds = dict(good=(sc_model.build_schedule(layout=TWO), good), wrong=(wrong, good),
                  fault=(sc_model.build_schedule(layout=TWO), bad))
    for k, (sch, net) in scheds.items():
        selfcheck.prepare(str(d / k), sch, net, "twobit", cor)
    run = dict(cell="twobit", corner=cor, netlist=bad, layout=TWO, expect="fault", hold=1e-3, margin=3, window=1e-2)
    fn = retention.prepare(str(d / "ret"), bad, "twobit", cor, run["window"], TWO, schematic=bad)
    jobs = [(k, ["ngspice", "-b", "selfcheck.cir"], "ngspice.log") for k in scheds]
    jobs.append(("ret", ["ngspice", "-b", "retention.cir"], "retention.log"))
    rcs, live = {}, []
    for k, cmd, log in jobs:
        while len(live) >= max(1, min(2, len(os.sched_getaffinity(0)))):
            kk, pr = live.pop(0)
            rcs[kk] = pr.wait()
        live.append((k, subprocess.Popen(cmd, cwd=str(d / k), stdout=open(d / k / log, "w"),
                                         stderr=subprocess.STDOUT)))
    for kk, pr in live:
        rcs[kk] = pr.wait()
    out = {k: selfcheck.verdict(str(d / k), rcs[k], sch, cor["vdd"]) for k, (sch, _) in scheds.items()}
    out["ret"] = retention.evaluate(str(d / "ret"), rcs["ret"], run, fn) + (
        json.load(open(d / "ret" / "retention.json")),)
    return out


def test_two_bit_stand_in_passes_every_step(two_bit):
    res, trace = two_bit["good"]
    assert res["status"] == "pass" and res["steps"] == len(trace) == len(sc_model.build_schedule(layout=TWO).steps)
    cnt = sc_model.summary(*sc_model.coverage(trace, [TWO.label(i) for i in range(4)]))
    assert cnt["a"] == (20, 20) and cnt["b"] == (20, 20)


def test_two_bit_deck_stops_at_a_wrong_expected_bit(two_bit):
    res, trace = two_bit["wrong"]
    assert res["status"] == "fail" and res["step"] == 5 and len(trace) == 5, res
    assert res["wrong_bits"] == ["counter bit 3 = F1.Q1"]


def test_two_bit_planted_fault_in_bit_1_stops_at_its_retention_step(two_bit):
    res, trace = two_bit["fault"]
    sched = sc_model.build_schedule(layout=TWO)
    assert res["status"] == "fail", res
    st = sched.steps[res["step"]]
    assert st["kind"] == "hold" and st["clk"] == 1                # latch L of bit 1 loses while CLK is high
    assert res["wrong_bits"] and all(b.endswith(".Q1") for b in res["wrong_bits"])
    code, msg, js = two_bit["ret"]
    lost = {k for k, v in js["loss_s"].items() if v is not None}
    assert code == 0 and js["ok"] and lost and all(k.endswith(" Q1") for k in lost), msg
    assert len(js["loss_s"]) == 8 and js["hold_s"] >= 3 * max(js["loss_s"][k] for k in lost)
