#!/usr/bin/env python3
"""Check a Liberty file with OpenSTA: read without warnings, the arcs of a dual-edge set/reset
flip-flop in report_lib_cell, and the cell counted as a register of both CLK edges.

usage: sta_check.py LIB [--cell ardef_sc__tgdetbb_1] [--run-dir DIR]
Exit 0: all present; 1: warnings or missing arcs (each named); 2: unreadable input.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import libparse as lp  # noqa: E402

# (from, to, role, transitions) that report_lib_cell must show for a dual-edge flop with set/reset
REQUIRED = [("CLK", "Q", "Reg Clk to Q", ("^ -> ^", "^ -> v", "v -> ^", "v -> v")),
            ("CLK", "D", "setup", ("^ -> ^", "^ -> v", "v -> ^", "v -> v")),
            ("CLK", "D", "hold", ("^ -> ^", "^ -> v", "v -> ^", "v -> v")),
            ("CLK", "RESET_B", "recovery", ("^ -> ^", "v -> ^")),
            ("CLK", "RESET_B", "removal", ("^ -> ^", "v -> ^")),
            ("CLK", "SET_B", "recovery", ("^ -> ^", "v -> ^")),
            ("CLK", "SET_B", "removal", ("^ -> ^", "v -> ^")),
            ("CLK", "CLK", "width", ("^ -> v", "v -> ^")),
            ("RESET_B", "RESET_B", "width", ("v -> ^",)),
            ("SET_B", "SET_B", "width", ("v -> ^",)),
            ("SET_B", "Q", "Reg Set/Clr", ("v -> ^",)),
            ("RESET_B", "Q", "Reg Set/Clr", ("v -> v",))]
NETLIST = """module top (clk, d, rb, sb, q);
  input clk, d, rb, sb; output q;
  {cell} u1 (.CLK(clk), .D(d), .RESET_B(rb), .SET_B(sb), .Q(q));
endmodule
"""
SCRIPT = """read_liberty {lib}
report_lib_cell {lib_name}/{cell}
read_verilog {netlist}
link_design top
create_clock -name clk -period 10 [get_ports clk]
puts "ARDEF-REG rise [llength [all_registers -edge_triggered -rise_clock clk]]"
puts "ARDEF-REG fall [llength [all_registers -edge_triggered -fall_clock clk]]"
"""


def run_sta(lib, cell, run_dir):
    """Run OpenSTA on the Liberty file; return its combined output."""
    lib_name = lp.read(lib).args[0]
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    netlist, script = os.path.join(run_dir, "top.v"), os.path.join(run_dir, "check.tcl")
    with open(netlist, "w") as f:
        f.write(NETLIST.format(cell=cell))
    with open(script, "w") as f:
        f.write(SCRIPT.format(lib=os.path.abspath(lib), lib_name=lib_name, cell=cell, netlist=netlist))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=run_dir,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return p.stdout + p.stderr


def run_sta_corners(libs, run_dir):
    """Read several Liberty files as OpenSTA corners in one session; return the output."""
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    names = [f"c{i}" for i in range(len(libs))]
    lines = [f"define_corners {' '.join(names)}"]
    lines += [f"read_liberty -corner {n} {os.path.abspath(lib)}" for n, lib in zip(names, libs)]
    script = os.path.join(run_dir, "corners.tcl")
    with open(script, "w") as f:
        f.write("\n".join(lines) + "\nputs ARDEF-READ-DONE\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=run_dir,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return p.stdout + p.stderr


def arcs(report):
    """{(from, to, role): set of transitions} from report_lib_cell's 'Timing arcs' section."""
    out, key = {}, None
    body = report.split("Timing arcs", 1)[1] if "Timing arcs" in report else ""
    lines = body.splitlines()
    for i, ln in enumerate(lines):
        m = re.match(r"^ (\S+) -> (\S+)\s*$", ln)
        if m and i + 1 < len(lines):
            key = (m.group(1), m.group(2), lines[i + 1].strip())
            out.setdefault(key, set())
        elif key and re.match(r"^  [\^v] -> [\^v]\s*$", ln):
            out[key].add(ln.strip())
    return out


def problems(report):
    """Warnings, errors and missing arcs or register edges named in OpenSTA's output."""
    bad = [f"OpenSTA: {ln.strip()}" for ln in report.splitlines() if re.match(r"^\s*(Warning|Error)", ln)]
    have = arcs(report)
    for frm, to, role, trans in REQUIRED:
        got = set().union(*[v for (f, t, r), v in have.items() if (f, t, r) == (frm, to, role)] or [set()])
        for tr in trans:
            if tr not in got:
                bad.append(f"missing arc {frm} -> {to} {role} {tr}")
    for edge in ("rise", "fall"):
        m = re.search(rf"ARDEF-REG {edge} (\d+)", report)
        if not m or m.group(1) != "1":
            bad.append(f"not a register of the {edge} edge of CLK (all_registers -{edge}_clock)")
    return bad


def main():
    """Command line: exit 0 (clean), 1 (problems listed), 2 (unreadable Liberty)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--cell", default="ardef_sc__tgdetbb_1")
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args()
    try:
        run_dir = a.run_dir or tempfile.mkdtemp(prefix="sta_check_")
        bad = problems(run_sta(a.lib, a.cell, run_dir))
    except lp.LibertyError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for b in bad:
        print(f"sta_check: {a.lib}: {b}")
    if not bad:
        print(f"sta_check: {a.lib}: read without warnings; all {len(REQUIRED)} arc groups; register of both edges")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
