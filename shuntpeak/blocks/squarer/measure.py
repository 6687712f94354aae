"""Run the squarer benches at a list of corners and reduce them to the spec rows.

measure(netlist, corners, opts) -> {corner.name: {row id: value}}; the extra data of each
corner (curves for the report) is written to opts.out/<corner>/extra.json.
"""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ... import pdk, spec as specmod, spice, system
from ...block import Options, progress
from . import bench as b

BUILD = spice.BUILD / "squarer"
TEMPS = (-40.0, 27.0, 85.0)
DEFAULT_SEEDS = {"quick": list(range(1, 21)), "normal": list(range(1, 41)), "long": list(range(1, 101))}
BAND = (3.1e9, 10.6e9)


def run_jobs(jobs, workers):
    """Run decks in parallel; a failed deck leaves its log and its rows become NaN (they fail)."""
    errors = []

    def one(j):
        try:
            spice.run(*j)
        except spice.SimError as e:
            errors.append(str(e))
    with ThreadPoolExecutor(max(1, workers)) as ex:
        list(ex.map(one, jobs))
    return errors


def meas(log: Path, key: str) -> float:
    try:
        return spice.read_meas(log).get(key, float("nan"))
    except FileNotFoundError:
        return float("nan")


def seeds_for(opts: Options) -> list:
    if opts.seeds:
        return list(opts.seeds)
    return DEFAULT_SEEDS["long" if opts.long else "quick" if opts.quick else "normal"]


def square_law_range(amps, vo, k_ref, limit_db=1.0):
    """Largest input amplitude up to which the output stays within ±limit_db of K_ref·A²
    (linear interpolation of the deviation in dB between the swept amplitudes)."""
    if not (math.isfinite(k_ref) and k_ref > 0 and all(math.isfinite(v) for v in vo)):
        return float("nan"), [float("nan")] * len(amps)          # a failed deck: the row fails
    dev = [10 * math.log10(v / (k_ref * a * a)) if v > 0 else -99.0 for a, v in zip(amps, vo)]
    prev_a, prev_d = amps[0], dev[0]
    for a, d in zip(amps[1:], dev[1:]):
        if abs(d) > limit_db:
            lim = math.copysign(limit_db, d)
            return prev_a + (a - prev_a) * (lim - prev_d) / (d - prev_d), dev
        prev_a, prev_d = a, d
    return amps[-1], dev


def window_noise(f, s, T=None, f_hp=None):
    """σ of the average over the window T of a noise with one-sided PSD s(f) (V²/Hz), after the
    integrator's input coupling (first-order high-pass at f_hp):
    var = ∫ s(f)·sinc²(f·T)·|HP(f)|² df (the integrate-and-dump's transfer divided by T)."""
    sysd = system.spec()
    T = T or sysd["timing"]["window_s"]
    f_hp = f_hp or sysd["f_hp_hz"]
    h2 = np.sinc(f * T) ** 2 * (f / f_hp) ** 2 / (1 + (f / f_hp) ** 2)
    return math.sqrt(np.trapezoid(s * h2, f))


def rise_time(t, v, period, lo=0.1, hi=0.9, t_on=0.0):
    """10-90 % rise of v after t_on, smoothed over one ripple period (moving average)."""
    dt = 0.5e-12
    tu = np.arange(t[0], t[-1], dt)
    v = np.interp(tu, t, v)
    t = tu
    n = max(1, int(round(period / dt)))
    vs = np.convolve(v, np.ones(n) / n, mode="same")
    m = t >= t_on
    tt, vv = t[m], vs[m]
    base = vv[0]
    final = np.mean(vv[-n * 4:])
    span = final - base
    def cross(frac):
        i = np.argmax((vv - base) >= frac * span)
        return np.interp(base + frac * span, vv[i - 1:i + 1], tt[i - 1:i + 1])
    return cross(hi) - cross(lo), tt, vv


# which benches each row needs (measure(..., rows=...) runs only those)
NEEDS = {"idd_ma": {"op"}, "offset_sys_mv": {"op"}, "vcm_out": {"op"}, "offset_sigma_mv": {"mc"},
         "offset_drift_mv": {"mc"}, "env_bw_ghz": {"env"}, "noise_win_uv": {"noise"},
         "front_noise_nv": {"noise"}, "lna_gain_db": {"lna"}}          # every other row: conv


