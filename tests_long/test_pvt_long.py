"""Long form (`make test-long`, tests_long/): every block over the full matrix, and each
row's worst corner is the one recorded in its spec.yaml `extremes` (the set CI runs)."""
import subprocess
import sys

import pytest

from shuntpeak import block, spec


@pytest.mark.parametrize("name", [b for b in block.blocks()
                                  if spec.load(block.spec_path(b)).meta.get("extremes")])
def test_matrix_worst_corners_are_recorded(name, tmp_path):
    sp = spec.load(block.spec_path(name))
    out = tmp_path
    args = ["check", name, "--corners", "pvt", "--out", str(out)]
    if name == "comparator":
        args.append("--quick")          # 15 distinct simulations; the MC rows at 10 seeds
    subprocess.run([sys.executable, "-m", "shuntpeak", *args], capture_output=True, text=True)
    verdicts = spec.load_verdicts(sp, out / f"{name}_results.json")
    recorded = {}
    for e in sp.meta["extremes"]:
        for rid in e["rows"]:
            recorded.setdefault(rid, set()).add(e["corner"])
    for rid, v in spec.worst_corners(verdicts).items():
        assert v.corner in recorded.get(rid, set()), \
            f"{name} {rid}: worst now at {v.corner} ({v.value:.4g}), recorded {recorded.get(rid)}"
