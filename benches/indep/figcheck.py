#!/usr/bin/env python3
"""Independent check of the reported figures: every figure of every column (cell, corner) of the
figure reports (reports/figures.md and reports/sweep.md, their main and per-bit tables) and of
reports/figures.tsv, re-measured on the cell's R+C extraction by this bench's own decks (benches/indep;
nothing from char/, which made the reports).

  figcheck.py --report R [--report R ...] [--tsv T] --run DIR [--cell C ...] [--jobs N] [--out F]
      measure every (cell, corner) column of the reports (or of the cells named)
      -> DIR/<cell>/<corner>/measured.json, then judge every figure -> F (default DIR/report.txt)
  figcheck.py --report R ... [--tsv T] --measured DIR [--cell C ...] [--out F]
      judge only, against the measurements stored under DIR
  --reuse DIR: a column the independent Liberty check (indep.py) measured under DIR/<cell>/<corner>/
      (CI corners: the committed Liberty is at the report point) on the same netlist (its sha256) at the
      same point takes its setup, hold, clock energy, CLK capacitance and leakage from there; only its
      capture run (edges used, bits, CLK->Q) is simulated here

Measured at the reports' point (their 'Point: CLK and D slew S ns (20-80 %), load L fF' line; delays
50-50 %, the kit's thresholds):
  captures     one transient: a reset, then 8 CLK edges with D = 1 1 0 0 0 1 1 0 at them
               (decks.DELAY_D); at each edge, whether each Q switches (to D) and its CLK->Q. The CLK edges
               used and the bits are what switched: a CLK->Q, setup or hold figure of an edge the cell
               does not use must be '-', one of an edge it uses must be given.
  energy       CLK rise + fall energy from the cell's own supply with D = Q = 0 and with D = Q = 1
               (decks.energy_deck); CLK's pin capacitance from the same deck
  e_bit        the energy a cycle / (CLK edges used x bits), each of the three measured
  setup/hold   each bit, each edge used, D rise and fall: the 10 % CLK->Q push-out boundary
               (decks.probe_for), bisected within 1.5 x its tolerance of the reported value (the
               reference delay at the far offset); a boundary outside that bracket fails
  leakage      the mean over 10 states: CLK, D, Q each 0 / 1 with SET_B = RESET_B = 1, set held, reset held
  area         the LEF's SIZE (ours: cells/<cell>/<cell>.lef; the reference: the kit's LEF); area a bit
               = area / measured bits
The bench check of a report (figures.md's table 'bench <corner> | kit <kit corner>' and its lines
'- <corner>: dfbbp_1 CLK->Q x<r> / x<f> of the kit's <kit corner> Liberty (limit P % | not checked)'):
the bench columns are judged as dfbbp_1's columns, figure by figure against the same measurement; the
kit columns within half a unit of their last printed digit of the kit's own Liberty at the point
(interpolated by benches/verilog/liberty.py); each bench column has one ratio line, naming the table's
kit corner, each ratio within the CLK->Q tolerance of measured / kit, and within the limit it states.
Of a cell of several bits, CLK->Q, setup and hold are the worst (largest) over the bits; each bit's
own figure is checked too. Tolerances (plan.TOL): CLK->Q 5 % or 2 ps; setup and hold 10 % or 10 ps;
energy within the D = 0 / D = 1 span widened by 6 %; capacitance 20 %; leakage 10 %; area 0.006 um2
(printed with two decimals). A factor of 2, a rise/fall or rising/falling swap and the best bit for
the worst are caught wherever the two numbers differ by more than that.
Exit 1 when a figure fails, 2 on bad input (unknown cell or corner, a report without a point line,
a row the check does not know, a missing netlist).
"""
import argparse
import functools
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path[:0] = [HERE, os.path.join(ROOT, "tools"), os.path.join(ROOT, "benches", "verilog")]
import decks  # noqa: E402
import indep  # noqa: E402
import liberty  # noqa: E402
import plan as planmod  # noqa: E402
import reports as rp  # noqa: E402
import spicerun  # noqa: E402
import ardef_common as ac  # noqa: E402
from ardef_common import ArdefError, atomic_write, main_guard  # noqa: E402

REF = rp.REF_CELL
REF_LEF = ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
KIT_LIB = ("libs.ref", "sky130_fd_sc_hd", "lib")     # the kit's Liberty: sky130_fd_sc_hd__<corner>.lib
AREA_TOL = 0.006                       # um2: the reports print two decimals
TH = dict(v_in=0.5, v_out=0.5, s_lo=0.2, s_hi=0.8, derate=1.0)   # the kit's Liberty thresholds
EDGES = ("rising", "falling")
# report rows (main table) -> figure keys; a pair row gives (rise, fall)
ROWS = {"area": ("area",), "bits": ("bits",), "area a bit": ("area_bit",),
        "clock energy a cycle (rise + fall edge)": ("e_cycle",),
        "clock energy a captured bit (a cycle / (edges used x bits))": ("e_bit",),
        "CLK capacitance": ("clk_cap",), "leakage (mean of states)": ("leak",)}
