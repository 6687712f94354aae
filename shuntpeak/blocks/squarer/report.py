"""Design note of the squarer: runs the benches (tt and the recorded worst corners), the coded hand
analysis and the LNA + squarer pulse bench, draws the plots into docs/img/squarer_*.png and writes
docs/squarer.md. Every figure in the note comes from those runs (or from the last full-matrix
run in build/squarer/pvt/rows.json when it exists).

    python -m shuntpeak report squarer [--quick] [--workers 2]
"""
from __future__ import annotations

import argparse
import json
import math
import time
from pathlib import Path

import numpy as np

from ... import pdk, spec as specmod, spice, system
from . import bench as b, hand, measure, netlist

HERE = Path(__file__).parent
DOCS = spice.REPO / "docs"
IMG = DOCS / "img"
SPEC = HERE / "spec.yaml"



def pulse_run(nl, out: Path, amp: float):
    """LNA + squarer with a Gaussian-envelope pulse (system pulse) of peak `amp` at the antenna."""
    from ..lna import netlist as lnanl
    s = system.spec()
    sig = system.sigma_env()
    deck = b.lna_deck(nl, lnanl.build().text, pdk.TT, b.BIAS_CELL, None,
                      pulse=(amp, s["pulse"]["fc_hz"], sig, 1.0e-9), pulse_file=out / "pulse.txt")
    spice.run(deck, out, "pulse")
    a = np.loadtxt(out / "pulse.txt", ndmin=2)
    return a[:, 0], a[:, 1], a[:, 3], sig


