"""Liberty of ardef_sc__tgdetbb_1 (char/): OpenSTA reads the committed lib/ files without warnings
and shows every arc of a dual-edge set/reset flip-flop (and counts it as a register of both CLK
edges); the content is complete and plausible; the area is the LEF's; compare_lib passes the same
file and fails each case past its limit; bad input names itself; the bench reproduces the kit's
dfbbp_1 CLK->Q after extraction (and not on the kit's pre-layout netlist); a regeneration through
`make liberty-check` matches the committed files.

Failing cases: a timing-type typo (OpenSTA warning), one ff group on CLK only (not a register of the
falling edge), a placeholder area, tests/cases/liberty/* past the limits, unknown corner/kit/cell.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import bench  # noqa: E402
import characterize  # noqa: E402
import compare_lib  # noqa: E402
import figures  # noqa: E402
import libparse as lp  # noqa: E402
import sim  # noqa: E402
import sta_check  # noqa: E402

CELL = "ardef_sc__tgdetbb_1"
KIT_DFF = "sky130_fd_sc_hd__dfbbp_1"
CI = [n for n, c in ac.corners().items() if c["ci"]]
CASES = os.path.join(ROOT, "tests", "cases", "liberty")
PY = os.environ.get("PYTHON_EXE", sys.executable)


def lib_path(corner):
    """The committed Liberty file of a corner."""
    return os.path.join(ROOT, "lib", f"ardef_sc__{corner}.lib")


def run_folder(name):
    """A fresh run folder build/char/test_03_liberty/<name>."""
    d = os.path.join(ROOT, "build", "char", "test_03_liberty", name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def edited_lib(corner, name, old, new):
    """Copy of a committed Liberty file with `old` replaced by `new` (which must occur)."""
    with open(lib_path(corner)) as f:
        text = f.read()
    assert old in text, old
    path = os.path.join(run_folder(name), f"{name}.lib")
    with open(path, "w") as f:
        f.write(text.replace(old, new))
    return path


def cli(script, *args, env=None):
    """Run a char/ script with the project's Python; the completed process."""
    return subprocess.run([PY, os.path.join(ROOT, "char", script), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


# ---------------------------------------------------------------- OpenSTA on the committed files
@pytest.mark.parametrize("corner", CI)
def test_sta_reads_lib_without_warnings_and_shows_all_arcs(corner):
    report = sta_check.run_sta(lib_path(corner), CELL, run_folder(f"sta_{corner}"))
    assert "Timing arcs" in report, report
    assert sta_check.problems(report) == []
    have = sta_check.arcs(report)
    assert have[("CLK", "Q", "Reg Clk to Q")] == {"^ -> ^", "^ -> v", "v -> ^", "v -> v"}


def test_sta_reads_both_corners_in_one_session_without_warnings():
    out = sta_check.run_sta_corners([lib_path(c) for c in CI], run_folder("sta_corners"))
    assert "ARDEF-READ-DONE" in out and not re.search(r"(?m)^\s*(Warning|Error)", out), out
    typo = edited_lib("tt_027C_1v80", "typo_corners", 'timing_type : "clear";', 'timing_type : "clearr";')
    out = sta_check.run_sta_corners([typo, lib_path(CI[-1])], run_folder("sta_corners_typo"))
    assert re.search(r"(?m)^Warning.*clearr", out), out


def test_sta_check_fails_on_a_warning():
    path = edited_lib("tt_027C_1v80", "typo", 'timing_type : "removal_falling";',
                      'timing_type : "removal_fallin";')
    bad = sta_check.problems(sta_check.run_sta(path, CELL, run_folder("typo_sta")))
    assert any("Warning" in b and "removal_fallin" in b for b in bad), bad
    assert "missing arc CLK -> RESET_B removal v -> ^" in bad


def test_sta_check_fails_on_a_rising_edge_only_cell():
    path = edited_lib("tt_027C_1v80", "one_edge", 'clocked_on : "!CLK";', 'clocked_on : "CLK";')
    bad = sta_check.problems(sta_check.run_sta(path, CELL, run_folder("one_edge_sta")))
    assert bad == ["not a register of the fall edge of CLK (all_registers -fall_clock)"]


# ---------------------------------------------------------------- content of the committed files
TIMINGS = {"Q": [("CLK", "rising_edge"), ("CLK", "falling_edge"), ("SET_B", "preset"), ("RESET_B", "clear")],
           "D": [("CLK", t) for t in ("setup_rising", "hold_rising", "setup_falling", "hold_falling")],
           "SET_B": [("CLK", t) for t in ("recovery_rising", "removal_rising", "recovery_falling",
                                          "removal_falling")] + [("SET_B", "min_pulse_width")],
           "RESET_B": [("CLK", t) for t in ("recovery_rising", "removal_rising", "recovery_falling",
                                            "removal_falling")] + [("RESET_B", "min_pulse_width")],
           "CLK": [("CLK", "min_pulse_width")]}


@pytest.mark.parametrize("corner", CI)
def test_lib_content_complete(corner):
    lib = lp.read(lib_path(corner))
    c = ac.corner(corner)
    assert lib.args == [f"ardef_sc__{corner}"]
    assert float(lib.attrs["nom_voltage"]) == c["vdd"] and float(lib.attrs["nom_temperature"]) == c["temp"]
    oc = lib.one("operating_conditions", corner)
    assert float(oc.attrs["voltage"]) == c["vdd"] and float(oc.attrs["temperature"]) == c["temp"]
    assert lib.attrs["slew_lower_threshold_pct_rise"] == "20" and lib.attrs["slew_upper_threshold_pct_fall"] == "80"
    assert lib.attrs["input_threshold_pct_rise"] == "50" and float(lib.attrs["slew_derate_from_library"]) == 1.0
    cell = lp.cell(lib, CELL)
    clocks = sorted(g.attrs["clocked_on"] for g in cell.find("ff"))
    assert clocks == ["!CLK", "CLK"]
    for g in cell.find("ff"):
        assert (g.attrs["preset"], g.attrs["clear"]) == ("!SET_B", "!RESET_B")
        assert (g.attrs["clear_preset_var1"], g.attrs["clear_preset_var2"]) == ("H", "L")   # SET_B wins
    for pin, arcs in TIMINGS.items():
        p = cell.one("pin", pin)
        for related, ttype in arcs:
            lp.timing(p, related, ttype)
    q = cell.one("pin", "Q")
    assert float(q.attrs["max_capacitance"]) > 0
    for ttype in ("rising_edge", "falling_edge"):
        t = lp.timing(q, "CLK", ttype)
        for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            i1, i2, v = lp.table(t.one(tab))
            assert len(i1) >= 3 and len(i2) >= 3 and len(v) == len(i1) and len(v[0]) == len(i2)
    for pin in ("CLK", "D", "SET_B", "RESET_B"):
        assert float(cell.one("pin", pin).attrs["capacitance"]) > 0
    ip = cell.one("pin", "CLK").one("internal_power")
    assert ip.find("rise_power") and ip.find("fall_power")
    assert len(cell.find("leakage_power")) >= 8 and float(cell.attrs["cell_leakage_power"]) > 0


@pytest.mark.parametrize("corner", CI)
def test_lib_figures_plausible(corner):
    cell = lp.cell(lp.read(lib_path(corner)), CELL)
    q, d = cell.one("pin", "Q"), cell.one("pin", "D")
    for ttype in ("rising_edge", "falling_edge"):
        for tab in ("cell_rise", "cell_fall"):
            _, _, v = lp.table(lp.timing(q, "CLK", ttype).one(tab))
            for row in v:        # delay grows with load at every input slew
                assert all(0 < a < b for a, b in zip(row, row[1:])), (ttype, tab, row)
    for e in ("rising", "falling"):
        for dd in ("rise", "fall"):
            _, _, s = lp.table(lp.timing(d, "CLK", f"setup_{e}").one(f"{dd}_constraint"))
            _, _, h = lp.table(lp.timing(d, "CLK", f"hold_{e}").one(f"{dd}_constraint"))
            for rs, rh in zip(s, h):     # the window in which D must not move has a positive width
                assert all(a + b > 0 for a, b in zip(rs, rh)), (e, dd, s, h)
    for pw in ("rise_power", "fall_power"):
        _, _, v = lp.table(cell.one("pin", "CLK").one("internal_power").one(pw))
        assert all(x > 0 for x in v)


# ---------------------------------------------------------------- area from the LEF
def lef_files():
    """LEF candidates of our cell (committed, then built)."""
    kit = ac.kit_dir()
    return characterize.lef_candidates(CELL, "-", os.path.dirname(kit), os.path.basename(kit))


@pytest.mark.parametrize("corner", CI)
def test_area_is_the_lef_size(corner):
    area, lef = characterize.lef_area(CELL, lef_files())
    assert lef is not None, "no LEF of the cell: run `make build` (or commit cells/<cell>/<cell>.lef)"
    assert characterize.area_problems(lib_path(corner), CELL, area) == []


def test_area_check_fails_on_placeholder():
    area, _ = characterize.lef_area(CELL, lef_files())
    cell = lp.cell(lp.read(lib_path("tt_027C_1v80")), CELL)
    path = edited_lib("tt_027C_1v80", "placeholder", f"area : {cell.attrs['area']};",
                      f"/* {characterize.PLACEHOLDER}: no LEF */ area : 0;")
    bad = characterize.area_problems(path, CELL, area)
    assert any(characterize.PLACEHOLDER in b for b in bad) and any("area 0" in b for b in bad)
    assert characterize.lef_area(CELL, [os.path.join(CASES, "no_such.lef")]) == (None, None)


# ---------------------------------------------------------------- compare_lib
@pytest.mark.parametrize("corner", CI)
def test_compare_passes_same_file(corner):
    p = cli("compare_lib.py", lib_path(corner), lib_path(corner))
    assert p.returncode == 0, p.stdout + p.stderr


CMP = [("base.lib", 0, "matches"),
       ("delay_up_1p1.lib", 1, "pin(Q)/timing()[CLK rising_edge]/cell_rise(del_2_2)/values[0]: committed 0.4, new 0.4044"),
       ("delay_down_1p1.lib", 1, "cell_rise(del_2_2)/values[0]: committed 0.4, new 0.3956"),
       ("delay_up_0p9.lib", 0, "matches"),
       ("delay_down_0p9.lib", 0, "matches"),
       ("delay_half.lib", 1, "cell_fall(del_2_2)/values[3]: committed 0.63, new 0.315"),
       ("small_up_0p4ps.lib", 0, "matches"),
       ("small_up_0p6ps.lib", 1, "rise_constraint(vio_2_2)/values[0]: committed 0.02, new 0.0206"),
       ("small_down_0p4ps.lib", 0, "matches"),
       ("small_down_0p6ps.lib", 1, "rise_constraint(vio_2_2)/values[0]: committed 0.02, new 0.0194"),
       ("cap_up_1p1.lib", 1, "pin(CLK)/capacitance: committed 0.0017, new 0.0017187"),
       ("cap_up_0p9.lib", 0, "matches"),
       ("missing_arc.lib", 1, "timing()[CLK setup_rising]: 1 in committed file, 0 in new file")]


@pytest.mark.parametrize("case,rc,text", CMP)
def test_compare_cases(case, rc, text):
    p = cli("compare_lib.py", os.path.join(CASES, "base.lib"), os.path.join(CASES, case))
    assert p.returncode == rc, p.stdout + p.stderr
    assert text in p.stdout


def test_compare_cases_differ_from_base_in_one_place():
    with open(os.path.join(CASES, "base.lib")) as f:
        base = f.read().splitlines()[2:]
    for case, _, _ in CMP[1:]:
        with open(os.path.join(CASES, case)) as f:
            text = f.read().splitlines()[1:]
        changed = [a for a, b in zip(base, text) if a != b]
        assert len(text) != len(base) or len(changed) == 1, (case, changed)


def test_compare_names_a_broken_liberty():
    p = cli("compare_lib.py", os.path.join(CASES, "base.lib"), os.path.join(CASES, "broken.lib"))
    assert p.returncode == 2 and "broken.lib" in p.stderr and "end of file" in p.stderr, p.stderr


# ---------------------------------------------------------------- bad input names itself
def test_unknown_corner_named_and_nothing_written():
    out = os.path.join(run_folder("bad_corner"), "x.lib")
    p = cli("characterize.py", "--corner", "tt_999C_9v99", "--out", out)
    assert p.returncode == 2 and "unknown corner 'tt_999C_9v99'" in p.stderr, p.stderr
    assert not os.path.exists(out)


def test_unknown_kit_named():
    out = os.path.join(run_folder("bad_kit"), "x.lib")
    p = cli("characterize.py", "--corner", "tt_027C_1v80", "--out", out, env=dict(os.environ, PDK="nokit"))
    assert p.returncode == 2 and "kit 'nokit'" in p.stderr, p.stderr
    assert not os.path.exists(out)


def test_unknown_cell_and_missing_netlist_named():
    p = cli("characterize.py", "--corner", "tt_027C_1v80", "--cell", "ardef_sc__nosuch_1")
    assert p.returncode == 2 and "ardef_sc__nosuch_1" in p.stderr, p.stderr
    missing = os.path.join(run_folder("bad_netlist"), "none.spice")
    p = cli("characterize.py", "--corner", "tt_027C_1v80", "--netlist", missing)
    assert p.returncode == 2 and missing in p.stderr, p.stderr
    schematic = os.path.join(ROOT, "cells", CELL, f"{CELL}.spice")
    p = cli("characterize.py", "--corner", "tt_027C_1v80", "--cell", KIT_DFF, "--netlist", schematic,
            "--run-dir", run_folder("bad_subckt"))
    assert p.returncode == 2 and f".subckt {KIT_DFF}" in p.stderr, p.stderr


def test_make_names_unknown_corner():
    p = subprocess.run(["make", "-s", "-C", ROOT, "liberty", "CORNERS=ff_999C_0v00"], capture_output=True, text=True)
    assert p.returncode != 0 and "unknown corner 'ff_999C_0v00'" in p.stderr, p.stderr


def test_figures_names_unknown_corner():
    p = cli("figures.py", "--ours", CASES, "--ref", CASES, "--corners", "xx_1C_1v00", "--out",
            os.path.join(run_folder("bad_figures"), "f.md"))
    assert p.returncode == 2 and "xx_1C_1v00" in p.stderr, p.stderr


# ---------------------------------------------------------------- the search and the stimuli
def cfg():
    """Settings of the bench with a VDD."""
    c = bench.load_settings(os.path.join(ROOT, "char", "settings.tsv"))
    c["vdd"] = 1.8
    return c


def test_ramp_has_the_liberty_slew():
    c = cfg()
    pts = bench.wave(c, 0, [(5.0, 0.1)])
    t = [p[0] for p in pts]
    v = [p[1] for p in pts]
    t20 = t[1] + 0.2 * (t[2] - t[1])
    t80 = t[1] + 0.8 * (t[2] - t[1])
    assert abs((t80 - t20) - 0.1) < 1e-12 and abs((t[1] + t[2]) / 2 - 5.0) < 1e-12 and v[-1] == 1.8


def test_search_finds_known_thresholds():
    c = cfg()
    calls = []

    def pushout(x):         # delay pushed out as 1 / (x - 0.1); 10 % at x = 0.2
        calls.append(x)
        return float("inf") if x <= 0.1 else 0.01 / (x - 0.1) - 0.1
    x = bench.search(c, pushout, "synthetic push-out", 0.0)
    assert abs(x - 0.2) < 5e-4 and len(calls) <= c["search_runs"]
    step = bench.search(c, lambda x: -1.0 if x >= 0.0373 else 1.0, "synthetic step", 0.1, interp=False)
    assert 0.0373 <= step < 0.0373 + c["search_res"]
    with pytest.raises(ValueError, match="synthetic never"):
        bench.search(c, lambda x: float("inf"), "synthetic never", 0.1)


# ---------------------------------------------------------------- the bench against the kit
def kit_subckt(run):
    """The kit's pre-layout netlist of dfbbp_1 (no junction or wiring capacitance) in a file."""
    src = os.path.join(ac.kit_dir(), "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    with open(src) as f:
        text = f.read()
    m = re.search(rf"^\.subckt {KIT_DFF} .*?^\.ends", text, re.S | re.M)
    path = os.path.join(run, "dfbbp_1_prelayout.spice")
    with open(path, "w") as f:
        f.write(m.group(0) + "\n")
    return path


def clk_q_ratio(netlist, run):
    """dfbbp_1 CLK->Q (rise, fall) at tt, slew 0.1 ns, 5 fF through the bench, over the kit's Liberty."""
    kit = ac.kit_dir()
    c = dict(cfg(), vdd=ac.corner("tt_027C_1v80")["vdd"])
    deck = os.path.join(run, "bench.sp")
    sim.write_deck(deck, netlist, KIT_DFF, ac.corner("tt_027C_1v80"), os.path.dirname(kit), os.path.basename(kit))
    ng = sim.Ngspice(os.path.join(run, "w0"), deck)
    try:
        got = [bench.clk_q(ng, c, "rise", qd, 0.1, 0.005)[0] for qd in ("rise", "fall")]
    finally:
        ng.close()
    lib = os.path.join(kit, "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    t = lp.timing(figures.read_cell(lib, KIT_DFF).one("pin", "Q"), "CLK", "rising_edge")
    want = [lp.lookup(t.one(tab), 0.1, 0.005) for tab in ("cell_rise", "cell_fall")]
    return [g / w for g, w in zip(got, want)]


def test_bench_matches_kit_after_extraction_not_before():
    p = subprocess.run(["make", "-s", "-C", ROOT, "ref"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    rc = os.path.join(ROOT, "build", "ref", KIT_DFF, f"{KIT_DFF}_rc.spice")
    extracted = clk_q_ratio(rc, run_folder("kit_rc"))
    assert all(abs(r - 1) <= 0.10 for r in extracted), extracted            # KIT_NOTES: 1.01-1.08x
    run = run_folder("kit_prelayout")
    prelayout = clk_q_ratio(kit_subckt(run), run)
    assert all(r < 0.9 for r in prelayout), prelayout                       # KIT_NOTES: 0.68x


# ---------------------------------------------------------------- regeneration (the make target)
def test_regenerated_liberty_matches_committed():
    out = run_folder("regen")        # empty: make regenerates every corner
    p = subprocess.run(["make", "-C", ROOT, "liberty-check", f"CHAR_LIB={out}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    assert p.stdout.count("compare_lib: ") == len(CI) and "mismatch" not in p.stdout
    assert p.stdout.count("register of both edges") == len(CI)