PAIR_ROW = re.compile(r"^(?:CLK (rise|fall) -> (Q\d*)|(setup|hold), (rising|falling) edge, (D\d*)) rise / fall$")


class Thresholds(decks.Thresholds):
    """decks.Thresholds from numbers (no Liberty: the kit's thresholds)."""

    def __init__(self, v_in, v_out, s_lo, s_hi, derate):
        self.v_in, self.v_out, self.s_lo, self.s_hi, self.derate = v_in, v_out, s_lo, s_hi, derate


# ------------------------------------------------------------------ reports
def full_name(short):
    """A report column's cell (short name) as the library names it: a listed cell or the reference."""
    for name in ac.cells() + [REF]:
        if rp.short(name) == short or name == short:
            return name
    raise ArdefError(f"report cell '{short}' is neither a cell of cells/cells.tsv nor {REF}")


def row_keys(row, bits):
    """Figure keys of a report row (per-bit rows: '<key>@<Q>'); bits: [(D, Q)] of the cell."""
    if row in ROWS:
        return ROWS[row]
    m = PAIR_ROW.match(row)
    if not m:
        raise ArdefError(f"report row '{row}': the figure check does not know this figure")
    if m.group(1):
        key, pin = f"cq_{'rising' if m.group(1) == 'rise' else 'falling'}", m.group(2)
    else:
        key, pin = f"{m.group(3)}_{m.group(4)}", m.group(5)
    q = dict(bits).get(pin, pin)
    sfx = "" if pin in ("D", "Q") or len(bits) == 1 else f"@{q}"
    return f"{key}_r{sfx}", f"{key}_f{sfx}"


def md_figures(path):
    """{(cell, corner): {key: value or None}} of a markdown report's main and per-bit tables."""
    out, seen = {}, set()
    for head, rows in rp.tables(path):
        if is_bench(head):                    # the bench check: bench_figures() reads it
            continue
        if head[:2] not in (["figure", "unit"], ["bit figure", "unit"]):
            continue
        if head[0] in seen:
            raise ArdefError(f"report '{path}': a second '{head[0]}' table the figure check does not know")
        seen.add(head[0])
        for i, h in enumerate(head[2:], 2):
            w = h.split()
            if len(w) != 2:
                raise ArdefError(f"report '{path}': column '{h}' is not '<cell> <corner>'")
            cell, corner = full_name(w[0]), ac.corner(w[1])["name"]
            col = out.setdefault((cell, corner), {})
            bits = cell_bits(cell)
            for r in rows:
                keys = row_keys(r[0], bits)
                vals = rp.pair(r[i]) if len(keys) == 2 else (rp.number(r[i]),)
                col.update(zip(keys, vals))
    if not out:
        raise ArdefError(f"report '{path}' has no table headed 'figure | unit | ...'")
    return out


def is_bench(head):
    """True for the bench-check table's header: 'figure | unit | bench <corner> | kit <kit corner> ...'."""
    return (head[:2] == ["figure", "unit"] and len(head) > 2
            and all(h.split()[0] in ("bench", "kit") for h in head[2:]))


RATIO = re.compile(r"^- (\S+): (\S+) CLK->Q x([\d.]+) / x([\d.]+) of the kit's (\S+) Liberty "
                   r"\((?:limit ([\d.]+) %|not checked)\)$")


def half_unit(text):
    """Half a unit of the last printed digit of a figure ('0.529 / 0.460' -> 0.0005)."""
    return max(0.5 * 10 ** -len(t.split(".")[1]) if "." in t else 0.5 for t in text.replace("/", " ").split())


