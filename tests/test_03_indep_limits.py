"""Level 3: every tolerance kind of the independent check (benches/indep/plan.TOL) has a case just
past its limit on each side (fails) and just inside it (passes), in the relative regime and,
where the kind has one, in the absolute regime. The output limit is two-sided where max_capacitance
is bound by max_transition, and one-sided (only above fails) where it is the largest load."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "benches", "indep"), os.path.join(ROOT, "benches", "verilog")]
import indep  # noqa: E402
import plan  # noqa: E402

KINDS = [k for k in plan.TOL if k != "power"]


def entry(kind):
    """An entry of the given kind with its tolerance."""
    return plan.Entry(kind, f"case {kind}", {"bound": True} if kind == "limit" else {}, {}, plan.TOL[kind])


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("factor,ok", [(1.1, False), (-1.1, False), (0.9, True), (-0.9, True)])
def test_relative_limit(kind, factor, ok):
    rel, ab = plan.TOL[kind]
    meas = 100 * ab / rel if ab else 1.0          # relative limit dominates (10x the crossover)
    lim = max(rel * meas, ab)
    assert indep.judge(entry(kind), meas + factor * lim, meas)[0] is ok


@pytest.mark.parametrize("kind", [k for k in KINDS if plan.TOL[k][1] > 0])
@pytest.mark.parametrize("factor,ok", [(1.1, False), (-1.1, False), (0.9, True), (-0.9, True)])
def test_absolute_limit(kind, factor, ok):
    rel, ab = plan.TOL[kind]
    meas = 0.1 * ab / rel                          # absolute limit dominates
    assert indep.judge(entry(kind), meas + factor * ab, meas)[0] is ok


@pytest.mark.parametrize("side,ok", [("above", False), ("below", False), ("inside_hi", True), ("inside_lo", True)])
def test_power_span_limit(side, ok):
    rel = plan.TOL["power"][0]
    span = [20e-15, 23e-15]
    hi, lo = max(span) * (1 + rel), min(span) * (1 - rel)
    val = dict(above=hi * 1.01, below=lo * 0.99, inside_hi=hi * 0.99, inside_lo=lo * 1.01)[side]
    assert indep.judge(entry("power"), val, span)[0] is ok


@pytest.mark.parametrize("factor,ok", [(1.1, False), (0.9, True), (-0.9, True), (-1.1, True), (-50, True)])
@pytest.mark.parametrize("meas", [0.5e-9, 10e-12])   # relative and absolute regime
def test_limit_one_sided_when_not_bound(factor, ok, meas):
    rel, ab = plan.TOL["limit"]
    e = plan.Entry("limit", "case limit", {"bound": False}, {}, plan.TOL["limit"])
    lim = max(rel * meas, ab)
    assert indep.judge(e, meas - factor * lim, meas)[0] is ok     # Liberty limit below the measurement fails


def test_limit_fails_a_moved_max_capacitance():
    e = plan.Entry("limit", "case limit", {"bound": True}, {}, plan.TOL["limit"])
    assert indep.judge(e, float("nan"), 0.5e-9) == (False, "the Liberty's max_capacitance is not the load "
                                                           "measured at (measure again)")
