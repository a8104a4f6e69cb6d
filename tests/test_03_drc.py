"""Gate 2: DRC of a cell between tap cells, Magic (drc_magic.tcl) and KLayout (drc_klayout.py).

Kit sanity: sky130_fd_sc_hd__dfbbp_1 alone shows 34 Magic errors (nwell.4, LU.2, LU.3: no taps)
and 0 between two taps (KIT_NOTES). Failing cases: the lone kit cell (Magic), a met1 gap under
the rule (KLayout), bad input (unknown cell, truncated GDS), deck switches that would check nothing.
Our cells: 0 and 0 between taps; a missing build fails the test (it does not skip).
"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import drc_klayout  # noqa: E402
import signoff as so  # noqa: E402
from signoff import ArdefError, kdb  # noqa: E402

KIT_DFF = "sky130_fd_sc_hd__dfbbp_1"


def cli(script, *args):
    """Run a checks/ script; return the completed process (text output)."""
    return subprocess.run([sys.executable, os.path.join(so.HERE, script), *args], capture_output=True, text=True)


def rule_tags(rules):
    """Rule numbers in parentheses at the end of Magic's why strings."""
    return {w.rsplit("(", 1)[-1].rstrip(")") for w in rules}


@pytest.fixture(scope="module")
def kit():
    """Run folder with dfbbp_1 alone and between taps (from the kit GDS)."""
    run = so.run_folder("test_03_drc")
    alone, taps = os.path.join(run, "alone.gds"), os.path.join(run, "taps.gds")
    assert cli("wrap.py", "alone", "--gds", so.kit_path("gds"), "--cell", KIT_DFF, "--out", alone).returncode == 0
    p = cli("wrap.py", "taps", "--gds", so.kit_path("gds"), "--cell", KIT_DFF, "--out", taps)
    assert p.returncode == 0, p.stderr
    return dict(run=run, alone=alone, taps=taps, top=p.stdout.strip())


def test_magic_kit_cell_alone_has_34(kit):
    rc, n, rules, out = so.magic_drc(kit["alone"], KIT_DFF, os.path.join(kit["run"], "alone.magic.txt"))
    assert (rc, n) == (1, 34), out
    assert rule_tags(rules) == {"nwell.4", "LU.2", "LU.3"}


def test_magic_kit_cell_between_taps_is_clean(kit):
    rc, n, rules, out = so.magic_drc(kit["taps"], kit["top"], os.path.join(kit["run"], "taps.magic.txt"))
    assert (rc, n, rules) == (0, 0, {}), out
    with open(os.path.join(kit["run"], "taps.magic.txt")) as f:
        assert f"magic_drc {kit['top']} 0" in f.read()


def test_magic_reads_mag_folder():
    run = so.run_folder("test_03_drc_mag")
    rc, n, _, out = so.magic_drc(so.kit_path("mag"), KIT_DFF, os.path.join(run, "mag.magic.txt"))
    assert (rc, n) == (1, 34), out


def test_klayout_kit_cell_between_taps_is_clean(kit):
    n, per = drc_klayout.run(kit["taps"], kit["top"], os.path.join(kit["run"], "taps.lyrdb"))
    assert (n, per) == (0, {})


def met1_gap_layout(path, gap_nm):
    """A GDS with two 1 x 1 um met1 squares `gap_nm` apart (top cell GAP)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("GAP")
    m1 = ly.layer(68, 20)
    top.shapes(m1).insert(kdb.Box(0, 0, 1000, 1000))
    top.shapes(m1).insert(kdb.Box(1000 + gap_nm, 0, 2000 + gap_nm, 1000))
    so.write_layout(ly, path)


def test_klayout_counts_a_spacing_violation_and_passes_at_the_rule():
    run = so.run_folder("test_03_drc_gap")
    bad, good = os.path.join(run, "bad.gds"), os.path.join(run, "good.gds")
    met1_gap_layout(bad, 130)
    met1_gap_layout(good, 140)
    p = cli("drc_klayout.py", "--gds", bad, "--cell", "GAP", "--report", os.path.join(run, "bad.lyrdb"))
    assert p.returncode == 1 and "klayout_drc GAP 1" in p.stdout and "rule 1 m1.2" in p.stdout, p.stdout
    n, per = drc_klayout.run(good, "GAP", os.path.join(run, "good.lyrdb"))
    assert (n, per) == (0, {})


@pytest.mark.parametrize("switch", ["feol=false", "beol=false", "offgrid=false", "feol=0", "topcell=X"])
def test_klayout_refuses_switches_that_check_nothing(switch):
    with pytest.raises(ArdefError):
        drc_klayout.switches("x.gds", "X", "x.lyrdb", [switch])
    report = os.path.join(so.run_folder("test_03_drc_refuse"), "r.lyrdb")
    p = cli("drc_klayout.py", "--gds", so.kit_path("gds"), "--cell", KIT_DFF, "--report", report, "--rd", switch)
    assert p.returncode == 2 and "error:" in p.stderr and not os.path.exists(report)


def test_klayout_report_without_rule_groups_is_refused():
    assert drc_klayout.groups_missing(set()) == ["feol", "beol", "offgrid"]
    assert drc_klayout.groups_missing({"poly.2", "m1.2", "m1_OFFGRID"}) == []


def test_bad_input_is_named(kit):
    trunc = os.path.join(kit["run"], "trunc.gds")
    with open(kit["taps"], "rb") as f, open(trunc, "wb") as g:
        g.write(f.read()[:3000])
    rc, n, _, out = so.magic_drc(trunc, kit["top"], os.path.join(kit["run"], "trunc.magic.txt"))
    assert rc == 2 and n is None and f"broken GDS {trunc}" in out
    rc, n, _, out = so.magic_drc(kit["taps"], "nosuch", os.path.join(kit["run"], "nosuch.magic.txt"))
    assert rc == 2 and "unknown cell 'nosuch'" in out
    with pytest.raises(ArdefError, match="broken GDS .*trunc.gds"):
        drc_klayout.run(trunc, kit["top"], os.path.join(kit["run"], "trunc.lyrdb"))
    with pytest.raises(ArdefError, match="unknown cell 'nosuch'"):
        drc_klayout.run(kit["taps"], "nosuch", os.path.join(kit["run"], "nosuch.lyrdb"))
    p = cli("wrap.py", "taps", "--gds", trunc, "--cell", KIT_DFF, "--out", os.path.join(kit["run"], "x.gds"))
    assert p.returncode == 2 and "trunc.gds" in p.stderr and not os.path.exists(os.path.join(kit["run"], "x.gds"))




@pytest.mark.parametrize("cell", so.cells())
def test_our_cell_between_taps_is_clean(cell):
    """make drc-taps-<cell>: both engines count 0 (the array half of `make drc` is level 4)."""
    rc, out = so.make(f"drc-taps-{cell}")
    assert rc == 0, out
    n, rules, k, per = drc_klayout.engines(so.build_dir("checks", "drc", cell), f"{cell}__taps")
    assert (n, rules) == (0, []), rules
    assert (k, per) == (0, {}), f"KLayout: {k} violations {per}"
