"""Level 1: every item of the brief's scope (docs/scope.tsv) is built, or has its row in
reports/unmet.tsv; no built item and no unknown item keeps a 'scope' row (tools/scope.py).

Passing case: the committed files. Failing cases: a copy of unmet.tsv with one scope row removed
(one of each kind), with a row of a built item added, with a row of no item. Every detect rule is
tried on a small tree of its own, built and not built. Bad input: a repeated item, an unknown rule.
"""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import scope  # noqa: E402
import unmet  # noqa: E402

CELL = ac.cells()[0]   # the scope checker is the same for every cell: the list's first, built and characterized
SHORT = CELL.replace("ardef_sc__", "", 1)   # its name in the figures tables
UNMET = os.path.join(ROOT, "reports", "unmet.tsv")


@pytest.fixture(scope="module")
def items():
    """The committed scope list."""
    return scope.read_scope()


@pytest.fixture(scope="module")
def built(items):
    """{(kind, name): built?} of the committed tree."""
    tree = scope.Tree()
    return {(it["kind"], it["name"]): tree.built(it["detect"]) for it in items}


def copy_without(tmp_path, drop=(), add=()):
    """A copy of unmet.tsv without the rows whose what starts with one of drop, plus rows add."""
    lines = open(UNMET).read().splitlines()
    keep = [ln for ln in lines if not any(ln.startswith(d) for d in drop)]
    assert len(keep) == len(lines) - len(drop), drop
    p = tmp_path / "unmet.tsv"
    p.write_text("\n".join(keep + list(add)) + "\n")
    return str(p)


def test_scope_names_the_brief(items):
    """Every cell of release 1 in the scope (the list's first among them) has its fault, self-check and
    figures at the nine corners."""
    names = {(it["kind"], it["name"]) for it in items}
    release1 = [it["name"] for it in items if it["kind"] == "cell" and it["release"] == "1"]
    assert CELL in release1 and len(release1) > 1
    for c in release1:
        for kind in ("cell", "fault", "selfcheck"):
            assert (kind, c) in names
        for t in ("n40C", "027C", "125C"):
            for k in ("tt_%s_1v80", "ss_%s_1v60", "ff_%s_1v95"):
                assert ("figures", f"{c}/{k % t}") in names
    assert ("site", "ardef_sc_dbl") in names
    assert {it["release"] for it in items} == {"1", "next"}


def test_committed_files_pass(items):
    assert scope.problems(items, unmet.read_rows(), scope.Tree()) == []


def test_cli_passes_committed_files():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "scope.py"), "check"], capture_output=True, text=True)
    assert p.returncode == 0 and " 0 problems" in p.stdout, p.stdout + p.stderr


def test_the_built_cell_is_detected(built):
    assert built[("cell", CELL)] and built[("fault", CELL)] and built[("selfcheck", CELL)]
    assert built[("figures", f"{CELL}/tt_027C_1v80")] and built[("figures", f"{CELL}/ss_n40C_1v60")]


@pytest.mark.parametrize("kind", ["site", "cell", "fault", "selfcheck", "liberty", "corner", "figures", "view"])
def test_a_row_removed_or_left_is_caught(tmp_path, items, built, kind):
    """The first unbuilt item of the kind loses its row; if every item of the kind is built, the
    first one gets a row it must not have."""
    todo = [i for i in items if i["kind"] == kind and not built[(kind, i["name"])]]
    if todo:
        it = todo[0]
        bad = copy_without(tmp_path, drop=[f"scope {kind} {it['name']}: "])
        want = f"not built and not in the unmet list: {kind} {it['name']} ({it['detect']})"
    else:
        it = next(i for i in items if i["kind"] == kind)
        bad = copy_without(tmp_path, add=[scope.row_of(it)])
        want = f"built but still in the unmet list: {kind} {it['name']} (run make unmet-scope)"
    assert scope.problems(items, unmet.read_rows(bad), scope.Tree()) == [want]
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "scope.py"), "check", "--unmet", bad],
                       capture_output=True, text=True)
    assert p.returncode == 1 and want in p.stdout, p.stdout + p.stderr


