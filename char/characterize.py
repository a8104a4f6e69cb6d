#!/usr/bin/env python3
"""ARDEF Liberty characterizer: ngspice on a cell netlist -> one Liberty file holding that cell.

usage: characterize.py --cell CELL --corner CORNER [--netlist SPICE] [--out LIB] [--run-dir DIR]
                       [--jobs N] [--lib-name NAME] [--verbose]
The default netlist is the R+C extraction build/cells/<cell>/extract/<cell>_rc.spice; the default
output build/char/cells/<cell>/<lib-name>.lib. char/merge_lib.py merges the files of every cell of
a corner into the library file (`make liberty`); lib/ is written only by `make liberty-install`.
"""
import argparse
import concurrent.futures as cf
import hashlib
import os
import re
import shutil
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ardef_common as ac  # noqa: E402
import bench  # noqa: E402
import libwrite as lb  # noqa: E402
import libparse as lp  # noqa: E402
import limits  # noqa: E402
import sim  # noqa: E402

ROOT = ac.ROOT
PLACEHOLDER = "ARDEF-PLACEHOLDER"
EDGE = dict(rise="rising", fall="falling")


def cell_profiles():
    """{cell: dict(edges=[...], lef=spec)}: the library's cells from the one list (cells/cells.tsv,
    LEF "-") and the reference cells of char/cells.tsv."""
    out = {r["cell"]: dict(edges=["rise", "fall"] if r["edges"] == "both" else ["rise"], lef="-")
           for r in ac.cell_list()}
    with open(os.path.join(HERE, "cells.tsv")) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                name, edges, lef = line.split()[:3]
                out[name] = dict(edges=["rise", "fall"] if edges == "both" else ["rise"], lef=lef)
    return out


def profile(cell):
    """The profile of a known cell, or ArdefError naming the unknown cell."""
    prof = cell_profiles()
    if cell not in prof:
        raise ac.ArdefError(f"unknown cell '{cell}' (characterizer knows: {', '.join(prof)})")
    return prof[cell]


def lef_candidates(cell, spec, pdk_root, pdk):
    """LEF files that may give the cell's SIZE, in order of preference."""
    if spec.startswith("kit:"):
        return [os.path.join(pdk_root, pdk, "libs.ref", "sky130_fd_sc_hd", "lef", spec[4:])]
    return [os.path.join(ROOT, "cells", cell, f"{cell}.lef"),
            os.path.join(ROOT, "build", "cells", cell, f"{cell}.lef")]


def lef_area(cell, paths):
    """(area um2, LEF path) from the MACRO's SIZE in the first LEF that has it, else (None, None)."""
    for p in paths:
        if not os.path.exists(p):
            continue
        with open(p) as f:
            text = f.read()
        m = re.search(r"MACRO\s+" + re.escape(cell) + r"\b(.*?)END\s+" + re.escape(cell), text, re.S)
        if m:
            s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
            if s:
                return float(s.group(1)) * float(s.group(2)), p
    return None, None


def area_problems(lib_path, cell, lef_area_um2):
    """Problems of a Liberty file's area: a placeholder, not positive, or not the LEF's SIZE."""
    with open(lib_path) as f:
        text = f.read()
    bad = [f"{lib_path}: {PLACEHOLDER} present"] if PLACEHOLDER in text else []
    area = float(lp.cell(lp.parse(text, lib_path), cell).attrs["area"])
    if area <= 0:
        bad.append(f"{lib_path}: area {area:g}")
    elif lef_area_um2 is None or abs(area - lef_area_um2) > 1e-4 * lef_area_um2:
        bad.append(f"{lib_path}: area {area:g} is not the LEF's {lef_area_um2}")
    return bad


def cell_bits(cell, netlist):
    """The bits [(D, Q), ...] of a cell: a listed cell's from its schematic (ardef_common.cell_pins),
    a reference cell's from its netlist's .subckt line (its unloaded complement outputs aside)."""
    if cell in ac.cells():
        return ac.cell_pins(cell)["bits"]
    try:
        pins = sim.subckt_pins(netlist, cell)
    except sim.SimError as e:
        raise ac.ArdefError(str(e))
    return ac.pin_roles(cell, [p for p in pins if p not in sim.UNLOADED], netlist)["bits"]