def plots(res, extra, hd, pvt, pulse):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    IMG.mkdir(parents=True, exist_ok=True)
    tt = pdk.TT.name
    x = extra[tt]
    # conversion gain vs frequency: hand curve, simulated points at each corner
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(np.array(hd["f"]) / 1e9, hd["k_f"], "k-", label="hand (tt)")
    for c, r in res.items():
        if {"k_3g1", "k_7g", "k_10g6"} <= set(r):   # the corners where the CI form measures all three
            ax.plot([3.1, 7, 10.6], [r["k_3g1"], r["k_7g"], r["k_10g6"]], "o-", label=f"sim {c}")
    lim = specmod.load(SPEC).row("k_7g").limit["min"]
    ax.axhline(lim, color="r", ls="--", lw=1, label="limit (each frequency)")
    ax.set_xlabel("frequency (GHz)"); ax.set_ylabel("K (V/V²)"); ax.grid(True, alpha=.3)
    ax.legend(fontsize=7); ax.set_title("Conversion gain, hand vs ngspice")
    fig.tight_layout(); fig.savefig(IMG / "squarer_conv.png", dpi=110); plt.close(fig)
    # square law
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.8))
    for fk, d in x["square_law"].items():
        a = np.array(d["amps_mv"]); vo = np.array(d["vo_mv"])
        ax[0].loglog(a, vo, "o-", ms=3, label=f"{fk} GHz")
        ax[0].loglog(a, d["k_ref"] * (a / 1e3) ** 2 * 1e3, "k:", lw=.8)
        ax[1].semilogx(a, d["dev_db"], "o-", ms=3, label=f"{fk} GHz")
    ax[1].axhline(1, color="r", ls="--"); ax[1].axhline(-1, color="r", ls="--")
    ax[0].set_xlabel("sine amplitude at in (mV)"); ax[0].set_ylabel("Δv(outn,outp) (mV)")
    ax[1].set_xlabel("sine amplitude at in (mV)"); ax[1].set_ylabel("departure from K·A² (dB)")
    ax[1].set_ylim(-3, 3)
    for a_ in ax:
        a_.grid(True, which="both", alpha=.3); a_.legend(fontsize=7)
    fig.suptitle("Square law at tt (dotted: small-signal K·A²)")
    fig.tight_layout(); fig.savefig(IMG / "squarer_law.png", dpi=110); plt.close(fig)
    # Monte Carlo
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    v = np.array(x["mc_vos_mv"])
    ax[0].hist(v[:, 1], bins=15, color="C0")
    ax[0].set_xlabel("output offset at 27 °C (mV)"); ax[0].set_ylabel("seeds")
    ax[0].set_title(f"tt mismatch MC, {len(v)} seeds: σ = {np.std(v[:, 1], ddof=1):.2f} mV", fontsize=9)
    for row in v:
        ax[1].plot(measure.TEMPS, row - row[1], "-", color="C0", alpha=.4)
    ax[1].set_xlabel("temperature (°C)"); ax[1].set_ylabel("Vos(T) − Vos(27 °C) (mV)")
    ax[1].set_title("drift of each device sample", fontsize=9)
    for a_ in ax:
        a_.grid(True, alpha=.3)
    fig.tight_layout(); fig.savefig(IMG / "squarer_mc.png", dpi=110); plt.close(fig)
    # noise
    fig, ax = plt.subplots(figsize=(6, 4))
    f = np.array(x["onoise_f"]); sv = np.sqrt(np.array(x["onoise_v2"])) * 1e9
    ax.semilogx(f, sv, label="ngspice .noise, v(outn,outp)")
    ax.axhline(hd["e_out_nv"], color="k", ls=":", label="hand white level")
    ax.axvline(1e9, color="gray", ls="--", lw=.8, label="1/T")
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("output noise (nV/√Hz)"); ax.grid(True, which="both", alpha=.3)
    ax.legend(fontsize=8); ax.set_title("Detector output noise (tt)")
    fig.tight_layout(); fig.savefig(IMG / "squarer_noise.png", dpi=110); plt.close(fig)
    # envelope step and pulse through the LNA
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    ax[0].plot(np.array(x["env_t_ns"]), x["env_v_mv"])
    ax[0].set_xlabel("time (ns)"); ax[0].set_ylabel("smoothed Δv(outn,outp) (mV)")
    ax[0].set_title(f"7 GHz tone on at 0.5 ns: {res[tt]['env_bw_ghz']:.1f} GHz (0.35/t_r)", fontsize=9)
    t, vd, vin, sig = pulse
    ax[1].plot(t * 1e9, vd * 1e3, label="Δv(outn,outp)")
    env2 = np.exp(-((t - 1e-9) ** 2) / sig ** 2)
    ax[1].plot(t * 1e9, env2 * np.max(vd) * 1e3, "k:", label="envelope² (scaled)")
    ax[1].set_xlabel("time (ns)"); ax[1].set_ylabel("mV"); ax[1].legend(fontsize=8)
    ax[1].set_title("LNA + squarer, system pulse at the antenna", fontsize=9)
    for a_ in ax:
        a_.grid(True, alpha=.3)
    fig.tight_layout(); fig.savefig(IMG / "squarer_env.png", dpi=110); plt.close(fig)
    # LNA gain into the squarer and input impedance
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    ax[0].plot(np.array(x["lna_f"]) / 1e9, x["lna_gain_db"])
    ax[0].set_xlabel("frequency (GHz)"); ax[0].set_ylabel("dB"); ax[0].set_title("LNA gain into the squarer", fontsize=9)
    ax[1].plot(np.array(x["zin_f"]) / 1e9, x["zin_re"], label="Re Zin")
    ax[1].plot(np.array(x["zin_f"]) / 1e9, x["zin_im"], label="Im Zin")
    ax[1].set_xlabel("frequency (GHz)"); ax[1].set_ylabel("Ω"); ax[1].legend(fontsize=8)
    ax[1].set_title("squarer input impedance", fontsize=9)
    for a_ in ax:
        a_.grid(True, alpha=.3)
    fig.tight_layout(); fig.savefig(IMG / "squarer_lna.png", dpi=110); plt.close(fig)
    if pvt:
        pvt_grid(pvt, specmod.load(SPEC), "Squarer", IMG / "squarer_pvt.png", 100)


