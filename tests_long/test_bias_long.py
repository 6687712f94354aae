"""Long form of tests/test_bias.py (`make test-long`, SHUNTPEAK_LONG=1): the full 135-corner matrix with 20 seeds.
Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs tests/ only."""
from test_bias import SPEC, _run, netlist, pdk, specmod


def test_full_matrix_passes(tmp_path):
    corners = list(pdk.all_corners())
    res = _run(netlist.build(), corners, tmp_path, seeds=list(range(1, 21)), quick=False)
    bad = [v for v in specmod.evaluate(SPEC, res) if not v.passed]
    assert not bad, [(v.corner, v.row.id, v.value) for v in bad[:10]]
