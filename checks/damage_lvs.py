"""Damaged copies of a built cell for the LVS gate: each copy must FAIL netgen LVS.

Kinds (one row each in cells/<cell>/<cell>.damage.tsv):
  contact  erase the only contact of a node (Magic erase of one contact layer in a box)
  cut      cut an inner node (erase a wire layer in a box)
  swap     swap the labels of two inputs of the asymmetric cell
Usage: damage_lvs.py CELL BUILT_MAG_DIR RUNDIR [KIND ...]; exit 0 only if every copy fails LVS.
"""
import os
import re
import shlex
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ardef_common as ac  # noqa: E402


def read_cases(cell):
    """Rows of cells/<cell>/<cell>.damage.tsv as dicts."""
    path = os.path.join(ac.ROOT, "cells", cell, f"{cell}.damage.tsv")
    if not os.path.exists(path):
        raise ac.ArdefError(f"no damage cases for cell '{cell}' ({path})")
    rows = []
    for line in open(path):
        if not line.strip() or line.startswith("#"):
            continue
        f = shlex.split(line)
        rows.append(dict(kind=f[0], what=f[1], layer=f[2], box=f[3:7]))
    return rows


def erase_copy(mag_dir, cell, run, layer, box):
    """Copy the .mag into run and erase one layer inside box (um) with Magic."""
    shutil.copy(os.path.join(mag_dir, f"{cell}.mag"), run)
    u = [str(round(float(v) / 0.005)) for v in box]
    tcl = os.path.join(run, "damage.tcl")
    with open(tcl, "w") as f:
        f.write(f"load {cell}\nunits internal\nbox values {' '.join(u)}\nerase {layer}\n"
                f"select top cell\nsave {cell}\nputs ARDEF-DAMAGE-OK\nquit -noprompt\n")
    env = dict(os.environ, ARDEF_CELL=cell)
    subprocess.run([os.path.join(ac.ROOT, "layout", "run_magic.sh"), "damage.tcl",
                    os.path.join(run, "damage.log"), "ARDEF-DAMAGE-OK"],
                   cwd=run, env=env, check=True)


def swap_copy(mag_dir, cell, run, names):
    """Copy the .mag into run with the labels of two pins swapped."""
    a, b = names.split(",")
    text = open(os.path.join(mag_dir, f"{cell}.mag")).read()
    pat = re.compile(rf"^(rlabel \S+ .* )({re.escape(a)}|{re.escape(b)})$", re.M)
    if len(pat.findall(text)) != 2:
        raise ac.ArdefError(f"labels {a} and {b} not found once each in {cell}.mag")
    text = pat.sub(lambda m: m.group(1) + (b if m.group(2) == a else a), text)
    with open(os.path.join(run, f"{cell}.mag"), "w") as f:
        f.write(text)


def lvs_fails(cell, run):
    """Extract the damaged copy and run LVS; True if LVS fails."""
    env = dict(os.environ, ARDEF_CELL=cell, ARDEF_IN=run, ARDEF_OUT=os.path.join(run, "extract"))
    subprocess.run([os.path.join(ac.ROOT, "layout", "run_magic.sh"),
                    os.path.join(ac.ROOT, "layout", "extract.tcl"),
                    os.path.join(run, "extract.log"), "ARDEF-EXTRACT-OK"], env=env, check=True)
    r = subprocess.run([os.path.join(ac.ROOT, "checks", "lvs.sh"),
                        os.path.join(run, "extract", f"{cell}_lvs.spice"),
                        os.path.join(ac.ROOT, "cells", cell, f"{cell}.spice"), cell,
                        os.path.join(run, "lvs")], capture_output=True, text=True)
    return r.returncode == 1


def main():
    ac.check_kit()
    cell, mag_dir, run = ac.cell(sys.argv[1]), os.path.abspath(sys.argv[2]), os.path.abspath(sys.argv[3])
    kinds = sys.argv[4:]
    bad = 0
    for row in read_cases(cell):
        if kinds and row["kind"] not in kinds:
            continue
        d = os.path.join(run, row["kind"])
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        if row["kind"] == "swap":
            swap_copy(mag_dir, cell, d, row["layer"])
        else:
            erase_copy(mag_dir, cell, d, row["layer"], row["box"])
        caught = lvs_fails(cell, d)
        print(f"damage {cell} {row['kind']} ({row['what']}): LVS {'FAILS - caught' if caught else 'PASSES - NOT caught'}")
        bad += not caught
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    ac.main_guard(main)
