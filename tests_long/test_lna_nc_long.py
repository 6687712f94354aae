"""Long form of tests/test_lna_nc.py (`make test-long`, SHUNTPEAK_LONG=1): the recorded corner figures with the two-tone IIP3.
Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs tests/ only."""
import pytest

from test_lna_nc import TOL_DB, TOL_REL, measure, recorded  # noqa: F401 (recorded: fixture)


@pytest.mark.parametrize("name", ["tt", "slow_hot", "fast_cold"])
def test_corner_figures_match_record_long(tmp_path, recorded, name):
    from shuntpeak.blocks.lna_nc.report import CORNERS
    r = measure(CORNERS[name], tmp_path / name, iip3=True)
    rec = recorded["corners"][name]
    for k in ("s21_min_db", "s21_max_db", "s11_max_db", "s22_max_db", "nf_max_db", "iip3_dbm"):
        assert r[k] == pytest.approx(rec[k], abs=TOL_DB), k
    assert r["idd_ma"] == pytest.approx(rec["idd_ma"], rel=TOL_REL)
