#!/usr/bin/env python3
"""Independent check of a Liberty: re-measure one entry of every entry type with our own decks.

  indep.py --lib L [--cell C] [--corner C] [--netlist N] [--run build/indep/<run>] [--full]
      measure (ngspice, parallel decks) -> <run>/measured.json, then compare -> <run>/report.txt
  indep.py --lib L [--cell C] --measured M.json [--report R]
      compare only: the Liberty's values at the measured table points against M.json

--cell: the cell of the Liberty to check (default: the cell measured.json names, else the file's
only cell); its netlist defaults to the R+C extraction build/cells/<cell>/extract/<cell>_rc.spice.

Every bit of a multi-bit cell (pins D0/Q0, D1/Q1 ...: Library.bits(), the same as the netlist's)
is measured; the entry keys name the pin (Q0<-CLK ..., D1<-CLK ...), a one-bit cell's are as before.
Entry types: cell_rise/cell_fall/rise_transition/fall_transition of the rising_edge and
falling_edge CLK->Q arcs; setup/hold rising/falling (D rise and fall); recovery; removal;
preset and clear delays; Q's max_transition at its max_capacitance and the largest input slew
(the worst transition of every arc into Q); CLK min_pulse_width (high and low); CLK internal
power rise/fall; leakage; input pin capacitance. Tolerances and their reasons: plan.TOL.
A CLK pulse width is the larger of the widths measured with D = 1 and D = 0 (either value must get in).
Exit 1 on a failure, 2 on bad input. Does not use char/ (the characterizer); shares nothing with it.
"""
import argparse
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "verilog"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import decks  # noqa: E402
import liberty  # noqa: E402
import plan as planmod  # noqa: E402
import spicerun  # noqa: E402
from ardef_common import ArdefError, atomic_write, corners, main_guard  # noqa: E402

SI = {"delay": "t", "transition": "t", "limit": "t", "constraint": "t", "mpw": "t", "power": "e", "leakage": "p",
      "cap": "c"}


def corner_of(lib_path, given):
    """Corner named on the command line, else the one in the Liberty's file name."""
    if given:
        return given
    for name in corners():
        if name in os.path.basename(lib_path):
            return name
    raise ArdefError(f"cannot tell the corner of {lib_path}: give --corner")


def _si(lib, kind):
    """SI factor of a library unit for an entry kind."""
    return {"t": lib.t_unit, "e": lib.e_unit, "p": lib.p_unit, "c": lib.c_unit}[SI[kind]]


def _pt_si(lib, entry, var, default=None):
    """A table point coordinate in SI (default, in SI, for a scalar table without that axis)."""
    if var not in entry.point:
        if default is None:
            raise ArdefError(f"{entry.key}: table has no {var} axis")
        return default
    v = entry.point[var]
    return v * (lib.c_unit if var == "total_output_net_capacitance" else lib.t_unit)


def build_jobs(lib, entries, c, netlist, folder, load, nproc, slew=0.1e-9):
    """Deck texts for the static, leakage and bisection runs, and how to read them back."""
    pins = netlist_pins(lib, netlist)
    head, _ = spicerun.header(c["name"], netlist, f"independent check of {os.path.basename(lib.path)}")
    vdd, th = c["vdd"], decks.Thresholds(lib)
    delay_pts, tags = {}, {}
    for e in entries:
        if e.kind in ("delay", "transition", "limit"):
            key = (_pt_si(lib, e, "input_net_transition"), _pt_si(lib, e, "total_output_net_capacitance"))
            tags[e.key] = delay_pts.setdefault(key, f"dl{len(delay_pts)}")
    pw = [e for e in entries if e.kind == "power"]
    power_slew = _pt_si(lib, pw[0], "input_transition_time", slew) if pw else slew
    delay, what = decks.delay_deck(head, pins, vdd, th, delay_pts, _period(lib, entries))
    energy, what_e = decks.energy_deck(head, pins, vdd, th, power_slew, slew)
    leak, leak_names = decks.leakage_deck(head, pins, vdd, planmod.leakage_states(lib))
    # first the static decks and the pulse widths (their references at the far offset); the other
    # constraints when the delay deck has given their references (measure())
    probes, ramps = constraint_probes(lib, [e for e in entries if e.kind == "mpw"], pins, th, slew, narrow=True)
    jobs = [(folder, "delay.sp", delay), (folder, "energy.sp", energy), (folder, "leakage.sp", leak)]
    bj, split = bisect_jobs(head, pins, vdd, probes, ramps, load, nproc, folder, "bisect", ends=False)
    return jobs + bj, dict(what=what, what_e=what_e, tags=tags, leak=leak_names, probes=probes, ramps=ramps,
                           split=split, vdd=vdd, head=head, pins=pins, th=th, delay_pts=delay_pts)