def bench_figures(path):
    """The report's bench check (dfbbp_1 through this bench next to the kit's own Liberty), or None:
    dict(bench={corner: figures}, kit={kit corner: {key: (value, half a printed unit)}},
    pairs={corner: kit corner} (each bench column and the kit column after it), ratios=[(corner, cell,
    rise, fall, kit corner, limit % or None)] of its 'CLK->Q x.. / x.. of the kit's .. Liberty' lines)."""
    heads = [(h, rows) for h, rows in rp.tables(path) if is_bench(h)]
    if not heads:
        return None
    if len(heads) > 1:
        raise ArdefError(f"report '{path}': more than one bench-check table")
    head, rows = heads[0]
    out = dict(bench={}, kit={}, pairs={}, ratios=[])
    cols = [h.split() for h in head[2:]]
    for i, (kind, name) in enumerate(cols):
        if kind == "bench":
            corner = ac.corner(name)["name"]
            if i + 1 >= len(cols) or cols[i + 1][0] != "kit":
                raise ArdefError(f"report '{path}': bench column '{name}' has no kit column after it")
            out["pairs"][corner] = cols[i + 1][1]
    for r in rows:
        keys = row_keys(r[0], [("D", "Q")])
        for i, (kind, name) in enumerate(cols, 2):
            vals = rp.pair(r[i]) if len(keys) == 2 else (rp.number(r[i]),)
            if kind == "bench":
                out["bench"].setdefault(name, {}).update(zip(keys, vals))
            else:
                out["kit"].setdefault(name, {}).update((k, (v, half_unit(r[i]))) for k, v in zip(keys, vals))
    for line in open(path).read().splitlines():
        m = RATIO.match(line)
        if m:
            lim = float(m.group(6)) if m.group(6) else None
            out["ratios"].append((m.group(1), m.group(2), float(m.group(3)), float(m.group(4)), m.group(5), lim))
    return out


@functools.lru_cache(maxsize=None)
def kit_figures(kit_corner, slew, load):
    """dfbbp_1's figures in the kit's own Liberty at the point, read by benches/verilog/liberty.py (not
    char/): CLK rise -> Q, setup and hold at the rising edge, clock energy a cycle (CLK's internal
    power, rise + fall), CLK capacitance, cell leakage and area, in the reports' units."""
    pdk_root, pdk = ac.check_kit()
    path = os.path.join(pdk_root, pdk, *KIT_LIB, f"sky130_fd_sc_hd__{kit_corner}.lib")
    if not re.fullmatch(r"[a-z]{2}_(n?\d+)C_\dv\d\d", kit_corner) or not os.path.isfile(path):
        raise ArdefError(f"kit corner '{kit_corner}': the kit has no Liberty {path}")
    try:
        lib = liberty.Library(path, REF)
        t, ns = slew / lib.t_unit, lib.t_unit * 1e9
        pt = dict(input_net_transition=t, total_output_net_capacitance=load / lib.c_unit, related_pin_transition=t,
                  constrained_pin_transition=t, input_transition_time=t)
        f, cq = {"area": float(lib.cell.attrs["area"])}, lib.timing("Q", "CLK", "rising_edge")
        f["cq_rising_r"], f["cq_rising_f"] = (lib.table(cq, x).at(**pt) * ns for x in ("cell_rise", "cell_fall"))
        for kind in ("setup", "hold"):
            g = lib.timing("D", "CLK", f"{kind}_rising")
            f[f"{kind}_rising_r"], f[f"{kind}_rising_f"] = (lib.table(g, x).at(**pt) * ns
                                                           for x in ("rise_constraint", "fall_constraint"))
        clk = lib.pin("CLK")
        ip, = clk.find("internal_power")
        f["e_cycle"] = sum(lib.table(ip, x).at(**pt) for x in ("rise_power", "fall_power")) * lib.e_unit * 1e15
        f["clk_cap"] = float(clk.attrs["capacitance"]) * lib.c_unit * 1e15
        f["leak"] = float(lib.cell.attrs["cell_leakage_power"]) * lib.p_unit * 1e9
    except (liberty.LibertyError, KeyError, ValueError) as e:
        raise ArdefError(f"kit Liberty {path}: {e}")
    return f


