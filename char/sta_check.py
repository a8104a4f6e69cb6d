#!/usr/bin/env python3
"""Check a Liberty file with OpenSTA: read without warnings; for every cell, the arcs of a set/reset
flip-flop in report_lib_cell and the cell counted as a register of the CLK edges its row of the
cell list (cells/cells.tsv) names: both edges for edges=both, the rising edge only for edges=rise.

usage: sta_check.py LIB [--cell CELL ...] [--run-dir DIR]
       sta_check.py --corners LIB LIB ... [--run-dir DIR]   the files read as corners of one session
Without --cell every cell of the file is checked (each must be in the cell list).
Exit 0: all present; 1: warnings or missing arcs (each named with its cell); 2: unreadable input.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ardef_common as ac  # noqa: E402
import libparse as lp  # noqa: E402

# (from, to, role, transitions) that report_lib_cell must show for a dual-edge flop with set/reset;
# a rising-edge-only cell (edges=rise) needs those of the arcs related to CLK from a rising CLK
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
INSTANCE = "  {cell} u{n} (.CLK(clk), .D(d), .RESET_B(rb), .SET_B(sb), .Q(q{n}));"
SCRIPT = """read_liberty {lib}
{reports}
read_verilog {netlist}
link_design top
create_clock -name clk -period 10 [get_ports clk]
foreach edge {{rise fall}} {{
  foreach r [all_registers -edge_triggered -${{edge}}_clock clk] {{ puts "ARDEF-REG $edge [get_full_name $r]" }}
}}
puts ARDEF-DONE
"""


def required(edges):
    """The arcs report_lib_cell must show for a cell clocked at these edges ('rise', 'fall')."""
    if "fall" in edges:
        return REQUIRED
    out = []
    for frm, to, role, trans in REQUIRED:
        if frm == "CLK" and role != "width":
            trans = tuple(t for t in trans if t.startswith("^"))
        out.append((frm, to, role, trans))
    return out


def cells_of(lib, cells=None):
    """Cells to check: those named (each must be in the file), else every cell of the file."""
    names = [g.args[0] for g in lp.read(lib).find("cell")]
    for c in cells or []:
        if c not in names:
            raise lp.LibertyError(f"{lib}: no cell '{c}' (cells: {', '.join(names)})")
    return list(cells) if cells else names


def run_sta(lib, cells, run_dir):
    """Run OpenSTA on the Liberty file: report_lib_cell of each cell (after an ARDEF-CELL line), a
    netlist with one instance each (u<k>, in the order given) and its registers; the output."""
    lib_name = lp.read(lib).args[0]
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    netlist, script = os.path.join(run_dir, "top.v"), os.path.join(run_dir, "check.tcl")
    qs = ", ".join(f"q{n}" for n in range(len(cells)))
    with open(netlist, "w") as f:
        f.write("\n".join([f"module top (clk, d, rb, sb, {qs});", f"  input clk, d, rb, sb; output {qs};"]
                          + [INSTANCE.format(cell=c, n=n) for n, c in enumerate(cells)] + ["endmodule", ""]))
    reports = "\n".join(f'puts "ARDEF-CELL {c}"\nreport_lib_cell {lib_name}/{c}' for c in cells)
    with open(script, "w") as f:
        f.write(SCRIPT.format(lib=os.path.abspath(lib), reports=reports, netlist=netlist))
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


def cell_report(report, cell):
    """The part of the output that report_lib_cell printed for one cell."""
    parts = re.split(r"(?m)^ARDEF-CELL (\S+)\s*$", report)
    for name, text in zip(parts[1::2], parts[2::2]):
        if name == cell:
            return text.split("ARDEF-CELL", 1)[0]
    return ""


def arcs(report, cell):
    """{(from, to, role): set of transitions} from a cell's report_lib_cell 'Timing arcs' section."""
    out, key = {}, None
    text = cell_report(report, cell)
    body = text.split("Timing arcs", 1)[1] if "Timing arcs" in text else ""
    lines = body.splitlines()
    for i, ln in enumerate(lines):
        m = re.match(r"^ (\S+) -> (\S+)\s*$", ln)
        if m and i + 1 < len(lines):
            key = (m.group(1), m.group(2), lines[i + 1].strip())
            out.setdefault(key, set())
        elif key and re.match(r"^  [\^v] -> [\^v]\s*$", ln):
            out[key].add(ln.strip())
    return out


