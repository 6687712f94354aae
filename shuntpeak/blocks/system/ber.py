"""`python -m shuntpeak.blocks.system.ber [--corners SET] [--bits N] [--points dB,...] [--workers N]`:
the BER curve of the receive chain at transistor level and its sensitivity (issue 13, long form).

At each corner: the chain is set up as `measure` does it (.noise, AGC step, CFAR calibration),
then a PRBS stream of N bits is sent at each Eb/N0 (N0 = k·T0·F with F the chain's measured
front noise factor) of the list, each with its own noise seed. Two BERs per point:
* counted: the comparator's decisions at the CFAR threshold against the sent bits, with a
  95 % Wilson interval (what the receiver does);
* fitted: Gaussian fits to the integrator output at the decision instant for the ones and the
  zeros (data zeros and reference windows), at the best threshold, with a bootstrap 95 %
  interval (what the statistic allows; it reaches BER 1e-3 with far fewer bits than counting).
The sensitivity is the Eb/N0 where the fitted BER crosses the target (log-linear interpolation
between the points), reported as Eb/N0, pulse energy and amplitude, received power in dBm at
the data rate, and the implementation loss against the energy-detector bound of system.py.
Writes build/system/ber/<corner>/ber.json for the report.
"""
from __future__ import annotations

import argparse
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

from ... import pdk, pulse, system
from ...block import Options
from . import measure as m
from . import netlist

OUT = m.BUILD / "ber"
POINTS_DB = (0.0, 2.0, 4.0, 6.0)       # Eb/N0 above the bound
TIMING_S = (-0.5e-9, -0.3e-9, 0.0, 0.3e-9, 0.5e-9)   # pulse offsets against the windows


def wilson(k: int, n: int, z: float = 1.96) -> tuple:
    if n == 0:
        return (float("nan"), float("nan"))
    p = k / n
    d = 1 + z * z / n
    c = (p + z * z / (2 * n)) / d
    h = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / d
    return max(0.0, c - h), min(1.0, c + h)


def fitted_ber(v1, v0) -> float:
    """BER at the best threshold for Gaussian fits to the statistic given one and zero."""
    m1, s1 = np.mean(v1), np.std(v1, ddof=1)
    m0, s0 = np.mean(v0), np.std(v0, ddof=1)
    th = np.linspace(m0, m1, 400)
    p = 0.5 * (stats.norm.sf((th - m0) / s0) + stats.norm.cdf((th - m1) / s1))
    return float(np.min(p))


def bootstrap(v1, v0, n: int = 300, seed: int = 1) -> tuple:
    rng = np.random.default_rng(seed)
    out = [fitted_ber(rng.choice(v1, len(v1)), rng.choice(v0, len(v0))) for _ in range(n)]
    return float(np.percentile(out, 2.5)), float(np.percentile(out, 97.5))


def sensitivity(points, target: float):
    """Eb/N0 (dB) where log10(fitted BER) crosses log10(target), interpolated; NaN if not bracketed."""
    e = np.array([p["ebn0_db"] for p in points])
    lb = np.log10(np.maximum([p["ber_fit"] for p in points], 1e-30))
    for i in range(len(e) - 1):
        a, b = lb[i] - math.log10(target), lb[i + 1] - math.log10(target)
        if a >= 0 >= b:
            return float(e[i] + (e[i + 1] - e[i]) * a / (a - b))
    return float("nan")


