"""`python -m shuntpeak report bias [--run DIR]`: docs/bias.md and docs/img/bias_*.png, every
figure from the last full-matrix `check bias --corners pvt` run (its measured.json), plus the
ideal-source reference (gm·R of the LNA's bias diode on an ideal 100 µA source, measured here
over the same corners) and what the planted faults' tests measured in this tree (planted_md)."""
from __future__ import annotations

import argparse
import json
import math
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ... import block, pdk, spec as specmod, spice  # noqa: E402
from . import measure, netlist  # noqa: E402

IMG = spice.REPO / "docs" / "img"
DOC = spice.REPO / "docs" / "bias.md"
TT = pdk.TT
LNA_SLOW = pdk.Corner("ss", "wcs", "wcs", 85.0)


def _corner(name_or_spec: str) -> pdk.Corner:
    for c in pdk.all_corners():
        if name_or_spec in (c.name, c.spec):
            return c
    return pdk.parse_corner(name_or_spec)


def ideal_gm_r(corners, out: Path, workers: int = 2) -> dict:
    """gm·R of the LNA's bias diode fed by the LNA's ideal iref, per corner (relative to tt)."""
    from ..lna import netlist as lna_nl
    mb, r = measure.lna_mb(), measure.R_REPLICA
    iref = lna_nl.load_sizing()["iref"]
    jobs = []
    for c in corners:
        deck = (f"* ideal iref into the Mb replica at {c.name}\n{c.lib_lines()}\n"
                f"Vdd vdd 0 {c.vdd}\nIl vdd nl {iref}\n"
                f"XLb nl nl 0 0 sg13_lv_nmos w={mb['w']}u l={mb['l']}u ng={mb['ng']}\n"
                f"Vr rr 0 1\nXRr rr 0 0 rppd w={r['w']}u l={r['l']}u\n"
                ".control\nop\nlet gmr = @n.xlb.nsg13_lv_nmos[gm]/abs(i(vr))\nprint gmr\n.endc\n.end\n")
        jobs.append((deck, out / c.name, "gmr"))
    spice.run_many(jobs, workers=workers)
    g = {c.name: spice.read_meas(j[1] / "gmr.log")["gmr"] for c, j in zip(corners, jobs)}
    g0 = g.get(TT.name) or measure.gm_r_design(out / "design")
    return {k: v / g0 for k, v in g.items()}


def _fmt(v, unit=""):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "NaN"
    return f"{v:.4g}{(' ' + unit) if unit else ''}"


# The block's planted faults: patches under tests/faults/bias/, listed with what each must fail
# in tests/faults/faults.yaml; their tests apply each to a copy of the tree, run the real command
# there and write the outcome to build/faults/<name>/<kind>.json (tests/planted.py; read here
# through unmet.planted)
PLANTED_TESTS = {"schematic": "tests/test_bias.py", "extracted": "tests/test_bias_layout.py",
                 "lvs": "tests/test_bias_layout.py", "drc": "tests/test_bias_layout.py"}


