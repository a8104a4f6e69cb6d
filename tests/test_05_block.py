"""Gate 10: the ORFS block on every cell of the list (block/, mk/block.mk).

The design is generated from the cell list (block/gen_block.py; its own cases: test_05_block_gen.py):
each cell of the block at least BLOCK_MIN_CELLS times. Runs `make block` (flow through route and
merged GDS) then each check target, and the failing cases of each checker on deliberately wrong
copies in the run folder; every cell of the block is checked where a check is per cell:
  rails  pass on the flow's database; fail when pdngen runs with the double-height rows present
         (the unfixed flow), when one double-height cell moves up one row, when too few are asked for;
  stripes every cell of ours under a whole met4 stripe with full via stacks on its rails, each cell
         of the block BLOCK_MIN_CELLS times: pass; fail with a cell moved off its stripe, one dbu past
         either edge of it (and pass at the edge), its met1-met2 vias deleted, no instance under a
         VDD stripe, one instance too few of one cell (and pass when one fewer is asked for), and on
         the platform's own stripe offset (taps under the stripes, our cells beside them);
  straps each cell with met2 straps across its middle rail (checks/damage_straps.py) swapped into
         the merged GDS fails block LVS, while the copy alone still matches its schematic;
  STA    pass at tt and ss; fail with the clock period cut to 3 ns, and with the output delay
         dropped (unconstrained endpoints), in copies of the SDC; each term of the verdict just past
         its limit at one corner while the other passes, and just inside it (issue 16, section 'STA
         limits': setup and hold at each corner, max slew, max capacitance, one port without delay);
  DRC    Magic and KLayout count 0; both count a met1 sliver in the top cell and in our cell,
         and a poly sliver in our cell (KLayout: BEOL and FEOL groups really on);
  LVS    pass; fail with two nets swapped in the reference and with a gate swapped in each cell's spice.
  gates  each block gate that passed records itself for every cell of the block; a failing one does not.
Missing views or a missing build fail (no skip). Views and run folder follow `make block-vars`
(ARDEF_VIEWS_DIR / ARDEF_LIB_DIR / BLOCK_RUN / CELLS in the environment select a stand-in run).
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

TOP = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(TOP, "block"))
import klayout_drc as kd  # noqa: E402
import lvs_verdict as lv  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"]
LISTS = ("ARDEF_CELL_SPICE", "ARDEF_CELL_GDS", "BLOCK_CELLS")   # block-vars values that are lists


def make(*targets):
    """Run make in the tree; return the completed process."""
    return subprocess.run(["make", "--no-print-directory", "-C", TOP, *targets], capture_output=True, text=True)


def tool(cmd, cwd, **env):
    """Run a tool with extra environment in cwd; return the completed process."""
    e = dict(os.environ, **{k: str(v) for k, v in env.items()})
    e.setdefault("TERM", "xterm")
    return subprocess.run(cmd, cwd=cwd, env=e, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def fresh_gate(blk, gate):
    """Remove a gate's records (before its target runs); the records folder."""
    d = os.path.join(blk["GATE_DIR"], gate)
    shutil.rmtree(d, ignore_errors=True)
    return d


def recorded(blk, gate):
    """True when the gate recorded itself for exactly the cells of the block."""
    d = os.path.join(blk["GATE_DIR"], gate)
    return os.path.isdir(d) and sorted(os.listdir(d)) == sorted(f"{c}.ok" for c in blk["CELLS"])


def report_value(path, key):
    """The value after 'key ' on its line of a report."""
    m = re.search(rf"^{re.escape(key)} (\S+)", open(path).read(), re.M)
    assert m, f"no '{key}' in {path}"
    return m.group(1)


def instance_list(path):
    """The generated instance list: ({instance: cell}, {comment key: value})."""
    insts, info = {}, {}
    for line in open(path):
        if line.startswith("# ") and len(line.split()) >= 3:
            info[line.split()[1]] = line.split(None, 2)[2].strip()
        elif not line.startswith("#") and not line.startswith("instance\t"):
            w = line.rstrip("\n").split("\t")
            insts[w[0]] = w[1]
    return insts, info


@pytest.fixture(scope="module")
def blk():
    """The built block: make block, then the settings of make block-vars (lists split, the cells'
    views by cell), the generated instance list and a cases folder."""
    p = make("block")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    v = dict(line.split("=", 1) for line in make("block-vars").stdout.splitlines() if "=" in line)
    for k in LISTS:
        v[k] = v[k].split()
    v["CELLS"] = v["BLOCK_CELLS"]
    v["GDS"] = dict(zip(v["CELLS"], v["ARDEF_CELL_GDS"]))
    v["SPICE"] = dict(zip(v["CELLS"], v["ARDEF_CELL_SPICE"]))
    assert v["CELLS"] and len(v["GDS"]) == len(v["SPICE"]) == len(v["CELLS"]), v
    v["INSTS"], v["INFO"] = instance_list(v["BLOCK_LIST"])
    cases = os.path.join(v["BLOCK_RUN"], "cases")
    shutil.rmtree(cases, ignore_errors=True)
    os.makedirs(cases)
    v["CASES"] = cases
    return v


def spice_list(blk, cell=None, path=None):
    """ARDEF_CELL_SPICE of the block, with one cell's schematic replaced by another file."""
    return " ".join(path if c == cell else blk["SPICE"][c] for c in blk["CELLS"])


# ---------------------------------------------------------------- flow
def test_block_records_its_gate_for_every_cell(blk):
    fresh_gate(blk, "block")
    p = make("block")
    assert p.returncode == 0 and recorded(blk, "block"), p.stdout[-2000:]


def test_route_has_no_drc_violation(blk):
    log = open(os.path.join(blk["BLOCK_RUN"], "logs", "sky130hd", "ardef_blk", "base", "5_2_route.log")).read()
    assert re.findall(r"Number of violations = (\d+)\.", log)[-1] == "0"


def def_rows_and_cells(path):
    """Rows {site: set of y} and our cells [(name, x, y, orient, master)] of a DEF."""
    text = open(path).read()
    rows = {}
    for site, y in re.findall(r"^ROW \S+ (\S+) \d+ (\d+) ", text, re.M):
        rows.setdefault(site, set()).add(int(y))
    cells = re.findall(r"^\s*- (\S+) (ardef_sc__\S+) \+ (?:PLACED|FIXED) \( (\d+) (\d+) \) (\S+)", text, re.M)
    return rows, [(n, int(x), int(y), o, m) for n, m, x, y, o in cells]