def curve(nl, c: pdk.Corner, n_bits: int, points_db, workers: int, out: Path) -> dict:
    t0 = time.time()
    out.mkdir(parents=True, exist_ok=True)
    bound = system.bound()
    fn = m.front_noise(nl, c, 1.0, out / "noise")
    nf = m.nf_of(fn)
    a = m.agc(nl, c, fn, 101, m.NOISE_T["long"], out / "agc")
    gain = a["g0"] * math.sqrt(m.SYS["p0_v"] / a["p0"])
    cal = m.stream(nl, c, np.zeros(n_bits, dtype=int), 0.0, gain, fn, a["s_src"], 0.0, 201, out / "cal")
    v0c = np.array(cal["vd"]["data"] + cal["vd"]["ref"])
    vth = float(np.mean(v0c) + m.Z_CFAR * np.std(v0c, ddof=1))
    bits = pulse.prbs(n_bits, seed=m.PRBS_SEED)
    lat = m.latency(nl, c, m.amplitude_for(bound["ebn0_db"] + m.STRONG_DB, nf), gain, fn, out / "latency")

    def one(i_e):
        i, e = i_e
        amp = m.amplitude_for(bound["ebn0_db"] + e, nf)
        r = m.stream(nl, c, bits, amp, gain, fn, a["s_src"], vth, 500 + i, out / f"p{i}", t_offset=-lat)
        v1 = np.array([v for v, bb in zip(r["vd"]["data"], bits) if bb])
        v0 = np.array([v for v, bb in zip(r["vd"]["data"], bits) if not bb] + r["vd"]["ref"])
        k = r["errors"]
        print(f"  {c.spec}: Eb/N0 {bound['ebn0_db'] + e:.2f} dB done, {k}/{n_bits} errors "
              f"({time.time() - t0:.0f} s since the corner's start)", flush=True)
        return {"ebn0_db": bound["ebn0_db"] + e, "amp_mv": amp * 1e3,
                "e1_j": 2 * 10 ** ((bound["ebn0_db"] + e) / 10) * system.K_B * 290 * 10 ** (nf / 10),
                "errors": k, "n": n_bits, "ber_count": k / n_bits, "ci_count": wilson(k, n_bits),
                "false_ref": r["false_ref"], "ber_fit": fitted_ber(v1, v0), "ci_fit": bootstrap(v1, v0),
                "v1_mv": list(v1 * 1e3), "v0_mv": list(v0 * 1e3)}
    def shifted(dt):
        # timing margin: 8 ones at the strong level, the pulses moved by dt against the windows
        amp = m.amplitude_for(bound["ebn0_db"] + m.STRONG_DB, nf)
        r = m.stream(nl, c, np.ones(8, dtype=int), amp, gain, fn, a["s_src"], vth, 700,
                     out / f"t{dt * 1e12:+.0f}ps", t_offset=dt - lat)
        return {"dt_ns": dt * 1e9, "errors": r["errors"],
                "mean_mv": float(np.mean(r["vd"]["data"])) * 1e3}
    with ThreadPoolExecutor(max(1, workers)) as ex:
        pts = list(ex.map(one, enumerate(points_db)))
        tim = list(ex.map(shifted, TIMING_S))
    mu0 = float(np.mean(v0c)) * 1e3
    ref = next(x for x in tim if x["dt_ns"] == 0)["mean_mv"] - mu0
    for x in tim:
        x["capture_db"] = 10 * math.log10(max(1e-9, (x["mean_mv"] - mu0) / ref))
    target = m.SYS["ber_target"]
    e_req = sensitivity(pts, target)
    res = {"corner": c.spec, "nf_db": nf, "vga_db": 20 * math.log10(gain), "vth_mv": vth * 1e3,
           "bound_ebn0_db": bound["ebn0_db"], "points": pts, "target": target, "ebn0_req_db": e_req,
           "impl_loss_db": e_req - bound["ebn0_db"],
           "sens_dbm": system.sensitivity_dbm(e_req, nf, m.SYS["data_rate_bps"]),
           "sens_bound_dbm": system.sensitivity_dbm(bound["ebn0_db"], nf, m.SYS["data_rate_bps"]),
           "amp_req_mv": m.amplitude_for(e_req, nf) * 1e3 if math.isfinite(e_req) else float("nan"),
           "timing": tim, "latency_ps": lat * 1e12, "seconds": time.time() - t0,
           "bits_simulated": n_bits * (len(points_db) + 1) + 8 * len(TIMING_S)}
    res["e1_req_j"] = (2 * 10 ** (e_req / 10) * system.K_B * 290 * 10 ** (nf / 10)
                       if math.isfinite(e_req) else float("nan"))
    (out / "ber.json").write_text(json.dumps(res, indent=1))
    return res


def print_curve(r: dict):
    print(f"{r['corner']}: NF {r['nf_db']:.2f} dB, VGA {r['vga_db']:.1f} dB, threshold {r['vth_mv']:.2f} mV, "
          f"latency {r['latency_ps']:.0f} ps (windows placed after it)")
    print("   Eb/N0 dB   pulse mV   counted BER [95 %]            fitted BER [95 %]")
    for p in r["points"]:
        lo, hi = p["ci_count"]
        flo, fhi = p["ci_fit"]
        print(f"   {p['ebn0_db']:7.2f}   {p['amp_mv']:8.3f}   {p['errors']:3d}/{p['n']:<4d} [{lo:.1e}, {hi:.1e}]"
              f"    {p['ber_fit']:.2e} [{flo:.1e}, {fhi:.1e}]")
    print("   timing offset ns: " + ", ".join(f"{x['dt_ns']:+.1f}: {x['capture_db']:+.2f} dB "
                                             f"({x['errors']} errors)" for x in r["timing"]))
    print(f"   sensitivity at BER {r['target']:g}: Eb/N0 {r['ebn0_req_db']:.2f} dB (bound {r['bound_ebn0_db']:.2f}), "
          f"implementation loss {r['impl_loss_db']:.2f} dB; {r['sens_dbm']:.1f} dBm at "
          f"{m.SYS['data_rate_bps'] / 1e6:g} Mb/s (bound {r['sens_bound_dbm']:.1f} dBm); pulse "
          f"{r['amp_req_mv']:.3f} mV peak, {r['e1_req_j'] * 1e18:.3f} aJ; "
          f"{r['bits_simulated']} bits in {r['seconds']:.0f} s ({r['seconds'] / r['bits_simulated']:.1f} s per bit)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.system.ber", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--bits", type=int, default=64)
    ap.add_argument("--points", default=",".join(f"{p:g}" for p in POINTS_DB),
                    help="Eb/N0 above the bound, dB")
    ap.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    from ... import spec as specmod
    sp = specmod.load(Path(netlist.__file__).with_name("spec.yaml"))
    corners = pdk.corner_set(a.corners, sp.extremes())
    pts = [float(x) for x in a.points.split(",")]
    nl = netlist.build()
    workers = a.workers or Options().n_workers()
    for c in corners:
        print_curve(curve(nl, c, a.bits, pts, workers, OUT / c.name))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
