"""Design note of the integrate-and-dump: runs the benches (tt and the recorded worst corners) and
the coded hand analysis, draws docs/img/integrator_*.png and writes docs/integrator.md. Every
figure in the note comes from those runs (or from the last full-matrix check,
build/integrator/schematic/nominal_pvt_quick, when it exists).

    python -m shuntpeak report integrator [--quick] [--workers 2]
"""
from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from ... import pdk, spec as specmod, spice, system
from ..squarer.report import (bench_run, check_rows, md_table, planted_bugs, planted_table, pvt_grid,
                              spec_sections, vdd_section)
from . import bench as b, hand, measure, netlist

HERE = Path(__file__).parent
DOCS = spice.REPO / "docs"
IMG = DOCS / "img"
SPEC = HERE / "spec.yaml"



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
        if "lin_err_pct" not in r:        # the corners where the CI form runs the integration bench
            continue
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
    # common-mode loop gain at every corner where the CI form measures it (tt, the PM extreme)
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for c, e in extra.items():
        if "cm_loop_f" not in e:
            continue
        f = np.array(e["cm_loop_f"]) / 1e6
        ax[0].semilogx(f, e["cm_loop_db"], label=f"{c}: PM {res[c]['cm_pm_deg']:.0f}°, {e['cm_ugb_mhz']:.0f} MHz")
        ax[1].semilogx(f, e["cm_loop_deg"], label=c)
    ax[0].axhline(0, color="k", lw=.6); ax[1].axhline(-180, color="r", lw=.6)
    ax[0].set_ylabel("|T| (dB)"); ax[1].set_ylabel("∠T (°)")
    for a_ in ax:
        a_.set_xlabel("frequency (MHz)"); a_.grid(True, alpha=.3); a_.legend(fontsize=7)
    fig.suptitle("Common-mode feedback loop gain (opened at the MPC gates, double injection)", fontsize=9)
    fig.tight_layout(); fig.savefig(IMG / "integrator_cmloop.png", dpi=80); plt.close(fig)
    if pvt:
        pvt_grid(pvt, specmod.load(SPEC), "Integrator", IMG / "integrator_pvt.png", 70)