def test_every_cell_sits_on_double_height_rows_min_times(blk):
    rows, cells = def_rows_and_cells(os.path.join(blk["BLOCK_RES"], "6_final.def"))
    # the generated instances, no other of ours; each cell of the block at least BLOCK_MIN_CELLS times
    assert {c[0]: c[4] for c in cells} == blk["INSTS"], cells
    for cell in blk["CELLS"]:
        assert sum(c[4] == cell for c in cells) >= int(blk["BLOCK_MIN_CELLS"]), (cell, cells)
    assert int(blk["INFO"]["instances"]) == len(cells)
    assert rows.get("ardef_sc_dbl"), f"no ardef_sc_dbl rows: {sorted(rows)}"
    for name, x, y, o, m in cells:
        assert y in rows["ardef_sc_dbl"], f"{name} at y={y} is not on a double-height row"


def test_die_is_the_generated_one(blk):
    text = open(os.path.join(blk["BLOCK_RES"], "6_final.def")).read()
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;.*?^DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \) ;", text, re.M | re.S)
    u = int(m.group(1))
    die = [int(g) / u for g in m.groups()[1:]]
    assert die == [float(x) for x in blk["INFO"]["die"].split()], (die, blk["INFO"]["die"])


# ---------------------------------------------------------------- rails
def rails(blk, odb, name, min_dbl=4):
    """Run the rail check on a database; (returncode, report text)."""
    rpt = os.path.join(blk["CASES"], f"rails_{name}.rpt")
    p = tool(["openroad", "-no_init", "-exit", os.path.join(TOP, "block", "check_rails.tcl")], blk["CASES"],
             ARDEF_ODB=odb, ARDEF_DBL_SITES="ardef_sc_dbl", ARDEF_MIN_DBL=min_dbl, ARDEF_RPT=rpt)
    return p.returncode, open(rpt).read() if os.path.isfile(rpt) else p.stdout + p.stderr


