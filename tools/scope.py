#!/usr/bin/env python3
"""The brief's scope (docs/scope.tsv) against the tree and the unmet list (reports/unmet.tsv).

  scope.py check  [--scope F] [--unmet F] [--root DIR]   every item is built or has its unmet row;
                                                          no built item and no unknown item keeps one
  scope.py update [--scope F] [--unmet F] [--root DIR]   rewrite the 'scope ...' rows of the unmet list
  scope.py list   [--scope F] [--root DIR]               each item: built or not

A 'scope' row of the unmet list:  scope <kind> <name>: <description> <TAB> built in <release> (<detect>) <TAB> not built
Exit: 0 clean, 1 a check failed (each problem printed), 2 bad input (unknown rule, repeated item, broken file).
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches", "selfcheck"))
import ardef_common as ac  # noqa: E402
import reports  # noqa: E402
import unmet  # noqa: E402

SCOPE = os.path.join(ac.ROOT, "docs", "scope.tsv")
PREFIX = "scope "
ROW_RE = re.compile(r"^scope (\S+) (\S+): ")
SITE = "ardef_sc_dbl"
CELL_FILES = ("{c}.tcl", "{c}.spice", "{c}.lef", "{c}.v", "NOTES.md")
# figure rows an item of kind 'figures' needs, for the cell and for dfbbp_1
FIGURE_ROWS = (reports.ROW_CQ_RISE, reports.ROW_SETUP[0], reports.ROW_HOLD[0], reports.ROW_E_CYCLE)
RELEASE = {"1": "release 1", "next": "the next release"}


def read_scope(path=SCOPE):
    """Items of the scope list as dicts (kind, name, release, detect, description); ArdefError on bad lines."""
    if not os.path.isfile(path):
        raise ac.ArdefError(f"scope list '{path}' not found")
    items, seen, head = [], set(), None
    for n, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        cols = line.split("\t")
        if head is None:
            head = cols
            if cols != ["kind", "name", "release", "detect", "description"]:
                raise ac.ArdefError(f"scope list '{path}' line {n}: header must be kind name release detect description")
            continue
        if len(cols) != 5 or not all(c.strip() for c in cols) or " " in cols[0] + cols[1] + cols[3]:
            raise ac.ArdefError(f"scope list '{path}' line {n}: want 5 columns, no spaces in kind/name/detect: {line!r}")
        it = dict(zip(head, cols))
        if it["release"] not in RELEASE:
            raise ac.ArdefError(f"scope list '{path}' line {n}: unknown release '{it['release']}'")
        key = (it["kind"], it["name"])
        if key in seen:
            raise ac.ArdefError(f"scope list '{path}' line {n}: item '{it['kind']} {it['name']}' repeated")
        seen.add(key)
        items.append(it)
    return items


class Tree:
    """Detection rules, read from the committed files of one repository root."""

    def __init__(self, root=ac.ROOT):
        """Rules over the repository at root."""
        self.root = root

    def path(self, *parts):
        """A path under the root."""
        return os.path.join(self.root, *parts)

    def cells_list(self):
        """The one list of cells (cells/cells.tsv) of this tree."""
        return [r["cell"] for r in ac.cell_list(self.path("cells", "cells.tsv"))]

    def pins(self, cell):
        """Pins of the .subckt of the cell's reference schematic."""
        text = open(self.path("cells", cell, f"{cell}.spice")).read().replace("\n+", " ")
        for line in text.splitlines():
            w = line.split()
            if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
                return [p for p in w[2:] if "=" not in p]
        return []

    def site(self, site):
        """The site LEF defines SITE site."""
        lef = self.path("tech", "ardef_sc__sites.lef")
        return os.path.isfile(lef) and re.search(rf"^\s*SITE\s+{re.escape(site)}\s*$", open(lef).read(), re.M) is not None

    def cell(self, cell):
        """Cell folder complete, in the cell list, on our site, with set and reset pins."""
        d = self.path("cells", cell)
        if not all(os.path.isfile(os.path.join(d, f.format(c=cell))) for f in CELL_FILES):
            return False
        if cell not in self.cells_list():
            return False
        lef = open(os.path.join(d, f"{cell}.lef")).read()
        if not re.search(rf"^\s*SITE\s+{SITE}\s*;", lef, re.M):
            return False
        return {"SET_B", "RESET_B"} <= set(self.pins(cell))

    def fault(self, cell):
        """Cell built and its Tcl source (comments aside) draws a 'fault' variant."""
        if not self.cell(cell):
            return False
        code = [ln for ln in open(self.path("cells", cell, f"{cell}.tcl")).read().splitlines()
                if not ln.lstrip().startswith("#")]
        return any(re.search(r"\bfault\b", ln) for ln in code)

    def selfcheck(self, cell):
        """Cell built and its schematic has every pin the self-checking deck drives (one D/Q pair a
        bit, the bits fitting the counter: deck.drives_pins)."""
        import deck
        return self.cell(cell) and deck.drives_pins(cell, self.pins(cell))

    def corner(self, corner):
        """tech/corners.tsv has the corner."""
        return corner in ac.corners(self.path("tech", "corners.tsv"))

    def lib(self, corner):
        """lib/ardef_sc__<corner>.lib is committed."""
        return os.path.isfile(self.path("lib", f"ardef_sc__{corner}.lib"))

    def libcell(self, cell, corner):
        """The corner's library Liberty has a cell group of the cell."""
        p = self.path("lib", f"ardef_sc__{corner}.lib")
        return os.path.isfile(p) and re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', open(p).read()) is not None

    def figures(self, cell, corner):
        """A figure report has the cell's and dfbbp_1's columns at the corner, each with the brief's figures."""
        for rep in ("figures.md", "sweep.md"):
            p = self.path("reports", rep)
            if not os.path.isfile(p):
                continue
            cols = reports.columns(p)
            got = [cols.get((reports.short(c), corner)) for c in (cell, reports.REF_CELL)]
            if all(g and all(g.get(r, "-").split("/")[0].strip() != "-" for r in FIGURE_ROWS) for g in got):
                return True
        return False

    def file(self, rel):
        """A repository file (never one under build/) exists."""
        if rel.startswith("build/") or os.path.isabs(rel) or ".." in rel.split("/"):
            raise ac.ArdefError(f"scope file '{rel}' must be a repository path outside build/")
        return os.path.isfile(self.path(rel))

    def built(self, detect):
        """Evaluate one detect expression 'rule:arg[,arg]'; ArdefError naming an unknown rule."""
        rule, _, args = detect.partition(":")
        fn = {"site": self.site, "cell": self.cell, "fault": self.fault, "selfcheck": self.selfcheck,
              "corner": self.corner, "lib": self.lib, "libcell": self.libcell, "figures": self.figures,
              "file": self.file}.get(rule)
        if fn is None or not args:
            raise ac.ArdefError(f"unknown detect rule '{detect}'")
        return bool(fn(*args.split(",")))