def planted_md() -> str:
    """One paragraph per planted fault of the block and kind of check: what its test measured
    in this tree, or that it has not run here."""
    from ...unmet import planted
    out = []
    for f in planted():
        name, kind, must, r = f["name"], f["kind"], f["must"], f["outcome"]
        if not name.startswith("bias/"):
            continue
        head = f"`tests/faults/{name}.patch` ({f['why'].strip()}), {kind}:"
        if r is None:
            out.append(f"{head} not measured in this tree ({PLANTED_TESTS.get(kind, 'its test')} "
                       f"applies the patch to a copy of the tree and writes `build/faults/{name}/"
                       f"{kind}.json`); what it must fail: {', '.join(must)}.")
            continue
        figs = r.get("figures") or {}
        vals = "; ".join(f"{k} {_fmt(v['value'])} at {v.get('corner')}" for k, v in figs.items()
                         if isinstance(v, dict) and "value" in v and k in must)
        out.append(f"{head} `{r['command']}` in the copy ({r['date']}, {r['seconds']:.0f} s) "
                   f"fails {', '.join(r['failed']) or 'nothing'} (what it must fail: {', '.join(must)})"
                   + (f"; {vals}" if vals else "") + ".")
    return "\n\n".join(out) or "No planted fault of this block is listed in tests/faults/faults.yaml."


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak report bias", description=__doc__)
    ap.add_argument("--run", default=None, help="a check run folder (default: the last nominal "
                                                  "schematic run over all 135 corners)")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--ext-run", default=None, help="a `check bias --source extracted` run folder "
                    "(default: the last nominal extracted run over all 135 corners)")
    a = ap.parse_args(argv)
    allc = list(pdk.all_corners())
    run = Path(a.run) if a.run else block.last_check("bias", corners=allc)
    data = json.loads((run / "measured.json").read_text())
    rows, ex = data["rows"], data["extra"]
    sp = specmod.load(block.spec_path("bias"))
    corners = [_corner(c) for c in data["corners"]]
    IMG.mkdir(parents=True, exist_ok=True)
    nl = netlist.build()
    s = nl.sizing

    verdicts = specmod.evaluate(sp, {c.name: rows.get(c.name, {}) for c in corners})
    names = {c.name: c.spec for c in corners}
    worst = specmod.worst_corners(verdicts)
    npass = defaultdict(int)
    for v in verdicts:
        npass[v.row.id] += v.passed

    ideal = ideal_gm_r(corners, spice.BUILD / "bias" / "report_ideal", a.workers)
    cell_g = np.array([rows[c.name]["gm_r_lna"] for c in corners])
    ideal_g = np.array([ideal[c.name] for c in corners])
    il = np.array([rows[c.name]["ilna_ua"] for c in corners])

    # ---- plots
    temps = sorted({c.temp for c in corners})
    fig, axs = plt.subplots(1, 2, figsize=(9, 3.4))
    for res, mk in (("bcs", "v"), ("typ", "o"), ("wcs", "^")):
        sel = [k for k, c in enumerate(corners) if c.res == res]
        x = np.array([corners[k].temp for k in sel]) + {"bcs": -3, "typ": 0, "wcs": 3}[res]
        axs[0].plot(x, ideal_g[sel], mk, mfc="none", color="grey", ms=4,
                    label=f"ideal 100 µA, res {res}")
        axs[0].plot(x, cell_g[sel], mk, color="C0", ms=4, label=f"bias cell, res {res}")
        axs[1].plot(x, il[sel], mk, color="C1", ms=4, label=f"res {res}")
    lim = sp.row("gm_r_lna").limit
    for y in (lim["min"], lim["max"]):
        axs[0].axhline(y, color="crimson", ls=":", lw=0.8)
    lim = sp.row("ilna_ua").limit
    for y in (lim["min"], lim["max"]):
        axs[1].axhline(y, color="crimson", ls=":", lw=0.8)
    axs[0].set_xlabel("temperature (°C), all MOS/CAP corners"); axs[0].set_ylabel("gm·R / design")
    axs[0].set_title("gm·R of the LNA's bias diode", fontsize=9); axs[0].legend(fontsize=6, ncol=2)
    axs[1].set_xlabel("temperature (°C)"); axs[1].set_ylabel("ilna (µA)")
    axs[1].set_title("LNA output current over the 135 corners", fontsize=9); axs[1].legend(fontsize=7)
    fig.tight_layout(); fig.savefig(IMG / "bias_gm_r.png", dpi=90); plt.close(fig)

    fig, axs = plt.subplots(1, 2, figsize=(9, 3.2))
    for k, (ramp, tr) in enumerate(measure.RAMPS.items()):
        w = np.array(ex[TT.name][f"startup_{ramp}_us_wave"])
        sc = 1e6 if ramp == "fast" else 1e3
        unit = "µs" if ramp == "fast" else "ms"
        for j, o in enumerate(measure.OUTS):
            axs[k].plot(w[:, 0] * sc, w[:, 1 + j] * 1e6, label=o)
        ax2 = axs[k].twinx()
        ax2.plot(w[:, 0] * sc, w[:, 4], "k:", lw=0.8)
        ax2.set_ylabel("vdd (V, dotted)")
        axs[k].set_xlabel(f"time ({unit})"); axs[k].set_ylabel("output current (µA)")
        axs[k].set_title(f"supply ramp {tr * sc:g} {unit}, tt", fontsize=9)
        axs[k].legend(fontsize=7, loc="center right")
    fig.tight_layout(); fig.savefig(IMG / "bias_startup.png", dpi=90); plt.close(fig)

    fig, axs = plt.subplots(1, 2, figsize=(9, 3.2))
    for c in (TT, LNA_SLOW):
        x = ex.get(c.name)
        if not x or "noise_f" not in x:
            continue
        axs[0].loglog(x["noise_f"], np.array(x["noise_a"]) * 1e12, label=c.spec)
        axs[1].plot(np.array(x["nf_f"]) / 1e9, x["nf_ideal_db"], "--", label=f"{c.spec} ideal iref, same current")
        axs[1].plot(np.array(x["nf_f"]) / 1e9, x["nf_cell_db"], "-", label=f"{c.spec} bias cell")
    axs[0].axhline(sp.row("inoise_1g_pa").limit["max"], color="crimson", ls=":", lw=0.8)
    axs[0].set_xlabel("frequency (Hz)"); axs[0].set_ylabel("ilna noise (pA/√Hz)")
    axs[0].set_title("output current noise into the LNA's iref", fontsize=9); axs[0].legend(fontsize=7)
    axs[1].set_xlabel("frequency (GHz)"); axs[1].set_ylabel("LNA NF (dB, IEEE)")
    axs[1].set_title("LNA NF, ideal iref vs the cell", fontsize=9); axs[1].legend(fontsize=6)
    fig.tight_layout(); fig.savefig(IMG / "bias_noise_nf.png", dpi=90); plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.2))
    x = ex[TT.name]
    for o in measure.OUTS:
        v = np.array(x["mc_ua"][o])
        ax.hist(100 * (v / v.mean() - 1), bins=np.arange(-8, 8.5, 1), histtype="step", lw=1.5,
                label=f"{o}: σ = {100 * v.std(ddof=1) / v.mean():.2f} % (N = {len(v)})")
    ax.set_xlabel("deviation from the mean (%)"); ax.set_ylabel("seeds"); ax.legend(fontsize=7)
    ax.set_title(f"Monte Carlo at tt, seeds {x['mc_seeds'][0]}..{x['mc_seeds'][-1]}", fontsize=9)
    fig.tight_layout(); fig.savefig(IMG / "bias_mc.png", dpi=90); plt.close(fig)

    # ---- tables
    wt = ["| row | figure | limit | worst value | corner | margin | corners passing |",
          "|---|---|---|---|---|---|---|"]
    for r in sp.rows:
        w = worst[r.id]
        wt.append(f"| {r.id} | {r.figure} | {r.limit_text(r.limit)} | {_fmt(w.value, r.unit)} | "
                  f"{names.get(w.corner, w.corner)} | {w.margin:+.3g} | {npass[r.id]}/{len(corners)} |")
    nft = ["| corner | current the cell gives the LNA (µA) | NF max, ideal iref of that current (dB) | "
           "NF max, bias cell (dB) | increase from the cell's noise (dB, max over band) | "
           "NF max, ideal 100 µA (dB) |", "|---|---|---|---|---|---|"]
    for c in (TT, LNA_SLOW):
        if c.name in ex and "nf_max_ideal_db" in ex[c.name]:
            x = ex[c.name]
            nft.append(f"| {c.spec} | {x['lna_iref_a_cell'] * 1e6:.1f} | {x['nf_max_ideal_db']:.3f} | "
                       f"{x['nf_max_cell_db']:.3f} | {rows[c.name]['nf_delta_db']:.3f} | "
                       f"{x.get('nf_max_ideal100_db', float('nan')):.3f} |")
    hr = defaultdict(lambda: (math.inf, ""))
    for c in corners:
        for tag in ("nom", "low"):
            for d, v in ex[c.name].get(f"headroom_{tag}_v", {}).items():
                if v is not None and math.isfinite(v) and v < hr[(d, tag)][0]:
                    hr[(d, tag)] = (v, c.spec)
    devs = [measure.device_name(d) for d, _ in measure.mos_devices(nl)]
    hrt = ["| device | role | min V_DS − V_dsat at vdd (V), corner | min at 1.08 V (V), corner |",
           "|---|---|---|---|"]
    roles = {"MSP": "start-up pull-up (triode by design)", "MSB": "start-up sense (triode by design)",
             "MSC": "start-up injection (off)",
             "MDN": "array-end dummy (off)"}
    for d in devs:
        (v0, c0), (v1, c1) = hr[(d, "nom")], hr[(d, "low")]
        hrt.append(f"| {d} | {roles.get(d, 'saturation required')} | {v0:+.3f} ({c0}) | {v1:+.3f} ({c1}) |")
    geo = nl.geometry
    devt = ["| device | W/L (µm) | fingers | m |", "|---|---|---|---|"]
    for k, v in geo["mos"].items():
        devt.append(f"| {k} | {v['w']:g}/{v['l']:g} | {v['ng']} | {v['m']} |")
    for k, v in geo["res"].items():
        devt.append(f"| {k} | {v['kind']} {v['w']:g} × {v['l']:g} ({s['res'][k]:g} Ω) | | |")
    for k, v in geo["cap"].items():
        devt.append(f"| {k} | cap_cmim {v['w']:g} × {v['l']:g} ({s['cap'][k] * 1e12:g} pF) | | |")

    ttr = rows[TT.name]
    ilna_rng = (il.min(), il.max())
    isq = np.array([rows[c.name]["isq_ua"] for c in corners])
    iint = np.array([rows[c.name]["iint_ua"] for c in corners])
    vsq = np.array([ex[c.name].get("vsq_v", math.nan) for c in corners])
    vint = np.array([ex[c.name].get("vint_v", math.nan) for c in corners])
    isq_at = lambda cs: rows[_corner(cs).name]["isq_ua"] if _corner(cs).name in rows else math.nan  # noqa: E731
    iint_at = lambda cs: rows[_corner(cs).name]["iint_ua"] if _corner(cs).name in rows else math.nan  # noqa: E731
    st_md = "(no consumer study found: run `python -m shuntpeak.blocks.bias.study`)"
    stf = spice.BUILD / "bias" / "study" / "study.json"
    if stf.exists():
        st = json.loads(stf.read_text())
        st_md = ("| corner | iref (µA) | squarer K_eff (V/V²) | squarer idd (mA) | squarer vcm_out (V) | "
                 "integrator A_I (V/V) | integrator idd (mA) | integrator vcm (V) |\n|---|---|---|---|---|---|---|---|\n"
                 + "\n".join(f"| {r['corner']} | {r['iref_ua']:g} | {r['sq_k_eff']:.3f} | {r['sq_idd_ma']:.3f} | "
                             f"{r['sq_vcm']:.3f} | {r['it_window_gain']:.2f} | {r['it_idd_ma']:.3f} | "
                             f"{r['it_vcm']:.3f} |" for r in st))
        # the consumers on the current this cell gives at each studied corner (linear
        # interpolation between the studied currents; the issue-13 bench simulates them together)
        on = ["| corner | isq here (µA) | squarer K_eff | squarer vcm_out (V) | squarer idd (mA) | "
              "iint here (µA) | integrator A_I | integrator idd (mA) |", "|---|---|---|---|---|---|---|---|"]
        for cs in dict.fromkeys(r["corner"] for r in st):
            pts = sorted((r for r in st if r["corner"] == cs), key=lambda r: r["iref_ua"])
            xs = [r["iref_ua"] for r in pts]
            f = lambda key, i: float(np.interp(i, xs, [r[key] for r in pts]))  # noqa: E731
            a_, b_ = isq_at(cs), iint_at(cs)
            on.append(f"| {cs} | {a_:.1f} | {f('sq_k_eff', a_):.3f} | {f('sq_vcm', a_):.3f} | "
                      f"{f('sq_idd_ma', a_):.3f} | {b_:.1f} | {f('it_window_gain', b_):.2f} | "
                      f"{f('it_idd_ma', b_):.3f} |")
        st_md += ("\n\nThe same consumers on the current this cell gives at each of those corners "
                  "(interpolated in the table above; limits: K_eff ≥ 0.764, vcm_out ≥ 0.15 V, squarer "
                  "idd ≤ 3.5 mA, A_I 4.77–9.10, integrator idd ≤ 1.0 mA):\n\n" + "\n".join(on))
        budget_md = _budget_text(st, isq_at("ff/bcs/typ/85"), iint_at("ff/bcs/typ/85"))
    else:
        budget_md = "(run the consumer study for the currents where each budget is reached)."
    vref = np.array([ex[c.name]["vref_v"] for c in corners])
    rng = lambda a: f"{a.max() / a.min():.3f}"   # noqa: E731
    text = f"""# Shared bias cell (block 5)

Generated by `python -m shuntpeak report bias` from the full-matrix run
`{run.relative_to(spice.REPO) if run.is_relative_to(spice.REPO) else run}`
({len(corners)} corners, {len(data['seeds'])} Monte Carlo seeds, {data['workers']} ngspice
processes, {data['runtime_s'] / 60:.1f} min); edit the generator, not this file.
Reproduce: `python -m shuntpeak check bias --corners pvt --workers 3` (with `SHUNTPEAK_LONG=1`
for 20 seeds), then `python -m shuntpeak report bias`.

## What the consumers need, and the reference chosen

- **LNA** (input CS M1 and gain stage M3 biased from the diode Mb on its `iref` pin): its gain
  is gm·Rd and its input match is set by gm with RF1, all resistors rppd. So it needs gm·R of its
  devices constant, not a constant current: a **constant-gm (beta-multiplier) reference**, whose
  gm is 2(1 − 1/√K)/R. Fed by the ideal 100 µA source, gm·R of the LNA's bias diode spans
  {rng(ideal_g)}× over the matrix (measured here: {ideal_g.min():.3f}–{ideal_g.max():.3f}); fed by
  this cell it spans {rng(cell_g)}× ({cell_g.min():.3f}–{cell_g.max():.3f}).
  A pure-rppd beta multiplier over-corrects the temperature: its long-channel core's gm tracks
  µ ∝ T^−1.5, while the LNA's 0.13 µm devices on a fixed current change gm·R by only
  {100 * (ideal[pdk.Corner(temp=85.0).name] / ideal[pdk.Corner(temp=-40.0).name] - 1):+.1f} % from −40 to 85 °C (tt, measured here). Part of the core resistor is therefore rsil (Rt, +3100 ppm/K; rppd and rsil move the
  same way over the RES corners): R = Rs (rppd, {s['res']['Rs']:g} Ω) + Rt (rsil,
  {s['res']['Rt']:g} Ω); the fraction was chosen for the least gm·R spread of the LNA's diode
  over the 45 MOS × RES × T corners (CAP typ).
- **Squarer** (shuntpeak/blocks/squarer): takes 50 µA flowing INTO its `iref` pin, sunk by its
  NMOS diode MB (4/0.13 µm, 2 fingers) to gnd; its balun tail and squaring tails mirror it (64×
  in all). Its conversion gain rises with the current (K_eff ∝ I^0.8 at tt, table below) and
  falls at hot, low-R corners; the constant-gm copy runs high exactly there (rppd bcs, 85 °C),
  and low at cold, high-R corners where K is largest, so it narrows the squarer's K spread.
  `isq` is a PMOS output of the core that sources {ttr['isq_ua']:.1f} µA at tt into a replica of MB.
- **Integrator** (shuntpeak/blocks/integrator): the same interface (50 µA into `iref`, diode
  MB 16/0.26 µm, 2 fingers, pin ≈ 0.36 V); its window gain A_I = G_i·T rises as I^0.6 (table
  below). `iint` is the same kind of output as `isq` ({ttr['iint_ua']:.1f} µA at tt). Its output
  common mode (0.70 V) comes from its own divider, not from this cell.
- **Comparator** (clocked StrongARM): dynamic, no static bias current; it needs only the
  integrator's common mode. No output here.

## Circuit

Core: MN1 (diode) and MN2 (K = {s['mos']['MN2']['m']} units) with R = Rs + Rt under MN2; the
PMOS 1:1 mirror MP1/MP2 closes the loop. MN2 is cascoded (MNC2) because the kit's NMOS output
conductance is large even at L = 1 µm: uncascoded, the core's current followed the supply. The
cascode gate vcn = Vgs(MNB) + I·Rc is made by MP3 into Rc and the diode MNB, and sets the drains
of MN2 at ≈ I·Rc. All mirror devices are identical unit devices or fingers of the unit's finger
(ratios are unit or finger counts), NMOS at L = 4 µm and PMOS at L = 2 µm, far above the halo
region.
Start-up: MSP (0.15/30 µm, gate at ground) pulls x up while the core is off; MSC then pulls
pg down and MP1 feeds MN1; once n1 is up, MSB holds x near ground and MSC is off.
LNA output: MPL (5 units) with an RC filter (Rf, Cf to vdd) on its gate and a MIM Co from the
pin to ground (the supply path through MPL's drain capacitance and MPL's noise see a low
impedance at RF; the LNA's Rb1/Rb3 then end on an AC ground).
Squarer and integrator outputs: MPSQ and MPIN, each 10 fingers of the unit's 6/2 µm finger
(2.5 units of MP2: 50 µA at tt), on the same filtered gate pgf as MPL. Why pgf and not pg: the
gate carries no DC current, so the ratio to the core is the same; the core's noise and the supply
ripple reach the consumers only through the Rf·C low-pass; and their 2 × 60/2 µm of gate hang on
the filter's capacitor instead of on the core's loop node pg (which the start-up and the core's
loop dynamics see). The coupling they add to pgf from the consumers' pins (gate-drain capacitance,
a few fF against Cf = 2 pF plus the gates' own capacitance to vdd) is attenuated ≥ 40 dB.
Not cascoded: at 1.08 V with the squarer's pin at up to {np.nanmax(vsq):.2f} V a single device has
≈ 0.4 V, a cascode pair (2 V_dsat plus margin) would not fit; the line-sensitivity row holds
without one (L = 2 µm).

```spice
{nl.text.strip()}
```

{chr(10).join(devt)}

## Connecting the LNA (for the LNA's owner)

- Subcircuit `bias` pins `vdd gnd ilna isq iint`. Connect `ilna` to the LNA's `iref` pin (the
  LNA sinks it into its diode Mb); leave no ideal `Iref` in the LNA benches.
  `measure.for_lna(netlist)` returns a wrapper `bias_lna vdd gnd iref` (isq and iint loaded
  by replicas of the squarer's and integrator's MB diodes) for LNA benches; `blocks/bias/lna_noise.cir.j2` is the LNA noise deck with it.
- `ilna` sources {ttr['ilna_ua']:.1f} µA at tt into the Mb replica, {ilna_rng[0]:.1f}–{ilna_rng[1]:.1f} µA
  over the 135 corners (by design: constant gm·R). It is a PMOS output: it stays saturated
  while the pin is ≤ vdd − 0.2 V (the Mb replica's diode voltage is {vref.min():.3f}–{vref.max():.3f} V
  over the matrix; MPL's margin is in the headroom table below).
  The LNA's supply current follows iref (weakly), so at the hot, fast, low-R corners it rises
  with this cell: the LNA's sizing must take that into account.

## Connecting the squarer and the integrator (issue 13)

- `isq` → the squarer's `iref`, `iint` → the integrator's `iref` (each block sinks the current
  into its NMOS diode). No ideal `Iref` in a signed-off bench.
- Over the 135 corners `isq` sources {isq.min():.1f}–{isq.max():.1f} µA ({ttr['isq_ua']:.1f} at tt) into the
  squarer's MB replica (pin {np.nanmin(vsq):.3f}–{np.nanmax(vsq):.3f} V), `iint` {iint.min():.1f}–{iint.max():.1f} µA
  ({ttr['iint_ua']:.1f} at tt) into the integrator's (pin {np.nanmin(vint):.3f}–{np.nanmax(vint):.3f} V).
  The outputs stay saturated while the pin is ≤ vdd − 0.25 V (margins in the headroom table).
- **Current budgets (for the squarer's and integrator's owners).** The squarer and the integrator
  have supply-current budgets (system_spec.yaml current_budget_ma), and their
  currents scale with iref. A constant-gm current follows 1/(µR²): the rppd corner alone moves it
  +22 / −16 % at tt, 27 °C, and no untrimmed on-chip reference removes that. The blocks therefore
  set their mirror ratios for this cell's maximum, not for its typical current: {budget_md}
  The bias cell's rows bound what keeps the consumers working (gain, headroom); each consumer's
  own idd row, checked over the matrix on this cell's netlist, holds its budget.

### How the consumers depend on iref (ideal source, their own benches)

`python -m shuntpeak.blocks.bias.study` runs the squarer's and the integrator's bench decks
at a few reference currents and corners (the basis of the isq/iint limits in spec.yaml):

{st_md}

## Spec (limits and reasons)

{specmod.limits_table_md(sp)}

## Full matrix: worst corner per row

{chr(10).join(wt)}

The worst corner of each row is recorded in `spec.yaml` (`extremes`); CI runs tt and those
corners in the short form (tests/test_bias.py).

![gm·R and ilna over the matrix](img/bias_gm_r.png)

## Start-up

Supply ramps 0 → vdd in 1 µs and in 1 ms at every corner; the row is the last time any output
is outside ±10 % of its final value, counted from the end of the ramp (negative: settled
during the ramp), and the final value must equal the operating point within 2 %.

![start-up at tt](img/bias_startup.png)

## Noise, and the LNA's NF on the cell

The row compares the LNA on the cell with the LNA on an ideal source of the same current (the
cell's noise alone). The last column is the LNA on its own benches' ideal 100 µA: the difference
to the cell's column is the bias point's effect, which the LNA's table judges.

{chr(10).join(nft)}

![noise and NF](img/bias_noise_nf.png)

## Mismatch

![Monte Carlo at tt](img/bias_mc.png)

Device mismatch only (mos_*_mismatch); the rppd/rsil/MIM mismatch sections are not loaded.

## Headroom (every corner, at the corner's supply and at 1.08 V)

{chr(10).join(hrt)}

MPSQ and MPIN are loaded by replicas of the squarer's and the integrator's iref diodes (the
squarer's pin is the higher one, so MPSQ has the smaller margin).

## Planted faults

{planted_md()}

{layout_section(sp, run, a.ext_run)}
"""
    DOC.write_text(text)
    print(f"wrote {DOC} and docs/img/bias_*.png")
    return 0


