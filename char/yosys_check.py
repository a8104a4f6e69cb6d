#!/usr/bin/env python3
"""Check that yosys never maps ordinary flip-flops onto a cell of a Liberty file.

usage: yosys_check.py LIB [--cell CELL ...] [--run-dir DIR]
A design of ordinary single-edge flip-flops (rising and falling clock, each without and with an
active-low reset, set, or both) is synthesized by yosys (`synth`) and mapped with
`dfflibmap -liberty LIB`, as a flow maps flops. A dual-edge cell of ours must never be chosen:
its Liberty model (two ff groups a bit, Q a function of both) is not one that dfflibmap maps onto,
while a cell with one ff group and Q = its state is (measured: yosys maps $_DFFSR_PNN_ onto such a
cell). The block lists every cell of ours in DONT_USE_CELLS as well; this check holds without it.
Every cell of the file is checked, or the cells named.
Exit 0: no mapping onto a checked cell; 1: a mapping (cell and flop type named); 2: yosys did not
report its mappings, or the Liberty is unreadable.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "tools")]
import libparse as lp  # noqa: E402
from ardef_common import main_guard  # noqa: E402

EDGES = ("posedge", "negedge")
ASYNC = ("none", "reset", "set", "both")
MAPPED = re.compile(r"^\s*\\(\S+)\s+(_\S+_)\s*\(", re.M)


def design():
    """Verilog of one flip-flop for every clock edge and asynchronous set/reset combination."""
    body, n = [], 0
    for edge in EDGES:
        for kind in ASYNC:
            sens = [f"{edge} clk"] + (["negedge rst_n"] if kind in ("reset", "both") else []) \
                + (["negedge set_n"] if kind in ("set", "both") else [])
            stmt = f"q[{n}] <= d[{n}];"
            if kind in ("reset", "both"):
                stmt = f"if (!rst_n) q[{n}] <= 1'b0; else " + stmt
            if kind in ("set", "both"):
                stmt = f"if (!set_n) q[{n}] <= 1'b1; else " + stmt
            body.append(f"  always @({' or '.join(sens)}) {stmt}")
            n += 1
    head = [f"module ffs (input clk, input rst_n, input set_n, input [{n - 1}:0] d, output reg [{n - 1}:0] q);"]
    return "\n".join(head + body + ["endmodule", ""])


def run_yosys(lib, run_dir):
    """yosys synth + dfflibmap on the design; its log."""
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    src = os.path.join(run_dir, "ffs.v")
    with open(src, "w") as f:
        f.write(design())
    cmd = f"read_verilog {src}; synth -top ffs; dfflibmap -liberty {os.path.abspath(lib)}"
    env = dict(os.environ, TMPDIR=run_dir)
    p = subprocess.run(["yosys", "-p", cmd], cwd=run_dir, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=env)
    return p.stdout + p.stderr


def mappings(log):
    """[(cell, flop type)] of dfflibmap's final mappings in a yosys log; None if it printed none."""
    m = re.search(r"final dff/dlatch cell mappings:\n(.*?)(?:\n\S|\n\s*\n|\Z)", log, re.S)
    if not m:
        return None
    return MAPPED.findall(m.group(1))


def problems(lib, cells, run_dir):
    """Mappings onto the cells (named in the messages); ValueError if yosys reported no mappings."""
    got = mappings(run_yosys(lib, run_dir))
    if got is None:
        raise ValueError(f"yosys printed no dfflibmap mappings for {lib} (see {run_dir})")
    return [f"{lib}: yosys dfflibmap maps ordinary flops {ty} onto {cell}" for cell, ty in got if cell in cells]


def main():
    """Command line: exit 0 (no mapping onto our cells), 1 (a mapping), 2 (bad input)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--cell", action="append", default=None)
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args()
    try:
        have = [g.args[0] for g in lp.read(a.lib).find("cell")]
        missing = [c for c in a.cell or [] if c not in have]
        if missing:
            raise lp.LibertyError(f"{a.lib}: no cell {', '.join(missing)} (cells: {', '.join(have)})")
        cells = a.cell or have
        bad = problems(a.lib, cells, a.run_dir or tempfile.mkdtemp(prefix="yosys_check_"))
    except (lp.LibertyError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for b in bad:
        print(f"yosys_check: {b}")
    print(f"yosys_check: {a.lib} ({', '.join(cells)}): "
          + ("FAIL" if bad else f"no ordinary flop ({len(EDGES) * len(ASYNC)} kinds) mapped onto it"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