def row_of(it):
    """The unmet row of a scope item that is not built."""
    return (f"{PREFIX}{it['kind']} {it['name']}: {it['description']}\t"
            f"built in {RELEASE[it['release']]} ({it['detect']})\tnot built")


def problems(items, rows, tree):
    """Everything wrong between scope, tree and unmet rows: list of strings."""
    listed = {}
    for what, _, _ in rows:
        m = ROW_RE.match(what)
        if what.startswith(PREFIX) and not m:
            return [f"unmet row '{what}' starts with 'scope ' but is not 'scope <kind> <name>: ...'"]
        if m:
            listed[(m.group(1), m.group(2))] = what
    out, known = [], set()
    for it in items:
        key = (it["kind"], it["name"])
        known.add(key)
        built = tree.built(it["detect"])
        if not built and key not in listed:
            out.append(f"not built and not in the unmet list: {it['kind']} {it['name']} ({it['detect']})")
        if built and key in listed:
            out.append(f"built but still in the unmet list: {it['kind']} {it['name']} (run make unmet-scope)")
    out += [f"unmet row of no scope item: '{w}'" for k, w in listed.items() if k not in known]
    return out


def parse_args(argv):
    """Command line."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("action", choices=("check", "update", "list"))
    p.add_argument("--scope", default=SCOPE)
    p.add_argument("--unmet", default=unmet.PATH)
    p.add_argument("--root", default=ac.ROOT)
    return p.parse_args(argv)


def main(argv=None):
    """check / update / list."""
    a = parse_args(argv)
    items, tree = read_scope(a.scope), Tree(os.path.abspath(a.root))
    if a.action == "list":
        for it in items:
            print(f"{'built    ' if tree.built(it['detect']) else 'NOT built'} {it['kind']} {it['name']} ({it['release']})")
        return 0
    if a.action == "update":
        rows = [row_of(it) for it in items if not tree.built(it["detect"])]
        unmet.read_rows(a.unmet)
        unmet.replace_rows(a.unmet, PREFIX, rows)
        print(f"scope: {len(rows)} of {len(items)} items not built, rows written to {os.path.relpath(a.unmet)}")
        return 0
    bad = problems(items, unmet.read_rows(a.unmet), tree)
    for b in bad:
        print(f"scope: {b}")
    n_built = sum(tree.built(it["detect"]) for it in items)
    print(f"scope: {n_built} of {len(items)} items built, {len(bad)} problems")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
