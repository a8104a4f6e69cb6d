"""The block generator (block/gen_block.py): the block's design from the one cell list.

Passing cases: the committed list (every cell at least four times) and a list written for the test with a
two-bit cell (pins D0 D1 Q0 Q1, shuffled in its .subckt line; tests/cases/block_gen): each design is
simulated with Icarus Verilog on the cells' behavioural models; the twisted-ring counter must step on
both clock edges through a whole period, hold, load a pattern and shift it through every bit, set
and reset, so every bit is wired by its pin's name.
Floorplan: the committed list gives today's die; more instances give more double-height rows, never
fewer slots under the stripes than instances on a net. CAP_MARGIN: the ss limits' margin plus the
setting. Files are rewritten only when their text changes. Bad input (unknown cell, a pin without a
role, unpaired data pins, no CLK, no schematic, another subcircuit, a Liberty pin without
max_capacitance, --min-cells 0) stops with exit 2 and a message naming it, writing nothing.
"""
import math
import os
import re
import subprocess
import sys

import pytest

TOP = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(TOP, "tools"))
sys.path.insert(0, os.path.join(TOP, "block"))
import ardef_common as ac  # noqa: E402
import gen_block as gb  # noqa: E402

GEN = os.path.join(TOP, "block", "gen_block.py")
CASES = os.path.join(TOP, "tests", "cases", "block_gen")
LIB = os.environ.get("ARDEF_LIB_DIR", os.path.join(TOP, "lib"))   # a stand-in run's Liberty
REAL_LIBS = ["--flow-lib", os.path.join(LIB, "ardef_sc__tt_027C_1v80.lib"),
             "--check-libs", os.path.join(LIB, "ardef_sc__tt_027C_1v80.lib"), os.path.join(LIB, "ardef_sc__ss_n40C_1v60.lib")]
CASE_LIBS = ["--flow-lib", os.path.join(CASES, "tt.lib"),
             "--check-libs", os.path.join(CASES, "tt.lib"), os.path.join(CASES, "ss.lib")]


def gen(out, *args):
    """Run the generator into out; the completed process."""
    return subprocess.run([sys.executable, GEN, "--out", str(out), *args], capture_output=True, text=True)


def outputs(out):
    """Texts of the three generated files: (verilog, make fragment, instance list)."""
    return tuple(open(os.path.join(out, "ardef_blk" + e)).read() for e in (".v", ".mk", ".tsv"))


def info(tsv):
    """The comment figures of an instance list {key: value} and its rows [(instance, cell, bits)]."""
    head = dict(l[2:].split(" ", 1) for l in tsv.splitlines() if l.startswith("# ") and " " in l[2:])
    rows = [l.split("\t") for l in tsv.splitlines() if l and not l.startswith("#") and not l.startswith("instance\t")]
    return {k: v.strip() for k, v in head.items()}, rows


TB = """`timescale 1ns/1ps
module tb;
  localparam N = {n};
  reg clk = 0, rst_n = 1, set_n = 1, en = 0, load = 0;
  reg [N-1:0] d = 0, want = 0;
  wire [N-1:0] q;
  integer i, errs = 0;
  ardef_blk dut (.clk(clk), .rst_n(rst_n), .set_n(set_n), .en(en), .load(load), .d(d), .q(q));
  task check; begin if (q !== want) begin errs = errs + 1; $display("MISMATCH t=%0t q=%b want=%b", $time, q, want); end end endtask
  task tick; begin #5 clk = ~clk; #1; end endtask
  task step; begin want = {{want[N-2:0], ~want[N-1]}}; end endtask
  initial begin
    #1 rst_n = 0; #1 check; rst_n = 1;      // reset, asynchronous
    en = 1;                                  // shifts on every edge, rising and falling: a whole period
    for (i = 0; i < 2 * N + 3; i = i + 1) begin tick; step; check; end
    en = 0; tick; check;                     // holds
    load = 1; d = {pattern}; tick; want = d; check; load = 0;
    en = 1;                                  // the loaded pattern through every bit
    for (i = 0; i < N + 1; i = i + 1) begin tick; step; check; end
    set_n = 0; #1 want = {{N{{1'b1}}}}; check; tick; check;    // set, asynchronous, holds through an edge
    rst_n = 0; #1 check;                     // set wins while both are low
    set_n = 1; #1 want = 0; check; rst_n = 1;
    $display("RESULT errs=%0d", errs);
    $finish;
  end
endmodule
"""


def simulate(tmp, design, nbits, models, defines=()):
    """Compile the design with the cell models and the testbench; the number of mismatches."""
    tb = os.path.join(tmp, "tb.v")
    pattern = f"{nbits}'b" + ("10" * nbits)[:nbits]
    open(tb, "w").write(TB.format(n=nbits, pattern=pattern))
    exe = os.path.join(tmp, "sim.vvp")
    incs = [f"-I{os.path.dirname(m)}" for m in models]
    p = subprocess.run(["iverilog", "-g2012", "-o", exe, *[f"-D{d}" for d in defines], *incs, tb, design, *models],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, cwd=tmp)
    m = re.search(r"RESULT errs=(\d+)", p.stdout)
    assert m, p.stdout + p.stderr
    return int(m.group(1)), p.stdout


