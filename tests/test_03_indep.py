"""Independent check of a Liberty (benches/indep): our own decks re-measure one entry of every type.

Passing case: the case Liberty tests/cases/ardef_sc__case_indep.lib (numbers from
one earlier run on the frozen netlist tests/cases/ardef_sc__tgdetbb_1_indep_case.spice, tt)
passes a fresh measurement of that netlist: the measurement repeats and the plumbing is right.
Failing cases, each a corrupted copy of that Liberty compared with the same measurement
(benches/indep/corruptions.py): a factor of 2 and of 1/2 on every measured entry; rise/fall
swaps; rising/falling-edge swaps; setup given for hold, recovery for removal; the checked arc
(rising_edge cell_rise) moved 5.5 % up or down fails, 4.5 % passes; Q's output limit: its
max_transition x2 or x0.5 fails against the transition measured at max_capacitance, a changed
max_capacitance fails the stored measurement, and a max_capacitance twice too large, measured
afresh, gives a transition far past max_transition. One swap is physically
indistinguishable on this netlist (setup_falling D rise/fall, 4 ps apart) and must be reported so.
Bad input (missing Liberty, netlist, arc; unknown corner) is an error that names it.
Two bits: the same on a two-bit case (see below): every bit's entries, corrupted copies of every bit,
the bits swapped; a netlist whose bits are not the Liberty's is an error.
"""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "benches", "indep"), os.path.join(ROOT, "benches", "verilog"),
                os.path.join(ROOT, "tools")]
import ardef_common as ac  # noqa: E402
import corruptions  # noqa: E402
import decks  # noqa: E402
import indep  # noqa: E402
import libedit  # noqa: E402
import liberty  # noqa: E402
import plan  # noqa: E402
import spicerun  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LIB = os.path.join(CASES, "ardef_sc__case_indep.lib")
CELL = liberty.cell_of(LIB)          # the case Liberty's one cell (its frozen netlist: NET)
NET = os.path.join(CASES, f"{CELL}_indep_case.spice")
RUN = os.path.join(ROOT, "build", "indep", "test_03_indep")
TOOL = os.path.join(ROOT, "benches", "indep", "indep.py")
ARC = "Q<-CLK rising_edge cell_rise"


def cli(*args):
    """Run indep.py; completed process."""
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


@pytest.fixture(scope="module")
def measured():
    """One measuring run on the frozen netlist at tt (the passing case); its measured.json."""
    p = cli("--lib", LIB, "--corner", "tt_027C_1v80", "--netlist", NET, "--run", RUN)
    assert p.returncode == 0 and "PASS: 0 of" in p.stdout, p.stdout + p.stderr
    return os.path.join(RUN, "measured.json")


def failing(measured_json, lib_obj, tmp_path):
    """Keys of the entries a Liberty object fails, after writing it out and reading it back."""
    path = tmp_path / "corrupt.lib"
    path.write_text(libedit.dump(lib_obj))
    lib = liberty.Library(str(path), CELL)
    entries, meas = indep.load_measured(measured_json)
    lines, bad = indep.compare(lib, entries, meas)
    return {ln.split(" [")[0][5:] for ln in lines if ln.startswith("FAIL")}


def case():
    """A fresh copy of the case Liberty to corrupt."""
    return libedit.clone(liberty.Library(LIB, CELL))


def t(lib, pin, related, ttype):
    """Timing group of the copy."""
    return lib.timing(pin, related, ttype)


def test_every_entry_type_is_checked(measured):
    kinds = {e.kind for e in indep.load_measured(measured)[0]}
    keys = {e.key for e in indep.load_measured(measured)[0]}
    assert kinds == {"delay", "transition", "limit", "constraint", "mpw", "power", "leakage", "cap"}
    for k in ("rising_edge cell_rise", "rising_edge cell_fall", "rising_edge rise_transition",
              "falling_edge cell_fall", "falling_edge fall_transition", "setup_rising", "hold_rising",
              "setup_falling", "hold_falling", "recovery_rising", "removal_rising", "preset cell_rise",
              "clear cell_fall", "min_pulse_width", "rise_power", "fall_power", "cell_leakage_power",
              "leakage_power when", "CLK capacitance", "Q max_transition at max_capacitance"):
        assert any(k in key for key in keys), k


def test_unchanged_copy_passes(measured, tmp_path):
    assert failing(measured, case(), tmp_path) == set()