def layout_section(sp, run: Path, ext_run=None) -> str:
    """## Layout and extraction: the drawing (PNG, area, floorplan), the extracted run's
    worst corner per row over its corners, and schematic against extracted per row at tt and
    at each recorded worst corner (records.side_by_side_md)."""
    from ...layout.render import render_png
    from ... import records
    from . import layout
    cell = layout.build()
    gds, _ = cell.write(spice.BUILD / "bias" / "layout_png")
    render_png(gds, IMG / "bias_layout.png", 900, margin=2.0, background="#ffffff")
    area = cell.info["area"]
    allc = list(pdk.all_corners())
    try:
        ext = Path(ext_run) if ext_run else block.last_check("bias", "extracted", corners=allc)
    except block.UsageError:                # no extracted run yet: say so
        ext = None
    head = f"""## Layout and extraction (issue 21)

![bias cell layout](img/bias_layout.png)

Drawn by `shuntpeak/blocks/bias/layout.py` from `netlist.devices()` (the list the simulated
netlist is written from): {area.w:.1f} × {area.h:.1f} µm = {area.w * area.h:.0f} µm² (routing
area, pins at its edge). Floorplan, bottom to top: NMOS section in a substrate guard ring (core
rows `{' '.join(_pat(r) for r in cell.info['core_rows'][0])}` twice, then MNC2 MNB MSB MSC),
resistors (Rt's {len(netlist.devices()['Rt'])} rsil segments and Rs in one chain joined in
Metal1, Rc, Rf; a dummy segment at each array end), PMOS section in its NWell with a well-tie ring (mirror rows
`{_pat(cell.info['pmos_rows'][0])}` and `{_pat(cell.info['pmos_rows'][1])}`, one letter per
drain-sharing finger pair: 1 = MP1, 2 = MP2, 3 = MP3, L = MPL, S = MPSQ, I = MPIN; a dummy finger
at each row end; then MSP), the MIM plates Co and Cf on top. Every array row is its own mirror
image about x = 0. Routes: maze, Metal3/Metal4, {layout.F.ROUTE_W} µm; pins on
{layout.PIN_METAL}: ilna west (the LNA), isq and iint east (squarer, integrator), vdd north,
gnd south.

Checks: DRC (kit deck: main, extra rules, antenna; density off) clean; LVS matches the
simulated netlist; PEX as for every block (docs/extraction.md: Magic typical + hrhc/lrlc
styles, the allowance of verify/allowance.py, the RC corner paired with each MOS corner).
"""
    if ext is None:
        return head + "\nNo extracted run over the full matrix yet: `SHUNTPEAK_LONG=1 python -m " \
                      "shuntpeak check bias --source extracted --corners pvt`.\n"
    ev = json.loads((ext / "bias_results.json").read_text())
    by = defaultdict(list)
    for x in ev:
        by[x["id"]].append(x)
    rows = ["| row | limit | worst extracted (corner) | margin | corners passing |", "|---|---|---|---|---|"]
    for r in sp.rows:
        xs = [x for x in by[r.id] if x["margin"] is not None]
        w = min(xs, key=lambda x: x["margin"]) if xs else None
        npass = sum(x["pass"] for x in by[r.id])
        rows.append(f"| {r.id} | {r.limit_text(r.limit)} | "
                    + (f"{w['value']:.4g} {r.unit} ({w['corner']}) | {w['margin']:+.3g}" if w else "— | —")
                    + f" | {npass}/{len(by[r.id])} |")
    sch_r, ext_r = records.results(run, "bias"), records.results(ext, "bias")
    keep = records.ci_corners(sp)
    table = records.side_by_side_md(sp, sch_r, ext_r, pairs=keep)
    rec = ext / "record.yaml"
    cmd = ""
    if rec.is_file():
        import yaml
        r = yaml.safe_load(rec.read_text())
        cmd = f"`{r.get('command', '')}` ({r.get('corners')} corners, {r.get('failed')} verdicts missed)"
    t = ext / "measured.json"
    secs = json.loads(t.read_text()).get("times", {}).get("total_s") if t.is_file() else None
    return head + f"""
### Extracted, full matrix

Run: {cmd}{f', benches {secs:.0f} s' if secs else ''}; folder `{ext.name}`. Worst corner of each
row over the run's corners (each corner with its RC corner: tt/sf/fs typical, ss C-max/R-max,
ff C-min/R-min):

{chr(10).join(rows)}

### Schematic against extracted, tt and the recorded worst corners

Every row at tt; at each worst corner, the rows spec.yaml records there (the CI form runs
these: tests/test_bias_layout.py).

Schematic: `{run.name}`; extracted: `{ext.name}` (the same benches on both netlists; Monte Carlo
on the same one-instance-per-finger devices). Δ = extracted − schematic; the margin is the
extracted value's.

{table}
"""