def states(prof):
    """Leakage states: (CLK, D, Q) with SET_B = RESET_B = 1, then set and reset held; D and Q the same
    in every bit (leakage adds up over the bits: the mean over these states is the mean over all)."""
    out = [dict(CLK=c, D=d, Q=q, SET_B=1, RESET_B=1) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    out += [dict(CLK=0, D=0, Q=1, SET_B=0, RESET_B=1), dict(CLK=0, D=0, Q=0, SET_B=1, RESET_B=0)]
    return out


def when(st, bits):
    """Liberty 'when' of a leakage state over the cell's pins: CLK, every D, every Q, RESET_B, SET_B."""
    pins = [("CLK", "CLK")] + [(d, "D") for d, _ in bits] + [(q, "Q") for _, q in bits]
    return "&".join(("" if st[k] else "!") + p for p, k in pins + [("RESET_B", "RESET_B"), ("SET_B", "SET_B")])


def tasks(cfg, prof):
    """Every measurement of a cell as {key: (function, args)}; tables of searches first (longest)."""
    t, edges = {}, prof["edges"]
    for e in edges:
        for kind in ("setup", "hold"):
            for dd in ("rise", "fall"):
                t[("cons", kind, e, dd)] = (bench.constraint_table, (kind, e, dd))
        for pin in ("SET_B", "RESET_B"):
            for kind in ("recovery", "removal"):
                t[(kind, pin, e)] = (bench.async_table, (kind, pin, e))
    for level in (1, 0):
        t[("mpw", "CLK", level)] = (bench.pulse_table, ("CLK", level, cfg["constraint_slews"], tuple(edges)))
    for pin in ("SET_B", "RESET_B"):
        t[("mpw", pin, 0)] = (bench.pulse_table, (pin, 0, [cfg["async_slew"]], tuple(edges)))
    for e in edges:
        for qd in ("rise", "fall"):
            for s in cfg["slews"]:
                for c in cfg["loads"]:
                    t[("clkq", e, qd, s, c)] = (bench.clk_q, (e, qd, s, c))
    for pin, qd in (("SET_B", "rise"), ("RESET_B", "fall")):
        for s in cfg["slews"]:
            for c in cfg["loads"]:
                t[("async", pin, qd, s, c)] = (bench.async_q, (pin, s, c))
    for pin in ["CLK"] + [d for d, _ in prof["bits"]] + ["SET_B", "RESET_B"]:
        for lvl in (0, 1):
            t[("cap", pin, lvl)] = (bench.pin_cap, (pin, lvl))
    for s in cfg["slews"]:
        for q in (0, 1):
            t[("energy", s, q)] = (bench.clk_energy, (s, q))
    for i, st in enumerate(states(None)):
        t[("leak", i)] = (bench.leakage, (st,))
    return t


def run_all(cfg, todo, pool, jobs, verbose=False):
    """Run every task on `jobs` worker threads (one ngspice each); {key: result}."""
    def one(key):
        fn, args = todo[key]
        sm = pool.sim()
        n0, t0 = sm.count, time.time()
        res = fn(sm, cfg, *args)
        if verbose:
            print(f"  {key}: {sm.count - n0} runs, {time.time() - t0:.1f} s", flush=True)
        return key, res
    out = {}
    ex = cf.ThreadPoolExecutor(max_workers=jobs)
    try:
        for fut in cf.as_completed([ex.submit(one, k) for k in todo]):
            k, v = fut.result()
            out[k] = v
    finally:
        ex.shutdown(wait=True, cancel_futures=True)
    return out


def templates(cfg):
    """Table templates of the library: (kind, name, variables, indices)."""
    s, c, cs = cfg["slews"], cfg["loads"], cfg["constraint_slews"]
    return [("lu_table_template", f"del_{len(s)}_{len(c)}",
             ("input_net_transition", "total_output_net_capacitance"), (s, c)),
            ("lu_table_template", f"vio_{len(cs)}_{len(cs)}",
             ("related_pin_transition", "constrained_pin_transition"), (cs, cs)),
            ("lu_table_template", f"vio_{len(cs)}", ("related_pin_transition",), (cs,)),
            ("power_lut_template", f"pwr_{len(s)}", ("input_transition_time",), (s,))]


def cell_group(lib, cell, prof, cfg, r, area, area_note):
    """The cell group of the library from results r."""
    g = lib.group(lb.Group("cell", cell))
    if area_note:
        g.items.append(("a", f"/* {area_note} */ area", lb.num(area)))
    else:
        g.attr("area", lb.num(area))
    leaks = [(st, r[("leak", i)]) for i, st in enumerate(states(prof))]
    g.attr("cell_leakage_power", lb.num(sum(v for _, v in leaks) / len(leaks)))
    for st, v in leaks:
        lg = g.group(lb.Group("leakage_power"))
        lg.attr("value", lb.num(v)).attr("when", f'"{when(st, prof["bits"])}"')
    for d, q in prof["bits"]:
        lb.ff_group(g, state_names(d, 1), "CLK", d)
        if "fall" in prof["edges"]:
            lb.ff_group(g, state_names(d, 2), "!CLK", d)
    lb.pg_pins(g)
    clk_pin(g, cfg, r)
    for i, (d, _) in enumerate(prof["bits"]):
        d_pin(g, cfg, r, prof["edges"], i, d)
    for pin in ("RESET_B", "SET_B"):
        async_pin(g, pin, cfg, r, prof["edges"])
    for i, (d, q) in enumerate(prof["bits"]):
        q_pin(g, cfg, r, prof["edges"], f"{cell} {lib.args[0]}", i, q, d)
    return g


def state_names(d, k):
    """Names of the (state, inverted state) of a bit's ff group k (1: CLK, 2: !CLK); the bit is named by
    its D pin's suffix: IQ, IQ_N, IQ2, IQ2_N for D; IQ_0, IQ_N_0, IQ2_0, IQ2_N_0 for D0."""
    base, s = ("IQ" if k == 1 else "IQ2"), d[1:]
    return (base + (f"_{s}" if s else ""), base + "_N" + (f"_{s}" if s else ""))


def vio(cfg):
    """The kit's attribute naming the constraint criterion."""
    return (("violation_delay_degrade_pct", lb.num(cfg["pushout_pct"])),)


def clk_pin(g, cfg, r):
    """CLK: capacitance, internal energy a edge (mean of D = Q = 0 and 1), pulse widths."""
    s, cs = cfg["slews"], cfg["constraint_slews"]
    _, _, tvio1, tpwr = (t[1] for t in templates(cfg))
    p = input_pin(g, "CLK", r, cfg, clock=True)
    ip = p.group(lb.Group("internal_power"))
    for name, k in (("rise_power", 0), ("fall_power", 1)):
        ip.group(lb.table(name, tpwr, s, [sum(r[("energy", x, q)][k] for q in (0, 1)) / 2 for x in s]))
    lb.timing(p, "CLK", "min_pulse_width", tables=(
        lb.table("rise_constraint", tvio1, cs, r[("mpw", "CLK", 1)]),
        lb.table("fall_constraint", tvio1, cs, r[("mpw", "CLK", 0)])), extra=vio(cfg))


def d_pin(g, cfg, r, edges, bit, name):
    """A data pin (bit `bit`, pin `name`): capacitance, setup and hold at each CLK edge the cell uses."""
    cs = cfg["constraint_slews"]
    tvio2 = templates(cfg)[1][1]
    p = input_pin(g, name, r, cfg)
    for e in edges:
        for kind in ("setup", "hold"):
            lb.timing(p, "CLK", f"{kind}_{EDGE[e]}", tables=[
                lb.table(f"{dd}_constraint", tvio2, cs, r[("cons", kind, e, dd)][bit], cs)
                for dd in ("rise", "fall")], extra=vio(cfg))


def async_pin(g, pin, cfg, r, edges):
    """SET_B or RESET_B: capacitance, recovery and removal at each CLK edge, low pulse width."""
    cs = cfg["constraint_slews"]
    tvio1 = templates(cfg)[2][1]
    p = input_pin(g, pin, r, cfg)
    for e in edges:
        for kind in ("recovery", "removal"):
            lb.timing(p, "CLK", f"{kind}_{EDGE[e]}", tables=(
                lb.table("rise_constraint", tvio1, cs, r[(kind, pin, e)]),), extra=vio(cfg))
    mp = lb.Group("fall_constraint", "scalar")
    mp.cplx("values", f'"{lb.num(r[("mpw", pin, 0)][0])}"')
    lb.timing(p, pin, "min_pulse_width", tables=(mp,), extra=vio(cfg))


def arc_tables(cfg, r, key, qdirs, bit):
    """cell_<dir> and <dir>_transition tables of a bit's Q from results r[key + (dir, slew, load)][bit]."""
    s, c = cfg["slews"], cfg["loads"]
    tdel = templates(cfg)[0][1]
    tabs = []
    for qd in qdirs:
        for name, k in ((f"cell_{qd}", 0), (f"{qd}_transition", 1)):
            tabs.append(lb.table(name, tdel, s, [[r[key + (qd, a, b)][bit][k] for b in c] for a in s], c))
    return tabs


def q_arcs(edges):
    """Every arc into Q: (related pin, timing type, sense, result key, Q directions)."""
    return [("CLK", f"{EDGE[e]}_edge", "non_unate", ("clkq", e), ("rise", "fall")) for e in edges] + \
        [("SET_B", "preset", "negative_unate", ("async", "SET_B"), ("rise",)),
         ("RESET_B", "clear", "positive_unate", ("async", "RESET_B"), ("fall",))]


def q_max_capacitance(cfg, r, edges, where, bit=0):
    """Largest load at which every transition of a bit's Q, at every characterized input slew, stays
    within max_transition: interpolated in the tables as written (7 digits), rounded down, never past
    the largest characterized load. ArdefError if Q is too slow even at the smallest load."""
    s, c = cfg["slews"], cfg["loads"]
    tabs = [(c, [[float(lb.num(r[key + (qd, a, b)][bit][1])) for b in c] for a in s])
            for _, _, _, key, qdirs in q_arcs(edges) for qd in qdirs]
    cap = limits.max_load(tabs, cfg["max_transition"])
    if cap is None:
        raise ac.ArdefError(f"{where}: a Q transition exceeds max_transition {cfg['max_transition']:g} ns "
                            f"already at the smallest characterized load {c[0]:g} pF")
    return limits.floor_sig(cap)


def q_pin(g, cfg, r, edges, where, bit, name, d):
    """A bit's Q (pin `name`, data pin d): function over the bit's ff groups, limits, CLK->Q of each
    edge, preset and clear arcs."""
    iq, iq2 = state_names(d, 1)[0], state_names(d, 2)[0]
    q = g.group(lb.Group("pin", name))
    q.attr("direction", '"output"')
    q.attr("function", f'"(CLK&{iq})|(!CLK&{iq2})"' if "fall" in edges else f'"{iq}"')
    q.attr("max_capacitance", lb.num(q_max_capacitance(cfg, r, edges, f"{where} {name}", bit)))
    q.attr("max_transition", lb.num(cfg["max_transition"]))
    q.attr("related_ground_pin", '"VGND"').attr("related_power_pin", '"VPWR"')
    for related, ttype, sense, key, qdirs in q_arcs(edges):
        lb.timing(q, related, ttype, sense, arc_tables(cfg, r, key, qdirs, bit))
    if "fall" not in edges:
        qn = g.group(lb.Group("pin", name + "_N"))
        qn.attr("direction", '"output"').attr("function", f'"{state_names(d, 1)[1]}"')
        qn.attr("max_transition", lb.num(cfg["max_transition"]))
        qn.attr("related_ground_pin", '"VGND"').attr("related_power_pin", '"VPWR"')


def input_pin(cell, name, r, cfg, clock=False):
    """An input pin group with its measured capacitances (mean over CLK low and high)."""
    rise = sum(r[("cap", name, lvl)][0] for lvl in (0, 1)) / 2
    fall = sum(r[("cap", name, lvl)][1] for lvl in (0, 1)) / 2
    p = cell.group(lb.Group("pin", name))
    p.attr("capacitance", lb.num((rise + fall) / 2))
    p.attr("clock", '"true"' if clock else '"false"')
    p.attr("direction", '"input"')
    p.attr("fall_capacitance", lb.num(fall))
    p.attr("max_transition", lb.num(cfg["max_transition"]))
    p.attr("related_ground_pin", '"VGND"').attr("related_power_pin", '"VPWR"')
    p.attr("rise_capacitance", lb.num(rise))
    return p


def liberty_text(lib_name, cell, prof, corner, cfg, r, area, area_note, netlist, digest):
    """Full Liberty file text with its generated header."""
    lib = lb.header(lib_name, corner, cfg, templates(cfg))
    lib.items.insert(0, ("c", "define", "violation_delay_degrade_pct, timing, string"))
    cell_group(lib, cell, prof, cfg, r, area, area_note)
    rel = os.path.relpath(netlist, ROOT) if os.path.abspath(netlist).startswith(ROOT) else netlist
    head = (f"/* generated by char/characterize.py, do not edit.\n"
            f"   cell {cell}, corner {corner['name']} (models {corner['section']}, {corner['temp']:g} C, "
            f"{corner['vdd']:g} V),\n   netlist {rel} (sha256 {digest}).\n"
            f"   Constraints: {cfg['pushout_pct']:g} % CLK->Q push-out; removal and pulse width: "
            f"Q held within {cfg['glitch_pct']:g} % of VDD. */\n")
    return head + lib.text() + "\n"


def default_netlist(cell):
    """The R+C extracted netlist of a cell (the default for real runs)."""
    return os.path.join(ROOT, "build", "cells", cell, "extract", f"{cell}_rc.spice")


def parse_args():
    """Command-line arguments."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, help="a cell of cells/cells.tsv or of char/cells.tsv")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", default=None, help="SPICE netlist (default: R+C extraction)")
    ap.add_argument("--out", default=None, help="Liberty file (default build/char/lib/<lib-name>.lib)")
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="default: nproc")
    ap.add_argument("--lib-name", default=None)
    ap.add_argument("--settings", default=os.path.join(HERE, "settings.tsv"))
    ap.add_argument("--verbose", action="store_true", help="print each measurement's run count and time")
    return ap.parse_args()


def settings(path, vdd):
    """The bench settings with the corner's VDD; ArdefError if max_transition is missing or lies
    beyond the largest characterized input slew (the inputs' limit would be extrapolated)."""
    cfg = dict(bench.load_settings(path), vdd=vdd)
    mt = cfg.get("max_transition")
    if not isinstance(mt, float) or not 0 < mt <= max(cfg["slews"]):
        raise ac.ArdefError(f"{path}: max_transition must be one number in (0, {max(cfg['slews']):g}] ns "
                            f"(the largest characterized slew), found {mt!r}")
    return cfg


def snapshot_deck(netlist, cell, corner, run_dir, pdk_root, pdk, bits):
    """Copy the netlist into the run folder (as simulated), write the deck; (deck, its sim.Layout,
    sha256 prefix)."""
    os.makedirs(run_dir, exist_ok=True)
    deck, snap = os.path.join(run_dir, "bench.sp"), os.path.join(run_dir, "dut.spice")
    shutil.copyfile(netlist, snap)
    with open(snap, "rb") as f:
        digest = hashlib.sha256(f.read()).hexdigest()[:16]
    try:
        layout = sim.write_deck(deck, snap, cell, corner, pdk_root, pdk, bits)
    except sim.SimError as e:
        raise ac.ArdefError(str(e))
    return deck, layout, digest


def simulate(cfg, prof, deck, layout, run_dir, jobs, verbose):
    """Run every measurement; (results, transient count). Failures become ArdefError."""
    todo = tasks(cfg, prof)
    pool = sim.Pool(run_dir, deck, jobs, seed=int(cfg["rndseed"]), layout=layout)
    try:
        res = run_all(cfg, todo, pool, jobs, verbose)
    except (ValueError, sim.SimError) as e:
        raise ac.ArdefError(f"characterization failed: {e}")
    finally:
        pool.close()
    return res, sum(s.count for s in pool.all) - len(pool.all)


def main():
    """Characterize one cell at one corner and write its Liberty file atomically."""
    a = parse_args()
    pdk_root, pdk = ac.check_kit()
    corner = ac.corner(a.corner)
    prof = profile(a.cell)
    netlist = a.netlist or default_netlist(a.cell)
    if not os.path.exists(netlist):
        raise ac.ArdefError(f"netlist not found: {netlist} (run `make extract`, or give --netlist)")
    lib_name = a.lib_name or f"ardef_sc__{corner['name']}"
    out = a.out or os.path.join(ROOT, "build", "char", "cells", a.cell, f"{lib_name}.lib")
    run_dir = os.path.abspath(a.run_dir or os.path.join(ROOT, "build", "char", "run", a.cell, corner["name"]))
    cfg = settings(a.settings, corner["vdd"])
    prof = dict(prof, bits=cell_bits(a.cell, netlist))
    area, _ = lef_area(a.cell, lef_candidates(a.cell, prof["lef"], pdk_root, pdk))
    note = None if area else f"{PLACEHOLDER}: no LEF with SIZE for {a.cell}; area unknown"
    deck, layout, digest = snapshot_deck(netlist, a.cell, corner, run_dir, pdk_root, pdk, prof["bits"])
    cfg["bits"] = layout.bits
    t0, jobs = time.time(), max(1, a.jobs)
    res, runs = simulate(cfg, prof, deck, layout, run_dir, jobs, a.verbose)
    ac.atomic_write(out, liberty_text(lib_name, a.cell, prof, corner, cfg, res, area or 0.0, note, netlist, digest))
    print(f"{a.cell} {corner['name']}: {len(tasks(cfg, prof))} measurements, {runs} transients, "
          f"{time.time() - t0:.1f} s on {jobs} jobs -> {out}" + ("" if area else f"  (WARNING: {note})"))


if __name__ == "__main__":
    ac.main_guard(main)
