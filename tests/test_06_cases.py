"""Level 6, after the block and before test_06_gates.py: the project's deliberate test bugs
(tests/fixtures/<case>/*.patch, copied unchanged from the shared cases) each make the suite fail.

Each row of tests/cases/fixture_patches.tsv (tab-separated; header patch, links, then, must_fail):
  patch      the patch, a path under tests/fixtures/
  links      comma-separated subfolders of the real build/ that the copy may read (symlinked into the
             copy's own build/), or -
  then       a shell command run in the copy after the patch, or -
  must_fail  pytest arguments run in the copy (e.g. `tests/test_05_block.py -k sta_limit`)
A copy is the tracked tree (git ls-files, working-tree contents) in a folder of its own, with its own
build/ (its conftest's session start and any gate record stay there) holding only the links; the
environment loses every variable that points into the real tree and make's own settings. The
patched copy must give a test failure (pytest exit 1 and "failed" in its summary: not a collection
error, a usage error or an empty selection); the same selection on an unpatched copy made the same way
(the control, one a distinct selection) must pass; nothing under a linked folder may change.
The runner's own cases: its verdict on pytest summaries, a bad table named by file and line, a
patch that leaves the selection passing found out, and a copy's build/ holding only its links.
"""
import difflib
import os
import re
import shlex
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FIXTURES = os.path.join(ROOT, "tests", "fixtures")
TABLE = os.path.join(ROOT, "tests", "cases", "fixture_patches.tsv")
REAL_BUILD = os.path.abspath(os.environ.get("BUILD", os.path.join(ROOT, "build")))
COLUMNS = ["patch", "links", "then", "must_fail"]
OWN = {"gates"}          # build/ subfolders a copy writes itself: never linked
HANG_GUARD_S = 900       # a guard against a hung run only; each case takes well under a minute


class TableError(Exception):
    """A bad row or header of the patch table."""


def read_table(path=TABLE):
    """The rows of the patch table as dicts (links as a list); TableError naming file and line."""
    numbered = [(n, ln.rstrip("\n")) for n, ln in enumerate(open(path), 1)]
    numbered = [(n, ln) for n, ln in numbered if ln.strip() and not ln.startswith("#")]
    if not numbered or numbered[0][1].split("\t") != COLUMNS:
        raise TableError(f"{path}: the header must be {' '.join(COLUMNS)} (tab-separated)")
    rows = []
    for n, ln in numbered[1:]:
        w = ln.split("\t")
        if len(w) != len(COLUMNS) or not all(x.strip() for x in w):
            raise TableError(f"{path}:{n}: want {len(COLUMNS)} non-empty tab-separated columns, got {w}")
        row = dict(zip(COLUMNS, (x.strip() for x in w)), line=n)
        if not os.path.isfile(os.path.join(FIXTURES, row["patch"])):
            raise TableError(f"{path}:{n}: patch not found under tests/fixtures: {row['patch']}")
        row["links"] = [] if row["links"] == "-" else row["links"].split(",")
        for name in row["links"]:
            if not re.fullmatch(r"[\w.-]+", name) or name in (".", "..") or name in OWN:
                raise TableError(f"{path}:{n}: link '{name}' is not a build/ subfolder a copy may read")
        rows.append(row)
    return rows


def verdict(rc, summary):
    """'failed', 'passed' or 'error' for a pytest exit code and its last summary line."""
    if rc == 1 and re.search(r"\b\d+ failed\b", summary) and not re.search(r"\berrors?\b", summary):
        return "failed"
    if rc == 0 and re.search(r"\b\d+ passed\b", summary) and not re.search(r"\b(failed|errors?)\b", summary):
        return "passed"
    return "error"


