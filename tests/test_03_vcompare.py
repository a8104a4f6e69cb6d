"""Verilog model vs ngspice (benches/vcompare): one stimulus, Q sampled in every slot.

Passing case: the model (functional, and with a specify block generated from the case Liberty)
agrees with ngspice on the hand schematic at tt_027C_1v80 and ss_n40C_1v60 in all 108 samples.
Failing cases: a rising-edge-only model and a reset-wins model (tests/cases) disagree, in the
slots where they should; an intermediate ngspice level and a Verilog X are failures; the command
line exits 1 on a wrong model. Bad input (unknown corner, missing netlist) is a named error.
The real run on the RC-extracted netlist is `make vcompare`.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "benches", "vcompare"), os.path.join(ROOT, "tools")]
import stimulus as st  # noqa: E402
import vcompare as vc  # noqa: E402

CELL = "ardef_sc__tgdetbb_1"
SCHEMATIC = os.path.join(ROOT, "cells", CELL, f"{CELL}.spice")
CASES = os.path.join(ROOT, "tests", "cases")
CORNERS = ["tt_027C_1v80", "ss_n40C_1v60"]
RUN = os.path.join(ROOT, "build", "vcompare", "test_03_vcompare")


@pytest.fixture(scope="module")
def spice():
    """ngspice samples of the schematic at both CI corners (one run each, in parallel)."""
    return vc.run_spice(SCHEMATIC, CORNERS, vc.spicerun.run_folder(RUN), 5e-15, 0.1e-9)


@pytest.fixture(scope="module")
def specify_dir(tmp_path_factory):
    """A folder holding a specify file generated from the case Liberty."""
    d = tmp_path_factory.mktemp("spec")
    gen = os.path.join(ROOT, "benches", "verilog", "gen_specify.py")
    lib = os.path.join(CASES, "ardef_sc__case_specify.lib")
    p = subprocess.run([sys.executable, gen, "--lib", lib, "--out", str(d / f"{CELL}.specify.vh")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return str(d)


def verilog(model, functional=True, inc=None):
    """Verilog samples of a model (own run folder per model)."""
    folder = vc.spicerun.run_folder(os.path.join(RUN, os.path.basename(model)[:-2] + ("_f" if functional else "_s")))
    return vc.run_verilog(model, folder, functional, inc)


def test_spice_levels_are_clean(spice):
    for c in CORNERS:
        assert set(spice[c]) == {"0", "1"}, (c, spice[c])


def test_model_agrees_functional(spice):
    lines, bad = vc.compare(verilog(vc.MODEL), spice)
    assert bad == 0, "\n".join(ln for ln in lines if "MISMATCH" in ln)


def test_model_agrees_with_specify_delays(spice, specify_dir):
    lines, bad = vc.compare(verilog(vc.MODEL, False, specify_dir), spice)
    assert bad == 0, "\n".join(ln for ln in lines if "MISMATCH" in ln)


def test_rise_only_model_fails(spice):
    v = verilog(os.path.join(CASES, f"{CELL}_rise_only.v"))
    lines, bad = vc.compare(v, spice)
    assert bad > 0
    # the falling edge at slot 16 takes D=1 in the cell; a rising-edge flop keeps 0
    assert v[17] == "0" and spice["tt_027C_1v80"][17] == "1"


def test_reset_wins_model_fails(spice):
    v = verilog(os.path.join(CASES, f"{CELL}_reset_wins.v"))
    lines, bad = vc.compare(v, spice)
    assert bad > 0
    # slots 71-72 and 78-80: SET_B and RESET_B both low: the cell gives 1 (set wins); nowhere else
    assert v[71] == "0" and all(spice[c][71] == "1" for c in CORNERS)
    assert {int(ln.split()[0]) for ln in lines[1:] if "MISMATCH" in ln} == {71, 72, 78, 79, 80}


def test_intermediate_level_is_a_failure(spice):
    t = np.array([0.0, 1.0])
    mid = vc.classify(t, np.array([0.9, 0.9]), 1.8)
    assert set(mid) == {"m"}
    lines, bad = vc.compare(verilog(vc.MODEL), {"tt_027C_1v80": mid})
    assert bad == st.N_SLOTS


def test_verilog_x_is_a_failure(spice):
    v = ["x"] + verilog(vc.MODEL)[1:]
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
    p = cli("--netlist", SCHEMATIC, "--corners", "tt_027C_1v80", "--functional",
            "--model", os.path.join(CASES, f"{CELL}_rise_only.v"), "--run", RUN + "_cli")
    assert p.returncode == 1 and "FAIL" in p.stdout, p.stdout + p.stderr
    assert os.path.isfile(os.path.join(RUN + "_cli", "report.txt"))


@pytest.mark.parametrize("args,word", [
    (["--netlist", SCHEMATIC, "--corners", "xx_000C_0v00"], "xx_000C_0v00"),
    (["--netlist", "no/such.spice"], "no/such.spice"),
])
def test_bad_input_is_named(args, word):
    p = cli(*args, "--functional", "--run", RUN + "_bad")
    assert p.returncode == 2 and word in p.stderr, p.stderr


def test_unknown_kit_is_named(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "vcompare", "vcompare.py"), "--netlist",
                        SCHEMATIC, "--functional", "--run", str(tmp_path / "run")], capture_output=True, text=True,
                       env=dict(os.environ, PDK="nokit"))
    assert p.returncode == 2 and "kit 'nokit'" in p.stderr, p.stderr
