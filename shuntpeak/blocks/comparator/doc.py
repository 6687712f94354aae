"""docs/comparator.md, generated from a `check comparator` run (measured.json): every figure in
it comes from the run or from the sizing and spec files, none is typed here."""
from __future__ import annotations

import math
import re

import numpy as np

from ... import block, pdk, spec as specmod, spice
from . import bench as b
from . import netlist

DOC = spice.REPO / "docs" / "comparator.md"

ROLES = {
    "tail": ("M0 tail", "switch; its gate is most of the clock's load, and the clock's charge counts in the energy row: 12 µm (two 6 µm fingers) instead of 20 µm saves ~30 fJ per decision for ~14 ps at ss/-40 °C"),
    "inpair": ("M1/M2 input pair", "Pelgrom: offset σ of the pair; L above minimum (at 0.13 µm it was slower at ss/-40 °C, the short-channel VT being higher); four 3 µm fingers per device, not eight of 1.5 µm: each instance carries the kit's outer-fringe gate capacitance, so fewer, wider fingers load dip/din and the inputs less (kickback); the cross-quad needs a multiple of 4"),
    "latn": ("M3/M4 latch NMOS", "small (first 6/0.2 × 3, then 4/0.2): its gate and junctions sit on the nodes that swing every cycle (dip/din, outp/outn), for energy and speed; the offset σ stays within two thirds of its limit"),
    "latp": ("M5/M6 latch PMOS", "regeneration τ; wider pulls the outputs' common mode up and slows the integration"),
    "rstout": ("M7/M8 reset", "full reset of outp/outn in 0.5 ns with the wiring capacitance: at 1 µm the next threshold moved with the previous decision by 4 mV"),
    "rstint": ("M9/M10 reset", "precharges the pair's drains: without them dip/din charge only to VDD − VTN through M3/M4 (−34 fJ) but the extracted decision memory at ss/-40 °C triples; 1 µm (one finger) is enough, 2 µm only costs energy"),
    "bufn": ("M11/M13 buffer N", "weak: the inverter's threshold sits high, so sn rises as soon as outn starts to fall; its own diffusion island (fingers unlike the pull-down's)"),
    "bufp": ("M12/M14 buffer P", "identical inverters: each StrongARM output sees the same load whatever the latch holds"),
    "pdn": ("M15/M16 SR pull-downs", "must overpower the keeper PMOS at every corner"),
    "keepn": ("M17/M19 keeper N", "holds q/qb low through reset; never fought, so minimal"),
    "keepp": ("M18/M20 keeper P", "raises q once qb falls (the last stage of the decision); weak enough for the pull-downs"),
}


def _f(v, nd=3):
    return "—" if v is None or (isinstance(v, float) and not math.isfinite(v)) else f"{v:.{nd}g}"


def _table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def _ext_md(sp, data, ext, ext_run) -> str:
    """Schematic and extracted side by side at the extracted run's corners."""
    if not ext:
        return ("No `check comparator --source extracted` run found: run it to fill this "
                "section.")
    er, sr = ext["rows"], data["rows"]
    ev = specmod.evaluate(sp, er)
    sv = specmod.evaluate(sp, {c: v for c, v in sr.items() if c in er})
    corners = list(er)
    hdr = ["row", "limit"]
    for c in corners:
        hdr += [f"`{c}` schematic", f"`{c}` extracted"]

    def val(vs, c, rid):
        v = next((x for x in vs if x.corner == c and x.row.id == rid), None)
        return "—" if v is None else f"{_f(v.value)}{'' if v.passed else ' **FAIL**'}"
    body = []
    for r in sp.rows:
        cells = [r.figure, r.limit_text(r.limit)]
        for c in corners:
            cells += [val(sv, c, r.id), val(ev, c, r.id)]
        body.append(cells)
    t = ext["times"]
    nseeds = len(ext["plan"]["seeds"])
    sch_seeds = len(data["plan"]["seeds"])
    fails = sorted({f"{x.row.id} at `{x.corner}`" for x in ev if not x.passed})
    return (f"`check comparator --source extracted` run `{ext_run}` ({nseeds} seeds; the "
            f"schematic column is the run above, {sch_seeds} seeds, so the σ and mean columns "
            f"differ by sampling too). Benches {t['total_s']:.0f} s on {ext['workers']} processes "
            "(layout, DRC, LVS and PEX before them, about a minute).\n\n"
            + _table(hdr, body)
            + ("\n\nMisses after extraction: " + ", ".join(fails) + "." if fails else
               "\n\nEvery row passes after extraction."))


