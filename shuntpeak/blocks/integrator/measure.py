"""Run the integrator benches at a list of corners and reduce them to the spec rows.

measure(netlist, corners, opts) -> {corner.name: {row id: value}}; the curves of each corner
are written to opts.out/<corner>/extra.json for the report.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

import numpy as np

from ... import spice, system
from ...block import Options
from ..squarer.measure import meas, run_corners, run_jobs
from . import bench as b

BUILD = spice.BUILD / "integrator"
DEFAULT_SEEDS = {"quick": list(range(1, 16)), "normal": list(range(1, 31)), "long": list(range(1, 61))}
LIN_OUT_MAX = 0.05      # linearity row: outputs up to ±50 mV
FULL_SCALE = 0.10       # the comparator's input range (±100 mV)
K_B = 1.380649e-23


def seeds_for(opts: Options) -> list:
    if opts.seeds:
        return list(opts.seeds)
    return DEFAULT_SEEDS["long" if opts.long else "quick" if opts.quick else "normal"]


# device groups of the offset breakdown (instance names in the subcircuit)
OFFSET_GROUPS = {"input pair MI1/MI2": ("XMI1", "XMI2"), "cascodes MC1/MC2": ("XMC1", "XMC2"),
                 "loads MPF, MPC": ("XMPF1", "XMPF2", "XMPC1", "XMPC2"),
                 "CMFB MS, MT, MPA, MPB": ("XMS1", "XMS2", "XMS3", "XMS4", "XMT1", "XMT2", "XMPA", "XMPB"),
                 "dump switch and inverter": ("XMRN", "XMRP", "XMIN", "XMIP"),
                 "bias MB, MND, MCN, MPD, vcas stack": ("XMB", "XMND", "XMCN", "XMPD", "XMPV", "XMCD", "XMBI")}


def offset_breakdown(nl, corner, seeds, out: Path, workers: int) -> dict:
    """σ of the output at the window end (mV) with mismatch drawn in one device group only
    (instance parameter mm_ok=0 on every other device), and with all devices. The groups are
    independent samples (the draws are not paired across decks)."""
    from ...block import Netlist
    iref = b.BIAS_CELL

    def only(keep):
        lines = [ln + " mm_ok=0" if ln.startswith("XM") and ln.split()[0] not in keep else ln
                 for ln in nl.text.splitlines()]
        return Netlist(text="\n".join(lines), subckt=nl.subckt, ports=nl.ports, sizing=nl.sizing,
                       geometry=nl.geometry)
    groups = dict(OFFSET_GROUPS, **{"all devices": None})
    jobs = [(b.mc_deck(only(k) if k else nl, corner, iref, seeds), out / f"g{i}", "mc")
            for i, k in enumerate(groups.values())]
    run_jobs(jobs, workers)
    res = {}
    for (g, _), j in zip(groups.items(), jobs):
        v = spice.read_meas(j[1] / "mc.log")
        res[g] = float(np.std([v.get(f"vos_{k}", float("nan")) for k in seeds], ddof=1)) * 1e3
    return res


def window_noise_in(f, s_in):
    """σ of the input-referred noise over the window: ∫ S_in(f)·sinc²(fT)·|HP(f)|² df, with the
    system's coupling high-pass (the chain the statistic goes through)."""
    sysd = system.spec()
    T, f_hp = sysd["timing"]["window_s"], sysd["f_hp_hz"]
    h2 = np.sinc(f * T) ** 2 * (f / f_hp) ** 2 / (1 + (f / f_hp) ** 2)
    return math.sqrt(np.trapezoid(s_in * h2, f))


