"""Device sweep: DRC and LVS of many registry cells, with timings: every cell's DRC in one
KLayout run (drc.run_drc_batch), the LVS runs in parallel processes.

Used by tests/test_layout_devices.py and to measure the flow's times
(``python -m shuntpeak.verify.devsweep [--long]`` writes build/verify/devsweep.json).
Each job is (cell, checks) with checks a subset of {"drc", "lvs"}. The sweep checks real
cells only; the planted faults of the device generators are patches under
tests/faults/devices/, which tests/test_layout_devices.py applies to copies of the tree.
"""
from __future__ import annotations

import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..spice import BUILD, cores

# Sizes the blocks need (LNA sizing.yaml, comparator sizing.yaml) and the corners of each
# generator's range.
SHORT = [
    "nmos_w0.15_l0.13_ng1",          # minimum W, L
    "pmos_w0.15_l0.13_ng1_guard",    # minimum, guard ring
    "nmos_w16_l0.2_ng8",             # comparator input pair
    "pmos_w3_l0.13_ng2",             # comparator latch PMOS
    "nmos_w120_l0.13_ng30",          # LNA M1 (wf 4 µm)
    "pmos_w60_l0.13_ng4_guard",      # wf 15 µm: gate contacted on both sides, ring
    "nmos_w4_l1_ng4",                # long L
    "rppd_w0.5_l1_s1",               # rppd minimum
    "rppd_w1_l5_s3",                 # 3 segments in series
    "rsil_w0.5_l0.5_s1",             # rsil minimum
    "cmim_w5_l5",
    "cmim_w30_l30",
    "demo_hier",                     # a MOS as a subcell (X line), deep LVS
]
# DRC only (no devices): via stacks of common.via
VIAS = ["viastack_b1_t7_w3_h3", "viastack_b1_t5_w0.3_h0.3", "viastack_b5_t6_w1_h8"]


def _long():
    out = []
    for k in "np":
        for w, ng in ((0.15, 1), (1, 1), (2, 1), (10, 4), (16, 8), (20, 4), (32, 8), (60, 4),
                      (60, 16), (28, 7), (72, 18), (96, 24), (120, 30)):
            for l in (0.13, 1):
                out.append(f"{k}mos_w{w:g}_l{l:g}_ng{ng}")
        for w, ng in ((0.15, 1), (10, 4), (60, 16)):
            out.append(f"{k}mos_w{w:g}_l0.13_ng{ng}_guard")
        out.append(f"{k}mos_w16_l0.2_ng8")
    for kind in ("rppd", "rsil"):
        for w in (0.5, 1, 2):
            for l in ((0.5, 5, 20) if kind == "rsil" else (1, 5, 20)):
                for s in (1, 3):
                    out.append(f"{kind}_w{w:g}_l{l:g}_s{s}")
    for w, l in ((5, 5), (10, 10), (20, 20), (30, 30), (5, 30), (59, 59)):
        out.append(f"cmim_w{w:g}_l{l:g}")
    return out


LONG = sorted(set(_long()) | set(SHORT))


def workers() -> int:
    n = int(os.environ.get("SHUNTPEAK_JOBS", "0")) or cores()
    return max(1, n)


def _lvs_one(job):
    name, gds, cdl, root = job
    from . import lvs
    r = lvs.run_lvs(gds, cdl, Path(root) / "lvs" / Path(gds).stem)
    return name, {"match": r.match, "seconds": r.seconds, "summary": r.summary(),
                  "differences": r.differences}


def run(jobs, n: int | None = None, root: Path | None = None, gds: dict | None = None) -> dict:
    """jobs: [(cell, {"drc","lvs"})] -> {cell: result}.
    Every cell's DRC runs in one KLayout run (drc.run_drc_batch: the cells side by side, each
    marker given to its cell), the LVS runs in parallel processes, longest first.
    gds: {name: path} of layouts written elsewhere (not built from the registry here) whose
    DRC runs in the same batch, under that name.
    The runs go to root (default build/; a test gives its own folder)."""
    from . import drc
    from ..layout import cells
    n = n or workers()
    root = Path(root or BUILD)
    res, files = {}, {}
    for c, checks in jobs:
        t0 = time.time()
        files[c] = cells.write(c, root / "layout")
        res[c] = {"cell": c, "build_s": time.time() - t0}
    for c, path in (gds or {}).items():
        if c in files:
            raise ValueError(f"{c}: both a registry job and a written layout")
        files[c] = (Path(path), None)
        res[c] = {"cell": c, "gds": str(path)}
    want_drc = [c for c, k in jobs if "drc" in k] + list(gds or {})
    want_lvs = [c for c, k in jobs if "lvs" in k]
    lvs_jobs = [(c, *files[c], root) for c in want_lvs]
    with ProcessPoolExecutor(max(1, min(n, len(lvs_jobs)))) as ex:
        futs = ex.map(_lvs_one, lvs_jobs)
        if want_drc:
            for c, r in drc.run_drc_batch({c: files[c][0] for c in want_drc}, root / "drc_batch").items():
                res[c]["drc"] = {"violations": r.violations, "seconds": r.seconds, "summary": r.summary()}
        for c, r in futs:
            res[c]["lvs"] = r
    return res


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    names = LONG if "--long" in argv else SHORT
    t0 = time.time()
    res = run([(n, ("drc", "lvs")) for n in names] + [(v, ("drc",)) for v in VIAS])
    wall = time.time() - t0
    out = BUILD / "verify"
    out.mkdir(parents=True, exist_ok=True)
    (out / "devsweep.json").write_text(json.dumps({"wall_s": wall, "workers": workers(),
                                                   "results": res}, indent=1))
    bad = 0
    for n, r in res.items():
        d, l = r.get("drc"), r.get("lvs")
        bad += bool(d and d["violations"]) + bool(l and not l["match"])
        ds = f"{'clean' if d and not d['violations'] else d['violations'] if d else '-'}"
        ls = f"{('match' if l['match'] else 'MISMATCH') if l else '-'}"
        print(f"{n:34s} DRC {ds!s:24s} {d['seconds'] if d else 0:6.1f} s   "
              f"LVS {ls:8s} {l['seconds'] if l else 0:5.1f} s")
    print(f"{len(res)} cells, {workers()} workers, wall {wall:.0f} s; "
          f"{'all clean' if not bad else f'{bad} failed check(s)'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