def reference_of(lib, info, st, load):
    """refs(entry, probe) for constraint_probes: each checked Q's CLK->Q (s) at the probe's CLK edge to
    the value the probe expects, from the delay deck at the entry's CLK slew and load; None when the
    delay deck has no such point or measurement."""
    def refs(e, p):
        tag = info["delay_pts"].get((_pt_si(lib, e, "related_pin_transition"), load))
        table = "cell_rise" if p.expect == "rise" else "cell_fall"
        edge = e.ref["ttype"].split("_")[1] + "_edge"
        got = {q: st.get(info["what"][tag].get((q, edge, table), ("", 0))[0]) if tag else None for q in p.qs}
        return None if None in got.values() else got
    return refs


def _brackets(lib, entries, pins):
    """{group: (lo, hi, resolution)} (s) of the constraint and pulse-width entries around the Liberty's
    value (decks.widened); the data checks of one kind on every bit form one group, so that they share
    an instance."""
    out = {}
    for e in entries:
        v = planmod.lib_value(lib, e.ref, e.point) * lib.t_unit
        g = _group(e, pins)
        out[g] = decks.widened(out.get(g), v, max(e.tol[0] * abs(v), e.tol[1]))
    return out


def _group(e, pins):
    """The bracket group of a constraint or pulse-width entry (one for a data check on every bit)."""
    pin = "D" if e.ref["pin"] in pins.d else e.ref["pin"]
    return e.ref["ttype"], e.ref["table"], e.ref["related"], tuple(sorted(e.point.items())), pin


def _ramps(lib, e, th, slew):
    """Full ramps of a constraint or pulse-width entry's sources: related and constrained pin at the
    entry's point, the others at slew."""
    r = {"*": th.ramp(slew), e.ref["related"]: th.ramp(_pt_si(lib, e, "related_pin_transition", slew))}
    if e.ref["pin"] != e.ref["related"]:
        r[e.ref["pin"]] = th.ramp(_pt_si(lib, e, "constrained_pin_transition", slew))
    return r


def constraint_probes(lib, entries, pins, th, slew, narrow, refs=None):
    """decks.Probe of every constraint and pulse-width entry of entries (and their ramps). narrow: each
    bisected only in its group's bracket (_brackets); the value is the middle of the last bracket. A
    probe's reference delay: refs(entry, probe) ({Q: s}, the delay deck's CLK->Q of its edge and Q's new
    value: the probe's edge then comes as early as its bracket allows), else taken at the far offset in
    a run of its own. Only the data checks (setup, hold) take given references: recovery and removal
    keep their edge where the whole bracket puts it (an edge 1 ns nearer the start moved an ss removal
    by 12 ps: the cell had not settled)."""
    probes, ramps = [], []
    br = _brackets(lib, entries, pins) if narrow else {}
    for e in (e for e in entries if e.kind in ("constraint", "mpw")):
        r = _ramps(lib, e, th, slew)
        for pr in decks.probes_for(e, r, pins):
            if narrow:
                lo, hi, res = br[_group(e, pins)]
                ref = refs(e, pr) if refs and pr.data else None
                if ref:
                    pr = decks.probe_for(e, r, pins, (lo, hi))
                    pr.given_reference(ref, res)
                else:
                    pr.narrow(lo, hi, res)
            probes.append(pr)
            ramps.append(r)
    return probes, ramps