def loop_margin(f, t):
    """(phase margin in degrees, unity-gain frequency, |T| at the lowest frequency) of a loop
    gain T(f) that is positive real at low frequency (negative feedback); PM = 180° + ∠T at the
    first crossing of |T| = 1 (log-interpolated), −inf if |T| never exceeds 1."""
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] <= 1:
        return float("-inf"), float("nan"), float(mag[0])
    k = int(np.argmax(mag < 1))
    if k == 0:
        return float("inf"), float("nan"), float(mag[0])
    x = np.log(mag[k - 1]) / (np.log(mag[k - 1]) - np.log(mag[k]))
    fu = math.exp(math.log(f[k - 1]) + x * (math.log(f[k]) - math.log(f[k - 1])))
    return float(180 + ph[k - 1] + x * (ph[k] - ph[k - 1])), fu, float(mag[0])


# which benches each row needs (measure(..., rows=...) runs only those)
NEEDS = {"cm_pm_deg": {"cmloop"}, "idd_ma": {"op"}, "capture_pct": {"integ", "late"}, "offset_sigma_mv": {"integ", "mc"},
         "noise_in_uv": {"noise"}, "c_int_ff": {"noise"}, "kick_diff_mv": {"kick"}, "kick_cm_mv": {"kick"}}
INTEG_ROWS = ("window_gain", "lin_err_pct", "swing_mv", "droop_pct", "residue_uv", "vcm_out",
              "cm_exc_mv", "offset_sys_mv")