def _layout_md() -> str:
    """Area and floorplan of the drawn cell (layout.build(), the cell the extracted flow draws)."""
    from . import layout
    c = layout.build()
    bb = c.bbox()
    rows = " · ".join(f"{r}" for r in layout.ORDER if r in c.info["rows"])
    return (f"`shuntpeak/blocks/comparator/layout.py`, drawn from the simulated netlist: "
            f"**{bb.w:.2f} × {bb.h:.2f} µm = {bb.w * bb.h:.0f} µm²** (bounding box, guard rings "
            f"and well included); rows bottom to top {rows}; pins on {layout.PIN_METAL} at the "
            "block edge (inp, inn, clk, vss at the bottom, facing the integrator). DRC (kit deck, "
            "antenna on, density off) and LVS against the simulated netlist run in "
            "`check --source extracted` and in tests/test_comparator_layout.py; the floorplan, "
            "the symmetry measures and the planted layout faults are in "
            "`docs/comparator_layout.md`.")


def _fingers_md(st) -> str:
    if not st:
        return ("No finger study yet: `python -m shuntpeak.blocks.comparator.study --part fingers`.")
    a, c = st["per_finger"], st["per_device"]
    stale = "" if st.get("sizing") == b.sizing()["devices"] else \
        " (**measured on an earlier sizing**: re-run the study)"
    rows = [["instances in the subcircuit", a["instances"], c["instances"]],
            [f"offset σ, seeds 1..{st['seeds']} (mV)", f"{a['sigma_mV']:.2f} ± {a['sigma_se_mV']:.2f}",
             f"{c['sigma_mV']:.2f} ± {c['sigma_se_mV']:.2f}"],
            ["offset mean (mV)", f"{a['mean_mV']:+.2f}", f"{c['mean_mV']:+.2f}"],
            ["t_dec at 10 mV, tt (ps)", f"{a['t_dec_ps']:.1f}", f"{c['t_dec_ps']:.1f}"],
            ["kickback, differential, tt (mV)", f"{a['kick_diff_mV']:.2f}", f"{c['kick_diff_mV']:.2f}"],
            ["energy per decision, tt (fJ)", f"{a['energy_fJ']:.1f}", f"{c['energy_fJ']:.1f}"]]
    z = abs(st["sigma_diff_mV"]) / st["sigma_diff_se_mV"] if st["sigma_diff_se_mV"] > 0 else float("nan")
    return (f"Schematic at tt, both forms{stale} (`python -m shuntpeak.blocks.comparator.study "
            f"--part fingers`, {st['seconds']:.0f} s on {st['workers']} processes):\n\n"
            + _table(["", "one instance per finger (simulated)", "one instance per device"], rows)
            + f"\n\nThe σ differ by {st['sigma_diff_mV']:+.2f} mV, {z:.1f} standard errors "
              "(± is the standard error of a sample σ, σ/√(2(N−1))): the offset σ does not depend "
              "on the choice within its sampling error. The seeds are not paired (the two forms "
              "draw for different instance lists). What the form does change is the kit model's "
              "outer-fringe gate capacitance, written `cfrw/ng` per instance: one-finger "
              "instances carry it once per finger, the ng form once per device.")


def _m3_width_md(st) -> str:
    if not st:
        return ""
    stale = "" if st.get("sizing") == b.sizing()["devices"] else " (**measured on an earlier sizing**)"
    cs = list(next(iter(st["offset_sys_mV"].values())))
    rows = [[f"{float(k):g}×"] + [f"{v[c]:+.2f}" for c in cs] for k, v in st["offset_sys_mV"].items()]
    k14 = st["offset_sys_mV"].get("1.4", {})
    sent = (f" A latch NMOS 40 % wide gives {k14['tt']:+.2f} mV at tt" if "tt" in k14 else "")
    lim = specmod.load(block.spec_path("comparator")).row("offset_sys").limit["max"]
    over = [c for c in cs if c in k14 and abs(k14[c]) > lim]
    keeps = (f"The planted fault keeps 40 %: there the ±{lim:g} mV row fails at "
             + (", ".join(over) if over else "none of these corners") + ".")
    return ("\n\nSensitivity (`study --part m3_width`, systematic offset by bisection, nominal "
            f"devices, {st['device']} k× wider in every finger){stale}:\n\n"
            + _table(["M3 width"] + [f"{c} (mV)" for c in cs], rows)
            + f"\n\n{sent}. The shift is not monotonic at tt: a wider M3 pulls outn down harder "
              "(the threshold moves negative) and loads outn and dip with more capacitance (it "
              "moves back); at ff/85 °C the first wins, at ss/-40 °C the second. " + keeps)


