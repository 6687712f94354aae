"""Design note of the integrate-and-dump: runs the benches (tt and the recorded worst corners) and
the coded hand analysis, draws docs/img/integrator_*.png and writes docs/integrator.md. Every
figure in the note comes from those runs (or from the last full-matrix check,
build/integrator/schematic/nominal_pvt_quick, when it exists).

    python -m shuntpeak report integrator [--quick] [--workers 2]
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

import numpy as np
import yaml

from ... import pdk, spec as specmod, spice, system
from ...block import Options
from ..squarer.report import md_table, pvt_summary
from . import bench as b, hand, measure, netlist

HERE = Path(__file__).parent
DOCS = spice.REPO / "docs"
IMG = DOCS / "img"
SPEC = HERE / "spec.yaml"
FAULT_ROW = {"cint_half": "window_gain", "mi1_double_width": "offset_sys_mv"}   # as tests/test_integrator.py



def pvt_rows():
    """Rows of the last full-matrix check (`check integrator --corners pvt --quick`), as
    {corner: {row: value}}; also left in build/integrator/pvt/rows.json (docs/system.md reads it)."""
    f = spice.BUILD / "integrator" / "schematic" / "nominal_pvt_quick" / "integrator_results.json"
    if not f.exists():
        return None
    rows = {}
    for v in json.loads(f.read_text()):
        rows.setdefault(v["corner"], {})[v["id"]] = v["value"]
    dst = spice.BUILD / "integrator" / "pvt" / "rows.json"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(json.dumps(rows, indent=1))
    return rows


def plots(res, extra, out, pvt):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    IMG.mkdir(parents=True, exist_ok=True)
    tt = pdk.TT.name
    x = extra[tt]
    # waveforms
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.8))
    for i, a in enumerate(b.AMPS):
        f = out / tt / "integ" / f"w_{i}.txt"
        if not f.exists() or i % 2:
            continue
        w = np.loadtxt(f, ndmin=2)
        ax[0].plot(w[:, 0] * 1e9, w[:, 1] * 1e3, label=f"{a * 1e3:g} mV pulse")
        ax[1].plot(w[:, 0] * 1e9, w[:, 3], label=f"{a * 1e3:g} mV")
    for a_ in ax:
        for t_ in (b.T0, b.T_END, b.T_HOLD, b.T_DUMP):
            a_.axvline(t_ * 1e9, color="gray", lw=.6, ls="--")
        a_.set_xlabel("time (ns)"); a_.grid(True, alpha=.3)
    ax[0].set_ylabel("v(outp,outn) (mV)"); ax[0].legend(fontsize=7)
    ax[1].set_ylabel("output common mode (V)")
    fig.suptitle("dump | integrate (1 ns) | hold (0.5 ns) | dump — 0.2 ns input pulses at the window centre (tt)")
    fig.tight_layout(); fig.savefig(IMG / "integrator_window.png", dpi=80); plt.close(fig)
    # linearity
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    for c, r in res.items():
        e = extra[c]
        a = np.array(e["amps_mv"][1:]) * b.PW * 1e9
        ax[0].plot(a, e["vout_mv"][1:], "o-", ms=3, label=c)
        ax[1].plot(np.array(e["vout_mv"][1:]), e["lin_err_pct"][1:], "o-", ms=3, label=c)
    ax[0].set_xlabel("input area (mV·ns)"); ax[0].set_ylabel("v(outp,outn) at window end (mV)")
    ax[1].set_xlabel("output (mV)"); ax[1].set_ylabel("error against the small-signal gain (%)")
    ax[1].axvline(100, color="r", ls="--", lw=.8)
    for a_ in ax:
        a_.grid(True, alpha=.3); a_.legend(fontsize=7)
    fig.tight_layout(); fig.savefig(IMG / "integrator_lin.png", dpi=80); plt.close(fig)
    # Monte Carlo and noise
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    ax[0].hist(x["mc_vos_mv"], bins=12)
    ax[0].set_xlabel("output at the window end, no input (mV)"); ax[0].set_ylabel("seeds")
    ax[0].set_title(f"tt mismatch MC: σ_out = {x['offset_out_sigma_mv']:.1f} mV "
                    f"({res[tt]['offset_sigma_mv']:.2f} mV at the input)", fontsize=9)
    f = np.array(x["inoise_f"]); sv = np.sqrt(np.array(x["inoise_v2"])) * 1e9
    ax[1].loglog(f, sv)
    ax[1].set_xlabel("frequency (Hz)"); ax[1].set_ylabel("input-referred noise (nV/√Hz)")
    ax[1].set_title(f"window σ {res[tt]['noise_in_uv']:.1f} µV (after the {system.spec()['f_hp_hz'] / 1e6:g} MHz coupling)", fontsize=9)
    for a_ in ax:
        a_.grid(True, which="both", alpha=.3)
    fig.tight_layout(); fig.savefig(IMG / "integrator_mc_noise.png", dpi=80); plt.close(fig)
    # kickback
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for k in ("kick_1mV", "kick_10mV"):
        if k in x:
            ax.plot(x[k]["t_ns"], x[k]["dvd_mv"], label=f"Δv(outp,outn), {k[5:]}")
            ax.plot(x[k]["t_ns"], x[k]["dvc_mv"], ":", label=f"Δ common mode, {k[5:]}")
    ax.set_xlabel("time (ns)"); ax.set_ylabel("mV (clocked − clock held low)")
    ax.grid(True, alpha=.3); ax.legend(fontsize=7)
    ax.set_title("Kickback of the StrongARM on the integrator output (tt)", fontsize=9)
    fig.tight_layout(); fig.savefig(IMG / "integrator_kick.png", dpi=80); plt.close(fig)
    if pvt:
        sp = specmod.load(SPEC)
        ids = [r.id for r in sp.rows]
        n = int(np.ceil(len(ids) / 4))
        fig, axs = plt.subplots(n, 4, figsize=(12, 2.3 * n))
        for a_, rid in zip(axs.flat, ids):
            vals = [pvt[c].get(rid, float("nan")) for c in pvt]
            a_.plot(vals, ".", ms=3)
            for k in ("min", "max"):
                if k in sp.row(rid).limit:
                    a_.axhline(sp.row(rid).limit[k], color="r", lw=.8)
            a_.set_title(rid, fontsize=8); a_.tick_params(labelsize=7)
        for a_ in list(axs.flat)[len(ids):]:
            a_.axis("off")
        fig.suptitle(f"Integrator rows over the {len(pvt)}-corner matrix (red: limits)")
        fig.tight_layout(); fig.savefig(IMG / "integrator_pvt.png", dpi=70); plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="shuntpeak report integrator")
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--workers", type=int, default=2)
    a = ap.parse_args(argv)
    t0 = time.time()
    nl = netlist.build()
    corners = pdk.corner_set("tt,extremes", specmod.load(SPEC).extremes())
    out = spice.BUILD / "integrator" / "report"
    res = measure.measure(nl, corners, Options(quick=a.quick, workers=a.workers, out=out))
    t_meas = time.time() - t0
    extra = {c.name: json.loads((out / c.name / "extra.json").read_text())["extra"] for c in corners}
    hd = hand.analyse(nl, pdk.TT, out / "hand")
    pvt = pvt_rows()
    plots(res, extra, out, pvt)
    sp = specmod.load(SPEC)
    verdicts = specmod.evaluate(sp, res)
    tt = pdk.TT.name
    r, x = res[tt], extra[tt]
    sysd = system.spec()
    cmpd = sysd["comparator"]
    sz = nl.sizing
    keys = ("window_gain", "droop_pct", "capture_pct", "noise_in_uv", "c_int_ff", "offset_sigma_mv",
            "idd_ma", "vcm_out")
    sim_of = {**r, "c_int_ff": r["c_int_ff"]}
    cmp_rows = [[k, f"{hd[k]:.3g}", f"{sim_of[k]:.3g}", f"{hd[k] / sim_of[k]:.2f}"] for k in keys]
    cmp_rows.append(["leak τ (ns)", f"{hd['leak_tau_ns']:.3g}", f"{x['leak_tau_ns']:.3g}",
                     f"{hd['leak_tau_ns'] / x['leak_tau_ns']:.2f}"])
    cmp_rows.append(["reset kT/C (µV)", f"{hd['ktc_uv']:.3g}", f"{x['ktc_uv']:.3g}", f"{hd['ktc_uv'] / x['ktc_uv']:.2f}"])
    dev_rows = [[k, v["type"], f"{v['w']:g}", f"{v['l']:g}", v["ng"]] for k, v in sz["mos"].items()]
    res_rows = [[k, f"{v['R']:g} Ω", f"{nl.geometry['res'][k]['w']:g} × {nl.geometry['res'][k]['l']:g} µm"]
                for k, v in sz["res"].items()]
    cap_rows = [[k, f"{v * 1e12:g} pF", f"{nl.geometry['cap'][k]['w']:g} µm square"] for k, v in sz["cap"].items()]
    corner_rows = [[row.id, row.limit_text(row.limit)] + [f"{res[c.name][row.id]:.4g}" for c in corners]
                   for row in sp.rows]
    n_pass = sum(v.passed for v in verdicts)
    n_mc = 120
    osig_txt = ""
    if pvt:
        w = max(v["offset_sigma_mv"] for v in pvt.values())
        osig_txt = (f"; the largest value over the matrix, {w:.2f} mV, leaves "
                    f"{100 * (sp.row('offset_sigma_mv').limit['max'] / w - 1):.0f} % to the limit")
    brk = measure.offset_breakdown(nl, pdk.TT, list(range(1, n_mc + 1)), out / "offset_breakdown", a.workers)
    brk_rows = [[g, f"{v:.2f}", f"{v / r['window_gain']:.3f}", f"{100 * v * v / brk['all devices'] ** 2:.0f} %"]
                for g, v in brk.items()]
    # planted faults through the real benches: tt and the recorded worst corners of their row
    fault_rows = []
    ext = yaml.safe_load(SPEC.read_text()).get("extremes") or []
    for f, rid in FAULT_ROW.items():
        fc = [pdk.TT] + [pdk.parse_corner(e["corner"]) for e in ext if rid in e["rows"]]
        fc = list({c.name: c for c in fc}.values())
        fr = measure.measure(netlist.build(fault=f), fc, Options(quick=True, workers=a.workers, out=out / f),
                             rows=[rid])
        nom = {c.name: res[c.name][rid] if c.name in res else float("nan") for c in fc}
        cells = []
        for c in fc:
            ok = sp.row(rid).judge(fr[c.name][rid])[0]
            cells.append(f"{c.spec}: {nom[c.name]:.3g} / {fr[c.name][rid]:.3g} ({'pass' if ok else 'FAIL'})")
        fault_rows.append([f, rid, sp.row(rid).limit_text(sp.row(rid).limit), "; ".join(cells)])
    r_out_k = 1 / (hd["g_out_us"] * 1e-6) / 1e3
    text = f"""# gm-C integrate-and-dump (issue 12, block 3)

