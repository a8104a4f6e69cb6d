"""Test session set-up: mark the session's start for the gate records (tools/gates.py check --since)."""
import os
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ardef_common as ac  # noqa: E402

SESSION_START = os.path.join(os.environ.get("BUILD", os.path.join(ROOT, "build")), "gates", "session.start")


def pytest_sessionstart(session):
    """Write build/gates/session.start: every gate record the last test accepts is newer than it."""
    ac.atomic_write(SESSION_START, f"test session started {time.strftime('%Y-%m-%d %H:%M:%S')}\n")