def test_a_row_of_a_built_item_is_caught(tmp_path, items):
    it = next(i for i in items if i["kind"] == "cell" and i["name"] == CELL)
    bad = copy_without(tmp_path, add=[scope.row_of(it)])
    errs = scope.problems(items, unmet.read_rows(bad), scope.Tree())
    assert errs == [f"built but still in the unmet list: cell {CELL} (run make unmet-scope)"]


def test_a_row_of_no_item_is_caught(tmp_path, items):
    bad = copy_without(tmp_path, add=["scope cell ardef_sc__nosuch_1: x\tbuilt\tnot built"])
    errs = scope.problems(items, unmet.read_rows(bad), scope.Tree())
    assert len(errs) == 1 and "ardef_sc__nosuch_1" in errs[0]


def test_update_restores_the_rows_and_keeps_the_others(tmp_path, items):
    rows = unmet.read_rows()
    scope_rows = [w for w, _, _ in rows if w.startswith("scope ")]
    bad = copy_without(tmp_path, drop=[w.split(":")[0] + ":" for w in scope_rows[:3]],
                       add=["selfcheck x tt one\t100%\t90%"])
    assert scope.problems(items, unmet.read_rows(bad), scope.Tree()) != []
    assert scope.main(["update", "--unmet", bad]) == 0
    new = unmet.read_rows(bad)
    assert scope.problems(items, new, scope.Tree()) == []
    assert [r for r in new if not r[0].startswith("scope ")] == \
        [r for r in rows if not r[0].startswith("scope ")] + [("selfcheck x tt one", "100%", "90%")]


# ---- the detect rules on a tree of their own ----

@pytest.fixture
def tree(tmp_path):
    """A small copy of the repository: config, cell list of one cell, site, corners, that cell, Liberty, reports."""
    for d in ("mk", "tech", "lib", "reports", os.path.join("cells", CELL)):
        os.makedirs(tmp_path / d)
    for f in ("mk/config.mk", "tech/ardef_sc__sites.lef", "tech/corners.tsv", "lib/ardef_sc__tt_027C_1v80.lib",
              "reports/figures.md"):
        shutil.copy(os.path.join(ROOT, f), tmp_path / f)
    # the cell list of the small tree: its comments, header and the one cell's row
    with open(os.path.join(ROOT, "cells", "cells.tsv")) as f:
        rows = [ln for ln in f if ln.startswith(("#", "cell\t", CELL + "\t"))]
    (tmp_path / "cells" / "cells.tsv").write_text("".join(rows))
    for f in os.listdir(os.path.join(ROOT, "cells", CELL)):
        shutil.copy(os.path.join(ROOT, "cells", CELL, f), tmp_path / "cells" / CELL / f)
    return tmp_path


def edit(path, old, new):
    """Replace old (which must be there) by new in a file."""
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new))


def test_rule_cell(tree):
    t = scope.Tree(str(tree))
    assert t.built(f"cell:{CELL}")
    lst = tree / "cells" / "cells.tsv"
    lst.write_text("".join(ln for ln in lst.read_text().splitlines(True) if not ln.startswith(CELL + "\t")))
    assert not t.built(f"cell:{CELL}")


def test_rule_cell_needs_our_site_and_set_reset(tree):
    t = scope.Tree(str(tree))
    lef = tree / "cells" / CELL / f"{CELL}.lef"
    edit(lef, "SITE ardef_sc_dbl ;", "SITE unithd ;")
    assert not t.built(f"cell:{CELL}")
    edit(lef, "SITE unithd ;", "SITE ardef_sc_dbl ;")
    assert t.built(f"cell:{CELL}")
    edit(tree / "cells" / CELL / f"{CELL}.spice", " SET_B ", " SETX_B ")
    assert not t.built(f"cell:{CELL}")