Generated by `python -m shuntpeak report integrator` (shuntpeak/blocks/integrator/report.py) from
the runs it makes; do not edit by hand. Runtime of this report: {time.time() - t0:.0f} s (benches
{t_meas:.0f} s, {a.workers} ngspice processes).

Files: `shuntpeak/blocks/integrator/` — `integrator.cir.j2`, `sizing.yaml`, `netlist.py`,
`bench.py`, `measure.py`, `hand.py`, `spec.yaml`, this report. Tests: `tests/test_integrator.py`.
System frame: `docs/system.md`.

## What it does

Inputs `inp`/`inn` take the squarer's v(outn,outp) through 2 × {sz['cap']['Cac'] * 1e12:g} pF MIM capacitors
(high-pass with the {sz['res']['Rb']['R'] / 1e3:g} kΩ bias resistors at {1 / (2 * np.pi * sz['res']['Rb']['R'] * sz['cap']['Cac']) / 1e6:.1f} MHz): the squarer's DC offset,
its drift and the noise's mean never reach the integrator, and the CFAR threshold of the back end
follows what is left. A **pseudo-differential** NMOS pair MI1/MI2 (sources at ground, biased
through the coupling resistors from the iref diode, so its current is a mirror of iref) drives
NMOS cascodes MC1/MC2 into the integrating capacitors CIP/CIN (cap_cmim to ground). The PMOS
loads are a fixed part MPF (a mirror of iref through MND/MPD) and a CMFB part MPC. The **CMFB**
compares each output with vref = 0.70 V in two NMOS pairs whose vref-side drains feed the diode
MPB (vcmfb) — it senses with gates only, so nothing resistive loads the integrating nodes. The
**dump** switch is a CMOS transmission gate (MRN/MRP, rstb from an inverter) across the outputs:
it zeroes the differential output while the CMFB holds the common mode.