def judge_bench(name, bc, measured, slew, load):
    """Report lines and failures of a bench check's kit columns (each within half a printed unit of the
    kit's Liberty) and its ratio lines (each bench column's one line, its kit corner the table's, its
    CLK->Q ratio within the delay tolerance of measured / kit, and within its limit where it states one)."""
    lines, bad, kits = [], 0, {}

    def say(ok, what, text):
        nonlocal bad
        bad += not ok
        lines.append(f"{'PASS' if ok else 'FAIL'} {name} {what}: {text}")
    for kc, figs in sorted(bc["kit"].items()):
        kits[kc] = kit_figures(kc, slew, load)
        for key, (rep, tol) in sorted(figs.items()):
            want = kits[kc].get(key)
            ok = rep is not None and want is not None and abs(rep - want) <= tol * (1 + 1e-9)
            say(ok, f"{REF} {kc} {key}", f"reported {rep}, kit Liberty {want if want is None else f'{want:.6g}'}: "
                                         f"limit {tol:g} (half a printed unit)")
    rel, ab = planmod.TOL["delay"][0], planmod.TOL["delay"][1] * 1e9
    for corner, kc in sorted(bc["pairs"].items()):
        mine = [x for x in bc["ratios"] if x[0] == corner]
        if len(mine) != 1:
            say(False, f"{REF} {corner} ratio", f"{len(mine)} 'CLK->Q x.. / x.. of the kit's .. Liberty' lines, want 1")
            continue
        _, cell, r, f, lkc, lim = mine[0]
        say(cell == rp.short(REF) and lkc == kc, f"{REF} {corner} ratio cell and kit corner",
            f"line '{cell}' '{lkc}', table '{rp.short(REF)}' '{kc}'")
        m = measured.get((REF, corner), {}).get("figures", {})
        for s_, rep in (("r", r), ("f", f)):
            key, got, kit = f"cq_rising_{s_}", m.get(f"cq_rising_{s_}"), kits.get(lkc, {}).get(f"cq_rising_{s_}")
            if got is None or kit is None:
                say(False, f"{REF} {corner} ratio {key}",
                    f"reported x{rep}, nothing to compare (measured {got}, kit {kit})")
                continue
            want = got / kit
            lim_r = want * max(rel, ab / got) + 0.0005
            say(abs(rep - want) <= lim_r, f"{REF} {corner} ratio {key}",
                f"reported x{rep}, measured {got:.6g} / kit {kit:.6g} = x{want:.4f}: limit {lim_r:.4f}")
            if lim is not None:
                say(abs(rep - 1) <= lim / 100 + 1e-9, f"{REF} {corner} ratio {key} limit",
                    f"reported x{rep}, limit {lim:g} %")
    return lines, bad


def tsv_figures(path):
    """{(cell, corner): {key: value}} of reports/figures.tsv (role, cell, corner, figure, value)."""
    if not os.path.isfile(path):
        raise ArdefError(f"figures '{path}' not found")
    out = {}
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        w = line.rstrip("\n").split("\t")
        if len(w) != 5:
            raise ArdefError(f"{path}: line '{line.strip()}' is not role, cell, corner, figure, value")
        out.setdefault((full_name(w[1]), ac.corner(w[2])["name"]), {})[w[3]] = float(w[4])
    return out


def point(path):
    """(slew s, load F) of a report's 'Point: CLK and D slew S ns (20-80 %), load L fF' line."""
    text = " ".join(open(path).read().split())
    m = re.search(r"Point: CLK and D slew ([\d.]+) ns \(20-80 %\), load ([\d.]+) fF", text)
    if not m:
        raise ArdefError(f"report '{path}' states no 'Point: CLK and D slew S ns (20-80 %), load L fF'")
    return float(m.group(1)) * 1e-9, float(m.group(2)) * 1e-15


# ------------------------------------------------------------------ the cell
def netlist(cell):
    """The R+C extraction of a listed cell (make extract) or of the kit's reference (make ref)."""
    if cell == REF:
        path = os.path.join(ROOT, "build", "ref", REF, f"{REF}_rc.spice")
        hint = "make ref"
    else:
        path = os.path.join(ROOT, "build", "cells", cell, "extract", f"{cell}_rc.spice")
        hint = f"make extract-{cell}"
    if not os.path.isfile(path):
        raise ArdefError(f"netlist of {cell} not found: {path} ({hint})")
    return path


def cell_bits(cell):
    """(D, Q) pairs of a cell: a listed cell's schematic; the reference's one bit."""
    return [("D", "Q")] if cell == REF else ac.cell_pins(cell)["bits"]


def lef_area(cell):
    """Area (um2) from the SIZE of the cell's LEF macro."""
    pdk_root, pdk = ac.check_kit()
    path = os.path.join(pdk_root, pdk, *REF_LEF) if cell == REF else os.path.join(ROOT, "cells", cell, f"{cell}.lef")
    text = open(path).read() if os.path.isfile(path) else ""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.M | re.S)
    if not m:
        raise ArdefError(f"no MACRO {cell} with a SIZE in {path}")
    return float(m.group(1)) * float(m.group(2))


# ------------------------------------------------------------------ decks
def capture_deck(head, pins, vdd, th, slew, load, period):
    """Deck of the 8-edge capture run: at each edge k and Q, the 50 % crossing time in the period
    after it (tq_<q>_<k>) and Q's level near the period's end (lv_<q>_<k>); edge times."""
    edges = [1.0e-9 + (k + 1) * period for k in range(8)]
    sig = {"CLK": (0, [(t, (k + 1) % 2) for k, t in enumerate(edges)]), "SET_B": (1, []),
           "RESET_B": (0, [(0.5e-9, 1)])}
    sig.update(decks.data(pins, (0, decks._delay_data(edges, period, decks.DELAY_D))))
    body = list(head) + decks.instance("cq", pins, sig, vdd, th.ramp(slew), load)
    meas, ramp = [], th.ramp(slew)
    for q in pins.q:
        net = decks.q_net(q, "cq")
        for k, t in enumerate(edges):
            meas += [f"meas tran tq_{q.lower()}_{k} WHEN v({net})={th.v_out * vdd:g} CROSS=1 "
                     f"FROM={t - ramp / 2:.6e} TO={t + 0.9 * period:.6e}",
                     f"meas tran lv_{q.lower()}_{k} FIND v({net}) AT={t + 0.9 * period:.6e}"]
    body += [".control", f"tran {decks.STEP:g} {edges[-1] + period:.6e}"] + meas + [".endc", ".end"]
    return "\n".join(body) + "\n", edges