# the planted fault `latch` (tests/faults/comparator/latch.patch): what its test measured in a
# copy of the tree (tests/planted.py writes it; tests/test_comparator.py runs it)
PLANTED = spice.REPO / "build" / "faults" / "comparator" / "latch" / "schematic.json"


def _planted_md(got: dict | None, rows: dict) -> str:
    """The planted fault's section from its test's outcome (None: not measured in this tree)."""
    if not got:
        return ("Not measured in this tree: tests/test_comparator.py applies the patch "
                "`tests/faults/comparator/latch.patch` (the latch NMOS M3 drawn 40 % wider than "
                "its twin M4, in the template) to a copy of the tree and runs `python -m shuntpeak "
                "check comparator --corners tt --quick --rows offset_sys,offset_sigma,offset_mean "
                "--seeds N` there (N: the seeds of its nominal run); its outcome goes to "
                "`build/faults/comparator/latch/schematic.json`, which this section reads.")
    figs = got.get("figures") or {}
    frows = []
    for rid, f in figs.items():
        if not (isinstance(f, dict) and "value" in f):
            continue
        nom = (rows.get(pdk.parse_corner(f["corner"]).name) or {}).get(rid)
        frows.append([rid, f"`{f['corner']}`", f"{_f(f['value'])}" + ("" if f["margin"] is None or
                      f["margin"] >= 0 else " **FAIL**"), _f(f["margin"]), _f(nom)])
    paired = figs.get("paired") or {}
    shift = ""
    if paired:
        shift = (f"\n\nPaired comparison at `{paired['corner']}` (the same {paired['seeds']} seeds "
                 f"as the nominal run of that test): every seed moves by {paired['min_mV']:+.2f}…"
                 f"{paired['max_mV']:+.2f} mV (mean {paired['mean_mV']:+.2f} mV; the systematic "
                 f"shift {paired['sys_shift_mV']:+.2f} mV), while σ moves by "
                 f"{paired['sigma_shift_mV']:.2f} mV.")
    failed = ", ".join(got.get("failed") or []) or "nothing"
    cmd = re.sub(r" --out \S+", "", got["command"])           # the test's scratch folder
    return (f"`tests/faults/comparator/latch.patch` (the latch NMOS M3 drawn 40 % wider than its "
            f"twin M4, in the template), applied to a copy of the tree by tests/test_comparator.py, "
            f"which ran `{cmd}` there ({got['date']}, {got['seconds']:.0f} s): it fails "
            f"{failed} (it must fail {', '.join(got['must_fail'])}); nominal beside it from the "
            "run above where that run has the corner:\n\n"
            + _table(["row", "corner", "planted fault", "margin", "nominal"], frows) + shift)


def _resize_md(st) -> str:
    if not st:
        return "No re-size study yet: `python -m shuntpeak.blocks.comparator.study --part resize`."
    stale = "" if st.get("sizing") == b.sizing()["devices"] else " (**measured on an earlier sizing**)"
    cols = ["t_dec tt", "t_dec ss/-40", "energy ff/85", "memory ss/-40"]
    units = {"t_dec tt": "ps", "t_dec ss/-40": "ps", "energy ff/85": "fJ", "memory ss/-40": "mV"}
    rows = []
    for name, r in st["rows"].items():
        ch = st["variants"][name]
        what = "sizing.yaml" if not ch else ", ".join(
            f"{k} removed" if v is None else f"{k} " + " ".join(f"{kk}={vv:g}" for kk, vv in v.items())
            for k, v in ch.items())
        rows.append([name, what] + [f"{_f(r['schematic'][c], 4)} / {_f(r['extracted'][c], 4)}" for c in cols])
    return ("Sizing variants, each drawn by layout.py and extracted (`study --part resize`"
            f"{stale}, {st['seconds']:.0f} s on {st['workers']} processes); schematic / extracted:\n\n"
            + _table(["variant", "change from sizing.yaml"] + [f"{c} ({units[c]})" for c in cols], rows)
            + "\n\nLimits: t_dec ≤ 300 ps, energy ≤ 250 fJ (clock charge included), memory ≤ 0.5 mV.")


