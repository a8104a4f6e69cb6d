"""Level 1: no release tag while reports/unmet.tsv holds a row (tools/release.py, make release).

Cases on a small git repository of their own: one row (just past the limit) refuses and tags
nothing; no row and every scope item built tags; an unbuilt scope item without its row refuses;
uncommitted changes refuse. The committed list (it has rows) is refused without tagging; a tag on
HEAD while rows remain is caught, and the real HEAD passes that check.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402
import release  # noqa: E402
import unmet  # noqa: E402

HEAD = "kind\tname\trelease\tdetect\tdescription\n"
SITE_ITEM = "site\tardef_sc_dbl\t1\tsite:ardef_sc_dbl\tthe site\n"
LEF = "SITE ardef_sc_dbl\n  SIZE 0.46 BY 5.44 ;\nEND ardef_sc_dbl\n"


def repo(path, unmet_rows=(), scope_items=SITE_ITEM):
    """A committed git repository with an unmet list, a scope list and a site LEF."""
    for d in ("reports", "docs", "tech"):
        os.makedirs(path / d, exist_ok=True)
    (path / "reports" / "unmet.tsv").write_text("\n".join([unmet.HEADER] + list(unmet_rows)) + "\n")
    (path / "docs" / "scope.tsv").write_text(HEAD + scope_items)
    (path / "tech" / "ardef_sc__sites.lef").write_text(LEF)
    g = ["git", "-C", str(path)]
    subprocess.run(["git", "init", "-q", str(path)], check=True)
    subprocess.run(g + ["add", "."], check=True)
    subprocess.run(g + ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "x"], check=True)
    return str(path)


def tags(root):
    """Tags of a repository."""
    return subprocess.run(["git", "-C", root, "tag"], capture_output=True, text=True, check=True).stdout.split()


def cli(*args):
    """Run release.py; (rc, output)."""
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "release.py"), *args],
                       capture_output=True, text=True,
                       env=dict(os.environ, GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@t"))
    return p.returncode, p.stdout + p.stderr


def test_one_row_refuses(tmp_path):
    r = repo(tmp_path, ["liberty x y\tcharacterized\tnot characterized"])
    rc, out = cli("--tag", "v1", "--root", r)
    assert rc == 1 and "reports/unmet.tsv holds 1 row (first: liberty x y)" in out, out
    assert tags(r) == []


def test_no_row_and_all_built_tags(tmp_path):
    r = repo(tmp_path)
    rc, out = cli("--tag", "v1", "--root", r)
    assert rc == 0 and "tagged HEAD as v1" in out, out
    assert tags(r) == ["v1"]
    rc, out = cli("--tag", "v1", "--root", r)
    assert rc == 1 and "tag 'v1' exists already" in out


def test_unbuilt_scope_item_without_row_refuses(tmp_path):
    r = repo(tmp_path, scope_items=SITE_ITEM + "cell\tardef_sc__x_1\t1\tcell:ardef_sc__x_1\ta cell\n")
    rc, out = cli("--tag", "v1", "--root", r)
    assert rc == 1 and "not built and not in the unmet list: cell ardef_sc__x_1" in out, out
    assert tags(r) == []


def test_uncommitted_changes_refuse(tmp_path):
    r = repo(tmp_path)
    (tmp_path / "docs" / "scope.tsv").write_text(HEAD + SITE_ITEM + "\n")
    rc, out = cli("--tag", "v1", "--root", r)
    assert rc == 1 and "uncommitted changes" in out and tags(r) == []


def test_committed_list_refuses_the_release():
    rows = unmet.read_rows()
    assert rows, "the unmet list is empty: this case needs rows"
    assert any(f"holds {len(rows)} rows" in b for b in release.reasons(ROOT))


def test_tag_on_head_with_rows_is_caught(tmp_path):
    r = repo(tmp_path, ["a\tb\tc"])
    assert release.check_head(r) == []
    subprocess.run(["git", "-C", r, "tag", "v0"], check=True)
    assert release.check_head(r) == ["HEAD is tagged v0 while reports/unmet.tsv holds 1 row"]
    rc, out = cli("--check-head", "--root", r)
    assert rc == 1 and "HEAD is tagged v0" in out


def test_real_head_agrees_with_the_list():
    rc, out = cli("--check-head")
    assert rc == 0, out


def test_make_release_needs_a_tag():
    p = subprocess.run(["make", "-s", "release"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "make release TAG=<name>" in p.stderr


def test_bad_tag_name_is_named(tmp_path):
    r = repo(tmp_path)
    with pytest.raises(ac.ArdefError, match="'-x'"):
        release.tag(r, "-x")
