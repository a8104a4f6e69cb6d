"""Level 3: the Verilog-vs-ngspice level limits (0.2 and 0.8 VDD) each have a case just past the
limit on both sides (an intermediate level: a failure) and just inside (a clean 0 or 1)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "vcompare"))
import vcompare as vc  # noqa: E402


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("frac,level", [(vc.LO * 0.95, "0"), (vc.LO * 1.05, "m"),
                                        (vc.HI * 0.95, "m"), (vc.HI * 1.05, "1")])
def test_level_limits(vdd, frac, level):
    t = np.array([0.0, 1.0])
    got = vc.classify(t, np.array([frac * vdd, frac * vdd]), vdd)
    assert set(got) == {level}
