"""reports/unmet.tsv, THE one list of what the brief asks and the project does not meet yet
(columns: what, target, measured). Every writer owns the rows whose `what` starts with its own
prefix ('selfcheck <cell> <corner> ', 'scope ', ...) and replaces only those, under a lock and
through a temporary file; rows of other writers and rows no program writes are kept as they are."""
import fcntl
import os

from ardef_common import ROOT, ArdefError, atomic_write

PATH = os.path.join(ROOT, "reports", "unmet.tsv")
HEADER = "what\ttarget\tmeasured"


def read_rows(path=PATH):
    """Rows of an unmet list as (what, target, measured) tuples; ArdefError on a broken file."""
    if not os.path.isfile(path):
        raise ArdefError(f"unmet list '{path}' not found")
    lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    if not lines or lines[0] != HEADER:
        raise ArdefError(f"unmet list '{path}': first line must be the header '{HEADER}'")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        cols = ln.split("\t")
        if len(cols) != 3 or not all(c.strip() for c in cols):
            raise ArdefError(f"unmet list '{path}' line {n}: want 3 non-empty tab-separated columns: {ln!r}")
        rows.append(tuple(cols))
    return rows


def replace_rows(path, prefix, rows):
    """Replace the rows whose `what` starts with prefix by rows (tab-joined strings); keep all others."""
    if not prefix:
        raise ArdefError("replace_rows needs a non-empty prefix (it would own every row)")
    bad = [r for r in rows if not r.startswith(prefix) or len(r.split("\t")) != 3]
    if bad:
        raise ArdefError(f"unmet rows not of the form '{prefix}...<tab>target<tab>measured': {bad[0]!r}")
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    dfd = os.open(d, os.O_RDONLY)
    try:
        fcntl.flock(dfd, fcntl.LOCK_EX)
        old = open(path).read().splitlines() if os.path.exists(path) else []
        keep = [ln for ln in old if ln.strip() and ln != HEADER and not ln.startswith(prefix)]
        atomic_write(path, "\n".join([HEADER] + keep + list(rows)) + "\n")
    finally:
        os.close(dfd)
