"""The receive chain's system frame: energy-detector BER bound, sensitivity target, gain plan and
the limits every squarer and integrator row derives from (system_spec.yaml holds the choices).

The decision statistic. With noise of one-sided density N0 = k·T0·F (referred to the antenna,
incident-wave power) over the band W and a window T, the normalised energy Z = (2/N0)∫r²dt is
χ² with N = 2·T·W degrees of freedom without a pulse and non-central χ²(N, λ = 2·E1/N0) with
one (E1 = 2·Eb for on-off keying with equiprobable bits). The bound is the BER of that ideal
detector with the best threshold; circuit noise after the squarer adds a Gaussian term to Z,
whose σ is written as r × σ(Z | no pulse) = r·√(2N).

`python -m shuntpeak.system` writes docs/system.md (with measured block figures when the
blocks' results exist in build/).
"""
from __future__ import annotations

import math
from functools import lru_cache
from pathlib import Path

import numpy as np
import yaml
from scipy import optimize, stats

HERE = Path(__file__).parent
SPEC = HERE / "system_spec.yaml"
K_B = 1.380649e-23
Q_E = 1.602176634e-19


@lru_cache(maxsize=None)
def spec() -> dict:
    return yaml.safe_load(SPEC.read_text())


# ---------------------------------------------------------------- frame
def band_w(s=None) -> float:
    s = s or spec()
    return s["band_hz"][1] - s["band_hz"][0]


def sigma_env(s=None) -> float:
    """Envelope σ of the Gaussian pulse whose power spectrum is 10 dB down at ±bw/2."""
    s = s or spec()
    return math.sqrt(math.log(10)) / (2 * math.pi * s["pulse"]["bw_10db_hz"] / 2)


def pulse_width(s=None) -> float:
    s = s or spec()
    return 2 * s["pulse"]["width_sigmas"] * sigma_env(s)


def tw(s=None) -> float:
    s = s or spec()
    return s["timing"]["window_s"] * band_w(s)


def dof(s=None) -> int:
    return int(round(2 * tw(s)))


# ---------------------------------------------------------------- BER of the energy detector
_GH = np.polynomial.hermite_e.hermegauss(48)


def ber(ebn0_db: float, n: int, sc: float = 0.0) -> float:
    """OOK energy-detector BER at the best threshold; sc = σ of added Gaussian noise in Z units."""
    eb = 10 ** (ebn0_db / 10)
    lam = 4 * eb                                   # 2·E1/N0 with E1 = 2·Eb
    x, w = _GH
    w = w / w.sum()

    def f(g):
        if sc == 0:
            return 0.5 * (stats.chi2.sf(g, n) + stats.ncx2.cdf(g, n, lam))
        return 0.5 * (np.sum(w * stats.chi2.sf(g - sc * x, n)) + np.sum(w * stats.ncx2.cdf(g - sc * x, n, lam)))
    r = optimize.minimize_scalar(f, bounds=(0.0, n + 1.5 * lam + 10 * sc), method="bounded",
                                 options={"xatol": 1e-7})
    return float(r.fun)


@lru_cache(maxsize=None)
def ebn0_required(n: int, sc: float = 0.0, target: float | None = None) -> float:
    target = target or spec()["ber_target"]
    return float(optimize.brentq(lambda e: math.log10(max(ber(e, n, sc), 1e-300)) - math.log10(target),
                                 -5, 45, xtol=1e-4))


def sensitivity_dbm(ebn0_db: float, nf_db: float, rb: float, t_k: float = 290.0) -> float:
    """Average received power for that Eb/N0 at the antenna: kT0·F·Rb·Eb/N0."""
    return 10 * math.log10(K_B * t_k * 1e3) + nf_db + 10 * math.log10(rb) + ebn0_db


def loss_from_r(r: float, n: int | None = None) -> float:
    """Sensitivity loss (dB) from circuit noise of σ = r × σ(Z | no pulse)."""
    n = n or dof()
    return ebn0_required(n, round(r * math.sqrt(2 * n), 6)) - ebn0_required(n)


def r_for_loss(loss_db: float, n: int | None = None) -> float:
    n = n or dof()
    return float(optimize.brentq(lambda r: loss_from_r(r, n) - loss_db, 1e-3, 20, xtol=1e-4))