def bisect_jobs(head, pins, vdd, probes, ramps, load, nproc, folder, name, ends=True):
    """Bisection decks of the probes, split into about nproc x bits decks of whole instances, the decks
    sorted by their probes' end time; (jobs, split: the probe indexes of each deck). ends: the decks run
    both ends of each bracket first (decks.bisect_deck)."""
    units = decks.share(probes, ramps)                # instances: probes of different bits may share one
    order = sorted(range(len(units)), key=lambda i: probes[units[i][0]].tend)
    groups = max(1, min(nproc * len(pins.bits), len(units)))   # a multi-bit instance is larger: more decks
    size = max(1, -(-len(units) // groups))           # no probes (a plan without constraints): no bisection
    split = [[k for u in order[j:j + size] for k in units[u]] for j in range(0, len(order), size)]
    jobs = [(folder, f"{name}{g}.sp", decks.bisect_deck(head, pins, vdd, [probes[i] for i in idx],
                                                          [ramps[i] for i in idx], load, ends))
            for g, idx in enumerate(split)]
    return jobs, split


def netlist_pins(lib, netlist):
    """The netlist's pins of the Liberty's cell (spicerun.subckt_pins); its bits must be the Liberty's."""
    pins = spicerun.subckt_pins(netlist, lib.cell_name)
    if pins.bits != lib.bits():
        raise ArdefError(f"netlist {netlist}: .subckt {lib.cell_name} has data pins {pins.bits}, "
                         f"the Liberty {lib.path} {lib.bits()}")
    return pins


def _period(lib, entries):
    """Event spacing of the delay deck: 2.5x the largest Liberty delay/transition planned, >= 1.5 ns."""
    vals = [planmod.lib_value(lib, e.ref, e.point) * lib.t_unit for e in entries if e.kind in ("delay", "transition")]
    vals += [_q_time_near(lib, e.point) * lib.t_unit for e in entries if e.kind == "limit"]
    return max([1.5e-9] + [2.5 * v for v in vals if v > 0])


def _q_time_near(lib, point):
    """Largest Liberty delay or transition into an output near a point (clipped into each table's range)."""
    out = 0.0
    for t in (t for _, q in lib.bits() for t in lib.pin(q).find("timing")):
        for g in t.groups:
            if g.name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tb = lib.table(t, g.name)
                pt = {v: min(max(point[v], float(i[0])), float(i[-1])) for v, i in zip(tb.vars, tb.index)}
                out = max(out, tb.at(**pt))
    return out


def _bisect_results(logs, split, probes):
    """{probe key: (value s or None, note, bracketed)} from the bisection logs (one a deck of split);
    bracketed: the boundary was found inside the probe's bracket."""
    out = {}
    for log, idx in zip(logs, split):
        flags = {(m.group(1), int(m.group(2))): m.group(3) for m in re.finditer(r"^(HI|LO) (\d+) (\S+)", log, re.M)}
        res = {int(m.group(1)): (float(m.group(2)), float(m.group(3)))
               for m in re.finditer(r"^RESULT (\d+) (\S+) (\S+)", log, re.M)}
        moved = {int(m.group(1)): (m.group(2), m.group(3))
                 for m in re.finditer(r"^MOVED (\d+) ([01]) ([01])\s*$", log, re.M)}
        for k, i in enumerate(idx):
            p = probes[i]
            if ("HI", k) not in flags and k in moved:     # no ends run: an end never moved is no boundary
                flags[("HI", k)] = moved[k][1]            # hi moved: it passed somewhere in the bracket
                flags[("LO", k)] = "0" if moved[k][0] == "1" else "1"   # lo never moved: it passed at lo
            if flags.get(("HI", k)) != "1":
                out[p.key] = (None, f"fails even at offset {p.hi * 1e9:.3f} ns (bracket)", False)
            elif flags.get(("LO", k)) == "1":
                out[p.key] = (p.lo, f"passes at the lower bracket {p.lo * 1e9:.4f} ns (floor)", False)
            elif k not in res:
                out[p.key] = (None, "no result in log", False)
            else:
                out[p.key] = (sum(res[k]) / 2, f"bracket {res[k][0] * 1e9:.5f}..{res[k][1] * 1e9:.5f} ns", True)
    return out


def _unbracketed(entries, bis):
    """Keys of the constraint and pulse-width entries whose value a narrowed bisection did not find:
    a probe failed at its upper end, or the largest of its probes passed at its lower end."""
    out = set()
    for e in entries:
        parts = [v for k, v in bis.items() if k == e.key or k.startswith(e.key + " [")]
        if parts and (any(v is None for v, _, _ in parts) or not max(parts, key=lambda x: x[0])[2]):
            out.add(e.key)
    return out


def _full_bracket(lib, entries, info, keys, load, nproc, folder, slew):
    """Bisection jobs over the whole bracket of the entries named (their narrowed run found no value)."""
    again = [e for e in entries if e.key in keys]
    probes, ramps = constraint_probes(lib, again, info["pins"], info["th"], slew, narrow=False)
    jobs, split = bisect_jobs(info["head"], info["pins"], info["vdd"], probes, ramps, load, nproc, folder, "full")
    return jobs, split, probes


def measure(lib, entries, c, netlist, folder, load, nproc, slew=0.1e-9):
    """Run every deck; {entry key: (measured in library units, or list for power, or None, note)}."""
    jobs, info = build_jobs(lib, entries, c, netlist, folder, load, nproc, slew)
    # the delay and energy decks first (the constraints wait for the delays, their references); then the
    # leakage, pulse-width and constraint decks together, each kind's decks longest (last) first
    st, en = (spicerun.meas_values(x) for x in spicerun.run_many(jobs[:2], nproc))
    cons = [e for e in entries if e.kind == "constraint"]
    probes, ramps = constraint_probes(lib, cons, info["pins"], info["th"], slew, True, reference_of(lib, info, st, load))
    cj, csplit = bisect_jobs(info["head"], info["pins"], info["vdd"], probes, ramps, load, nproc, folder, "constraints",
                             ends=False)
    rest = jobs[3:] + cj
    order = sorted(range(len(rest)), key=lambda k: (k < len(jobs) - 3, -k)) + [len(rest)]
    logs = spicerun.run_many(rest + [jobs[2]], nproc, order)
    lk = spicerun.meas_values(logs[-1])
    bis = _bisect_results(logs[:len(jobs) - 3], info["split"], info["probes"])
    bis.update(_bisect_results(logs[len(jobs) - 3:-1], csplit, probes))
    redo = _unbracketed(entries, bis)
    if redo:                                          # a value outside its narrowed bracket: measure it
        fj, fsplit, fprobes = _full_bracket(lib, entries, info, redo, load, nproc, folder, slew)
        bis.update(_bisect_results(spicerun.run_many(fj, nproc), fsplit, fprobes))
    vdd, out = info["vdd"], {}
    for e in entries:
        f = _si(lib, e.kind)
        if e.kind in ("delay", "transition"):
            m, scale = info["what"][info["tags"][e.key]][(e.ref["pin"], e.ref["ttype"], e.ref["table"])]
            v = st.get(m)
            out[e.key] = (None if v is None else v * scale / f, "")
        elif e.kind == "limit":
            tr = {k[1:]: (None if st.get(m) is None else st[m] * scale / f)
                  for k, (m, scale) in info["what"][info["tags"][e.key]].items()
                  if k[0] == e.ref["pin"] and k[2].endswith("_transition")}
            worst = max(tr, key=lambda k: -1.0 if tr[k] is None else tr[k])
            out[e.key] = (None if None in tr.values() else tr[worst], f"worst of {len(tr)} arcs: {' '.join(worst)}")
        elif e.kind in ("constraint", "mpw"):
            parts = [(k, bis[k]) for k in bis if k == e.key or k.startswith(e.key + " [")]
            vals = [v for _, (v, _, _) in parts]
            note = "; ".join(n if k == e.key else f"{k[len(e.key) + 1:]} {n}" for k, (_, n, _) in parts)
            out[e.key] = (None if None in vals else max(vals) / f, note)
        elif e.kind == "power":
            es = []
            for d in (0, 1):
                m, b = info["what_e"][("power", d)][e.ref["table"]]
                es.append(-vdd * (en[m] - en[b]) / f)
            out[e.key] = (es, "D=Q=0, D=Q=1")
        elif e.kind == "cap":
            nm = info["what_e"][("cap", e.ref["pin"])]
            cr, cf = abs(en[nm["rise"]]) / vdd, abs(en[nm["fall"]]) / vdd
            out[e.key] = ((cr + cf) / 2 / f, f"rise {cr * 1e15:.3f} fF, fall {cf * 1e15:.3f} fF")
        elif e.kind == "leakage":
            p = {w: -vdd * lk[n] / f for w, n in info["leak"].items()}
            if e.ref["what"] == "cell_leakage":
                out[e.key] = (sum(p.values()) / len(p), f"mean of {len(p)} states")
            else:
                out[e.key] = (p[e.ref["when"]], "")
    return out


def judge(entry, lib_val, meas):
    """(ok, text) for one entry: |lib - meas| within max(rel*|meas|, abs), power against its span."""
    rel, ab = entry.tol
    if meas is None:
        return False, "not measured"
    if entry.kind == "limit":
        if lib_val != lib_val:
            return False, "the Liberty's max_capacitance is not the load measured at (measure again)"
        if not entry.ref.get("bound"):
            lim = max(rel * abs(meas), ab)
            return meas <= lib_val + lim, f"one-sided (max_capacitance = largest load): limit +{lim:.4g}"
    if isinstance(meas, list):
        lo, hi = min(meas) * (1 - rel), max(meas) * (1 + rel)
        return lo <= lib_val <= hi, f"span {min(meas):.6g}..{max(meas):.6g} +-{rel:.0%}"
    lim = max(rel * abs(meas), ab)
    d = lib_val - meas
    pct = 100 * d / meas if meas else math.inf
    return abs(d) <= lim, f"delta {d:+.6g} ({pct:+.2f} %), limit {lim:.4g}"


def compare(lib, entries, measured):
    """Report lines and the number of failing entries."""
    lines, bad = [], 0
    for e in entries:
        m = measured.get(e.key)
        if m is None:
            lines.append(f"FAIL {e.key}: no measurement")
            bad += 1
            continue
        lv = planmod.lib_value(lib, e.ref, e.point)
        ab_lib = e.tol[1] / _si(lib, e.kind)
        ent = planmod.Entry(e.kind, e.key, e.ref, e.point, (e.tol[0], ab_lib))
        ok, text = judge(ent, lv, m[0])
        bad += not ok
        pt = ", ".join(f"{k}={v:g}" for k, v in e.point.items())
        mv = m[0] if isinstance(m[0], (list, type(None))) else f"{m[0]:.6g}"
        lines.append(f"{'PASS' if ok else 'FAIL'} {e.key} [{pt}] liberty {lv:.6g} measured {mv}: {text}"
                     + (f"; {m[1]}" if m[1] else ""))
    return lines, bad


def rc_netlist(cell):
    """The R+C extraction of a cell (the default netlist)."""
    return os.path.join(ROOT, "build", "cells", cell, "extract", f"{cell}_rc.spice")


def measured_cell(path):
    """The cell a measuring run (measured.json) measured, or None (an older file)."""
    if not os.path.isfile(path):
        raise ArdefError(f"measurement not found: {path}")
    return json.load(open(path)).get("cell")


def load_measured(path):
    """Entries and measurements stored by a measuring run (measured.json)."""
    if not os.path.isfile(path):
        raise ArdefError(f"measurement not found: {path}")
    data = json.load(open(path))
    entries = [planmod.Entry(d["kind"], d["key"], d["ref"], d["point"]) for d in data["entries"]]  # tolerance: plan.TOL
    return entries, {d["key"]: (d["measured"], d["note"]) for d in data["entries"]}


def load_lib(path, cell=None):
    """The Liberty's cell (the one given, else the file's only cell), or a named input error."""
    if not os.path.isfile(path):
        raise ArdefError(f"Liberty not found: {path}")
    try:
        return liberty.Library(path, liberty.cell_of(path, cell))
    except liberty.LibertyError as e:
        raise ArdefError(str(e))


def main():
    """Command line: measure and compare, or compare a stored measurement."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell", help="cell of the Liberty (default: measured.json's, else the only one)")
    ap.add_argument("--corner")
    ap.add_argument("--netlist", help="default: the cell's R+C extraction")
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "indep", "main"))
    ap.add_argument("--measured", help="compare only, against this measured.json")
    ap.add_argument("--report")
    ap.add_argument("--slew", type=float, default=0.1e-9, help="target transition (s) for the table point")
    ap.add_argument("--load", type=float, default=5e-15, help="target load (F) for the table point")
    ap.add_argument("--full", action="store_true", help="every recovery/removal arc, SET_B/RESET_B widths")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args()
    lib = load_lib(a.lib, a.cell or (measured_cell(a.measured) if a.measured else None))
    a.netlist = a.netlist or rc_netlist(lib.cell_name)
    try:
        if a.measured:
            entries, measured = load_measured(a.measured)
            report = a.report
        else:
            c = corners().get(corner_of(a.lib, a.corner))
            if c is None:
                raise ArdefError(f"unknown corner '{a.corner}'")
            spicerun.check_kit()
            netlist_pins(lib, a.netlist)
            entries = planmod.plan(lib, a.slew, a.load, a.full)
            folder = spicerun.run_folder(a.run)
            measured = measure(lib, entries, c, a.netlist, folder, a.load, a.jobs, a.slew)
            data = dict(generated_by="benches/indep/indep.py, do not edit", liberty=os.path.abspath(a.lib),
                        cell=lib.cell_name, corner=c["name"], netlist=os.path.abspath(a.netlist),
                        netlist_sha256=spicerun.sha256(a.netlist),
                        entries=[dict(e.as_dict(), measured=measured[e.key][0], note=measured[e.key][1])
                                 for e in entries])
            atomic_write(os.path.join(folder, "measured.json"), json.dumps(data, indent=1) + "\n")
            report = a.report or os.path.join(folder, "report.txt")
        lines, bad = compare(lib, entries, measured)
    except (liberty.LibertyError, ValueError) as e:
        raise ArdefError(str(e))
    verdict = f"{'FAIL' if bad else 'PASS'}: {bad} of {len(entries)} entries outside tolerance ({a.lib}, {lib.cell_name})"
    if report:
        atomic_write(report, "\n".join([f"# generated by benches/indep/indep.py, do not edit"] + lines + [verdict]) + "\n")
    print("\n".join(lines + [verdict]))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
