"""Long form of tests/test_inductance.py (`make test-long`, SHUNTPEAK_LONG=1): Greenhouse against the current-sheet formula over the generator's whole range.
Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs tests/ only."""
import pytest

from test_inductance import I, Spiral, _band, _range


def test_greenhouse_whole_range():
    bad = []
    rows = _range()
    assert len(rows) > 40
    for n, w, s, d in rows:
        sp = Spiral("x", n, w, s, d)
        r = I.spiral_network(sp).inductance() / sp.L_current_sheet()
        lo, hi = _band(n)
        if not lo <= r <= hi:
            bad.append((n, w, s, d, round(r, 3)))
    assert not bad, bad