def bound() -> dict:
    s = spec()
    n = dof(s)
    e = ebn0_required(n)
    sb = sensitivity_dbm(e, s["nf_db"], s["data_rate_bps"], s["temp_k"])
    total = sum(s["loss_budget_db"].values())
    return {"N": n, "TW": tw(s), "ebn0_db": e, "sens_bound_dbm": sb, "sens_target_dbm": sb + total,
            "loss_total_db": total}


def peak_to_noise(s=None) -> float:
    """Pulse peak amplitude over the noise rms at the same point of the chain (any gain), for a
    pulse at the target sensitivity: V_pk²/σ² = 2·E1/(σ_env·√π·N0·W)."""
    s = s or spec()
    b = bound()
    eb_n0 = 10 ** ((b["ebn0_db"] + b["loss_total_db"]) / 10)
    e1_n0 = 2 * eb_n0
    return math.sqrt(2 * e1_n0 / (sigma_env(s) * math.sqrt(math.pi) * band_w(s)))


def compression_rho(loss_db: float) -> float:
    """Largest pulse peak / square-law range ratio ρ for a given energy loss: with the output
    c(A) = K·A²·(1 − 0.206·(A/A_r)²) (1 dB down at A_r), a Gaussian envelope loses
    0.206/√2·ρ² of its energy."""
    frac = 1 - 10 ** (-loss_db / 10)
    return math.sqrt(frac * math.sqrt(2) / (1 - 10 ** (-0.1)))


def capture_tau_max(loss_db: float, s=None) -> float:
    """Largest single-pole time constant of the detector output for which the pulse energy
    spilling past the window end (pulse centre at T/2 + sync uncertainty) stays within loss_db."""
    s = s or spec()
    T = s["timing"]["window_s"]
    tc = T / 2 + s["timing"]["sync_uncertainty_s"]
    sp = sigma_env(s) / math.sqrt(2)           # σ of the power envelope
    frac = 1 - 10 ** (-loss_db / 10)

    def spill(tau):   # energy fraction after T of gauss(tc, sp) * exp(-t/tau) (causal)
        a = T - tc
        return (stats.norm.sf(a / sp)
                + math.exp(-a / tau + sp ** 2 / (2 * tau ** 2) + stats.norm.logcdf(a / sp - sp / tau)))
    return float(optimize.brentq(lambda tau: spill(tau) - frac, 1e-12, 1e-9))


def leak_tau_min(loss_db: float, s=None) -> float:
    """Smallest leak time constant of the integrator for which a pulse at the earliest position
    (T/2 − sync uncertainty) loses at most loss_db. A lossy integrator weights the window with
    w(t) = exp(−(T − t)/τ): the pulse gets w(t_early), the noise the rms weight
    w_rms = √(τ/(2T)·(1 − exp(−2T/τ))); the loss is −10·log10(w(t_early)/w_rms)."""
    s = s or spec()
    T = s["timing"]["window_s"]
    t_early = T / 2 - s["timing"]["sync_uncertainty_s"]

    def loss(tau):
        w_e = math.exp(-(T - t_early) / tau)
        w_rms = math.sqrt(tau / (2 * T) * (1 - math.exp(-2 * T / tau)))
        return -10 * math.log10(w_e / w_rms)
    return float(optimize.brentq(lambda tau: loss(tau) - loss_db, 1e-10, 1e-5))


def baseline_wander(s=None) -> dict:
    """The AC-coupled input's baseline with random on-off data: each pulse of area A leaves a
    tail −A/τ·exp(−t/τ) (τ = 1/(2π f_hp)); with bits every T_b, p = 1/2, the baseline's σ over a
    window T is A·T·√(p(1−p)/(2·τ·T_b)). Returned relative to the pulse's own response and in
    σ of the noise-only statistic at the target sensitivity."""
    s = s or spec()
    b = bound()
    tau = 1 / (2 * math.pi * s["f_hp_hz"])
    T, tb = s["timing"]["window_s"], 1 / s["data_rate_bps"]
    frac = T * math.sqrt(0.25 / (2 * tau * tb))
    lam = 4 * 10 ** ((b["ebn0_db"] + b["loss_total_db"]) / 10)
    return {"tau_ns": tau * 1e9, "frac_of_pulse": frac,
            "sigma_units": frac * lam / math.sqrt(2 * b["N"])}


