"""OpenROAD reads every LEF of ours cleanly (checks/lef_read.py): after the platform's tech LEF,
tech/ardef_sc__sites.lef and every committed cells/*/*.lef give no WARNING or ERROR line.

Every cell of the list: `make lef-read-<cell>` passes (and records the gate).
Failing cases: a copy of each committed cell LEF with NOWIREEXTENSIONATPIN put back (what Magic
writes; layout/build.tcl removes it) is caught naming the copy; a cell LEF read without the site LEF
(a warning that does not name the file) and a truncated copy are caught; a missing file is named.
"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import lef_read  # noqa: E402
import signoff as so  # noqa: E402
from signoff import ArdefError  # noqa: E402

SITES = os.path.join(so.ROOT, "tech", "ardef_sc__sites.lef")


def cli(*args):
    """Run checks/lef_read.py; return the completed process (text output)."""
    return subprocess.run([sys.executable, os.path.join(so.HERE, "lef_read.py"), *args], capture_output=True, text=True)


def committed(cell):
    """Path of a cell's committed LEF."""
    return os.path.join(so.ROOT, "cells", cell, f"{cell}.lef")


def copy_with(cell, name, edit):
    """A copy of the cell's committed LEF changed by edit(text) (which must change it), in a run folder."""
    with open(committed(cell)) as f:
        text = f.read()
    new = edit(text)
    assert new != text
    path = os.path.join(so.run_folder("test_03_lef_read", cell, clean=False), name)
    so.atomic_write(path, new)
    return path


def test_every_lef_of_ours_reads_cleanly():
    lefs = lef_read.our_lefs()
    assert lefs[0] == SITES and sorted(lefs[1:]) == sorted(committed(c) for c in so.cells())
    p = cli()
    assert p.returncode == 0, p.stdout + p.stderr
    for path in lefs:
        assert f"lef_read {os.path.relpath(path, so.ROOT)} PASS" in p.stdout


@pytest.mark.parametrize("cell", so.cells())
def test_obsolete_statement_is_caught(cell):
    put_back = "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n"
    bad = copy_with(cell, "nowire.lef", lambda t: t.replace("VERSION 5.7 ;\n", put_back, 1))
    p = cli(SITES, bad)
    assert p.returncode == 1 and f"lef_read {lef_read.shown(bad)} FAIL" in p.stdout, p.stdout + p.stderr
    assert "NOWIREEXTENSIONATPIN" in p.stdout and "lef_read tech/ardef_sc__sites.lef PASS" in p.stdout


@pytest.mark.parametrize("cell", so.cells())
def test_make_lef_read_of_each_cell(cell):
    """make lef-read-<cell>: the site LEF and the cell's committed LEF read cleanly (gate lef-read)."""
    rc, out = so.make(f"lef-read-{cell}")
    assert rc == 0, out
    assert f"lef_read {os.path.relpath(committed(cell), so.ROOT)} PASS" in out, out


@pytest.mark.parametrize("cell", so.cells())
def test_built_lef_reads_cleanly(cell):
    if so.missing_views(cell, ("lef",)):
        pytest.fail(so.missing_views(cell, ("lef",)))
    lef = so.cell_views(cell)["lef"]
    assert lef_read.complaints(lef_read.openroad_read([SITES, lef]), [SITES, lef]) == {}


def test_unnamed_warning_counts_for_the_file_read():
    cell = so.cells()[0]
    out = lef_read.openroad_read([committed(cell)])
    bad = lef_read.complaints(out, [committed(cell)])
    assert list(bad) == [committed(cell)] and "unknown site ardef_sc_dbl" in bad[committed(cell)][0]
    assert committed(cell) not in bad[committed(cell)][0]


def test_truncated_and_missing():
    cell = so.cells()[0]
    trunc = copy_with(cell, "truncated.lef", lambda t: "\n".join(t.splitlines()[:40]) + "\n")
    p = cli(SITES, trunc)
    assert p.returncode == 1 and f"lef_read {lef_read.shown(trunc)} FAIL" in p.stdout
    gone = os.path.join(so.run_folder("test_03_lef_read", clean=False), "nosuch.lef")
    p = cli(SITES, gone)
    assert p.returncode == 2 and f"missing LEF {gone}" in p.stderr
    with pytest.raises(ArdefError, match="missing LEF"):
        lef_read.openroad_read([gone])
