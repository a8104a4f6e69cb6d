#!/usr/bin/env python3
"""Pulse margin of a pulsed cell: the pulse its own generator makes at the latch's clock node, against
the narrowest pulse with which the latch still captures both values.

  pulse.py --cell C --corner K [--netlist N] [--node P] [--lib LIB] [--run DIR] [--json F]
  pulse.py --cell C --corner K --stored [--run DIR] [--json F] [--ratio-min R]
      judge a stored result again (no simulation), e.g. against another ratio_min

1. Width (ngspice, one deck): CLK rises and falls (slew and load of settings.tsv); the width of the
   pulse at VDD/2 after each edge at the node and at every gate terminal of the node's net (an R+C
   extraction splits a net into sub-nodes); the narrowest counts. Also the node's 20-80 % ramps.
2. Narrowest capture (ngspice, `rounds` decks): CLK held low, an ideal trapezoid applied AT the node
   (ramps as measured in 1, width at VDD/2), D long settled at the value that is not stored; the latch
   captures when Q ends within glitch_pct of the new rail `settle_ns` after the pulse. Each deck runs
   `points` widths for each value (Q rising and falling) side by side and narrows the bracket.
3. Gate: margin = narrowest real width / widest narrowest-capture width >= ratio_min.
4. With --lib: the shortest CLK pulse, high and low (real CLK ramps), with which the cell still captures
   both values; the Liberty's CLK min_pulse_width of that level must lie in [it, mpw_ratio_max x it].
Exit 0 pass, 1 the margin is below ratio_min, the latch does not capture even at the real width, or a
Liberty pulse width is outside its range; 2 bad input. Numbers in benches/pulse/settings.tsv.
"""
import argparse
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches", "indep"))
sys.path.insert(0, os.path.join(ROOT, "benches", "verilog"))
import liberty  # noqa: E402
import spicerun  # noqa: E402
from ardef_common import ArdefError, atomic_write, cell_info, check_kit, main_guard  # noqa: E402
from ardef_common import corner as ac_corner  # noqa: E402

SETTINGS = os.path.join(HERE, "settings.tsv")


def settings(path=SETTINGS):
    """benches/pulse/settings.tsv as {key: float}."""
    out = {}
    for line in open(path):
        w = line.split("#")[0].split()
        if w:
            out[w[0]] = float(w[1])
    return out


def netlist_text(netlist):
    """The netlist with continuation lines joined (ArdefError if missing)."""
    if not os.path.isfile(netlist):
        raise ArdefError(f"netlist not found: {netlist}")
    return re.sub(r"\n\+", " ", open(netlist).read())


def sfx(pins, pin):
    """Name suffix of a data pin's source, load or measurement: none in a one-bit cell, _<pin> else."""
    return "" if len(pins.q) == 1 else f"_{pin.lower()}"


def gate_nodes(text, node, netlist):
    """The node itself and every gate terminal of its net (node or node.<sub>); ArdefError if absent."""
    names = set(re.findall(r"(?<![\w.])(%s(?:\.\w+)?)(?![\w.])" % re.escape(node), text))
    if node not in names:
        raise ArdefError(f"netlist {netlist} has no node '{node}' (the cell list's pulse node)")
    gates = {ln.split()[2] for ln in text.splitlines() if ln[:1] in "Xx" and len(ln.split()) > 5}
    return [node] + sorted(n for n in names & gates if n != node)


def instance(tag, pins, cell):
    """X line of one cell instance; signal nets suffixed with the tag, supplies shared."""
    sup = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    return f"X{tag} " + " ".join(sup.get(p, f"{p.lower()}_{tag}") for p in pins) + f" {cell}"


def ramp(slew, s):
    """0-100 % time (s) of a linear ramp whose 20-80 % time is slew (ns)."""
    return slew * 1e-9 / ((s["slew_high_pct"] - s["slew_low_pct"]) / 100.0)