def rails_fault(blk, fault):
    """A wrong copy of the final database made by block/rails_fault.tcl."""
    out = os.path.join(blk["CASES"], f"{fault}.odb")
    p = tool(["openroad", "-no_init", "-exit", os.path.join(TOP, "block", "rails_fault.tcl")], blk["CASES"],
             ARDEF_ODB=blk["BLOCK_ODB"], ARDEF_OUT=out, ARDEF_FAULT=fault, ADDITIONAL_SITES="ardef_sc_dbl",
             PLATFORM_DIR=os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd"))
    assert p.returncode == 0 and os.path.isfile(out), p.stdout[-2000:] + p.stderr[-2000:]
    return out


def test_rails_target_passes(blk):
    fresh_gate(blk, "block-rails")
    p = make("block-rails")
    assert p.returncode == 0 and recorded(blk, "block-rails"), p.stdout[-2000:] + p.stderr[-2000:]
    rpt = os.path.join(blk["BLOCK_RUN"], "rails", "rails.rpt")
    assert report_value(rpt, "errors") == "0"
    assert int(report_value(rpt, "double_height_cells")) >= len(blk["INSTS"])


def test_rails_fail_without_the_row_fix(blk):
    # the unfixed pdngen puts VDD on every second VGND rail: each double-height cell has one
    rc, rpt = rails(blk, rails_fault(blk, "nofix"), "nofix")
    assert rc == 1, rpt
    _, cells = def_rows_and_cells(os.path.join(blk["BLOCK_RES"], "6_final.def"))
    hit = set(re.findall(r"^MISMATCH (\S+)/VGND pin net VSS followpin VDD", rpt, re.M))
    assert {c[0] for c in cells} <= hit, rpt[:2000]


def test_rails_fail_on_a_moved_cell(blk):
    rc, rpt = rails(blk, rails_fault(blk, "moved"), "moved")
    assert rc == 1, rpt
    bad = re.findall(r"^MISMATCH (\S+)/(\S+) pin net (\S+) followpin (\S+)", rpt, re.M)
    assert bad and len({b[0] for b in bad}) == 1, rpt[:2000]
    assert {("VGND", "VSS", "VDD"), ("VPWR", "VDD", "VSS")} <= {b[1:] for b in bad}, bad


def test_rails_fail_when_fewer_double_height_cells_than_asked(blk):
    rc, rpt = rails(blk, blk["BLOCK_ODB"], "toofew", min_dbl=99)
    assert rc == 1 and "TOOFEW" in rpt, rpt


def test_rails_name_a_missing_database(blk):
    p = tool(["openroad", "-no_init", "-exit", os.path.join(TOP, "block", "check_rails.tcl")], blk["CASES"],
             ARDEF_ODB=os.path.join(blk["CASES"], "none.odb"), ARDEF_DBL_SITES="ardef_sc_dbl",
             ARDEF_MIN_DBL=4, ARDEF_RPT=os.path.join(blk["CASES"], "none.rpt"))
    assert p.returncode == 2 and "none.odb" in p.stderr + p.stdout


# ---------------------------------------------------------------- stripes (issue 5)
def stripes(blk, odb, name, min_cells=None, masters=None):
    """Run the stripe check on a database; (returncode, report text)."""
    rpt = os.path.join(blk["CASES"], f"stripes_{name}.rpt")
    p = tool(["openroad", "-no_init", "-exit", os.path.join(TOP, "block", "check_stripes.tcl")], blk["CASES"],
             ARDEF_ODB=odb, ARDEF_MASTERS=masters or blk["BLOCK_MASTERS"],
             ARDEF_STRIPE_LAYER=blk["BLOCK_STRIPE_LAYER"], ARDEF_MIN_CELLS=min_cells or blk["BLOCK_MIN_CELLS"],
             ARDEF_CELLS=" ".join(blk["CELLS"]), ARDEF_RPT=rpt)
    return p.returncode, open(rpt).read() if os.path.isfile(rpt) else p.stdout + p.stderr


def stripes_fault(blk, fault, shift=0):
    """A copy of the final database with one of our cells moved or its stack cut (block/rails_fault.tcl)."""
    out = os.path.join(blk["CASES"], f"{fault}{shift}.odb")
    p = tool(["openroad", "-no_init", "-exit", os.path.join(TOP, "block", "rails_fault.tcl")], blk["CASES"],
             ARDEF_ODB=blk["BLOCK_ODB"], ARDEF_OUT=out, ARDEF_FAULT=fault, ARDEF_SHIFT=shift,
             ARDEF_MASTERS=blk["BLOCK_MASTERS"], ARDEF_STRIPE_LAYER=blk["BLOCK_STRIPE_LAYER"])
    assert p.returncode == 0 and os.path.isfile(out), p.stdout[-2000:] + p.stderr[-2000:]
    return out


def errors_of(rpt):
    """Error lines of a stripe report (kind, instance or master)."""
    return re.findall(r"^(NOSTRIPE|NORAIL|NOSTACK|NETMISSING|TOOFEW|UNPLACED) (\S+)", rpt, re.M)


def test_flow_fixes_our_cells(blk):
    _, cells = def_rows_and_cells(os.path.join(blk["BLOCK_RES"], "6_final.def"))
    text = open(os.path.join(blk["BLOCK_RES"], "6_final.def")).read()
    assert cells
    for name, *_, master in cells:
        assert re.search(rf"^\s*- {name} {master} \+ FIXED ", text, re.M), name


def test_stripes_target_passes(blk):
    fresh_gate(blk, "block-stripes")
    p = make("block-stripes")
    assert p.returncode == 0 and recorded(blk, "block-stripes"), p.stdout[-2000:] + p.stderr[-2000:]
    rpt = open(os.path.join(blk["BLOCK_RUN"], "stripes", "stripes.rpt")).read()
    assert report_value(os.path.join(blk["BLOCK_RUN"], "stripes", "stripes.rpt"), "errors") == "0"
    _, cells = def_rows_and_cells(os.path.join(blk["BLOCK_RES"], "6_final.def"))
    covered = re.findall(r"^COVERED (\S+) (\S+) net (\S+) .* stacks (\d+)/(\d+)$", rpt, re.M)
    # every one of our cells; for each master VDD stripes (one stack, VPWR) and VSS stripes (two, the
    # VGND rails)
    assert {c[0] for c in covered} == {c[0] for c in cells} == set(blk["INSTS"]), covered
    for cell in blk["CELLS"]:
        got = {(n, a, b) for _, m, n, a, b in covered if m == cell}
        assert got == {("VDD", "1", "1"), ("VSS", "2", "2")}, (cell, covered)
        assert re.search(rf"^cell_instances {cell} (\d+)$", rpt, re.M).group(1) == str(
            sum(c == cell for c in blk["INSTS"].values()))
    assert "stack met1/met2 met2/met3 met3/met4" in rpt


def test_stripes_fail_off_the_stripe(blk):
    rc, rpt = stripes(blk, stripes_fault(blk, "offstripe"), "offstripe")
    assert rc == 1 and [e[0] for e in errors_of(rpt)] == ["NOSTRIPE"], rpt[:2000]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("shift,ok", [(0, True), (1, False)])
def test_stripes_limit_is_the_cell_edge(blk, side, shift, ok):
    # the stripe exactly at the cell's edge passes; one dbu past it fails
    rc, rpt = stripes(blk, stripes_fault(blk, side, shift), f"{side}{shift}")
    if ok:
        assert rc == 0 and not errors_of(rpt), rpt[:2000]
    else:
        assert rc == 1 and [e[0] for e in errors_of(rpt)] == ["NOSTRIPE"] and "partial {{VDD" in rpt, rpt[:2000]


def test_stripes_fail_without_the_stack(blk):
    rc, rpt = stripes(blk, stripes_fault(blk, "novia"), "novia")
    assert rc == 1 and [e[0] for e in errors_of(rpt)] == ["NOSTACK"] and "missing met1/met2" in rpt, rpt[:2000]


def test_stripes_fail_with_no_cell_under_a_vdd_stripe(blk):
    rc, rpt = stripes(blk, stripes_fault(blk, "onenet"), "onenet")
    assert rc == 1 and sorted(errors_of(rpt)) == [("NETMISSING", c) for c in sorted(blk["CELLS"])], rpt[:2000]
    assert "under a VDD stripe" in rpt


def test_stripes_fail_on_the_platform_offset(blk):
    # the platform's grid as it is (met4 offset 13.57): its stripes lie over the taps, not our cells
    rc, rpt = stripes(blk, rails_fault(blk, "nofix"), "platform")
    assert rc == 1 and {e[0] for e in errors_of(rpt)} >= {"NOSTRIPE"}, rpt[:2000]


def test_stripes_fail_when_fewer_than_asked(blk):
    rc, rpt = stripes(blk, blk["BLOCK_ODB"], "toofew", min_cells=99)
    assert rc == 1 and sorted(errors_of(rpt)) == [("TOOFEW", c) for c in sorted(blk["CELLS"])], rpt
    rc, rpt = stripes(blk, blk["BLOCK_ODB"], "nomaster", masters="nocell__*")
    assert rc == 1 and "instances 0" in rpt and sorted(errors_of(rpt)) == [("TOOFEW", c) for c in sorted(blk["CELLS"])], rpt


def per_cell_counts(rpt):
    """{cell: instances} of a stripe report."""
    return {c: int(n) for c, n in re.findall(r"^cell_instances (\S+) (\d+)$", rpt, re.M)}


def test_stripes_fail_with_one_cell_one_instance_short(blk):
    # one instance of the first cell less (with two cells or more it becomes one of the second: the
    # total stays, only the count of each cell catches it)
    odb = stripes_fault(blk, "fewer")
    least = min(sum(c == cell for c in blk["INSTS"].values()) for cell in blk["CELLS"])
    rc, rpt = stripes(blk, odb, "fewer", min_cells=least)
    first = sorted(blk["CELLS"])[0]
    assert rc == 1 and errors_of(rpt) == [("TOOFEW", first)], rpt[:2000]
    assert per_cell_counts(rpt)[first] == least - 1
    if len(blk["CELLS"]) > 1:
        assert int(report_value(os.path.join(blk["CASES"], "stripes_fewer.rpt"), "instances")) == len(blk["INSTS"])
    # the limit: asking for as many as the short cell has passes
    rc, rpt = stripes(blk, odb, "fewer_limit", min_cells=least - 1)
    assert rc == 0 and not errors_of(rpt), rpt[:2000]


def test_stripes_target_fails_on_a_short_cell_and_records_no_gate(blk):
    # make block-stripes itself on the database with one instance short: it fails, names the cell,
    # and writes no gate record
    odb = stripes_fault(blk, "fewer")
    gates = fresh_gate(blk, "block-stripes")
    p = make("block-stripes", f"BLOCK_ODB={odb}")
    assert p.returncode != 0 and "TOOFEW " + sorted(blk["CELLS"])[0] in p.stdout, p.stdout[-2000:]
    assert not os.path.isdir(gates) or not os.listdir(gates), os.listdir(gates)
    p = make("block-stripes")
    assert p.returncode == 0 and recorded(blk, "block-stripes"), p.stdout[-2000:]


def test_stripes_name_a_missing_database(blk):
    rc, out = stripes(blk, os.path.join(blk["CASES"], "none.odb"), "none")
    assert rc == 2 and "none.odb" in out


# ---------------------------------------------------------------- straps (issue 5)
def gds_regions(path, top):
    """{(layer, datatype): merged flat region} of a GDS top cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(path)
    cell = ly.cell(top)
    return {(i.layer, i.datatype): db.Region(cell.begin_shapes_rec(li)).merged()
            for li, i in zip(ly.layer_indexes(), ly.layer_infos())}


def test_swap_with_the_same_cell_changes_nothing(blk):
    a = gds_regions(blk["BLOCK_GDS"], blk["BLOCK_DESIGN"])
    for cell in blk["CELLS"]:
        out = os.path.join(blk["CASES"], f"same_{cell}.gds")
        p = tool([sys.executable, os.path.join(TOP, "block", "swap_cell_gds.py"), "--gds", blk["BLOCK_GDS"],
                  "--cell", cell, "--cell-gds", blk["GDS"][cell], "--out", out], blk["CASES"])
        assert p.returncode == 0, p.stderr
        b = gds_regions(out, blk["BLOCK_DESIGN"])
        assert set(a) == set(b) and all((a[k] ^ b[k]).is_empty() for k in a), cell


def test_swap_refuses_another_outline(blk):
    import klayout.db as db
    cell = blk["CELLS"][0]
    ly = db.Layout()
    ly.read(blk["GDS"][cell])
    c = ly.cell(cell)
    bnd = ly.layer(235, 4)
    c.shapes(bnd).insert(db.DBox(0, 0, 9.2, 5.44))
    wide = os.path.join(blk["CASES"], "wide.gds")
    ly.write(wide)
    p = tool([sys.executable, os.path.join(TOP, "block", "swap_cell_gds.py"), "--gds", blk["BLOCK_GDS"],
              "--cell", cell, "--cell-gds", wide, "--out", os.path.join(blk["CASES"], "x.gds")], blk["CASES"])
    assert p.returncode == 2 and "wide.gds" in p.stderr and "outline" in p.stderr, p.stderr


def damage_straps(gds, cell, out, *within):
    """Run checks/damage_straps.py; the completed process."""
    args = [sys.executable, os.path.join(TOP, "checks", "damage_straps.py"), "--gds", gds, "--cell", cell, "--out", out]
    if within:
        args += ["--within", *map(str, within)]
    return tool(args, os.path.dirname(out))


def straps_on_bare(blk, cell):
    """Strap tool cases on one cell with no met2 near the rail (its layout without met2 and via1)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(blk["GDS"][cell])
    c = ly.cell(cell)
    for ld in ((69, 20), (68, 44)):
        c.shapes(ly.layer(*ld)).clear()
    bare = os.path.join(blk["CASES"], f"bare_{cell}.gds")
    ly.write(bare)
    out = os.path.join(blk["CASES"], f"bare_straps_{cell}.gds")
    p = damage_straps(bare, cell, out)
    assert p.returncode == 0, p.stdout + p.stderr
    r = gds_regions(out, cell)
    m1, m2, v1 = r[(68, 20)], r[(69, 20)], r[(68, 44)]
    bb = r[(235, 4)].bbox()
    yc = (bb.bottom + bb.top) // 2
    rail = db.Region(db.Box(bb.left, yc - 185, bb.right, yc + 185))   # the grid's met2 pad band, middle rail
    assert m2.count() >= 1 and v1.count() == m2.count(), p.stdout
    for s in m2.each():
        assert not db.Region(s).interacting(rail).is_empty(), s     # crosses the rail's pad band
        cuts = v1.interacting(db.Region(s))
        assert cuts.count() == 1 and m1.interacting(cuts).count() == 1, s   # one internal net each
    assert m2.space_check(140).is_empty() and m2.width_check(140).is_empty()
    # only where asked: a window on the first strap keeps it; a window clear of every strap (but
    # inside the cell) leaves none, and says there is no room
    first = sorted((s.bbox() for s in m2.each()), key=lambda b: b.left)[0]
    out2 = os.path.join(blk["CASES"], f"bare_window_{cell}.gds")
    p = damage_straps(bare, cell, out2, first.left / 1000, first.right / 1000)
    assert p.returncode == 0, p.stdout + p.stderr
    m2w = gds_regions(out2, cell)[(69, 20)]
    assert m2w.count() >= 1 and all(b.bbox().right > first.left and b.bbox().left < first.right for b in m2w.each())
    clear = [x for x in range(0, bb.right - 500, 100)
             if all(x + 500 + 300 < s.bbox().left or x - 300 > s.bbox().right for s in m2.each())]
    assert clear, "no strap-free x range in the cell"
    p = damage_straps(bare, cell, os.path.join(blk["CASES"], "y.gds"), clear[0] / 1000, (clear[0] + 500) / 1000)
    assert p.returncode == 2 and os.path.basename(bare) in p.stderr, p.stdout + p.stderr
    # no room (a window outside the cell): a clear error naming the file
    p = damage_straps(bare, cell, os.path.join(blk["CASES"], "x.gds"), -2.0, -1.0)
    assert p.returncode == 2 and os.path.basename(bare) in p.stderr, p.stderr


def test_damage_straps_adds_straps_on_internal_nets(blk):
    # the strap tool is cell-generic: every cell of the block, stripped of its met2, gets straps
    for cell in blk["CELLS"]:
        straps_on_bare(blk, cell)


def test_straps_fail_block_lvs(blk):
    fresh_gate(blk, "block-damage-lvs")
    p = make("block-damage-lvs")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    for cell in blk["CELLS"]:
        assert f"block-damage-lvs: {cell} caught" in p.stdout, p.stdout[-3000:]
        dmg = os.path.join(blk["BLOCK_RUN"], "damage", cell)
        # the strapped copy: at least one strap where the stacks land, and alone it matches its schematic
        m = re.search(rf"damaged {cell}: (\d+) met2 of its own and (\d+) added",
                      open(os.path.join(dmg, "straps.txt")).read())
        assert m and int(m.group(1)) + int(m.group(2)) >= 1
        cell_rpt = open(os.path.join(dmg, "cell", "lvs", "report.txt"), errors="replace").read()
        assert "Circuits match uniquely" in cell_rpt
        # in the block the cell's internal nodes became pins: they are shorted to the grid
        rpt = open(os.path.join(dmg, "lvs.rpt"), errors="replace").read()
        assert not lv.verdict(rpt)[0]
        assert re.search(r"\(no pin, node is \S+\)", rpt), rpt[-3000:]
    # the gate recorded itself for each cell whose case was caught
    assert recorded(blk, "block-damage-lvs")


def test_damage_lvs_refuses_a_cell_not_in_the_block(blk):
    p = make("block-damage-lvs-ardef_sc__nocell_1")
    assert p.returncode != 0 and "ardef_sc__nocell_1" in p.stdout + p.stderr, p.stdout + p.stderr


# ---------------------------------------------------------------- STA
def sta(blk, sdc, out, lib_dir=None):
    """Run block/sta.tcl (our Liberty from lib_dir, default the block's); (returncode, summary dict)."""
    p = tool(["openroad", "-no_init", "-exit", os.path.join(TOP, "block", "sta.tcl")], blk["CASES"],
             ARDEF_ODB=blk["BLOCK_ODB"], ARDEF_SDC=sdc, ARDEF_LIB_DIR=lib_dir or blk["ARDEF_LIB_DIR"],
             ARDEF_OUT=out)
    summ = os.path.join(out, "sta_summary.tsv")
    rows = {}
    if os.path.isfile(summ):
        for line in open(summ):
            if not line.startswith("#"):
                w = line.split("\t")
                rows[w[0]] = [x.strip() for x in w[1:]]
    return p.returncode, rows, p.stdout + p.stderr


def test_sta_meets_the_sdc_at_both_corners(blk):
    fresh_gate(blk, "block-sta")
    p = make("block-sta")
    assert p.returncode == 0 and recorded(blk, "block-sta"), p.stdout[-3000:] + p.stderr[-3000:]
    _, rows, _ = sta(blk, os.path.join(TOP, "block", "constraint.sdc"), os.path.join(blk["CASES"], "sta_pass"))
    for c in ("tt", "ss"):
        setup, hold = float(rows[c][0]), float(rows[c][1])
        assert setup >= 0 and hold >= 0, (c, rows[c])
    assert rows["max_slew_violators"] == ["0"] and rows["max_cap_violators"] == ["0"]
    # both edges: every register is clocked on the rising and on the falling edge, each of ours one
    assert int(rows["registers_rise_clk"][0]) >= len(blk["INSTS"])
    assert rows["registers_fall_clk"] == rows["registers_rise_clk"]
    assert rows["result"] == ["PASS"]


def test_sta_fails_a_3ns_clock(blk):
    sdc = os.path.join(blk["CASES"], "tight.sdc")
    text = open(os.path.join(TOP, "block", "constraint.sdc")).read()
    assert "-period 10.0" in text
    open(sdc, "w").write(text.replace("-period 10.0", "-period 3.0"))
    rc, rows, out = sta(blk, sdc, os.path.join(blk["CASES"], "sta_tight"))
    assert rc == 1, out[-2000:]
    assert rows["result"] == ["FAIL"] and float(rows["ss"][0]) < 0, rows


def test_sta_names_a_missing_liberty(blk):
    p = tool(["openroad", "-no_init", "-exit", os.path.join(TOP, "block", "sta.tcl")], blk["CASES"],
             ARDEF_ODB=blk["BLOCK_ODB"], ARDEF_SDC=os.path.join(TOP, "block", "constraint.sdc"),
             ARDEF_LIB_DIR=os.path.join(blk["CASES"], "nolib"), ARDEF_OUT=os.path.join(blk["CASES"], "sta_nolib"))
    assert p.returncode == 2 and "ardef_sc__tt_027C_1v80.lib" in p.stderr + p.stdout


def brace_end(text, i):
    """Index just past the brace that closes the group whose body starts at i."""
    depth = 1
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return i


def group_text(text, header):
    """Body of the first Liberty group whose header matches the regex (braces matched)."""
    m = re.search(header + r"\s*\{", text)
    assert m, header
    return text[m.end():brace_end(text, m.end()) - 1]


def test_our_liberty_limits_q_capacitance(blk):
    # max_capacitance comes from the Liberty: the cap check can only fail if every Q pin has a limit
    for corner in ("tt_027C_1v80", "ss_n40C_1v60"):
        lib = open(os.path.join(blk["ARDEF_LIB_DIR"], f"ardef_sc__{corner}.lib")).read()
        for name in blk["CELLS"]:
            cell = group_text(lib, rf'cell\s*\(\s*"?{name}"?\s*\)')
            qs = re.findall(r'pin\s*\(\s*"?(Q\d*)"?\s*\)', cell)
            assert qs, (corner, name)
            for pin in qs:
                q = group_text(cell, rf'pin\s*\(\s*"?{pin}"?\s*\)')
                assert re.search(r"max_capacitance\s*:\s*[0-9.]+", q), (corner, name, pin)


def test_flow_repair_margin_covers_the_ss_limits(blk):
    # the flow repairs loads on the tt Liberty; the generated CAP_MARGIN brings every Q limit of ours
    # there under its ss limit (a margin of 0 would not: the ss limits are lower)
    margin = int(blk["INFO"]["cap_margin"])
    log = open(os.path.join(blk["BLOCK_RUN"], "logs", "sky130hd", blk["BLOCK_DESIGN"], "base",
                            "3_4_place_resized.log")).read()
    assert f"repair_design -verbose -cap_margin {margin} " in log
    caps = {}
    for corner in ("tt_027C_1v80", "ss_n40C_1v60"):
        lib = open(os.path.join(blk["ARDEF_LIB_DIR"], f"ardef_sc__{corner}.lib")).read()
        for name in blk["CELLS"]:
            cell = group_text(lib, rf'cell\s*\(\s*"?{name}"?\s*\)')
            for pin in re.findall(r'pin\s*\(\s*"?(Q\d*)"?\s*\)', cell):
                q = group_text(cell, rf'pin\s*\(\s*"?{pin}"?\s*\)')
                caps[(corner, name, pin)] = float(re.search(r"max_capacitance\s*:\s*([0-9.]+)", q).group(1))
    for (corner, name, pin), tt in caps.items():
        if corner == "tt_027C_1v80":
            ss = caps[("ss_n40C_1v60", name, pin)]
            assert tt * (1 - margin / 100) <= ss < tt, (name, pin, tt, ss, margin)


def test_sta_fails_an_unconstrained_output(blk):
    sdc = os.path.join(blk["CASES"], "no_output_delay.sdc")
    text = open(os.path.join(TOP, "block", "constraint.sdc")).read()
    assert "set_output_delay" in text
    open(sdc, "w").write("".join(l for l in text.splitlines(True) if not l.startswith("set_output_delay")))
    rc, rows, out = sta(blk, sdc, os.path.join(blk["CASES"], "sta_noout"))
    assert rc == 1 and int(rows["check_setup_warnings"][0]) > 0 and rows["result"] == ["FAIL"], rows


# ---------------------------------------------------------------- STA limits (issue 16)
# Every term of the STA verdict has a case just past its limit, at one corner while the other passes,
# and the matching case just inside it, each derived from what this run measures:
#   setup / hold slack, each corner: our cells' CLK -> Q delays at that corner alone moved (later for
#     setup, earlier for hold) in a copy of its Liberty, by the measured slack over the measured change
#     of slack per ns of move, to JUST_NS past or inside 0;
#   max slew / max capacitance: a design limit in the SDC JUST_NS / JUST_PF below or above the largest
#     slew / capacitance measured at a corner (the other corner's largest stays under it);
#   check_setup: one input of the block left without an input delay (one warning), one output
#     without an output delay (two warnings, both naming it).
# They read the routed database only (the settings of make block-vars); nothing is written in the
# build and no flow runs: the block must have been built (the tests above, or make block).
JUST_NS = 0.001      # how far past or inside a slack or slew limit a case sits (1 ps)
JUST_PF = 0.0001     # the same for a capacitance limit (0.1 fF)
STA_LIBS = dict(re.findall(r"^\s*(\w+) \{ours (\S+) ", open(os.path.join(TOP, "block", "sta.tcl")).read(), re.M))
SLACK_COL = {"setup": 0, "hold": 1}     # column of a corner row of the summary
LAUNCH_MOVE = {"setup": 1, "hold": -1}  # CLK -> Q later for a setup case, earlier for a hold case
LIMIT_JUST = {"slew": JUST_NS, "cap": JUST_PF}


def sta_case(r, name, sdc_text=None, lib_dir=None):
    """block/sta.tcl on the routed block with an SDC text (default the block's) and our Liberty from
    lib_dir (default the block's); (returncode, summary rows, output)."""
    sdc = os.path.join(r["CASES"], f"{name}.sdc")
    open(sdc, "w").write(r["SDC_TEXT"] if sdc_text is None else sdc_text)
    return sta(r, sdc, os.path.join(r["CASES"], f"sta_{name}"), lib_dir)


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """The routed block as make block-vars names it (no flow run here: its database must exist), a
    cases folder of its own, the block's SDC and its STA run as the reference (rc, rows)."""
    v = dict(line.split("=", 1) for line in make("block-vars").stdout.splitlines() if "=" in line)
    assert os.path.isfile(v.get("BLOCK_ODB", "")), f"routed block not found: {v.get('BLOCK_ODB')} (make block)"
    v["CELLS"] = v["BLOCK_CELLS"].split()
    v["CASES"] = str(tmp_path_factory.mktemp("sta_limits"))
    v["SDC_TEXT"] = open(os.path.join(TOP, "block", "constraint.sdc")).read()
    rc, rows, out = sta_case(v, "reference")
    assert set(STA_LIBS) and all(c in rows for c in STA_LIBS), out[-2000:]
    v["REF"], v["SLOPE"], v["PROBE"] = (rc, rows), {}, None
    return v


def slack(rows, kind, corner):
    """A corner's worst setup or hold slack (ns) from the summary rows."""
    return float(rows[corner][SLACK_COL[kind]])


def add_to_values(table, delta):
    """A table group's text with delta added to each number of its values."""
    head, sep, rest = table.partition("values")
    return head + sep + re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda x: f"{float(x.group()) + delta:.9g}", rest)


