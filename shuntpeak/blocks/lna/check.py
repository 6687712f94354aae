"""`python -m shuntpeak check lna [--corners tt,slow,fast] [--quick] [--fault NAME]`

Builds the LNA netlist from the sizing, runs the RF benches at each corner, prints every
spec row (brief's figure, limit, measured, margin, pass/fail), writes JSON, a Markdown
datasheet and Touchstone files under build/lna/check/, and exits 1 on any miss.
"""
from __future__ import annotations

import argparse
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import pdk, rfbench, spec, spice
from . import netlist

SPEC = Path(__file__).parent / "spec.yaml"
FIGURES = None  # every row of the spec file


def run_corners(corners, quick=False, fault=None, out=None, sizing=None):
    """{corner name: measured dict}; corners run in parallel (3 ngspice processes each)."""
    nl = netlist.build(sizing, fault=fault)
    out = Path(out or spice.BUILD / "lna" / "check" / (fault or "nominal")).resolve()

    def one(c):
        r = rfbench.measure(nl.text, "lna", c, out / c.name, nl.sizing["iref"], quick=quick)
        rfbench.touchstone(r, out / c.name / f"lna_{c.name}.s2p")
        return c.name, r

    with ThreadPoolExecutor(max(1, len(corners))) as ex:
        return dict(ex.map(one, corners)), out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="shuntpeak check lna")
    ap.add_argument("--corners", default="tt,slow,fast",
                    help="comma list of tt, slow, fast, sf, fs or mos/res/cap/temp as 'ss/wcs/wcs/85'")
    ap.add_argument("--quick", action="store_true", help="coarser sweeps (CI form)")
    ap.add_argument("--fault", default=None, help=f"planted fault: {', '.join(netlist.FAULTS)}")
    a = ap.parse_args(argv)
    pdk.pdk_root()
    corners = [pdk.parse_corner(c.replace("/", ",")) for c in a.corners.split(",")]
    sp = spec.load(SPEC)
    t0 = time.time()
    res, out = run_corners(corners, a.quick, a.fault)
    verdicts = spec.evaluate(sp, {k: {r.id: v.get(r.id, float("nan")) for r in sp.rows}
                                  for k, v in res.items()})
    print(spec.table(verdicts))
    js, md = spec.write_results(sp, verdicts, out)
    ok = spec.all_pass(verdicts)
    print(f"\n{'PASS' if ok else 'FAIL'}: {sum(not v.passed for v in verdicts)} misses; "
          f"{len(corners)} corners in {time.time() - t0:.1f} s; results in {js} and {md}")
    return 0 if ok else 1
