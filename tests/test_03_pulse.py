"""Level 3: the pulse margin of every pulsed cell (benches/pulse, mk/pulse.mk).

`make pulse` measures, on each pulsed cell's R+C extraction at the CI corners, the pulse its own
generator makes at the latch's clock node and the narrowest ideal pulse applied there with which the
latch still captures both values; the gate is margin >= ratio_min (benches/pulse/settings.tsv).
Failing cases: the limit just past ratio_min on each side, a missing pulse, a latch that never captures,
a copy of the cell's netlist with a load on the pulse node (a weakened pulse), a committed report that
differs from the measurement, and bad input (unknown cell, a cell without a pulse, nokit, a netlist
without the node, an unknown corner).
"""
import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "pulse"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import pulse  # noqa: E402
import pulse_report as report  # noqa: E402

PY = os.environ.get("PYTHON_EXE", sys.executable)
PULSED = [r["cell"] for r in ac.cell_list() if r["pulse"] != "-"]
PLAIN = [r["cell"] for r in ac.cell_list() if r["pulse"] == "-"]
CI = [n for n, c in ac.corners().items() if c["ci"]]
RUN = os.path.join(ROOT, "build", "pulse")
# a load on the pulse node that weakens the pulse below the gate (measured on the reference schematic of the
# pulsed latch at tt: 3 fF left a 1.54 margin, 5 fF a pulse that no longer swings 20-80 %)
DAMAGE_CAP = "10f"


def make(*targets):
    """Run make in the repository; (rc, output)."""
    r = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True, timeout=3600)
    return r.returncode, r.stdout + r.stderr


