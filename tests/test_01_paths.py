"""Level 1: no committed file holds an absolute path of the machine (work tree, shared folder,
temporary folder, home folders); tools/machine_paths.py scans `git ls-files`.

Passing case: this repository. Failing cases: a small git repository with one such path per folder,
each caught with its file and line. Cases that must pass: the install defaults and a relative citation.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import machine_paths as mp  # noqa: E402


def git_repo(path, files):
    """A git repository at path holding files {name: text}, all added to the index."""
    subprocess.run(["git", "init", "-q", str(path)], check=True)
    for name, text in files.items():
        (path / name).write_text(text)
    subprocess.run(["git", "-C", str(path), "add", "."], check=True)
    return str(path)


def test_committed_files_hold_no_machine_path():
    assert mp.scan(ROOT) == []


def test_cli_passes_this_repository():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "machine_paths.py")],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "0 in committed files" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("folder", mp.FOLDERS)
def test_a_machine_path_is_caught(tmp_path, folder):
    path = "/" + folder + "/someone/reference/paper.txt"     # built here, so this file holds none
    repo = git_repo(tmp_path, {"ok.txt": "nothing here\n", "bad.md": f"line one\ncite {path} here\n"})
    assert mp.scan(repo) == [("bad.md", 2, path)]
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "machine_paths.py"), "--root", repo],
                       capture_output=True, text=True)
    assert p.returncode == 1 and f"bad.md:2: machine path {path}" in p.stdout, p.stdout + p.stderr


def test_defaults_and_relative_citations_pass(tmp_path):
    url = "https://example.org/" + "home" + "/page"            # built here, so this file holds none
    text = ("PDK_ROOT ?= /opt/pdk\nPYTHON_EXE=/opt/eda/bin/python3\n"
            "see ../shared/reference/001_e812393bf52040aa.txt lines 48-57\n"
            f"{url} and $(TOP)/build/x\n")
    repo = git_repo(tmp_path, {"Makefile": text})
    assert mp.scan(repo) == []


def test_untracked_files_are_not_scanned(tmp_path):
    repo = git_repo(tmp_path, {"a.txt": "clean\n"})
    (tmp_path / "scratch.txt").write_text("/" + "tmp" + "/x\n")
    assert mp.scan(repo) == []


def test_not_a_git_tree_is_named(tmp_path):
    with pytest.raises(ac.ArdefError, match=str(tmp_path)):
        mp.scan(str(tmp_path))
