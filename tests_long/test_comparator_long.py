"""Long form of tests/test_comparator.py and tests/test_comparator_layout.py (`make test-long`,
SHUNTPEAK_LONG=1): the full check (60 Monte Carlo seeds, 11-level 500-cycle S-curves, every
bench at every corner) at tt and the recorded worst corners, on the schematic and after
extraction. Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs
tests/ only."""
import json

from test_comparator import SPEC, cli
from test_comparator_layout import _record


def test_long_check_all_corners(tmp_path):
    out = tmp_path
    rc = cli(["check", "comparator", "--corners", "tt,extremes", "--out", str(out)])
    data = json.loads((out / "measured.json").read_text())
    assert len(data["plan"]["seeds"]) == 60
    # exit 1 exactly when spec.yaml records a miss at an extreme (v_meta at ss/85 on this sizing)
    recorded_miss = any("margin -" in e["evidence"] for e in SPEC.meta["extremes"])
    assert rc == (1 if recorded_miss else 0)


def test_long_extracted_check_tt_and_extremes(tmp_path):
    """The long form: `check comparator --source extracted --corners tt,extremes` with the
    60-seed Monte Carlo after extraction and every bench at every corner; its exit status is a
    miss exactly when the CI record holds one."""
    out = tmp_path
    rc = cli(["check", "comparator", "--source", "extracted", "--corners", "tt,extremes",
              "--workers", "2", "--out", str(out)])
    data = json.loads((out / "measured.json").read_text())
    assert len(data["plan"]["seeds"]) == 60
    rec = _record()
    recorded_miss = any(not r["pass"] for c in rec["corners"].values() for r in c["rows"].values())
    assert rc == (1 if recorded_miss else 0)
