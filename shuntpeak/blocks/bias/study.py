"""Consumer study: how the squarer's and the integrator's figures depend on the reference
current they take from this cell (the basis of the isq/iint limits in spec.yaml).

Runs the consumers' own bench decks (their bench.py, an ideal bench source for iref) at a few
reference currents and corners and prints a table. Not part of `check bias`; run it with
`.venv/bin/python -m shuntpeak.blocks.bias.study` (≈ 3 min on 3 processes).
"""
from __future__ import annotations

import json
import sys
from concurrent.futures import ThreadPoolExecutor

from ... import pdk, spice

IREFS = (30e-6, 40e-6, 50e-6, 60e-6, 70e-6)
CORNERS = ("tt/typ/typ/27", "tt/bcs/bcs/85", "ff/bcs/typ/85", "ss/wcs/typ/-40", "ss/bcs/wcs/-40")
# the cell's own lowest- and highest-current corners (full matrix) get the currents it can reach
EXTRA = {"ss/wcs/typ/-40": (20e-6, 25e-6), "ff/bcs/typ/85": (80e-6, 90e-6)}


def points():
    return [(cs, i) for cs in CORNERS for i in sorted(IREFS + EXTRA.get(cs, ()))]


def main(workers: int = 3):
    from ..squarer import bench as sb, netlist as sn
    from ..integrator import bench as ib, netlist as inl
    sq, it = sn.build(), inl.build()
    out = (spice.BUILD / "bias" / "study").resolve()
    amps_sq = [0.0, sb.A_REF, sb.A_SMALL]
    amps_it = [0.0, 2e-3, 5e-3]
    jobs = []
    for cs, i in points():
        c = pdk.parse_corner(cs)
        d = out / c.name / f"{i * 1e6:g}"
        jobs.append((sb.op_deck(sq, c, i), d / "sq_op", "op"))
        for f in sb.FREQS:
            jobs.append((sb.conv_deck(sq, c, i, f, amps_sq), d / f"sq_conv_{f / 1e9:g}", "conv"))
        jobs.append((ib.op_deck(it, c, i), d / "it_op", "op"))
        jobs.append((ib.integ_deck(it, c, i, amps_it), d / "it_integ", "integ"))

    def one(j):
        try:
            spice.run(*j)
        except spice.SimError as e:
            print("failed:", str(e).splitlines()[0], file=sys.stderr)
    with ThreadPoolExecutor(workers) as ex:
        list(ex.map(one, jobs))

    def m(p, k):
        try:
            return spice.read_meas(p).get(k, float("nan"))
        except FileNotFoundError:
            return float("nan")
    rows = []
    for cs, i in points():
        c = pdk.parse_corner(cs)
        d = out / c.name / f"{i * 1e6:g}"
        ks = []
        for f in sb.FREQS:
            lg = d / f"sq_conv_{f / 1e9:g}" / "conv.log"
            ks.append((m(lg, "vo2") - m(lg, "vo0")) / sb.A_SMALL ** 2)
        lg = d / "it_integ" / "integ.log"
        g = (m(lg, "ve2") - m(lg, "ve1")) / (3e-3 * ib.PW) * ib.T
        rows.append({"corner": cs, "iref_ua": i * 1e6, "sq_k_eff": (ks[0] + 2 * ks[1] + ks[2]) / 4,
                     "sq_k": ks, "sq_idd_ma": m(d / "sq_op" / "op.log", "idd") * 1e3,
                     "sq_vcm": m(d / "sq_op" / "op.log", "vcm"),
                     "it_window_gain": g, "it_idd_ma": m(d / "it_op" / "op.log", "idd_int") * 1e3,
                     "it_vcm": m(d / "it_op" / "op.log", "vcm_int")})
    (out / "study.json").write_text(json.dumps(rows, indent=1))
    print(f"{'corner':16} {'iref':>5} {'K_eff':>6} {'sq mA':>6} {'sq vcm':>6} {'A_I':>6} {'it mA':>6} {'it vcm':>6}")
    for r in rows:
        print(f"{r['corner']:16} {r['iref_ua']:5.0f} {r['sq_k_eff']:6.3f} {r['sq_idd_ma']:6.3f} {r['sq_vcm']:6.3f} "
              f"{r['it_window_gain']:6.2f} {r['it_idd_ma']:6.3f} {r['it_vcm']:6.3f}")
    return rows


if __name__ == "__main__":
    main()
