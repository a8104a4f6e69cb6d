"""Level 3: every figure the reports give - reports/figures.md (CI corners and ff -40 C 1.95 V),
reports/sweep.md (tt at -40, 27 and 125 C), both of their tables, and reports/figures.tsv; the README's
results are generated from them - agrees with an independent simulation (benches/indep/figcheck.py, its
own decks on each cell's R+C extraction and on dfbbp_1 extracted from the kit's layout), through the
gate target (`make figures-check`: every column in one run, the gate figures-check of each listed
cell recorded). char/figures.py's own derivation (the figures it reads from a
Liberty: CLK->Q, setup, hold, the clock energy a captured bit ...) is held against the same measurement
at the CI corners, whose Liberty is committed.
Failing cases, judged against the stored measurement (no new simulation): each figure x2 and x0.5, a
rising/falling-edge swap, a rise/fall swap, setup for hold, the best bit for the worst, a figure left
out ('-') and one given for an edge the cell does not use, a CLK->Q of a cell that captures on both
edges reported for one only, the clock energy a captured bit without its edges factor (all caught
wherever the two numbers differ by more than the tolerances), and bad input named.
figures.md's bench check (dfbbp_1 through this bench next to the kit's own Liberty): its bench columns
against the same measurement, its kit columns against the kit's Liberty (half a printed unit), its
ratio lines against measured / kit; failing cases: every figure of the table x2 and x0.5, a kit figure
one printed unit off, a ratio x2, x0.5 or rise/fall swapped, a ratio just past its tolerance on each
side (just inside passes), a stated limit the ratio just misses (just met passes), a
wrong kit corner or cell in a ratio line, a ratio line left out."""
import copy
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "benches", "indep"), os.path.join(ROOT, "char")]
import ardef_common as ac  # noqa: E402
import figcheck  # noqa: E402

CELLS = ac.cells()
REF = figcheck.REF
RUN = os.path.join(ROOT, "build", "figcheck")
REPORTS = [os.path.join(ROOT, "reports", f) for f in ("figures.md", "sweep.md")]
TSV = os.path.join(ROOT, "reports", "figures.tsv")
CI = [n for n, c in ac.corners().items() if c["ci"]]
FIGCHECK = [sys.executable, os.path.join(ROOT, "benches", "indep", "figcheck.py")]


def sources():
    """{source: {(cell, corner): figures}} of the committed reports."""
    return figcheck.sources_of(REPORTS, TSV, None)


def stored():
    """The stored measurement of every column of the reports."""
    return figcheck.load_measured(RUN, sorted({k for cols in sources().values() for k in cols}))