def test_rule_cell_needs_every_file(tree):
    os.remove(tree / "cells" / CELL / f"{CELL}.v")
    assert not scope.Tree(str(tree)).built(f"cell:{CELL}")


def test_rule_fault(tree):
    t = scope.Tree(str(tree))
    assert t.built(f"fault:{CELL}")
    src = tree / "cells" / CELL / f"{CELL}.tcl"
    src.write_text("\n".join(ln for ln in src.read_text().splitlines() if "fault" not in ln or ln.lstrip().startswith("#"))
                   + "\n# a comment on a fault does not count\n")
    assert not t.built(f"fault:{CELL}")


def test_rule_selfcheck(tree):
    t = scope.Tree(str(tree))
    assert t.built(f"selfcheck:{CELL}")
    edit(tree / "cells" / CELL / f"{CELL}.spice", f".subckt {CELL} CLK D ", f".subckt {CELL} CLK D0 ")
    assert t.built(f"cell:{CELL}") and not t.built(f"selfcheck:{CELL}")


def test_rules_corner_lib_libcell(tree):
    t = scope.Tree(str(tree))
    assert t.built("corner:tt_125C_1v80") and not t.built("corner:ff_125C_1v95")
    assert t.built("lib:tt_027C_1v80") and not t.built("lib:ss_n40C_1v60")
    assert t.built(f"libcell:{CELL},tt_027C_1v80") and not t.built("libcell:ardef_sc__nosuch_1,tt_027C_1v80")


def test_rule_figures(tree):
    t = scope.Tree(str(tree))
    assert t.built(f"figures:{CELL},ss_n40C_1v60") and not t.built(f"figures:{CELL},tt_125C_1v80")
    rep = tree / "reports" / "figures.md"
    edit(rep, "| dfbbp_1 ss_n40C_1v60 |", "| dfbbpx_1 ss_n40C_1v60 |")
    assert not t.built(f"figures:{CELL},ss_n40C_1v60"), "dfbbp_1 next to it is needed"
    assert t.built(f"figures:{CELL},tt_027C_1v80")
    lines = rep.read_text().splitlines()
    col = next(ln for ln in lines if ln.startswith("| figure |")).split("|").index(f" {SHORT} tt_027C_1v80 ")
    i = next(k for k, ln in enumerate(lines) if ln.startswith("| setup, rising edge"))
    cells = lines[i].split("|")
    cells[col] = " - "
    lines[i] = "|".join(cells)
    rep.write_text("\n".join(lines) + "\n")
    assert not t.built(f"figures:{CELL},tt_027C_1v80"), "a missing setup figure must count as not built"


def test_rule_file(tree):
    t = scope.Tree(str(tree))
    assert t.built(f"file:cells/{CELL}/NOTES.md") and not t.built(f"file:cells/{CELL}/{CELL}.cdl")
    with pytest.raises(ac.ArdefError, match="build/x"):
        t.built("file:build/x")


def test_unknown_rule_is_named():
    with pytest.raises(ac.ArdefError, match="unknown detect rule 'nosuch:x'"):
        scope.Tree().built("nosuch:x")


def test_repeated_item_is_named(tmp_path):
    p = tmp_path / "scope.tsv"
    lines = open(scope.SCOPE).read().splitlines()
    p.write_text("\n".join(lines + [next(ln for ln in lines if ln.startswith("cell\t"))]) + "\n")
    with pytest.raises(ac.ArdefError, match=f"item 'cell {CELL}' repeated"):
        scope.read_scope(str(p))


def test_broken_unmet_list_is_named(tmp_path):
    p = tmp_path / "unmet.tsv"
    p.write_text("what\ttarget\tmeasured\nonly two\tcolumns\n")
    with pytest.raises(ac.ArdefError, match="line 2"):
        unmet.read_rows(str(p))
