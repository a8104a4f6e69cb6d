#!/usr/bin/env python3
"""Check a Liberty file with OpenSTA: read without warnings; for every cell, the arcs of a set/reset
flip-flop of every bit (D/Q pairs of its schematic, tools/ardef_common.cell_pins) in report_lib_cell,
and the cell counted as a register of the CLK edges its row of the cell list (cells/cells.tsv) names
(both edges for edges=both, the rising edge only for edges=rise), at each of them with every D (and
SET_B, RESET_B) as data pins and every Q as output pins (all_registers -data_pins / -output_pins);
and in the Liberty itself each bit's own ff groups (one a CLK edge, next_state its D) and its Q's
function over them (model_problems: OpenSTA's register view is per instance, not per bit).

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

ALL4 = ("^ -> ^", "^ -> v", "v -> ^", "v -> v")
# (from, to, role, transitions) that report_lib_cell must show for a dual-edge flop with set/reset,
# per bit (D, Q) and for the shared pins; a rising-edge-only cell (edges=rise) needs those of the arcs
# related to CLK from a rising CLK
BIT_ARCS = [("CLK", "Q", "Reg Clk to Q", ALL4), ("CLK", "D", "setup", ALL4), ("CLK", "D", "hold", ALL4),
            ("SET_B", "Q", "Reg Set/Clr", ("v -> ^",)), ("RESET_B", "Q", "Reg Set/Clr", ("v -> v",))]
SHARED_ARCS = [("CLK", "RESET_B", "recovery", ("^ -> ^", "v -> ^")),
               ("CLK", "RESET_B", "removal", ("^ -> ^", "v -> ^")),
               ("CLK", "SET_B", "recovery", ("^ -> ^", "v -> ^")),
               ("CLK", "SET_B", "removal", ("^ -> ^", "v -> ^")),
               ("CLK", "CLK", "width", ("^ -> v", "v -> ^")),
               ("RESET_B", "RESET_B", "width", ("v -> ^",)),
               ("SET_B", "SET_B", "width", ("v -> ^",))]
SCRIPT = """read_liberty {lib}
{reports}
read_verilog {netlist}
link_design top
create_clock -name clk -period 10 [get_ports clk]
foreach edge {{rise fall}} {{
  set regs [all_registers -edge_triggered -${{edge}}_clock clk]
  foreach r $regs {{ puts "ARDEF-REG $edge [get_full_name $r]" }}
  foreach p [all_registers -edge_triggered -${{edge}}_clock clk -data_pins] {{ puts "ARDEF-DATA $edge [get_full_name $p]" }}
  foreach p [all_registers -edge_triggered -${{edge}}_clock clk -output_pins] {{ puts "ARDEF-OUT $edge [get_full_name $p]" }}
}}
puts ARDEF-DONE
"""


def required(edges, bits=(("D", "Q"),)):
    """The arcs report_lib_cell must show for a cell of these bits [(D, Q), ...] clocked at these edges
    ('rise', 'fall')."""
    out = [(f, dict(D=d, Q=q)[t], r, tr) for d, q in bits for f, t, r, tr in BIT_ARCS] + SHARED_ARCS
    if "fall" in edges:
        return out
    return [(frm, to, role, tuple(t for t in trans if t.startswith("^")) if frm == "CLK" and role != "width"
             else trans) for frm, to, role, trans in out]


def roles(cell):
    """(edges, bits) of a cell of the list: its row's clock edges and its schematic's bits."""
    e = ac.cell_info(cell)["edges"]
    return (("rise", "fall") if e == "both" else ("rise",)), ac.cell_pins(cell)["bits"]


def instance(cell, n, bits):
    """The Verilog instance u<n> of a cell: shared clk/rb/sb, its own data and output nets."""
    conn = [".CLK(clk)", ".RESET_B(rb)", ".SET_B(sb)"] + [f".{p}({p.lower()}_{n})" for b in bits for p in b]
    return f"  {cell} u{n} ({', '.join(conn)});"


def model_problems(cell, edges, bits):
    """Problems of a Liberty cell group's state model: per bit (D, Q) one ff group per CLK edge it uses
    (clocked_on "CLK" and "!CLK"), next_state D, clear !RESET_B, preset !SET_B, SET_B winning
    (clear_preset_var1/2 H/L), and Q's function (CLK&<CLK state>)|(!CLK&<!CLK state>) (or the CLK state
    of a rising-edge-only cell). OpenSTA counts a cell as a register of an edge if any ff group has it
    and takes every D with setup/hold arcs as data pins: a bit without its own ff group passes there."""
    name, bad = cell.args[0], []
    ffs = cell.find("ff")
    want = {"rise": "CLK", "fall": "!CLK"}
    for d, q in bits:
        mine = [g for g in ffs if g.attrs.get("next_state") == d]
        clocks = sorted(g.attrs.get("clocked_on", "") for g in mine)
        if clocks != sorted(want[e] for e in edges):
            bad.append(f"{name}: bit {d}/{q}: ff groups with next_state {d} clocked on {clocks or 'none'}, "
                       f"want one on each of {sorted(want[e] for e in edges)}")
            continue
        for g in mine:
            got = tuple(g.attrs.get(k) for k in ("clear", "preset", "clear_preset_var1", "clear_preset_var2"))
            if got != ("!RESET_B", "!SET_B", "H", "L"):
                bad.append(f"{name}: ff {g.args[0]} (next_state {d}): clear/preset/var1/var2 {got}, want "
                           "!RESET_B !SET_B H L (SET_B wins)")
        state = {g.attrs["clocked_on"]: g.args[0] for g in mine}
        funcs = ({f"(CLK&{state['CLK']})|(!CLK&{state['!CLK']})", f"(!CLK&{state['!CLK']})|(CLK&{state['CLK']})"}
                 if "fall" in edges else {state["CLK"]})
        pins = [p for p in cell.find("pin") if p.args == [q]]
        got = pins[0].attrs.get("function", "").replace(" ", "") if pins else None
        if got not in funcs:
            bad.append(f"{name}: pin {q}: function {got!r}, want {sorted(funcs)[0]!r} (the states of bit {d}/{q})")
    return bad


def cells_of(lib, cells=None):
    """Cells to check: those named (each must be in the file), else every cell of the file."""
    names = [g.args[0] for g in lp.read(lib).find("cell")]
    for c in cells or []:
        if c not in names:
            raise lp.LibertyError(f"{lib}: no cell '{c}' (cells: {', '.join(names)})")
    return list(cells) if cells else names


def run_sta(lib, cells, run_dir, role_of=None):
    """Run OpenSTA on the Liberty file: report_lib_cell of each cell (after an ARDEF-CELL line), a
    netlist with one instance each (u<k>, in the order given; pins from role_of(cell) -> (edges, bits),
    default the list and the schematics) and its registers, their data and output pins; the output."""
    role_of = role_of or roles
    lib_name = lp.read(lib).args[0]
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    netlist, script = os.path.join(run_dir, "top.v"), os.path.join(run_dir, "check.tcl")
    bits = [role_of(c)[1] for c in cells]
    ins = [p.lower() + f"_{n}" for n, b in enumerate(bits) for d, _ in b for p in [d]]
    outs = [p.lower() + f"_{n}" for n, b in enumerate(bits) for _, q in b for p in [q]]
    with open(netlist, "w") as f:
        f.write("\n".join([f"module top (clk, rb, sb, {', '.join(ins + outs)});",
                           f"  input clk, rb, sb, {', '.join(ins)}; output {', '.join(outs)};"]
                          + [instance(c, n, b) for n, (c, b) in enumerate(zip(cells, bits))] + ["endmodule", ""]))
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


def register_pins(report, kind, edge, n):
    """Pin names of instance u<n> that all_registers -<edge>_clock lists as data (kind DATA) or output
    (OUT) pins."""
    return sorted(p for e, p in re.findall(rf"(?m)^ARDEF-{kind} (rise|fall) u{n}/(\S+)\s*$", report) if e == edge)


def register_problems(report, cell, n, edges, bits):
    """The register edges of instance u<n> other than `edges`; at each of its edges, data pins other
    than every D and SET_B/RESET_B, output pins other than every Q."""
    bad = []
    regs = set(re.findall(r"(?m)^ARDEF-REG (rise|fall) (\S+)\s*$", report))
    want_d = sorted([d for d, _ in bits] + ["RESET_B", "SET_B"])
    want_q = sorted(q for _, q in bits)
    for edge in ("rise", "fall"):
        if edge in edges and (edge, f"u{n}") not in regs:
            bad.append(f"{cell}: not a register of the {edge} edge of CLK (all_registers -{edge}_clock)")
        elif edge not in edges and (edge, f"u{n}") in regs:
            bad.append(f"{cell}: a register of the {edge} edge of CLK, but its list row says edges=rise")
        if edge not in edges or (edge, f"u{n}") not in regs:
            continue
        for kind, want in (("DATA", want_d), ("OUT", want_q)):
            got = register_pins(report, kind, edge, n)
            if got != want:
                bad.append(f"{cell}: {'data' if kind == 'DATA' else 'output'} pins of the {edge} edge's registers "
                           f"{' '.join(got) or 'none'}, not {' '.join(want)} (all_registers -{edge}_clock "
                           f"-{'data' if kind == 'DATA' else 'output'}_pins)")
    return bad


def problems(report, cells, role_of=None):
    """Warnings, errors, and per cell (in the order run_sta was given them) missing arcs of each bit
    and of the shared pins, and register edges (with their data and output pins) other than its
    role's (role_of(cell) -> (edges, bits); default: its list row and its schematic), named in
    OpenSTA's output."""
    role_of = role_of or roles
    bad = [f"OpenSTA: {ln.strip()}" for ln in report.splitlines() if re.match(r"^\s*(Warning|Error)", ln)]
    if "ARDEF-DONE" not in report:
        bad.append("OpenSTA stopped before the end of the check script")
    for n, cell in enumerate(cells):
        edges, bits = role_of(cell)
        have = arcs(report, cell)
        for frm, to, role, trans in required(edges, bits):
            got = set().union(*[v for (f, t, r), v in have.items() if (f, t, r) == (frm, to, role)] or [set()])
            for tr in trans:
                if tr not in got:
                    bad.append(f"{cell}: missing arc {frm} -> {to} {role} {tr}")
        bad += register_problems(report, cell, n, edges, bits)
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
        lib = lp.read(a.lib)
        for c in cells:
            bad += model_problems(lp.cell(lib, c), *roles(c))
    except (lp.LibertyError, ac.ArdefError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for b in bad:
        print(f"sta_check: {a.lib}: {b}")
    if not bad:
        for c in cells:
            edges, bits = roles(c)
            print(f"sta_check: {a.lib}: {c}: read without warnings; all {len(required(edges, bits))} arc groups "
                  f"and the ff groups of its {len(bits)} bit(s); register of " + ("both edges" if len(edges) == 2 else "the rising edge only")
                  + f" with data pins {' '.join(d for d, _ in bits)} and outputs {' '.join(q for _, q in bits)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