def measure(nl, corners, opts: Options | None = None, lna_text: str | None = None, rows=None) -> dict:
    """All rows at every corner; with `rows` (ids, or {corner name: ids or None}), only the
    benches those rows need and only those rows in the result (the planted-fault runs and the CI
    plan, ci_run)."""
    opts = opts or Options()
    rows_of = (lambda c: rows.get(c.name)) if isinstance(rows, dict) else (lambda c: rows)

    def need_of(c):
        rs = rows_of(c)
        return set().union(*[NEEDS.get(r, {"conv"}) for r in rs]) if rs else \
            {"op", "conv", "mc", "env", "noise", "lna"}
    out = Path(opts.out or BUILD / "measure").resolve()
    seeds = seeds_for(opts)
    iref = b.BIAS_CELL          # every signed-off deck takes its reference from the bias cell
    freqs = b.FREQS
    amps_full = [0.0] + sorted(set([b.A_REF, b.A_SMALL] + list(b.A_RANGE_QUICK if opts.quick else b.A_RANGE)))
    amps_small = [0.0, b.A_REF, b.A_SMALL]
    # the square-law range is smallest at 3.1 GHz (highest front gain) in every full run;
    # the CI form sweeps the amplitude there only, the others get the small-signal points
    range_freqs = freqs[:1] if opts.quick else freqs
    amps_of = {f: amps_full if f in range_freqs else amps_small for f in freqs}
    if lna_text is None and any("lna" in need_of(c) for c in corners):
        from ..lna import netlist as lna_netlist     # (its spirals' models take seconds: only when used)
        lna_text = lna_netlist.build().text
    t0 = time.time()
    jobs = []
    for c in corners:
        d = out / c.name
        need = need_of(c)
        if "conv" in need:
            for f in freqs:
                jobs.append((b.conv_deck(nl, c, iref, f, amps_of[f]), d / f"conv_{f / 1e9:g}", "conv"))
        if "mc" in need:
            jobs.append((b.mc_deck(nl, c, iref, seeds, TEMPS), d / "mc", "mc"))
        if "env" in need:
            jobs.append((b.env_deck(nl, c, iref, 7e9, 40e-3, 0.5e-9, d / "env" / "vd.txt"), d / "env", "env"))
        if "noise" in need:
            jobs.append((b.noise_deck(nl, c, iref, d / "noise"), d / "noise", "noise"))
        if "lna" in need:
            jobs.append((b.zin_deck(nl, c, iref, d / "zin" / "zin.txt"), d / "zin", "zin"))
            jobs.append((b.lna_deck(nl, lna_text, c, iref, d / "lna" / "g.txt"), d / "lna", "lna"))
        jobs.append((b.op_deck(nl, c, iref), d / "op", "op"))       # short: always (iref_ua)
    def reduce(c, d):
        r, x = {}, {"corner": c.spec, "seeds": seeds}
        r["idd_ma"] = meas(d / "op" / "op.log", "idd") * 1e3
        r["offset_sys_mv"] = meas(d / "op" / "op.log", "vos") * 1e3
        r["iref_ua"] = meas(d / "op" / "op.log", "iref") * 1e6     # the bias cell's isq here
        r["vcm_out"] = meas(d / "op" / "op.log", "vcm")
        ks, ranges, devs = [], [], {}
        for f in (freqs if "conv" in need_of(c) else ()):
            amps = amps_of[f]
            lg = d / f"conv_{f / 1e9:g}" / "conv.log"
            vo = np.array([meas(lg, f"vo{i}") for i in range(len(amps))])
            vo = vo - vo[0]
            ia = amps.index(b.A_SMALL)
            ir = amps.index(b.A_REF)
            k = vo[ia] / b.A_SMALL ** 2
            kref = vo[ir] / b.A_REF ** 2
            ks.append(k)
            if f not in range_freqs:
                continue
            rng, dev = square_law_range(amps[1:], list(vo[1:]), kref)
            ranges.append(rng)
            devs[f"{f / 1e9:g}"] = {"amps_mv": [a * 1e3 for a in amps[1:]], "vo_mv": list(vo[1:] * 1e3),
                                    "dev_db": dev, "k_ref": kref}
        ks = ks or [float("nan")] * 3
        ranges = ranges or [float("nan")]
        r["k_3g1"], r["k_7g"], r["k_10g6"] = ks
        r["k_tilt_db"] = 10 * math.log10(max(ks) / min(ks)) if min(ks) > 0 else float("nan")
        r["k_eff"] = (ks[0] + 2 * ks[1] + ks[2]) / 4      # band average (trapezoid over 3.1-10.6 GHz)
        r["range_mv"] = min(ranges) * 1e3
        r["out_range_mv"] = r["k_eff"] * min(ranges) ** 2 * 1e3
        x["range_by_f_mv"] = [v * 1e3 for v in ranges]
        x["square_law"] = devs
        # offset Monte Carlo: σ at the corner's temperature; drift = temperature drift of each
        # device sample's offset against its 27 °C value
        mlog = d / "mc" / "mc.log"
        vals = spice.read_meas(mlog) if mlog.exists() else {}
        kt = TEMPS.index(min(TEMPS, key=lambda t: abs(t - c.temp)))
        k27 = TEMPS.index(27.0)
        vos = np.array([[vals.get(f"vos_{s}_{k}", float("nan")) for k in range(len(TEMPS))] for s in seeds]) * 1e3
        x["mc_vos_mv"] = vos.tolist()
        r["offset_sigma_mv"] = float(np.std(vos[:, kt], ddof=1))
        r["offset_drift_mv"] = float(np.max(np.abs(vos - vos[:, [k27]])))
        # envelope bandwidth
        try:
            a = np.loadtxt(d / "env" / "vd.txt", ndmin=2)
            tr, tt, vv = rise_time(a[:, 0], a[:, 1], 1 / 7e9, t_on=0.5e-9)
            r["env_bw_ghz"] = 0.35 / tr / 1e9
            x["env_t_ns"], x["env_v_mv"] = (tt[::10] * 1e9).tolist(), (vv[::10] * 1e3).tolist()
        except (OSError, ValueError, IndexError):
            r["env_bw_ghz"] = float("nan")
        # noise: output PSD weighted by the integrate-and-dump window; front input-referred RF noise
        try:
            on = np.loadtxt(d / "noise" / "onoise.txt", ndmin=2)
            fn, sn = on[:, 0], on[:, 1]
            r["noise_win_uv"] = window_noise(fn, sn) * 1e6
            x["onoise_f"], x["onoise_v2"] = fn.tolist(), sn.tolist()
            band = (fn >= 1e7) & (fn <= 1e9)
            x["onoise_density_nv"] = math.sqrt(float(np.mean(sn[band]))) * 1e9
            fr = np.loadtxt(d / "noise" / "front.txt", ndmin=2)
            r["front_noise_nv"] = math.sqrt(float(np.mean(fr[:, 1]))) * 1e9
            x["front_f"], x["front_v2"] = fr[:, 0].tolist(), fr[:, 1].tolist()
        except (OSError, ValueError):
            r["noise_win_uv"] = r["front_noise_nv"] = float("nan")
        try:
            f, z = spice.read_wrdata_complex(d / "zin" / "zin.txt")
            x["zin_f"], x["zin_re"], x["zin_im"] = f.tolist(), z[:, 0].real.tolist(), z[:, 0].imag.tolist()
            f, g = spice.read_wrdata_complex(d / "lna" / "g.txt")
            gdb = 20 * np.log10(np.abs(g[:, 0]))
            r["lna_gain_db"] = float(gdb.min())
            x["lna_f"], x["lna_gain_db"] = f.tolist(), gdb.tolist()
            x["lna_gain_energy_db"] = float(10 * np.log10(np.mean(np.abs(g[:, 0]) ** 2)))
        except (OSError, ValueError):
            r["lna_gain_db"] = float("nan")
        return r, x

    return run_corners("squarer", jobs, corners, out, opts, reduce,
                       keep=lambda c: (list(rows_of(c)) + ["iref_ua"]) if rows_of(c) else None, t0=t0)


