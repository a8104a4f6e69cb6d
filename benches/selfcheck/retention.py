"""Retention bench for the self-checking counter's slow steps: how long each latch of the cell
keeps its value with CLK held (high: latch L holds; low: latch H holds) while D has flipped.
Four instances in one ngspice deck (one thread): CLK high or low x stored Q = 1 or 0; every bit
of a multi-bit cell (its D/Q pins, tools/ardef_common.cell_pins) stores the same value and each
Q is measured. When the cell's schematic names its 'Planted-fault node:' and the netlist has a
net of that name, the node's own loss time is measured too (a crossing of VDD/2 later than
1 ns after the D flip: a transparent latch's node follows D at the flip itself).

--expect good: every instance must hold for the whole window (else exit 1).
--expect fault: at least one must lose its value, and --hold must be >= --margin x the
slowest measured loss (else exit 1): the counter's retention step then exposes the cut node."""
import argparse
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
sys.path.insert(0, HERE)
from ardef_common import ArdefError, atomic_write, check_kit, corner as get_corner, main_guard  # noqa: E402,E501
from ardef_common import ROOT  # noqa: E402
from deck import cell_layout, dual_edge_cell, ns, instance_line, layout_pins, subckt_ports  # noqa: E402
from selfcheck import SPICEINIT  # noqa: E402

CASES = (("H1", 1, 1), ("H0", 1, 0), ("L1", 0, 1), ("L0", 0, 0))  # name, CLK held, stored Q
T_CAPTURE, T_FLIP = 2e-9, 4e-9      # CLK edge, then D flips against the stored value
WINDOW_STEPS = 2000  # largest time step over the window = window / this: the loss time is read to
                     # about 5 us of a 10 ms window (window / 200 gave 50 us steps: 39.2 us for two
                     # different cells' losses alike)
T_FINE = 10e-12      # largest time step from the CLK edge to 1 ns after the D flip: the window's own
                     # largest step (then window / 200) let ngspice step 0.3 ns over a pulsed cell's
                     # internal pulse at ss_n40C_1v60, so that its capture came 2 ns late


def qkey(name, qpin):
    """Key of one case and Q pin in the results: the case alone for a single-bit cell's Q."""
    return name if qpin == "Q" else f"{name} {qpin}"


def qnode(name, qpin):
    """Net of one case's Q pin in the deck (q<case>, q<case>_<pin> for a multi-bit cell)."""
    return f"q{name}" if qpin == "Q" else f"q{name}_{qpin.lower()}"


def case_lines(name, clk_held, q, vdd, ports, netlist, cell, layout):
    """Sources and instance of one case: reset, edge to clk_held capturing q on every bit, D flips at T_FLIP."""
    c0 = (1 - clk_held) * vdd
    d0, d1 = q * vdd, (1 - q) * vdd
    data = {p: (f"d{name}" if p == dp else qnode(name, p)) for dp, qp in layout.bits for p in (dp, qp)}
    inst = instance_line(name, ports, netlist, cell, data, layout_pins(layout))
    return [f"VC{name} clk{name} 0 PWL(0 {c0:g} {ns(T_CAPTURE)} {c0:g} {ns(T_CAPTURE + 0.1e-9)} {clk_held * vdd:g})",
            f"VD{name} d{name} 0 PWL(0 {d0:g} {ns(T_FLIP)} {d0:g} {ns(T_FLIP + 0.1e-9)} {d1:g})",
            f"VR{name} rb{name} 0 PWL(0 0 1n 0 1.1n {vdd:g})",
            f"VS{name} sb{name} 0 {vdd:g}",
            inst.replace(" clk ", f" clk{name} ", 1)] + [
            f"CQ{name}{'' if qp == 'Q' else '_' + qp.lower()} {qnode(name, qp)} 0 2f" for _, qp in layout.bits]


def fault_node(cell, netlist, schematic=None):
    """(named, node, why): the 'Planted-fault node:' named in the cell's schematic (None: none named),
    that node if the netlist's .subckt has a net of that name (else None), and a note saying which."""
    path = schematic or os.path.join(ROOT, "cells", cell, cell + ".spice")
    m = re.search(r"^\*\s*Planted-fault node:\s*([A-Za-z_][\w]*)", open(path).read(), re.M)
    if not m:
        return None, None, "the schematic names no planted-fault node"
    node = m.group(1)
    text = re.sub(r"\n\+", " ", open(netlist).read())
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body or not re.search(rf"(?<![\w#.:/]){re.escape(node)}(?![\w#.:/])", body.group(1), re.I):
        return node, None, f"planted-fault node {node} is not a net of the netlist: loss read at Q only"
    return node, node, f"planted-fault node {node}"


