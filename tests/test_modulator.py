"""Tests of the modulator deck's time-step aid: breakpoints about every latch edge."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator as mod  # noqa: E402


def corners(text):
    """Every pulse corner of the aid's sources within one period, relative to cycle 0's CLK rise."""
    times = []
    for line in text.splitlines():
        found = re.match(r"Vbk\d+ \S+ 0 pulse\(0 1 (\S+) (\S+)n (\S+)n (\S+)n (\S+)\)", line)
        if found:
            td, tr, pw, tf, period = (float(found.group(1)), *(float(found.group(k)) * 1e-9 for k in (2, 3, 4)),
                                      float(found.group(5)))
            assert period == pytest.approx(mod.T)
            times += [td, td + tr, td + tr + pw, td + tr + pw + tf]
    return sorted(t - mod.T0 for t in times)


@pytest.mark.parametrize("edge", [78e-9, 98e-9, 129.3e-9])
def test_breakpoints_span_the_edge_at_every_corner(edge):
    times = corners(mod.breakpoints(edge))
    assert len(times) == 16
    assert times[0] == pytest.approx(edge - 4.0e-9)
    assert times[-1] == pytest.approx(edge + 4.2e-9)
    # never more than 0.8 ns apart, and 0.4 ns within 1 ns of the edge
    gaps = [b - a for a, b in zip(times, times[1:])]
    assert max(gaps) <= 0.8e-9 + 1e-15
    near = [b - a for a, b in zip(times, times[1:]) if abs(a - edge) <= 1e-9]
    assert near and max(near) <= 0.4e-9 + 1e-15


def test_the_aid_loads_nothing():
    for line in mod.breakpoints(98e-9).splitlines():
        if line.startswith("V"):
            node = line.split()[1]
            assert node.startswith("bk") and line.split()[2] == "0"