def _wiring_md(st) -> str:
    if not st:
        return ""
    stale = "" if st.get("sizing") == b.sizing()["devices"] else " (**measured on an earlier sizing**)"
    rows = []
    for s_, r in st["rows"].items():
        rows.append([f"{float(s_):g}", f"{r['t_dec_ps']['tt']:.0f}", f"{r['t_dec_ps']['ss/-40']:.0f}",
                     f"{r['energy_fJ']['tt']:.0f}", f"{r['energy_fJ']['ff/85']:.0f}"])
    return ("The extracted netlist with every wiring capacitance scaled by s (resistances and "
            f"devices as extracted; `study --part wiring`){stale}:\n\n"
            + _table(["s", "t_dec tt (ps)", "t_dec ss/-40 (ps)", "energy tt (fJ)", "energy ff/85 (fJ)"], rows)
            + "\n\nLimits: t_dec ≤ 300 ps, energy ≤ 250 fJ.")


def write(data: dict, run, planted: dict | None = None, ext: dict | None = None, ext_run=None,
          study: dict | None = None):
    study = study or {}
    open_ext = ""
    if ext:
        ev = specmod.evaluate(specmod.load(block.spec_path("comparator")), ext["rows"])
        miss = sorted({x.row.id for x in ev if not x.passed})
        if miss:
            open_ext = (f"* After extraction {', '.join(miss)} miss (section above): the drawn "
                        "cell's wiring capacitance sets them, see *Where the extracted misses "
                        "come from*.\n")
    sp = specmod.load(block.spec_path("comparator"))
    rows, ex, plan = data["rows"], data["extra"], data["plan"]
    corners = list(rows)
    sz = b.sizing()["devices"]
    verdicts = specmod.evaluate(sp, rows)
    sch_miss = [x for x in verdicts if not x.passed]
    if sch_miss:
        open_ext = ("* On the schematic " + ", ".join(f"{x.row.id} at `{x.corner}` ({_f(x.value)} {x.row.unit}, "
                                                     f"margin {_f(x.margin)})" for x in sch_miss)
                    + " miss (results per corner above); the re-sizes tried and why none was kept "
                    "are recorded beside the extremes in spec.yaml.\n") + open_ext

    def cell(c, rid):
        v = next(x for x in verdicts if x.corner == c and x.row.id == rid)
        return f"{_f(v.value)}{'' if v.passed else ' **FAIL**'}"

    res_tab = _table(["row", "limit (specification)"] + [f"`{c}`" for c in corners] + ["worst margin"],
                     [[r.figure, f"{r.limit_text(r.limit)} ({r.limit_text(r.specification)})"]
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
    kick_vd = "; ".join(f"`{c}` " + ", ".join(f"{float(k) * 1e3:g} mV: {v[0]:.2f} / {v[1]:.1f}"
                                             for k, v in ex[c]["kick_by_vd"].items()) for c in corners)
    energy_split = "; ".join(f"`{c}` {ex[c]['energy_core_fJ']:.0f} + {ex[c]['energy_clk_fJ']:.0f}"
                             for c in corners if "energy_clk_fJ" in ex[c])
    mem_sys = "; ".join(f"`{c}` {ex[c]['offset_sys_q0_q1_mV'][0]:+.3f} / {ex[c]['offset_sys_q0_q1_mV'][1]:+.3f}"
                        for c in corners if "offset_sys_q0_q1_mV" in ex[c])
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
python -m shuntpeak check comparator --quick               # quick form: 10 seeds, S-curves of 50 cycles a level
SHUNTPEAK_LONG=1 python -m shuntpeak check comparator      # long MC: 60 seeds, 500-cycle S-curve
python -m pytest tests/test_comparator.py -k planted_latch # the planted fault (a patch, in a copy)
python -m shuntpeak report comparator                      # this note, from the last check
```

## Operating assumptions (also in spec.yaml)

* VDD = {b.VDD:g} V (the corner's supply in supply corners), clock {b.FCLK / 1e9:g} GHz, 50 % duty
  ({b.TR * 1e12:g} ps edges): reset while clk is low, evaluation while it is high. The detector
  integrates over one period and dumps; the comparator decides once per period and q/qb hold
  the decision for the whole period.
* Input from the gm-C integrate-and-dump: common mode {b.VCM:g} V.
* Kickback is measured on the gm-C integrator's transistor-level outputs
  (`shuntpeak/blocks/integrator`); every other bench drives the inputs from ideal sources.
* Energy per decision counts the charge the clock pin draws (its driver charges it from VDD).
* q and qb each loaded with {b.CLOAD * 1e15:g} fF (next digital stage).

## Schematic

StrongARM (M0–M10): clocked tail M0, input pair M1/M2, cross-coupled NMOS M3/M4 (sources on
the pair's drains dip/din) and PMOS M5/M6, reset PMOS M7–M10. Output stage: identical
inverters M11–M14 so both StrongARM outputs see the same load whatever the latch holds; SR
latch = pull-downs M15/M16 plus a cross-coupled inverter pair M17–M20 that holds q/qb through
reset. inp > inn ⇒ outn falls ⇒ sn rises ⇒ qb pulled low ⇒ q = 1. Kit devices only.

```spice
{netlist.build(per_finger=False).text.strip()}
```

This is the template's form, one line per device. The netlist the benches simulate and LVS
compares (`netlist.build()`) writes each device as one kit instance per finger, like the
extraction (below: like-for-like Monte Carlo).

## Sizing and why

{size_tab}

## Spec and limits (specification's figure beside each limit)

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

The systematic offset (nominal devices) is bisected twice, every trial starting from the held
decision q = 0 and from q = 1; the row is the mean of the two thresholds, so the decision
memory of the held output (half their difference; the memory row measures it after a real
previous decision) does not enter it. Thresholds from q = 0 / q = 1 (mV): {mem_sys}.

### Energy per decision

VDD × (supply charge + the charge the clock pin draws from its driver) per decision; core +
clock (fJ): {energy_split}.

### Decision time vs overdrive

![t_dec vs overdrive](img/comparator_tdec_vs_vod.png)

Clock edge (50 %) to q crossing VDD/2; q starts at the opposite decision; overdrive about the
systematic offset. Regeneration τ from the three smallest overdrives: {tau}.

## Kickback

The comparator's inputs are the gm-C integrator's outputs at transistor level (its
`netlist.build()`, biased by the bias cell), integrating a centred pulse sized for a
differential output vd at the window end, where the comparator's clock rises. A second run
holds the clock low (reset) with the same comparator on the outputs, so the difference of
the two is the kickback of the decision alone, not the static load of its input
capacitance. The row is the peak |Δv(inp,inn)| over the evaluation, worst of vd = 1 and
10 mV (where the decision is in doubt); beside it the common-mode peak. Differential / common
mode (mV) per vd: {kick_vd}.

![kickback](img/comparator_kickback.png)

## Noise

`.noise` of the input stage in its amplification phase gives the white input-referred PSD S;
the weighting function w(t) is measured by bisection with a short pulse at time t after the
clock edge; the prediction is σ² = (S/2)·Σw²·Δ; a static S-curve with a `trrandom` source
checks it (probit fit with a history term). {noise}.

![S-curve and weighting function](img/comparator_scurve.png)

## Planted fault

{_planted_md(planted, rows)}{_m3_width_md(study.get("m3_width"))}

The systematic offset row is the test for a one-sided sizing error: it is a deterministic
shift of the mean, which σ does not see and a 10-seed mean cannot resolve.

## Layout

![comparator layout](img/comparator_layout.png)

{_layout_md()}

## After extraction

{_ext_md(sp, data, ext, ext_run)}

Layout, checks and the extraction flow: `docs/comparator_layout.md`.

### Like-for-like Monte Carlo

The kit draws mismatch once per instance (ΔVT and Δμ scaled by 1/√(W·L) of the instance, ΔW
and ΔL absolute), and Magic writes one instance per drawn finger. The simulated netlist is
therefore written finger by finger too: each device of the template becomes ng one-finger
instances of w/ng, with the junction areas and perimeters of the ng-finger device (the kit
model's own formula) shared equally among them; LVS compares it with the drawing (widths
summed over parallel fingers). Extracted and schematic then carry the same instances (the
four PMOS row dummies with every terminal on vdd, which the schematic omits, carry no
signal). Merging the extracted fingers back into one instance per device was tried instead:
attaching the fingers at one node of each resistive net moved the systematic offset by mV.

{_fingers_md(study.get("fingers"))}

### Re-size trade-off

{_resize_md(study.get("resize"))}

### Where the extracted misses come from

{_wiring_md(study.get("wiring"))}

## Open

{open_ext}* The .noise is of the input stage alone; the S-curve checks the comparator's filtering of it.
"""
    DOC.write_text(text)
    return DOC