Why pseudo-differential: the input common mode is set by the coupling, and a tail would take
headroom from the cascodes that give the output resistance (the lossy-integration limit). Why
the long-L PMOS and the L = {sz['mos']['MC']['l']:g} µm cascodes: the output conductance sets the leak time constant
(the droop row); a longer cascode slows the transconductor (the late-pulse capture row); with
L = {sz['mos']['MC']['l']:g} µm both rows pass over the whole matrix (margins in the full-matrix table below).

Bias: iref = {sz['iref'] * 1e6:g} µA flows into the `iref` pin (the block sinks it) into the diode MB.
**Until the shared bias cell exists, the benches feed iref from an ideal current source in the
bench** (never inside the block). vref and the cascode gate vcas come from an rppd divider from
vdd; rst is 1.2 V logic from the receiver's timing (the benches use an ideal PWL source).

### Devices

{md_table(["device", "type", "W (µm)", "L (µm)", "fingers"], dev_rows)}

{md_table(["resistor", "value", "rppd w × l"], res_rows)}

{md_table(["capacitor", "value", "cap_cmim"], cap_rows)}

## Hand analysis vs ngspice (tt)

The algebra is in `hand.py` (docstring). gm(MI) = {hd['gm_mi_ms']:.2f} mS, output capacitance
{hd['c_int_ff']:.0f} fF (CINT {sz['cap']['Cint'] * 1e15:g} fF + {hd['c_par_ff']:.0f} fF of device capacitance), output
conductance {hd['g_out_us']:.1f} µS, cascode-node lag {hd['tau_d_ps']:.0f} ps, dump switch {hd['r_on']:.0f} Ω.