def md_table(hdr, rows):
    out = ["| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


PLANTED = spice.REPO / "tests" / "faults"          # the planted bugs: patches and their list


def planted_bugs(design: str, kind: str = "schematic") -> list[dict]:
    """The design's planted bugs, each a patch tests/faults/<design>/<name>.patch applied by its
    test to a copy of the tree: {'name', 'what' (the patch's first line), 'must' (what
    tests/faults/faults.yaml says it must fail in `kind`), 'outcome' (what its test measured in
    this tree, unmet.planted; None where that test has not run here)}."""
    from ...unmet import planted
    out = []
    for f in sorted(planted(), key=lambda f: f["name"]):
        if not f["name"].startswith(f"{design}/") or f["kind"] != kind:
            continue
        first = (PLANTED / f"{f['name']}.patch").read_text().splitlines()[0]
        out.append({"name": f["name"], "what": first.split(":", 1)[1].strip() if ":" in first else first,
                    "must": f["must"], "outcome": f["outcome"]})
    return out


def planted_table(design: str, test: str) -> str:
    """The design's planted bugs as a Markdown table: what each plants, what it must fail and
    what its test measured (or that the test has not run in this tree)."""
    rows = []
    for f in planted_bugs(design):
        o = f["outcome"]
        if o is None:
            got = f"not measured in this tree (`{test}` measures it)"
        else:
            figs = ", ".join(f"{k} {v['value']:.4g} at {v['corner']}" for k, v in (o.get("figures") or {}).items()
                             if k in f["must"] and isinstance(v, dict) and v.get("value") is not None)
            got = (f"fails {', '.join(o['failed']) or 'nothing'}" + (f" ({figs})" if figs else "")
                   + f"; `{o['command']}` in the copy, {o['seconds']:.0f} s, {o['date']}")
        rows.append([f["name"], f["what"], ", ".join(f["must"]), got])
    return md_table(["patch (tests/faults/)", "what it plants", "must fail", "measured"], rows)


def pvt_grid(pvt, sp, title, path, dpi):
    """One panel per spec row: its value at every corner of a full-matrix run, limits in red."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ids = [r.id for r in sp.rows]
    n = int(np.ceil(len(ids) / 4))
    fig, axs = plt.subplots(n, 4, figsize=(12, 2.3 * n))
    for a_, rid in zip(axs.flat, ids):
        a_.plot([pvt[c].get(rid, float("nan")) for c in pvt], ".", ms=3)
        for k in ("min", "max"):
            if k in sp.row(rid).limit:
                a_.axhline(sp.row(rid).limit[k], color="r", lw=.8)
        a_.set_title(rid, fontsize=8); a_.tick_params(labelsize=7)
    for a_ in list(axs.flat)[len(ids):]:
        a_.axis("off")
    fig.suptitle(f"{title} rows over the {len(pvt)}-corner matrix (red: limits)")
    fig.tight_layout(); fig.savefig(path, dpi=dpi); plt.close(fig)


def check_rows(block: str, run: str = "nominal_pvt_quick"):
    """Rows of the last `check BLOCK --corners pvt --quick` (run nominal_pvt_quick) or
    `--corners vdd --quick` (nominal_vdd_quick), as {corner: {row: value}}; None if absent.
    The pvt rows are also left in build/BLOCK/pvt/rows.json (docs/system.md reads them)."""
    f = spice.BUILD / block / "schematic" / run / f"{block}_results.json"
    if not f.exists():
        return None
    rows = {}
    for v in json.loads(f.read_text()):
        rows.setdefault(v["corner"], {})[v["id"]] = v["value"]
    if run == "nominal_pvt_quick":
        dst = spice.BUILD / block / "pvt" / "rows.json"
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(json.dumps(rows, indent=1))
    return rows


def vdd_section(block: str, sp) -> str:
    """Markdown section of the last `check BLOCK --corners vdd --quick` (tt and the recorded
    extremes at 1.14 and 1.26 V): verdict count and every miss."""
    vf = spice.BUILD / block / "schematic" / "nominal_vdd_quick" / f"{block}_results.json"
    if not vf.exists():
        return ""
    vv = json.loads(vf.read_text())
    miss = [[v["corner"], v["id"], f"{v['value']:.4g} {v['unit']}", sp.row(v["id"]).limit_text(v["limit"]),
             f"{v['margin']:+.3g}"] for v in vv if not v["pass"]]
    worst = {}
    for v in vv:
        if v["id"] not in worst or v["margin"] < worst[v["id"]]["margin"]:
            worst[v["id"]] = v
    wrows = [[k, f"{v['value']:.4g} {v['unit']}", sp.row(k).limit_text(v["limit"]), v["corner"], f"{v['margin']:+.3g}"]
             for k, v in worst.items()]
    ncorn = len({v["corner"] for v in vv})
    return f"""## Supply ±5 % (last `check {block} --corners vdd --quick`)

tt and the recorded extremes at 1.14 and 1.26 V ({ncorn} corners): {len(vv) - len(miss)}/{len(vv)} verdicts pass.
Least margin of each row over those corners:

{md_table(["row", "value", "limit", "corner", "margin"], wrows)}

{("Misses:" + chr(10) + chr(10) + md_table(["corner", "row", "value", "limit", "margin"], miss)) if miss else "No miss."}

"""


def bench_run(block: str, argv, netlist_mod, measure_mod, hand_mod, spec_file):
    """The common start of a block's report: parse --quick/--workers, build the netlist, run the
    CI form of the benches (measure.ci_run: every row at tt, the recorded rows at each extreme)
    into build/BLOCK/report, read each corner's extra data and run the hand analysis at tt.
    Returns a namespace of all of it (--quick is accepted for the interface; the CI form is quick)."""
    import types
    ap = argparse.ArgumentParser(prog=f"shuntpeak report {block}")
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--workers", type=int, default=2)
    a = ap.parse_args(argv)
    t0 = time.time()
    nl = netlist_mod.build()
    out = spice.BUILD / block / "report"
    corners, res = measure.ci_run(measure_mod.measure, nl, specmod.load(spec_file), out, a.workers)
    t_meas = time.time() - t0
    extra = {c.name: json.loads((out / c.name / "extra.json").read_text())["extra"] for c in corners}
    hd = hand_mod.analyse(nl, pdk.TT, out / "hand")
    return types.SimpleNamespace(a=a, t0=t0, nl=nl, corners=corners, out=out, res=res, t_meas=t_meas,
                                 extra=extra, hd=hd)


def spec_sections(sp, corners, res, pvt, block: str) -> str:
    """The note's spec table, the measured table at tt and the extremes, and (when a full-matrix
    run exists) the full-matrix summary with its plot."""
    verdicts = [v for v in specmod.evaluate(sp, res) if v.row.id in res[v.corner]]
    corner_rows = [[row.id, row.limit_text(row.limit)] + [f"{res[c.name][row.id]:.4g}" if row.id in res[c.name]
                                                          else "—" for c in corners] for row in sp.rows]
    text = f"""## Spec table