def move_launch(text, delta):
    """Liberty text with delta (ns) added to every value of the CLK -> output delay tables (cell_rise,
    cell_fall of each rising_edge / falling_edge timing group on CLK); (text, groups moved)."""
    out, pos, n = [], 0, 0
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text):
        end = brace_end(text, m.end())
        body = text[m.end():end]
        if re.search(r'related_pin\s*:\s*"CLK"', body) and re.search(r'timing_type\s*:\s*"\w+_edge"', body):
            body = re.sub(r"cell_(?:rise|fall)\s*\([^)]*\)\s*\{[^}]*\}", lambda g: add_to_values(g.group(), delta), body)
            out.append(text[pos:m.end()] + body)
            pos, n = end, n + 1
    return "".join(out) + text[pos:], n


def moved_lib(r, corner, delta, name):
    """A folder with our Liberty of every corner, at `corner` each CLK -> Q delay moved by delta ns."""
    d = os.path.join(r["CASES"], f"{name}_lib")
    os.makedirs(d, exist_ok=True)
    for c, f in STA_LIBS.items():
        text = open(os.path.join(r["ARDEF_LIB_DIR"], f)).read()
        if c == corner:
            text, n = move_launch(text, delta)
            assert n >= 2 * len(r["CELLS"]), f"{f}: {n} CLK -> Q groups for {len(r['CELLS'])} cells"
        open(os.path.join(d, f), "w").write(text)
    return d


