#!/usr/bin/env python3
"""Release gate: no release tag while the unmet list (reports/unmet.tsv) holds a row.

  release.py --tag NAME [--root DIR]   tag HEAD as NAME (git tag -a) only if the unmet list is empty,
                                       the scope check passes (tools/scope.py) and the tree is clean
  release.py --check-head [--root DIR] fail if a tag points at HEAD while the unmet list holds rows

Exit: 0 done / clean, 1 refused (every reason printed), 2 bad input.
"""
import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ardef_common as ac  # noqa: E402
import scope  # noqa: E402
import unmet  # noqa: E402


def git(root, *args):
    """Output of a git command in root, or ArdefError naming it."""
    r = subprocess.run(["git", "-C", root, *args], capture_output=True, text=True)
    if r.returncode != 0:
        raise ac.ArdefError(f"git {' '.join(args)} failed in '{root}': {r.stderr.strip()}")
    return r.stdout


def rows_text(rows):
    """'1 row' / 'n rows'."""
    return f"{len(rows)} row{'' if len(rows) == 1 else 's'}"


def reasons(root):
    """Why root may not be released now: unmet rows, scope problems, uncommitted changes."""
    rows = unmet.read_rows(os.path.join(root, "reports", "unmet.tsv"))
    out = [f"reports/unmet.tsv holds {rows_text(rows)} (first: {rows[0][0]})"] if rows else []
    items = scope.read_scope(os.path.join(root, "docs", "scope.tsv"))
    out += [f"scope: {p}" for p in scope.problems(items, rows, scope.Tree(root))]
    dirty = git(root, "status", "--porcelain", "--untracked-files=no").strip()
    if dirty:
        out.append(f"uncommitted changes: {dirty.splitlines()[0].strip()} ...")
    return out


def head_tags(root):
    """Tags pointing at HEAD."""
    return git(root, "tag", "--points-at", "HEAD").split()


def check_head(root):
    """Problems if HEAD carries a tag while the unmet list holds rows."""
    tags = head_tags(root)
    rows = unmet.read_rows(os.path.join(root, "reports", "unmet.tsv"))
    if tags and rows:
        return [f"HEAD is tagged {', '.join(tags)} while reports/unmet.tsv holds {rows_text(rows)}"]
    return []


def tag(root, name):
    """Tag HEAD as name if nothing stands against it; return the reasons that did."""
    if not name or name.startswith("-") or " " in name:
        raise ac.ArdefError(f"release tag name '{name}' is not usable (make release TAG=<name>)")
    if name in git(root, "tag", "--list", name).split():
        return [f"tag '{name}' exists already"]
    bad = reasons(root)
    if not bad:
        git(root, "tag", "-a", name, "-m", f"ARDEF release {name}: every item of docs/scope.tsv built, "
            "reports/unmet.tsv empty")
    return bad


def main(argv=None):
    """--tag or --check-head."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = p.add_mutually_exclusive_group(required=True)
    g.add_argument("--tag")
    g.add_argument("--check-head", action="store_true")
    p.add_argument("--root", default=ac.ROOT)
    a = p.parse_args(argv)
    root = os.path.abspath(a.root)
    bad = check_head(root) if a.check_head else tag(root, a.tag)
    for b in bad:
        print(f"release refused: {b}")
    if not bad:
        print("release: HEAD tag and unmet list agree" if a.check_head else f"release: tagged HEAD as {a.tag}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
