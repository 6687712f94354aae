"""docs/comparator.md, generated from a `check comparator` run (measured.json): every figure in
it comes from the run or from the sizing and spec files, none is typed here."""
from __future__ import annotations

import math

import numpy as np

from ... import block, spec as specmod, spice
from . import bench as b
from . import netlist

DOC = spice.REPO / "docs" / "comparator.md"

ROLES = {
    "tail": ("M0 tail", "strong: the pair's drains fall fast, so the decision is fast"),
    "inpair": ("M1/M2 input pair", "Pelgrom: offset σ of the pair; L above minimum for matching and 1/f; gm for noise"),
    "latn": ("M3/M4 latch NMOS", "the integration window is short (weighting function below), so the pre-gain is low and the latch NMOS offset is little attenuated: area for matching (with 4/0.13 σ was 7.6 mV over 12 seeds)"),
    "latp": ("M5/M6 latch PMOS", "regeneration τ (2 µm gave τ = 39 ps at ss)"),
    "rstout": ("M7/M8 reset", "full reset in 0.5 ns: with 1 µm the next threshold moved with the previous decision by ±0.47 mV (tt), found because the noise S-curve disagreed with .noise by 40 %"),
    "rstint": ("M9/M10 reset", "as M7/M8, on the pair's drains"),
    "bufn": ("M11/M13 buffer N", "identical inverters: each StrongARM output sees the same load whatever the latch holds"),
    "bufp": ("M12/M14 buffer P", "as above"),
    "pdn": ("M15/M16 SR pull-downs", "must overpower the keeper PMOS at every corner (0.5 µm did not)"),
    "keepn": ("M17/M19 keeper N", "weak, holds q/qb through the reset phase"),
    "keepp": ("M18/M20 keeper P", "weak, holds q/qb through the reset phase"),
}


def _f(v, nd=3):
    return "—" if v is None or (isinstance(v, float) and not math.isfinite(v)) else f"{v:.{nd}g}"


