"""Cells of several bits in the characterizer (char/): bits come from the schematic's pins
(tools/ardef_common.cell_pins: D/Q pairs by suffix), never from per-cell code.

- Searches of several bits share runs: setup/hold of every bit advance in lockstep, each bit with its
  own D timing in the same transient; on a behavioural two-bit flop each bit's table equals the one
  searched for that bit alone, in fewer runs than both searches apart.
- The writer gives a two-bit cell (a case cell, results made up, no simulation) every arc of every
  bit, per-bit ff groups and leakage states over existing pins only; OpenSTA reads it without a
  warning as a register of both edges with both data pins and both outputs; yosys maps no ordinary
  flop onto it. Failing cases: one ff group a bit (not a register of the falling edge), bit 1's
  falling-edge ff group on CLK or missing (model check; OpenSTA's register view does not see it), a
  leakage state naming a missing pin (OpenSTA warning), a one-ff-group cell (yosys maps flops onto it).
- The bench deck of the two-bit schematic drives D0 and D1 and loads Q0 and Q1; one ngspice run
  measures CLK->Q of both bits (pre-layout schematic: the bits agree within 3 %).
"""
import os
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import bench  # noqa: E402
import characterize  # noqa: E402
import libparse as lp  # noqa: E402
import sim  # noqa: E402
import sta_check  # noqa: E402
import yosys_check  # noqa: E402
from test_03_liberty import check_cell_content  # noqa: E402

TWO = [("D0", "Q0"), ("D1", "Q1")]
CASE = "ardef_sc__case2_1"          # a made-up two-bit cell (not in the list)
ONE = "ardef_sc__case1_1"           # a made-up one-bit cell