def problems(report, cells):
    """Warnings, errors, and per cell (in the order run_sta was given them) missing arcs and
    register edges other than its list row's, named in OpenSTA's output."""
    bad = [f"OpenSTA: {ln.strip()}" for ln in report.splitlines() if re.match(r"^\s*(Warning|Error)", ln)]
    if "ARDEF-DONE" not in report:
        bad.append("OpenSTA stopped before the end of the check script")
    regs = set(re.findall(r"(?m)^ARDEF-REG (rise|fall) (\S+)\s*$", report))
    for n, cell in enumerate(cells):
        edges = ac.cell_info(cell)["edges"]
        edges = ("rise", "fall") if edges == "both" else ("rise",)
        have = arcs(report, cell)
        for frm, to, role, trans in required(edges):
            got = set().union(*[v for (f, t, r), v in have.items() if (f, t, r) == (frm, to, role)] or [set()])
            for tr in trans:
                if tr not in got:
                    bad.append(f"{cell}: missing arc {frm} -> {to} {role} {tr}")
        for edge in ("rise", "fall"):
            if edge in edges and (edge, f"u{n}") not in regs:
                bad.append(f"{cell}: not a register of the {edge} edge of CLK (all_registers -{edge}_clock)")
            elif edge not in edges and (edge, f"u{n}") in regs:
                bad.append(f"{cell}: a register of the {edge} edge of CLK, but its list row says edges=rise")
    return bad


def corners_main(libs, run_dir):
    """--corners: OpenSTA reads the files as corners of one session without a warning; exit 0/1/2."""
    for lib in libs:
        if not os.path.isfile(lib):
            print(f"error: Liberty not found: {lib}", file=sys.stderr)
            return 2
    out = run_sta_corners(libs, run_dir or tempfile.mkdtemp(prefix="sta_corners_"))
    bad = [ln.strip() for ln in out.splitlines() if re.match(r"^\s*(Warning|Error)", ln)]
    bad += [] if "ARDEF-READ-DONE" in out else ["OpenSTA stopped before reading every file"]
    for b in bad:
        print(f"sta_check: corners: {b}")
    print(f"sta_check: {len(libs)} files read as corners of one session: {'FAIL' if bad else 'no warning'}")
    return 1 if bad else 0


def main():
    """Command line: exit 0 (clean), 1 (problems listed), 2 (unreadable Liberty)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib", nargs="+")
    ap.add_argument("--cell", action="append", default=None, help="check this cell only (repeatable)")
    ap.add_argument("--corners", action="store_true", help="read the files as corners of one session")
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args()
    if a.corners:
        return corners_main(a.lib, a.run_dir)
    if len(a.lib) != 1:
        ap.error("one Liberty file (or --corners with several)")
    a.lib = a.lib[0]
    try:
        cells = cells_of(a.lib, a.cell)
        run_dir = a.run_dir or tempfile.mkdtemp(prefix="sta_check_")
        bad = problems(run_sta(a.lib, cells, run_dir), cells)
    except (lp.LibertyError, ac.ArdefError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for b in bad:
        print(f"sta_check: {a.lib}: {b}")
    if not bad:
        for c in cells:
            e = ac.cell_info(c)["edges"]
            print(f"sta_check: {a.lib}: {c}: read without warnings; all {len(REQUIRED)} arc groups; register of "
                  + ("both edges" if e == "both" else "the rising edge only"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
