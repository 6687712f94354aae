"""The pulse-detection bench (issue 13): measure(netlist, corners, opts) -> {corner: {row: value}}.

Per corner, in order (each step uses the one before):
1. `.noise` of the chain (bench.noise_deck): the EMF-referred noise density over the band
   (50 Ω source + LNA, the squarer and VGA stand-in behind it) and the power gain from the
   EMF to the squarer input; the squarer's baseband output noise.
2. AGC (one step of the back end's loop, run as a noise-only transient): the VGA stand-in
   starts at the gain that puts the plan's σ_t at the squarer input for the squarer's
   nominal K; the transient measures the detector's noise-only output P0 and the gain is
   corrected to P0 = system_spec p0_v. The same transient validates the transient noise
   against `.noise`: the in-band PSD of v(sq_in) (Welch) over the `.noise` prediction.
3. CFAR calibration: an all-zero stream with noise; the integrator output at the decision
   instants (data and reference windows) gives μ0, σ0; the threshold is μ0 + Z_CFAR·σ0.
4. A strong stream (Eb/N0 = the bound + STRONG_DB) of PRBS bits: bit errors (must be 0).
5. An all-zero stream with another seed: false ones (must be 0).
`measure(..., rows=[...])` (`check system --rows`) runs only the steps those rows need: 1-2 for
noise_psd_ratio, 1-4 for errors_strong, all for false_ones. When the AGC finds no detector output
(P0 <= 0) no gain can be set: the streams do not run and their rows have no value (they fail).
The long form adds the BER curve (`ber_curve`).
"""
from __future__ import annotations

import dataclasses
import json
import math
import time
from pathlib import Path

import numpy as np

from ... import pulse, spice, system
from ...block import Options, progress
from ..squarer import measure as sqm
from . import bench as b

BUILD = spice.BUILD / "system"
SYS = system.spec()
K0 = 1.5                  # squarer K_eff (V/V²) the AGC starts from; the AGC step corrects it
Z_CFAR = 4.0              # threshold μ0 + 4σ0: false-alarm probability 3e-5 per window (Gaussian)
STRONG_DB = 10.0          # the strong stream: Eb/N0 10 dB above the energy-detector bound
PRBS_SEED = 55            # PRBS-7 start state: the first 10 bits 1011000110 (runs and single ones)
CMP_SIGMA = SYS["comparator"]["noise_sigma_v"]
N_BITS = {"quick": 10, "normal": 32, "long": 64}
NOISE_T = {"quick": 30e-9, "normal": 60e-9, "long": 120e-9}


def _form(opts: Options) -> str:
    return "long" if opts.long else "quick" if opts.quick else "normal"


def _run(deck, d: Path, name: str):
    spice.run(deck, d, name, timeout=3600)
    return spice.read_meas(d / f"{name}.log")


