"""Run every comparator bench at a set of corners (parallel ngspice processes) and reduce
the results to the spec rows. Used by check.py, report.py and the tests."""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from ... import pdk, spice
from . import bench as b
from ...verify import rc_corners

OVERDRIVES = [0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3]
KICK_VD = [1e-3, 10e-3]      # integrator outputs at the window end (where the decision is in doubt)
# The weighting function of a comparator that decides linearly on its input integrates to 1
# (a DC input is cancelled by itself). Measured 0.993-1.005 on the schematic and 0.956-0.975
# after extraction (quick form): a step whose weight is below v0/span = 0.01 is out of the
# cancelling pulse's reach and reads 0, and the extracted window has a longer tail. The bound
# tells a weighting function from a bench that measured none (1065 at ss/-40 extracted with
# the decision read on q): beyond it the noise rows are NaN, with the reason in extra. How
# well the prediction holds is the noise_agree row's question, not this one's.
WIN_INTEGRAL_TOL = 0.2


@dataclass
class Plan:
    """How much to run. quick = the CI form, long = SHUNTPEAK_LONG form."""
    corners: list
    seeds: list
    scurve_levels: int = 11
    scurve_cycles: int = 300
    window_step: float = 10e-12
    pvt: bool = True
    workers: int | None = None
    dut_text: str | None = None      # the netlist under test (schematic or extracted)
    progress: bool = False
    # {corner name: row ids}, or row ids for every corner: run only the benches those rows need
    # (the CI form of the worst-corner test, `check --rows`); None = every bench at every corner
    rows: dict | None = None

    def need(self, corner, *ids) -> bool:
        return self.rows is None or bool(set(ids) & set(self.rows.get(corner.name, ())))

    @classmethod
    def make(cls, corners, quick=False, long=False, workers=None, dut_text=None,
             seeds=None, progress=False):
        """quick (the CI form) is sized by what it must catch: 10 Monte Carlo seeds (the
        basis of offset_mean's limit; tests size theirs with spec.seeds_to_separate) and
        S-curves of 50 cycles a level (7 x 49 decisions, a standard error of the fitted σ of
        ~9 %): the one-sided 95 % interval of such an estimate stays inside noise_agree's ±25 %
        wherever the 150-cycle runs recorded it (least margin 0.168 at 0.918, ff/-40, which 31
        cycles would hold)."""
        if long:
            p = cls(corners, list(range(1, 61)), 11, 500, 20e-12, True, workers)
        elif quick:
            p = cls(corners, list(range(1, 11)), 7, 50, 20e-12, False, workers)
        else:
            p = cls(corners, list(range(1, 31)), 11, 300, 20e-12, True, workers)
        if seeds is not None:
            p.seeds = list(seeds)
        p.dut_text, p.progress = dut_text, progress
        return p


