"""`python -m shuntpeak.blocks.system.worst [--corners SET] [--workers N]`: the receive chain's
worst corners for sensitivity, searched over the full 135-corner matrix (issue 13).

A BER curve costs 30-40 min per corner, so the matrix is ranked by a prediction and the BER
long form (`ber --corners extremes`) runs at the corners it ranks worst. Per corner:

    sensitivity (dBm) = S_bound(NF) + L_noise + L_compression + L_front

* NF: the chain's own `.noise` at that corner (measure.front_noise: 50 Ω source, LNA, squarer
  input; the figure the BER bench uses for N0), ~3 s per corner;
* the losses: system.chain() with the squarer's and the integrator's rows at that corner from
  their last full-matrix checks (`check squarer|integrator --corners pvt --quick`). The
  integrator's own input noise is counted twice over: with it (the chain on silicon) and
  without it (what the transient bench simulates: its noise sources are the EMF, the squarer's
  baseband noise and the comparator's; the column to hold against a measured BER curve).

Writes build/system/worst/worst.json and prints the ranking and a spec.yaml `extremes` record
of the corners that bound the sensitivity.
"""
from __future__ import annotations

import argparse
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import pdk, spice, system
from ...block import Options
from ...errors import UsageError
from . import measure as m
from . import netlist

OUT = m.BUILD / "worst"


def block_rows(block: str) -> dict:
    """{corner: {row: value}} of the block's last full-matrix check (its results, or the
    rows.json its report left)."""
    from ..squarer.report import check_rows
    rows = check_rows(block)
    f = spice.BUILD / block / "pvt" / "rows.json"
    if rows is None and f.exists():
        rows = json.loads(f.read_text())
    if rows is None:
        raise UsageError(f"no full-matrix rows of {block}: run `python -m shuntpeak check {block} "
                         "--corners pvt --quick` first")
    return rows


def predict(nf_db: float, sq: dict, integ: dict) -> dict:
    """Predicted sensitivity at one corner from the chain's NF and the two blocks' rows."""
    b = system.bound()
    out = {"nf_db": nf_db}
    for tag, ig in (("silicon", integ), ("bench", dict(integ, noise_in_uv=0.0))):
        ch = system.chain(sq, ig)["plan"]
        out[f"loss_{tag}_db"] = ch["total_db"]
        out[f"sens_{tag}_dbm"] = system.sensitivity_dbm(b["ebn0_db"] + ch["total_db"], nf_db,
                                                        m.SYS["data_rate_bps"])
    return out


def rank(corners, workers: int) -> list:
    sq_rows, int_rows = block_rows("squarer"), block_rows("integrator")
    nl = netlist.build()

    def one(c):
        missing = [b for b, r in (("squarer", sq_rows), ("integrator", int_rows)) if c.spec not in r]
        if missing:
            raise UsageError(f"{c.spec}: not in the full-matrix rows of {', '.join(missing)}")
        fn = m.front_noise(nl, c, 1.0, OUT / c.name / "noise")
        return dict(corner=c.spec, **predict(m.nf_of(fn), sq_rows[c.spec], int_rows[c.spec]))
    with ThreadPoolExecutor(max(1, workers)) as ex:
        res = list(ex.map(one, corners))
    return sorted(res, key=lambda r: -r["sens_silicon_dbm"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.system.worst", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="pvt")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--top", type=int, default=3, help="corners to record as extremes")
    a = ap.parse_args(argv)
    t0 = time.time()
    corners = pdk.corner_set(a.corners)
    res = rank(corners, a.workers or Options().n_workers())
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "worst.json").write_text(json.dumps(res, indent=1))
    print(f"{'corner':<22} {'NF dB':>6} {'loss dB':>8} {'sens dBm':>9} {'bench loss':>11} {'bench dBm':>10}")
    for r in res:
        print(f"{r['corner']:<22} {r['nf_db']:6.2f} {r['loss_silicon_db']:8.2f} {r['sens_silicon_dbm']:9.2f} "
              f"{r['loss_bench_db']:11.2f} {r['sens_bench_dbm']:10.2f}")
    spread = res[0]["sens_silicon_dbm"] - res[-1]["sens_silicon_dbm"]
    print(f"\n{len(res)} corners in {time.time() - t0:.0f} s; worst {res[0]['corner']} "
          f"{res[0]['sens_silicon_dbm']:.2f} dBm, best {res[-1]['corner']} {res[-1]['sens_silicon_dbm']:.2f} dBm "
          f"(spread {spread:.2f} dB). spec.yaml record:")
    print("extremes:")
    for r in res[:a.top]:
        print(f"- corner: {r['corner']}\n  rows: [sensitivity]\n  evidence: predicted {r['sens_silicon_dbm']:.2f} dBm "
              f"(NF {r['nf_db']:.2f} dB, losses {r['loss_silicon_db']:.2f} dB)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
