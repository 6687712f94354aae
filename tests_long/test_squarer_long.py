"""Long form of tests/test_squarer.py (`make test-long`, SHUNTPEAK_LONG=1): the full 135-corner matrix in the CI-form benches, then the long benches at tt and the extremes.
Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs tests/ only."""
from test_squarer import SPEC, WORKERS, Options, measure, netlist, pdk, specmod


def test_long_full_matrix_and_long_benches(tmp_path):
    res = measure.measure(netlist.build(), list(pdk.all_corners()),
                          Options(quick=True, workers=WORKERS, out=tmp_path / "pvt"))
    verdicts = specmod.evaluate(SPEC, res)
    bad = [(v.corner, v.row.id, v.value) for v in verdicts if not v.passed]
    assert not bad, bad[:20]
    corners = pdk.corner_set("tt,extremes", SPEC.extremes())
    res = measure.measure(netlist.build(), corners, Options(long=True, workers=WORKERS, out=tmp_path / "long"))
    assert specmod.all_pass(specmod.evaluate(SPEC, res))