def _parallel(fns: dict) -> dict:
    """Run independent decks at once (threads; each runs its own ngspice process)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(fns)) as ex:
        futs = {k: ex.submit(f) for k, f in fns.items()}
        return {k: f.result() for k, f in futs.items()}


def front_noise(nl, c, gain, d: Path) -> dict:
    """Step 1: {'f', 's_in' (EMF-referred V²/Hz), 'g2' (EMF -> sq_in power gain), 's_emf'
    (band average), 's_bb' (white equivalent of the squarer output noise over the window)}."""
    spice.run(b.noise_deck(nl, c, gain, d), d, "noise")
    fr = spice.read_wrdata(d / "front.txt")
    f, s_in, s_out = fr[:, 0], fr[:, 1], fr[:, 2]      # V²/Hz (sqrnoise)
    s_emf, g2 = b.reference_psd(f, s_in, s_out)
    sq = spice.read_wrdata(d / "sqout.txt")
    fb, sb = sq[:, 0], sq[:, 1]
    sig_win = sqm.window_noise(fb, sb)
    # white density with the same σ over the window: ∫ S·sinc²(fT)·|HP|² df
    h2 = sqm.window_noise(fb, np.ones_like(fb)) ** 2
    return {"f": f, "s_in": s_in, "g2": g2, "s_emf": s_emf, "s_bb": sig_win ** 2 / h2,
            "sig_win_bb_uv": sig_win * 1e6}


def agc(nl, c, fn: dict, seed: int, t_len: float, d: Path) -> dict:
    """Step 2: the noise-only transient at the starting gain (the plan's σ_t for K0), then at
    that gain with the noise off: P0 = the detector output's mean with noise minus without,
    and the PSD check of the transient noise against `.noise`."""
    nt = b.NT_EMF
    s_src = fn["s_emf"] / np.mean(np.sinc(fn["f"] * nt) ** 4)           # interpolation roll-off
    sig_lna = math.sqrt(np.trapezoid(fn["s_emf"] * fn["g2"], fn["f"]))  # at sq_in for gain 1
    sig_t = math.sqrt(SYS["p0_v"] / K0)
    g0 = sig_t / sig_lna
    p0 = {}
    jobs = {"noisy": (s_src, t_len), "quiet": (0.0, min(t_len, 6e-9))}   # the quiet baseline is DC
    _parallel({tag: (lambda tag=tag, s=s, tl=tl: spice.run(
        b.noise_only_deck(nl, c, g0, s, tl, seed, d / tag), d / tag, "tran"))
        for tag, (s, tl) in jobs.items()})
    for tag in jobs:
        p0[tag] = spice.read_meas(d / tag / "tran.log").get("p0", float("nan"))
    w = spice.read_wrdata(d / "noisy" / "noise_tran.txt")
    t, v = w[:, 0], w[:, 1]
    keep = t > 2e-9
    t, v = t[keep], v[keep] - np.mean(v[keep])
    from scipy import signal
    fs = 1 / (t[1] - t[0])
    fw, pw = signal.welch(v, fs=fs, nperseg=min(len(v), 2048))
    band = (fw >= pulse.BAND[0]) & (fw <= pulse.BAND[1])
    pred = s_src * np.sinc(fw[band] * nt) ** 4 * np.interp(fw[band], fn["f"], fn["g2"]) * g0 ** 2
    ratio = float(np.mean(pw[band]) / np.mean(pred))
    return {"g0": g0, "sig_lna_mv": sig_lna * 1e3, "s_src": s_src, "psd_ratio": ratio,
            "sig_sq_in_mv": float(np.std(v)) * 1e3, "p0": p0["noisy"] - p0["quiet"]}


def stream(nl, c, bits, amp, gain, fn, s_src, vth, seed, d: Path, t_offset=0.0,
           wave=None) -> dict:
    """One stream; t_offset moves the pulses against the windows (the chain's latency is
    compensated by the caller: t_offset = -latency + timing error)."""
    m = dataclasses.replace(pulse.fit(), amp=amp)
    deck = b.chain_deck(nl, c, bits=bits, pulse_src=m, gain=gain, s_emf=s_src, s_bb=fn["s_bb"],
                        sigma_cmp=CMP_SIGMA, vth=vth, seed=seed, t_offset=t_offset, wave=wave)
    r = _run(deck, d, "chain")
    n = len(bits)
    vd = {k: [r.get(f"vd_{k[0]}{i}", float("nan")) for i in range(n)] for k in ("data", "ref")}
    q = {k: [r.get(f"q_{k[0]}{i}", float("nan")) for i in range(n)] for k in ("data", "ref")}
    half = c.vdd / 2
    dec = {k: [int(x > half) for x in v] for k, v in q.items()}
    return {"bits": [int(x) for x in bits], "vd": vd, "q": q, "dec": dec,
            "errors": int(sum(a != bb for a, bb in zip(dec["data"], bits))),
            "false_ref": int(sum(dec["ref"])), "amp": amp, "vth": vth}


def latency(nl, c, amp, gain, fn, d: Path) -> float:
    """The chain's delay from the antenna to the squarer output (s): one pulse, no noise; the
    centroid of the detector output's excess over its baseline minus the pulse's centre. The
    synchronised receiver places its windows this much after the pulse's arrival."""
    wave = d / "wave.txt"
    stream(nl, c, [1], amp, gain, {"s_bb": 0.0}, 0.0, 0.0, 1, d, wave=wave)
    w = np.loadtxt(wave)
    t, y = w[:, 0], w[:, 5] - w[:, 7]                    # v(sq_outn) - v(sq_outp)
    tc = b.T_FIRST + b.W0 + b.T_WIN / 2
    base = np.median(y[(t > tc - 1.2e-9) & (t < tc - 0.6e-9)])
    sel = (t > tc - 0.6e-9) & (t < tc + 1.2e-9)
    ex = np.maximum(y[sel] - base, 0.0)
    return float(np.trapezoid(t[sel] * ex, t[sel]) / np.trapezoid(ex, t[sel]) - tc)


def amplitude_for(ebn0_db: float, nf_db: float) -> float:
    """Pulse peak (incident wave at 50 Ω, V) for Eb/N0 with N0 = k·T0·F: E1 = 2·Eb."""
    n0 = system.K_B * SYS["temp_k"] * 10 ** (nf_db / 10)
    e1 = 2 * 10 ** (ebn0_db / 10) * n0
    unit = pulse.fit()
    return math.sqrt(e1 / unit.energy(b.R0))


def nf_of(fn: dict) -> float:
    """Band-average noise figure of the front (EMF-referred density over the source's 4kT0R)."""
    return 10 * math.log10(fn["s_emf"] / (4 * system.K_B * 290.0 * b.R0))


# which steps each row needs beyond the .noise and the AGC (measure(..., rows=...) runs only
# those): the streams need the latency and the calibration; false_ones reads the strong stream's
# reference windows too
NEEDS = {"noise_psd_ratio": set(), "errors_strong": {"strong"}, "false_ones": {"strong", "zeros"}}


def measure(nl, corners, opts: Options | None = None, rows=None) -> dict:
    """All rows at every corner; with `rows` (ids), only the steps those rows need (the
    result holds what those steps measured)."""
    opts = opts or Options()
    form = _form(opts)
    out = Path(opts.out or BUILD / "measure").resolve()
    n_bits = N_BITS[form]
    want = list(rows) if rows else list(NEEDS)
    unknown = [r for r in want if r not in NEEDS]
    if unknown:
        raise ValueError(f"system measure: unknown row(s) {unknown}; rows: {', '.join(NEEDS)}")
    need = set().union(*(NEEDS[r] for r in want))
    res = {}
    bound = system.bound()
    for c in corners:
        t0 = time.time()
        d = out / c.name
        r, x = {}, {"corner": c.spec}
        fn = front_noise(nl, c, 1.0, d / "noise")
        progress(f"  {c.spec}: .noise done, S_emf {math.sqrt(fn['s_emf']) * 1e9:.2f} nV/rtHz "
                 f"(NF {nf_of(fn):.2f} dB)", opts.progress)
        a = agc(nl, c, fn, 101, NOISE_T[form], d / "agc")
        p0 = a["p0"]
        gain = a["g0"] * math.sqrt(SYS["p0_v"] / p0) if p0 > 0 else float("nan")
        r["noise_psd_ratio"] = a["psd_ratio"]
        r["vga_db"] = 20 * math.log10(gain) if gain > 0 else float("nan")
        progress(f"  {c.spec}: AGC P0 {p0 * 1e6:.1f} uV at {20 * math.log10(a['g0']):.1f} dB -> "
                 f"{r['vga_db']:.1f} dB; tran/.noise PSD {a['psd_ratio']:.3f}", opts.progress)
        nf = nf_of(fn)
        amp = amplitude_for(bound["ebn0_db"] + STRONG_DB, nf)
        x.update({"fn_f": list(fn["f"]), "fn_s_in": list(fn["s_in"]), "fn_g2": list(fn["g2"]),
                  "nf_db": nf, "s_bb": fn["s_bb"], "sig_win_bb_uv": fn["sig_win_bb_uv"], "agc": a,
                  "p0_uv": p0 * 1e6, "gain": gain, "amp_strong_mv": amp * 1e3, "n_bits": n_bits})
        if need and not math.isfinite(gain):
            # the AGC found no detector output (P0 <= 0): the receiver cannot set its gain, so
            # no stream can run; the stream rows have no value and fail
            r.update(errors_strong=float("nan"), false_ones=float("nan"), eye_sigmas=float("nan"))
            progress(f"  {c.spec}: AGC P0 {p0 * 1e6:.3g} uV: no detector output, the streams "
                     "cannot run (their rows fail)", opts.progress)
        elif need:
            zeros = np.zeros(n_bits, dtype=int)
            runs = _parallel({
                "lat": lambda: latency(nl, c, amp, gain, fn, d / "latency"),
                "cal": lambda: stream(nl, c, zeros, 0.0, gain, fn, a["s_src"], 0.0, 201, d / "cal")})
            lat, cal = runs["lat"], runs["cal"]
            v0 = np.array(cal["vd"]["data"] + cal["vd"]["ref"])
            mu0, sig0 = float(np.mean(v0)), float(np.std(v0, ddof=1))
            vth = mu0 + Z_CFAR * sig0
            bits = pulse.prbs(n_bits, seed=PRBS_SEED)
            jobs = {"strong": lambda: stream(nl, c, bits, amp, gain, fn, a["s_src"], vth, 301,
                                             d / "strong", t_offset=-lat)}
            if "zeros" in need:
                jobs["zeros"] = lambda: stream(nl, c, zeros, 0.0, gain, fn, a["s_src"], vth, 401, d / "zeros")
            runs = _parallel(jobs)
            st, zz = runs["strong"], runs.get("zeros")
            v1 = np.array([v for v, bit in zip(st["vd"]["data"], bits) if bit])
            r["errors_strong"] = st["errors"]
            if zz is not None:
                r["false_ones"] = int(sum(zz["dec"]["data"]) + sum(zz["dec"]["ref"]) + st["false_ref"])
            r["eye_sigmas"] = float((np.min(v1) - vth) / sig0) if len(v1) else float("nan")
            x.update({"latency_ps": lat * 1e12, "mu0_mv": mu0 * 1e3, "sig0_mv": sig0 * 1e3,
                      "vth_mv": vth * 1e3, "cal": cal, "strong": st, "zeros": zz})
            progress(f"  {c.spec}: errors {st['errors']}/{n_bits}, false ones {r.get('false_ones', '-')}, "
                     f"eye {r['eye_sigmas']:.1f} sigma0", opts.progress)
        x["seconds"] = time.time() - t0
        res[c.name] = r
        d.mkdir(parents=True, exist_ok=True)
        (d / "extra.json").write_text(json.dumps({"rows": r, "extra": x}, indent=1, default=float))
        progress(f"  {c.spec}: {', '.join(f'{k} {v:.4g}' for k, v in r.items())} "
                 f"({time.time() - t0:.0f} s)", opts.progress)
    return res