# ---------------------------------------------------------------- derived limits
def derive() -> dict:
    """Every system-derived limit: {block: {row: {"min"|"max": value, "why": text}}}."""
    s = spec()
    b = bound()
    n, TW = b["N"], b["TW"]
    T, W = s["timing"]["window_s"], band_w(s)
    P0 = s["p0_v"]
    lb = s["loss_budget_db"]
    r_tot = r_for_loss(lb["post_squarer_noise"], n)
    sh = s["noise_shares"]
    r_sq = r_tot * math.sqrt(sh["squarer"])
    r_int = r_tot * math.sqrt(sh["integrator"])
    r_ktc = r_tot * math.sqrt(sh["reset_ktc"])
    r_cmp = r_tot * math.sqrt(sh["comparator"])
    sig_stat = 2 * P0 / math.sqrt(TW)            # σ of the noise-only statistic, squarer-output volts
    rho = compression_rho(lb["compression"])
    pk = peak_to_noise(s)
    out_range = (pk / rho) ** 2 * P0             # K_eff·A_r² needed
    k_eff_min = P0 / s["squarer_plan"]["vga_max_noise_v"] ** 2
    sig_t_min = math.sqrt(P0 / 3.0)              # AGC point of a squarer with K_eff = 3 V/V²
    front = math.sqrt(10 ** (lb["front_noise"] / 10) - 1) * sig_t_min / math.sqrt(W)
    tau_cap = capture_tau_max(lb["capture"] / 3, s)
    tau_leak = leak_tau_min(lb["capture"] / 3, s)
    ip = s["integrator_plan"]
    h1_per_ai = (4 * 10 ** ((b["ebn0_db"] + b["loss_total_db"]) / 10)) * sig_stat / math.sqrt(2 * n)
    a_i_max = ip["full_scale_v"] / (h1_per_ai + 3 * ip["offset_in_sigma_v"])
    cmp = s["comparator"]
    A_I = s["integrator_plan"]["window_gain"]
    sig_out = sig_stat * A_I
    A_I_min = cmp["noise_sigma_v"] / (r_cmp * sig_stat)
    T_hot = 273.15 + 85
    c_min = 2 * K_B * T_hot / (r_ktc * sig_out) ** 2 / 2      # per side: differential var 2kT/C
    hold = s["timing"]["hold_s"]
    return {
        "squarer": {
            "noise_win_uv": {"max": r_sq * sig_stat * 1e6,
                             "why": f"r_sq = σ_win/σ_stat ≤ {r_sq:.3f} with σ_stat = 2·P0/√(TW) = {sig_stat * 1e6:.1f} µV"},
            "out_range_mv": {"min": out_range * 1e3,
                             "why": f"K_eff·A_r² ≥ (peak/ρ)²·P0 with peak/σ = {pk:.2f}, ρ = {rho:.3f}"},
            "k_eff": {"min": k_eff_min, "why": "P0 / (VGA's largest noise rms)²"},
            "k_3g1": {"min": k_eff_min / 2, "why": "no frequency 3 dB below the needed band average"},
            "k_7g": {"min": k_eff_min / 2, "why": "no frequency 3 dB below the needed band average"},
            "k_10g6": {"min": k_eff_min / 2, "why": "no frequency 3 dB below the needed band average"},
            "front_noise_nv": {"max": front * 1e9,
                               "why": f"adds ≤ {lb['front_noise']} dB to the noise at the squarer input (σ_t ≥ {sig_t_min * 1e3:.2f} mV)"},
            "idd_ma": {"max": s["current_budget_ma"]["squarer"], "why": "system current budget"},
            "env_bw_ghz": {"min": 1 / (2 * math.pi * tau_cap) / 1e9,
                           "why": f"τ ≤ {tau_cap * 1e12:.1f} ps keeps the spill past the window ≤ {lb['capture'] / 3:.2g} dB"},
        },
        "integrator": {
            "idd_ma": {"max": s["current_budget_ma"]["integrator"], "why": "system current budget"},
            "window_gain": {"min": A_I_min, "max": a_i_max,
                            "why": f"min: comparator noise ≤ {r_cmp:.3f} σ_stat; max: the mean statistic at the "
                                   f"target ({h1_per_ai * 1e3:.2f} mV per unit A_I) plus a 3σ offset of "
                                   f"{ip['offset_in_sigma_v'] * 1e3:g} mV·A_I fits the comparator's ±{ip['full_scale_v'] * 1e3:g} mV"},
            "offset_sigma_mv": {"max": ip["offset_in_sigma_v"] * 1e3, "why": "the offset the swing plan (window_gain max) allows"},
            "c_int_ff": {"min": c_min * 1e15, "why": f"reset kT/C (85 °C) ≤ {r_ktc:.3f} σ_out at A_I = {A_I}"},
            "noise_in_uv": {"max": r_int * sig_stat * 1e6,
                            "why": f"input-referred window noise ≤ {r_int:.3f} σ_stat"},
            "droop_pct": {"max": 100 * (1 - math.exp(-hold / tau_leak)),
                          "why": f"leak τ ≥ {tau_leak * 1e9:.1f} ns (early-pulse weight loss ≤ {lb['capture'] / 3:.2g} dB) over the {hold * 1e9:g} ns hold"},
            "capture_pct": {"min": 100 * 10 ** (-lb["capture"] / 3 / 10),
                            "why": f"late pulse (centre T/2 + sync) loses ≤ {lb['capture'] / 3:.2g} dB to the transconductor's lag"},
            "residue_uv": {"max": 0.25 * sig_stat * A_I_min * 1e6,
                           "why": "≤ 0.25 σ_out at the smallest window gain: adds ≤ 6 % to the noise variance"},
            "swing_mv": {"min": ip["full_scale_v"] * 1e3, "why": "the comparator's input range"},
        },
        "_numbers": {"a_i_max": a_i_max, "h1_per_ai_mv": h1_per_ai * 1e3, "r_tot": r_tot, "r_sq": r_sq, "r_int": r_int, "r_ktc": r_ktc, "r_cmp": r_cmp,
                     "sig_stat_uv": sig_stat * 1e6, "sig_out_mv": sig_out * 1e3, "rho": rho,
                     "peak_to_noise": pk, "tau_cap_ps": tau_cap * 1e12, "tau_leak_ns": tau_leak * 1e9},
    }


