"""Long form of tests/test_bias.py (`make test-long`, SHUNTPEAK_LONG=1): the full 135-corner matrix with 20 seeds.
Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs tests/ only."""
from test_bias import SPEC, _run, netlist, pdk, specmod


def test_full_matrix_passes(tmp_path):
    corners = list(pdk.all_corners())
    res = _run(netlist.build(), corners, tmp_path, seeds=list(range(1, 21)), quick=False)
    bad = [v for v in specmod.evaluate(SPEC, res) if not v.passed]
    assert not bad, [(v.corner, v.row.id, v.value) for v in bad[:10]]


def test_extracted_full_matrix_and_supply_pass(tmp_path):
    """Issue 21: the extracted cell (layout, DRC, LVS, PEX, allowance) over the 135 corners and
    tt and the worst corners at 1.14/1.26 V, each with its RC corner, 20 seeds; start-up and the
    LNA's NF with the extracted cell at every one of them."""
    from shuntpeak.verify import flow, rc_corners
    nl = flow.extracted("bias", netlist.build(), tmp_path / "flow", progress=False)
    corners = list(pdk.all_corners()) + pdk.corner_set("vdd", SPEC.extremes())
    corners = rc_corners.paired(list(dict.fromkeys(corners)), SPEC)
    res = _run(nl, corners, tmp_path, seeds=list(range(1, 21)), quick=False)
    bad = [v for v in specmod.evaluate(SPEC, res) if not v.passed]
    assert len(res) == len(corners) and not bad, [(v.corner, v.row.id, v.value) for v in bad[:10]]
