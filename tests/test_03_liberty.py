"""The library Liberty (char/): each committed lib/ file holds exactly the cells of the list
(cells/cells.tsv) in its order, merged by char/merge_lib.py into one library group; OpenSTA reads
it without warnings and shows every arc of a dual-edge set/reset flip-flop for every bit of every
cell (and counts each as a register of both CLK edges with every D and Q, each bit with its own ff
groups); every cell's content is complete and plausible and its
area is its LEF's; compare_lib passes the same file and fails each case past its limit and a cell
missing or extra; bad input names itself; the bench reproduces the kit's dfbbp_1 CLK->Q after
extraction (and not on the kit's pre-layout netlist); a regeneration through `make liberty-check`
matches the committed files, cell by cell and as whole files (each cell characterized once a run).

Failing cases: a timing-type typo (OpenSTA warning), one ff group on CLK only in one cell (that cell
is not a register of the falling edge), a list row saying edges=rise for a dual-edge cell, a
placeholder area, tests/cases/liberty/* past the limits, a file with a cell missing, extra or out
of order, parts that do not merge (another header, a cell twice or not in the list, one missing),
unknown corner/kit/cell.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np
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
import merge_lib  # noqa: E402
import sim  # noqa: E402
import sta_check  # noqa: E402

CELLS = ac.cells()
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


def edited_lib(corner, name, old, new, cell=None):
    """Copy of a committed Liberty file with `old` replaced by `new` (which must occur), in every
    cell, or only inside the group of `cell`."""
    with open(lib_path(corner)) as f:
        text = f.read()
    a, b = cell_span(text, cell) if cell else (0, len(text))
    assert old in text[a:b], old
    path = os.path.join(run_folder(name), f"{name}.lib")
    with open(path, "w") as f:
        f.write(text[:a] + text[a:b].replace(old, new) + text[b:])
    return path


def cell_span(text, cell):
    """(start, end) of a cell group in a library file written by char/merge_lib.py."""
    a = text.index(f'    cell ("{cell}") {{\n')
    return a, text.index("\n    }\n", a) + len("\n    }\n")


def cli(script, *args, env=None):
    """Run a char/ script with the project's Python; the completed process."""
    return subprocess.run([PY, os.path.join(ROOT, "char", script), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


# ---------------------------------------------------------------- OpenSTA on the committed files
@pytest.mark.parametrize("corner", CI)
def test_sta_reads_lib_without_warnings_and_shows_all_arcs(corner):
    cells = sta_check.cells_of(lib_path(corner))
    assert cells == CELLS
    report = sta_check.run_sta(lib_path(corner), cells, run_folder(f"sta_{corner}"))
    assert report.count("Timing arcs") == len(CELLS), report
    assert sta_check.problems(report, cells) == []
    for cell in CELLS:
        have = sta_check.arcs(report, cell)
        for _, q in ac.cell_pins(cell)["bits"]:
            assert have[("CLK", q, "Reg Clk to Q")] == {"^ -> ^", "^ -> v", "v -> ^", "v -> v"}, (cell, q)
        for edge in ("rise", "fall"):          # every D a data pin, every Q an output of both edges' registers
            n = cells.index(cell)
            assert sta_check.register_pins(report, "DATA", edge, n) == sorted(
                [d for d, _ in ac.cell_pins(cell)["bits"]] + ["RESET_B", "SET_B"])
            assert sta_check.register_pins(report, "OUT", edge, n) == sorted(q for _, q in ac.cell_pins(cell)["bits"])
        assert sta_check.model_problems(lp.cell(lp.read(lib_path(corner)), cell), *sta_check.roles(cell)) == []


def test_sta_reads_both_corners_in_one_session_without_warnings():
    out = sta_check.run_sta_corners([lib_path(c) for c in CI], run_folder("sta_corners"))
    assert "ARDEF-READ-DONE" in out and not re.search(r"(?m)^\s*(Warning|Error)", out), out
    typo = edited_lib("tt_027C_1v80", "typo_corners", 'timing_type : "clear";', 'timing_type : "clearr";')
    out = sta_check.run_sta_corners([typo, lib_path(CI[-1])], run_folder("sta_corners_typo"))
    assert re.search(r"(?m)^Warning.*clearr", out), out


@pytest.mark.parametrize("cell", CELLS)
def test_sta_check_fails_on_a_warning(cell):
    path = edited_lib("tt_027C_1v80", "typo", 'timing_type : "removal_falling";',
                      'timing_type : "removal_fallin";', cell)
    bad = sta_check.problems(sta_check.run_sta(path, CELLS, run_folder("typo_sta")), CELLS)
    assert any("Warning" in b and "removal_fallin" in b for b in bad), bad
    assert sorted(b for b in bad if "missing arc" in b) == [f"{cell}: missing arc CLK -> {pin} removal v -> ^"
                                                            for pin in ("RESET_B", "SET_B")]


@pytest.mark.parametrize("cell", CELLS)
def test_sta_check_fails_on_a_rising_edge_only_cell(cell):
    path = edited_lib("tt_027C_1v80", "one_edge", 'clocked_on : "!CLK";', 'clocked_on : "CLK";', cell)
    bad = sta_check.problems(sta_check.run_sta(path, CELLS, run_folder("one_edge_sta")), CELLS)
    assert bad == [f"{cell}: not a register of the fall edge of CLK (all_registers -fall_clock)"]
    bad = sta_check.model_problems(lp.cell(lp.read(path), cell), *sta_check.roles(cell))
    assert len(bad) == len(ac.cell_pins(cell)["bits"]) and all("clocked on ['CLK', 'CLK']" in b for b in bad), bad
    p = cli("sta_check.py", path, "--cell", cell, "--run-dir", run_folder("one_edge_cli"))
    assert p.returncode == 1 and "clocked on ['CLK', 'CLK']" in p.stdout, p.stdout + p.stderr


def test_sta_check_fails_a_fall_register_the_list_calls_rising_edge_only(monkeypatch):
    cell = CELLS[-1]
    row = dict(ac.cell_info(cell), edges="rise")
    real = ac.cell_info
    monkeypatch.setattr(sta_check.ac, "cell_info", lambda c: row if c == cell else real(c))
    report = sta_check.run_sta(lib_path("tt_027C_1v80"), CELLS, run_folder("rise_row_sta"))
    assert sta_check.problems(report, CELLS) == [
        f"{cell}: a register of the fall edge of CLK, but its list row says edges=rise"]
    assert all(not t.startswith("v") for f, _, r, tr in sta_check.required(("rise",)) if f == "CLK" and r != "width"
               for t in tr)


def test_sta_check_cli_names_a_cell_not_in_the_file():
    p = cli("sta_check.py", lib_path("tt_027C_1v80"), "--cell", "ardef_sc__nosuch_1", "--run-dir",
            run_folder("sta_nosuch"))
    assert p.returncode == 2 and "ardef_sc__nosuch_1" in p.stderr, p.stdout + p.stderr


# ---------------------------------------------------------------- content of the committed files
BIT_TIMINGS = {"Q": [("CLK", "rising_edge"), ("CLK", "falling_edge"), ("SET_B", "preset"), ("RESET_B", "clear")],
               "D": [("CLK", t) for t in ("setup_rising", "hold_rising", "setup_falling", "hold_falling")]}
TIMINGS = {"SET_B": [("CLK", t) for t in ("recovery_rising", "removal_rising", "recovery_falling",
                                          "removal_falling")] + [("SET_B", "min_pulse_width")],
           "RESET_B": [("CLK", t) for t in ("recovery_rising", "removal_rising", "recovery_falling",
                                            "removal_falling")] + [("RESET_B", "min_pulse_width")],
           "CLK": [("CLK", "min_pulse_width")]}


@pytest.mark.parametrize("corner", CI)
def test_lib_holds_exactly_the_cells_of_the_list(corner):
    assert merge_lib.cell_problems(lib_path(corner), CELLS) == []
    lib = lp.read(lib_path(corner))
    assert [g.kind for g in lib.groups].count("cell") == len(CELLS)
    head = open(lib_path(corner)).read().split("*/", 1)[0]
    for cell in CELLS:            # the comment names each cell's netlist and its sha256
        assert re.search(rf"cell {cell}, netlist \S+ \(sha256 [0-9a-f]{{16}}\)", head), cell


def test_cell_list_check_names_a_missing_an_extra_and_a_moved_cell(tmp_path):
    text = open(lib_path("tt_027C_1v80")).read()
    a, b = cell_span(text, CELLS[0])
    group = text[a:b]
    cases = {"missing": (text[:a] + text[b:], f"cell '{CELLS[0]}' of the list is missing"),
             "extra": (text[:b] + group.replace(f'cell ("{CELLS[0]}")', 'cell ("ardef_sc__extra_1")') + text[b:],
                       "cell 'ardef_sc__extra_1' is not in the list"),
             "twice": (text[:b] + group + text[b:], f"cell '{CELLS[0]}' appears 2 times")}
    if len(CELLS) > 1:
        cases["order"] = (text[:a] + text[b:].replace("\n}\n", "\n" + group + "}\n"), "not the list's")
    for name, (body, want) in cases.items():
        path = tmp_path / f"{name}.lib"
        path.write_text(body)
        bad = merge_lib.cell_problems(str(path), CELLS)
        assert any(want in x for x in bad), (name, bad)
        p = cli("merge_lib.py", "--check-cells", str(path))
        assert p.returncode == 1 and want in p.stdout, (name, p.stdout + p.stderr)
    assert cli("merge_lib.py", "--check-cells", lib_path("tt_027C_1v80")).returncode == 0


def parts_of(corner, folder):
    """The committed library file of a corner split back into one-cell files as characterize.py writes
    them (its comment, the library head, one cell group); [path] in the order of the list."""
    text = open(lib_path(corner)).read()
    head_comment, body = text.split("*/\n", 1)
    rules = re.search(r"(Constraints: .*)$", head_comment, re.S).group(1).strip()
    models = re.search(r"corner \S+ \(([^)]*)\)", head_comment).group(1)
    start = body.index('    cell ("')
    out = []
    for cell in CELLS:
        a, b = cell_span(body, cell)
        net, digest = re.search(rf"cell {cell}, netlist (\S+) \(sha256 ([0-9a-f]+)\)", head_comment).groups()
        path = os.path.join(folder, f"{cell}.lib")
        with open(path, "w") as f:
            f.write(f"/* generated by char/characterize.py, do not edit.\n   cell {cell}, corner {corner} ({models}),\n"
                    f"   netlist {net} (sha256 {digest}).\n   {rules} */\n" + body[:start] + body[a:b] + "}\n")
        out.append(path)
    return out


@pytest.mark.parametrize("corner", CI)
def test_merge_rebuilds_the_committed_file_from_its_cells(corner):
    d = run_folder(f"merge_{corner}")
    parts = parts_of(corner, d)
    out = os.path.join(d, "merged.lib")
    p = cli("merge_lib.py", "--corner", corner, "--out", out, "--all", *reversed(parts))
    assert p.returncode == 0, p.stdout + p.stderr
    assert open(out).read() == open(lib_path(corner)).read()


def test_merge_refuses_parts_that_do_not_make_a_library():
    d = run_folder("merge_bad")
    parts = parts_of("tt_027C_1v80", d)
    other = os.path.join(d, "other_head.lib")
    with open(other, "w") as f:
        f.write(open(parts[-1]).read().replace('index_1 ("0.03, 0.1, 0.5");', 'index_1 ("0.03, 0.1, 0.6");', 1))
    stranger = os.path.join(d, "stranger.lib")
    with open(stranger, "w") as f:
        f.write(open(parts[0]).read().replace(CELLS[0], "ardef_sc__nosuch_1"))
    out = os.path.join(d, "never.lib")
    cases = [(parts[:-1] + [other], "library header differs") if len(parts) > 1 else None,
             (parts + [parts[0]], f"cell '{CELLS[0]}' twice"),
             (parts + [stranger], "ardef_sc__nosuch_1' is not in the cell list"),
             (parts[:-1] + [os.path.join(d, "none.lib")], "none.lib")]
    for parts_, want in [c for c in cases if c]:
        p = cli("merge_lib.py", "--corner", "tt_027C_1v80", "--out", out, *parts_)
        assert p.returncode == 2 and want in p.stderr, (want, p.stderr)
        assert not os.path.exists(out)
    with pytest.raises(ac.ArdefError, match="no part for cell.s. ardef_sc__other_1"):
        merge_lib.order([merge_lib.Part(x) for x in parts], CELLS + ["ardef_sc__other_1"], True)
    if len(CELLS) > 1:
        p = cli("merge_lib.py", "--corner", "tt_027C_1v80", "--out", out, "--all", *parts[1:])
        assert p.returncode == 2 and f"no part for cell(s) {CELLS[0]}" in p.stderr and not os.path.exists(out), p.stderr


def check_cell_content(cell, bits):
    """Asserts on a Liberty cell group of these bits [(D, Q)]: both edges' ff groups of every bit, every
    arc of every bit and of the shared pins, tables, pin caps of every pin, power, leakage states over
    existing pins only."""
    clocks = sorted(g.attrs["clocked_on"] for g in cell.find("ff"))
    assert clocks == sorted(["!CLK", "CLK"] * len(bits))
    for g in cell.find("ff"):
        assert (g.attrs["preset"], g.attrs["clear"]) == ("!SET_B", "!RESET_B")
        assert (g.attrs["clear_preset_var1"], g.attrs["clear_preset_var2"]) == ("H", "L")   # SET_B wins
    assert sorted(g.attrs["next_state"] for g in cell.find("ff")) == sorted(d for d, _ in bits for _ in (0, 1))
    timings = dict(TIMINGS, **{p: BIT_TIMINGS[k] for b in bits for k, p in zip("DQ", b)})
    for pin, arcs in timings.items():
        p = cell.one("pin", pin)
        for related, ttype in arcs:
            lp.timing(p, related, ttype)
    for _, qn in bits:
        q = cell.one("pin", qn)
        assert float(q.attrs["max_capacitance"]) > 0
        for ttype in ("rising_edge", "falling_edge"):
            t = lp.timing(q, "CLK", ttype)
            for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                i1, i2, v = lp.table(t.one(tab))
                assert len(i1) >= 3 and len(i2) >= 3 and len(v) == len(i1) and len(v[0]) == len(i2)
    for pin in ["CLK", "SET_B", "RESET_B"] + [d for d, _ in bits]:
        assert float(cell.one("pin", pin).attrs["capacitance"]) > 0
    ip = cell.one("pin", "CLK").one("internal_power")          # one clock power for the whole cell
    assert ip.find("rise_power") and ip.find("fall_power") and len(cell.one("pin", "CLK").find("internal_power")) == 1
    assert len(cell.find("leakage_power")) >= 8 and float(cell.attrs["cell_leakage_power"]) > 0
    pins = {p.args[0] for p in cell.find("pin")}
    for g in cell.find("leakage_power"):
        assert {lit.lstrip("!") for lit in g.attrs["when"].split("&")} <= pins, g.attrs["when"]


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("cell", CELLS)
def test_lib_content_complete(corner, cell):
    lib = lp.read(lib_path(corner))
    c = ac.corner(corner)
    assert lib.args == [f"ardef_sc__{corner}"]
    assert float(lib.attrs["nom_voltage"]) == c["vdd"] and float(lib.attrs["nom_temperature"]) == c["temp"]
    oc = lib.one("operating_conditions", corner)
    assert float(oc.attrs["voltage"]) == c["vdd"] and float(oc.attrs["temperature"]) == c["temp"]
    assert lib.attrs["slew_lower_threshold_pct_rise"] == "20" and lib.attrs["slew_upper_threshold_pct_fall"] == "80"
    assert lib.attrs["input_threshold_pct_rise"] == "50" and float(lib.attrs["slew_derate_from_library"]) == 1.0
    check_cell_content(lp.cell(lib, cell), ac.cell_pins(cell)["bits"])


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("cell", CELLS)
def test_lib_figures_plausible(corner, cell):
    bits = ac.cell_pins(cell)["bits"]
    cell = lp.cell(lp.read(lib_path(corner)), cell)
    for dn, qn in bits:
        q, d = cell.one("pin", qn), cell.one("pin", dn)
        for ttype in ("rising_edge", "falling_edge"):
            for tab in ("cell_rise", "cell_fall"):
                _, _, v = lp.table(lp.timing(q, "CLK", ttype).one(tab))
                for row in v:        # delay grows with load at every input slew
                    assert all(0 < a < b for a, b in zip(row, row[1:])), (qn, ttype, tab, row)
        for e in ("rising", "falling"):
            for dd in ("rise", "fall"):
                _, _, s = lp.table(lp.timing(d, "CLK", f"setup_{e}").one(f"{dd}_constraint"))
                _, _, h = lp.table(lp.timing(d, "CLK", f"hold_{e}").one(f"{dd}_constraint"))
                for rs, rh in zip(s, h):     # the window in which D must not move has a positive width
                    assert all(a + b > 0 for a, b in zip(rs, rh)), (dn, e, dd, s, h)
    for pw in ("rise_power", "fall_power"):
        _, _, v = lp.table(cell.one("pin", "CLK").one("internal_power").one(pw))
        assert all(x > 0 for x in v)


# ---------------------------------------------------------------- area from the LEF
def lef_files(cell):
    """LEF candidates of a cell of the list (committed, then built)."""
    kit = ac.kit_dir()
    return characterize.lef_candidates(cell, "-", os.path.dirname(kit), os.path.basename(kit))


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("cell", CELLS)
def test_area_is_the_lef_size(corner, cell):
    area, lef = characterize.lef_area(cell, lef_files(cell))
    assert lef is not None, "no LEF of the cell: run `make build` (or commit cells/<cell>/<cell>.lef)"
    assert characterize.area_problems(lib_path(corner), cell, area) == []
    p = cli("area_check.py", "--cell", cell, lib_path(corner))
    assert p.returncode == 0 and "every area is its LEF SIZE" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_area_check_fails_on_placeholder_and_on_another_size(cell):
    area, _ = characterize.lef_area(cell, lef_files(cell))
    attr = f"area : {lp.cell(lp.read(lib_path('tt_027C_1v80')), cell).attrs['area']};"
    path = edited_lib("tt_027C_1v80", "placeholder", attr, f"/* {characterize.PLACEHOLDER}: no LEF */ area : 0;", cell)
    bad = characterize.area_problems(path, cell, area)
    assert any(characterize.PLACEHOLDER in b for b in bad) and any("area 0" in b for b in bad)
    assert characterize.lef_area(cell, [os.path.join(CASES, "no_such.lef")]) == (None, None)
    wrong = edited_lib("tt_027C_1v80", "wrong_area", attr, f"area : {area * 1.001:.4f};", cell)
    p = cli("area_check.py", wrong)
    assert p.returncode == 1 and f"is not the LEF's {area}" in p.stdout, p.stdout + p.stderr
    assert p.stdout.count("is not the LEF's") == 1          # only the cell whose area was changed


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


def two_cell_case(tmp_path, which):
    """base.lib with a second cell (a renamed copy of its cell) in the committed or the new file."""
    text = open(os.path.join(CASES, "base.lib")).read()
    a = text.index('    cell ("case_dff") {')
    b = text.index("\n    }\n", a) + len("\n    }\n")
    two = text[:b] + text[a:b].replace('cell ("case_dff")', 'cell ("case_dff2")') + text[b:]
    path = tmp_path / "two.lib"
    path.write_text(two)
    return (str(path), os.path.join(CASES, "base.lib")) if which == "committed" else \
        (os.path.join(CASES, "base.lib"), str(path))


@pytest.mark.parametrize("which,text", [("committed", "cell(case_dff2): in the committed file only"),
                                        ("new", "cell(case_dff2): in the new file only")])
def test_compare_names_a_cell_missing_or_extra(tmp_path, which, text):
    committed, new = two_cell_case(tmp_path, which)
    p = cli("compare_lib.py", committed, new)
    assert p.returncode == 1 and text in p.stdout, p.stdout + p.stderr
    p = cli("compare_lib.py", committed, new, "--cell", "case_dff")
    assert p.returncode == 0 and "cell(s) case_dff of" in p.stdout, p.stdout + p.stderr
    p = cli("compare_lib.py", committed, new, "--cell", "case_dff2")
    assert p.returncode == 1 and text in p.stdout, p.stdout + p.stderr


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
    p = cli("characterize.py", "--cell", CELLS[0], "--corner", "tt_999C_9v99", "--out", out)
    assert p.returncode == 2 and "unknown corner 'tt_999C_9v99'" in p.stderr, p.stderr
    assert not os.path.exists(out)


def test_unknown_kit_named():
    out = os.path.join(run_folder("bad_kit"), "x.lib")
    p = cli("characterize.py", "--cell", CELLS[0], "--corner", "tt_027C_1v80", "--out", out,
            env=dict(os.environ, PDK="nokit"))
    assert p.returncode == 2 and "kit 'nokit'" in p.stderr, p.stderr
    assert not os.path.exists(out)


def test_unknown_cell_and_missing_netlist_named():
    p = cli("characterize.py", "--corner", "tt_027C_1v80", "--cell", "ardef_sc__nosuch_1")
    assert p.returncode == 2 and "ardef_sc__nosuch_1" in p.stderr, p.stderr
    missing = os.path.join(run_folder("bad_netlist"), "none.spice")
    p = cli("characterize.py", "--cell", CELLS[0], "--corner", "tt_027C_1v80", "--netlist", missing)
    assert p.returncode == 2 and missing in p.stderr, p.stderr
    schematic = os.path.join(ROOT, "cells", CELLS[0], f"{CELLS[0]}.spice")
    p = cli("characterize.py", "--corner", "tt_027C_1v80", "--cell", KIT_DFF, "--netlist", schematic,
            "--run-dir", run_folder("bad_subckt"))
    assert p.returncode == 2 and f".subckt {KIT_DFF}" in p.stderr, p.stderr


def test_make_names_unknown_corner_and_cell():
    p = subprocess.run(["make", "-s", "-C", ROOT, "liberty", "CORNERS=ff_999C_0v00"], capture_output=True, text=True)
    assert p.returncode != 0 and "unknown corner 'ff_999C_0v00'" in p.stderr, p.stderr
    p = subprocess.run(["make", "-s", "-C", ROOT, "liberty", "CELLS=ardef_sc__nosuch_1"], capture_output=True, text=True)
    assert p.returncode != 0 and "unknown cell 'ardef_sc__nosuch_1'" in p.stderr, p.stderr


def test_make_refuses_to_install_part_of_the_library(tmp_path):
    if len(CELLS) < 2:
        pytest.skip("one cell in the list: every run is the whole library")
    p = subprocess.run(["make", "-s", "-C", ROOT, "-n", "liberty-install", f"CELLS={CELLS[0]}", f"CHAR_OUT={tmp_path}"],
                       capture_output=True, text=True)
    assert "liberty-install writes whole libraries" in p.stdout + p.stderr, p.stdout + p.stderr


def test_char_jobs_split_the_cores_over_the_make_slots():
    def jobs(*args):
        """CHAR_JOBS as make computes it with these arguments."""
        p = subprocess.run(["make", "-s", "-C", ROOT, *args, "--eval", "ardef-jobs: ; @echo CHAR_JOBS=$(CHAR_JOBS)",
                            "ardef-jobs"], capture_output=True, text=True)
        return int(re.search(r"(?m)^CHAR_JOBS=(\d+)$", p.stdout).group(1))
    assert jobs("NPROC=8") == 8                              # no -j: one part at a time, every core
    assert jobs("NPROC=8", "-j2") == 4
    assert jobs("NPROC=8", "-j16", f"CELLS={CELLS[0]}", "CORNERS=tt_027C_1v80") == 8   # one part: every core
    assert jobs("NPROC=2", "-j4") == 1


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


class PulsedLatch:
    """A behavioural dual-edge pulsed latch standing in for ngspice in the bench's pulse searches: its
    latch is open while P = CLK xor CLK delayed by `tp` (a CLK pulse shorter than tp cuts the internal
    pulse short, and the closing edge's pulse comes tp after the opening edge); an open interval writes
    D when it lasts at least `write[D]` ns, and Q follows `dq` ns after the write completes."""

    def __init__(self, vdd, tp=0.12, write=(0.06, 0.04), dq=0.15, step=0.001):
        self.vdd, self.tp, self.write, self.dq, self.step = vdd, tp, write, dq, step
        self.count = 0

    def run(self, waves, cload, tstop, tmax):
        """One 'transient': {time, q} on a fine grid (ns, V)."""
        self.count += 1
        t = np.arange(0.0, tstop, self.step)
        level = {k: np.interp(t, *zip(*waves[k])) > self.vdd / 2 for k in ("vclk", "vd", "vsb", "vrb")}
        late = np.interp(t - self.tp, t, level["vclk"].astype(float)) > 0.5
        p = level["vclk"] ^ late
        q = np.where(~level["vsb"], 1.0, np.where(~level["vrb"], 0.0, np.nan))
        state, events = q[0], []
        for a, b in self.open_intervals(t, p):
            d = float(level["vd"][min(np.searchsorted(t, b), len(t) - 1)])
            if b - a >= self.write[int(d)] - 1e-9 and d != state:
                state = d
                events.append((a + self.write[int(d)] + self.dq + self.step / 3, d))   # off the grid
        out = np.full_like(t, q[0])
        for when, v in events:             # a 20 ps linear ramp centred on each output event
            ramp = np.clip((t - when) / 0.02 + 0.5, 0, 1)
            out = np.where(t >= when - 0.01, out + (v - out) * ramp, out)
        return {"time": t, "q": out * self.vdd}

    @staticmethod
    def open_intervals(t, p):
        """[(start, end)] of the intervals where p is true."""
        edges = np.flatnonzero(np.diff(p.astype(int)))
        starts = [t[i + 1] for i in edges if not p[i]]
        ends = [t[i + 1] for i in edges if p[i]]
        return list(zip(starts, ends + [t[-1]] * (len(starts) - len(ends))))


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("write", [(0.06, 0.04), (0.04, 0.06)])
def test_clk_pulse_width_is_the_worst_captured_value_of_a_pulsed_latch(level, write):
    """A CLK pulse shorter than the latch's internal pulse cuts it: the search must find the width at
    which the cut pulse still writes the latch, for the slower of D = 0 and D = 1 (not for D = 1 only)."""
    c = dict(cfg(), vdd=1.8)
    fake = PulsedLatch(c["vdd"], write=write)
    got = bench.pulse_table(fake, c, "CLK", level, [0.03, 0.1], ("rise", "fall"))
    tol = c["search_res"] + fake.step  # the search's resolution and the model's time grid
    for w in got:                      # the cut pulse's own length: the CLK pulse's, between 50 % points
        assert abs(w - max(write)) <= tol, (got, write)
    assert max(write) < fake.tp        # the search went below the internal pulse: the pulse was cut
    only_d1 = bench.chain(dict(c, search_lo=c["pulse_lo"]), [bench.pulse_metric(fake, c, "CLK", level, 0.1,
                          ("rise", "fall"), 0)], ["D=1 only"], [0.1])[0]
    assert abs(only_d1 - write[1]) <= tol      # what a search of D = 1 alone (the old bench) reports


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
        got = [bench.clk_q(ng, c, "rise", qd, 0.1, 0.005)[0][0] for qd in ("rise", "fall")]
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
@pytest.fixture(scope="session")
def regen():
    """One fresh run folder for the whole session: each cell is characterized once (per cell below),
    the whole-library check reuses those parts."""
    return run_folder("regen")


def gate_record(gate, cell):
    """The gate record a passing per-cell gate leaves (mk/config.mk gate_ok)."""
    return os.path.join(ROOT, "build", "gates", gate, f"{cell}.ok")


@pytest.mark.parametrize("cell", CELLS)
def test_regenerated_liberty_matches_committed(regen, cell):
    rec = gate_record("liberty-check", cell)
    if os.path.exists(rec):
        os.remove(rec)
    p = subprocess.run(["make", "-C", ROOT, f"liberty-check-{cell}", f"CELLS={cell}", f"CHAR_OUT={regen}"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    assert p.stdout.count(f"compare_lib: cell(s) {cell} of ") == len(CI) and "mismatch" not in p.stdout
    assert p.stdout.count(f"{cell}: read without warnings") == len(CI)
    assert p.stdout.count(f"({cell}): no ordinary flop") == len(CI)          # yosys maps none onto it
    assert p.stdout.count("every area is its LEF SIZE") == len(CI)
    assert p.stdout.count("every output within max_transition") == len(CI)
    assert os.path.exists(rec)


def test_regenerated_library_matches_committed(regen):
    done = [c for c in CELLS if os.path.isdir(os.path.join(regen, "cells", c))]
    p = subprocess.run(["make", "-C", ROOT, "liberty-check", f"CHAR_OUT={regen}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    assert not [c for c in done if f"characterize.py --cell {c} " in p.stdout], "a cell was characterized twice"
    assert p.stdout.count("matches") == len(CI) * (len(CELLS) + 1)      # per cell, then the whole files
    assert p.stdout.count("holds exactly the") == len(CI) and "files read as corners of one session: no warning" in p.stdout
    for cell in CELLS:
        assert os.path.exists(gate_record("liberty-check", cell))