def fine_steps():
    """A source on a node of its own whose PWL corners (breakpoints) keep ngspice's time step at
    T_FINE around the capture and the D flip."""
    n = int(round((T_FLIP + 1e-9 - T_CAPTURE) / T_FINE))
    pts = " ".join(f"{ns(T_CAPTURE + k * T_FINE)} {k % 2}" for k in range(n + 1))
    return f"VSTEPS steps 0 PWL(0 0 {pts})\nRSTEPS steps 0 1meg"


def write_deck(path, netlist, cell, corner, window, layout, node=None):
    """The retention deck: four cases, a transient over window, one 'when' measure per case and Q pin
    (and per case on the planted-fault node, when given)."""
    pdk_root, pdk = check_kit()
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell)
    qs = [qp for _, qp in layout.bits]
    out = ["* generated by benches/selfcheck/retention.py, do not edit",
           f"* retention of {cell} ({netlist}), corner {corner['name']}",
           f".lib {os.path.join(pdk_root, pdk, 'libs.tech', 'combined', 'sky130.lib.spice')} {corner['section']}",
           f".include {os.path.abspath(netlist)}", f".temp {corner['temp']:g}", ".options klu",
           f"VPWR vpwr 0 {vdd:g}", "VGND vgnd 0 0"]
    for name, clk_held, q in CASES:
        out += case_lines(name, clk_held, q, vdd, ports, netlist, cell, layout)
    out.append(fine_steps())
    out += [".control", "set noaskquit",
            "save " + " ".join(f"v({qnode(n, qp)})" for n, _, _ in CASES for qp in qs)
            + "".join(f" v(x{n.lower()}.{node.lower()})" for n, _, _ in CASES if node),
            f"tran 10p {ns(window)} 0 {ns(window / WINDOW_STEPS)}"]
    for name, _, _ in CASES:
        for qp in qs:
            tag = qnode(name, qp)[1:]
            out.append(f"meas tran lose_{tag} when v({qnode(name, qp)})={vdd / 2:g} cross=1 td={ns(T_FLIP)}")
            out.append(f"meas tran qstart_{tag} find v({qnode(name, qp)}) at={ns(T_FLIP)}")
        if node:
            out.append(f"meas tran node_{name} when v(x{name.lower()}.{node.lower()})={vdd / 2:g} cross=1"
                       f" td={ns(T_FLIP + 1e-9)}")
    out += ["quit 0", ".endc", ".end"]
    atomic_write(path, "\n".join(out) + "\n")


def _meas(text, name):
    """Value of one measure in the log, None when absent or failed."""
    m = re.search(rf"^{name.lower()}\s*=\s*(\S+)", text, re.M | re.I)
    return float(m.group(1)) if m else None


def parse_log(text, qs=("Q",), prefix="lose"):
    """Loss time (s) per case and Q pin from the ngspice log; None where Q never crossed VDD/2.
    prefix 'node': the planted-fault node's loss per case."""
    if prefix == "node":
        return {name: _meas(text, f"node_{name}") for name, _, _ in CASES}
    return {qkey(name, qp): _meas(text, f"lose_{qnode(name, qp)[1:]}") for name, _, _ in CASES for qp in qs}


def qstart_ok(text, vdd, qs=("Q",)):
    """True when every case held its captured value at the D flip on every Q (the bench itself worked)."""
    for name, _, q in CASES:
        for qp in qs:
            v = _meas(text, f"qstart_{qnode(name, qp)[1:]}")
            if v is None or abs(v - q * vdd) > 0.1 * vdd:
                return False
    return True


def judge(loss, expect, hold, margin, window, node=None, node_loss=None):
    """(ok, message) for the measured losses (and the planted-fault node's, when measured) against
    what the run expects."""
    lost = {k: v for k, v in loss.items() if v is not None}
    desc = ", ".join(f"{k}: {'held' if v is None else f'lost after {v * 1e6:.1f} us'}"
                     for k, v in loss.items())
    nlost = {k: v for k, v in (node_loss or {}).items() if v is not None}
    ndesc = "" if node is None else (f"; node {node}: " + (", ".join(
        f"{k}: lost after {v * 1e6:.1f} us" for k, v in nlost.items()) or "held in every case"))
    if expect == "good":
        return (not lost and not nlost), f"good cell, window {window * 1e6:g} us: {desc}{ndesc}"
    if not lost:
        return False, f"fault netlist holds every value for {window * 1e6:g} us: {desc}{ndesc}"
    worst = max(lost.values())
    ok = hold >= margin * worst and (node is None or bool(nlost))
    return ok, (f"fault: {desc}{ndesc}; slowest loss {worst * 1e6:.1f} us, retention step {hold * 1e6:g} us"
                f" = {hold / worst:.1f}x (need >= {margin:g}x"
                + ("" if node is None else f" and a loss on node {node}") + ")")