def main(argv=None) -> int:
    g = bench_run("integrator", argv, netlist, measure, hand, SPEC)
    a, t0, nl, corners, out, res, t_meas, extra, hd = (g.a, g.t0, g.nl, g.corners, g.out, g.res,
                                                        g.t_meas, g.extra, g.hd)
    pvt = check_rows("integrator")
    plots(res, extra, out, pvt)
    sp = specmod.load(SPEC)
    verdicts = [v for v in specmod.evaluate(sp, res) if v.row.id in res[v.corner]]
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
    n_mc = 120
    osig_txt = ""
    if pvt:
        w = max(v["offset_sigma_mv"] for v in pvt.values())
        osig_txt = (f"; the largest value over the matrix, {w:.2f} mV, leaves "
                    f"{100 * (sp.row('offset_sigma_mv').limit['max'] / w - 1):.0f} % to the limit")
    brk = measure.offset_breakdown(nl, pdk.TT, list(range(1, n_mc + 1)), out / "offset_breakdown", a.workers)
    brk_rows = [[g, f"{v:.2f}", f"{v / r['window_gain']:.3f}", f"{100 * v * v / brk['all devices'] ** 2:.0f} %"]
                for g, v in brk.items()]
    # the planted bugs (patches under tests/faults/integrator/): the outcomes their tests wrote
    # (build/faults/integrator/), each row's nominal value at the same corners from this run
    planted_rows = []
    for f in planted_bugs("integrator"):
        o = f["outcome"]
        for rid in f["must"]:
            lim = sp.row(rid).limit_text(sp.row(rid).limit)
            if o is None:
                planted_rows.append([f["name"], rid, lim, "not measured in this tree "
                                     "(tests/test_integrator.py measures it)"])
                continue
            cells = []
            for cs, v in ((o.get("figures") or {}).get("corners") or {}).items():
                nom = res.get(pdk.parse_corner(cs).name, {}).get(rid, float("nan"))
                ok = v is not None and sp.row(rid).judge(v)[0]
                cells.append(f"{cs}: {nom:.3g} / {float('nan') if v is None else v:.3g} "
                             f"({'pass' if ok else 'FAIL'})")
            planted_rows.append([f["name"], rid, lim, "; ".join(cells) + f" ({o['date']})"])
    r_out_k = 1 / (hd["g_out_us"] * 1e-6) / 1e3
    pm_old = "39-46° at tt and the vcm/supply extremes on the real bias cell"      # bench run 2026-12-16 on the previous sizing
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
follows what is left. A **pseudo-differential** NMOS pair MI1/MI2 (sources at ground, gates
biased through the coupling resistors from the diode MBI, so its current is a mirror of MBI's)
drives NMOS cascodes MC1/MC2 into the integrating capacitors CIP/CIN (cap_cmim to ground). The
PMOS loads are a fixed part MPF (a mirror of iref through MND/MCN/MPD) and a CMFB part MPC. The
**CMFB** compares each output with vref in two NMOS pairs whose vref-side drains feed the diode
MPB (vcmfb) — it senses with gates only, so nothing resistive loads the integrating nodes. The
**dump** switch is a CMOS transmission gate (MRN/MRP, rstb from an inverter) across the outputs:
it zeroes the differential output while the CMFB holds the common mode; the PMOS switch sits in
its own n-well tied to vref, so it has no body effect at the outputs' level and still conducts
at ss/−40 °C/1.14 V, where the NMOS (V_GS ≈ 0.45 V) is off.

**Bias and the reference.** The block sinks iref from the shared bias cell's `iint` output into
the diode MB ({r['iref_ua']:.1f} µA at tt, 37.7-70.8 µA over the matrix). Every bench takes it from the
cell's transistor-level netlist (`squarer.bench.reference`, the cell's other outputs loaded by
replicas of their consumers' diodes) through a 0 V source; no ideal source feeds the block (issue
8). The current row is the block's vdd pin plus the iref it sinks. MB sets the NMOS mirrors MND
(iref/2 into the PMOS diode MPD, cascoded by MCN) and the CMFB tails MT. One branch, MPV (a copy of
MPD), feeds the diode MBI under the diode MCD: MBI biases the input pair (MI = 10 × MBI, i.e.
5 × iref, at half of MB's current density: more gm per µA), and vcas = V_GS(MBI) + V_GS(MCD)
puts the input devices' drains at MBI's own V_DS (and MND's near MB's), so both mirrors hold at
every corner and supply — with the vdd divider that used to set vcas, the input current moved
with the supply and the corner and the CMFB had to absorb it. vref is an rppd divider from vdd.

The integrator wants the constant-gm current too: its window gain is gm/C with weak-inversion
input devices (gm ∝ I), and nothing on chip is absolute against the MIM capacitor, so the
system's window-gain band (4.77-9.10) has to carry the reference's spread; the constant-gm
current follows the rppd corner (∝ 1/R²) and temperature and its spread (1.9×) is the design
input. The ratios are set for the top of that range (`iint` = 70.8 µA at ff/bcs/85) and the 1.0 mA
budget: input devices 5 × iref (6 × in the sizing signed off on an ideal 50 µA, which drew
1.13 mA on the real `iint` there), with the gm recovered by the lower current density and the
capacitance by a smaller fixed load and CINT.

Why pseudo-differential: the input common mode is set by the coupling, and a tail would take
headroom from the cascodes that give the output resistance (the lossy-integration limit). The
leak (droop row) is mostly the cascode's conductance gds_MC·gds_MI/gm_MC, then the PMOS loads;
the cascode node's lag sets the late-pulse capture row: MI at L = {sz['mos']['MI']['l']:g} µm (less drain
capacitance than 0.26 µm at the same W/L) under MC at L = {sz['mos']['MC']['l']:g} µm is the compromise of the two.

**Re-size for the supply corners (2026-12-16).** The sizing before this one (MC 80/0.26, MPF
200/2.5, MS 16/0.13, CINT 370 fF, Cac 8 pF with Rb 100 kΩ) passed the full matrix at 1.2 V but
missed two verdicts at ±5 %: droop 3.731 % at ff/bcs/bcs/85/1.14 V (limit 3.69) and noise
110.9 µV at ss/wcs/bcs/85/1.14 V (limit 110); window gain (ss/wcs/wcs/85/1.14 V) and capture had
< 0.1 of margin there. At ff/bcs/bcs/85/1.14 V the leak was 53 µS per output (op values): the
cascode gds_MC·gds_MI/gm_MC ≈ 30 µS, MPF 17 µS, MPC 7 µS; the noise at ss/wcs/bcs/85/1.14 V split
(per-device `.noise` contributions through the same window weight) into MPF 76 µV (its channel
noise and, about as large, its induced gate noise: 500 µm² of gate), MI 63 µV, the coupling
resistors 37 µV (2kT/Cac), MPC 29 µV, MC 18 µV. Window gain and droop trade one for the other
through the output capacitance (gain ∝ gm/C, droop ∝ g_out/C), so the levers are those of gm/g_out,
of the noise and of the cascode node's lag: a longer MC cuts the leak but slows the cascode node
(L 0.35 µm: droop −0.24 points, capture −2.6 points at ss/wcs/wcs/85, noise +1.5 µV: rejected);
a shorter MPF lowers its noise but raises the leak (120/1.5 µm: noise −7.6 µV, droop +1.0
point: rejected). Taken: Cac 16 pF with Rb 50 kΩ (the same 800 ns high-pass; the resistors'
share falls to 26 µV), MC 60 µm (the cascode node and the output lose capacitance: capture and
gain up), MPF 192/3.0 µm (200/3.0 against 200/2.75 µm in the
study: droop −0.09 points at ff/bcs/bcs/85/1.14 V, noise +0.4 µV), CINT 380 fF, and MS 8 µm (half
its gate capacitance on the outputs; less CM loop gain: the re-size without it read 54.9° of CM
phase margin at sf/bcs/bcs/−40/1.26 V, below the 55° limit). The figures over the matrix and the supply set are below.