def bench(*args, env=None):
    """Run benches/pulse/pulse.py; the completed process."""
    return subprocess.run([PY, os.path.join(ROOT, "benches", "pulse", "pulse.py"), *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def result(cell, corner):
    """The result `make pulse` wrote."""
    return json.load(open(os.path.join(RUN, cell, corner, "pulse.json")))


@pytest.fixture(scope="module")
def gate():
    """`make pulse` once for the module, its corners side by side (one ngspice each)."""
    return make(f"-j{len(os.sched_getaffinity(0))}", "pulse")


def test_every_cell_of_the_list_is_pulsed_or_not():
    assert PULSED, "no pulsed cell in cells/cells.tsv"
    assert set(PULSED) | set(PLAIN) == set(ac.cells())


@pytest.mark.parametrize("cell", PULSED)
def test_gate_passes_on_every_pulsed_cell(gate, cell):
    rc, out = gate
    assert rc == 0, out
    s = pulse.settings()
    for k in CI:
        r = result(cell, k)
        assert r["ok"] and r["margin"] >= s["ratio_min"], r
        assert r["width_rise_ns"] > 0 and r["width_fall_ns"] > 0
        # the R+C netlist splits the node: the pulse is measured at the node and its gate terminals
        assert len(r["nodes"]) >= 3 and r["width_ns"] == min(min(v) for v in r["nodes"].values())
        assert 0 < r["capture_ns"] == max(r["capture_q1_ns"], r["capture_q0_ns"]) < r["width_ns"]
    assert os.path.isfile(os.path.join(ROOT, "build", "gates", "pulse", f"{cell}.ok"))


@pytest.mark.parametrize("cell", PULSED)
def test_limit_just_past_on_each_side(gate, cell):
    for k in CI:
        r = result(cell, k)
        real, cap = r["width_ns"], r["capture_ns"]
        m = real / cap
        assert pulse.judge(real, cap, m * (1 - 1e-3))[0]
        assert not pulse.judge(real, cap, m * (1 + 1e-3))[0]
    assert not pulse.judge(0.0, 0.05, 1.5)[0]
    assert not pulse.judge(0.15, None, 1.5)[0]


@pytest.mark.parametrize("cell", PULSED)
def test_ratio_min_just_past_the_margin_fails_the_bench(gate, cell, tmp_path):
    """The command line judges against --ratio-min: 0.1 % above the measured margin fails, 0.1 % below
    passes (the result `make pulse` stored, judged again: --stored); without a stored result it is named."""
    r = result(cell, CI[0])
    run = os.path.join(RUN, cell, CI[0])
    for k, rc, word in ((1.001, 1, "FAIL"), (0.999, 0, "PASS")):
        p = bench("--cell", cell, "--corner", CI[0], "--run", run, "--stored", "--ratio-min", f"{r['margin'] * k:.6f}")
        assert p.returncode == rc and word in p.stdout, p.stdout + p.stderr
    assert result(cell, CI[0]) == r                    # the stored result is not rewritten
    p = bench("--cell", cell, "--corner", CI[0], "--run", str(tmp_path / "none"), "--stored")
    assert p.returncode == 2 and "no stored pulse result" in p.stderr, p.stdout + p.stderr


@pytest.mark.parametrize("cell", PULSED)
def test_weakened_pulse_is_caught(gate, cell, tmp_path):
    """A copy of the R+C netlist with a load on the pulse node inside the cell fails the gate."""
    node = ac.cell_info(cell)["pulse"]
    net = os.path.join(ROOT, "build", "cells", cell, "extract", f"{cell}_rc.spice")
    text = open(net).read()
    bad = re.sub(r"(?m)^\.ends", f"Cdamage {node} VGND {DAMAGE_CAP}\n.ends", text, count=1)
    assert bad != text
    p_net = tmp_path / "damaged.spice"
    p_net.write_text(bad)
    p = bench("--cell", cell, "--corner", CI[0], "--netlist", str(p_net), "--run", str(tmp_path / "run"))
    assert p.returncode == 1, p.stdout + p.stderr
    assert "FAIL" in p.stdout


@pytest.mark.parametrize("cell", PULSED)
def test_liberty_clk_pulse_width_reflects_the_shortest_capture(gate, cell):
    """The committed Liberty's CLK min_pulse_width (high, low) lies within the checked range at each CI
    corner; halved or doubled, or just under the shortest failing pulse, it is caught."""
    s = pulse.settings()
    for k in CI:
        r = result(cell, k)
        assert r["mpw_ok"], r
        for lvl in ("high", "low"):
            lib_w = r[f"lib_mpw_{lvl}_ns"]
            br = (r[f"clk_{lvl}_capture_lo_ns"], r[f"clk_{lvl}_capture_ns"])
            assert pulse.judge_mpw(lib_w, br, s["mpw_ratio_max"])[0]
            assert not pulse.judge_mpw(lib_w / 2, br, s["mpw_ratio_max"])[0]
            assert not pulse.judge_mpw(lib_w * 2, br, s["mpw_ratio_max"])[0]
            assert not pulse.judge_mpw(br[0], br, s["mpw_ratio_max"])[0]
            assert not pulse.judge_mpw(br[1] * s["mpw_ratio_max"] * 1.001, br, s["mpw_ratio_max"])[0]
            assert not pulse.judge_mpw(lib_w, None, s["mpw_ratio_max"])[0]


def test_capture_search_helpers():
    assert pulse.first_pass([1, 2, 3, 4], [False, False, True, True]) == 2
    assert pulse.first_pass([1, 2, 3], [False, False, False]) is None
    with pytest.raises(ac.ArdefError, match="not monotone"):
        pulse.first_pass([1, 2, 3], [True, False, True])
    tri = pulse.trapezoid(1.0, 0.01, 0.04, 0.04, 1.8)
    assert len(tri) == 4 and tri[2][1] < 1.8
    trap = pulse.trapezoid(1.0, 0.2, 0.04, 0.04, 1.8)
    assert [p[1] for p in trap] == [0, 0, 1.8, 1.8, 0] and abs(trap[1][0] - 0.98) < 1e-12


@pytest.mark.parametrize("cell", PULSED)
def test_committed_report_agrees_and_a_change_is_caught(gate, cell, tmp_path):
    rc, out = make("pulse-report-check")
    assert rc == 0, out
    text = open(os.path.join(ROOT, "reports", "pulse.md")).read()
    r = result(cell, CI[0])
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {cell} | {CI[0]} |"))
    old = f"{r['width_rise_ns']:.3f}"
    new = f"{r['width_rise_ns'] * 1.02:.3f}"
    assert old in row
    bad = tmp_path / "pulse.md"
    bad.write_text(text.replace(row, row.replace(old, new, 1)))
    assert report.check(str(bad), RUN)
    with pytest.raises(ac.ArdefError, match="not found"):
        report.check(str(tmp_path / "none.md"), RUN)


def test_unmet_rows_of_a_failing_corner():
    r = dict(cell="ardef_sc__x_1", corner="tt_027C_1v80", node="P", ratio_min=1.5, margin=1.2, ok=False)
    rows = report.unmet_rows([r, dict(r, corner="ss_n40C_1v60", margin=1.7, ok=True)])
    assert rows == ["pulse ardef_sc__x_1 tt_027C_1v80: pulse margin at the latch's clock node P\t>= 1.5\t1.20"]


def test_bad_input_is_named(tmp_path):
    p = bench("--cell", "ardef_sc__nosuch_1", "--corner", CI[0])
    assert p.returncode == 2 and "unknown cell 'ardef_sc__nosuch_1'" in p.stderr
    if PLAIN:
        p = bench("--cell", PLAIN[0], "--corner", CI[0])
        assert p.returncode == 2 and "not a pulsed cell" in p.stderr
    cell = PULSED[0]
    p = bench("--cell", cell, "--corner", "tt_999C_9v99", "--run", str(tmp_path / "c"))
    assert p.returncode == 2 and "tt_999C_9v99" in p.stderr
    p = bench("--cell", cell, "--corner", CI[0], "--node", "NOSUCH", "--run", str(tmp_path / "n"))
    assert p.returncode == 2 and "no node 'NOSUCH'" in p.stderr
    p = bench("--cell", cell, "--corner", CI[0], "--netlist", str(tmp_path / "none.spice"), "--run", str(tmp_path / "m"))
    assert p.returncode == 2 and "netlist not found" in p.stderr
    p = bench("--cell", cell, "--corner", CI[0], env=dict(os.environ, PDK="nokit"))
    assert p.returncode == 2 and "nokit" in p.stderr
    assert not os.path.exists(tmp_path / "c" / "pulse.json")


def test_decks_drive_and_read_every_bit_of_a_multi_bit_cell():
    """Pin-aware decks (no ngspice): on the frozen two-bit netlist of tests/cases every data pin is
    driven and every Q loaded and read; a width captures only when every Q took the new value."""
    sys.path.insert(0, os.path.join(ROOT, "benches", "indep"))
    import spicerun
    net = os.path.join(ROOT, "tests", "cases", "ardef_sc__tgdetbb2_1_indep_case.spice")
    cell = os.path.basename(net)[:-len("_indep_case.spice")]
    pins = spicerun.subckt_pins(net, cell)
    assert pins.bits == [("D0", "Q0"), ("D1", "Q1")]
    s = pulse.settings()
    w, _ = pulse.width_deck(cell, CI[0], net, pins, ["CKP"], s)
    assert all(x in w for x in ("Vd_d0 d0_w 0", "Vd_d1 d1_w 0", "Cq_q0 q0_w 0", "Cq_q1 q1_w 0"))
    grids = {0: [1e-10], 1: [1e-10]}
    c, vdd = pulse.capture_deck(cell, CI[0], net, pins, s, pulse.clock_stimulus(1, s, 1.8), grids, "clock high")
    for q in (0, 1):
        for o in ("q0", "q1"):
            assert f"meas tran q{q}_0_{o} FIND v({o}_{q}_0)" in c and f"Vd_{q}_0_d{o[1]} d{o[1]}_{q}_0 0" in c
    log = "\n".join(f"s{q}_0_{o} = {q * vdd:g}\nq{q}_0_{o} = {(1 - q) * vdd:g}" for q in (0, 1) for o in ("q0", "q1"))
    assert pulse.captured(log, grids, vdd, s, pins) == {0: [True], 1: [True]}
    stuck = log.replace(f"q0_0_q1 = {vdd:g}", "q0_0_q1 = 0")          # bit 1 kept its value
    assert pulse.captured(stuck, grids, vdd, s, pins) == {0: [False], 1: [True]}