def _pat(r) -> str:
    if r and isinstance(r[0], list):
        return " | ".join(_pat(x) for x in r)
    ab = {"MP1": "1", "MP2": "2", "MP3": "3", "MPL": "L", "MPSQ": "S", "MPIN": "I",
          "MN1": "A", "MN2": "B", "D": "D"}
    return "".join(ab.get(x, "?") for x in r)


def _budget_text(st: list, isq_max: float, iint_max: float, cs: str = "ff/bcs/typ/85") -> str:
    """Where the consumer study (ideal iref, their own benches) puts each block at its budget,
    at the corner of this cell's highest current, against what the cell gives there."""
    pts = sorted((r for r in st if r["corner"] == cs), key=lambda r: r["iref_ua"])
    xs = [r["iref_ua"] for r in pts]

    def reach(key: str, budget: float) -> str:
        ys = [r[key] for r in pts]
        if ys[-1] < budget:
            return f"> {xs[-1]:g}"
        return f"{float(np.interp(budget, ys, xs)):.1f}"

    from ... import system
    bud = system.spec()["current_budget_ma"]
    return (f"at {cs}, the corner where this cell gives the most (isq {isq_max:.1f} µA, iint "
            f"{iint_max:.1f} µA), the consumer study below puts the squarer at {bud['squarer']:g} mA only at "
            f"{reach('sq_idd_ma', bud['squarer'])} µA and the integrator at {bud['integrator']:g} mA at "
            f"{reach('it_idd_ma', bud['integrator'])} µA.")


