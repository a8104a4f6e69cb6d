"""Level 3, gate 7 on the real views: the independent bench (benches/indep, its own decks, not
the characterizer's code) re-measures one entry of every Liberty entry type of every cell of the
list (cells/cells.tsv), every bit of a multi-bit cell (its schematic's D<n>/Q<n>: ardef_common.cell_pins),
in the committed library Liberty at each CI corner on the cell's R+C netlist,
through the cell's gate target (`make indep-<cell>`, which records its pass); every entry is within
its tolerance, the checked arc within max(5 %, 2 ps); Q's worst transition, measured at its
max_capacitance and the largest input slew, is its max_transition within max(5 %, 2 ps); and every
corrupted copy of the same Liberty (x2, x0.5 - a halved delay among them -, rise/fall and edge
swaps, setup for hold, recovery for removal) is caught or reported as physically
indistinguishable, none missed."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402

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