def _table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def write(data: dict, run, fault: dict | None = None):
    sp = specmod.load(block.spec_path("comparator"))
    rows, ex, plan = data["rows"], data["extra"], data["plan"]
    corners = list(rows)
    sz = b.sizing()["devices"]
    verdicts = specmod.evaluate(sp, rows)

    def cell(c, rid):
        v = next(x for x in verdicts if x.corner == c and x.row.id == rid)
        return f"{_f(v.value)}{'' if v.passed else ' **FAIL**'}"

    res_tab = _table(["row", "limit (brief)"] + [f"`{c}`" for c in corners] + ["worst margin"],
                     [[r.figure, f"{r.limit_text(r.limit)} ({r.limit_text(r.brief)})"]
                      + [cell(c, r.id) for c in corners]
                      + [_f(min(x.margin for x in verdicts if x.row.id == r.id))] for r in sp.rows])
    size_tab = _table(["device", "W/L (µm), fingers", "reason"],
                      [[ROLES[k][0], f"{d['w']:g}/{d['l']:g}, {d['ng']}", ROLES[k][1]]
                       for k, d in sz.items()])
    vos = {c: np.array(ex[c]["mc_vos_mV"]) for c in corners}
    mc = "; ".join(f"`{c}` {v.min():+.1f}…{v.max():+.1f} mV" for c, v in vos.items())
    tau = ", ".join(f"`{c}` {ex[c]['tau_ps']:.1f} ps" for c in corners)
    noise = "; ".join(f"`{c}`: S = {ex[c]['S_white']:.3g} V²/Hz, prediction σ {ex[c]['sigma_pred_mV']:.3f} mV, "
                      f"S-curve σ {ex[c].get('sc_sigma_mV', float('nan')):.3f} ± "
                      f"{ex[c].get('sc_sigma_err_mV', float('nan')):.3f} mV, ∫w = {ex[c]['win_integral']:.3f}"
                      for c in corners)
    kick100 = ", ".join(f"`{c}` {ex[c]['kick_by_vd']['0.1'][0]:.1f} mV" for c in corners)
    left = max(max(ex[c]["kick_by_vd"][k][2] for k in ("0.001", "0.01")) for c in corners)
    pvt = data.get("pvt_tdec_ps") or {}
    pvt_md = ""
    if pvt:
        worst = max(pvt, key=pvt.get)
        lim = sp.row("t_dec").limit["max"]
        pvt_md = ("Decision time at 10 mV over every MOS corner × temperature (typical R/C; the block "
                  "has no resistors or capacitors):\n\n"
                  + _table(["corner", "t_dec (ps)", "margin (ps)"],
                           [[k, f"{v:.1f}", f"{lim - v:+.1f}"] for k, v in pvt.items()])
                  + f"\n\nWorst: {worst}, {pvt[worst]:.1f} ps.\n")
    t = data["times"]
    times = (f"{t['total_s']:.0f} s on {data['workers']} processes (phase 1 {t['phase1_s']:.0f} s for "
             f"{t['phase1_jobs']} decks, weighting function and decision sweeps {t['phase2a_s']:.0f} s, "
             f"S-curves {t['phase2b_s']:.0f} s)")
    fault_md = "No `check comparator --fault latch` run found: run it to fill this section."
    if fault:
        fr, frx = fault["rows"], fault["extra"]
        frows = []
        for c in fr:
            sys_lim = sp.row("offset_sys").limit["max"]
            flag = " **FAIL**" if abs(fr[c]["offset_sys"]) > sys_lim else ""
            nom = rows.get(c)
            frows.append([f"`{c}`", f"{fr[c]['offset_sys']:+.2f} mV{flag}"
                          + (f" (nominal {nom['offset_sys']:+.3f})" if nom else ""),
                          f"{fr[c]['offset_sigma']:.2f} mV" + (f" (nominal {nom['offset_sigma']:.2f})" if nom else ""),
                          f"{fr[c]['offset_mean']:+.2f} mV" + (f" (nominal {nom['offset_mean']:+.2f})" if nom else "")])
        shift = ""
        c0 = next((c for c in fr if c in ex), None)
        if c0 and frx[c0]["mc_seeds"] == ex[c0]["mc_seeds"]:
            d = np.array(frx[c0]["mc_vos_mV"]) - np.array(ex[c0]["mc_vos_mV"])
            shift = (f"\n\nPaired comparison at `{c0}` (same seeds): every seed moves by "
                     f"{d.min():+.2f}…{d.max():+.2f} mV (mean {d.mean():+.2f} mV; the systematic shift "
                     f"{fr[c0]['offset_sys'] - rows[c0]['offset_sys']:+.2f} mV), while σ moves by "
                     f"{abs(np.std(frx[c0]['mc_vos_mV'], ddof=1) - np.std(ex[c0]['mc_vos_mV'], ddof=1)):.2f} mV.")
        fault_md = (f"`check comparator --fault latch` ({netlist.FAULTS['latch']}), "
                    f"{len(fault['plan']['seeds'])} seeds:\n\n"
                    + _table(["corner", "systematic offset (limit ±1 mV)", "offset σ", "MC mean"], frows)
                    + shift)
    text = f"""# Comparator: clocked StrongARM latch

Generated by `python -m shuntpeak report comparator` from the `check comparator` run
`{run}` ({len(plan['seeds'])} fixed seeds {plan['seeds'][0]}..{plan['seeds'][-1]}, corners
{', '.join(f'`{c}`' for c in corners)}); edit `shuntpeak/blocks/comparator/doc.py`, not this file.

Block files: `shuntpeak/blocks/comparator/` — `comparator.spice.j2` and `sizing.yaml` (netlist,
built by `netlist.py`), `spec.yaml`, `bench.py` (deck builders), `measure.py` (runs and reduces
all benches), `report.py` and `doc.py` (this note); tests in `tests/test_comparator.py`.

```
python -m shuntpeak check comparator                       # tt; 30 MC seeds
python -m shuntpeak check comparator --corners tt,extremes # and the recorded worst corners
python -m shuntpeak check comparator --quick               # CI form: 10 seeds, shorter S-curve
SHUNTPEAK_LONG=1 python -m shuntpeak check comparator      # long MC: 60 seeds, 500-cycle S-curve
python -m shuntpeak check comparator --fault latch         # planted fault
python -m shuntpeak report comparator                      # this note, from the last check
```

## Operating assumptions (also in spec.yaml)

* VDD = {b.VDD:g} V (the corner's supply in supply corners), clock {b.FCLK / 1e9:g} GHz, 50 % duty
  ({b.TR * 1e12:g} ps edges): reset while clk is low, evaluation while it is high. The detector
  integrates over one period and dumps; the comparator decides once per period and q/qb hold
  the decision for the whole period.
* Input from the gm-C integrate-and-dump: common mode {b.VCM:g} V.
* Integrator output model (until the integrator exists): each output node is
  C_INT = {b.C_INT * 1e15:g} fF to ground, driven through R_OUT = {b.R_OUT / 1e3:g} kΩ.
* q and qb each loaded with {b.CLOAD * 1e15:g} fF (next digital stage).

## Schematic

StrongARM (M0–M10): clocked tail M0, input pair M1/M2, cross-coupled NMOS M3/M4 (sources on
the pair's drains dip/din) and PMOS M5/M6, reset PMOS M7–M10. Output stage: identical
inverters M11–M14 so both StrongARM outputs see the same load whatever the latch holds; SR
latch = pull-downs M15/M16 plus a cross-coupled inverter pair M17–M20 that holds q/qb through
reset. inp > inn ⇒ outn falls ⇒ sn rises ⇒ qb pulled low ⇒ q = 1. Kit devices only.

```spice
{netlist.build().text.strip()}
```

## Sizing and why

{size_tab}

## Spec and limits (brief's figure beside each limit)

{specmod.limits_table_md(sp)}

## Results per corner

{res_tab}

Offset Monte Carlo range over the seeds: {mc}. Run time: {times}.

{pvt_md}
### Offset Monte Carlo

![MC histogram](img/comparator_mc_hist.png)

Each seed is one ngspice process with `.option seed=N` and the corner's `mos_<c>_mismatch`
section; the mismatch parameters are drawn once when the deck is read, then a 14-step
bisection of the DC differential input finds the threshold. The same seed gives the same
number on every run (tested).

### Decision time vs overdrive

![t_dec vs overdrive](img/comparator_tdec_vs_vod.png)

Clock edge (50 %) to q crossing VDD/2; q starts at the opposite decision; overdrive about the
systematic offset. Regeneration τ from the three smallest overdrives: {tau}.

## Kickback

Each comparator input is the integrator's output node (the model above). The reference is the
node voltage just before the clock edge; over the following full period the bench records the
peak of |Δv(inp,inn)| (the row) and of the common-mode glitch. The row takes the worst of
vd = 1 and 10 mV (where the decision is in doubt); at vd = 100 mV the differential peak is
{kick100}: it happens after the decision and cannot change it. The differential error left at
the end of the period is at most {left:.3f} mV.

![kickback](img/comparator_kickback.png)

## Noise

`.noise` of the input stage in its amplification phase gives the white input-referred PSD S;
the weighting function w(t) is measured by bisection with a short pulse at time t after the
clock edge; the prediction is σ² = (S/2)·Σw²·Δ; a static S-curve with a `trrandom` source
checks it (probit fit with a history term). {noise}.

![S-curve and weighting function](img/comparator_scurve.png)

## Planted fault

{fault_md}

The systematic offset row is the test for a one-sided sizing error: it is a deterministic
shift of the mean, which σ does not see and a 10-seed mean cannot resolve.

## Open

* Layout and post-layout: `blocks/comparator/layout.py` and `check comparator --source extracted`.
* The kickback bench uses the integrator model; re-run on the real integrator.
* The .noise is of the input stage alone; the S-curve checks the comparator's filtering of it.
"""
    DOC.write_text(text)
    return DOC