def test_committed_list_gives_every_cell_four_times_and_counts_on_both_edges(tmp_path):
    p = gen(tmp_path, *REAL_LIBS)
    assert p.returncode == 0, p.stderr
    v, mk, tsv = outputs(tmp_path)
    for text in (v, mk, tsv):
        assert "generated by block/gen_block.py" in text.splitlines()[0] and "do not edit" in text.splitlines()[0]
    head, rows = info(tsv)
    cells = ac.cells()
    for c in cells:
        assert sum(r[1] == c for r in rows) >= 4, (c, rows)
        assert len(re.findall(rf"^\s*{c} \S+ \(", v, re.M)) == sum(r[1] == c for r in rows)
    n = int(head["bits"])
    assert n == sum(len(r[2].split(",")) for r in rows) and int(head["instances"]) == len(rows)
    assert f"input  wire [{n - 1}:0] d" in v and f"output wire [{n - 1}:0] q" in v
    models = [os.path.join(TOP, "cells", c, f"{c}.v") for c in cells]
    errs, out = simulate(str(tmp_path), os.path.join(tmp_path, "ardef_blk.v"), n, models, ["FUNCTIONAL"])
    assert errs == 0, out


def test_two_bit_cell_is_wired_by_pin_name_and_counts(tmp_path):
    p = gen(tmp_path, "--cell-list", os.path.join(CASES, "cells.tsv"), *CASE_LIBS)
    assert p.returncode == 0, p.stderr
    v, _, tsv = outputs(tmp_path)
    head, rows = info(tsv)
    # instance k of each cell in turn; the two-bit cell takes two consecutive bits, D0/Q0 the lower
    assert [r[1] for r in rows] == ["ardef_sc__fake_1", "ardef_sc__fake2_1"] * 4
    assert [r[2] for r in rows[:4]] == ["0", "1,2", "3", "4,5"] and head["bits"] == "12"
    line = next(l for l in v.splitlines() if " u_ardef_sc__fake2_1_0 " in l)
    for pin, net in (("D0", "nxt[1]"), ("Q0", "q[1]"), ("D1", "nxt[2]"), ("Q1", "q[2]"),
                     ("CLK", "clk"), ("RESET_B", "rst_n"), ("SET_B", "set_n")):
        assert f".{pin}({net})" in line, line
    assert "VPWR" not in v and "VGND" not in v
    models = [os.path.join(CASES, c, f"{c}.v") for c in ("ardef_sc__fake_1", "ardef_sc__fake2_1")]
    errs, out = simulate(str(tmp_path), os.path.join(tmp_path, "ardef_blk.v"), 12, models)
    assert errs == 0, out


def test_simulation_catches_crossed_data_pins(tmp_path):
    # the same design with D0 and D1 of one two-bit instance crossed: the testbench must see it
    assert gen(tmp_path, "--cell-list", os.path.join(CASES, "cells.tsv"), *CASE_LIBS).returncode == 0
    path = os.path.join(tmp_path, "ardef_blk.v")
    text = open(path).read()
    bad = text.replace(".D0(nxt[1])", ".D0(nxt[2])").replace(".D1(nxt[2])", ".D1(nxt[1])")
    assert bad != text
    crossed = os.path.join(tmp_path, "crossed.v")
    open(crossed, "w").write(bad)
    models = [os.path.join(CASES, c, f"{c}.v") for c in ("ardef_sc__fake_1", "ardef_sc__fake2_1")]
    errs, _ = simulate(str(tmp_path), crossed, 12, models)
    assert errs > 0


def test_floorplan_of_the_committed_cell_is_todays(tmp_path):
    # one cell of 7.36 x 5.44 four times: 7 double-height rows (the least), the core 90 sites wide
    # (the width that holds a 31-site cell on the VDD stripe; it was 84 sites, die 49.68 um)
    s = gb.read_settings(os.path.join(TOP, "block", "gen_block.tsv"))
    site = gb.lef_size(os.path.join(TOP, "tech", "ardef_sc__sites.lef"), "ardef_sc_dbl")
    cells = [("c", {"bits": [("D", "Q")]}, 7.36 * 5.44)]
    die, core, rows = gb.floorplan(cells, 4, 4, s, site)
    assert rows == 7 and [gb.num(x) for x in die] == ["0", "0", "52.44", "48.96"]
    assert [gb.num(x) for x in core] == ["5.52", "5.44", "46.92", "43.52"]


