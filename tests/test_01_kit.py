"""Level 1: an unknown kit stops every entry point with 'nokit' and its name; unknown cells
and corners are named too."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402


def run(cmd, **env):
    """Run a command in the repository with extra environment; return (rc, stdout+stderr)."""
    e = dict(os.environ, **env)
    r = subprocess.run(cmd, cwd=ROOT, env=e, capture_output=True, text=True, timeout=600)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("target", ["build", "lvs", "test-nothing"])
def test_make_nokit(target):
    rc, out = run(["make", "-n", target, "PDK=nokit"])
    assert rc != 0
    assert "nokit: kit 'nokit'" in out


def test_make_unknown_cell_and_corner():
    rc, out = run(["make", "-n", "build", "CELLS=ardef_sc__nosuch_1"])
    assert rc != 0 and "unknown cell 'ardef_sc__nosuch_1'" in out
    rc, out = run(["make", "-n", "build", "CORNERS=xx_999C_9v99"])
    assert rc != 0 and "unknown corner 'xx_999C_9v99'" in out


def test_make_known_kit_passes_the_gate():
    rc, out = run(["make", "-n", "build"])
    assert rc == 0, out


def test_magic_runner_nokit():
    rc, out = run([os.path.join(ROOT, "layout", "run_magic.sh"), "layout/build.tcl", "/dev/null", "X"],
                  PDK="nokit")
    assert rc == 2 and "kit 'nokit'" in out


def test_lvs_nokit_and_unknown_cell(tmp_path):
    cell = ac.cells()[0]   # the checker is the same for every cell
    sch = os.path.join(ROOT, "cells", cell, f"{cell}.spice")
    rc, out = run([os.path.join(ROOT, "checks", "lvs.sh"), sch, sch, cell, str(tmp_path)],
                  PDK="nokit")
    assert rc == 2 and "kit 'nokit'" in out
    rc, out = run([os.path.join(ROOT, "checks", "lvs.sh"), sch, sch, "ardef_sc__nosuch_1", str(tmp_path)])
    assert rc == 2 and "unknown cell 'ardef_sc__nosuch_1'" in out


def test_python_helpers_name_what_they_do_not_know():
    with pytest.raises(ac.ArdefError, match="nokit: kit 'nokit'"):
        ac.check_kit(pdk="nokit")
    with pytest.raises(ac.ArdefError, match="unknown corner 'tt_099C_1v80'"):
        ac.corner("tt_099C_1v80")
    with pytest.raises(ac.ArdefError, match="unknown cell 'ardef_sc__x_1'"):
        ac.cell("ardef_sc__x_1")
    assert ac.check_kit(pdk="sky130A")[1] == "sky130A"


def test_kit_dir_names_an_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ac.ArdefError, match="nokit: kit 'nokit'"):
        ac.kit_dir()


def test_damage_script_nokit(tmp_path):
    rc, out = run([sys.executable, os.path.join(ROOT, "checks", "damage_lvs.py"), ac.cells()[0],
                   str(tmp_path / "nonexistent"), str(tmp_path / "out")], PDK="nokit")
    assert rc == 2 and "kit 'nokit'" in out
