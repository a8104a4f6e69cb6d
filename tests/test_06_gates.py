"""Level 6, the LAST test file: every per-cell gate passed on every cell of the cell list in this
test session (tools/gates.py check --since build/gates/session.start, written by conftest.py).

The expected pairs come from make (PER_CELL_GATES of mk/main.mk over cells/cells.tsv; the pulse gate
only on cells with a pulse node). Failing cases of the checker, on a gate folder of its own: a
missing record, a stale record (older than the start), a record under an unknown gate or cell; and a
missing start file is named. The final test fails naming each (gate, cell) pair without a fresh record.
"""
import os
import subprocess
import sys
import time

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import gates  # noqa: E402
from conftest import SESSION_START  # noqa: E402

GATES = [sys.executable, os.path.join(ROOT, "tools", "gates.py")]


def cli(*args):
    """Run tools/gates.py; return the completed process (text output)."""
    return subprocess.run(GATES + list(args), cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def pairs():
    """The expected (gate, cell) pairs as make gives them."""
    return gates.expected()


def record(folder, gate, cell, when=None):
    """Write folder/<gate>/<cell>.ok, with mtime `when` (seconds) if given."""
    path = folder / gate / f"{cell}.ok"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    if when is not None:
        os.utime(path, (when, when))
    return path


def start_file(folder, when):
    """A start file with mtime `when`."""
    path = folder / "start"
    path.write_text("")
    os.utime(path, (when, when))
    return path


def all_records(folder, pairs, when):
    """A record for every expected pair."""
    for g, c in pairs:
        record(folder, g, c, when)


def test_expected_pairs_cover_every_listed_cell(pairs):
    cells = ac.cells()
    for c in cells:
        got = {g for g, cc in pairs if cc == c}
        assert {"build", "lvs", "drc", "drc-mixed", "selfcheck", "selfcheck-fault"} <= got, (c, got)
        assert ("pulse" in got) == (ac.cell_info(c)["pulse"] != "-")
    assert {c for _, c in pairs} == set(cells)
    assert len(set(pairs)) == len(pairs)
    p = cli("list")
    assert p.returncode == 0 and p.stdout.split("\n")[0] == " ".join(pairs[0]), p.stdout + p.stderr


def test_all_fresh_records_pass(tmp_path, pairs):
    start = start_file(tmp_path, time.time() - 100)
    all_records(tmp_path / "g", pairs, time.time() - 10)
    p = cli("check", "--since", str(start), "--dir", str(tmp_path / "g"))
    assert p.returncode == 0 and f"gates: {len(pairs)} expected, 0 problems" in p.stdout, p.stdout + p.stderr


def test_missing_record_is_named(tmp_path, pairs):
    start = start_file(tmp_path, time.time() - 100)
    all_records(tmp_path / "g", pairs, time.time() - 10)
    g, c = pairs[-1]
    os.remove(tmp_path / "g" / g / f"{c}.ok")
    p = cli("check", "--since", str(start), "--dir", str(tmp_path / "g"))
    assert p.returncode == 1 and f"missing: gate {g} on cell {c} has no record" in p.stdout, p.stdout
    assert "gates: " in p.stdout and " 1 problems" in p.stdout


def test_stale_record_is_named(tmp_path, pairs):
    start = start_file(tmp_path, time.time() - 100)
    all_records(tmp_path / "g", pairs, time.time() - 10)
    g, c = pairs[0]
    record(tmp_path / "g", g, c, time.time() - 101)
    p = cli("check", "--since", str(start), "--dir", str(tmp_path / "g"))
    assert p.returncode == 1 and f"stale: gate {g} on cell {c} has not passed since the start" in p.stdout, p.stdout


@pytest.mark.parametrize("gate,cell,what", [("drc-mixd", None, "unknown gate drc-mixd"),
                                            ("drc", "ardef_sc__nosuch_1", "unknown cell ardef_sc__nosuch_1")])
def test_record_under_an_unknown_name_is_named(tmp_path, pairs, gate, cell, what):
    start = start_file(tmp_path, time.time() - 100)
    all_records(tmp_path / "g", pairs, time.time() - 10)
    cell = cell or ac.cells()[0]
    record(tmp_path / "g", gate, cell)
    p = cli("check", "--since", str(start), "--dir", str(tmp_path / "g"))
    assert p.returncode == 1 and f"unexpected: record {gate}/{cell}.ok: {what}" in p.stdout, p.stdout
    record(tmp_path / "g", gate, cell, time.time() - 200)     # a leftover from before the start
    assert cli("check", "--since", str(start), "--dir", str(tmp_path / "g")).returncode == 0


def test_missing_start_file_is_named(tmp_path):
    p = cli("check", "--since", str(tmp_path / "nosuch.start"))
    assert p.returncode == 2 and f"missing start file {tmp_path / 'nosuch.start'}" in p.stderr


def test_a_failing_gate_leaves_no_record(tmp_path):
    """The record is the last line of a gate's recipe: lef-check-<cell> against a committed LEF with one
    rectangle moved fails and writes nothing; against a true copy it passes and records (own GATE_DIR)."""
    cell = ac.cells()[0]
    lef = os.path.join(ROOT, "cells", cell, f"{cell}.lef")
    text = open(lef).read()
    i = text.index("RECT ") + len("RECT ")
    j = text.index(" ", i)
    moved = text[:i] + f"{float(text[i:j]) + 0.005:.3f}" + text[j:]
    assert moved != text
    for name, new in (("bad", moved), ("good", text)):
        folder = tmp_path / name
        (folder / "cells" / cell).mkdir(parents=True)
        (folder / "cells" / cell / f"{cell}.lef").write_text(new)
        p = subprocess.run(["make", "-s", f"lef-check-{cell}", f"CHK_LEF_DIR={folder / 'cells'}",
                            f"GATE_DIR={folder / 'gates'}"], cwd=ROOT, capture_output=True, text=True)
        rec = folder / "gates" / "lef-check" / f"{cell}.ok"
        if name == "bad":
            assert p.returncode != 0 and "diff FAIL" in p.stdout and not rec.exists(), p.stdout + p.stderr
        else:
            assert p.returncode == 0 and rec.exists(), p.stdout + p.stderr


def test_every_gate_passed_on_every_cell_in_this_session():
    """The last test: run after every other test file; names each (gate, cell) without a fresh record."""
    assert os.path.isfile(SESSION_START), "conftest.py did not write the session start"
    p = cli("check", "--since", SESSION_START)
    assert p.returncode == 0, "gates without a record from this test session:\n" + p.stdout + p.stderr
