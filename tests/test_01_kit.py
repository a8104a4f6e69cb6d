"""Level 1: an unknown kit stops every entry point with 'nokit' and its name; unknown cells
and corners are named too.

Every entry point: each tracked Python program with a __main__ block and each shell script outside
tests/ (found in git, so a new one is run too), started with no arguments, and the seven commands of
the shared case c-nokit (tests/fixtures/c-nokit/README.md) with theirs. Failing case of that check: a
program that ignores the kit and prints a pass is found out."""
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


# ---- every entry point: each program with a usage line stops on an unknown kit before it reads anything ----

def entry_points(root=ROOT):
    """The tracked programs outside tests/: Python files with a __main__ block, and shell scripts."""
    ls = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout.split()
    out = []
    for rel in ls:
        if rel.startswith("tests/") or not os.path.isfile(os.path.join(root, rel)):
            continue
        path = os.path.join(root, rel)
        if rel.endswith(".sh") or (rel.endswith(".py") and '__name__ == "__main__"' in open(path).read()):
            out.append(rel)
    return out


def nokit_stop(cmd, cwd=ROOT):
    """'' when cmd, run with PDK=nokit, exits 2 with the nokit error naming the kit, else what it did."""
    r = subprocess.run(cmd, cwd=cwd, env=dict(os.environ, PDK="nokit"), capture_output=True, text=True,
                       timeout=600, stdin=subprocess.DEVNULL)
    out = r.stdout + r.stderr
    if r.returncode == 2 and "nokit: kit 'nokit' is not known to ARDEF" in out:
        return ""
    return f"exit {r.returncode}: {out.strip()[-300:]}"


def as_command(rel):
    """The command line of an entry point with no arguments."""
    return ["bash", rel] if rel.endswith(".sh") else [sys.executable, rel]


def test_every_entry_point_is_found():
    found = entry_points()
    for rel in ("benches/indep/figcheck.py", "char/compare_lib.py", "block/spec_check.py", "tools/readme.py",
                "checks/lvs.sh", "layout/run_magic.sh"):
        assert rel in found
    assert len(found) >= 40


@pytest.mark.parametrize("rel", entry_points())
def test_entry_point_stops_on_nokit(rel):
    assert nokit_stop(as_command(rel)) == ""


def case_commands(path=os.path.join(ROOT, "tests", "fixtures", "c-nokit", "README.md")):
    """The commands of the shared case c-nokit (its indented lines), split into words."""
    return [ln.split() for ln in open(path).read().splitlines() if ln.startswith("    ") and ln.strip()]


@pytest.mark.parametrize("cmd", case_commands(), ids=lambda c: c[0])
def test_case_c_nokit_commands_stop(cmd):
    # the committed files are all these commands read; the kit check comes before any of them
    assert len(case_commands()) == 7
    assert nokit_stop([sys.executable, *cmd]) == ""


def test_nokit_checker_finds_a_program_that_passes(tmp_path):
    # failing case of the checker: a program that ignores the kit and prints a pass is found, and
    # one that goes through main_guard is not
    (tmp_path / "tools").mkdir()
    (tmp_path / "tools" / "pass.py").write_text('if __name__ == "__main__":\n    print("PASS")\n')
    (tmp_path / "tools" / "guarded.py").write_text(
        f"import sys\nsys.path.insert(0, {os.path.join(ROOT, 'tools')!r})\nimport ardef_common as ac\n"
        'if __name__ == "__main__":\n    sys.exit(ac.main_guard(lambda: print("PASS")))\n')
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(["git", "add", "."], cwd=tmp_path, check=True)
    assert entry_points(str(tmp_path)) == ["tools/guarded.py", "tools/pass.py"]
    assert nokit_stop([sys.executable, "tools/pass.py"], cwd=tmp_path) == "exit 0: PASS"
    assert nokit_stop([sys.executable, "tools/guarded.py"], cwd=tmp_path) == ""