def run_folder(name):
    """A fresh run folder build/char/test_03_liberty_bits/<name>."""
    d = os.path.join(ROOT, "build", "char", "test_03_liberty_bits", name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def cfg(bits=None):
    """Bench settings at 1.8 V with the Layout bits of [(D, Q)] (None: the one-bit default)."""
    c = dict(bench.load_settings(os.path.join(ROOT, "char", "settings.tsv")), vdd=1.8)
    if bits:
        c["bits"] = sim.Layout(bits).bits
    return c


# ---------------------------------------------------------------- lockstep searches
class FakeFlops:
    """A behavioural flop of several independent bits standing in for ngspice: bit i's Q (its column)
    takes D's new value at CLK's 50 % point plus 0.3 ns plus a push-out 0.01 / (m - setup[i]) ns when D
    moved m > setup[i] ns before the CLK edge, else keeps its value (a setup search only)."""

    def __init__(self, bits, setup, vdd=1.8, step=0.001):
        self.bits, self.setup, self.vdd, self.step, self.count = bits, setup, vdd, step, 0

    def cross(self, t, pts):
        """Times where a PWL wave crosses VDD/2."""
        v = np.interp(t, *zip(*pts)) - self.vdd / 2
        i = np.flatnonzero((v[:-1] < 0) != (v[1:] < 0))
        return [t[k] - v[k] * self.step / (v[k + 1] - v[k]) for k in i]

    def run(self, waves, cload, tstop, tmax):
        """One 'transient': time and each bit's Q (V) on a fine grid."""
        self.count += 1
        t = np.arange(0.0, tstop, self.step)
        te = self.cross(t, waves["vclk"])[0]
        out = {"time": t}
        for b, s in zip(self.bits, self.setup):
            pts = waves[b["src"]]
            q0, q1 = pts[0][1], pts[-1][1]
            td = self.cross(t, pts)
            q = np.full_like(t, q0)
            if td and te - td[0] > s:
                when = te + 0.3 + 0.01 / (te - td[0] - s)
                q = q0 + (q1 - q0) * np.clip((t - when) / 0.02 + 0.5, 0, 1)
            out[b["qcol"]] = q
        return out


def test_setup_of_two_bits_in_lockstep_equals_each_bit_alone():
    c2 = cfg(TWO)
    fake = FakeFlops(c2["bits"], (0.05, 0.12))
    both = bench.constraint_table(fake, c2, "setup", "rise", "rise")
    runs_both = fake.count
    alone, runs_alone = [], 0
    for i in range(2):
        c1 = cfg([TWO[i]])
        f1 = FakeFlops(c1["bits"], (0.05, 0.12)[i:i + 1])
        alone.append(bench.constraint_table(f1, c1, "setup", "rise", "rise")[0])
        runs_alone += f1.count
    assert both == alone                                    # each bit its own table, bit for bit
    assert 0.05 < both[1][0][0] - both[0][0][0] < 0.09      # the bits' thresholds, 70 ps apart (search_tol)
    assert max(runs_alone / 2, 1) < runs_both < runs_alone, (runs_both, runs_alone)


def test_shared_pin_criterion_is_the_worst_bit():
    evaluate = lambda xs: {i: x - (0.1, 0.3)[i] for i, x in xs.items()}     # bit 1 needs more
    metric = bench.shared(lambda xs: {i: -v for i, v in evaluate(xs).items()}, 2)
    c = cfg()
    got = bench.search(c, metric, "synthetic shared", 0.0)
    assert abs(got - 0.3) <= c["search_tol"] + 1e-9            # the metric's stop tolerance (1 / ns)
    bit0 = bench.search(c, lambda x: -evaluate({0: x})[0], "bit 0 alone", 0.0)
    assert abs(bit0 - 0.1) <= c["search_tol"] + 1e-9


# ---------------------------------------------------------------- the writer and the checkers
def made_up_results(c, prof):
    """Results of every task of a cell (made up: plausible, a little different per bit)."""
    n, r = len(prof["bits"]), {}
    for k, (fn, args) in characterize.tasks(c, prof).items():
        if k[0] == "cons":
            r[k] = [[[0.1 + 0.01 * i + 0.001 * j for j in range(3)] for _ in range(3)] for i in range(n)]
        elif k[0] in ("recovery", "removal"):
            r[k] = [0.1, 0.12, 0.15]
        elif k[0] == "mpw":
            r[k] = [0.2] * len(args[2])
        elif k[0] in ("clkq", "async"):
            r[k] = [(0.3 + 0.01 * i + 2 * k[-1], 0.05 + 3 * k[-1]) for i in range(n)]
        elif k[0] == "cap":
            r[k] = (0.002, 0.0021)
        elif k[0] == "energy":
            r[k] = (0.02, 0.021)
        else:
            r[k] = 0.02
    return r


def made_up_lib(folder, cells):
    """A library file of made-up cells {name: bits}, written by characterize.liberty_text and merged."""
    c = characterize.settings(os.path.join(ROOT, "char", "settings.tsv"), 1.8)
    corner = ac.corner("tt_027C_1v80")
    texts = []
    for name, bits in cells.items():
        prof = dict(edges=["rise", "fall"], lef="-", bits=bits)
        texts.append(characterize.liberty_text("ardef_sc__tt_027C_1v80", name, prof, corner, c,
                                               made_up_results(c, prof), 20.0 * len(bits), None, "x.spice", "0" * 16))
    head = texts[0][:texts[0].rindex("}")]
    groups = [t[t.index('    cell ("'):t.rindex("}")] for t in texts[1:]]
    path = os.path.join(folder, "made_up.lib")
    with open(path, "w") as f:
        f.write(head + "".join(groups) + "}\n")
    return path


ROLES = {CASE: (("rise", "fall"), TWO), ONE: (("rise", "fall"), [("D", "Q")])}


@pytest.fixture(scope="module")
def made_up():
    """The made-up library of a two-bit and a one-bit cell."""
    return made_up_lib(run_folder("made_up"), {CASE: TWO, ONE: [("D", "Q")]})


def sta_problems(path, name):
    """OpenSTA and model problems of the made-up cells in a Liberty file."""
    cells = [CASE, ONE]
    bad = sta_check.problems(sta_check.run_sta(path, cells, run_folder(name), ROLES.get), cells, ROLES.get)
    lib = lp.read(path)
    return bad + [b for c in cells for b in sta_check.model_problems(lp.cell(lib, c), *ROLES[c])]


def test_two_bit_cell_written_complete_and_read_clean(made_up):
    lib = lp.read(made_up)
    check_cell_content(lp.cell(lib, CASE), TWO)
    check_cell_content(lp.cell(lib, ONE), [("D", "Q")])
    q0 = lp.cell(lib, CASE).one("pin", "Q0")
    assert q0.attrs["function"] == "(CLK&IQ_0)|(!CLK&IQ2_0)"
    assert sta_problems(made_up, "sta_clean") == []
    report = sta_check.run_sta(made_up, [CASE, ONE], run_folder("sta_pins"), ROLES.get)
    for edge in ("rise", "fall"):
        assert sta_check.register_pins(report, "DATA", edge, 0) == ["D0", "D1", "RESET_B", "SET_B"]
        assert sta_check.register_pins(report, "OUT", edge, 0) == ["Q0", "Q1"]
    arcs = sta_check.arcs(report, CASE)
    for d, q in TWO:
        assert arcs[("CLK", q, "Reg Clk to Q")] == set(sta_check.ALL4)
        assert ("CLK", d, "setup") in arcs and ("SET_B", q, "Reg Set/Clr") in arcs


def edited(path, name, fn):
    """A copy of a Liberty file with its text changed by fn (which must change it)."""
    text = open(path).read()
    new = fn(text)
    assert new != text
    out = os.path.join(run_folder(name), f"{name}.lib")
    with open(out, "w") as f:
        f.write(new)
    return out


def drop_ff(text, names):
    """Text without the ff groups whose first argument is in names."""
    for n in names:
        text = re.sub(rf'        ff \("{n}", "[^"]*"\) \{{.*?\n        \}}\n', "", text, flags=re.S)
    return text


FAILING = [
    ("one_ff_a_bit", lambda t: drop_ff(t, ["IQ2_0", "IQ2_1"]).replace("(CLK&IQ_0)|(!CLK&IQ2_0)", "IQ_0")
     .replace("(CLK&IQ_1)|(!CLK&IQ2_1)", "IQ_1"),
     [f"{CASE}: not a register of the fall edge of CLK (all_registers -fall_clock)",
      f"{CASE}: bit D0/Q0: ff groups with next_state D0 clocked on ['CLK'], want one on each of ['!CLK', 'CLK']",
      f"{CASE}: bit D1/Q1: ff groups with next_state D1 clocked on ['CLK'], want one on each of ['!CLK', 'CLK']"]),
    ("bit1_falling_on_clk", lambda t: t[:t.index('ff ("IQ2_1"')] + t[t.index('ff ("IQ2_1"'):].replace(
        'clocked_on : "!CLK"', 'clocked_on : "CLK"', 1),
     [f"{CASE}: bit D1/Q1: ff groups with next_state D1 clocked on ['CLK', 'CLK'], want one on each of ['!CLK', 'CLK']"]),
    ("bit1_without_ff", lambda t: drop_ff(t, ["IQ_1", "IQ2_1"]).replace("(CLK&IQ_1)|(!CLK&IQ2_1)",
                                                                         "(CLK&IQ_0)|(!CLK&IQ2_0)"),
     [f"{CASE}: bit D1/Q1: ff groups with next_state D1 clocked on none, want one on each of ['!CLK', 'CLK']"]),
    ("q1_of_bit0", lambda t: t.replace('function : "(CLK&IQ_1)|(!CLK&IQ2_1)"', 'function : "(CLK&IQ_0)|(!CLK&IQ2_0)"'),
     [f"{CASE}: pin Q1: function '(CLK&IQ_0)|(!CLK&IQ2_0)', want '(!CLK&IQ2_1)|(CLK&IQ_1)' (the states of bit D1/Q1)"]),
    ("when_missing_pin", lambda t: t.replace('"!CLK&!D0&!D1&!Q0&!Q1&RESET_B&SET_B"', '"!CLK&!D&!D1&!Q0&!Q1&RESET_B&SET_B"', 1),
     ["when references unknown port D."]),
]


@pytest.mark.parametrize("name,fn,want", FAILING, ids=[f[0] for f in FAILING])
def test_a_broken_two_bit_model_is_caught(made_up, name, fn, want):
    bad = sta_problems(edited(made_up, name, fn), name + "_sta")
    for w in want:
        assert any(w in b for b in bad), (w, bad)
    assert len(bad) == len(want), bad


def test_yosys_maps_no_ordinary_flop_onto_our_cells(made_up):
    assert yosys_check.problems(made_up, [CASE, ONE], run_folder("yosys_clean")) == []
    for lib in sorted(os.listdir(os.path.join(ROOT, "lib"))):
        path = os.path.join(ROOT, "lib", lib)
        assert yosys_check.problems(path, ac.cells(), run_folder(f"yosys_{lib}")) == []
    one_ff = edited(made_up, "one_ff_one_bit", lambda t: t[:t.index(f'cell ("{ONE}")')] + drop_ff(
        t[t.index(f'cell ("{ONE}")'):], ["IQ2"]).replace("(CLK&IQ)|(!CLK&IQ2)", "IQ"))
    bad = yosys_check.problems(one_ff, [CASE, ONE], run_folder("yosys_one_ff"))
    assert bad and all(f"onto {ONE}" in b for b in bad), bad     # KIT_NOTES: mapped onto a one-ff-group cell
    assert "_DFFSR_PNN_" in " ".join(bad)
    with pytest.raises(ValueError, match="no dfflibmap mappings"):
        yosys_check.problems(os.path.join(ROOT, "tests", "cases", "liberty", "broken.lib"), [ONE],
                             run_folder("yosys_broken"))


# ---------------------------------------------------------------- the deck of several bits
def test_two_bit_deck_drives_every_d_and_loads_every_q(tmp_path):
    spice = os.path.join(ROOT, "cells", "ardef_sc__tgdetbb2_1", "ardef_sc__tgdetbb2_1.spice")
    bits = characterize.cell_bits("ardef_sc__tgdetbb2_1", spice)
    assert bits == TWO
    kit = ac.kit_dir()
    lay = sim.write_deck(str(tmp_path / "bench.sp"), spice, "ardef_sc__tgdetbb2_1", ac.corner("tt_027C_1v80"),
                         os.path.dirname(kit), os.path.basename(kit), bits)
    text = (tmp_path / "bench.sp").read_text()
    assert "XDUT clk d0 d1 rb sb 0 0 vpb vpwr q0 q1 ardef_sc__tgdetbb2_1" in text
    for line in ("VD0 d0 0 pwl(0 0 1 0)", "VD1 d1 0 pwl(0 0 1 0)", "CLOAD0 q0 0 1f", "CLOAD1 q1 0 1f"):
        assert line in text
    assert lay.sources == ["vclk", "vd0", "vd1", "vrb", "vsb"] and lay.loads == ["cload0", "cload1"]
    with pytest.raises(sim.SimError, match=r"missing pins \['D2', 'Q2'\], unknown pins \['D1', 'Q1'\]"):
        sim.write_deck(str(tmp_path / "x.sp"), spice, "ardef_sc__tgdetbb2_1", ac.corner("tt_027C_1v80"),
                       os.path.dirname(kit), os.path.basename(kit), [("D0", "Q0"), ("D2", "Q2")])


def test_one_run_measures_both_bits_of_the_schematic():
    spice = os.path.join(ROOT, "cells", "ardef_sc__tgdetbb2_1", "ardef_sc__tgdetbb2_1.spice")
    run = run_folder("two_bit_run")
    kit = ac.kit_dir()
    lay = sim.write_deck(os.path.join(run, "bench.sp"), spice, "ardef_sc__tgdetbb2_1", ac.corner("tt_027C_1v80"),
                         os.path.dirname(kit), os.path.basename(kit), TWO)
    c = dict(cfg(), bits=lay.bits)
    ng = sim.Ngspice(os.path.join(run, "w0"), os.path.join(run, "bench.sp"), layout=lay)
    try:
        got = {(e, qd): bench.clk_q(ng, c, e, qd, 0.1, 0.005) for e in ("rise", "fall") for qd in ("rise", "fall")}
        caps = [bench.pin_cap(ng, c, d, 0) for d in ("D0", "D1")]
        count = ng.count
    finally:
        ng.close()
    assert count == 1 + 4 + 2                       # set-up, one run an arc for both bits, one a D pin
    for k, (b0, b1) in got.items():
        assert 0.05 < b0[0] < 1.0 and abs(b1[0] / b0[0] - 1) < 0.03, (k, b0, b1)
    assert all(c0 > 0.0005 for c0 in caps[0]) and abs(caps[1][0] / caps[0][0] - 1) < 0.03, caps