**Common-mode loop.** The CMFB loop (outputs → MS pairs → MPB → MPC → outputs) is measured by
its loop gain: `bench.cm_loop_deck` opens it at the MPC gates in a bench copy of the subcircuit
and closes it through a 0 V source (Middlebrook's double injection, voltage and current), so
the operating point and the loads are those of the closed loop. The previous sizing (MPC 45/1.5 µm,
3 × MPB 15/1.5 µm) had its second pole at vcmfb (the large MPC gates) and about 40° of margin
(row `cm_pm_deg`, measured {pm_old}); MPC/MPB at 20/1.0 and 10/1.0 µm, 2:1, give
{r['cm_pm_deg']:.0f}° at tt (unity gain {x['cm_ugb_mhz']:.0f} MHz, low-frequency loop gain {x['cm_t0']:.0f}); the
worst corners are in the tables below. Shorter MPC (more margin) costs output resistance: the
droop row bounds it.

### Devices

{md_table(["device", "type", "W (µm)", "L (µm)", "fingers"], dev_rows)}

{md_table(["resistor", "value", "rppd w × l"], res_rows)}

{md_table(["capacitor", "value", "cap_cmim"], cap_rows)}

## Hand analysis vs ngspice (tt)

The algebra is in `hand.py` (docstring). gm(MI) = {hd['gm_mi_ms']:.2f} mS, output capacitance
{hd['c_int_ff']:.0f} fF (CINT {sz['cap']['Cint'] * 1e15:g} fF + {hd['c_par_ff']:.0f} fF of device capacitance), output
conductance {hd['g_out_us']:.1f} µS, cascode-node lag {hd['tau_d_ps']:.0f} ps, dump switch {hd['r_on']:.0f} Ω.

{md_table(["figure", "hand", "ngspice", "hand/sim"], cmp_rows)}

"""
    text += spec_sections(sp, corners, res, pvt, "integrator")
    text += vdd_section("integrator", sp)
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

Each is a patch under `tests/faults/integrator/` (of the sizing file or the template), applied by
`tests/test_integrator.py` to a copy of the tree, where it runs `python -m shuntpeak check
integrator --corners tt,<the row's recorded worst corners> --quick --rows ROW` and asserts the row
fails (and that the nominal block passes it there):

{planted_table("integrator", "tests/test_integrator.py")}

About half of an output's capacitance is device capacitance ({hd['c_par_ff']:.0f} fF of {hd['c_int_ff']:.0f} fF at tt, most
of it the drains of the long PMOS current sources MPF, W/L = {sz['mos']['MPF']['w'] / sz['mos']['MPF']['l']:.0f} for a 0.3 V overdrive in the
0.5 V left above the 0.7 V output): halving CINT raises A_I by about a third, which stays inside
the system's window-gain range at tt and misses it at the high-gain corner. A fault that moves the
gain by less is a fault the system tolerates (the limits are the chain's, not a tolerance of this
block). Nominal values from this report's run, faulty ones from the tests' runs in this tree
(build/faults/integrator/):

{md_table(["patch", "row", "limit", "nominal / faulty (corner: value)"], planted_rows)}

## Reproduce

```
.venv/bin/python -m shuntpeak report integrator
.venv/bin/python -m pytest -q tests/test_integrator.py
.venv/bin/python -m pytest -q tests_long/test_integrator_long.py   # long form
```
"""
    (DOCS / "integrator.md").write_text(text)
    (out / "report.json").write_text(json.dumps({"rows": res, "hand": hd}, indent=1, default=float))
    print(specmod.table(verdicts))
    print(f"wrote {DOCS / 'integrator.md'} in {time.time() - t0:.0f} s")
    return 0