{md_table(["figure", "hand", "ngspice", "hand/sim"], cmp_rows)}

## Spec table

{specmod.limits_table_md(sp)}

Measured ({', '.join(c.name for c in corners)}; {n_pass}/{len(verdicts)} verdicts pass):

{md_table(["row", "limit"] + [c.name for c in corners], corner_rows)}

"""
    if pvt:
        text += f"""## Full matrix ({len(pvt)} corners, CI-form benches)

{pvt_summary(pvt, sp)}

![rows over the matrix](img/integrator_pvt.png)

"""
    vf = spice.BUILD / "integrator" / "schematic" / "nominal_vdd_quick" / "integrator_results.json"
    if vf.exists():
        vv = json.loads(vf.read_text())
        miss = [[v["corner"], v["id"], f"{v['value']:.4g} {v['unit']}", sp.row(v["id"]).limit_text(v["limit"]),
                 f"{v['margin']:+.3g}"] for v in vv if not v["pass"]]
        ncorn = len({v["corner"] for v in vv})
        text += f"""## Supply ±5 % (last `check integrator --corners vdd --quick`)

tt and the recorded extremes at 1.14 and 1.26 V ({ncorn} corners): {len(vv) - len(miss)}/{len(vv)} verdicts pass.
{"Misses (open, see the note in spec.yaml):" if miss else ""}

