"""Verilog model vs ngspice (benches/vcompare): one stimulus, Q sampled in every slot.

Passing case, for every cell of the list: the cell's model (functional, and with a specify block
generated from the case Liberty) agrees with ngspice on its reference schematic at tt_027C_1v80 and
ss_n40C_1v60 in all 108 samples.
Failing cases: a rising-edge-only model and a reset-wins model (tests/cases, of the cell their
module names) disagree, in the slots where they should; an intermediate ngspice level and a Verilog X are failures; the command
line exits 1 on a wrong model. Bad input (unknown corner, missing netlist) is a named error.
Multi-bit cells (the cells of the list, and the two-bit cell of the derived test Liberty
tests/cases/ardef_sc__tgdetbb2_1_case.lib while it is not yet listed) run the same way with every bit
driven (odd bits with the complement of D) and every Q compared; a model with two bits' outputs
swapped fails exactly where the bits differ.
The real run on each cell's RC-extracted netlist is `make vcompare`.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "benches", "vcompare"), os.path.join(ROOT, "tools"),
                os.path.join(ROOT, "benches", "indep"), os.path.join(ROOT, "benches", "verilog")]
import libedit  # noqa: E402
import liberty  # noqa: E402
import stimulus as st  # noqa: E402
import vcompare as vc  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CELL2 = liberty.cell_of(os.path.join(CASES, "ardef_sc__tgdetbb2_1_case.lib"))   # the two-bit cell
CELLS = ac.cells() + [c for c in [CELL2] if c not in ac.cells()]
RISE_ONLY = [os.path.join(CASES, f) for f in sorted(os.listdir(CASES)) if f.endswith("_rise_only.v")][0]
RESET_WINS = [os.path.join(CASES, f) for f in sorted(os.listdir(CASES)) if f.endswith("_reset_wins.v")][0]
CASE_CELL = vc.module_of(RISE_ONLY)      # the cell the wrong models stand in for
CORNERS = ["tt_027C_1v80", "ss_n40C_1v60"]
RUN = os.path.join(ROOT, "build", "vcompare", "test_03_vcompare")
_SPICE = {}


def schematic(cell):
    """A cell's reference schematic (the LVS reference)."""
    return os.path.join(ROOT, "cells", cell, f"{cell}.spice")


def spice_of(cell):
    """ngspice samples of a cell's schematic at both CI corners (one run each, in parallel; once a session)."""
    if cell not in _SPICE:
        run = vc.spicerun.run_folder(os.path.join(RUN, cell))
        _SPICE[cell] = vc.run_spice(schematic(cell), cell, CORNERS, run, 5e-15, 0.1e-9)
    return _SPICE[cell]


@pytest.fixture(scope="module")
def spice():
    """ngspice samples of the schematic of the cell the wrong models stand in for."""
    return spice_of(CASE_CELL)