# ---------------------------------------------------------------- the chain with measured figures
def chain(sq: dict, integ: dict | None = None, lna_gain=None) -> dict:
    """Sensitivity of the chain from measured figures.

    sq: squarer rows (k_eff, noise_win_uv, out_range_mv, front_noise_nv);
    integ: integrator rows (window_gain, noise_in_uv, ktc_uv) or None for the plan values;
    lna_gain: (f, |g|) the LNA's voltage gain (incident wave -> squarer input) or None.
    Returns the VGA gain the plan needs, the losses, and the LNA-only chain for comparison."""
    s = spec()
    b = bound()
    n, TW = b["N"], b["TW"]
    W = band_w(s)
    P0 = s["p0_v"]
    N0 = K_B * s["temp_k"] * 10 ** (s["nf_db"] / 10)
    A_I = (integ or {}).get("window_gain", s["integrator_plan"]["window_gain"])
    c = (integ or {}).get("c_int_ff", s["integrator_plan"]["c_int_f"] * 1e15) * 1e-15
    ktc = (integ or {}).get("ktc_uv", math.sqrt(2 * K_B * 358.15 / c) * 1e6) * 1e-6
    e_int = (integ or {}).get("noise_in_uv", 0.0) * 1e-6
    cmp = s["comparator"]["noise_sigma_v"]
    k = sq["k_eff"]
    if lna_gain is not None:
        f, g = lna_gain
        g2 = float(np.mean(np.asarray(g) ** 2))
    else:
        g2 = 10 ** (20 / 10)
    sig_lna = math.sqrt(N0 * s["r0_ohm"] * W * g2)

    def losses(p0):
        st = 2 * p0 / math.sqrt(TW)
        parts = {"squarer": sq["noise_win_uv"] * 1e-6 / st, "integrator": e_int / st,
                 "reset_ktc": ktc / (st * A_I), "comparator": cmp / (st * A_I)}
        r = math.sqrt(sum(v * v for v in parts.values()))
        sig_t = math.sqrt(p0 / k)
        rho = peak_to_noise(s) * sig_t / (sq["out_range_mv"] * 1e-3 / k) ** 0.5
        comp = -10 * math.log10(max(1e-9, 1 - 0.206 / math.sqrt(2) * rho ** 2))
        front = 10 * math.log10(1 + (sq["front_noise_nv"] * 1e-9 * math.sqrt(W) / sig_t) ** 2)
        return {"r": r, "r_parts": parts, "noise_db": loss_from_r(r, n), "compression_db": comp,
                "front_db": front, "sig_t_mv": sig_t * 1e3}
    plan = losses(P0)
    plan["vga_db"] = 20 * math.log10(plan["sig_t_mv"] * 1e-3 / sig_lna)
    p_lna = k * sig_lna ** 2
    alone = losses(p_lna)
    for d in (plan, alone):
        d["total_db"] = d["noise_db"] + d["compression_db"] + d["front_db"]
        d["sens_dbm"] = b["sens_bound_dbm"] + d["total_db"]
    return {"bound": b, "sig_lna_mv": sig_lna * 1e3, "lna_g2_db": 10 * math.log10(g2),
            "plan": plan, "lna_only": alone}


