#!/usr/bin/env python3
"""No committed file may hold an absolute path of this machine's work tree, shared folder,
temporary folder or home folders (rule: cite ../shared/reference/<file> instead).

  machine_paths.py [--root DIR]   scan every file of `git ls-files` in DIR (default: the repository)

Prints one line per hit (file:line: text) and exits 1 on any hit, 0 when clean, 2 on bad input.
The documented tool-install defaults (PDK_ROOT=/opt/pdk, PYTHON_EXE=/opt/eda/bin/python3, ...)
are not machine paths of the work: they are left alone.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ardef_common as ac  # noqa: E402

# top folders whose absolute paths must never be committed
FOLDERS = ("work", "tmp", "root", "home")
# an absolute path starts at '/' not preceded by a name character, '.', '~' or '-'
PATH_RE = re.compile(r"(?<![\w.~-])/(?:" + "|".join(FOLDERS) + r")/\S*")


def tracked_files(root):
    """Paths (relative to root) of the files git tracks in root, or ArdefError."""
    try:
        out = subprocess.run(["git", "-C", root, "ls-files", "-z"], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise ac.ArdefError(f"'{root}' is not a git work tree ({e})")
    return [p for p in out.decode().split("\0") if p]


def hits_in_text(text):
    """(line number, matched path) of every machine path in a text."""
    return [(n, m.group(0)) for n, line in enumerate(text.splitlines(), 1) for m in PATH_RE.finditer(line)]


def scan(root):
    """Every hit in the tracked files of root: (file, line, path)."""
    out = []
    for rel in tracked_files(root):
        p = os.path.join(root, rel)
        if not os.path.isfile(p):
            continue
        with open(p, "rb") as f:
            text = f.read().decode("utf-8", errors="replace")
        out += [(rel, n, m) for n, m in hits_in_text(text)]
    return out


def main(argv=None):
    """Scan, print hits, exit 1 on any."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--root", default=ac.ROOT)
    a = p.parse_args(argv)
    hits = scan(os.path.abspath(a.root))
    for rel, n, m in hits:
        print(f"{rel}:{n}: machine path {m}")
    print(f"machine paths: {len(hits)} in committed files")
    return 1 if hits else 0


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