def slope(r, kind, corner):
    """Measured change of a corner's worst setup or hold slack per ns of CLK -> Q move (by its slack)."""
    if (kind, corner) not in r["SLOPE"]:
        s0 = slack(r["REF"][1], kind, corner)
        assert s0 > 0, (kind, corner, r["REF"][1][corner])
        _, rows, out = sta_case(r, f"{kind}_{corner}_slope",
                                lib_dir=moved_lib(r, corner, LAUNCH_MOVE[kind] * s0, f"{kind}_{corner}_slope"))
        r["SLOPE"][(kind, corner)] = (s0 - slack(rows, kind, corner)) / s0
    return r["SLOPE"][(kind, corner)]


def limit_sdc(r, slew=None, cap=None):
    """The block's SDC with the design's max transition (ns) and/or max capacitance (pF) set."""
    text = r["SDC_TEXT"]
    if slew is not None:
        text, n = re.subn(r"^set_max_transition \S+", f"set_max_transition {slew:.6f}", text, flags=re.M)
        assert n == 1, "block/constraint.sdc: no set_max_transition line"
    if cap is not None:
        text += f"\nset_max_capacitance {cap:.6f} [current_design]\n"
    return text


def largest(r):
    """{(kind, corner): the largest slew (ns) or capacitance (pF) of the block at that corner}: the run
    with every pin limited to almost nothing, whose worst check is then at the largest value."""
    if r["PROBE"] is None:
        _, rows, out = sta_case(r, "limit_probe", limit_sdc(r, slew=0.001, cap=0.000001))
        r["PROBE"] = {(k, c): float(rows[f"max_{k}_{c}"][1]) for k in LIMIT_JUST for c in STA_LIBS}
    return r["PROBE"]