def captures(log, pins, vdd, edges):
    """{Q: {k: (CLK->Q s, 'r'/'f')}} of the edges at which each Q switched, from the capture run;
    ArdefError when a Q takes a value other than D's or switches without a crossing."""
    vals, out = spicerun.meas_values(log), {}
    for q in pins.q:
        prev, out[q] = 0, {}
        for k, t in enumerate(edges):
            lv = vals.get(f"lv_{q.lower()}_{k}")
            if lv is None:
                raise ArdefError(f"capture run: no level of {q} after edge {k}")
            now = int(lv > vdd / 2)
            if now != prev:
                tq = vals.get(f"tq_{q.lower()}_{k}")
                if now != decks.DELAY_D[k] or tq is None:
                    raise ArdefError(f"capture run: {q} went to {now} at edge {k} (D was {decks.DELAY_D[k]})")
                out[q][k] = (tq - t, "r" if now else "f")
            prev = now
    return out


def capture_figures(cap, pins):
    """CLK->Q figures (per bit and worst), the CLK edges used and the bits, from captures()."""
    f, used = {}, set()
    for d, q in pins.bits:
        for k, (dt, sense) in sorted(cap[q].items()):
            edge = EDGES[k % 2]
            used.add(edge)
            f.setdefault(f"cq_{edge}_{sense}@{q}", dt * 1e9)
    for edge in used:
        for s in "rf":
            vals = [f.get(f"cq_{edge}_{s}@{q}") for _, q in pins.bits]
            f[f"cq_{edge}_{s}"] = None if None in vals else max(vals)
    switching = [q for _, q in pins.bits if cap[q]]
    return f, sorted(used), len(switching)


