"""Long form of tests/test_integrator.py (`make test-long`, SHUNTPEAK_LONG=1): the full 135-corner matrix in the CI-form benches, then the long benches at tt and the extremes.
Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs tests/ only."""
from test_integrator import SPEC, WORKERS, Options, measure, netlist, pdk, specmod


def test_long_full_matrix(tmp_path):
    res = measure.measure(netlist.build(), list(pdk.all_corners()),
                          Options(quick=True, workers=WORKERS, out=tmp_path / "pvt"))
    bad = [(v.corner, v.row.id, v.value) for v in specmod.evaluate(SPEC, res) if not v.passed]
    assert not bad, bad[:20]
    res = measure.measure(netlist.build(), pdk.corner_set("tt,extremes", SPEC.extremes()), Options(long=True, workers=WORKERS, out=tmp_path / "long"))
    assert specmod.all_pass(specmod.evaluate(SPEC, res))