def width_deck(cell, corner, netlist, pins, nodes, s):
    """Deck of step 1: one instance, CLK rise and fall, every D high; meas of every node's two pulses
    and ramps."""
    lines, c = spicerun.header(corner, netlist, f"pulse width of {cell}")
    vdd, r = c["vdd"], ramp(s["clk_slew"], s)
    t1, t2 = s["edge1_ns"] * 1e-9, s["edge2_ns"] * 1e-9
    lines += [instance("w", pins, cell),
              f"Vclk clk_w 0 {spicerun.pwl([(0, 0), (t1 - r / 2, 0), (t1 + r / 2, vdd), (t2 - r / 2, vdd), (t2 + r / 2, 0)])}"]
    lines += [f"Vd{sfx(pins, d)} {d.lower()}_w 0 {vdd:g}" for d in pins.d]
    lines += [f"Vsb set_b_w 0 {vdd:g}", f"Vrb reset_b_w 0 {spicerun.pwl([(0, 0), (0.5e-9, 0), (0.6e-9, vdd)])}"]
    lines += [f"Cq{sfx(pins, q)} {q.lower()}_w 0 {s['load_pf'] * 1e-12:g}" for q in pins.q]
    lines += [".control", f"tran {s['width_step_ps']:g}p {t2 + 3e-9:.6e}"]
    h, lo, hi = vdd / 2, vdd * s["slew_low_pct"] / 100, vdd * s["slew_high_pct"] / 100
    for i, n in enumerate(nodes):
        v = f"v(xw.{n})"
        for k in (1, 2):
            lines.append(f"meas tran w{k}_{i} TRIG {v} VAL={h:g} RISE={k} TARG {v} VAL={h:g} FALL={k}")
    v = f"v(xw.{nodes[0]})"
    lines += [f"meas tran sr TRIG {v} VAL={lo:g} RISE=1 TARG {v} VAL={hi:g} RISE=1",
              f"meas tran sf TRIG {v} VAL={hi:g} FALL=1 TARG {v} VAL={lo:g} FALL=1", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def widths(log, nodes):
    """{node: (width after the rising edge, after the falling edge)} (s; 0 where the node never
    crossed VDD/2 twice) and the node's ramps (sr, sf; None if it never crossed) from a log."""
    m = spicerun.meas_values(log)
    w = {n: (m.get(f"w1_{i}", 0.0), m.get(f"w2_{i}", 0.0)) for i, n in enumerate(nodes)}
    return w, (m.get("sr"), m.get("sf"))


def trapezoid(t50, w, rr, rf, vdd):
    """PWL points of a pulse whose 50 % crossings are t50 and t50 + w, with 0-100 % ramps rr and rf;
    ramps that meet make a triangle that stops short of VDD."""
    a, b = t50 - rr / 2, t50 + w + rf / 2
    tm = (a / rr + b / rf) / (1 / rr + 1 / rf)
    if tm - a >= rr:
        return [(0, 0), (a, 0), (a + rr, vdd), (b - rf, vdd), (b, 0)]
    return [(0, 0), (a, 0), (tm, vdd * (tm - a) / rr), (b, 0)]


def node_stimulus(node, ramps, s, vdd):
    """Stimulus of step 2: CLK held low, the ideal pulse of width w at the node; (sources(tag, w), tail s)."""
    full = 100.0 / (s["slew_high_pct"] - s["slew_low_pct"])
    rr, rf = ramps[0] * full, ramps[1] * full
    tp = s["edge1_ns"] * 1e-9

    def sources(tag, w):
        return [f"Vclk_{tag} clk_{tag} 0 0", f"Vp_{tag} x{tag}.{node} 0 {spicerun.pwl(trapezoid(tp, w, rr, rf, vdd))}"]
    return sources, rf


def clock_stimulus(level, s, vdd):
    """Stimulus of the CLK check: a CLK pulse at `level` (1 high, 0 low) of width w, from the other
    level, with the settings' CLK slew; (sources(tag, w), tail s)."""
    r = ramp(s["clk_slew"], s)
    tp = s["edge1_ns"] * 1e-9

    def sources(tag, w):
        pts = trapezoid(tp, w, r, r, vdd)
        return [f"Vclk_{tag} clk_{tag} 0 {spicerun.pwl(pts if level else [(t, vdd - v) for t, v in pts])}"]
    return sources, r


def capture_deck(cell, corner, netlist, pins, s, stimulus, grids, title):
    """Deck of a capture search: for each value q (0: Q rises, 1: Q falls) and each width of its grid
    grids[q], one instance driven by stimulus(tag, w), every D long settled at the value not stored;
    meas of every Q before the pulse and at the end."""
    lines, c = spicerun.header(corner, netlist, f"{title} of {cell}")
    vdd = c["vdd"]
    sources, tail = stimulus
    tp, settle = s["edge1_ns"] * 1e-9, s["settle_ns"] * 1e-9
    end = tp + max(max(g) for g in grids.values()) + tail + settle
    meas = []
    for q in (0, 1):
        for i, w in enumerate(grids[q]):
            tag = f"{q}_{i}"
            lines += [instance(tag, pins, cell)] + sources(tag, w)
            lines += [f"Vd_{tag}{sfx(pins, d)} {d.lower()}_{tag} 0 "
                      f"{spicerun.pwl([(0, q * vdd), (1e-9, q * vdd), (1.1e-9, (1 - q) * vdd)])}" for d in pins.d]
            lines += [f"Vsb_{tag} set_b_{tag} 0 {spicerun.pwl([(0, (1 - q) * vdd), (0.5e-9, (1 - q) * vdd), (0.6e-9, vdd)])}",
                      f"Vrb_{tag} reset_b_{tag} 0 {spicerun.pwl([(0, q * vdd), (0.5e-9, q * vdd), (0.6e-9, vdd)])}"]
            lines += [f"Cq_{tag}{sfx(pins, o)} {o.lower()}_{tag} 0 {s['load_pf'] * 1e-12:g}" for o in pins.q]
            for o in pins.q:
                meas.append(f"meas tran q{tag}{sfx(pins, o)} FIND v({o.lower()}_{tag}) AT={end:.6e}")
                meas.append(f"meas tran s{tag}{sfx(pins, o)} FIND v({o.lower()}_{tag}) AT={2e-9:.6e}")
    lines += [".control", f"tran {s['capture_step_ps']:g}p {end + 1e-12:.6e}"] + meas + ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def captured(log, grids, vdd, s, pins):
    """{q: [True/False a width of grids[q]]} from a capture deck's log (a width captures when every Q
    does); ArdefError if an instance did not start from its stored value."""
    m, g = spicerun.meas_values(log), s["glitch_pct"] / 100
    out = {}
    for q in (0, 1):
        row = []
        for i in range(len(grids[q])):
            ok = True
            for o in pins.q:
                start, end = m.get(f"s{q}_{i}{sfx(pins, o)}"), m.get(f"q{q}_{i}{sfx(pins, o)}")
                if start is None or end is None or abs(start - q * vdd) > g * vdd:
                    raise ArdefError(f"capture deck: instance {q}_{i} did not start from {o}={q} ({start})")
                ok = ok and abs(end - (1 - q) * vdd) <= g * vdd
            row.append(ok)
        out[q] = row
    return out


def first_pass(grid, ok):
    """Index of the narrowest passing width of a row (widths ascending), None if none passes;
    ArdefError if a wider width fails again (capture must be monotone in width)."""
    first = next((i for i, v in enumerate(ok) if v), None)
    if first is not None and not all(ok[first:]):
        raise ArdefError(f"capture is not monotone in width: {list(zip(grid, ok))}")
    return first


def narrowest(cell, corner, netlist, pins, s, make_stimulus, wmax, run, title):
    """Bracket (widest failing, narrowest passing] (s) of the capturing width of each value q, None
    where even wmax fails: `rounds` decks, each trying `points` widths per value within the bracket of
    the deck before. make_stimulus(vdd) gives the deck's stimulus."""
    n, lo, hi = int(s["points"]), {0: 0.0, 1: 0.0}, {0: wmax, 1: wmax}
    found = {0: False, 1: False}
    vdd = ac_corner(corner)["vdd"]
    for k in range(int(s["rounds"])):
        grids = {q: [lo[q] + (hi[q] - lo[q]) * (i + 1) / n for i in range(n)] for q in (0, 1)}
        text, _ = capture_deck(cell, corner, netlist, pins, s, make_stimulus(vdd), grids, title)
        res = captured(spicerun.run(run, f"{title.replace(' ', '_')}{k}.sp", text), grids, vdd, s, pins)
        for q in (0, 1):
            i = first_pass(grids[q], res[q])
            if i is None and not found[q]:
                return {p: ((lo[p], hi[p]) if found[p] else None) for p in (0, 1)} | {q: None}
            if i is not None:
                lo[q], hi[q], found[q] = (grids[q][i - 1] if i else lo[q]), grids[q][i], True
    return {q: (lo[q], hi[q]) for q in (0, 1)}


def worst(brackets):
    """The wider of the two values' brackets (by its passing end), None if either is None."""
    if None in brackets.values():
        return None
    return max(brackets.values(), key=lambda b: b[1])


def judge(real, capture, ratio_min):
    """(ok, margin, message): margin = real / capture against ratio_min; no pulse or no capture fails."""
    if real <= 0:
        return False, 0.0, "no whole pulse at the node after each CLK edge"
    if capture is None:
        return False, 0.0, "the latch does not capture even with a pulse as wide as its own"
    margin = real / capture
    ok = margin >= ratio_min
    return ok, margin, f"margin {margin:.3f} {'>=' if ok else '<'} {ratio_min:g}"


def measure(cell, corner, netlist, node, run, s):
    """Steps 1 and 2 at one corner; a result dict (times in ns). A node without two whole pulses
    has width 0 and fails without step 2."""
    text = netlist_text(netlist)
    pins = spicerun.subckt_pins(netlist, cell)
    nodes = gate_nodes(text, node, netlist)
    run = spicerun.run_folder(run)
    deck, _ = width_deck(cell, corner, netlist, pins, nodes, s)
    w, ramps = widths(spicerun.run(run, "width.sp", deck), nodes)
    real = min(min(v) for v in w.values())
    cap = {0: None, 1: None}
    if real > 0 and None not in ramps:
        cap = narrowest(cell, corner, netlist, pins, s, lambda vdd: node_stimulus(node, ramps, s, vdd), real, run,
                        "capture")
    wb = worst(cap)
    ok, margin, msg = judge(real, None if wb is None else wb[1], s["ratio_min"])
    if real > 0 and None in ramps:
        msg = "the pulse at the node does not swing from 20 % to 80 % of VDD"
    ns = lambda x: None if x is None else round(x * 1e9, 5)  # noqa: E731
    return dict(cell=cell, corner=corner, node=node, netlist=os.path.relpath(os.path.abspath(netlist), ROOT),
                width_rise_ns=ns(min(v[0] for v in w.values())), width_fall_ns=ns(min(v[1] for v in w.values())),
                width_ns=ns(real), nodes={n: [ns(a), ns(b)] for n, (a, b) in w.items()},
                ramp_rise_ns=ns(ramps[0]), ramp_fall_ns=ns(ramps[1]),
                capture_q1_ns=ns(cap[0] and cap[0][1]), capture_q0_ns=ns(cap[1] and cap[1][1]),
                capture_ns=ns(wb and wb[1]), capture_res_ns=ns(wb and wb[1] - wb[0]),
                margin=round(margin, 4), ratio_min=s["ratio_min"], ok=ok, message=msg)


def lib_mpw(lib, cell, slew_ns):
    """CLK min_pulse_width (high, low) in s of a cell in a Liberty at the CLK slew (interpolated)."""
    try:
        L = liberty.Library(lib, cell)
        t = L.timing("CLK", "CLK", "min_pulse_width")
        return tuple(L.table(t, k).at(related_pin_transition=slew_ns * 1e-9 / L.t_unit) * L.t_unit
                     for k in ("rise_constraint", "fall_constraint"))
    except (OSError, liberty.LibertyError) as e:
        raise ArdefError(f"Liberty {lib}: {e}")


def judge_mpw(lib_w, bracket, ratio_max):
    """(ok, message): the Liberty's CLK pulse width against the bracket (lo, hi] of the shortest CLK
    pulse that captures both values: not optimistic (lib_w > lo) and not more than ratio_max x hi."""
    if bracket is None:
        return False, f"the cell does not capture with any CLK pulse up to twice the Liberty's {lib_w * 1e9:.4f} ns"
    lo, hi = bracket
    ok = lo < lib_w <= ratio_max * hi
    return ok, (f"Liberty {lib_w * 1e9:.4f} ns, shortest capturing pulse in ({lo * 1e9:.4f}, {hi * 1e9:.4f}] ns: "
                f"{'within' if ok else 'outside'} the range (> {lo * 1e9:.4f}, <= {ratio_max:g} x {hi * 1e9:.4f})")


def clock_check(cell, corner, netlist, lib, mpw, s, run):
    """The Liberty's CLK min_pulse_width (high and low, mpw as lib_mpw gives them) against the
    shortest CLK pulse of each level, searched up to twice the Liberty's, with which the cell still
    captures both values; a result dict (times in ns)."""
    netlist_text(netlist)
    pins = spicerun.subckt_pins(netlist, cell)
    run = spicerun.run_folder(run)
    out, oks = {}, []
    for level, name in ((1, "high"), (0, "low")):
        lib_w = mpw[1 - level]
        cap = narrowest(cell, corner, netlist, pins, s, lambda vdd: clock_stimulus(level, s, vdd),
                        2 * lib_w, run, f"clock {name}")
        wb = worst(cap)
        ok, msg = judge_mpw(lib_w, wb, s["mpw_ratio_max"])
        oks.append(ok)
        out.update({f"clk_{name}_capture_ns": None if wb is None else round(wb[1] * 1e9, 5),
                    f"clk_{name}_capture_lo_ns": None if wb is None else round(wb[0] * 1e9, 5),
                    f"lib_mpw_{name}_ns": round(lib_w * 1e9, 5), f"mpw_{name}_message": msg})
    return dict(out, lib=os.path.relpath(os.path.abspath(lib), ROOT), mpw_ok=all(oks))


def parse_args(argv):
    """Command line."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", help="default: the cell's R+C extraction")
    ap.add_argument("--node", help="default: the pulse node of the cell list (cells/cells.tsv)")
    ap.add_argument("--lib", help="also check this Liberty's CLK min_pulse_width (high and low)")
    ap.add_argument("--run", help="run folder (default build/pulse/<cell>/<corner>)")
    ap.add_argument("--json", help="result file (default <run>/pulse.json)")
    ap.add_argument("--settings", default=SETTINGS)
    ap.add_argument("--ratio-min", type=float, help="override the settings' ratio_min (limit cases)")
    ap.add_argument("--stored", action="store_true",
                    help="judge the stored result (--json, default <run>/pulse.json) again: no simulation")
    return ap.parse_args(argv)


def rejudge(path, s):
    """The stored result of a run judged again with the settings s (margin term; a Liberty pulse
    width judged in that run stands); ArdefError when there is no stored result."""
    if not os.path.isfile(path):
        raise ArdefError(f"no stored pulse result: {path} (run the bench first)")
    res = json.load(open(path))
    ok, margin, msg = judge(res["width_ns"], res["capture_ns"], s["ratio_min"])
    res.update(ok=ok and res.get("mpw_ok", True), margin=round(margin, 4), ratio_min=s["ratio_min"], message=msg)
    return res


def main(argv=None):
    """Measure, judge, write the result; exit 0 pass, 1 below the margin (or a Liberty pulse width off)."""
    a = parse_args(argv)
    check_kit()
    info = cell_info(a.cell)
    node = a.node or info["pulse"]
    if node == "-":
        raise ArdefError(f"cell '{a.cell}' has no pulse node in cells/cells.tsv (not a pulsed cell)")
    s = settings(a.settings)
    if a.ratio_min is not None:
        s["ratio_min"] = a.ratio_min
    netlist = a.netlist or os.path.join(ROOT, "build", "cells", a.cell, "extract", f"{a.cell}_rc.spice")
    run = a.run or os.path.join(ROOT, "build", "pulse", a.cell, a.corner)
    if a.stored:
        res = rejudge(a.json or os.path.join(run, "pulse.json"), s)
    else:
        if a.lib and not os.path.isfile(a.lib):
            raise ArdefError(f"Liberty not found: {a.lib}")
        mpw = lib_mpw(a.lib, a.cell, s["clk_slew"]) if a.lib else None
        res = measure(a.cell, a.corner, netlist, node, run, s)
        if a.lib:
            res.update(clock_check(a.cell, a.corner, netlist, a.lib, mpw, s, run))
            res["ok"] = res["ok"] and res["mpw_ok"]
        atomic_write(a.json or os.path.join(run, "pulse.json"), json.dumps(res, indent=1) + "\n")
    cap = "-" if res["capture_ns"] is None else format(res["capture_ns"], ".4f")
    print(f"pulse {a.cell} {a.corner}: width {res['width_rise_ns']:.4f} / {res['width_fall_ns']:.4f} ns "
          f"(rise / fall edge), narrowest capture {cap} ns: {'PASS' if res['ok'] else 'FAIL'} ({res['message']})")
    for k in ("high", "low"):
        if f"mpw_{k}_message" in res:
            print(f"pulse {a.cell} {a.corner}: CLK {k} min_pulse_width: {res[f'mpw_{k}_message']}")
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main_guard(main))