@pytest.fixture(scope="module")
def specify_dir(tmp_path_factory):
    """A folder holding, for every cell of the list, a specify file generated from the case Liberty."""
    d = tmp_path_factory.mktemp("spec")
    gen = os.path.join(ROOT, "benches", "verilog", "gen_specify.py")
    case = os.path.join(CASES, "ardef_sc__case_specify.lib")
    for cell in CELLS:
        lib, n = case, len(vc.schematic_pins(cell).bits)
        if n > 1:     # the one-bit case widened to the cell's bits
            lib = str(d / f"case_{cell}.lib")
            open(lib, "w").write(libedit.dump(libedit.widen(liberty.Library(case, liberty.cell_of(case)), n, cell)))
        p = subprocess.run([sys.executable, gen, "--lib", lib, "--out", str(d / f"{cell}.specify.vh")],
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
    return str(d)


def verilog(model, functional=True, inc=None):
    """Verilog samples of a model (own run folder per model)."""
    folder = vc.spicerun.run_folder(os.path.join(RUN, os.path.basename(model)[:-2] + ("_f" if functional else "_s")))
    return vc.run_verilog(model, folder, functional, inc)


@pytest.mark.parametrize("cell", CELLS)
def test_spice_levels_are_clean(cell):
    for c in CORNERS:
        assert set("".join(spice_of(cell)[c])) == {"0", "1"}, (c, spice_of(cell)[c])


@pytest.mark.parametrize("cell", CELLS)
def test_model_agrees_functional(cell):
    dpins = vc.schematic_pins(cell).d
    lines, bad = vc.compare(verilog(vc.model_of(cell)), spice_of(cell), dpins)
    assert bad == 0, "\n".join(ln for ln in lines if "MISMATCH" in ln)
    assert all(len(v) == len(dpins) for v in spice_of(cell)["tt_027C_1v80"])     # every bit sampled


@pytest.mark.parametrize("cell", CELLS)
def test_model_agrees_with_specify_delays(specify_dir, cell):
    lines, bad = vc.compare(verilog(vc.model_of(cell), False, specify_dir), spice_of(cell), vc.schematic_pins(cell).d)
    assert bad == 0, "\n".join(ln for ln in lines if "MISMATCH" in ln)


def test_neighbouring_bits_hold_different_data():
    w = st.bit_waveforms(["D0", "D1"])
    assert w["D0"] == st.waveforms()["D"] and [v for _, v in w["D1"]] == [1 - v for _, v in w["D0"]]
    spice = spice_of(CELL2)["tt_027C_1v80"]
    differ = [k for k, v in enumerate(spice) if v[0] != v[1]]
    assert len(differ) > st.N_SLOTS // 3, spice          # Q0 and Q1 differ wherever the clock decided


def test_model_with_bits_swapped_fails(tmp_path):
    """A copy of the two-bit model with Q0 and Q1 exchanged fails in every slot where the bits differ."""
    text = open(vc.model_of(CELL2)).read()
    assert "assign Q0 = " in text and "assign Q1 = " in text
    swapped = tmp_path / f"{CELL2}.v"
    swapped.write_text(text.replace("assign Q0 = ", "assign QX = ").replace("assign Q1 = ", "assign Q0 = ")
                       .replace("assign QX = ", "assign Q1 = "))
    folder = vc.spicerun.run_folder(str(tmp_path / "run"))
    spice = spice_of(CELL2)
    lines, bad = vc.compare(vc.run_verilog(str(swapped), folder, True), spice, ["D0", "D1"])
    differ = {k for k, v in enumerate(spice["tt_027C_1v80"]) if v[0] != v[1]}
    assert bad == len(differ) > 0
    assert {int(ln.split()[0]) for ln in lines[1:] if "MISMATCH" in ln} == differ

def test_rise_only_model_fails(spice):
    v = verilog(RISE_ONLY)
    lines, bad = vc.compare(v, spice)
    assert bad > 0
    # the falling edge at slot 16 takes D=1 in the cell; a rising-edge flop keeps 0
    assert v[17] == "0" and spice["tt_027C_1v80"][17] == "1"


def test_reset_wins_model_fails(spice):
    v = verilog(RESET_WINS)
    lines, bad = vc.compare(v, spice)
    assert bad > 0
    # slots 71-72 and 78-80: SET_B and RESET_B both low: the cell gives 1 (set wins); nowhere else
    assert v[71] == "0" and all(spice[c][71] == "1" for c in CORNERS)
    assert {int(ln.split()[0]) for ln in lines[1:] if "MISMATCH" in ln} == {71, 72, 78, 79, 80}


def test_intermediate_level_is_a_failure(spice):
    t = np.array([0.0, 1.0])
    mid = vc.classify(t, np.array([0.9, 0.9]), 1.8)
    assert set(mid) == {"m"}
    lines, bad = vc.compare(verilog(vc.model_of(CASE_CELL)), {"tt_027C_1v80": mid})
    assert bad == st.N_SLOTS


def test_verilog_x_is_a_failure(spice):
    v = ["x"] + verilog(vc.model_of(CASE_CELL))[1:]
    assert vc.compare(v, spice)[1] == 1


def test_stimulus_refuses_change_on_clock_edge(monkeypatch):
    monkeypatch.setattr(st, "EVENTS", st.EVENTS + [(8, "D", 1, "on an edge")])
    with pytest.raises(ValueError, match="CLK edge"):
        st.waveforms()


def cli(*args):
    """Run vcompare.py; completed process."""
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "vcompare", "vcompare.py"), *args],
                          capture_output=True, text=True)