def run_corners(block: str, jobs, corners, out: Path, opts: Options, reduce, keep=None, t0=None) -> dict:
    """The common tail of a block's measure(): run the decks (opts' workers), reduce each corner
    with reduce(corner, its directory) -> (rows, extra), keep the rows named in `keep` (all if
    None; a function of the corner for a per-corner choice), write <corner>/extra.json and errors.txt, report progress. Returns {corner: rows}."""
    t0 = t0 or time.time()
    workers = opts.n_workers()
    errors = run_jobs(jobs, workers)
    res = {}
    for c in corners:
        d = out / c.name
        r, x = reduce(c, d)
        kc = keep(c) if callable(keep) else keep
        res[c.name] = {k: float(v) for k, v in r.items() if not kc or k in kc}
        d.mkdir(parents=True, exist_ok=True)
        (d / "extra.json").write_text(json.dumps({"rows": res[c.name], "extra": x}, indent=1))
        progress(f"{block} {c.name}: " + ", ".join(f"{k}={v:.4g}" for k, v in res[c.name].items()),
                 opts.progress)
    out.mkdir(parents=True, exist_ok=True)
    (out / "errors.txt").write_text("\n\n".join(errors))
    progress(f"{block}: {len(corners)} corners, {len(jobs)} decks in {time.time() - t0:.1f} s "
             f"({workers} workers, {len(errors)} failed decks)", opts.progress)
    return res