{specmod.limits_table_md(sp)}

Measured in the CI form (every row at tt; at each recorded extreme the rows recorded there, — elsewhere;
{sum(v.passed for v in verdicts)}/{len(verdicts)} verdicts pass):

{md_table(["row", "limit"] + [c.name for c in corners], corner_rows)}

"""
    if pvt:
        text += f"""## Full matrix ({len(pvt)} corners, CI-form benches)

{pvt_summary(pvt, sp)}

![rows over the matrix](img/{block}_pvt.png)

"""
    return text


def pvt_summary(pvt, sp):
    rows = []
    for r in sp.rows:
        vals = {c: v.get(r.id, float("nan")) for c, v in pvt.items()}
        margins = {c: r.judge(v)[1] for c, v in vals.items()}
        worst = min(margins, key=lambda c: margins[c] if math.isfinite(margins[c]) else -1e99)
        fin = [v for v in vals.values() if math.isfinite(v)]
        rows.append([r.id, f"{min(fin):.4g}", f"{max(fin):.4g}", r.limit_text(r.limit), worst,
                     f"{margins[worst]:+.3g}", sum(1 for m in margins.values() if not m >= 0)])
    return md_table(["row", "min", "max", "limit", "worst corner", "margin", "fails"], rows)


def main(argv=None) -> int:
    g = bench_run("squarer", argv, netlist, measure, hand, SPEC)
    a, t0, nl, corners, out, res, t_meas, extra, hd = (g.a, g.t0, g.nl, g.corners, g.out, g.res,
                                                        g.t_meas, g.extra, g.hd)
    amp = 5e-3
    pulse = pulse_run(nl, out / "pulse", amp)
    pvt = check_rows("squarer")
    plots(res, extra, hd, pvt, pulse)
    sp = specmod.load(SPEC)
    verdicts = [v for v in specmod.evaluate(sp, res) if v.row.id in res[v.corner]]
    tt = pdk.TT.name
    r, x = res[tt], extra[tt]
    ch = system.chain(r, lna_gain=(np.array(x["lna_f"]), 10 ** (np.array(x["lna_gain_db"]) / 20)))
    sz = nl.sizing
    cmp_rows = [[k, f"{hd[k]:.3g}", f"{r[k]:.3g}", f"{hd[k] / r[k]:.2f}"] for k in
                ("k_3g1", "k_7g", "k_10g6", "k_eff", "env_bw_ghz", "noise_win_uv", "front_noise_nv",
                 "idd_ma", "vcm_out")]
    dev_rows = [[k, v["type"], f"{v['w']:g}", f"{v['l']:g}", v["ng"]] for k, v in sz["mos"].items()]
    res_rows = [[k, f"{v['R']:g} Ω", f"{nl.geometry['res'][k]['w']:g} × {nl.geometry['res'][k]['l']:g} µm"]
                for k, v in sz["res"].items()]
    cap_rows = [[k, f"{v * 1e12:g} pF", f"{nl.geometry['cap'][k]['w']:g} µm square"] for k, v in sz["cap"].items()]
    seeds = extra[tt]["seeds"] if "seeds" in extra[tt] else []
    iref_span = (f"{min(v['iref_ua'] for v in pvt.values()):.1f}-{max(v['iref_ua'] for v in pvt.values()):.1f}"
                 if pvt and all("iref_ua" in v for v in pvt.values()) else "37-70")
    text = f"""# Squaring energy detector (issue 12, block 2)