def others_as_reference(r, rows, aimed):
    """Every term the case does not aim at is as in the reference run (aimed: the keys it aims at)."""
    ref = r["REF"][1]
    for key in list(STA_LIBS) + ["check_setup_warnings", "max_slew_violators", "max_cap_violators"]:
        if key not in aimed:
            assert rows[key] == ref[key], (key, rows[key], ref[key])


def test_sta_limit_reference_passes(routed):
    # the just-inside side of every term as the block stands: each slack >= 0, no violator, no warning
    rc, rows = routed["REF"]
    assert rc == 0 and rows["result"] == ["PASS"], rows
    for c in STA_LIBS:
        assert slack(rows, "setup", c) >= 0 and slack(rows, "hold", c) >= 0, rows[c]
        for k in LIMIT_JUST:
            assert float(rows[f"max_{k}_{c}"][0]) >= 0, rows[f"max_{k}_{c}"]
    assert rows["max_slew_violators"] == rows["max_cap_violators"] == rows["check_setup_warnings"] == ["0"]


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("corner", sorted(STA_LIBS))
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_sta_limit_slack_at_one_corner(routed, kind, corner, side):
    s0, k = slack(routed["REF"][1], kind, corner), slope(routed, kind, corner)
    assert k > 0.5, f"the worst {kind} path at {corner} is not launched by a cell of ours (slope {k})"
    want = -JUST_NS if side == "past" else JUST_NS
    name = f"{kind}_{corner}_{side}"
    rc, rows, out = sta_case(routed, name, lib_dir=moved_lib(routed, corner, LAUNCH_MOVE[kind] * (s0 - want) / k, name))
    got = slack(rows, kind, corner)
    assert abs(got - want) < JUST_NS / 2, (name, s0, k, got)
    other = "hold" if kind == "setup" else "setup"
    assert slack(rows, other, corner) >= 0, rows[corner]
    others_as_reference(routed, rows, aimed={corner})
    if side == "past":
        assert rc == 1 and rows["result"] == ["FAIL"], (name, rows, out[-2000:])
    else:
        assert rc == 0 and rows["result"] == ["PASS"], (name, rows, out[-2000:])


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("kind", ["slew", "cap"])
def test_sta_limit_design_rule_at_one_corner(routed, kind, side):
    big = {c: v for (k, c), v in largest(routed).items() if k == kind}
    hi, just = max(big, key=big.get), LIMIT_JUST[kind]
    # one corner past the limit, the other under it
    assert all(v < big[hi] - 2 * just for c, v in big.items() if c != hi), (kind, big)
    limit = big[hi] - just if side == "past" else big[hi] + just
    rc, rows, out = sta_case(routed, f"{kind}_{side}", limit_sdc(routed, **{kind: limit}))
    worst = float(rows[f"max_{kind}_{hi}"][0])
    for c in big:
        if c != hi:
            assert float(rows[f"max_{kind}_{c}"][0]) >= 0, rows[f"max_{kind}_{c}"]
    others_as_reference(routed, rows, aimed={f"max_{kind}_violators"})
    if side == "past":
        # (OpenSTA's violator count misses a capacitance this close: the verdict reads the slack)
        assert abs(worst + just) < just / 2, (kind, hi, big, rows[f"max_{kind}_{hi}"])
        assert rc == 1 and rows["result"] == ["FAIL"], (rows, out[-2000:])
    else:
        assert worst >= 0, (kind, hi, big, rows[f"max_{kind}_{hi}"])
        assert rc == 0 and rows[f"max_{kind}_violators"] == ["0"] and rows["result"] == ["PASS"], (rows, out[-2000:])