def measure(nl, corners, opts: Options | None = None, cmp_core: str | None = None,
            rows=None) -> dict:
    """All rows at every corner; with `rows` (ids, or {corner name: ids or None}), only the
    benches those rows need and only those rows in the result (the planted-fault runs, the CI
    plan)."""
    opts = opts or Options()
    rows_of = (lambda c: rows.get(c.name)) if isinstance(rows, dict) else (lambda c: rows)

    def need_of(c):
        rs = rows_of(c)          # op is short: always (iref_ua)
        return set().union({"op"}, *[NEEDS.get(r, {"integ"}) for r in rs]) if rs else \
            {"op", "integ", "late", "mc", "noise", "kick", "cmloop"}
    out = Path(opts.out or BUILD / "measure").resolve()
    seeds = seeds_for(opts)
    iref = b.BIAS_CELL          # every signed-off deck takes its reference from the bias cell
    if cmp_core is None and any("kick" in need_of(c) for c in corners):
        # the comparator exactly as its own check simulates it (netlist.build(): one instance
        # per finger)
        from ..comparator import netlist as cnl
        cmp_core = cnl.build().text
    amps = list(b.AMPS)
    g_plan = system.spec()["integrator_plan"]["window_gain"] / b.T
    t0 = time.time()
    jobs = []
    for c in corners:
        d = out / c.name
        need = need_of(c)
        # the long decks first: the pool then ends with the short ones
        if "integ" in need:
            jobs.append((b.integ_deck(nl, c, iref, amps, b.T_MID, wave=d / "integ" / "w"), d / "integ", "integ"))
        if "mc" in need:
            jobs.append((b.mc_deck(nl, c, iref, seeds), d / "mc", "mc"))
        if "kick" in need:
            for vd in (1e-3, 10e-3):
                for w in (True, False):
                    tag = f"kick_{vd * 1e3:g}mV_{'clk' if w else 'reset'}"
                    jobs.append((b.kick_deck(nl, cmp_core, c, iref, vd, g_plan, w, d / tag / "w.txt"), d / tag, "kick"))
        if "late" in need:
            jobs.append((b.integ_deck(nl, c, iref, [0.0, 20e-3], b.T_LATE), d / "late", "integ"))
        if "op" in need:
            jobs.append((b.op_deck(nl, c, iref), d / "op", "op"))
        if "noise" in need:
            jobs.append((b.noise_deck(nl, c, iref, d / "noise"), d / "noise", "noise"))
        if "cmloop" in need:
            jobs.append((b.cm_loop_deck(nl, c, iref, d / "cmloop" / "t.txt"), d / "cmloop", "cml"))
    def reduce(c, d):
        r, x = {}, {"corner": c.spec, "seeds": seeds}
        r["idd_ma"] = meas(d / "op" / "op.log", "idd_int") * 1e3
        x["idd_dump_ma"] = meas(d / "op" / "op.log", "idd") * 1e3
        r["iref_ua"] = meas(d / "op" / "op.log", "iref") * 1e6     # the bias cell's iint here
        lg = d / "integ" / "integ.log"
        ve = np.array([meas(lg, f"ve{i}") for i in range(len(amps))])
        vh = np.array([meas(lg, f"vh{i}") for i in range(len(amps))])
        vr = np.array([meas(lg, f"vr{i}") for i in range(len(amps))])
        cm = np.array([meas(lg, f"cm{i}") for i in range(len(amps))])
        cmx = np.array([meas(lg, f"cmax{i}") for i in range(len(amps))])
        cmn = np.array([meas(lg, f"cmin{i}") for i in range(len(amps))])
        area = np.array(amps) * b.PW
        dv = ve - ve[0]
        g_small = (dv[2] - dv[1]) / (area[2] - area[1])          # slope between 2 and 5 mV
        r["window_gain"] = g_small * b.T
        err = np.full(len(amps), np.nan)
        err[1:] = 100 * (dv[1:] / (g_small * area[1:]) - 1)
        inrange = [i for i in range(1, len(amps)) if abs(g_small * area[i]) <= LIN_OUT_MAX]
        r["lin_err_pct"] = float(np.max(np.abs(err[inrange]))) if inrange else float("nan")
        # swing: largest output with the integral within 5 % of the small-signal gain
        ok = [abs(dv[i]) for i in range(1, len(amps)) if abs(err[i]) <= 5.0]
        r["swing_mv"] = float(max(ok)) * 1e3 if ok else 0.0
        x["amps_mv"], x["vout_mv"], x["lin_err_pct"] = [a * 1e3 for a in amps], list(dv * 1e3), list(err)
        # hold droop of a mid-range output (the 20 mV pulse: ≈ 25 mV out), offset subtracted
        i20 = amps.index(20e-3)
        dh = vh - vh[0]
        th = b.T_HOLD_MEAS - b.T_END
        # no leak (dh = dv) is an infinite τ; a failed deck (NaN) gives NaN, so the row fails
        x["leak_tau_ns"] = ((th / math.log(dv[i20] / dh[i20])) * 1e9 if 0 < dh[i20] < dv[i20] else
                            float("inf") if math.isfinite(dh[i20] + dv[i20]) else float("nan"))
        r["droop_pct"] = 100 * (1 - math.exp(-b.HOLD / (x["leak_tau_ns"] * 1e-9)))   # over the whole hold
        # dump: residue of the largest output after the 1 ns dump
        # residue after the dump of the largest output within the comparator's ±100 mV
        ifs = max(i for i in range(1, len(amps)) if abs(dv[i]) <= FULL_SCALE) if any(
            abs(dv[i]) <= FULL_SCALE for i in range(1, len(amps))) else 1
        r["residue_uv"] = float(abs(vr[ifs] - vr[0])) * 1e6
        x["residue_from_mv"] = float(dv[ifs]) * 1e3
        x["residue_all_uv"] = list(np.abs(vr - vr[0]) * 1e6)
        r["vcm_out"] = float(cm[0])
        r["cm_exc_mv"] = float(np.max(np.maximum(cmx[1:] - cm[1:], cm[1:] - cmn[1:])[:i20 + 1])) * 1e3
        x["cm_exc_full_mv"] = float(np.max(np.maximum(cmx - cm, cm - cmn))) * 1e3
        r["offset_sys_mv"] = float(ve[0]) * 1e3 / r["window_gain"]              # input-referred
        # late pulse (centre T/2 + sync uncertainty) against the centred one
        ll = d / "late" / "integ.log"
        late = meas(ll, "ve1") - meas(ll, "ve0")
        r["capture_pct"] = 100 * late / dv[i20]
        # Monte Carlo
        ml = d / "mc" / "mc.log"
        vals = spice.read_meas(ml) if ml.exists() else {}
        vos = np.array([vals.get(f"vos_{s}", float("nan")) for s in seeds]) * 1e3
        x["mc_vos_mv"] = vos.tolist()
        x["offset_out_sigma_mv"] = float(np.std(vos, ddof=1))
        r["offset_sigma_mv"] = x["offset_out_sigma_mv"] / r["window_gain"]     # input-referred
        # noise and output capacitance
        try:
            a = np.loadtxt(d / "noise" / "inoise.txt", ndmin=2)
            r["noise_in_uv"] = window_noise_in(a[:, 0], a[:, 1]) * 1e6
            x["inoise_f"], x["inoise_v2"] = a[:, 0].tolist(), a[:, 1].tolist()
            fz, z = spice.read_wrdata_complex(d / "noise" / "zout.txt")
            k = int(np.argmin(np.abs(fz - 1e9)))
            r["c_int_ff"] = 1 / (2 * math.pi * fz[k] * abs(z[k, 0])) * 1e15
            x["zout_f"], x["zout_abs"] = fz.tolist(), np.abs(z[:, 0]).tolist()
            x["ktc_uv"] = math.sqrt(2 * K_B * (c.temp + 273.15) / (r["c_int_ff"] * 1e-15)) * 1e6
        except (OSError, ValueError):
            r["noise_in_uv"] = r["c_int_ff"] = float("nan")
        # common-mode feedback loop: phase margin, unity-gain frequency, low-frequency gain
        try:
            fl, tl = spice.read_wrdata_complex(d / "cmloop" / "t.txt")
            r["cm_pm_deg"], x["cm_ugb_mhz"], x["cm_t0"] = loop_margin(fl, tl[:, 0])
            x["cm_ugb_mhz"] /= 1e6
            x["cm_loop_f"], x["cm_loop_db"] = fl[::4].tolist(), (20 * np.log10(np.abs(tl[::4, 0]))).tolist()
            x["cm_loop_deg"] = np.degrees(np.unwrap(np.angle(tl[:, 0])))[::4].tolist()
        except (OSError, ValueError):
            r["cm_pm_deg"] = float("nan")
        # kickback from the real comparator
        kd, kc = [], []
        for vd in (1e-3, 10e-3):
            try:
                w1 = np.loadtxt(d / f"kick_{vd * 1e3:g}mV_clk" / "w.txt", ndmin=2)
                w0 = np.loadtxt(d / f"kick_{vd * 1e3:g}mV_reset" / "w.txt", ndmin=2)
                tt = np.arange(b.T_END, b.T_HOLD, 1e-12)
                d_vd = np.interp(tt, w1[:, 0], w1[:, 1]) - np.interp(tt, w0[:, 0], w0[:, 1])
                d_vc = np.interp(tt, w1[:, 0], w1[:, 3]) - np.interp(tt, w0[:, 0], w0[:, 3])
                kd.append(float(np.max(np.abs(d_vd))) * 1e3)
                kc.append(float(np.max(np.abs(d_vc))) * 1e3)
                x[f"kick_{vd * 1e3:g}mV"] = {"t_ns": (tt[::5] * 1e9).tolist(), "dvd_mv": (d_vd[::5] * 1e3).tolist(),
                                             "dvc_mv": (d_vc[::5] * 1e3).tolist()}
            except (OSError, ValueError):
                kd.append(float("nan")); kc.append(float("nan"))
        r["kick_diff_mv"], r["kick_cm_mv"] = max(kd), max(kc)
        return r, x

    return run_corners("integrator", jobs, corners, out, opts, reduce,
                       keep=lambda c: (list(rows_of(c)) + ["iref_ua"]) if rows_of(c) else None, t0=t0)