{md_table(["corner", "row", "value", "limit", "margin"], miss) if miss else ""}

"""
    text += f"""## Window, linearity, offset, noise (tt)

![window](img/integrator_window.png)

![linearity](img/integrator_lin.png)

![Monte Carlo and noise](img/integrator_mc_noise.png)

Where the offset comes from (tt, {n_mc} seeds per deck, mismatch drawn only in the named group:
instance parameter `mm_ok=0` on every other device; σ of a {n_mc}-seed estimate ±{100 / np.sqrt(2 * (n_mc - 1)):.0f} %):

{md_table(["mismatch in", "σ output (mV)", "σ input-referred (mV)", "share of the all-devices variance"], brk_rows)}

The input pair carries nearly all of it; the single dump switch cannot make a differential
offset (one device between the outputs: its charge splits symmetrically), and the CMFB and bias
devices move only the common mode. The hand figure (`hand.py`: ΔVT, ΔL and mobility of the pair)
is {hd['offset_sigma_mv']:.2f} mV ({hd['offset_vt_mv']:.2f} mV from ΔVT alone). The spec row's CI form uses 15 seeds (±19 %),
the full form 30, the long form 60{osig_txt}.

## Into the comparator

The comparator (`shuntpeak/blocks/comparator`) assumed: input common mode {cmpd['vcm_v']:g} V, each input a
300 fF capacitor driven through 20 kΩ. This integrator delivers: common mode {r['vcm_out']:.3f} V (tt; row
vcm_out over the corners), linear differential swing ≥ {r['swing_mv']:.0f} mV (5 % error), and each output is
{r['c_int_ff']:.0f} fF directly on the node (no series resistance) with {r_out_k:.0f} kΩ to AC ground
(hand value) — a stiffer node than assumed, so the kickback charge meets a larger capacitance
directly. The comparator's kickback row re-measured on this transistor-level output: the
StrongARM exactly as its own check simulates it (`comparator.netlist.build()`, one instance per
finger) on the outputs in both runs, its clock rising at the window end in one and held low
(reset) in the reference run, so the difference is the kickback of the clocked decision and not
the static load of its input capacitance: differential {r['kick_diff_mv']:.2f} mV, common mode
{r['kick_cm_mv']:.1f} mV at tt (limits 5 and 100 mV, the comparator's own; the worst corners are in the tables
above). These two integrator rows replace the comparator's kick_diff/kick_cm rows measured on the
300 fF / 20 kΩ model for the system; the comparator's own rows stay as its stand-alone check.

![kickback](img/integrator_kick.png)

## Planted faults

{md_table(["fault", "what it changes"], [[k, v] for k, v in netlist.FAULTS.items()])}

About half of an output's capacitance is device capacitance ({hd['c_par_ff']:.0f} fF of {hd['c_int_ff']:.0f} fF at tt, most
of it the drains of the long PMOS current sources MPF, W/L = 80 for a 0.3 V overdrive in the
0.5 V left above the 0.7 V output): halving CINT raises A_I by about a third, which stays inside
the system's window-gain range at tt and misses it at the high-gain corner. A fault that moves the
gain by less is a fault the system tolerates (the limits are the chain's, not a tolerance of this
block). Measured through the same benches at tt and at the row's recorded worst corners (this report's run):

{md_table(["fault", "row", "limit", "nominal / faulty (corner: value)"], fault_rows)}

`tests/test_integrator.py` runs each through `measure` and the spec and asserts its row fails.

## Reproduce

```
.venv/bin/python -m shuntpeak report integrator
.venv/bin/python -m pytest -q tests/test_integrator.py
SHUNTPEAK_LONG=1 .venv/bin/python -m pytest -q tests/test_integrator.py
```
"""
    (DOCS / "integrator.md").write_text(text)
    (out / "report.json").write_text(json.dumps({"rows": res, "hand": hd}, indent=1, default=float))
    print(specmod.table(verdicts))
    print(f"wrote {DOCS / 'integrator.md'} in {time.time() - t0:.0f} s")
    return 0