PORT_DELAY = {"input": (r"^(set_input_delay .*)\[all_inputs -no_clocks\]", "[lrange [all_inputs -no_clocks] 1 end]",
                        "1 input port missing set_input_delay"),
              "output": (r"^(set_output_delay .*)\[all_outputs\]", "[lrange [all_outputs] 1 end]",
                         "1 unconstrained endpoint")}


@pytest.mark.parametrize("port", sorted(PORT_DELAY))
def test_sta_limit_one_port_without_delay(routed, port):
    # one input (output) port of the block without its delay: check_setup warns, naming that port only
    pattern, ports, warning = PORT_DELAY[port]
    text, n = re.subn(pattern, lambda m: m.group(1) + ports, routed["SDC_TEXT"], flags=re.M)
    assert n == 1, f"block/constraint.sdc: no line matching {pattern}"
    rc, rows, out = sta_case(routed, f"one_{port}", text)
    others_as_reference(routed, rows, aimed={"check_setup_warnings"})
    assert rc == 1 and int(rows["check_setup_warnings"][0]) > 0 and rows["result"] == ["FAIL"], (rows, out[-2000:])
    rpt = open(os.path.join(routed["CASES"], f"sta_one_{port}", "sta_setup.rpt")).read()
    assert warning in rpt and len(set(re.findall(r"^\s+(\S+)$", rpt, re.M))) == 1, rpt
    if port == "input":      # one warning: the least there can be
        assert rows["check_setup_warnings"] == ["1"], rpt


# ---------------------------------------------------------------- DRC
def magic_drc(blk, gds, name):
    """Magic drc(full) count of a GDS."""
    out = os.path.join(blk["CASES"], f"mdrc_{name}")
    p = tool(MAGIC + [os.path.join(TOP, "block", "magic_drc.tcl")], blk["CASES"],
             ARDEF_GDS=gds, ARDEF_TOP_CELL=blk["BLOCK_DESIGN"], ARDEF_OUT=out)
    assert os.path.isfile(os.path.join(out, "magic_drc.rpt")), p.stdout[-2000:] + p.stderr[-2000:]
    return int(report_value(os.path.join(out, "magic_drc.rpt"), "count"))


LAYERS = {"met1": (68, 20), "poly": (66, 20)}


