"""`python -m shuntpeak check comparator [--corners tt,slow,fast] [--quick] [--fault latch]`

Runs every comparator bench in parallel ngspice processes, prints the spec table with the
brief's figure beside each limit, writes build/comparator/<run>/comparator_results.json and a
Markdown datasheet, and exits non-zero on any miss. SHUNTPEAK_LONG=1 runs the long Monte Carlo
(60 seeds). --fault latch enlarges one latch NMOS (M3) by 40 % (the planted fault).
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from ... import pdk
from ... import spec as specmod
from . import bench as b
from .measure import Plan, measure, _run

SPEC = Path(__file__).with_name("spec.yaml")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="shuntpeak check comparator")
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--quick", action="store_true", help="CI form: 10 seeds, short S-curve")
    ap.add_argument("--fault", default="none", choices=["none", "latch"])
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--reuse", action="store_true", help="re-judge the last measured.json of this run")
    a = ap.parse_args(argv)
    corners = [pdk.parse_corner(c) for c in a.corners.split(",")]
    pdk.pdk_root()
    long = os.environ.get("SHUNTPEAK_LONG") == "1"
    plan = Plan.make(corners, quick=a.quick and not long, long=long, fault=a.fault, workers=a.workers)
    out = Path(a.out) if a.out else b.BUILD / ("run_" + a.fault + ("_quick" if a.quick else "") + ("_long" if long else ""))
    if a.reuse and (out / "measured.json").is_file():
        data = json.loads((out / "measured.json").read_text())
        data["rows"] = {c: {k: float("nan") if v is None else float(v) for k, v in r.items()}
                        for c, r in data["rows"].items()}
    else:
        data = measure(plan, out)
    spec = specmod.load(SPEC)
    verdicts = specmod.evaluate(spec, data["rows"])
    print(f"comparator: {len(plan.seeds)} Monte Carlo seeds ({plan.seeds[0]}..{plan.seeds[-1]}), "
          f"fault={plan.fault}, {data['times']['total_s']:.0f} s on {data['workers']} processes")
    print(specmod.table(verdicts))
    ok = specmod.all_pass(verdicts)
    pvt = data["pvt_tdec_ps"]
    if pvt:
        lim = spec.row("t_dec").limit["max"]
        print("\ndecision time at 10 mV, every MOS corner × temperature (typ res/cap):")
        for k, v in pvt.items():
            flag = "pass" if v <= lim else "FAIL"
            print(f"  {k:<22} {v:7.1f} ps  margin {lim - v:+6.1f}  {flag}")
            ok &= v <= lim
    for c, x in data["extra"].items():
        print(f"\n{c}: offset mean {data['rows'][c]['offset_mean']:+.3f} mV, σ {data['rows'][c]['offset_sigma']:.3f} mV; "
              f"S-curve σ {x.get('sc_sigma_mV', float('nan')):.4f} ± {x.get('sc_sigma_err_mV', float('nan')):.4f} mV "
              f"vs prediction {x['sigma_pred_mV']:.4f} mV (weights ∫w = {x['win_integral']:.3f}); "
              f"q settles {x['t_dec_qb_ps']:.0f} ps (qb) / {data['rows'][c]['t_dec']:.0f} ps (q); τ = {x['tau_ps']:.1f} ps")
    if _run.errors:
        print(f"\n{len(_run.errors)} deck(s) failed; their rows read NaN. First:\n{_run.errors[0][:800]}")
    extra_md = "```\n" + json.dumps({"pvt_tdec_ps": pvt, "times": data["times"]}, indent=1) + "\n```\n"
    js, md = specmod.write_results(spec, verdicts, out, extra_md)
    print(f"\nresults: {js}\ndatasheet: {md}")
    print("PASS" if ok else "FAIL: at least one row misses its limit")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
