"""OpenROAD reads our LEF files without a word of complaint.

  lef_read.py [LEF ...] [--platform sky130hd]

OpenROAD (checks/lef_read.tcl) reads the platform's tech LEF (TECH_LEF of its config.mk), then each
given LEF in order; without arguments: tech/ardef_sc__sites.lef and the committed LEF of every cell of
the cell list (cells/cells.tsv).
Every message OpenROAD prints while reading one of our files (a WARNING or ERROR line, a failed
read, or no "LEF file: <file>" confirmation) fails that file. Lines are attributed by markers
printed before each read, so a message that does not name the file still counts.
Exit 0 when every file reads cleanly, 1 when one does not, 2 on bad input (missing file, platform).
"""
import argparse
import os
import subprocess

import signoff as so
from signoff import ArdefError


def our_lefs():
    """Our LEF files: the site LEF first (cell LEFs name its site), then the committed LEF of each listed cell."""
    return [os.path.join(so.ROOT, "tech", "ardef_sc__sites.lef")] + \
        [os.path.join(so.ROOT, "cells", c, f"{c}.lef") for c in so.cells()]


def openroad_read(lefs, platform=None):
    """OpenROAD's whole output (stdout and stderr) of reading the tech LEF and then `lefs`."""
    for p in lefs:
        if not os.path.isfile(p):
            raise ArdefError(f"missing LEF {p}")
        if any(c.isspace() for c in os.path.abspath(p)):
            raise ArdefError(f"LEF path with white space is not supported: {p}")
    env = dict(os.environ, ARDEF_TECH_LEF=so.platform_file("TECH_LEF", platform),
               ARDEF_LEFS=" ".join(os.path.abspath(p) for p in lefs))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(so.HERE, "lef_read.tcl")],
                       env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if "ARDEF-LEF-END" not in p.stdout:
        raise ArdefError(f"OpenROAD did not finish reading the LEF files (exit {p.returncode}): "
                         f"{p.stdout.strip().splitlines()[-1:]}")
    return p.stdout


def complaints(output, lefs):
    """{file: [lines]}: every WARNING/ERROR line printed while reading each file, or a missing confirmation."""
    out, cur, seen = {os.path.abspath(p): [] for p in lefs}, None, set()
    for line in output.splitlines():
        if line.startswith("ARDEF-LEF-BEGIN "):
            cur = line.split(" ", 1)[1]
        elif line.startswith("ARDEF-LEF-END"):
            cur = None
        elif cur is not None:
            if line.startswith("ARDEF-LEF-ERROR ") or "WARNING" in line.upper() or "ERROR" in line.upper():
                out[cur].append(line.strip())
            elif line.startswith("[INFO ODB-0227] LEF file: ") and line.split("LEF file: ", 1)[1].split(",")[0] == cur:
                seen.add(cur)
            elif "[INFO" not in line and line.strip() and out[cur]:
                out[cur][-1] += " " + line.strip()  # continuation of a multi-line message
    for path in out:
        if path not in seen and not out[path]:
            out[path].append("OpenROAD never confirmed reading it (no 'LEF file:' line)")
    return {p: msgs for p, msgs in out.items() if msgs}


def shown(path):
    """A path as printed: relative to the repository when inside it."""
    a = os.path.abspath(path)
    return os.path.relpath(a, so.ROOT) if a.startswith(so.ROOT + os.sep) else a


def main():
    """Command line: print each file's verdict and OpenROAD's complaints; exit 1 if any file has one."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lefs", nargs="*")
    ap.add_argument("--platform", default=so.PLATFORM)
    args = ap.parse_args()
    lefs = args.lefs or our_lefs()
    bad = complaints(openroad_read(lefs, args.platform), lefs)
    for p in lefs:
        msgs = bad.get(os.path.abspath(p), [])
        print(f"lef_read {shown(p)} {'FAIL' if msgs else 'PASS'}")
        for m in msgs:
            print(f"  {m}")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(so.main_guard(main))
