"""`python -m shuntpeak.blocks.comparator.record RUN`: write the extracted record that
tests/test_comparator_layout.py compares against (tests/cases/comparator_extracted.yaml) from a
measured `check comparator --source extracted --corners tt,extremes --quick --seeds 20` run
folder (its measured.json). Nothing is typed: every value is the run's. Per corner it keeps the
rows the CI form measures there: every row at tt, the rows spec.yaml records at each worst
corner elsewhere."""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

import yaml

from ... import block, pdk, spec as specmod, spice

CASE = spice.REPO / "tests" / "cases" / "comparator_extracted.yaml"
SEEDLESS = {"offset_sys", "kick_diff", "kick_cm", "t_dec", "v_meta", "noise_sigma", "hysteresis", "energy"}


def write(run: Path, out: Path = CASE) -> Path:
    data = json.loads((Path(run) / "measured.json").read_text())
    sp = specmod.load(block.spec_path("comparator"))
    tt = pdk.parse_corner("tt")
    want = {tt.spec: [r.id for r in sp.rows]}
    for e in sp.meta.get("extremes") or []:
        c = pdk.parse_corner(str(e["corner"]))
        if c != tt:
            want.setdefault(c.spec, []).extend(e["rows"])
    corners = {}
    for cs, ids in want.items():
        c = pdk.parse_corner(cs)
        rows = data["rows"].get(c.name)
        if rows is None:
            raise SystemExit(f"{run}: corner {cs} not in the run")
        corners[cs] = {"rows": {}}
        for rid in dict.fromkeys(ids):
            v = rows[rid]
            ok, margin = sp.row(rid).judge(v)
            corners[cs]["rows"][rid] = {"value": float(f"{v:.4g}"), "margin": float(f"{margin:.3g}"),
                                        "pass": bool(ok), "seedless": rid in SEEDLESS}
    head = ("# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).\n"
            f"# Written by `python -m shuntpeak.blocks.comparator.record {run}` on "
            f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}\n"
            "# from the measured.json of that `check comparator --source extracted --corners tt,extremes\n"
            f"# --quick --seeds {len(data['plan']['seeds'])}` run (benches {data['times']['total_s']:.0f} s on "
            f"{data['workers']} processes). Rows with pass: false are measured misses.\n")
    out.write_text(head + yaml.safe_dump({"seeds": data["plan"]["seeds"], "corners": corners},
                                         sort_keys=False))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.comparator.record", description=__doc__)
    ap.add_argument("run", help="the check run folder (build/comparator/extracted/...)")
    a = ap.parse_args(argv)
    print(write(Path(a.run)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