# ---------------------------------------------------------------- Verilog-A view (views/bias.va)
VA_FIT_T = (-40.0, 27.0, 85.0)          # °C at 1.2 V, tt: the temperature law
VA_FIT_V = (1.14, 1.26)                 # V at 27 °C, tt: the line law
VA_MODULE = "bias_va"


def op_points(nl, points, out: Path, workers: int = 2, pre: str = "") -> dict:
    """{(temp, vdd): {ilna, isq, iint, idd}} (A) of the cell `nl` (a Netlist) at tt, loads as in
    every bench; pre: lines at the start of .control (e.g. `pre_osdi` for a Verilog-A cell)."""
    jobs = []
    for t, v in points:
        c = pdk.replace(TT, temp=t, vdd=v)
        deck = (measure._head(nl, c, "op") + f"Vdd vdd 0 {v}\n.control\n{pre}set num_threads=1\n"
                + measure._op_lines() + ".endc\n.end\n")
        jobs.append((deck, Path(out) / f"op_{t:g}_{v:g}", "op"))
    spice.run_many(jobs, workers=workers)
    res = {}
    for (t, v), j in zip(points, jobs):
        m = spice.read_meas(j[1] / "op.log")
        res[(t, v)] = {k: m[k] for k in ("ilna", "isq", "iint", "idd")}
    return res