def clean_env():
    """The environment without variables that point into the real tree, nor make's settings."""
    real = {ROOT, os.path.realpath(ROOT), REAL_BUILD}
    return {k: v for k, v in os.environ.items()
            if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL") and not any(r in v for r in real)}


def snapshot(folder):
    """{path: (size, mtime)} of everything under a folder (symlinks not followed)."""
    out = {}
    for d, dirs, files in os.walk(folder):
        for name in dirs + files:
            st = os.lstat(os.path.join(d, name))
            out[os.path.relpath(os.path.join(d, name), folder)] = (st.st_size, st.st_mtime_ns)
    return out


def make_copy(dest, links, patch=None):
    """The tracked tree copied into dest, its own build/ with only the links, the patch applied."""
    ls = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for rel in filter(None, ls.decode().split("\0")):
        src, dst = os.path.join(ROOT, rel), os.path.join(dest, rel)
        if not os.path.lexists(src):
            continue                                    # deleted in the working tree
        os.makedirs(os.path.dirname(dst), exist_ok=True)
        if os.path.islink(src):
            os.symlink(os.readlink(src), dst)
        else:
            shutil.copy2(src, dst)
    os.makedirs(os.path.join(dest, "build"))
    for name in links:
        real = os.path.join(REAL_BUILD, name)
        assert os.path.isdir(real), f"{real}: a folder the case reads is missing (build it first)"
        os.symlink(real, os.path.join(dest, "build", name))
    if patch:
        env = dict(os.environ, GIT_CEILING_DIRECTORIES=os.path.dirname(dest))
        p = subprocess.run(["git", "apply", os.path.join(FIXTURES, patch)], cwd=dest, env=env,
                           capture_output=True, text=True)
        assert p.returncode == 0, f"{patch} does not apply to the tree: {p.stderr}"


def run_case(work, row, patch=None):
    """A copy in work/tree (patched or not), the row's command, its pytest selection; (rc, summary, output)."""
    tree = os.path.join(work, "tree")
    make_copy(tree, row["links"], patch)
    env = clean_env()
    before = {name: snapshot(os.path.join(REAL_BUILD, name)) for name in row["links"]}
    if row["then"] != "-":
        p = subprocess.run(row["then"], shell=True, cwd=tree, env=env, capture_output=True, text=True,
                           timeout=HANG_GUARD_S)
        assert p.returncode == 0, f"line {row['line']}: '{row['then']}' failed: {p.stdout[-2000:]}{p.stderr[-2000:]}"
    p = subprocess.run([sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider",
                        f"--basetemp={os.path.join(work, 'pytest')}", *shlex.split(row["must_fail"])],
                       cwd=tree, env=env, capture_output=True, text=True, timeout=HANG_GUARD_S)
    for name in row["links"]:
        assert snapshot(os.path.join(REAL_BUILD, name)) == before[name], \
            f"line {row['line']}: the selection wrote into the real build/{name}"
    lines = [ln for ln in p.stdout.splitlines() if ln.strip()]
    return p.returncode, lines[-1] if lines else "", p.stdout + p.stderr


ROWS = read_table()
SELECTIONS = sorted({(tuple(r["links"]), r["then"], r["must_fail"]) for r in ROWS})


@pytest.fixture(scope="module")
def controls(tmp_path_factory):
    """Each distinct selection run once on an unpatched copy: {selection: (rc, summary, output)}."""
    out = {}
    for i, (links, then, must_fail) in enumerate(SELECTIONS):
        row = dict(links=list(links), then=then, must_fail=must_fail, line="control")
        out[(links, then, must_fail)] = run_case(str(tmp_path_factory.mktemp(f"control{i}")), row)
    return out


@pytest.mark.parametrize("sel", SELECTIONS, ids=[s[2] for s in SELECTIONS])
def test_unpatched_copy_passes_the_selection(controls, sel):
    rc, summary, out = controls[sel]
    assert verdict(rc, summary) == "passed", f"{sel[2]}: {summary}\n{out[-3000:]}"


@pytest.mark.parametrize("row", ROWS, ids=[r["patch"] for r in ROWS])
def test_patch_makes_the_selection_fail(controls, row, tmp_path):
    rc, summary, out = run_case(str(tmp_path), row, row["patch"])
    assert verdict(rc, summary) == "failed", f"{row['patch']} ({row['must_fail']}): {summary}\n{out[-3000:]}"
    # the failure is the patch's: the same selection passes unpatched
    sel = (tuple(row["links"]), row["then"], row["must_fail"])
    assert verdict(*controls[sel][:2]) == "passed", controls[sel][1]


# ---------------- the runner's own cases ----------------

@pytest.mark.parametrize("rc,summary,want", [
    (1, "1 failed, 3 passed, 46 deselected in 12.01s", "failed"),
    (0, "14 passed, 46 deselected in 27.68s", "passed"),
    (2, "1 error in 0.31s", "error"),                      # collection error
    (1, "1 failed, 1 error in 2.00s", "error"),
    (5, "46 deselected in 0.10s", "error"),                # empty selection
    (4, "ERROR: file or directory not found: tests/none.py", "error"),
    (0, "1 failed in 1.00s", "error"),
])
def test_runner_verdict(rc, summary, want):
    assert verdict(rc, summary) == want


@pytest.mark.parametrize("text,what", [
    ("patch\tlinks\tthen\n", "header"),
    ("patch\tlinks\tthen\tmust_fail\nc-limits/none.patch\t-\t-\ttests\n", "patch not found"),
    ("patch\tlinks\tthen\tmust_fail\nc-limits/sta_ignores_hold.patch\t-\t-\n", "columns"),
    ("patch\tlinks\tthen\tmust_fail\nc-limits/sta_ignores_hold.patch\tgates\t-\ttests\n", "link 'gates'"),
    ("patch\tlinks\tthen\tmust_fail\nc-limits/sta_ignores_hold.patch\t../x\t-\ttests\n", "link '../x'"),
])
def test_runner_names_a_bad_table(tmp_path, text, what):
    bad = tmp_path / "bad.tsv"
    bad.write_text(text)
    with pytest.raises(TableError, match=re.escape(what)) as e:
        read_table(str(bad))
    assert str(bad) in str(e.value)


def test_runner_copy_has_its_own_build_and_finds_a_patch_that_changes_nothing(tmp_path):
    # a patch that leaves the selection passing is found out (a fast selection: the verdict cases above)
    rel = "tests/fixtures/README.md"
    old = open(os.path.join(ROOT, rel)).read().splitlines(True)
    new = old[:-1] + [old[-1].rstrip("\n") + " (a patch that changes nothing tested)\n"]
    patch = tmp_path / "noop.patch"
    patch.write_text("# a comment line before the diff, as the shared cases have\n"
                     + "".join(difflib.unified_diff(old, new, f"a/{rel}", f"b/{rel}")))
    row = dict(links=[], then="-", must_fail="tests/test_06_cases.py -k runner_verdict", line="noop")
    rc, summary, out = run_case(str(tmp_path / "noop"), row, str(patch))
    assert verdict(rc, summary) == "passed", summary + out[-2000:]
    tree = tmp_path / "noop" / "tree"
    assert "(a patch that changes nothing tested)" in (tree / rel).read_text()
    assert sorted(os.listdir(tree / "build")) == ["gates"]      # its conftest's session start only
    assert (tree / "build" / "gates" / "session.start").is_file()