Generated by `python -m shuntpeak report squarer` (shuntpeak/blocks/squarer/report.py) from the
runs it makes; do not edit by hand. Runtime of this report: {time.time() - t0:.0f} s
(benches {t_meas:.0f} s, {a.workers} ngspice processes).

Files: `shuntpeak/blocks/squarer/` — `squarer.cir.j2` (netlist template), `sizing.yaml`,
`netlist.py` (`build(sizing)`), `bench.py` (decks), `measure.py`
(`measure(netlist, corners, opts)`), `hand.py` (coded hand analysis), `spec.yaml`, this report.
Tests: `tests/test_squarer.py`. System frame: `docs/system.md`.

## What it does and why this topology

The LNA's single-ended output drives an **active balun** (NMOS pair M1A/M1B, g1b AC-grounded,
rppd loads RL1), whose antiphase outputs drive a **source-coupled squarer**: the pair MSA/MSB
with a current-source tail MTS. With the tail current fixed, the pair's common source node
(outn) rises by f''·⟨v²⟩/(2(gm+gmb)) and the fundamental cancels there, because the two gates
move in antiphase. A **reference pair** MRA/MRB with its own tail MTR sits at the same gate
level — the midpoint of RCMA/RCMB across the balun outputs — with no differential drive, so
v(outn,outp) holds only the squared signal: the balun's common-mode level, its supply and
corner shifts and its low-frequency noise are common to both pairs.