def sliver_gds(blk, where, layer="met1"):
    """Copy of the block GDS with a lone 0.1 um square (met1 or poly) in the top cell or in our cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(blk["BLOCK_GDS"])
    cell = ly.cell(blk["BLOCK_DESIGN"] if where == "top" else blk["CELLS"][0])
    m1 = ly.layer(*LAYERS[layer])
    taken = db.Region(cell.begin_shapes_rec(m1))
    bb = cell.dbbox()
    # first spot on a 0.1 um grid with nothing of that layer within 0.3 um: the sliver stands alone
    spots = ((bb.left + 0.1 * i, bb.bottom + 0.1 * j) for j in range(3, int(bb.height() / 0.1) - 3)
             for i in range(3, int(bb.width() / 0.1) - 3))
    x, y = next((x, y) for x, y in spots
                if taken.interacting(db.Region(db.DBox(x - 0.3, y - 0.3, x + 0.4, y + 0.4).to_itype(ly.dbu))).is_empty())
    cell.shapes(m1).insert(db.DBox(x, y, x + 0.1, y + 0.1))
    out = os.path.join(blk["CASES"], f"sliver_{where}_{layer}.gds")
    ly.write(out)
    return out


def test_drc_target_counts_zero(blk):
    fresh_gate(blk, "block-drc")
    p = make("block-drc")
    assert p.returncode == 0 and recorded(blk, "block-drc"), p.stdout[-3000:] + p.stderr[-3000:]
    d = os.path.join(blk["BLOCK_RUN"], "drc")
    assert report_value(os.path.join(d, "magic_drc.rpt"), "count") == "0"
    assert report_value(os.path.join(d, "klayout_drc.rpt"), "count") == "0"
    # the count the report states is the lyrdb's
    assert kd.count_rdb(os.path.join(d, "klayout_drc.lyrdb"))[0] == 0


SLIVERS = [("top", "met1"), ("cell", "met1"), ("cell", "poly")]


@pytest.mark.parametrize("where,layer", SLIVERS)
def test_magic_counts_a_sliver(blk, where, layer):
    assert magic_drc(blk, sliver_gds(blk, where, layer), f"{where}_{layer}") > 0


@pytest.mark.parametrize("where,layer", SLIVERS)
def test_klayout_counts_a_sliver(blk, where, layer):
    # a poly sliver is only seen with the FEOL group on, a met1 one only with BEOL
    out = os.path.join(blk["CASES"], f"kdrc_{where}_{layer}")
    p = tool([sys.executable, os.path.join(TOP, "block", "klayout_drc.py"), "--gds", sliver_gds(blk, where, layer),
              "--top", blk["BLOCK_DESIGN"], "--out", out, "--threads", str(os.environ.get("NUM_CORES") or os.cpu_count() or 1)], blk["CASES"])
    assert p.returncode == 1, p.stdout + p.stderr
    total, per = kd.count_rdb(os.path.join(out, "klayout_drc.lyrdb"))
    tag = {"met1": "m1.", "poly": "poly."}[layer]
    assert total > 0 and any(tag in k for k in per), per


def test_klayout_drc_names_a_missing_gds(blk):
    p = tool([sys.executable, os.path.join(TOP, "block", "klayout_drc.py"), "--gds", "nowhere.gds",
              "--top", "x", "--out", blk["CASES"]], blk["CASES"])
    assert p.returncode == 2 and "nowhere.gds" in p.stderr


# ---------------------------------------------------------------- LVS
def netgen(blk, ref_v, cell_spice, name):
    """netgen on the target's extraction with a given reference; the verdict (ok, why)."""
    out = os.path.join(blk["CASES"], f"lvs_{name}")
    os.makedirs(out, exist_ok=True)
    lvs = os.path.join(blk["BLOCK_RUN"], "lvs")
    p = tool(["netgen", "-batch", "source", os.path.join(TOP, "block", "lvs_netgen.tcl")], out,
             ARDEF_LAYOUT=os.path.join(lvs, f"{blk['BLOCK_DESIGN']}_lvs.spice"), ARDEF_REF_V=ref_v,
             ARDEF_CELL_SPICE=cell_spice, ARDEF_TOP_CELL=blk["BLOCK_DESIGN"], ARDEF_OUT=out)
    rpt = os.path.join(out, "lvs.rpt")
    assert os.path.isfile(rpt), p.stdout[-2000:] + p.stderr[-2000:]
    return lv.verdict(open(rpt, errors="replace").read())


@pytest.fixture(scope="module")
def lvs_done(blk):
    """make block-lvs (extraction, powered Verilog, netgen, verdict), its gate records cleared first."""
    fresh_gate(blk, "block-lvs")
    p = make("block-lvs")
    return p


def test_lvs_target_matches_uniquely(blk, lvs_done):
    assert lvs_done.returncode == 0, lvs_done.stdout[-3000:] + lvs_done.stderr[-3000:]
    assert recorded(blk, "block-lvs")
    rpt = open(os.path.join(blk["BLOCK_RUN"], "lvs", "lvs.rpt"), errors="replace").read()
    assert lv.verdict(rpt) == (True, "Circuits match uniquely.")
    # every cell of the block was compared as a subcircuit (its reference schematic), not flattened away
    for cell in blk["CELLS"]:
        assert re.search(rf"Circuit 1: +{cell}\s*\|Circuit 2: +{cell}", rpt), f"{cell} not compared"


def test_lvs_fails_with_two_nets_swapped_in_the_reference(blk, lvs_done):
    ref = os.path.join(blk["BLOCK_RUN"], "lvs", f"{blk['BLOCK_DESIGN']}_pwr.v")
    text = open(ref).read()
    # the first instance of ours: its first data input and its RESET_B net swapped
    m = re.search(r"^\s*ardef_sc__\S+ (\S+) \((.*?)\);", text, re.S | re.M)
    assert m, "no instance of ours in the powered Verilog"
    body = m.group(2)
    dpin, d = re.search(r"\.(D\d*)\(([^)]*)\)", body).groups()
    r = re.search(r"\.RESET_B\(([^)]*)\)", body).group(1)
    assert d != r, body
    swapped = (body.replace(f".{dpin}({d})", "@@").replace(f".RESET_B({r})", f".RESET_B({d})")
               .replace("@@", f".{dpin}({r})"))
    bad = os.path.join(blk["CASES"], "swapped.v")
    open(bad, "w").write(text.replace(body, swapped))
    ok, why = netgen(blk, bad, spice_list(blk), "swapped")
    assert not ok, why


def test_lvs_fails_with_a_gate_swapped_in_each_cell_spice(blk, lvs_done):
    ref = os.path.join(blk["BLOCK_RUN"], "lvs", f"{blk['BLOCK_DESIGN']}_pwr.v")
    for cell in blk["CELLS"]:
        lines = open(blk["SPICE"][cell]).read().splitlines()
        # first transistor line: swap its gate with its drain
        i = next(k for k, l in enumerate(lines) if re.match(r"^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__", l))
        w = lines[i].split()
        assert w[1] != w[2], lines[i]
        w[1], w[2] = w[2], w[1]
        lines[i] = " ".join(w)
        bad = os.path.join(blk["CASES"], f"{cell}_bad.spice")
        open(bad, "w").write("\n".join(lines) + "\n")
        ok, why = netgen(blk, ref, spice_list(blk, cell, bad), f"badcell_{cell}")
        assert not ok, (cell, why)


def test_lvs_verdict_refuses_pin_failures():
    good = "Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"
    assert lv.verdict(good)[0]
    assert not lv.verdict(good.replace("Cell pin lists are equivalent.", "Top level cell failed pin matching."))[0]
    assert not lv.verdict("Final result: Netlists do not match.\n")[0]
    assert not lv.verdict("no result\n")[0]