def veriloga(out: Path | None = None) -> str:
    """The cell's behavioural model: each output a current from vdd of the transistor-level
    value at tt (27 °C, 1.2 V), times a quadratic law in temperature and a linear one in the
    supply, both fitted here to the transistor-level cell at tt (VA_FIT_T, VA_FIT_V), and a
    compliance factor tanh(V(vdd, out)/v_knee) (the PMOS output leaves saturation near
    0.1 V); the cell's own supply current (iq = idd − ilna: the spec's idd holds ilna) likewise. Process corners
    and mismatch are not modelled (the spec rows hold the transistor-level cell)."""
    out = Path(out or spice.BUILD / "views" / "bias_fit")
    pts = [(t, 1.2) for t in VA_FIT_T] + [(27.0, v) for v in VA_FIT_V]
    r = op_points(netlist.build(per_finger=False), pts, out)
    for x in r.values():
        x["iq"] = x["idd"] - x["ilna"]          # the cell's own current (idd holds ilna)
    par = {}
    for k in ("ilna", "isq", "iint", "iq"):
        i0 = r[(27.0, 1.2)][k]
        # quadratic through the three temperatures: i(T)/i0 = 1 + a1 dT + a2 dT²
        (t1, t2) = (VA_FIT_T[0] - 27.0, VA_FIT_T[2] - 27.0)
        y1, y2 = r[(VA_FIT_T[0], 1.2)][k] / i0 - 1, r[(VA_FIT_T[2], 1.2)][k] / i0 - 1
        a2 = (y2 / t2 - y1 / t1) / (t2 - t1)
        a1 = y1 / t1 - a2 * t1
        s = (r[(27.0, VA_FIT_V[1])][k] - r[(27.0, VA_FIT_V[0])][k]) / (VA_FIT_V[1] - VA_FIT_V[0]) / i0
        par[k] = (i0, a1, a2, s)
    lines = [
        "// shuntpeak bias cell: behavioural model (views/bias.va), written by",
        "// `python -m shuntpeak.views veriloga bias` from the transistor-level cell at tt",
        f"// (fit: {', '.join(f'{t:g} °C' for t in VA_FIT_T)} at 1.2 V; {', '.join(f'{v:g} V' for v in VA_FIT_V)} at 27 °C).",
        "// i(T, V) = i0 (1 + a1 dT + a2 dT^2)(1 + s (V(vdd, gnd) - 1.2)) tanh(V(vdd, out) / v_knee)",
        '`include "disciplines.vams"', "",
        f"module {VA_MODULE}(vdd, gnd, ilna, isq, iint);",
        "  inout vdd, gnd, ilna, isq, iint;", "  electrical vdd, gnd, ilna, isq, iint;",
        "  parameter real v_knee = 0.1;"]
    for k, (i0, a1, a2, s) in par.items():
        lines += [f"  parameter real {k}_i0 = {i0:.6e};", f"  parameter real {k}_a1 = {a1:.6e};",
                  f"  parameter real {k}_a2 = {a2:.6e};", f"  parameter real {k}_s = {s:.6e};"]
    lines += ["  real dt, vs;", "  analog begin",
              "    dt = $temperature - 300.15;", "    vs = V(vdd, gnd) - 1.2;"]
    for k in ("ilna", "isq", "iint"):
        lines.append(f"    I(vdd, {k}) <+ {k}_i0 * (1 + {k}_a1 * dt + {k}_a2 * dt * dt) * (1 + {k}_s * vs)"
                     f" * tanh(V(vdd, {k}) / v_knee);")
    lines += ["    I(vdd, gnd) <+ iq_i0 * (1 + iq_a1 * dt + iq_a2 * dt * dt) * (1 + iq_s * vs)"
              " * tanh(V(vdd, gnd) / v_knee);", "  end", "endmodule", ""]
    return "\n".join(lines)


def va_netlist(osdi: Path):
    """The Verilog-A model as a Netlist of the cell's ports (for the same benches)."""
    from ...block import Netlist
    text = (f".model {VA_MODULE}_m {VA_MODULE}\n.subckt {netlist.SUBCKT} {' '.join(netlist.PORTS)}\n"
            f"N1 {' '.join(netlist.PORTS)} {VA_MODULE}_m\n.ends {netlist.SUBCKT}\n")
    return Netlist(text, netlist.SUBCKT, list(netlist.PORTS)), f"pre_osdi {Path(osdi).resolve()}\n"