# ---------------------------------------------------------------- docs/system.md
def _latest(block: str):
    """Rows and curves of the block's last report run at tt (build/<block>/report)."""
    import json
    from . import spice
    f = spice.BUILD / block / "report" / "tt_typ_typ_27C" / "extra.json"
    if not f.exists():
        return None, None
    d = json.loads(f.read_text())
    return d["rows"], d["extra"]


def _worst(block: str, rid: str, worst="max"):
    """Worst value of a row over the last full-matrix run (build/<block>/pvt/rows.json)."""
    import json
    from . import spice
    f = spice.BUILD / block / "pvt" / "rows.json"
    if not f.exists():
        return None, None
    d = json.loads(f.read_text())
    vals = {c: r[rid] for c, r in d.items() if rid in r and math.isfinite(r[rid])}
    c = (max if worst == "max" else min)(vals, key=vals.get)
    return vals[c], c


def _pulse_bench_md() -> str:
    """The measured sensitivity: the matrix ranking (blocks/system/worst.py) and the BER curves
    (blocks/system/ber.py) of the last runs, with the pulse bench's plots."""
    import json
    from . import spice
    base = spice.BUILD / "system"
    wf = base / "worst" / "worst.json"
    curves = [json.loads(p.read_text()) for p in sorted((base / "ber").glob("*/ber.json"))]
    if not wf.exists() and not curves:
        return ""
    out = ["\n## Sensitivity measured at transistor level (the pulse bench)\n\n"]
    budget = sum(spec()["loss_budget_db"].values())
    pred = {}
    if wf.exists():
        w = json.loads(wf.read_text())
        pred = {r["corner"]: r for r in w}
        out.append(f"The chain's worst corners for sensitivity were searched over all {len(w)} corners of the "
                   "matrix (`python -m shuntpeak.blocks.system.worst`): the chain's own `.noise` (NF) at each "
                   "corner and the losses of `chain()` above from the squarer's and integrator's rows at that "
                   "corner (their full-matrix checks). Predicted sensitivity, worst five and best:\n\n"
                   "| corner | NF (dB) | losses (dB) | predicted sensitivity (dBm) | without the integrator's own noise (dBm) |\n"
                   "|---|---|---|---|---|\n")
        for r in w[:5] + w[-1:]:
            out.append(f"| {r['corner']} | {r['nf_db']:.2f} | {r['loss_silicon_db']:.2f} | {r['sens_silicon_dbm']:.2f} | "
                       f"{r['sens_bench_dbm']:.2f} |\n")
    if curves:
        out.append("\nBER curves (`python -m shuntpeak.blocks.system.ber --corners C`): sensitivity at BER 1e-3 "
                   "against the energy-detector bound at the corner's NF, and the prediction (the transient bench "
                   "carries no integrator noise: its column is the one to compare):\n\n"
                   "| corner | NF (dB) | Eb/N0 at 1e-3 (dB) | implementation loss (dB) | against the "
                   f"{budget:g} dB loss budget | sensitivity (dBm) | "
                   "predicted, bench noise (dBm) | bits simulated |\n|---|---|---|---|---|---|---|---|\n")
        for c in curves:
            pr = pred.get(c["corner"])
            ptxt = "" if pr is None else f"{pr['sens_bench_dbm']:.1f}"
            d = c["impl_loss_db"] - budget
            verdict = "within" if d <= 0 else f"**{d:.2f} dB over**"
            out.append(f"| {c['corner']} | {c['nf_db']:.2f} | {c['ebn0_req_db']:.2f} | {c['impl_loss_db']:.2f} | "
                       f"{verdict} | {c['sens_dbm']:.1f} | {ptxt} | "
                       f"{c['bits_simulated']} |\n")
        out.append("\nThe fitted BER at 48 bits a point leaves the loss uncertain by about ±1 dB (measured 2026-12-16: the earlier "
                   "48-bit curve at ss/wcs/wcs/85 read 2.50 dB, the 128-bit one 3.70 dB; the squarer before its "
                   "supply re-size read 3.49 dB at 128 bits there): run the worst corner with `--bits 128`.\n")
    out.append("\n![BER](img/pulse_ber.png)\n\n![pulse and spectrum](img/pulse_spectrum.png)\n\n"
               "![waveforms](img/pulse_waves.png)\n")
    return "".join(out)