def _run(jobs, workers, label="", progress=False):
    """Run decks in parallel; a failed deck leaves its log, and its missing measurements
    become NaN (so the row fails) instead of stopping the whole check."""
    from concurrent.futures import ThreadPoolExecutor
    t0 = time.time()
    workers = workers or spice.cores()

    done = [0]
    step = max(1, len(jobs) // 10)

    def one(j):
        try:
            spice.run(*j)
            return None
        except spice.SimError as e:
            return str(e)
        finally:
            done[0] += 1
            if progress and (done[0] % step == 0 or done[0] == len(jobs)):
                print(f"  {label}: {done[0]}/{len(jobs)} decks ({time.time() - t0:.0f} s)", flush=True)
    with ThreadPoolExecutor(workers) as ex:
        errs = [e for e in ex.map(one, jobs) if e]
    _run.errors.extend(errs)
    return time.time() - t0


_run.errors = []


def _meas(log: Path, key: str) -> float:
    try:
        return spice.read_meas(log).get(key, float("nan"))
    except FileNotFoundError:
        return float("nan")


def probit_fit(x, k, n):
    """Maximum-likelihood fit of P(q=1) = Φ((x - μ)/σ); returns μ, σ and their std errors."""
    x, k, n = map(np.asarray, (x, k, n))
    s0 = max(np.ptp(x) / 4, 1e-6)

    def nll(p):
        mu, ls = p
        pr = np.clip(stats.norm.cdf((x - mu) / math.exp(ls)), 1e-12, 1 - 1e-12)
        return -np.sum(k * np.log(pr) + (n - k) * np.log(1 - pr))
    r = optimize.minimize(nll, [float(np.mean(x)), math.log(s0)], method="Nelder-Mead",
                          options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    mu, ls = r.x
    sig = math.exp(ls)
    # Fisher information for the std errors
    z = (x - mu) / sig
    pdf, cdf = stats.norm.pdf(z), np.clip(stats.norm.cdf(z), 1e-12, 1 - 1e-12)
    wgt = n * pdf ** 2 / (cdf * (1 - cdf))
    dmu, dsig = -1 / sig, -z / sig
    info = np.array([[np.sum(wgt * dmu * dmu), np.sum(wgt * dmu * dsig)],
                     [np.sum(wgt * dmu * dsig), np.sum(wgt * dsig * dsig)]])
    try:
        cov = np.linalg.inv(info)
    except np.linalg.LinAlgError:
        # a degenerate S-curve (every level decided the same way, e.g. decisions not resolved
        # by the read instant): no information on μ, σ; the fit's σ still judges the row
        return mu, sig, float("nan"), float("nan")
    # a nearly singular information matrix can invert to a negative variance (rounding):
    # no usable std error then either
    se = [math.sqrt(cov[i, i]) if cov[i, i] >= 0 else float("nan") for i in (0, 1)]
    return mu, sig, se[0], se[1]


def probit_hyst_fit(x, prev, cur):
    """Per-decision fit of P(q=1) = Φ((x + h·(2·prev - 1) - μ)/σ): a threshold that moves by ±h
    with the previous decision (memory), and σ the noise. Returns μ, h, σ, σ's std error."""
    x, prev, cur = (np.asarray(a, float) for a in (x, prev, cur))
    sgn = 2 * prev - 1

    def nll(p):
        mu, h, ls = p
        pr = np.clip(stats.norm.cdf((x + h * sgn - mu) / math.exp(ls)), 1e-12, 1 - 1e-12)
        return -np.sum(cur * np.log(pr) + (1 - cur) * np.log(1 - pr))
    s0 = max(np.std(x), 1e-6)
    r = optimize.minimize(nll, [float(np.mean(x)), 0.0, math.log(s0)], method="Nelder-Mead",
                          options={"xatol": 1e-10, "fatol": 1e-9, "maxiter": 6000})
    mu, h, ls = r.x
    # std error of log σ from a numerical second derivative
    e = 1e-3
    d2 = (nll([mu, h, ls + e]) - 2 * nll([mu, h, ls]) + nll([mu, h, ls - e])) / e ** 2
    sig = math.exp(ls)
    return mu, h, sig, sig / math.sqrt(d2) if d2 > 0 else float("nan")


def kick_reduce(d: Path, vds=KICK_VD):
    """Kickback rows from the clocked and reset runs of bench.kickback_decks under d: peak
    |Δ| of the differential and common-mode integrator output over the evaluation, per vd;
    and the 10 mV difference waveform (for the report)."""
    kd, kc, wave = [], [], None
    t_a, t_b = b.kick_window()
    for vd in vds:
        try:
            w1 = np.loadtxt(d / f"kick_{vd * 1e3:g}mV_clk" / "w.txt", ndmin=2)
            w0 = np.loadtxt(d / f"kick_{vd * 1e3:g}mV_reset" / "w.txt", ndmin=2)
            tt = np.arange(t_a, t_b, 1e-12)
            d_vd = np.interp(tt, w1[:, 0], w1[:, 1]) - np.interp(tt, w0[:, 0], w0[:, 1])
            d_vc = np.interp(tt, w1[:, 0], w1[:, 3]) - np.interp(tt, w0[:, 0], w0[:, 3])
            kd.append(float(np.max(np.abs(d_vd))) * 1e3)
            kc.append(float(np.max(np.abs(d_vc))) * 1e3)
            if abs(vd - 10e-3) < 1e-9:
                wave = {"t_ps": ((tt[::4] - t_a) * 1e12).tolist(), "dvd_mV": (d_vd[::4] * 1e3).tolist(),
                        "dvc_mV": (d_vc[::4] * 1e3).tolist()}
        except (OSError, ValueError):
            kd.append(float("nan")); kc.append(float("nan"))
    return kd, kc, wave


def measure(netlist, corners, opts, rows=None) -> dict:
    """The block interface: every bench on `netlist` at `corners` (with `rows`, a list of row
    ids, only the benches those rows need); {corner: {row: value}}. The full record (per-seed
    offsets, S-curve, t_dec over MOS × T) is in opts.out/measured.json."""
    plan = Plan.make(corners, quick=opts.quick and not opts.long, long=opts.long,
                     workers=opts.workers, dut_text=netlist.text,
                     seeds=opts.seeds, progress=opts.progress)
    plan.rows = list(rows) if rows else None
    return run_plan(plan, opts.out)["rows"]


def run_plan(plan: Plan, out: Path | None = None) -> dict:
    """Returns {'rows': {corner: {row: value}}, 'extra': {...}, 'times': {...}}."""
    fs = plan.dut_text
    root = Path(out or b.BUILD / "run")
    # an extracted netlist (wiring parametrized by rc_h, rc_l): every corner, the t_dec sweep's too,
    # with the interconnect corner its MOS corner pairs with (spec.yaml rc_corners)
    ext = bool(fs) and rc_corners.parametrized(fs)
    rc = (lambda cs: rc_corners.paired(cs, "comparator")) if ext else (lambda cs: list(cs))
    plan.corners = rc(plan.corners)
    if isinstance(plan.rows, (list, tuple, set)):          # the same rows at every corner
        plan.rows = {c.name: list(plan.rows) for c in plan.corners}
    times = {}
    res = {c.name: {} for c in plan.corners}
    extra = {c.name: {} for c in plan.corners}
    extra_pvt = {}

    # ---------------- phase 1: everything that needs no earlier result
    jobs, post = [], []
    for c in plan.corners:
        d = root / c.name
        # systematic offset from both held decisions (q = 0 and q = 1): their mean is free of
        # the decision memory; the decision-time benches centre on it (the noise benches on the
        # latch's own threshold, vth_latch below)
        if plan.need(c, "offset_sys", "t_dec", "v_meta"):
            for q0 in (0, 1):
                jobs.append((b.offset_deck(c, None, fs, q0=q0), d / f"vos_sys_q{q0}", "vos"))
        if plan.need(c, "offset_sigma", "offset_mean"):
            for s in plan.seeds:
                jobs.append((b.offset_deck(c.with_mismatch(), s, fs), d / "mc" / f"seed{s}", "vos"))
        if plan.need(c, "kick_diff", "kick_cm"):
            for vd in KICK_VD:
                for deck, tag, _ in b.kickback_decks(c, vd, fs, d):
                    jobs.append((deck, d / tag, "kick"))
        if plan.need(c, "energy"):
            jobs.append((b.energy_deck(c, dut_text=fs), d / "energy", "energy"))
        if plan.need(c, "hysteresis"):
            for pv in (-50e-3, 50e-3):
                jobs.append((b.memory_deck(c, pv, fs), d / f"mem_{pv:+g}", "mem"))
        if plan.need(c, "noise_sigma", "noise_agree"):
            jobs.append((b.noise_deck(c, c.vdd - 0.2, d / "noise" / "psd.txt"), d / "noise", "noise"))
            # the threshold of the decision as the latch makes it (bench.PROBES), from both held
            # decisions: the centre of the weighting-function and S-curve benches
            for q0 in (0, 1):
                jobs.append((b.offset_deck(c, None, fs, q0=q0, read="latch"), d / f"vth_latch_q{q0}", "vos"))
    if plan.pvt:
        for m in pdk.MOS_CORNERS:
            for t in pdk.TEMPS:
                c = rc([pdk.Corner(m, "typ", "typ", t)])[0]
                jobs.append((b.decision_deck(c, 10e-3, fs), root / "pvt" / c.name, "tdec"))
    times["phase1_s"] = _run(jobs, plan.workers, "phase 1 (offset MC, kickback, energy, memory, noise)", plan.progress)
    times["phase1_jobs"] = len(jobs)

    for c in plan.corners:
        d = root / c.name
        r, x = res[c.name], extra[c.name]
        v0, v1 = (_meas(d / f"vos_sys_q{q0}" / "vos.log", "vos") * 1e3 for q0 in (0, 1))
        r["offset_sys"] = (v0 + v1) / 2
        x["offset_sys_q0_q1_mV"] = [v0, v1]
        vos = [_meas(d / "mc" / f"seed{s}" / "vos.log", "vos") * 1e3 for s in plan.seeds]
        x["mc_seeds"], x["mc_vos_mV"] = plan.seeds, vos
        r["offset_sigma"] = float(np.std(vos, ddof=1))
        r["offset_mean"] = float(np.mean(vos))
        kd, kc, wave = kick_reduce(d, KICK_VD)
        if wave:
            x["kick_wave"] = wave
        r["kick_diff"], r["kick_cm"] = max(kd), max(kc)
        x["kick_by_vd"] = {f"{vd:g}": [a, bb] for vd, a, bb in zip(KICK_VD, kd, kc)}
        r["energy"] = _meas(d / "energy" / "energy.log", "edec") * 1e15
        x["energy_core_fJ"] = _meas(d / "energy" / "energy.log", "ecore") * 1e15
        x["energy_clk_fJ"] = _meas(d / "energy" / "energy.log", "eclk") * 1e15
        vm, vp = (_meas(d / f"mem_{pv:+g}" / "mem.log", "vth") * 1e3 for pv in (-50e-3, 50e-3))
        x["mem_vth_after_minus_plus_mV"] = [vm, vp]
        r["hysteresis"] = abs(vm - vp) / 2
        if not plan.need(c, "noise_sigma", "noise_agree"):
            continue
        l0, l1 = (_meas(d / f"vth_latch_q{q0}" / "vos.log", "vos") * 1e3 for q0 in (0, 1))
        x["vth_latch_q0_q1_mV"], x["noise_centre_mV"] = [l0, l1], (l0 + l1) / 2
        if not all(abs(v) < 39.9 for v in (l0, l1)):     # NaN, or stuck at the ±40 mV rail
            x["noise_invalid"] = f"latch threshold not found (bisection from q = 0 / 1: {l0:.4g} / {l1:.4g} mV)"
            x["noise_centre_mV"] = float("nan")
        psd = np.loadtxt(d / "noise" / "psd.txt", ndmin=2)
        f, sv = psd[:, 0], psd[:, 1]
        # ngspice writes inoise_spectrum in V²/Hz with `set sqrnoise`
        x["psd_f"], x["psd"] = f.tolist(), sv.tolist()
        band = (f >= 1e9) & (f <= 1e10)
        x["S_white"] = float(np.mean(sv[band]))
    if plan.pvt:
        for m in pdk.MOS_CORNERS:
            for t in pdk.TEMPS:
                c = pdk.Corner(m, "typ", "typ", t)
                extra_pvt[c.name] = _meas(root / "pvt" / c.name / "tdec.log", "tdec") * 1e12

    # ---------------- phase 2: noise prediction (weighting function) and S-curve
    jobs = []
    wts = np.arange(-40e-12, 200e-12 + 1e-15, plan.window_step)
    for c in plan.corners:
        d = root / c.name
        if plan.need(c, "noise_sigma", "noise_agree") and math.isfinite(extra[c.name]["noise_centre_mV"]):
            v0 = extra[c.name]["noise_centre_mV"] * 1e-3 + 2e-3
            for i, tw in enumerate(wts):
                jobs.append((b.window_deck(c, v0, tw, plan.window_step, dut_text=fs), d / "win" / f"w{i}", "win"))
        vs = res[c.name]["offset_sys"] * 1e-3
        if plan.need(c, "t_dec", "v_meta"):
            jobs.append((b.decision_deck(c, 10e-3, fs, vs), d / "tdec", "tdec"))
            for vod in OVERDRIVES:
                jobs.append((b.decision_deck(c, vod, fs, vs), d / "vod" / f"{vod:g}", "tdec"))
    times["phase2a_s"] = _run(jobs, plan.workers, "phase 2a (weighting function, decision time)", plan.progress)
    for c in plan.corners:
        d, r, x = root / c.name, res[c.name], extra[c.name]
        r["t_dec"] = _meas(d / "tdec" / "tdec.log", "tdec") * 1e12
        x["t_dec_qb_ps"] = _meas(d / "tdec" / "tdec.log", "tdecb") * 1e12
        tv = []
        for vod in OVERDRIVES:
            tv.append(_meas(d / "vod" / f"{vod:g}" / "tdec.log", "tdec") * 1e12)
        x["vod_mV"], x["tdec_vs_vod_ps"] = [v * 1e3 for v in OVERDRIVES], tv
        # metastability: t_d = t0 - tau*ln(V) from the three smallest overdrives, solved for
        # t_d = T/2 (the decision must reach q before the evaluation phase ends)
        ok = [i for i, t in enumerate(tv) if math.isfinite(t)][:3]
        x["vmeta_fit_mV"] = [OVERDRIVES[i] * 1e3 for i in ok]
        if len(ok) == 3:
            lv = np.log(np.array([OVERDRIVES[i] for i in ok]))
            slope, icpt = np.polyfit(lv, np.array([tv[i] for i in ok]), 1)
            x["tau_ps"] = -slope
            r["v_meta"] = float(math.exp((b.TCLK / 2 * 1e12 - icpt) / slope)) * 1e3
        else:   # the smallest overdrive did not resolve in time: no extrapolation possible
            x["tau_ps"] = float("nan")
            r["v_meta"] = float("nan")
    for c in plan.corners:
        if not plan.need(c, "noise_sigma", "noise_agree"):
            continue
        d, x = root / c.name, extra[c.name]
        a = np.array([_meas(d / "win" / f"w{i}" / "win.log", "acancel") for i in range(len(wts))])
        w = 2e-3 / (a * plan.window_step)
        w[a > 0.199] = 0.0   # the pulse cannot cancel the input at this instant: weight ~ 0
        x["win_t_ps"], x["win_w"] = (wts * 1e12).tolist(), w.tolist()
        x["win_integral"] = float(np.sum(w) * plan.window_step)
        x["sigma_pred_mV"] = math.sqrt(x["S_white"] / 2 * np.sum(w ** 2) * plan.window_step) * 1e3
        if "noise_invalid" in x:
            x["sigma_pred_mV"] = float("nan")
        elif not abs(x["win_integral"] - 1) <= WIN_INTEGRAL_TOL:
            # not a weighting function (e.g. the decision not read where it is made: the
            # extracted cell at ss/-40 gave 1065 on q, σ_pred 117 mV): no prediction
            x["noise_invalid"] = (f"weighting function integrates to {x['win_integral']:.4g}, not 1 "
                                  f"± {WIN_INTEGRAL_TOL:g}: no noise prediction")
            x["sigma_pred_mV"] = float("nan")
        res[c.name]["noise_sigma"] = x["sigma_pred_mV"]

    # the noise source holds a Gaussian sample for nt = the weighting-function step, on the
    # same grid (clock edges at multiples of nt), so σ_pred = σ_src·sqrt(Σ(w·Δ)²) exactly
    jobs, nt = [], plan.window_step
    for c in plan.corners:
        if not plan.need(c, "noise_agree"):
            continue
        d, x = root / c.name, extra[c.name]
        sp = x["sigma_pred_mV"] * 1e-3
        if not math.isfinite(sp):
            continue                   # no prediction to size the S-curve by (noise_invalid)
        x["sc_nt"] = nt
        x["sc_src_sigma_mV"] = math.sqrt(x["S_white"] / (2 * nt)) * 1e3
        # centred on the latch's threshold: the S-curve spans ±2.2 σ_pred about the transition
        lv = x["noise_centre_mV"] * 1e-3 + np.linspace(-2.2, 2.2, plan.scurve_levels) * sp
        x["sc_vd_mV"] = (lv * 1e3).tolist()
        for i, v in enumerate(lv):
            jobs.append((b.scurve_deck(c, float(v), x["sc_src_sigma_mV"] * 1e-3, nt, plan.scurve_cycles,
                                       1000 + i, d / "sc" / f"l{i}" / "q.txt", fs), d / "sc" / f"l{i}", "sc"))
    times["phase2b_s"] = _run(jobs, plan.workers, "phase 2b (noise S-curve)", plan.progress)
    for c in plan.corners:
        if not plan.need(c, "noise_agree"):
            continue
        d, x = root / c.name, extra[c.name]
        if "sc_vd_mV" not in x:
            res[c.name]["noise_agree"] = float("nan")
            continue
        ks, ns, X, P, C = [], [], [], [], []
        late, small, n_all = 0, 0, 0
        for i in range(plan.scurve_levels):
            try:
                a = np.loadtxt(d / "sc" / f"l{i}" / "q.txt", ndmin=2)
            except (FileNotFoundError, ValueError):
                ks.append(0); ns.append(0)
                continue
            # read 0.45 ns after each clock edge (40 ps before the clock starts to fall): the decision
            # is the sign of the latch's outputs (bench.PROBES); q beside it
            ts = 0.5e-9 + np.arange(0, plan.scurve_cycles) * b.TCLK + 0.45e-9
            dl = np.interp(ts, a[:, 0], a[:, 1]) - np.interp(ts, a[:, 2], a[:, 3])
            dec = (dl > 0).astype(int)
            q = (np.interp(ts, a[:, 4], a[:, 5]) > c.vdd / 2).astype(int)
            late += int(np.sum(q[1:] != dec[1:])); small += int(np.sum(np.abs(dl[1:]) < c.vdd / 2))
            n_all += len(dec) - 1
            prev = np.concatenate([[0], dec[:-1]])     # q starts at 0 (.ic)
            ks.append(int(dec[1:].sum())); ns.append(len(dec) - 1)
            X += [x["sc_vd_mV"][i]] * (len(dec) - 1); P += list(prev[1:]); C += list(dec[1:])
        x["sc_k"], x["sc_n"] = ks, ns
        # how the output stage kept up (not part of the row; t_dec and v_meta judge it): the
        # share of decisions q did not carry at the read instant, and of latch outputs not yet
        # apart by VDD/2 there
        x["sc_q_late_frac"] = late / n_all if n_all else float("nan")
        x["sc_latch_small_frac"] = small / n_all if n_all else float("nan")
        if sum(ns) == 0:
            x["noise_invalid"] = "no S-curve decision read (every S-curve deck failed)"
            res[c.name]["noise_agree"] = float("nan")
            continue
        if sum(ks) in (0, sum(ns)):
            x["noise_invalid"] = (f"S-curve: all {sum(ns)} decisions the same ({'1' if sum(ks) else '0'}): "
                                  "no transition within the levels")
            res[c.name]["noise_agree"] = float("nan")
            continue
        mu0, sig0, _, esig0 = probit_fit(np.array(x["sc_vd_mV"]), np.array(ks), np.array(ns))
        x["sc_plain_mu_mV"], x["sc_plain_sigma_mV"], x["sc_plain_sigma_err_mV"] = mu0, sig0, esig0
        mu, h, sig, esig = probit_hyst_fit(X, P, C)
        x["sc_mu_mV"], x["sc_sigma_mV"], x["sc_sigma_err_mV"] = mu, sig, esig
        x["p_same_as_prev"] = float(np.mean(np.array(P) == np.array(C)))
        x["sc_hysteresis_mV"] = abs(h)
        res[c.name]["noise_agree"] = sig / x["sigma_pred_mV"]
        lo_v, hi_v = min(x["sc_vd_mV"]), max(x["sc_vd_mV"])
        if not lo_v <= mu <= hi_v:
            # the fitted threshold outside the levels: the S-curve did not straddle its
            # transition, σ is an extrapolation
            x["noise_invalid"] = (f"S-curve threshold {mu:.4g} mV outside its levels "
                                  f"{lo_v:.4g}..{hi_v:.4g} mV")
            res[c.name]["noise_agree"] = float("nan")
    res = {c: {k: float(v) for k, v in r.items() if plan.rows is None or k in plan.rows.get(c, ())}
           for c, r in res.items()}
    times["total_s"] = times["phase1_s"] + times["phase2a_s"] + times["phase2b_s"]
    data = {"plan": {"corners": [c.name for c in plan.corners], "seeds": plan.seeds,
                     "scurve_levels": plan.scurve_levels,
                     "scurve_cycles": plan.scurve_cycles, "window_step": plan.window_step},
            "rows": res, "extra": extra, "pvt_tdec_ps": extra_pvt, "times": times,
            "workers": plan.workers or spice.cores()}
    root.mkdir(parents=True, exist_ok=True)
    (root / "measured.json").write_text(json.dumps(data, indent=1))
    return data