def test_cli_exits_1_on_wrong_model():
    p = cli("--cell", CASE_CELL, "--netlist", schematic(CASE_CELL), "--corners", "tt_027C_1v80", "--functional",
            "--model", RISE_ONLY, "--run", RUN + "_cli")
    assert p.returncode == 1 and "FAIL" in p.stdout, p.stdout + p.stderr
    assert os.path.isfile(os.path.join(RUN + "_cli", "report.txt"))


@pytest.mark.parametrize("args,word", [
    (["--cell", CASE_CELL, "--netlist", schematic(CASE_CELL), "--corners", "xx_000C_0v00"], "xx_000C_0v00"),
    (["--cell", CASE_CELL, "--netlist", "no/such.spice"], "no/such.spice"),
    (["--cell", "ardef_sc__nosuch_1", "--netlist", schematic(CASE_CELL)], "ardef_sc__nosuch_1"),
])
def test_bad_input_is_named(args, word):
    p = cli(*args, "--functional", "--run", RUN + "_bad")
    assert p.returncode == 2 and word in p.stderr, p.stderr


def test_model_or_netlist_of_another_cell_is_named(tmp_path):
    other = tmp_path / "other.v"
    other.write_text(open(RISE_ONLY).read().replace(f"module {CASE_CELL} ", "module ardef_sc__other_1 "))
    p = cli("--cell", CASE_CELL, "--netlist", schematic(CASE_CELL), "--model", str(other), "--functional",
            "--run", str(tmp_path / "run"))
    assert p.returncode == 2 and f"defines module ardef_sc__other_1, not {CASE_CELL}" in p.stderr, p.stderr
    net = tmp_path / "other.spice"
    net.write_text(open(schematic(CASE_CELL)).read().replace(f".subckt {CASE_CELL} ", ".subckt ardef_sc__other_1 "))
    p = cli("--cell", CASE_CELL, "--netlist", str(net), "--functional", "--run", str(tmp_path / "run"))
    assert p.returncode == 2 and f"no '.subckt {CASE_CELL}' line" in p.stderr, p.stderr


def test_unknown_kit_is_named(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "vcompare", "vcompare.py"), "--cell", CASE_CELL,
                        "--netlist", schematic(CASE_CELL), "--functional", "--run", str(tmp_path / "run")],
                       capture_output=True, text=True,
                       env=dict(os.environ, PDK="nokit"))
    assert p.returncode == 2 and "kit 'nokit'" in p.stderr, p.stderr


def gate_record(gate, cell):
    """The record a passing per-cell gate leaves (mk/config.mk gate_ok), removed first."""
    rec = os.path.join(ROOT, "build", "gates", gate, f"{cell}.ok")
    if os.path.exists(rec):
        os.remove(rec)
    return rec


@pytest.mark.parametrize("cell", ac.cells())
def test_make_vcompare_on_the_extracted_cell(cell):
    """The gate itself: the cell's model with its committed specify vs ngspice on its R+C extraction."""
    rec = gate_record("vcompare", cell)
    p = subprocess.run(["make", "-C", ROOT, f"vcompare-{cell}", "CORNERS=" + " ".join(CORNERS)],
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0 and f"PASS: {cell}: 0 of {st.N_SLOTS} samples disagree" in p.stdout, p.stdout + p.stderr
    assert "--functional" not in p.stdout and os.path.exists(rec)
