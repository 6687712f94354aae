"""`python -m shuntpeak.blocks.comparator.record RUN`: write the extracted record that
tests/test_comparator_layout.py compares against (tests/cases/comparator_extracted.yaml) from a
measured `check comparator --source extracted --corners tt,extremes --quick --seeds N` run
folder (its measured.json), N the seed count CI runs (the fewest whose chi-square bound keeps
the worst extracted σ below its limit, at least 10). Nothing is typed: every value is the
run's. Per corner it keeps the rows the CI form measures there: every row at tt, the rows
spec.yaml records at each worst corner elsewhere."""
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
    # every row the run measured at every corner: CI re-measures only `corners`; these are
    # for the list of unmet figures (a row may miss where the schematic's worst corner is not)
    from ...unmet import corner_from_name
    run_rows = {}
    for cname, rows in data["rows"].items():
        cs = corner_from_name(cname)
        run_rows[cs] = {rid: float(f"{v:.4g}") for rid, v in rows.items()
                        if isinstance(v, (int, float)) and rid in {r.id for r in sp.rows}}
    head = ("# Extracted comparator, tt and the recorded worst corners (tests/test_comparator_layout.py).\n"
            f"# Written by `python -m shuntpeak.blocks.comparator.record {run}` on "
            f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}\n"
            "# from the measured.json of that `check comparator --source extracted --corners tt,extremes\n"
            f"# --quick --seeds {len(data['plan']['seeds'])}` run (benches {data['times']['total_s']:.0f} s on "
            f"{data['workers']} processes). Rows with pass: false are measured misses.\n")
    head += ("# run_rows: every row of the run at every corner (not re-measured in CI; read by\n"
             "# `python -m shuntpeak unmet`).\n")
    out.write_text(head + yaml.safe_dump({"seeds": data["plan"]["seeds"], "corners": corners,
                                          "run_rows": run_rows}, sort_keys=False))
    return out


def remeasure(rows: set, workers: int = 2, out: Path = CASE) -> Path:
    """Re-measure some seedless rows of the record where it holds them (the kickback rows
    after the integrator, whose transistor-level output they run on, was re-sized): the nominal
    netlist through the extraction flow (layout, DRC, LVS, PEX), those rows' benches at those
    corners, the values written over the old ones and the run named in the header."""
    from ...verify import flow
    from . import measure as meas
    from . import netlist as nlmod
    bad = set(rows) - SEEDLESS
    if bad:
        raise SystemExit(f"only seedless rows can be re-measured alone: {sorted(bad)}")
    rec = yaml.safe_load(out.read_text())
    head = "".join(ln + "\n" for ln in out.read_text().splitlines() if ln.startswith("#"))
    where = {cs: set(v["rows"]) & set(rows) for cs, v in rec["corners"].items()}
    where = {cs: r for cs, r in where.items() if r}
    t0 = time.time()
    run = spice.BUILD / "comparator" / "record_remeasure"
    text = flow.extracted("comparator", nlmod.build(), run / "flow", False).text
    corners = [pdk.parse_corner(cs) for cs in where]
    p = meas.Plan.make(corners, quick=True, seeds=[1, 2], dut_text=text)
    p.rows = {c.name: where[c.spec] for c in corners}
    p.pvt, p.workers = False, workers
    meas._run.errors.clear()
    got = meas.run_plan(p, run / "benches")["rows"]
    if meas._run.errors:
        raise SystemExit(f"bench errors: {meas._run.errors[-1]}")
    sp = specmod.load(block.spec_path("comparator"))
    for c in corners:
        for rid in where[c.spec]:
            v = got[c.name][rid]
            ok, margin = sp.row(rid).judge(v)
            rec["corners"][c.spec]["rows"][rid].update({"value": float(f"{v:.4g}"),
                                                        "margin": float(f"{margin:.3g}"), "pass": bool(ok)})
    head += (f"# Rows {', '.join(sorted(rows))} re-measured by `python -m shuntpeak.blocks.comparator.record "
             f"--remeasure {','.join(sorted(rows))}` on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}\n"
             f"# (extraction flow and those benches at the corners above, {time.time() - t0:.0f} s).\n")
    out.write_text(head + yaml.safe_dump(rec, sort_keys=False))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.comparator.record", description=__doc__)
    ap.add_argument("run", nargs="?", help="the check run folder (build/comparator/extracted/...)")
    ap.add_argument("--remeasure", help="comma list of seedless rows to re-measure in the record")
    ap.add_argument("--workers", type=int, default=2)
    a = ap.parse_args(argv)
    if a.remeasure:
        print(remeasure(set(a.remeasure.split(",")), a.workers))
    elif a.run:
        print(write(Path(a.run)))
    else:
        ap.error("give a run folder or --remeasure ROWS")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