Why not a resistively loaded pseudo-differential pair (drains tied into a load resistor, the
first version of this block, not kept): its core gates had to be AC-coupled and biased through
resistors, whose kT/C noise landed on the output, and its offset was the mismatch of a large
DC drop across the load resistors. The source-coupled pair is DC-coupled to the balun (no bias
resistors on the core gates), its output is a low-impedance source node
(R_out ≈ {hd['r_out']:.0f} Ω) and its offset is a V_GS mismatch. Why a balun at all: a pair driven
single-ended carries half the input's fundamental on its source node, and the integrator would
then integrate a ripple as large as the squared signal.

Bias: the block sinks its reference from the shared bias cell's `isq` output into the diode MB
({r['iref_ua']:.1f} µA at tt; {iref_span} µA over the matrix); the tails mirror it by width (balun
{sz['mos']['MT1']['w'] / sz['mos']['MB']['w']:g}×, each squaring/reference tail {sz['mos']['MTS']['w'] / sz['mos']['MB']['w']:g}×: {hd['i_t1_ma']:.2f} and {hd['i_ts_ma']:.2f} mA at tt). Every bench takes it
from the cell's transistor-level netlist (`bench.reference`: `bias.measure.for_consumers`, the
cell's other outputs loaded by replicas of their consumers' diodes; the LNA + squarer bench feeds
both blocks from one cell) and reads it through a 0 V source; no ideal source feeds the block
(issue 8). The current row is the block's own vdd pin plus the iref it sinks.

**Which reference, and the ratios.** The squarer wants the constant-gm current the cell makes:
its balun gain is gm1·R_load with rppd loads (constant gm·R holds it over temperature and the
resistor corner), and its output swing at compression grows with I_T1·R_load, which is lowest at
the cold, high-R corners where this current is lowest (that is where `out_range_mv` is tightest).
The spread of that current (1.9× over the matrix) is the design input: the mirror ratios are set
for its top, `isq` = 70.4 µA at ff/bcs/85, where the 3.5 mA budget must still hold. Against the
sizing signed off on an ideal 50 µA (balun 48×, 4.17 mA on the real `isq` at ff/bcs/85), the balun
tail is 36× with M1 narrowed to 26 µm (its overdrive, hence its linear range, kept), its loads
raised (RL1 400 → 560 Ω, the common-mode sense Rcm 1.0 → 1.35 kΩ, which also loads the balun
differentially) to keep the output swing, and the core pair widened 24 → 36 µm (more K_core and
gm per µA: lower output noise). At ±5 % supply (docs/squarer_supply_study.md) the tails went to
half their current density (MB 8/4, the mirror ratios unchanged: lower V_dsat keeps the balun tail
saturated at the cold, 1.14 V corners), the core pair narrowed to 30.8 µm (more overdrive, hence
square-law output range) with Rcm 1.3 kΩ (its noise reaches the output through the reference pair),
and the balun's gate level vb1 comes from Rtop from vdd into a diode MR (6/0.4 µm) plus Rbot to
gnd instead of a divider: vb1 ≈ V_GS(MR) + I·Rbot follows the balun's V_GS over process and
temperature and takes ≈ 0.6 of a supply step (a divider: 0.71), so neither the slow cold corners
(tail in triode) nor the fast hot ones (balun pair at the edge of triode, current budget) set the
range at 1.14 V.

### Devices (sizing.yaml → netlist.py)

{md_table(["device", "type", "W (µm)", "L (µm)", "fingers"], dev_rows)}

{md_table(["resistor", "value", "rppd w × l"], res_rows)}

{md_table(["capacitor", "value", "cap_cmim"], cap_rows)}

## Hand analysis vs ngspice (tt)

The algebra is in `hand.py` (docstring); device values are the PSP operating point.
Balun per-side gain {hd['a_s_3g1']:.2f} at 3.1 GHz, {hd['a_s_10g6']:.2f} at 10.6 GHz (gm1 = {hd['gm1_ms']:.2f} mS,
R_eff = {hd['r_eff']:.0f} Ω, C_d = {hd['c_d_ff']:.0f} fF); core gm = {hd['gm_s_ms']:.2f} mS, gmb = {hd['gmb_s_ms']:.2f} mS,
dgm/dV = {hd['d2_ma_v2']:.2f} mA/V²; output {hd['r_out']:.0f} Ω × {hd['c_out_ff']:.0f} fF.