def parse_args(argv):
    """Command line."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--cell", required=True, help="a cell of the list (cells/cells.tsv)")
    p.add_argument("--netlist", required=True)
    p.add_argument("--corner", default="tt_125C_1v80")
    p.add_argument("--run-dir", required=True)
    p.add_argument("--expect", choices=("good", "fault"), required=True)
    p.add_argument("--hold", type=float, default=1e-3, help="the counter's retention step (s)")
    p.add_argument("--margin", type=float, default=3.0)
    p.add_argument("--window", type=float, default=None, help="simulated time (s), default 10 x hold")
    return p.parse_args(argv)


def prepare(run_dir, netlist, cell, corner, window, layout, schematic=None):
    """Fresh run folder with .spiceinit and the deck; returns (named, node, why) of fault_node."""
    os.makedirs(run_dir, exist_ok=True)
    for f in ("retention.log", "retention.json"):
        if os.path.exists(os.path.join(run_dir, f)):
            os.remove(os.path.join(run_dir, f))
    atomic_write(os.path.join(run_dir, ".spiceinit"), SPICEINIT)
    subckt_ports(netlist, cell)
    fn = fault_node(cell, netlist, schematic)
    write_deck(os.path.join(run_dir, "retention.cir"), netlist, cell, corner, window, layout, fn[1])
    return fn


def run_ngspice(run_dir):
    """Run the deck in its folder (log retention.log); the exit code."""
    with open(os.path.join(run_dir, "retention.log"), "w") as f:
        return subprocess.call(["ngspice", "-b", "retention.cir"], cwd=run_dir, stdout=f,
                               stderr=subprocess.STDOUT)


def evaluate(run_dir, rc, run, fn):
    """(exit code, message) of a finished run; writes retention.json. run: dict(cell, corner (dict),
    netlist, layout, expect, hold, margin, window); fn: what prepare returned."""
    named, node, why = fn
    qs = [qp for _, qp in run["layout"].bits]
    log = os.path.join(run_dir, "retention.log")
    text = open(log).read()
    if rc != 0 or not qstart_ok(text, run["corner"]["vdd"], qs):
        return 3, f"bench did not run or did not capture (ngspice exit {rc}, see {log})"
    loss = parse_log(text, qs)
    node_loss = parse_log(text, prefix="node") if node else None
    ok, msg = judge(loss, run["expect"], run["hold"], run["margin"], run["window"], node, node_loss)
    msg += f"; {why}" if named and not node else ""
    res = dict(cell=run["cell"], corner=run["corner"]["name"], netlist=os.path.abspath(run["netlist"]),
               expect=run["expect"], window_s=run["window"], hold_s=run["hold"], margin=run["margin"],
               loss_s=loss, ok=ok, message=msg)
    if named:
        res.update(node=named, node_in_netlist=bool(node), node_note=why, node_loss_s=node_loss)
    atomic_write(os.path.join(run_dir, "retention.json"), json.dumps(res, indent=1) + "\n")
    return (0 if ok else 1), msg


def main(argv=None):
    """Write, run, parse, judge."""
    a = parse_args(argv)
    dual_edge_cell(a.cell)
    run = dict(cell=a.cell, corner=get_corner(a.corner), netlist=a.netlist, layout=cell_layout(a.cell),
               expect=a.expect, hold=a.hold, margin=a.margin, window=a.window or 10 * a.hold)
    fn = prepare(a.run_dir, a.netlist, a.cell, run["corner"], run["window"], run["layout"])
    code, msg = evaluate(a.run_dir, run_ngspice(a.run_dir), run, fn)
    if code == 3:
        print(f"retention {a.expect}: {msg}")
    else:
        print(f"retention {a.corner}: {'OK' if code == 0 else 'NOT OK'}: {msg}")
    return code


if __name__ == "__main__":
    sys.exit(main_guard(main))