def _wander_text() -> str:
    w = baseline_wander()
    return (f"The coupling's time constant is {w['tau_ns']:.0f} ns. With random data the coupled baseline "
            f"wanders: its σ over a window is {100 * w['frac_of_pulse']:.2f} % of a pulse's own response, "
            f"{w['sigma_units']:.2f} σ of the noise-only statistic at the target sensitivity "
            "(`baseline_wander()`); it is part of the CFAR allowance.")


def write_doc(path: Path | None = None) -> Path:
    from . import spice
    path = Path(path or spice.REPO / "docs" / "system.md")
    s = spec()
    b = bound()
    der = derive()
    nb = der["_numbers"]
    sq, sqx = _latest("squarer")
    it, itx = _latest("integrator")
    T, W = s["timing"]["window_s"], band_w(s)
    lb = s["loss_budget_db"]
    lines = [f"""# System frame: IR-UWB energy-detection receiver (issue 12)

Generated by `python -m shuntpeak.system` (shuntpeak/system.py) from `shuntpeak/system_spec.yaml`
and the blocks' last report runs in build/; do not edit by hand. Every squarer and integrator
limit marked "system" in their spec.yaml is computed here (`derive()`), and
`tests/test_system_spec.py` checks the spec files against it.

## Link

| choice | value | why |
|---|---|---|
| modulation | {s['modulation']} | non-coherent: no carrier recovery, the squarer-integrator is the whole demodulator |
| data rate | {s['data_rate_bps'] / 1e6:g} Mb/s ({1e9 / s['data_rate_bps']:g} ns per bit) | ≥ 50 Mb/s asked; one window, a hold, a dump and a noise-only reference window fit in a bit |
| pulse | Gaussian envelope, σ = {sigma_env(s) * 1e12:.1f} ps on {s['pulse']['fc_hz'] / 1e9:g} GHz | the −10 dB power bandwidth is {s['pulse']['bw_10db_hz'] / 1e9:g} GHz = 3.1–10.6 GHz (a high-order Gaussian monocycle's spectrum); width ±3σ = {pulse_width(s) * 1e9:.2f} ns |
| integration window T | {T * 1e9:g} ns | the pulse plus ±{s['timing']['sync_uncertainty_s'] * 1e9:g} ns synchronisation; also the comparator's 1 GHz clock period |
| hold | {s['timing']['hold_s'] * 1e9:g} ns | the comparator evaluates (clock high) while the integrator holds |
| dump | {s['timing']['dump_s'] * 1e9:g} ns | reset before the next window; a window every {(T + s['timing']['hold_s'] + s['timing']['dump_s']) * 1e9:g} ns would still fit |
| reference window | at {s['timing']['ref_window_start_s'] * 1e9:g} ns in each bit | noise-only statistic for the CFAR threshold and the AGC |
| time-bandwidth product | TW = {b['TW']:.2f}, N = 2TW = {b['N']} | |
| BER target | {s['ber_target']:g} | |
| NF | {s['nf_db']:g} dB | the LNA's NF limit |

## The energy-detector bound and the target

The statistic Z = (2/N0)∫r² over the window is χ²(N) without a pulse and non-central χ²(N, λ)
with one, λ = 2·E1/N0 = 4·Eb/N0 (on-off keying, equiprobable bits). At the best threshold the
BER reaches {s['ber_target']:g} at **Eb/N0 = {b['ebn0_db']:.2f} dB** (checked in the tests against a Monte Carlo of the
sampled statistic). Referred to the antenna with NF = {s['nf_db']:g} dB at {s['data_rate_bps'] / 1e6:g} Mb/s:

* sensitivity bound **{b['sens_bound_dbm']:.1f} dBm** (−174 dBm/Hz + NF + 10·log Rb + Eb/N0),
* target **{b['sens_target_dbm']:.1f} dBm** (within {b['loss_total_db']:g} dB of it).

At the target the pulse peaks at {nb['peak_to_noise']:.2f} × the noise rms at any point of the
chain ahead of the squarer (V_pk² = 2·E1/(σ·√π·N0·W) in noise units): a very peaky signal, which
sets the squarer's range.

## Loss budget (3 dB)

| item | dB | becomes |
|---|---|---|
| post-squarer noise | {lb['post_squarer_noise']} | circuit noise after the squarer of σ ≤ r·σ(Z\\|0), r = {nb['r_tot']:.3f}; shares (variance) {', '.join(f'{k} {v:.0%}' for k, v in s['noise_shares'].items())} |
| compression | {lb['compression']} | the pulse peak at the target ≤ ρ = {nb['rho']:.3f} of the squarer's 1 dB range |
| front noise | {lb['front_noise']} | the squarer's RF front adds ≤ {lb['front_noise']} dB to the noise at its input |
| capture | {lb['capture']} | squarer output τ ≤ {nb['tau_cap_ps']:.1f} ps; integrator leak τ ≥ {nb['tau_leak_ns']:.1f} ns; late-pulse capture ≥ {100 * 10 ** (-lb['capture'] / 30):.1f} % (0.1 dB each) |
| CFAR | {lb['cfar']} | the back end's threshold estimate (not in these blocks) |

The loss from circuit noise: Z gains a Gaussian term of σ = r·√(2N); the table shows the price.

| r | {' | '.join(f'{r:g}' for r in (0.25, 0.5, 1.0, 1.5, 2.0, 3.0))} |
|---|{'---|' * 6}
| loss (dB) | {' | '.join(f'{loss_from_r(r):.2f}' for r in (0.25, 0.5, 1.0, 1.5, 2.0, 3.0))} |

## Threshold, offsets and the AGC

{s['threshold'].strip()}

{_wander_text()}

{s['agc'].strip()} With P0 = {s['p0_v'] * 1e6:g} µV the noise-only statistic at the squarer output has
σ_stat = 2·P0/√(TW) = {nb['sig_stat_uv']:.1f} µV, and σ_out = {nb['sig_out_mv']:.3f} mV at the comparator for the planned
window gain {s['integrator_plan']['window_gain']:g}.

## Derived block limits

| block | row | limit | from |
|---|---|---|---|
"""]
    for blk in ("squarer", "integrator"):
        for rid, d in der[blk].items():
            lim = " and ".join(f"{'≥' if k == 'min' else '≤'} {d[k]:.4g}" for k in ("min", "max") if k in d)
            lines.append(f"| {blk} | {rid} | {lim} | {d['why']} |\n")
    lines.append("\n## Gain plan and sensitivity with the measured blocks\n\n")
    if sq is not None:
        lg = (np.array(sqx["lna_f"]), 10 ** (np.array(sqx["lna_gain_db"]) / 20))
        integ = None
        if it is not None:
            integ = {"window_gain": it["window_gain"], "noise_in_uv": it["noise_in_uv"],
                     "c_int_ff": it["c_int_ff"]}
        ch = chain(sq, integ, lg)
        p, a = ch["plan"], ch["lna_only"]
        cmp_ = s["comparator"]
        a_i = (integ or {}).get("window_gain", s["integrator_plan"]["window_gain"])
        lines.append(f"""Measured at tt (the blocks' report runs): LNA voltage gain into the squarer's input
{min(sqx['lna_gain_db']):.1f}–{max(sqx['lna_gain_db']):.1f} dB over the band (band-average power gain {ch['lna_g2_db']:.1f} dB; into the
balun's gate, not into 50 Ω, where the LNA's S21 is specified), squarer K_eff = {sq['k_eff']:.3g} V/V²,
output noise over the window {sq['noise_win_uv']:.1f} µV, square-law output range {sq['out_range_mv']:.1f} mV;
integrator window gain {a_i:.2f}{'' if it is None else f", input-referred window noise {it['noise_in_uv']:.1f} µV, output capacitance {it['c_int_ff']:.0f} fF"};
comparator noise {cmp_['noise_sigma_v'] * 1e3:.2f} mV, offset σ {cmp_['offset_sigma_v'] * 1e3:.1f} mV (its measured values).

| stage | level / gain | note |
|---|---|---|
| antenna, noise kT0·F over W | {math.sqrt(K_B * s['temp_k'] * 10 ** (s['nf_db'] / 10) * s['r0_ohm'] * W) * 1e6:.1f} µV rms (incident wave, 50 Ω) | NF {s['nf_db']:g} dB |
| LNA into the squarer | {ch['lna_g2_db']:.1f} dB (power average) | noise at the squarer input {ch['sig_lna_mv']:.2f} mV rms |
| **VGA (proposed block)** | **{p['vga_db']:.1f} dB** at the AGC point | noise at the squarer input {p['sig_t_mv']:.2f} mV rms |
| squarer | K_eff = {sq['k_eff']:.3g} V/V² | noise-only output P0 = {s['p0_v'] * 1e6:g} µV, σ_stat {nb['sig_stat_uv']:.1f} µV |
| integrator | A_I = {a_i:.2f} | σ of the statistic at the comparator {nb['sig_stat_uv'] * a_i / 1e3:.3f} mV |
| comparator | noise {cmp_['noise_sigma_v'] * 1e3:.2f} mV | = {cmp_['noise_sigma_v'] / (nb['sig_stat_uv'] * 1e-6 * a_i):.2f} σ of the statistic |

| chain | r parts (squarer, integrator, kT/C, comparator) | noise loss | compression | front | **sensitivity** |
|---|---|---|---|---|---|
| with the VGA (AGC at P0) | {', '.join(f'{v:.2f}' for v in p['r_parts'].values())} | {p['noise_db']:.2f} dB | {p['compression_db']:.2f} dB | {p['front_db']:.2f} dB | **{p['sens_dbm']:.1f} dBm** ({p['total_db']:.2f} dB from the bound, plus capture and CFAR allowances) |
| LNA straight into the squarer | {', '.join(f'{v:.0f}' for v in a['r_parts'].values())} | {a['noise_db']:.1f} dB | {a['compression_db']:.2f} dB | {a['front_db']:.2f} dB | **{a['sens_dbm']:.1f} dBm** ({a['total_db']:.1f} dB from the bound) |

**The chain needs about {p['vga_db']:.0f} dB more RF gain between the LNA and the squarer.** With the LNA alone,
the noise the LNA delivers ({ch['sig_lna_mv']:.2f} mV rms) makes a detector output (K·σ² ≈ {sq['k_eff'] * ch['sig_lna_mv'] ** 2 * 1e-6 * 1e6:.2f} µV)
far below the squarer's own output noise over the window ({sq['noise_win_uv']:.0f} µV) and the comparator's noise
referred back: the receiver would sit {a['total_db']:.0f} dB from the bound. The loss does not depend on T
(r ∝ e·√W/(K·σ²)); only RF gain before the square law, or a squarer with far more K per unit of
output noise than MOS square laws give on this process, closes it. Proposed: a VGA block
(3.1–10.6 GHz, about {p['vga_db']:.0f} dB maximum gain, a few dB of range for the AGC), driven by the back
end's AGC loop on the noise-only windows. The squarer and integrator limits are derived for that chain.
""")
    else:
        lines.append("(Run `python -m shuntpeak report squarer` and `report integrator` first for the measured plan.)\n")
    lines.append("\nThe whole chain at transistor level with Gaussian-monocycle pulses (BER, sensitivity "
                 "and implementation loss against this bound): `docs/pulse_bench.md`.\n")
    lines.append(_pulse_bench_md())
    wg = _worst("squarer", "noise_win_uv")
    if wg[0] is not None:
        lines.append(f"\nWorst squarer output noise over the full matrix: {wg[0]:.1f} µV at {wg[1]}.\n")
    path.write_text("".join(lines))
    return path


if __name__ == "__main__":
    print(write_doc())