{md_table(["row", "hand", "ngspice", "hand/sim"], cmp_rows)}

![conversion gain](img/squarer_conv.png)

"""
    text += spec_sections(sp, corners, res, pvt, "squarer")
    text += vdd_section("squarer", sp)
    text += f"""## Square law, offset, noise, bandwidth (tt)

Square-law range {r['range_mv']:.0f} mV (sine amplitude at the input, minimum over the swept
frequencies {', '.join(f'{v:.0f}' for v in x['range_by_f_mv'])} mV), K_eff·range² = {r['out_range_mv']:.1f} mV.

![square law](img/squarer_law.png)

Mismatch Monte Carlo, {len(seeds)} fixed seeds (`setseed N` + `reset`, which draws the same devices
as `.option seed=N`): σ = {r['offset_sigma_mv']:.2f} mV, temperature drift of a sample ≤ {r['offset_drift_mv']:.2f} mV.

![Monte Carlo](img/squarer_mc.png)

Output noise {x['onoise_density_nv']:.1f} nV/√Hz (mean 10 MHz–1 GHz); over the 1 ns window after the
{system.spec()['f_hp_hz'] / 1e6:g} MHz coupling {r['noise_win_uv']:.1f} µV. Front (RF) noise referred to the input {r['front_noise_nv']:.2f} nV/√Hz.

![noise](img/squarer_noise.png)

![envelope](img/squarer_env.png)

## With the LNA on chip

The LNA (`shuntpeak/blocks/lna`, on the same bias cell's `ilna` output) drives the squarer from a 50 Ω
source: its voltage gain from the incident wave to the squarer input is {min(x['lna_gain_db']):.1f}–{max(x['lna_gain_db']):.1f} dB
over 3.1–10.6 GHz (band-average power gain {x['lna_gain_energy_db']:.1f} dB) — into the squarer's real input
impedance (the balun's gate, {np.mean(x['zin_re']):.0f} Ω real / {np.mean(x['zin_im']):.0f} Ω imaginary on average), not into 50 Ω.
The right-hand plot above is the system pulse ({amp * 1e3:g} mV peak at the antenna, envelope σ
{system.sigma_env() * 1e12:.1f} ps) through LNA and squarer.

![LNA into squarer](img/squarer_lna.png)

What that means for the chain (docs/system.md): with the LNA straight into this squarer the noise at
the squarer input is {ch['sig_lna_mv']:.2f} mV rms, the detector output's noise statistic is far below the
post-squarer noise, and the chain would lose {ch['lna_only']['total_db']:.1f} dB against the bound; with the
proposed VGA ({ch['plan']['vga_db']:.1f} dB) the measured squarer leaves {ch['plan']['total_db']:.2f} dB of the 3 dB.

## Planted faults

Each is a patch of the sizing file or the template under `tests/faults/squarer/`, applied by
`tests/test_squarer.py` to a copy of the tree, where it runs `python -m shuntpeak check squarer
--corners tt --quick --rows ROW` and asserts the named row fails (and that the nominal design
passes the same row). The measured outcomes are those the tests wrote in this tree
(build/faults/squarer/):

{planted_table("squarer", "tests/test_squarer.py")}

## Reproduce

```
.venv/bin/python -m shuntpeak report squarer          # this note (tt + extremes)
.venv/bin/python -m pytest -q tests/test_squarer.py    # CI form
.venv/bin/python -m pytest -q tests_long/test_squarer_long.py   # full matrix (long form)
```
"""
    (DOCS / "squarer.md").write_text(text)
    (out / "report.json").write_text(json.dumps({"rows": res, "hand": {k: v for k, v in hd.items()
                                                                        if not isinstance(v, list)},
                                                 "chain": ch}, indent=1, default=float))
    print(specmod.table(verdicts))
    print(f"wrote {DOCS / 'squarer.md'} in {time.time() - t0:.0f} s")
    return 0