@pytest.mark.parametrize("ncells,mincells", [(1, 4), (2, 4), (3, 4), (2, 8), (6, 4)])
def test_floorplan_grows_with_the_instances(ncells, mincells):
    s = gb.read_settings(os.path.join(TOP, "block", "gen_block.tsv"))
    site = gb.lef_size(os.path.join(TOP, "tech", "ardef_sc__sites.lef"), "ardef_sc_dbl")
    cells = [(f"c{i}", {"bits": [("D", "Q")]}, 7.36 * 5.44) for i in range(ncells)]
    nbits = ncells * mincells
    die, core, rows = gb.floorplan(cells, mincells, nbits, s, site)
    assert core[2] - core[0] == pytest.approx(s["core_width_um"])
    assert rows * site[1] == pytest.approx(core[3] - core[1])
    # a slot under a stripe of each net for every instance (VDD takes the odd ones of each cell)
    assert rows * s["stripes_per_net"] >= ncells * math.ceil(mincells / 2)
    # and the area within the utilization
    area = (ncells * mincells * 7.36 * 5.44 + nbits * s["logic_um2_per_bit"])
    assert area / ((core[2] - core[0]) * (core[3] - core[1])) <= s["max_utilization"] + 1e-9
    # one row fewer would break one of the two (or the least height)
    if rows > s["min_dbl_rows"]:
        short = (rows - 1) * site[1] * s["core_width_um"]
        assert (rows - 1) * s["stripes_per_net"] < ncells * math.ceil(mincells / 2) \
            or area / short > s["max_utilization"]


def test_cap_margin_is_the_ss_margin_plus_the_setting(tmp_path):
    assert gen(tmp_path, "--cell-list", os.path.join(CASES, "cells.tsv"), *CASE_LIBS).returncode == 0
    s = gb.read_settings(os.path.join(TOP, "block", "gen_block.tsv"))
    _, mk, tsv = outputs(tmp_path)
    # fake_1's Q: 0.040 pF in tt.lib, 0.030 in ss.lib: 25 % (fake2_1 asks for 10 %)
    want = math.ceil(25 + s["cap_margin_extra_pct"])
    assert f"export CAP_MARGIN = {want}\n" in mk and info(tsv)[0]["cap_margin"] == str(want)
    # the same Liberty for flow and check: only the setting
    assert gen(tmp_path, "--cell-list", os.path.join(CASES, "cells.tsv"), "--flow-lib", os.path.join(CASES, "tt.lib"),
               "--check-libs", os.path.join(CASES, "tt.lib")).returncode == 0
    assert f"export CAP_MARGIN = {math.ceil(s['cap_margin_extra_pct'])}\n" in outputs(tmp_path)[1]


def test_files_are_rewritten_only_on_a_change(tmp_path):
    assert gen(tmp_path, *REAL_LIBS).returncode == 0
    paths = [os.path.join(tmp_path, "ardef_blk" + e) for e in (".v", ".mk", ".tsv")]
    stamps = [os.stat(p).st_mtime_ns for p in paths]
    p = gen(tmp_path, *REAL_LIBS)
    assert p.returncode == 0 and p.stdout.count("unchanged") == 3, p.stdout
    assert [os.stat(p).st_mtime_ns for p in paths] == stamps
    p = gen(tmp_path, "--min-cells", "5", *REAL_LIBS)
    assert p.returncode == 0 and "ardef_blk.v written" in p.stdout, p.stdout


BAD = [
    (["--cell-list", os.path.join(CASES, "cells_badpin.tsv")], "'SCE'"),
    (["--cell-list", os.path.join(CASES, "cells_unpaired.tsv")], "data pins do not pair"),
    (["--cell-list", os.path.join(CASES, "cells_noclk.tsv")], "ardef_sc__noclk_1"),
    (["--cell-list", os.path.join(CASES, "cells_nospice.tsv")], "ardef_sc__nospice_1.spice"),
    (["--cell-list", os.path.join(CASES, "cells_wrongsub.tsv")], "ardef_sc__wrongsub_1.spice"),
    (["--cell-list", os.path.join(CASES, "cells.tsv"), "--cells", "ardef_sc__nocell_1"], "ardef_sc__nocell_1"),
    (["--cell-list", os.path.join(CASES, "cells.tsv"), "--min-cells", "0"], "--min-cells 0"),
]


@pytest.mark.parametrize("args,named", BAD)
def test_bad_input_is_named_and_writes_nothing(tmp_path, args, named):
    out = os.path.join(tmp_path, "out")
    p = gen(out, *args, *CASE_LIBS)
    assert p.returncode == 2 and named in p.stderr, p.stdout + p.stderr
    assert not os.path.exists(out)


def test_liberty_without_a_limit_is_named(tmp_path):
    out = os.path.join(tmp_path, "out")
    p = gen(out, "--cell-list", os.path.join(CASES, "cells.tsv"), "--flow-lib", os.path.join(CASES, "tt.lib"),
            "--check-libs", os.path.join(CASES, "ss_noqcap.lib"))
    assert p.returncode == 2 and "ss_noqcap.lib" in p.stderr and "Q1" in p.stderr, p.stderr
    assert not os.path.exists(out)