def leak_whens(pins):
    """The 10 leakage states as Liberty 'when' strings (every bit's D alike, every Q alike)."""
    def one(c, d, q, s, r):
        lits = [("CLK", c), ("SET_B", s), ("RESET_B", r)] + [(p, d) for p in pins.d] + [(p, q) for p in pins.q]
        return "&".join(("" if v else "!") + p for p, v in lits)
    out = [one(c, d, q, 1, 1) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    return out + [one(0, 0, 1, 0, 1), one(0, 0, 0, 1, 0)]


def probe_keys(edges, pins):
    """(figure key, D pin, Q pin, timing type, table) of every setup/hold figure of the edges given."""
    out = []
    for e in edges:
        for kind in ("setup", "hold"):
            for s, table in (("r", "rise_constraint"), ("f", "fall_constraint")):
                out += [(f"{kind}_{e}_{s}@{q}", d, q, f"{kind}_{e}", table) for d, q in pins.bits]
    return out


def center(figs, key, q):
    """The reported value (ns) a bit's constraint probe is bracketed around: the bit's own figure, else
    the cell's; None where no report gives one."""
    for src in figs:
        for k in (key, key.split("@")[0]):
            if src.get(k) is not None:
                return src[k]
    return None


def brackets(figs, pins):
    """{(timing type, table): (lo s, hi s, resolution s)} around every bit's reported value
    (decks.widened, with the constraint tolerance; the bits of one check share a bracket, so they
    share an instance)."""
    rel, ab = planmod.TOL["constraint"]
    out = {}
    for key, d, q, ttype, table in probe_keys(EDGES, pins):
        v = center(figs, key, q)
        if v is not None:
            out[(ttype, table)] = decks.widened(out.get((ttype, table)), v * 1e-9, max(rel * abs(v) * 1e-9, ab))
    return out


def constraint_probes(figs, pins, th, slew, cq):
    """decks.Probe of every reported setup/hold figure in its bracket (brackets()); the reference
    CLK->Q of its edge and Q's new value from the capture run (cq: {figure key: ns}); a figure of an
    edge without a capture gets no probe."""
    probes, ramps, br = [], [], brackets(figs, pins)
    for key, d, q, ttype, table in probe_keys(EDGES, pins):
        if (ttype, table) not in br:
            continue
        lo, hi, res = br[(ttype, table)]
        r = {"*": th.ramp(slew), "CLK": th.ramp(slew), d: th.ramp(slew)}
        ent = planmod.Entry("constraint", key, dict(ttype=ttype, table=table, pin=d, related="CLK"))
        p = decks.probe_for(ent, r, pins, (lo, hi))
        ref = cq.get(f"cq_{ttype.split('_')[1]}_{p.expect[0]}@{q}")
        if ref is None:
            continue
        p.given_reference({q: ref * 1e-9}, res)
        probes.append(p)
        ramps.append(r)
    return probes, ramps


def bisect_results(log, probes):
    """{probe key: (boundary ns or None, note)} of one bisection deck's log (indep's reading: the middle
    of the last bracket; None where the boundary is not inside the bracket)."""
    got = indep._bisect_results([log], [list(range(len(probes)))], probes)
    return {k: (v * 1e9 if ok else None, note) for k, (v, note, ok) in got.items()}


# ------------------------------------------------------------------ measuring
def reused(folder, cell, corner, net, slew, load, bits):
    """Setup, hold, clock energy, CLK capacitance and leakage of a column from the independent Liberty
    check's measured.json under folder, or None when it is not there, is of another cell or corner, was
    made on another netlist (its sha256), or not at the point (constraints and energy at slew)."""
    path = os.path.join(folder or "", cell, corner, "measured.json")
    if not folder or not os.path.isfile(path):
        return None
    m = json.load(open(path))
    if (m.get("cell"), m.get("corner"), m.get("netlist_sha256")) != (cell, corner, spicerun.sha256(net)):
        return None
    got, f = {e["key"]: e for e in m["entries"]}, {}
    for d, q in bits:
        for edge in EDGES:
            for s_ in "rf":
                for kind in ("setup", "hold"):
                    e = got.get(f"{d}<-CLK {kind}_{edge} {'rise' if s_ == 'r' else 'fall'}_constraint")
                    if e and all(math.isclose(v, slew * 1e9) for v in e["point"].values()):
                        f[f"{kind}_{edge}_{s_}@{q}"] = e["measured"]
    pw = [got.get(f"CLK internal_power {t}_power") for t in ("rise", "fall")]
    cap, leak = got.get("CLK capacitance"), got.get("cell_leakage_power")
    if None in pw + [cap, leak] or not all(math.isclose(e["point"].get("input_transition_time", 0), slew * 1e9)
                                           for e in pw):
        return None
    f["e_cycle"] = [1000 * (pw[0]["measured"][d] + pw[1]["measured"][d]) for d in (0, 1)]
    f["clk_cap"], f["leak"] = 1000 * cap["measured"], leak["measured"]
    return f, os.path.relpath(path, ROOT)


def period(figs):
    """Clock period (s) of the capture run: 1.5 ns, or 2.5 x the largest CLK->Q, setup or hold the
    reports give (D moves half a period from each edge; Q is read at 0.9 period after it)."""
    vals = [abs(v) for src in figs for k, v in src.items() if k.startswith(("cq_", "setup_", "hold_")) and v]
    return max(1.5e-9, 2.5e-9 * max(vals + [0]))


class Column:
    """One (cell, corner) column to measure: its decks (captures, energy and leakage first; the
    constraints, whose reference delays come from the captures, after) and how to read them back."""

    def __init__(self, cell, corner, figs, run, slew, load, reuse=None):
        self.cell, self.corner, self.figs, self.slew, self.load = cell, corner, figs, slew, load
        self.net = netlist(cell)
        self.pins = spicerun.subckt_pins(self.net, cell)
        self.reuse = reused(reuse, cell, corner, self.net, slew, load, self.pins.bits)
        self.folder = spicerun.run_folder(os.path.join(run, cell, corner))
        self.head, c = spicerun.header(corner, self.net, f"figure check of {cell} at {corner}")
        self.vdd, self.th = c["vdd"], Thresholds(**TH)
        cap, self.edges = capture_deck(self.head, self.pins, self.vdd, self.th, slew, load, period(figs))
        energy, self.what_e = decks.energy_deck(self.head, self.pins, self.vdd, self.th, slew, slew, ["CLK"])
        self.whens = leak_whens(self.pins)
        leak, self.leak_names = decks.leakage_deck(self.head, self.pins, self.vdd, self.whens)
        self.jobs = [(self.folder, "captures.sp", cap)] + ([] if self.reuse else [
            (self.folder, "energy.sp", energy), (self.folder, "leakage.sp", leak)])
        self.probes = []

    def energy(self, log):
        """Clock energy a cycle (fJ) with D = Q = 0 and 1, and CLK's capacitance (fF)."""
        en, cyc = spicerun.meas_values(log), []
        for d in (0, 1):
            cyc.append(sum(-self.vdd * (en[m] - en[b]) for m, b in self.what_e[("power", d)].values()) * 1e15)
        cp = self.what_e[("cap", "CLK")]
        return cyc, (abs(en[cp["rise"]]) + abs(en[cp["fall"]])) / 2 / self.vdd * 1e15

    def read(self, logs):
        """Figures of the first decks (energies: [D = Q = 0, D = Q = 1]); the constraint deck to run next."""
        f, self.used, nbits = capture_figures(captures(logs[0], self.pins, self.vdd, self.edges), self.pins)
        if self.reuse:
            f.update(self.reuse[0])
        else:
            f["e_cycle"], f["clk_cap"] = self.energy(logs[1])
            lk = spicerun.meas_values(logs[2])
            f["leak"] = sum(-self.vdd * lk[self.leak_names[w]] for w in self.whens) / len(self.whens) * 1e9
        f["e_bit"] = [x / (len(self.used) * nbits) for x in f["e_cycle"]] if self.used and nbits else None
        f["area"], f["bits"] = lef_area(self.cell), nbits
        f["area_bit"] = f["area"] / nbits if nbits else None
        self.f = f
        if self.reuse:
            return []
        self.probes, ramps = constraint_probes(self.figs, self.pins, self.th, self.slew, f)
        if not self.probes:
            return []
        return [(self.folder, "constraints.sp", decks.bisect_deck(self.head, self.pins, self.vdd, self.probes, ramps,
                                                                   self.load, ends=False))]

    def result(self, logs):
        """The measured dict of the column (constraint figures from the bisection log, if any)."""
        f, notes = dict(self.f), {}
        if self.probes:
            for key, (v, note) in bisect_results(logs[0], self.probes).items():
                f[key], notes[key] = v, note
        for kind in ("setup", "hold"):
            for e in self.used:
                for s in "rf":
                    vals = [f.get(f"{kind}_{e}_{s}@{q}") for _, q in self.pins.bits]
                    f[f"{kind}_{e}_{s}"] = None if None in vals else max(vals)
        return dict(generated_by="benches/indep/figcheck.py, do not edit", cell=self.cell, corner=self.corner,
                    netlist=os.path.relpath(self.net, ROOT), point=[self.slew, self.load], edges_used=self.used,
                    bits=[list(b) for b in self.pins.bits], figures=f, notes=notes,
                    reused=self.reuse[1] if self.reuse else None)


def run_jobs(groups, jobs):
    """Run [[jobs of one column], ...] in one pool, longest deck first; the logs grouped alike."""
    flat = [j for g in groups for j in g]
    logs = spicerun.run_many(flat, jobs, sorted(range(len(flat)), key=lambda k: -len(flat[k][2])))
    out, i = [], 0
    for g in groups:
        out.append(logs[i:i + len(g)])
        i += len(g)
    return out


def measure(cols, jobs):
    """Measure every column (two pools: first decks, then constraints); write each measured.json and
    return {(cell, corner): measured dict}."""
    second = [c.read(logs) for c, logs in zip(cols, run_jobs([c.jobs for c in cols], jobs))]
    out = {}
    for c, logs in zip(cols, run_jobs(second, jobs)):
        m = c.result(logs)
        atomic_write(os.path.join(c.folder, "measured.json"), json.dumps(m, indent=1) + "\n")
        out[(c.cell, c.corner)] = m
    return out


def load_measured(run, keys):
    """The stored measurement of each (cell, corner) column, or ArdefError naming the missing one."""
    out = {}
    for cell, corner in keys:
        path = os.path.join(run, cell, corner, "measured.json")
        if not os.path.isfile(path):
            raise ArdefError(f"no measurement of {cell} at {corner}: {path} (run the measuring check first)")
        out[(cell, corner)] = json.load(open(path))
    return out


# ------------------------------------------------------------------ judging
def kind_of(key):
    """Tolerance kind of a figure key (plan.TOL), or 'area' / 'bits'."""
    base = key.split("@")[0]
    if base.startswith("cq_"):
        return "delay"
    if base.startswith(("setup_", "hold_")):
        return "constraint"
    return {"e_cycle": "power", "e_bit": "power", "clk_cap": "cap", "leak": "leakage",
            "area": "area", "area_bit": "area", "bits": "bits"}[base]


def judge(key, rep, meas):
    """(ok, text) of one reported figure (figures' units: ns, fJ, fF, nW, um2) against its measurement."""
    kind = kind_of(key)
    if rep is None or meas is None:
        ok = rep is None and meas is None
        return ok, "neither reported nor measured" if ok else ("not reported, but measured" if rep is None
                                                                  else "reported, but the cell has no such figure")
    if kind == "bits":
        return rep == meas, "exact"
    if kind == "power":
        lo, hi = min(meas) * (1 - planmod.TOL["power"][0]), max(meas) * (1 + planmod.TOL["power"][0])
        return lo <= rep <= hi, f"span {min(meas):.4g}..{max(meas):.4g} +-{planmod.TOL['power'][0]:.0%}"
    rel, ab = (0.0, AREA_TOL) if kind == "area" else (planmod.TOL[kind][0], planmod.TOL[kind][1] * 1e9)
    lim = max(rel * abs(meas), ab)
    return abs(rep - meas) <= lim, f"delta {rep - meas:+.4g}, limit {lim:.4g}"


def figure_keys(reported, measured, every=True):
    """Keys to judge in one column: every reported one and, where every, every measured figure (per
    bit: of cells of several bits only)."""
    keys = set(reported) | ({k for k, v in measured["figures"].items() if v is not None} if every else set())
    if len(measured["bits"]) == 1:
        keys = {k for k in keys if "@" not in k}
    return sorted(keys)


def compare(sources, measured):
    """Report lines and the number of failing figures; sources: {name: {(cell, corner): figures}} (a
    bench check, name '<report>#bench', gives a selection of figures: only those are judged)."""
    lines, bad = [], 0
    for name, cols in sources.items():
        for col, rep in sorted(cols.items()):
            m = measured[col]
            for key in figure_keys(rep, m, not name.endswith("#bench")):
                got = m["figures"].get(key)
                ok, text = judge(key, rep.get(key), got)
                bad += not ok
                note = m.get("notes", {}).get(key, "")
                lines.append(f"{'PASS' if ok else 'FAIL'} {name} {col[0]} {col[1]} {key}: reported {rep.get(key)}, "
                             f"measured {got if not isinstance(got, float) else f'{got:.6g}'}: {text}"
                             + (f" ({note})" if note else ""))
    return lines, bad


def sources_of(reports, tsv, cells, benches=None):
    """{source name: {(cell, corner): figures}} of the reports (and the TSV), narrowed to cells;
    benches: {report: bench_figures(report)}, read here when not given."""
    out = {os.path.relpath(p, ROOT): md_figures(p) for p in reports}
    benches = benches if benches is not None else {p: bench_figures(p) for p in reports}
    for p, bc in benches.items():
        if bc:
            out[f"{os.path.relpath(p, ROOT)}#bench"] = {(REF, c): f for c, f in bc["bench"].items()}
    if tsv:
        out[os.path.relpath(tsv, ROOT)] = tsv_figures(tsv)
    if cells:
        out = {n: {k: v for k, v in cols.items() if k[0] in cells} for n, cols in out.items()}
    return out


def main():
    """Command line: measure and judge, or judge stored measurements."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--report", action="append", required=True, help="a figure report (markdown)")
    ap.add_argument("--tsv", help="the figures as TSV (reports/figures.tsv)")
    ap.add_argument("--cell", action="append", help="only these cells' columns (a listed cell or the reference)")
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "figcheck"))
    ap.add_argument("--measured", help="judge only, against the measurements under this folder")
    ap.add_argument("--out", help="the judgement report (default: <run>/report.txt when measuring, none else)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--reuse", help="the independent Liberty check's run folder (build/indep)")
    a = ap.parse_args()
    cells = [full_name(c) for c in a.cell] if a.cell else None
    benches = {p: bench_figures(p) for p in a.report}
    sources = sources_of(a.report, a.tsv, cells, benches)
    keys = sorted({k for cols in sources.values() for k in cols})
    if not keys:
        raise ArdefError(f"no column of {', '.join(cells or [])} in the reports")
    if a.measured:
        measured, report = load_measured(a.measured, keys), a.out
    else:
        spicerun.check_kit()
        pts = {point(p) for p in a.report}
        if len(pts) != 1:
            raise ArdefError(f"the reports state different points: {sorted(pts)}")
        slew, load = pts.pop()
        cols = [Column(cell, corner, [s[(cell, corner)] for s in sources.values() if (cell, corner) in s],
                       a.run, slew, load, a.reuse) for cell, corner in keys]
        measured, report = measure(cols, a.jobs), a.out or os.path.join(a.run, "report.txt")
    lines, bad = compare(sources, measured)
    for p, bc in benches.items() if not cells or REF in cells else []:
        if bc:
            more, worse = judge_bench(f"{os.path.relpath(p, ROOT)}#kit", bc, measured, *point(p))
            lines, bad = lines + more, bad + worse
    total = sum(1 for x in lines)
    verdict = f"{'FAIL' if bad else 'PASS'}: {bad} of {total} reported figures outside tolerance ({len(keys)} columns)"
    if report:
        atomic_write(report, "\n".join(["# generated by benches/indep/figcheck.py, do not edit"] + lines + [verdict]) + "\n")
    print("\n".join(lines + [verdict]))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