CASE_ENTRIES = plan.plan(liberty.Library(LIB, CELL))
NAMES = [n for n, _ in corruptions.standard(liberty.Library(LIB, CELL), CASE_ENTRIES)]
# setup_falling: D rise 75.5 ps, D fall 79.7 ps on this netlist, 4 ps apart: no check can tell
INDISTINGUISHABLE = {"rise/fall swap D<-CLK setup_falling rise_constraint<->fall_constraint"}


@pytest.fixture(scope="module")
def verdicts(measured, tmp_path_factory):
    """{corruption name: (verdict, failing keys)} of every standard corruption of the case Liberty."""
    res = corruptions.run(LIB, measured, str(tmp_path_factory.mktemp("corrupt")))
    return {n: (v, f) for n, v, f in res}


def test_corruption_list_covers_the_brief():
    kinds = ("x2 ", "x0.5 ", "rise/fall swap Q<-CLK rising_edge cell_rise", "rise/fall swap CLK internal_power",
             "edge swap Q rising_edge<->falling_edge", "edge swap D setup_rising<->setup_falling",
             "edge swap D hold_rising<->hold_falling", "setup-for-hold D setup_rising<->hold_rising",
             "setup-for-hold D setup_falling<->hold_falling")
    for k in kinds:
        assert any(n.startswith(k) for n in NAMES), k
    assert sum(n.startswith("x2 ") for n in NAMES) == len(CASE_ENTRIES) + 1     # + Q max_capacitance
    assert {"x2 Q max_transition at max_capacitance", "x0.5 Q max_transition at max_capacitance",
            "x2 Q max_capacitance", "x0.5 Q max_capacitance"} <= set(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_corruption_is_caught(verdicts, name):
    verdict, failing = verdicts[name]
    if name in INDISTINGUISHABLE:
        assert verdict == "INDISTINGUISHABLE" and not failing
    else:
        assert verdict == "CAUGHT", (name, verdict, failing)


def test_factor_two_fails_only_its_entry(measured, tmp_path):
    lib = case()
    libedit.scale_table(t(lib, "D", "CLK", "hold_falling"), "rise_constraint", 2.0)
    assert failing(measured, lib, tmp_path) == {"D<-CLK hold_falling rise_constraint"}


def test_corruptions_cli(measured, tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "indep", "corruptions.py"), "--lib", LIB,
                        "--measured", measured, "--out", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 0 and "0 missed" in p.stdout, p.stdout + p.stderr
    assert (tmp_path / "corruptions.txt").is_file()


def arc_point(measured_json):
    """Point and measured value of the checked arc (rising_edge cell_rise)."""
    data = json.load(open(measured_json))
    e = [d for d in data["entries"] if d["key"] == ARC][0]
    return e["point"], e["measured"]


@pytest.mark.parametrize("rel,fails", [(1.055, True), (0.945, True), (1.045, False), (0.955, False)])
def test_arc_limit_five_percent(measured, tmp_path, rel, fails):
    point, value = arc_point(measured)
    lib = case()
    libedit.set_point(lib, t(lib, "Q", "CLK", "rising_edge"), "cell_rise", point, value * rel)
    assert failing(measured, lib, tmp_path) == ({ARC} if fails else set())


def test_max_capacitance_twice_too_large_is_measured_past_the_limit(tmp_path):
    lib = case()
    mt, mc = (float(lib.pin("Q").attrs[k]) for k in ("max_transition", "max_capacitance"))
    lib.pin("Q").attrs["max_capacitance"] = f"{2 * mc:g}"
    path = tmp_path / "cap_x2.lib"
    path.write_text(libedit.dump(lib))
    bad = liberty.Library(str(path), CELL)
    entries = [e for e in plan.plan(bad) if e.kind == "limit"]
    assert [e.point["total_output_net_capacitance"] for e in entries] == [2 * mc]
    meas = indep.measure(bad, entries, ac.corner("tt_027C_1v80"), NET,
                         spicerun.run_folder(str(tmp_path / "run")), 5e-15, 2)
    lines, n = indep.compare(bad, entries, meas)
    assert n == 1 and lines[0].startswith("FAIL Q max_transition at max_capacitance"), lines
    assert meas[entries[0].key][0] > 1.3 * mt, meas       # the transition grows with the load


def test_two_ps_floor():
    e = plan.Entry("delay", "x", {}, tol=(0.05, 2e-12))
    assert indep.judge(e, 21.9e-12, 20e-12)[0] and not indep.judge(e, 22.1e-12, 20e-12)[0]


def test_cli_compare_only(measured, tmp_path):
    assert cli("--lib", LIB, "--measured", measured).returncode == 0
    lib = case()
    libedit.swap_timing_types(lib, "Q", "CLK", "rising_edge", "falling_edge")
    bad = tmp_path / "swapped.lib"
    bad.write_text(libedit.dump(lib))
    p = cli("--lib", str(bad), "--measured", measured, "--report", str(tmp_path / "r.txt"))
    assert p.returncode == 1 and "FAIL" in (tmp_path / "r.txt").read_text()


def test_missing_arc_is_named_and_nothing_runs(tmp_path):
    lib = case()
    q = lib.pin("Q")
    q.groups = [g for g in q.groups if g.attrs.get("timing_type") != "falling_edge"]
    path = tmp_path / "nofall.lib"
    path.write_text(libedit.dump(lib))
    run = tmp_path / "run"
    p = cli("--lib", str(path), "--corner", "tt_027C_1v80", "--netlist", NET, "--run", str(run))
    assert p.returncode == 2 and "falling_edge" in p.stderr and not run.exists(), p.stderr


@pytest.mark.parametrize("args,word", [
    (["--lib", "no/such.lib", "--corner", "tt_027C_1v80"], "no/such.lib"),
    (["--lib", LIB, "--corner", "xx_000C_0v00"], "xx_000C_0v00"),
    (["--lib", LIB, "--corner", "tt_027C_1v80", "--netlist", "no/such.spice"], "no/such.spice"),
    (["--lib", LIB, "--measured", "no/such.json"], "no/such.json"),
    (["--lib", LIB, "--cell", "ardef_sc__nosuch_1", "--corner", "tt_027C_1v80"], "ardef_sc__nosuch_1"),
])
def test_bad_input_is_named(tmp_path, args, word):
    p = cli(*args, "--run", str(tmp_path / "run"))
    assert p.returncode == 2 and word in p.stderr, p.stderr


def test_unknown_kit_stops_before_any_run(tmp_path):
    run = tmp_path / "run"
    p = subprocess.run([sys.executable, TOOL, "--lib", LIB, "--corner", "tt_027C_1v80", "--netlist", NET,
                        "--run", str(run)], capture_output=True, text=True, env=dict(os.environ, PDK="nokit"))
    assert p.returncode == 2 and "kit 'nokit'" in p.stderr and not run.exists(), p.stderr


def test_a_library_of_several_cells_needs_the_cell_named(measured, tmp_path):
    text = open(LIB).read()
    a = text.index(f'cell ("{CELL}")')
    two = tmp_path / "two.lib"
    two.write_text(text[:a] + text[a:].replace(f'cell ("{CELL}")', 'cell ("ardef_sc__other_1")', 1)[:-2]
                   + "\n" + text[a:])
    assert liberty.cell_names(str(two)) == ["ardef_sc__other_1", CELL]
    p = cli("--lib", str(two), "--corner", "tt_027C_1v80", "--netlist", NET, "--run", str(tmp_path / "run"))
    assert p.returncode == 2 and "holds 2 cells" in p.stderr and "--cell" in p.stderr, p.stderr
    p = cli("--lib", str(two), "--measured", measured)          # measured.json names the cell it measured
    assert p.returncode == 0 and f", {CELL})" in p.stdout, p.stdout + p.stderr
    p = cli("--lib", str(two), "--cell", CELL, "--measured", measured)
    assert p.returncode == 0, p.stdout + p.stderr


# ---------------------------------------------------------------- two bits
# The two-bit passing case: tests/cases/ardef_sc__case_indep2.lib (one run on the frozen netlist
# NET2, whose bit 1 has 40 kohm on D1 and 3 fF on Q1, so the bits' numbers differ) passes a fresh
# measurement; its corrupted copies (every entry of every bit x2 and x0.5, rise/fall and edge swaps
# of each bit, the bits swapped) are caught, or are physically indistinguishable on this netlist.
LIB2 = os.path.join(CASES, "ardef_sc__case_indep2.lib")
CELL2 = liberty.cell_of(LIB2)
NET2 = os.path.join(CASES, f"{CELL2}_indep_case.spice")
RUN2 = os.path.join(ROOT, "build", "indep", "test_03_indep2")
# bit 0 and bit 1 of this netlist: these swaps move a value by less than its tolerance (1 % for the
# Q1 rising edge, 5.7 / 7.5 / 11 / 3 ps for the D setups and holds at the rising edge)
INDISTINGUISHABLE2 = {"rise/fall swap Q1<-CLK rising_edge cell_rise<->cell_fall",
                      "rise/fall swap D0<-CLK setup_rising rise_constraint<->fall_constraint",
                      "rise/fall swap D0<-CLK hold_rising rise_constraint<->fall_constraint",
                      "rise/fall swap D1<-CLK setup_rising rise_constraint<->fall_constraint",
                      "rise/fall swap D1<-CLK hold_rising rise_constraint<->fall_constraint"}


@pytest.fixture(scope="module")
def measured2():
    """One measuring run of the two-bit case on its frozen netlist at tt; its measured.json."""
    p = cli("--lib", LIB2, "--corner", "tt_027C_1v80", "--netlist", NET2, "--run", RUN2)
    assert p.returncode == 0 and "PASS: 0 of" in p.stdout, p.stdout + p.stderr
    return os.path.join(RUN2, "measured.json")


@pytest.fixture(scope="module")
def verdicts2(measured2, tmp_path_factory):
    """{corruption name: (verdict, failing keys)} of every standard corruption of the two-bit case."""
    res = corruptions.run(LIB2, measured2, str(tmp_path_factory.mktemp("corrupt2")))
    return {n: (v, f) for n, v, f in res}


def test_every_bit_is_checked(measured2):
    entries = indep.load_measured(measured2)[0]
    keys = {e.key for e in entries}
    for q in ("Q0", "Q1"):
        for k in ("rising_edge cell_rise", "rising_edge cell_fall", "falling_edge cell_rise", "falling_edge cell_fall",
                  "rising_edge rise_transition", "falling_edge fall_transition"):
            assert f"{q}<-CLK {k}" in keys, (q, k)
        assert {f"{q}<-SET_B preset cell_rise", f"{q}<-RESET_B clear cell_fall",
                f"{q} max_transition at max_capacitance"} <= keys
    for d in ("D0", "D1"):
        for t in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
            assert {f"{d}<-CLK {t} rise_constraint", f"{d}<-CLK {t} fall_constraint"} <= keys, (d, t)
        assert f"{d} capacitance" in keys
    assert not any(k.startswith(("Q<-", "D<-")) for k in keys)
    assert {"CLK<-CLK min_pulse_width rise_constraint", "CLK capacitance", "CLK internal_power rise_power"} <= keys
    assert any("&!D0&D1&" in k for k in keys)          # a leakage state whose bits hold different values


def test_bits_of_the_frozen_netlist_differ(measured2):
    data = {d["key"]: d["measured"] for d in json.load(open(measured2))["entries"]}
    assert data["Q1<-CLK falling_edge cell_fall"] > 1.04 * data["Q0<-CLK falling_edge cell_fall"]
    assert data["D1<-CLK setup_falling rise_constraint"] > data["D0<-CLK setup_falling rise_constraint"] + 0.03


NAMES2 = [n for n, _ in corruptions.standard(liberty.Library(LIB2, CELL2), plan.plan(liberty.Library(LIB2, CELL2)))]


def test_two_bit_corruption_list_covers_every_bit():
    for want in ("x0.5 Q1<-CLK rising_edge cell_rise", "x2 Q0<-CLK falling_edge cell_fall",
                 "x2 D1<-CLK hold_falling rise_constraint", "edge swap Q1 rising_edge<->falling_edge",
                 "edge swap D1 setup_rising<->setup_falling", "setup-for-hold D1 setup_falling<->hold_falling",
                 "x0.5 Q1 max_capacitance", "bit swap Q0<->Q1", "bit swap D0<->D1"):
        assert want in NAMES2, want


@pytest.mark.parametrize("name", NAMES2)
def test_two_bit_corruption_is_caught(verdicts2, name):
    verdict, failing = verdicts2[name]
    if name in INDISTINGUISHABLE2:
        assert verdict == "INDISTINGUISHABLE" and not failing
    else:
        assert verdict == "CAUGHT", (name, verdict, failing)


def test_bits_of_the_netlist_must_be_the_libertys(tmp_path):
    net = tmp_path / "onebit.spice"
    net.write_text(open(NET).read().replace(f".subckt {CELL} ", f".subckt {CELL2} "))
    p = cli("--lib", LIB2, "--corner", "tt_027C_1v80", "--netlist", str(net), "--run", str(tmp_path / "run"))
    assert p.returncode == 2 and "data pins" in p.stderr and str(net) in p.stderr, p.stderr


def test_data_probes_of_the_bits_share_an_instance():
    lib = liberty.Library(LIB2, CELL2)
    pins = spicerun.subckt_pins(NET2, CELL2)
    probes, ramps = [], []
    for e in plan.plan(lib):
        if e.kind in ("constraint", "mpw"):
            r = {"*": 1.6e-10, "CLK": 1.6e-10, e.ref["pin"]: 1.6e-10}
            for pr in decks.probes_for(e, r, pins):
                probes.append(pr)
                ramps.append(r)
    groups = decks.share(probes, ramps)
    data = [g for g in groups if probes[g[0]].data]
    assert len(data) == 8 and all(sorted(probes[k].data for k in g) == ["D0", "D1"] for g in data)
    assert all(probes[k].key.replace("D0", "D1") == probes[g[1]].key for g in data for k in g[:1])
    shared = [g for g in groups if not probes[g[0]].data]
    assert all(len(g) == 1 and probes[g[0]].qs == ["Q0", "Q1"] for g in shared)     # every bit checked


def test_a_value_outside_its_narrowed_bracket_is_measured_over_the_whole_bracket(measured, tmp_path):
    """Constraints are bisected within 1.5 x their tolerance of the Liberty's value; a Liberty whose
    setup is twice the real one (its boundary outside that bracket) fails with the real value, measured
    again over the whole bracket (a deck of its own), within the two resolutions of the fresh measurement."""
    key = "D<-CLK setup_rising rise_constraint"
    lib = case()
    libedit.scale_table(t(lib, "D", "CLK", "setup_rising"), "rise_constraint", 2.0)
    path = tmp_path / "x2.lib"
    path.write_text(libedit.dump(lib))
    lib = liberty.Library(str(path), CELL)
    entries = [e for e in plan.plan(lib) if e.key == key]
    folder = spicerun.run_folder(str(tmp_path / "run"))
    got = indep.measure(lib, entries, ac.corner("tt_027C_1v80"), NET, folder, 5e-15, len(os.sched_getaffinity(0)))
    before = {e["key"]: e["measured"] for e in json.load(open(measured))["entries"]}
    assert abs(got[key][0] - before[key]) <= 0.0025 and "floor" not in got[key][1], (got[key], before[key])  # resolutions
    assert os.path.exists(os.path.join(folder, "full0.sp")) and not indep.judge(entries[0], 2 * before[key], got[key][0])[0]


class _P:
    """A probe as the bisection reader sees it: key and bracket ends (s)."""

    def __init__(self, key, lo, hi):
        self.key, self.lo, self.hi = key, lo, hi


# ngspice echoes RESULT's ends with 6 significant digits: an end never moved (2.733796e-10 written)
# reads back as 2.7338E-10, so only the MOVED line tells whether the boundary lay inside the bracket
@pytest.mark.parametrize("moved,value,bracketed", [
    ("1 1", 2.7641e-10, True),                # both ends moved: the boundary inside
    ("0 1", 2.733796e-10, False),             # lo never moved: passes at lo (floor), measure again
    ("1 0", None, False),                     # hi never moved: fails up to hi, measure again
    ("0 0", None, False)])
def test_bisection_reader_takes_the_moves_not_the_echoed_ends(moved, value, bracketed):
    p = _P("D<-CLK setup_rising rise_constraint", 2.733796e-10, 3.699e-10)
    lo, hi = ("2.7641E-10", "2.7703E-10") if moved == "1 1" else ("2.7338E-10", "2.79411E-10")
    log = f"RESULT 0 {lo} {hi}\nMOVED 0 {moved}\n"
    got = indep._bisect_results([log], [[0]], [p])[p.key]
    assert got[2] is bracketed and (got[0] == value if value is None or not bracketed
                                   else abs(got[0] - (float(lo) + float(hi)) / 2) < 1e-15), got
    assert indep._unbracketed([plan.Entry("constraint", p.key, {})], {p.key: got}) == (set() if bracketed else {p.key})


def test_bisection_deck_counts_the_moves():
    lib = liberty.Library(LIB, CELL)
    pins = spicerun.subckt_pins(NET, CELL)
    e = next(x for x in plan.plan(lib) if x.kind == "constraint")
    r = {"*": 1.6e-10, "CLK": 1.6e-10, e.ref["pin"]: 1.6e-10}
    pr = decks.probes_for(e, r, pins)[0]
    deck = decks.bisect_deck(["* head"], pins, 1.8, [pr], [r], 5e-15, ends=False)
    assert "set mlo0 = 0" in deck and "set mhi0 = 1" in deck and "set mlo0 = 1" in deck
    assert deck.index("echo RESULT 0") < deck.index("echo MOVED 0 $mlo0 $mhi0")