@pytest.fixture(scope="module")
def checked():
    """`make figures-check` once: every column of every listed cell and of dfbbp_1 in one run."""
    for cell in CELLS:
        rec = os.path.join(ROOT, "build", "gates", "figures-check", f"{cell}.ok")
        if os.path.exists(rec):
            os.remove(rec)
    p = subprocess.run(["make", "-s", "-C", ROOT, "figures-check"], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("cell", CELLS + [REF])
def test_reported_figures_pass_the_independent_check(checked, cell):
    rc, out = checked
    assert rc == 0, out[-3000:]
    assert cell == REF or os.path.exists(os.path.join(ROOT, "build", "gates", "figures-check", f"{cell}.ok"))
    report = open(os.path.join(RUN, "report.txt")).read()
    assert report.rstrip().splitlines()[-1].startswith("PASS: 0 of ")
    cols = {k for cols in sources().values() for k in cols if k[0] == cell}
    assert cols
    for _, corner in cols:             # every column judged, its CLK->Q and clock energy a captured bit
        for src in ("reports/figures.md", "reports/sweep.md", "reports/figures.tsv"):
            if (cell, corner) in sources().get(src, {}):
                assert f"PASS {src} {cell} {corner} cq_rising_r:" in report
                assert f"PASS {src} {cell} {corner} e_bit:" in report
    assert not [ln for ln in report.splitlines() if ln.startswith("FAIL") and f" {cell} " in ln]


def test_reports_agree_with_the_stored_measurement():
    """The committed reports, judged again (no simulation) against the measurement stored above."""
    p = subprocess.run(FIGCHECK + sum([["--report", r] for r in REPORTS], []) + ["--tsv", TSV, "--measured", RUN],
                       capture_output=True, text=True)
    assert p.returncode == 0, "\n".join(ln for ln in p.stdout.splitlines() if not ln.startswith("PASS"))[-3000:] + p.stderr


def test_figures_py_derives_what_the_bench_measures():
    """char/figures.py on the committed Liberty at the CI corners gives, figure by figure, what the
    independent bench measured (the clock energy a captured bit with its edges and bits among them)."""
    import figures
    import bench
    import libparse as lp
    cfg = bench.load_settings(os.path.join(ROOT, "char", "settings.tsv"))
    s, c = cfg["figures_slew"], cfg["figures_load"]
    meas = stored()
    for corner in CI:
        lib = lp.read(os.path.join(ROOT, "lib", f"ardef_sc__{corner}.lib"))
        for cell in CELLS:
            f = figures.figures(lp.cell(lib, cell), s, c, s)
            m = meas[(cell, corner)]
            bad = [(k, f.get(k), m["figures"].get(k)) for k in figcheck.figure_keys(f, m)
                   if not figcheck.judge(k, f.get(k), m["figures"].get(k))[0]]
            assert not bad, (cell, corner, bad)


# ---------------------------------------------------------------- failing cases (stored measurement)
def fails(src_name, col, figs, meas):
    """Figure keys of one column that the check fails, the column's figures replaced by figs."""
    lines, _ = figcheck.compare({src_name: {col: figs}}, {col: meas})
    return {ln.split()[4].rstrip(":") for ln in lines if ln.startswith("FAIL")}


def distinct(meas, a, b):
    """True when two measured figures differ by more than the two tolerances (a swap is visible)."""
    ma, mb = meas["figures"].get(a), meas["figures"].get(b)
    if ma is None or mb is None:
        return ma is not mb
    if isinstance(ma, list):
        ma, mb = sum(ma) / 2, sum(mb) / 2
    return not figcheck.judge(a, ma, mb)[0] and not figcheck.judge(b, mb, ma)[0]


def tsv_columns():
    """[(column, figures)] of reports/figures.tsv (every figure, every bit, full precision)."""
    return sorted(sources()["reports/figures.tsv"].items())


SCALABLE = ("cq_", "setup_", "hold_", "e_cycle", "e_bit", "clk_cap", "leak", "area")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_figure_scaled_is_caught(factor):
    meas, caught, seen = stored(), 0, 0
    for col, figs in tsv_columns():
        for key, v in figs.items():
            if v is None or not key.startswith(SCALABLE):
                continue
            bad = dict(figs, **{key: v * factor})
            m = meas[col]
            if figcheck.judge(key, v * factor, m["figures"].get(key))[0]:
                # indistinguishable: only a constraint near 0 (within its 10 ps floor) may be
                assert key.startswith(("setup_", "hold_")) and abs(v * (factor - 1)) <= 0.011, (col, key, v)
                continue
            seen += 1
            assert key in fails("tsv", col, bad, m), (col, key, factor)
            caught += 1
    assert caught == seen and caught > 200


@pytest.mark.parametrize("a,b", [("cq_rising_r", "cq_falling_r"), ("cq_rising_f", "cq_falling_f"),
                                 ("cq_rising_r", "cq_rising_f"), ("cq_falling_r", "cq_falling_f"),
                                 ("setup_rising_r", "setup_falling_r"), ("setup_rising_r", "setup_rising_f"),
                                 ("hold_rising_f", "hold_falling_f"), ("hold_falling_r", "hold_falling_f"),
                                 ("setup_rising_r", "hold_rising_r"), ("setup_falling_f", "hold_falling_f")])
def test_a_swap_is_caught_where_visible(a, b):
    meas, visible = stored(), 0
    for col, figs in tsv_columns():
        if a not in figs and b not in figs:
            continue
        bad = dict(figs, **{a: figs.get(b), b: figs.get(a)})
        got = fails("tsv", col, bad, meas[col])
        if distinct(meas[col], a, b):
            visible += 1
            assert {a, b} & got, (col, a, b)
    assert visible > 0, f"no column where {a} and {b} differ beyond the tolerances"


def test_the_best_bit_for_the_worst_is_caught_where_visible():
    """On every column of a cell of several bits where the best bit differs from the worst beyond the
    tolerance; and on a stand-in of the first such column whose second bit is measured 0.1 ns slower
    (the bits of the listed two-bit cell are near-symmetric: their swap is not visible)."""
    meas, multi = stored(), []
    for col, figs in tsv_columns():
        bits = meas[col]["bits"]
        if len(bits) < 2:
            continue
        multi.append((col, figs))
        for key in [k for k in figs if k.startswith(("cq_", "setup_", "hold_")) and "@" not in k]:
            per = [figs.get(f"{key}@{q}") for _, q in bits]
            if None not in per and not figcheck.judge(key, min(per), meas[col]["figures"][key])[0]:
                assert key in fails("tsv", col, dict(figs, **{key: min(per)}), meas[col]), (col, key)
    assert multi, "no cell of several bits in the reports"
    col, figs = multi[0]
    m = copy.deepcopy(meas[col])
    q1 = m["bits"][1][1]
    for key in [k for k in figs if k.startswith("cq_") and "@" not in k]:
        m["figures"][f"{key}@{q1}"] += 0.1
        m["figures"][key] = max(m["figures"][f"{key}@{b[1]}"] for b in m["bits"])
        good = dict(figs, **{f"{key}@{q1}": m["figures"][f"{key}@{q1}"], key: m["figures"][key]})
        assert key not in fails("tsv", col, good, m), (col, key)
        bad = dict(good, **{key: min(good[f"{key}@{b[1]}"] for b in m["bits"])})
        assert key in fails("tsv", col, bad, m), (col, key)


def test_a_missing_or_extra_edge_is_caught():
    meas = stored()
    cols = dict(tsv_columns())
    for (cell, corner), figs in cols.items():
        m = meas[(cell, corner)]
        if "falling" in m["edges_used"]:
            bad = {k: v for k, v in figs.items() if not k.startswith("cq_falling")}
            assert {"cq_falling_r", "cq_falling_f"} <= fails("tsv", (cell, corner), bad, m), (cell, corner)
        else:                          # dfbbp_1: a falling-edge figure it does not have
            bad = dict(figs, cq_falling_r=figs["cq_rising_r"], setup_falling_r=figs["setup_rising_r"])
            assert {"cq_falling_r", "setup_falling_r"} <= fails("tsv", (cell, corner), bad, m), (cell, corner)
    assert any("falling" not in meas[k]["edges_used"] for k in cols) and \
        any("falling" in meas[k]["edges_used"] for k in cols)


def test_the_energy_a_bit_without_its_edges_factor_is_caught():
    meas, seen = stored(), 0
    for col, figs in tsv_columns():
        m = meas[col]
        if len(m["edges_used"]) < 2:
            continue
        seen += 1
        bad = dict(figs, e_bit=figs["e_cycle"] / figs["bits"])
        assert "e_bit" in fails("tsv", col, bad, m), col
    assert seen > 0


def test_a_doubled_figure_in_the_markdown_report_is_caught(tmp_path):
    """ff -40 C CLK->Q of the first cell doubled in a copy of figures.md only (the shared case
    c-figures-x2 does it in figures.md, figures.tsv and README together: tests/test_06_cases.py)."""
    cell = CELLS[0]
    text = open(REPORTS[0]).read()
    cols = figcheck.md_figures(REPORTS[0])
    v = cols[(cell, "ff_n40C_1v95")]["cq_rising_r"]
    lines = text.splitlines()
    head = next(ln for ln in lines if ln.startswith("| figure | unit |"))
    i = [h.strip() for h in head.strip("|").split("|")].index(f"{figcheck.rp.short(cell)} ff_n40C_1v95")
    row = next(k for k, ln in enumerate(lines) if ln.startswith("| CLK rise -> Q rise / fall |"))
    cells_ = lines[row].strip("|").split("|")
    r, f = cells_[i].split("/")
    cells_[i] = f" {2 * float(r):.3f} /{f}"
    lines[row] = "|" + "|".join(cells_) + "|"
    p = tmp_path / "figures.md"
    p.write_text("\n".join(lines) + "\n")
    r = subprocess.run(FIGCHECK + ["--report", str(p), "--measured", RUN, "--cell", cell],
                       capture_output=True, text=True)
    assert r.returncode == 1 and f"FAIL {os.path.relpath(str(p), ROOT)} {cell} ff_n40C_1v95 cq_rising_r:" in r.stdout, \
        r.stdout[-2000:] + r.stderr
    assert v is not None


# ---------------------------------------------------------------- figures.md's bench check
def bench_fails(text, tmp_path):
    """FAIL lines of the bench check (bench columns, kit columns, ratio lines) of a copy of figures.md
    holding text, against the stored measurement."""
    p = tmp_path / "figures.md"
    p.write_text(text)
    bc = figcheck.bench_figures(str(p))
    lines, _ = figcheck.compare({"b#bench": {(REF, c): f for c, f in bc["bench"].items()}}, stored())
    more, _ = figcheck.judge_bench("b#kit", bc, stored(), *figcheck.point(str(p)))
    return [ln for ln in lines + more if ln.startswith("FAIL")]


def bench_cells():
    """[(row name, column header, cell text)] of every figure of the committed bench-check table."""
    head, rows = next((h, r) for h, r in figcheck.rp.tables(REPORTS[0]) if figcheck.is_bench(h))
    return [(r[0], h, r[i]) for r in rows for i, h in enumerate(head[2:], 2)]


def edited(row, col, fn):
    """figures.md with one figure of the bench-check table (row, column header) replaced by fn(text)."""
    lines = open(REPORTS[0]).read().splitlines()
    k = next(k for k, ln in enumerate(lines) if ln.startswith("| figure | unit | bench "))
    head = [c.strip() for c in lines[k].strip().strip("|").split("|")]
    i = head.index(col)
    r = next(j for j in range(k, len(lines)) if lines[j].startswith(f"| {row} |"))
    cells_ = [c.strip() for c in lines[r].strip().strip("|").split("|")]
    cells_[i] = fn(cells_[i])
    lines[r] = "| " + " | ".join(cells_) + " |"
    return "\n".join(lines) + "\n"


def scaled(text, factor):
    """A figure's text ('a / b' or 'a') with each number times factor, printed with its own digits."""
    def one(t):
        d = len(t.split(".")[1]) if "." in t else 0
        return f"{float(t) * factor:.{d}f}"
    return " / ".join(one(t.strip()) for t in text.split("/"))


def test_bench_check_is_judged(tmp_path):
    """The committed bench check passes, every figure of it judged (bench, kit and ratio lines)."""
    assert bench_fails(open(REPORTS[0]).read(), tmp_path) == []
    p = subprocess.run(FIGCHECK + ["--report", REPORTS[0], "--measured", RUN], capture_output=True, text=True)
    bc = figcheck.bench_figures(REPORTS[0])
    assert len(bc["bench"]) == len(bc["kit"]) == len(bc["ratios"]) == 3
    for corner, kc in bc["pairs"].items():
        for key in ("area", "cq_rising_r", "setup_rising_f", "hold_rising_r", "e_cycle", "clk_cap", "leak"):
            assert f"PASS reports/figures.md#bench {REF} {corner} {key}:" in p.stdout
            assert f"PASS reports/figures.md#kit {REF} {kc} {key}:" in p.stdout
        assert f"PASS reports/figures.md#kit {REF} {corner} ratio cq_rising_f:" in p.stdout


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_bench_check_figure_scaled_is_caught(tmp_path, factor):
    # every figure of the bench and kit columns, x2 and x0.5 (the shared case c-bench-check: a bench
    # ss CLK->Q doubled, tests/test_06_cases.py)
    missed = [(row, col) for row, col, text in bench_cells()
              if not bench_fails(edited(row, col, lambda t: scaled(t, factor)), tmp_path)]
    assert not missed and len(bench_cells()) == 42


def test_a_kit_figure_one_printed_unit_off_is_caught(tmp_path):
    # the kit columns are the kit's Liberty to half a printed unit: one unit up or down fails, except
    # where the Liberty's value lies on a rounding tie (1.525 fF prints as 1.52 or 1.53 alike)
    slew, load = figcheck.point(REPORTS[0])
    kit = {row: {} for row, _, _ in bench_cells()}
    for row, col, text in bench_cells():
        if col.startswith("kit "):
            key = figcheck.row_keys(row, [("D", "Q")])[0]
            kit[row][col] = (text, figcheck.kit_figures(col.split()[1], slew, load)[key])
    tried, missed = 0, []
    for row, cols in kit.items():
        for col, (text, want) in cols.items():
            first = text.split("/")[0].strip()
            d = len(first.split(".")[1]) if "." in first else 0
            for step in (1, -1):
                new = float(first) + step * 10 ** -d
                if abs(new - want) <= 0.5 * 10 ** -d + 1e-9:
                    continue                                   # a tie: this rounding is right too
                tried += 1
                if not bench_fails(edited(row, col, lambda t: t.replace(first, f"{new:.{d}f}", 1)), tmp_path):
                    missed.append((row, col, step))
    assert not missed and tried >= 40, (tried, missed)


def ratio_edit(old, new):
    """figures.md with the first ratio line holding old changed to new."""
    text = open(REPORTS[0]).read()
    line = next(ln for ln in text.splitlines() if ln.startswith("- ") and "of the kit's" in ln and old in ln)
    return text.replace(line, line.replace(old, new, 1), 1)


@pytest.mark.parametrize("old,new,what", [
    ("x0.970 / x0.858", "x1.940 / x0.858", "ratio cq_rising_r"),          # x2
    ("x0.970 / x0.858", "x0.858 / x0.970", "ratio cq_rising_r"),          # rise and fall swapped
    ("x1.088 / x1.034", "x0.544 / x1.034", "ratio cq_rising_r"),          # x0.5
    ("(limit 10 %)", "(limit 5 %)", "ratio cq_rising_r limit"),           # a limit the ratio does not meet
    ("of the kit's ss_n40C_1v60 Liberty", "of the kit's ss_n40C_1v40 Liberty", "ratio cell and kit corner"),
    ("- ff_n40C_1v95: dfbbp_1", "- ff_n40C_1v95: dfxbp_1", "ratio cell and kit corner")])
def test_a_wrong_ratio_line_is_caught(tmp_path, old, new, what):
    fails = bench_fails(ratio_edit(old, new), tmp_path)
    assert any(f" {what}:" in ln for ln in fails), fails


def test_a_ratio_just_past_its_tolerance_is_caught_on_each_side(tmp_path):
    # ss CLK rise -> Q ratio (not checked against a limit): measured / kit +- (tolerance +- 2 printed units)
    slew, load = figcheck.point(REPORTS[0])
    got = stored()[(REF, "ss_n40C_1v60")]["figures"]["cq_rising_r"]
    want = got / figcheck.kit_figures("ss_n40C_1v60", slew, load)["cq_rising_r"]
    lim = want * max(figcheck.planmod.TOL["delay"][0], figcheck.planmod.TOL["delay"][1] * 1e9 / got) + 0.0005
    for side in (1, -1):
        for margin, caught in ((0.002, True), (-0.002, False)):
            fails = bench_fails(ratio_edit("x0.970 /", f"x{want + side * (lim + margin):.3f} /"), tmp_path)
            assert any(" ss_n40C_1v60 ratio cq_rising_r:" in ln for ln in fails) is caught, (side, margin, fails)


@pytest.mark.parametrize("limit,caught", [("8.8", False), ("8.7", True)])
def test_a_stated_limit_just_met_or_missed(tmp_path, limit, caught):
    # tt CLK rise -> Q x1.088: a limit of 8.8 % is met, 8.7 % is not
    fails = bench_fails(ratio_edit("(limit 10 %)", f"(limit {limit} %)"), tmp_path)
    assert any(" ratio cq_rising_r limit:" in ln for ln in fails) is caught, fails


def test_a_missing_ratio_line_is_caught(tmp_path):
    text = open(REPORTS[0]).read()
    line = next(ln for ln in text.splitlines() if ln.startswith("- ss_n40C_1v60: ") and "of the kit's" in ln)
    fails = bench_fails(text.replace(line + "\n", ""), tmp_path)
    assert any("ss_n40C_1v60 ratio: 0 " in ln for ln in fails), fails


def test_a_bench_check_without_its_kit_column_is_named(tmp_path):
    p = tmp_path / "figures.md"
    p.write_text(open(REPORTS[0]).read().replace("| kit ss_n40C_1v60 |", "| bench ss_n40C_1v60 |"))
    with pytest.raises(ac.ArdefError, match="has no kit column"):
        figcheck.bench_figures(str(p))
    p.write_text(open(REPORTS[0]).read().replace("| kit ss_n40C_1v60 |", "| kit ss_n99C_9v99 |"))
    with pytest.raises(ac.ArdefError, match="ss_n99C_9v99"):
        bench_fails(p.read_text(), tmp_path)


# ---------------------------------------------------------------- bad input
def test_unknown_cell_is_named():
    r = subprocess.run(FIGCHECK + ["--report", REPORTS[0], "--measured", RUN, "--cell", "ardef_sc__nocell_1"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "ardef_sc__nocell_1" in r.stderr, r.stderr


def test_unknown_row_and_missing_point_are_named(tmp_path):
    text = open(REPORTS[0]).read()
    p = tmp_path / "row.md"
    p.write_text(text.replace("| CLK capacitance |", "| CLK slew limit |"))
    r = subprocess.run(FIGCHECK + ["--report", str(p), "--measured", RUN], capture_output=True, text=True)
    assert r.returncode == 2 and "CLK slew limit" in r.stderr, r.stderr
    q = tmp_path / "point.md"
    q.write_text(text.replace("Point: CLK and D slew", "At: CLK and D slew"))
    r = subprocess.run(FIGCHECK + ["--report", str(q), "--run", str(tmp_path / "run")], capture_output=True, text=True)
    assert r.returncode == 2 and "Point:" in r.stderr and not (tmp_path / "run").exists(), r.stderr


def test_missing_measurement_is_named(tmp_path):
    r = subprocess.run(FIGCHECK + ["--report", REPORTS[0], "--measured", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "no measurement of" in r.stderr and str(tmp_path) in r.stderr, r.stderr


def test_ci_columns_reuse_the_liberty_check_of_the_same_netlist(tmp_path):
    """At the CI corners each listed cell's setup, hold, energy, capacitance and leakage come from the
    independent Liberty check's measurement (tests/test_03_indep_real.py ran before), which was made on
    the same netlist; a netlist that differs by one byte takes none of it."""
    meas = stored()
    for cell in CELLS:
        bits = ac.cell_pins(cell)["bits"]
        for corner in CI:
            assert meas[(cell, corner)]["reused"] == f"build/indep/{cell}/{corner}/measured.json", (cell, corner)
            net = figcheck.netlist(cell)
            assert figcheck.reused(os.path.join(ROOT, "build", "indep"), cell, corner, net, 1e-10, 5e-15, bits)
            other = tmp_path / f"{cell}.spice"
            other.write_text(open(net).read() + "\n")
            assert figcheck.reused(os.path.join(ROOT, "build", "indep"), cell, corner, str(other), 1e-10, 5e-15,
                                   bits) is None
