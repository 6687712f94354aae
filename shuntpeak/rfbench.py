"""RF benches for any LNA subcircuit with pins (in out vdd gnd iref), from templates.

- sp: S11, S21, S12, S22 over 0.1–30 GHz with 50 Ω ports; Rollett K, |Δ|, μ; group delay;
  Touchstone export (scikit-rf); the sp noise figure (nf) as a cross-check.
- noise: .noise against an explicit 50 Ω source and a noiseless 50 Ω load over the band,
  converted to the IEEE noise figure (source noise at 290 K) whatever the circuit temperature;
  an `ac` run in the same deck gives the internal transfer functions for hand-vs-simulation.
- op: supply current from 1.2 V (the reference current is drawn from the same supply).
- iip3: two-tone transient at 4.0/4.1 GHz, FFT over one beat period.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from . import pdk, spice

K_B = 1.380649e-23
T0 = 290.0
BAND = (3.1e9, 10.6e9)
Z0 = 50.0


def _deck(template: str, dut: str, dut_name: str, corner: pdk.Corner, iref: float, **kw) -> str:
    return spice.render(template, corner=corner, libs=corner.lib_lines(), dut=dut,
                        dut_name=dut_name, iref=iref, vdd=kw.pop("vdd", corner.vdd), **kw)


def in_band(f, lo=BAND[0], hi=BAND[1]):
    return (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))


BAND_SLICE = f"{BAND[0] / 1e9:g}-{BAND[1] / 1e9:g}ghz"


def network(f, S, name: str = "dut"):
    """The two-port as a scikit-rf Network (50 Ω): K, group delay, band slicing, Touchstone."""
    import skrf
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=S, z0=Z0, name=name)


def edwards_mu(S):
    """Edwards–Sinsky μ (scikit-rf has K but not μ): the distance from the centre of the Smith
    chart to the nearest output-plane instability point; μ > 1 alone means unconditional."""
    s11, s21, s12, s22 = S[:, 0, 0], S[:, 1, 0], S[:, 0, 1], S[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def nf_ieee(inoise_v2, temp_c: float):
    """IEEE noise figure (dB) from the input-referred noise PSD (V²/Hz) with a 50 Ω source
    at the circuit temperature: F = 1 + (S − 4kT·Rs)/(4k·T0·Rs)."""
    T = temp_c + 273.15
    F = 1 + (inoise_v2 - 4 * K_B * T * Z0) / (4 * K_B * T0 * Z0)
    return 10 * np.log10(F)


def sp_from_files(run_dir: Path):
    f, cols = spice.read_wrdata_complex(run_dir / "sp.txt")
    S = np.empty((len(f), 2, 2), complex)
    S[:, 0, 0], S[:, 1, 0], S[:, 0, 1], S[:, 1, 1] = cols[:, 0], cols[:, 1], cols[:, 2], cols[:, 3]
    nf_sp = spice.read_wrdata(run_dir / "nf.txt")[:, 1]
    return f, S, nf_sp


def iip3_from_tran(t, v, f1, f2, p_in_dbm, t0):
    """IIP3 (dBm) from an output waveform over a whole beat period starting at t0."""
    period = 1.0 / abs(f2 - f1)
    m = (t >= t0) & (t < t0 + period)
    tt, vv = t[m], v[m]
    n = len(tt)
    spec = 2 * np.abs(np.fft.rfft(vv - vv.mean())) / n
    df = 1.0 / (tt[1] - tt[0]) / n
    amp = lambda f: spec[int(round(f / df))]
    a_f = 0.5 * (amp(f1) + amp(f2))
    a_im = 0.5 * (amp(2 * f1 - f2) + amp(2 * f2 - f1))
    p = lambda a: 10 * math.log10(a * a / (2 * Z0) / 1e-3)
    return p_in_dbm + (p(a_f) - p(a_im)) / 2, p(a_f), p(a_im)


def measure(dut: str, dut_name: str, corner: pdk.Corner, run_dir: Path, iref: float,
            quick: bool = False, iip3: bool = True, probes=()) -> dict:
    """Run sp, noise/ac and (optionally) the two-tone bench in parallel; return the figures.

    probes: internal DUT nodes whose ac voltages (source EMF 1 V, 50 Ω) are written to ac.txt.
    """
    run_dir = Path(run_dir).resolve()
    npts_sp = 150 if quick else 300
    nf_pts = 16 if quick else 76
    jobs = [(_deck("rf/sp.cir.j2", dut, dut_name, corner, iref, npts=npts_sp, out=run_dir / "sp"),
             run_dir / "sp", "sp"),
            (_deck("rf/noise.cir.j2", dut, dut_name, corner, iref, nf_pts=nf_pts, probes=probes,
                   out=run_dir / "noise"), run_dir / "noise", "noise")]
    f1, f2, p_in = 4.0e9, 4.1e9, -30.0
    if iip3:
        amp = math.sqrt(8 * Z0 * 10 ** (p_in / 10) * 1e-3)
        jobs.append((_deck("rf/tone2.cir.j2", dut, dut_name, corner, iref, f1=f1, f2=f2, amp=amp,
                           tstep=2e-12, tstop=15e-9, out=run_dir / "tone2"), run_dir / "tone2", "tone2"))
    spice.run_many(jobs)

    f, S, nf_sp = sp_from_files(run_dir / "sp")
    net = network(f, S)
    band = net[BAND_SLICE]                    # scikit-rf band slicing (3.1–10.6 GHz)
    b = in_band(f)
    k = net.stability                         # Rollett K (scikit-rf)
    delta = np.abs(S[:, 0, 0] * S[:, 1, 1] - S[:, 0, 1] * S[:, 1, 0])
    mu = edwards_mu(S)
    s21 = band.s21.s_db[:, 0, 0]
    gd = net.s21.group_delay[:, 0, 0].real
    nz = np.loadtxt(run_dir / "noise" / "inoise.txt", ndmin=2)
    fn, inoise = nz[:, 0], nz[:, 1] ** 2
    nf = nf_ieee(inoise, corner.temp)
    idd = float(np.loadtxt(run_dir / "sp" / "op.txt", ndmin=2)[0, 1])
    # sp's nf references the source noise to the circuit temperature: convert to IEEE
    T = corner.temp + 273.15
    nf_sp_ieee = 10 * np.log10(1 + (10 ** (nf_sp / 10) - 1) * T / T0)
    res = {
        "s21_min_db": float(s21.min()), "s21_max_db": float(s21.max()),
        "s21_flat_db": float(s21.max() - s21.min()),
        "s11_max_db": float(band.s11.s_db.max()), "s22_max_db": float(band.s22.s_db.max()),
        "s12_max_db": float(band.s12.s_db.max()),
        "nf_max_db": float(nf.max()), "nf_min_db": float(nf.min()),
        "nf_flat_db": float(nf.max() - nf.min()),
        "nf_sp_max_db": float(nf_sp_ieee[b].max()),
        "k_min": float(k.min()), "delta_max": float(delta.max()), "mu_min": float(mu.min()),
        "idd_ma": idd * 1e3, "pdc_mw": idd * 1e3 * corner.vdd,
        "gd_mean_ps": float(gd[b].mean() * 1e12), "gd_spread_ps": float((gd[b].max() - gd[b].min()) * 1e12),
        "arrays": {"f": f, "S": S, "nf_sp": nf_sp_ieee, "f_nf": fn, "nf": nf, "k": k, "mu": mu,
                   "delta": delta, "gd": gd},
    }
    if iip3:
        tv = np.loadtxt(run_dir / "tone2" / "out.txt", ndmin=2)
        res["iip3_dbm"], res["p_fund_dbm"], res["p_im3_dbm"] = iip3_from_tran(
            tv[:, 0], tv[:, 1], f1, f2, p_in, t0=5e-9)
    if probes:
        res["arrays"]["ac"] = spice.read_wrdata_complex(run_dir / "noise" / "ac.txt")
    return res


def touchstone(res: dict, path: Path, name: str = "lna"):
    a = res["arrays"]
    net = network(a["f"], a["S"], name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    net.write_touchstone(str(path.with_suffix("")))
    return path.with_suffix(".s2p")


def save_arrays(res: dict, path: Path) -> None:
    """The swept curves of one corner (for the report's plots), beside its Touchstone file."""
    a = res["arrays"]
    np.savez_compressed(path, **{k: v for k, v in a.items() if isinstance(v, np.ndarray)})


def load_arrays(path: Path) -> dict:
    with np.load(path) as z:
        return {k: z[k] for k in z.files}


def measure_corners(netlist, corners, opts, post=None, iip3: bool = True) -> dict:
    """The block-interface `measure` for any LNA-like block (pins in out vdd gnd iref):
    sp, noise and (iip3) two-tone benches at each corner (corners in parallel, three ngspice
    processes each, two without the two-tone bench), Touchstone per corner under opts.out;
    {corner name: {row: value}}.

    post(res) may add block-specific rows from the arrays before they are dropped."""
    from concurrent.futures import ThreadPoolExecutor
    import time
    out = Path(opts.out or spice.BUILD / netlist.subckt / "check").resolve()
    iref = netlist.sizing["iref"]
    t0, done = time.time(), []

    def one(c):
        r = measure(netlist.text, netlist.subckt, c, out / c.name, iref, quick=opts.quick, iip3=iip3)
        touchstone(r, out / c.name / f"{netlist.subckt}_{c.name}.s2p", netlist.subckt)
        if post:
            post(r)
        save_arrays(r, out / c.name / "arrays.npz")
        (out / c.name / "rows.json").write_text(json.dumps(
            {k: v for k, v in r.items() if k != "arrays"}, indent=1))
        done.append(c.name)
        if opts.progress:
            print(f"  [{len(done)}/{len(corners)}] {c.spec:<22} S21 {r['s21_min_db']:6.2f} dB  "
                  f"NF {r['nf_max_db']:5.2f} dB  S11 {r['s11_max_db']:6.2f} dB  "
                  f"{r['idd_ma']:5.2f} mA  ({time.time() - t0:.0f} s)", flush=True)
        return c.name, {k: v for k, v in r.items() if k != "arrays"}

    workers = max(1, opts.n_workers() // (3 if iip3 else 2))
    with ThreadPoolExecutor(min(workers, len(corners))) as ex:
        return dict(ex.map(one, corners))
