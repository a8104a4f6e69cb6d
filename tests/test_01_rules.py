"""Level 1: the technology numbers of tech/sky130A/rules.tcl agree with the kit's own Magic
DRC deck, so drawing code never works from a wrong rule."""
import os
import re

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.tech")


def ours():
    """Our rules dict as {key: value}."""
    text = open(os.path.join(ROOT, "tech", "sky130A", "rules.tcl")).read()
    return {k: float(v) for k, v in re.findall(r"^\s+(\w+)\s+\{([-\d.]+)\s", text, re.M)}


def kit_value(kind, rule_id):
    """Value (um) of the kit's first 'width' or 'spacing' statement tagged (rule_id)."""
    text = open(TECH).read().replace("\\\n", " ")
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0] == kind and f"({rule_id})" in line:
            return int(tok[2] if kind == "width" else tok[3]) / 1000.0
    raise AssertionError(f"kit has no {kind} rule ({rule_id})")


# (our key, kind of kit statement, kit rule id)
CASES = [
    ("poly_w", "width", "poly.1a"),
    ("poly_s", "spacing", "poly.2"),
    ("li_w", "width", "li.1"),
    ("li_s", "spacing", "li.3"),
    ("m1_w", "width", "met1.1"),
    ("m1_s", "spacing", "met1.2"),
    ("m2_w", "width", "met2.1"),
    ("m2_s", "spacing", "met2.2"),
    ("m3_w", "width", "met3.1"),
    ("m3_s", "spacing", "met3.2"),
    ("pc_diff", "spacing", "licon.14"),
    ("pc_pdiff", "spacing", "licon.9 + psdm.5a"),
    ("licon", "width", "licon.1"),
]


@pytest.mark.parametrize("key,kind,rule_id", CASES)
def test_rule_matches_kit(key, kind, rule_id):
    assert ours()[key] == pytest.approx(kit_value(kind, rule_id), abs=1e-9)


def test_a_changed_rule_would_be_caught():
    r = dict(ours())
    r["poly_s"] = 0.20
    assert r["poly_s"] != pytest.approx(kit_value("spacing", "poly.2"), abs=1e-9)
