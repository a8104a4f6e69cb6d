"""Level 1: no committed file says that a person did the work (brief: say what a program or a run
did, or what the file is). Every file of `git ls-files` is scanned, this one too, against PATTERNS,
the one list of such phrases; a phrase may run over a line break and a comment leader.

Files taken from elsewhere (tests/fixtures/, copied unchanged) are not scanned.
Passing case: this repository, and phrases that only look alike (another sense of the words).
Failing cases: a small git repository with one such phrase a case, each caught with its file and line.
The phrases of the cases are built at run time, so this file holds none.
"""
import os
import re
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import machine_paths as mp  # noqa: E402
from test_01_paths import git_repo  # noqa: E402  (a git repository of given files, for the cases)

SEP = r"[-\s*#/]*"        # between two words: hyphen, blanks, a line break and a comment leader
PATTERNS = [re.compile(p, re.I) for p in (
    rf"\bby{SEP}hand\b",
    rf"\bhand{SEP}(?:written|typed|made|derived|drawn|coded|edited|entered|picked|placed|measured|"
    r"tuned|copied|counted|computed|checked|schematic|verilog|measurement)\b",
    rf"\bthe{SEP}lead\b",
    r"\bmanual(?=ly\b)",
    rf"\btyped{SEP}(?:by|in|from|up)\b",
    rf"\bby{SEP}eye\b",
)]


def hits_in_text(text):
    """(line number, phrase with its blanks squeezed) of every match of PATTERNS in a text."""
    out = []
    for pat in PATTERNS:
        out += [(text.count("\n", 0, m.start()) + 1, " ".join(m.group(0).split())) for m in pat.finditer(text)]
    return sorted(out)


# files taken from elsewhere (tests/fixtures/, each folder a copy of a shared case, kept byte-identical):
# their words are not ours to change
FIXTURES = "tests/fixtures/"


def scan(root):
    """Every hit in the tracked files of root, fixtures aside: (file, line, phrase)."""
    out = []
    for rel in mp.tracked_files(root):
        if rel.startswith(FIXTURES):
            continue
        p = os.path.join(root, rel)
        if os.path.isfile(p):
            with open(p, "rb") as f:
                out += [(rel, n, m) for n, m in hits_in_text(f.read().decode("utf-8", errors="replace"))]
    return out


def words(*parts):
    """A phrase joined from its parts at run time (so this file holds none)."""
    return "".join(parts)


# (text on line 2 of a file, the phrase reported)
BAD = [
    (words("measured by", " hand (KIT_NOTES)"), words("by", " hand")),
    (words("typed", " by", " hand"), words("typed", " by")),
    (words("Hand", "-written schematic"), words("Hand", "-written")),
    (words("a hand", "written list"), words("hand", "written")),
    (words("hand", " written"), words("hand", " written")),
    (words("against the hand", " schematic"), words("hand", " schematic")),
    (words("the hand", " Verilog model"), words("hand", " Verilog")),
    (words("Hand", "-derived test case"), words("Hand", "-derived")),
    (words("small copies, hand", "-made"), words("hand", "-made")),
    (words("filled in by the", " lead"), words("the", " lead")),
    (words("the", " lead's session"), words("the", " lead")),
    (words("edited manu", "ally"), words("manu", "al")),
    (words("each number was typed", " from one run"), words("typed", " from")),
    (words("checked by", " eye"), words("by", " eye")),
]


@pytest.mark.parametrize("line,phrase", BAD)
def test_a_person_phrase_is_caught(tmp_path, line, phrase):
    repo = git_repo(tmp_path, {"ok.txt": "nothing here\n", "bad.md": f"line one\n{line}\n"})
    hits = scan(repo)
    assert ("bad.md", 2, phrase) in hits and {h[:2] for h in hits} == {("bad.md", 2)}, hits


def test_a_phrase_over_a_comment_line_break_is_caught(tmp_path):
    text = words("* first line\n* a copy of the hand", "\n* schematic as of commit 59a2e71\n")
    repo = git_repo(tmp_path, {"case.spice": text})
    assert scan(repo) == [("case.spice", 2, words("hand", " * schematic"))]


def test_every_pattern_has_a_failing_case():
    for pat in PATTERNS:
        assert any(pat.search(line) for line, _ in BAD), pat.pattern


def test_look_alikes_pass(tmp_path):
    text = ("on the other hand, written directly, not generated\nthe leading edge; a hand-off of the clock\n"
            "see Magic's manual; typed Tcl lists\nthe pad measured in the platform's PDN run\n")
    repo = git_repo(tmp_path, {"ok.md": text})
    assert scan(repo) == []


def test_untracked_files_are_not_scanned(tmp_path):
    repo = git_repo(tmp_path, {"a.txt": "clean\n"})
    (tmp_path / "scratch.txt").write_text(words("by", " hand\n"))
    assert scan(repo) == []


def test_committed_files_say_no_person_did_the_work():
    hits = scan(ROOT)
    assert hits == [], "\n".join(f"{f}:{n}: {m}" for f, n, m in hits)


def test_fixtures_are_not_scanned_but_their_neighbours_are(tmp_path):
    (tmp_path / "tests" / "fixtures" / "c-x").mkdir(parents=True)
    (tmp_path / "tests" / "fixtures" / "c-x" / "run.sh").write_text(words("# the hand", " schematic\n"))
    (tmp_path / "tests" / "cases").mkdir()
    (tmp_path / "tests" / "cases" / "x.txt").write_text(words("by", " hand\n"))
    repo = git_repo(tmp_path, {})
    assert scan(repo) == [("tests/cases/x.txt", 1, words("by", " hand"))]