def ci_plan(spec) -> list:
    """The CI form's plan: [(corners, rows)] — every row at tt, and at each recorded extreme the
    rows recorded there (spec.yaml `extremes`), corners with the same rows grouped."""
    by_corner = {pdk.TT.name: (pdk.TT, None)}
    for e in spec.meta.get("extremes") or []:
        c = pdk.parse_corner(str(e["corner"]))
        if c.name == pdk.TT.name:
            continue
        prev = by_corner.get(c.name, (c, []))[1]
        by_corner[c.name] = (c, sorted(set(prev) | set(e["rows"])))
    groups = {}
    for c, rows in by_corner.values():
        groups.setdefault(tuple(rows) if rows else None, []).append(c)
    return [(cs, list(rows) if rows else None) for rows, cs in groups.items()]


def ci_run(measure_fn, nl, spec, out: Path, workers: int):
    """The CI form of a block's check (squarer, integrator): measure_fn with the quick benches,
    every row at tt and at each recorded extreme the benches of the rows recorded there
    (ci_plan). Returns (corners, results); a corner's results hold the rows measured there."""
    plan = ci_plan(spec)
    corners = [c for cs, _ in plan for c in cs]
    rows = {c.name: r for cs, r in plan for c in cs}
    return corners, measure_fn(nl, corners, Options(quick=True, workers=workers, out=out), rows=rows)


def spec_misses(spec, res: dict) -> list:
    """Every verdict of `res` against `spec` that is not a finite pass, as text (empty: all pass).
    A corner is judged on the rows measured there (ci_run measures every row at tt and the
    recorded rows at each extreme); tt or a recorded extreme missing from the run, or a row
    missing at tt or at a corner that records it as an extreme, is a miss too."""
    verdicts = [v for v in specmod.evaluate(spec, res) if v.row.id in res[v.corner]]
    print(specmod.table(verdicts))
    miss = []
    if pdk.TT.name not in res:
        miss.append("tt not run")
    else:
        miss += [f"row {r.id} not measured at tt" for r in spec.rows if r.id not in res[pdk.TT.name]]
    for e in spec.meta.get("extremes") or []:
        c = pdk.parse_corner(str(e["corner"])).name
        if c not in res:
            miss.append(f"recorded extreme {c} not run")
            continue
        miss += [f"row {rid} not measured at its extreme {c}" for rid in e["rows"] if rid not in res[c]]
    miss += [f"{v.corner} {v.row.id} = {v.value:.4g} misses {v.row.limit}" for v in verdicts
             if not (math.isfinite(v.value) and v.passed)]
    return miss


def worst_corners(results: dict, spec, corner_specs: dict) -> list:
    """The corner of least margin of each row over a run, grouped by corner:
    [{corner: "mos/res/cap/temp", rows: [...], evidence: "row = value (margin)"}]."""
    out = {}
    for r in spec.rows:
        best = None
        for c, vals in results.items():
            ok, m = r.judge(vals.get(r.id, float("nan")))
            m = m if math.isfinite(m) else -1e99
            if best is None or m < best[1]:
                best = (c, m, vals.get(r.id))
        c, m, v = best
        e = out.setdefault(c, {"corner": corner_specs[c], "rows": [], "evidence": []})
        e["rows"].append(r.id)
        e["evidence"].append(f"{r.id} = {v:.4g} {r.unit} (margin {m:+.3g})".replace("  ", " "))
    return [{"corner": e["corner"], "rows": e["rows"], "evidence": "; ".join(e["evidence"])}
            for e in out.values()]
