"""`python -m shuntpeak report lna`: hand analysis vs ngspice, plots, and the design note.

Writes docs/img/lna_*.png (small) and docs/lna.md. The measured corner tables come from
the last `check lna` run at tt and the recorded worst corners (build/lna/schematic/).
"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ... import block, opinfo, passives, pdk, rfbench, rfplots, spec, spice  # noqa: E402
from . import measure, netlist  # noqa: E402
from .hand import Hand  # noqa: E402

REPO = spice.REPO
DOCS = REPO / "docs"
IMG = DOCS / "img"
PROBES = ("g1", "d2", "g3", "g4")
DEVICES = ["M1", "M2", "M3", "M4", "M5", "Mb"]


def res_values(nl) -> dict:
    return {k: passives.res_value(g["kind"], g["w"], g["l"]) for k, g in nl.geometry["res"].items()}


def hand_and_sim(nl, corner=pdk.TT, run_dir=None):
    """Operating point, Hand object, and the simulated ac/noise of the same netlist."""
    run_dir = Path(run_dir or spice.BUILD / "lna" / "report").resolve()
    nb = measure.biased(nl)          # iref from the bias cell's netlist, as in every bench
    op = opinfo.measure(nb.text, "lna", DEVICES, ["g1", "d1", "s2", "d2", "g3", "d3", "g4", "s4"],
                        corner, run_dir / "op", nb.sizing["iref"])
    h = Hand(op, nl.sizing, nl.spirals, res_values(nl), corner.temp)
    sim = rfbench.measure(nb.text, "lna", corner, run_dir / "sim", nb.sizing["iref"], iip3=False,
                          probes=PROBES)
    return op, h, sim


def transfer_curves(h, sim):
    fa, V = sim["arrays"]["ac"]
    v = {"in": V[:, 0], "out": V[:, 1], **{p: V[:, 2 + i] for i, p in enumerate(PROBES)}}
    w = 2 * np.pi * fa
    return fa, {
        "vo/vg4": (np.array([h.vo_vg4(x) for x in w]), v["out"] / v["g4"]),
        "vg4/vg3": (np.array([h.vg4_vg3(x) for x in w]), v["g4"] / v["g3"]),
        "vg3/vd2": (np.array([h.vg3_vd2(x) for x in w]), v["g3"] / v["d2"]),
        "vd2/vin": (np.array([h.vd2_vin(x) for x in w]), v["d2"]),   # vin: 1 V source EMF
    }, np.array([h.vg3_vd2_paper(x) for x in w])


def plot_hand_vs_sim(fa, curves, paper4, h, sim, path):
    fig, axs = plt.subplots(2, 3, figsize=(11, 6))
    db = lambda x: 20 * np.log10(np.abs(x))
    for ax, (name, (hd, sm)) in zip(axs.flat, curves.items()):
        ax.plot(fa / 1e9, db(sm), "k-", label="ngspice")
        ax.plot(fa / 1e9, db(hd), "r--", label="hand")
        if name == "vg3/vd2":
            ax.plot(fa / 1e9, db(paper4), "b:", label="eq. (4) as printed")
        ax.set_title(name)
        ax.set_xlabel("GHz")
        ax.set_ylabel("dB")
        ax.axvspan(3.1, 10.6, color="0.93")
        ax.legend(fontsize=7)
    fn = sim["arrays"]["f_nf"]
    nf_hand = [10 * math.log10(h.nf_first_stage(2 * math.pi * f)["F"]) for f in fn]
    nfmin = [10 * math.log10(h.nf_first_stage(2 * math.pi * f)["Fmin"]) for f in fn]
    ax = axs.flat[4]
    ax.plot(fn / 1e9, sim["arrays"]["nf"], "k-", label="ngspice .noise (whole LNA)")
    f, nfsp = sim["arrays"]["f"], sim["arrays"]["nf_sp"]
    b = rfbench.in_band(f)
    ax.plot(f[b] / 1e9, nfsp[b], "g:", label="ngspice sp nf")
    ax.plot(fn / 1e9, nf_hand, "r--", label="hand eq. (25), first stage")
    ax.plot(fn / 1e9, nfmin, "m-.", label="hand NFmin eq. (30)")
    ax.set_title("NF")
    ax.set_xlabel("GHz")
    ax.set_ylabel("dB")
    ax.legend(fontsize=7)
    ax = axs.flat[5]
    w = 2 * np.pi * fa
    zin = np.array([h.z_in(x) for x in w])
    s11h = (zin - 50) / (zin + 50)
    S = sim["arrays"]["S"]
    ax.plot(f / 1e9, db(S[:, 0, 0]), "k-", label="ngspice S11")
    ax.plot(fa / 1e9, db(s11h), "r--", label="hand eq. (8)")
    ax.set_xlim(1, 20)
    ax.set_title("S11")
    ax.set_xlabel("GHz")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=70)
    plt.close(fig)


def plot_spirals(spirals, path):
    f = np.logspace(8, 11, 300)
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.4))
    for n, sp in spirals.items():
        axs[0].semilogx(f / 1e9, sp.L_eff(f) * 1e9, label=n)
        axs[1].semilogx(f / 1e9, sp.Q(f), label=n)
    axs[0].set_ylim(0, 8)
    axs[0].set_ylabel("L_eff (nH)")
    axs[1].set_ylim(0, 15)
    axs[1].set_ylabel("Q")
    for ax in axs:
        ax.set_xlabel("GHz")
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=70)
    plt.close(fig)


# Khavari et al., §6, Table 1 "This work"; FOM by its eqs (34)-(35) uses BW = 11.2 GHz
KHAVARI_REPORTED = {"tech": "the reference's process (Khavari et al.), 1.8 V", "bw": "1–12.2", "bw_ghz": 11.2, "s21_db": 18.08, "s11": "< −9.1",
             "nf": "3.6–4.1", "nf_min_db": 3.6, "pd_mw": 11.3, "iip3": "−9.2", "fom1": 6.3, "fom2": 3.5}


def mos_devices(nl) -> list:
    """(instance name without X, 'n'|'p') of every MOS of the LNA subcircuit."""
    return measure.mos_devices(nl.text)


def op_deck(nl, corner, extra_nodes=("d2", "g1")) -> str:
    """Operating point of the LNA on the RF benches' supply, iref from the bias cell's netlist:
    V_DS and the PSP saturation voltage V_dsat (vdss) of every MOS, and the DC nodes."""
    return measure.op_deck(nl, corner, extra_nodes)


def op_points(nl, corners, run_dir, workers: int = 3) -> dict:
    """{corner name: {'vds': {dev: V}, 'vdss': {...}, 'ids': {...}, 'v': {node: V}}}."""
    run_dir = Path(run_dir).resolve()
    jobs = [(op_deck(nl, c), run_dir / c.name, "op") for c in corners]
    spice.run_many(jobs, workers=workers)
    return {c.spec: measure.read_op(run_dir / c.name / "op.txt") for c in corners}


def headroom_md(ops: dict, devs, label: str) -> str:
    """Per device: V_DS − V_dsat at tt and its smallest value over `ops` (with the corner)."""
    rows = []
    tt = ops.get(pdk.TT.spec)
    for d, _ in devs:
        k = d.lower()
        hr = {c: o["vds"][k] - o["vdss"][k] for c, o in ops.items()}
        cw = min(hr, key=hr.get)
        o = ops[cw]
        rows.append([d, f"{tt['vds'][k]:.3f} / {tt['vdss'][k]:.3f} / {hr[pdk.TT.spec]:+.3f}" if tt else "–",
                     f"{o['vds'][k]:.3f} / {o['vdss'][k]:.3f} / **{hr[cw]:+.3f}**", f"`{cw}`",
                     f"{sum(1 for v in hr.values() if v < 0)}/{len(hr)}"])
    return md_table(["device", "tt: V_DS / V_dsat / margin (V)", f"worst over {label}: V_DS / V_dsat / margin (V)",
                     "at corner", "corners in triode"], rows)


# The FOM of the sizing before the issue-8 SLP re-size over the supply corners (commit 00137cc,
# docs/lna.md of that commit: tt on the same benches, iref from the bias cell)
FOM_BEFORE = {"commit": "00137cc", "fom1": 3.02, "fom2": 2.52, "s21_mean_db": 14.95, "nf_min_db": 3.89,
              "pdc_mw": 9.56}


def comparison_md(res_tt: dict) -> str:
    """Both designs on the same benches (tt) beside both papers' reported figures, FOM by (34)-(35)."""
    from ..lna_nc import report as nc
    a = res_tt["arrays"]
    b = rfbench.in_band(a["f"])
    s21_mean = float(np.mean(20 * np.log10(np.abs(a["S"][b, 1, 0]))))
    f1, f2 = nc.fom(s21_mean, res_tt["nf_min_db"], res_tt["pdc_mw"])
    ncr = json.loads(nc.RESULTS.read_text())["corners"]["tt"]
    g1, g2 = nc.fom(ncr["s21_mean_db"], ncr["nf_min_db"], ncr["pdc_mw"])
    p1 = nc.ZHAO_REPORTED
    q1, q2 = nc.fom(p1["s21_mean_db"], p1["nf_min_db"], p1["pd_mw"])
    rows = [
        ["process, supply", "SG13G2 130 nm, 1.2 V", "SG13G2 130 nm, 1.2 V", KHAVARI_REPORTED["tech"], "the reference's process (Zhao et al.), 1.2 V"],
        ["band measured (GHz)", "3.1–10.6", "3.1–10.6", KHAVARI_REPORTED["bw"], p1["bw"]],
        ["S21 (dB), min/mean in band", f"{res_tt['s21_min_db']:.2f} / {s21_mean:.2f}",
         f"{ncr['s21_min_db']:.2f} / {ncr['s21_mean_db']:.2f}", f"{KHAVARI_REPORTED['s21_db']} (max)", p1["s21"]],
        ["S11 (dB), max in band", f"{res_tt['s11_max_db']:.2f}", f"{ncr['s11_max_db']:.2f}", KHAVARI_REPORTED["s11"], p1["s11"]],
        ["S22 (dB), max in band", f"{res_tt['s22_max_db']:.2f}", f"{ncr['s22_max_db']:.2f}", "−10.8 to −12.6", p1["s22"]],
        ["NF (dB), min–max (.noise)", f"{res_tt['nf_min_db']:.2f}–{res_tt['nf_max_db']:.2f}",
         f"{ncr['nf_min_db']:.2f}–{ncr['nf_max_db']:.2f}", KHAVARI_REPORTED["nf"], p1["nf"]],
        ["P_D (mW), incl. buffer", f"{res_tt['pdc_mw']:.2f}", f"{ncr['pdc_mw']:.2f}", f"{KHAVARI_REPORTED['pd_mw']} (no buffer)", p1["pd_mw"]],
        ["IIP3 (dBm) @ 4 GHz", f"{res_tt['iip3_dbm']:.1f}", f"{ncr['iip3_dbm']:.1f}", KHAVARI_REPORTED["iip3"], "—"],
        ["K, min", f"{res_tt['k_min']:.1f}", f"{ncr['k_min']:.1f}", "—", p1["k"]],
        ["FOM I (GHz/mW), eq. (34)", f"{f1:.2f}", f"{g1:.2f}", f"{KHAVARI_REPORTED['fom1']} (table)", f"{q1:.2f} (table 14.9)"],
        ["FOM II (GHz/(V·mW)), eq. (35)", f"{f2:.2f}", f"{g2:.2f}", f"{KHAVARI_REPORTED['fom2']} (table)", f"{q2:.2f}"],
    ]
    return ("FOM: |S21| as a linear voltage ratio (mean in band), BW = 7.5 GHz for the 3.1–10.6 GHz designs, "
            "NF_abs_min from the lowest in-band NF, P_D from 1.2 V including the output buffer and iref "
            "(this reading reproduces Khavari et al.'s own 6.3). Both SG13G2 designs on the same benches "
            "(`shuntpeak.rfbench`), tt/27 °C; `docs/lna_nc.md` has the comparison design's corners.\n\n"
            + md_table(["", "this LNA (Khavari et al. topology)", "lna_nc (Zhao et al. topology)", "Khavari et al. reported",
                        "Zhao et al. reported"], rows)
            + f"\n\nThis LNA before the issue-8 re-size over the supply corners (sizing of {FOM_BEFORE['commit']}, "
            f"tt): S21 mean {FOM_BEFORE['s21_mean_db']} dB, NF min {FOM_BEFORE['nf_min_db']} dB, "
            f"P_D {FOM_BEFORE['pdc_mw']} mW: FOM I {FOM_BEFORE['fom1']} GHz/mW, FOM II {FOM_BEFORE['fom2']} "
            f"GHz/(V·mW); after: FOM I {f1:.2f}, FOM II {f2:.2f} (table above).")


def md_table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def err_db(h, s, fa, lo=3.1e9, hi=10.6e9):
    b = (fa >= lo) & (fa <= hi)
    return float(np.max(np.abs(20 * np.log10(np.abs(h[b]) / np.abs(s[b])))))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m shuntpeak report lna",
        description="Writes docs/lna.md and its plots from the last `check lna` results at tt and "
                    "the recorded worst corners (and the full-matrix table from the last "
                    "`check lna --corners pvt`); the hand analysis is run here.")
    ap.parse_args(argv)
    pdk.pdk_root()
    sp = spec.load(block.spec_path("lna"))
    corners = [pdk.TT] + sp.extremes()
    run = block.last_check("lna", corners=corners)
    res = rfplots.load_corner_results(run, corners)
    IMG.mkdir(parents=True, exist_ok=True)
    nl = netlist.build()
    op, h, sim = hand_and_sim(nl)
    fa, curves, paper4 = transfer_curves(h, sim)
    plot_hand_vs_sim(fa, curves, paper4, h, sim, IMG / "lna_hand_vs_sim.png")
    plot_spirals(nl.spirals, IMG / "lna_spirals.png")
    rfplots.all_plots(res, sp, IMG, "lna")
    verdicts = spec.evaluate(sp, res)
    try:
        pvt_run = block.last_check("lna", corners=list(pdk.all_corners()))
        pvt_md = spec.summary_md(spec.load_verdicts(sp, pvt_run / "lna_results.json"))
    except block.UsageError:
        pvt_md = "(no full-matrix run yet: `python -m shuntpeak check lna --corners pvt`)"
    errs = {k: err_db(hd, sm, fa) for k, (hd, sm) in curves.items()}
    (spice.BUILD / "lna").mkdir(parents=True, exist_ok=True)
    (spice.BUILD / "lna" / "hand_errors.json").write_text(json.dumps(errs, indent=1))
    nf_h = [10 * math.log10(h.nf_first_stage(2 * math.pi * f)["F"]) for f in sim["arrays"]["f_nf"]]
    vdd_set = pdk.corner_set("vdd", sp.extremes())
    try:
        vdd_run = block.last_check("lna", corners=vdd_set)
        vdd_md = spec.summary_md(spec.load_verdicts(sp, vdd_run / "lna_results.json"))
    except block.UsageError:
        vdd_md = "(no supply run yet: `python -m shuntpeak check lna --corners vdd`)"
    rd = spice.BUILD / "lna" / "report"
    ops = op_points(nl, list(pdk.all_corners()) + [c for c in vdd_set if c not in pdk.all_corners()]
                    + [c for c in EM_CORNERS if c not in pdk.all_corners()], rd / "headroom")
    extra = {"ops": ops, "vdd_md": vdd_md, "vdd_set": vdd_set}
    write_note(nl, op, h, sim, errs, nf_h, verdicts, sp, res, pvt_md, extra)
    print(f"wrote {DOCS / 'lna.md'} and plots in {IMG} (from {run})")
    return 0


# the layout's EM corners (layout.EM_CORNERS: ff/bcs/typ at −40, 27, 85 °C and 1.26 V; each branch
# is sized for its largest current over them, iref from the bias cell)
EM_CORNERS = [pdk.Corner("ff", "bcs", "typ", t, vdd=1.26) for t in (-40.0, 27.0, 85.0)]
RPPD_MA_PER_UM = 1.2                                             # kit rppdG2_ipspec


def netlist_changes_md(nl, ops) -> str:
    """What the netlist carries for the layout, with the figures that size it."""
    from . import netlist as N
    em_c = max(EM_CORNERS, key=lambda c: ops[c.spec]["ids"]["m2"])
    i_rd1 = ops[em_c.spec]["ids"]["m2"]             # RF1 carries no DC (CF1)
    w_rd1 = nl.geometry["res"]["Rd1"]["w"]
    g = nl.geometry["cap"]["Cdec"]
    c_one = passives.CAREA * g["w"] * g["l"] + passives.CPERIM * 2 * (g["w"] + g["l"])
    c_dec = N.N_DEC * c_one
    f_dec = 1 / (2 * math.pi * math.sqrt(N.L_VDD_TRUNK * c_dec))
    f_dec1 = 1 / (2 * math.pi * math.sqrt(N.L_VDD_TRUNK * c_one))
    return f"""The layout (docs/lna_layout.md) asked for four changes of the simulated netlist; they are in
`lna.cir.j2` and simulated in every result below:

- **Antenna diode on g1**: `XDa_g1 gnd g1 dantenna w={N.DIODE['w']}u l={N.DIODE['l']}u` (kit device; the Lg
  winding, ≈ 5000 µm² of TopMetal2, on M1's 16.6 µm² of gate exceeds Ant.b without it). The
  netlist text loads the kit's diode models (`.lib cornerDIO.lib dio_tt`): the dantenna model is
  the same in every section of that file, whose sections change only the Schottky diode, so the
  block's decks need no corner-dependent line and `pdk.Corner.lib_lines()` is unchanged. At g1's
  0.6–0.7 V the diode is reverse biased (≈ 1 fF).
- **MIM orientation**: the second node of `cap_cmim` is the Metal5 bottom plate (its parasitic to
  the substrate); it now sits on the low-impedance side: `XCc1 n_cc in`, `XCF2 g1 n_f2`,
  `XCc3 g3 n_c3`, `XCc2 g4 n_l4`, keeping 10–25 fF off n_cc, g1, g3 and g4 in the layout.
- **Rd1 width**: {w_rd1:g} µm (was 4 µm). At its EM corner `{em_c.spec}` (the largest of the
  layout's EM corners, iref from the bias cell) Rd1 carries
  {i_rd1 * 1e3:.2f} mA (M2's current; RF1 carries no DC behind CF1), against
  {RPPD_MA_PER_UM * w_rd1:.1f} mA allowed (rppd {RPPD_MA_PER_UM} mA per µm of width).
- **Supply decoupling**: {N.N_DEC} × `cap_cmim` {g['w']:g} × {g['l']:g} µm (one plate ≤ 5625 µm², MIM.g) from vdd
  to gnd, {c_dec * 1e12:.1f} pF in all; with {N.L_VDD_TRUNK * 1e9:.1f} nH of vdd trunk between the pin and the
  decaps it resonates at {f_dec / 1e9:.2f} GHz, below the band (one plate alone: {f_dec1 / 1e9:.1f} GHz). The
  benches drive vdd from an ideal source, so the decaps do not change any simulated row; they
  are in the netlist because LVS compares the layout against it.
"""


def write_note(nl, op, h, sim, errs, nf_h, verdicts, sp, res, pvt_md, extra):
    d = op["dev"]
    devrows = [[k, f"{nl.sizing['mos'][k]['w']:g}/{nl.sizing['mos'][k]['l']:g}", nl.sizing['mos'][k]['ng'],
                f"{v['ids']*1e3:.2f}", f"{v['vgs']:.3f}", f"{v['vds']:.3f}", f"{v['gm']*1e3:.1f}",
                f"{1/v['gds']:.0f}", f"{(v['cgs']+v['cgb']+v['cgsol'])*1e15:.1f}", f"{v['fug']/1e9:.0f}",
                f"{v['rg']:.1f}"] for k, v in d.items()]
    rv = res_values(nl)
    resrows = [[k, f"{nl.sizing['res'][k]:g}", g["kind"], f"{g['w']:g}", f"{g['l']:g}", f"{rv[k]:.1f}"]
               for k, g in nl.geometry["res"].items()]
    caprows = [[k, f"{nl.sizing['cap'][k]*1e12:.3g}", f"{g['w']:g}", f"{g['l']:g}"]
               for k, g in nl.geometry["cap"].items()]
    sprows = []
    for k, s in nl.spirals.items():
        m = s.summary()
        sprows.append([k, f"{nl.sizing['ind'][k]*1e9:.3g}", m["n"], m["w_um"], m["s_um"], m["d_in_um"],
                       m["d_out_um"], f"{m['L_nH']:.3f}", f"{m['L_wheeler_nH']:.3f}", f"{m['Rdc_ohm']:.2f}",
                       f"{m['R7G_ohm']:.2f}", f"{m['Cs_fF']:.2f}", f"{m['Cox_fF']:.1f}", f"{m['Csub_fF']:.1f}",
                       f"{m['Rsub_ohm']:.0f}", f"{m['Q_at_7GHz']:.1f}", f"{m['SRF_GHz']:.0f}"])
    summary = md_table(["figure"] + [f"`{c}`" for c in res], [[r.figure] + [
        next(f"{v.value:.2f} ({'pass' if v.passed else 'FAIL'}, {v.margin:+.2f})" for v in verdicts
             if v.corner == c and v.row.id == r.id) for c in res] for r in sp.rows])
    idd = {c: r["idd_ma"] for c, r in res.items()}
    lo, hi = min(idd, key=idd.get), max(idd, key=idd.get)
    nfmid = h.nf_first_stage(2 * math.pi * 7e9)
    from . import sizing as sizing_mod
    sizing_doc = (sizing_mod.__doc__ or "").strip()
    ops = extra["ops"]
    pvt_ops = {c.spec: ops[c.spec] for c in pdk.all_corners()}
    vdd_ops = {c.spec: ops[c.spec] for c in extra["vdd_set"]}
    devs = mos_devices(nl)
    text = f"""# LNA, 3.1–10.6 GHz — design note

Generated by `python -m shuntpeak report lna` (part of `make`); edit the generator, not this file.
Topology: Khavari et al. (*A Broadband Low Power CMOS LNA for 3.1–10.6 GHz UWB Receivers*, §3 Circuit Analysis, Fig. 4) on IHP SG13G2,
1.2 V, sg13_lv_nmos only, rppd/rsil, cap_cmim and drawn spirals.

## Schematic netlist

The subcircuit (`lna in out vdd gnd iref`) is generated from `shuntpeak/blocks/lna/lna.cir.j2`
and `sizing.yaml` by `shuntpeak/blocks/lna/netlist.py`; spiral models are included above it.

```spice
{'.subckt lna ' + nl.text.split('.subckt lna ')[1].strip()}
```

Bias: `iref` comes from the shared bias cell's transistor-level netlist (`shuntpeak/blocks/bias`,
a constant-gm beta multiplier; its `ilna` output, ≈ 100 µA at tt) in every bench: the benches'
ideal reference source is set to 0 A (an open) and the cell sits beside the block on the same
supply (`shuntpeak/blocks/lna/measure.py`). `iref` flows into the diode Mb, whose gate biases M1
(through Rb1) and M3 (through Rb3). M1 is a mirror of Mb (×{nl.sizing['mos']['M1']['w']/nl.sizing['mos']['Mb']['w']:.1f}): CF1 blocks DC in RF1,
so no DC flows from the cascode output into M1's gate and the first stage's current is the
reference's, with the reference's gm·R constancy; the cascode output d2 then sits at
VDD − I1·(Rd1 + R_L1) instead of at M1's gate voltage, which is what gives M2 its V_DS
(the paper's RF1 is DC-coupled: on a 1.2 V supply that put d2 at M1's V_GS, ≈ 0.62 V at ff/85 °C,
and M2 in triode by 0.13 V there). The buffer's current source M5 mirrors the diode Mb5
(×{nl.sizing['mos']['M5']['w']/nl.sizing['mos']['Mb5']['w']:.1f}, both L = {nl.sizing['mos']['M5']['l']:g} µm), which Rb5 feeds from vdd: a (VDD − V_GS)/R current,
≈ 1/R, where a copy of iref (the earlier Mc → Mp0/Mp1 → Mb5 chain) goes as 1/(µ·R²), ×1.5 from
the wcs to the bcs resistor corner at 85 °C: the buffer needs its current (gm4 against the 50 Ω
load) at the low end of that range, and the 1/R current spends 0.4 mA less at the high end
(ff/bcs/typ/85 °C, the supply current's worst corner) for the same S22 at ss/wcs/85 °C. M5 and
Mb5 are at L = 0.3 µm: at 0.5 µm M5's drain capacitance on the output node cost 3 dB of S22 at
ss/wcs/bcs/85 °C (−9.5 dB against −12.2 dB); shorter still, M5's output conductance loads the
50 Ω output (S21 −0.4 dB at 0.2 µm). Mirror pairs share their L (in this kit Vth falls from
0.44 V at L = 0.13 µm to 0.25 V at 0.5 µm, halo implants).
M3 is AC-coupled (Cc3 after the T-section) and mirror-biased from Mb through Rb3; Rb2 pulls
M4's gate to VDD. The constant-gm reference's current rises with temperature and falls with the
resistor corner (≈ 1/(µ·R²)): over tt and the recorded worst corners the block draws
{idd[lo]:.1f} mA at {lo} to {idd[hi]:.1f} mA at {hi} (its own supply current plus iref; the
bias cell's core and its other outputs are the bias block's row).
No ideal
element is inside the block. MOS devices are written one finger per instance (`m` = fingers) so
that the kit's `rfmode=1` gate resistance (that of a finger contacted on one side) divides by the
finger count, as it does in a layout.

## Netlist changes for the layout

{netlist_changes_md(nl, ops)}

## Sizing (`python -m shuntpeak size lna`)

{sizing_doc}

Operating point at tt/27 °C (ngspice, PSP):

{md_table(["device", "W/L µm", "fingers", "Id mA", "Vgs", "Vds", "gm mS", "ro Ω", "Cg fF", "fT GHz", "Rg Ω"], devrows)}

Resistors (value → kit device; the value column is the resistance the kit model gives at that w/l):

{md_table(["R", "target Ω", "device", "w µm", "l µm", "model Ω"], resrows)}

Capacitors (cap_cmim, square):

{md_table(["C", "pF", "w µm", "l µm"], caprows)}

## Spirals

Symmetric octagonal TopMetal2 spirals with TopMetal1 underpasses (kit `inductor2` form); model
v2 (`shuntpeak/spiral.py`, docs/spiral_model.md): Greenhouse inductance of the drawn polygons,
filament (PEEC) series impedance with the TopVia2 arrays, energy-weighted turn-to-turn and
underpass capacitance, oxide and substrate from the ITF stack, a 2-π ladder. `d` is the inner
diameter as the kit's LVS uses it. Each is the smallest footprint that meets its inductance
within the turn cap and the width/spacing of `netlist.SPIRAL_WS`/`SPIRAL_NMAX`: L1 is wound at
s = 4 µm because in model v2 its turn-to-turn capacitance, not its oxide, sets the
self-resonance (5.76 nH at s = 2.1 µm resonated at 9.1 GHz, inside the band); Lg is 8 µm wide
for its Q (its loss is in series with the source).

{md_table(["L", "target nH", "turns", "w µm", "s µm", "d_in µm", "d_out µm", "L nH (model)", "L Wheeler nH", "Rdc Ω", "R(7 GHz) Ω", "Cs fF", "Cox fF", "Csub fF", "Rsub Ω", "Q(7 GHz)", "SRF GHz"], sprows)}

![spiral L and Q](img/lna_spirals.png)

## Hand analysis vs ngspice (tt, 27 °C)

`shuntpeak/blocks/lna/hand.py` codes eqs (1)–(33) with the PSP operating point above.
The stage gains are taken from an `ac` run with a 1 V source behind 50 Ω (vin = source EMF)
and a 50 Ω load. Largest in-band difference hand vs simulation:
{md_table(["transfer", "max |error| 3.1–10.6 GHz (dB)"], [[k, f"{v:.2f}"] for k, v in errs.items()])}

First-stage NF by eq. (25) at 7 GHz: {10*math.log10(nfmid['F']):.2f} dB (NF_min eq. (30) {10*math.log10(nfmid['Fmin']):.2f} dB,
R_opt {nfmid['Ropt']:.0f} Ω, γ = {nfmid['gamma']:.2f} from PSP's S_id); the whole LNA by `.noise`:
{sim['nf_min_db']:.2f}–{sim['nf_max_db']:.2f} dB (sp's nf, converted to the IEEE figure, agrees: max {sim['nf_sp_max_db']:.2f} dB).

![hand vs simulation](img/lna_hand_vs_sim.png)

Where they differ, and why:
- vo/vg4 (eqs 1–2) is within ≈ 0.5 dB once M4's body transconductance g_mb4 is put beside Z_L
  (M4's bulk is at ground; eq. 2 leaves it out and reads ≈ 1 dB high without it).
- vg4/vg3 (eq. 3) needs three additions to come within ≈ 2 dB: Cc2 in series with L4, Rb2 and
  M4's gate-drain capacitance (to VDD, an AC ground) across the follower's gate, and M3's drain
  capacitance with L4's oxide capacitance at d3. The hand value is still high at the top of the
  band: what is left out is the substrate branch of L4 and Rd2's own capacitance.
- vg3/vd2: eq. (4) as printed (dotted) is not the voltage ratio of the T-section: it contains L1
  and Rd1 and resonates at the wrong frequency. The dashed curve is the T-section itself
  (L2, L3 with their skin-effect R and half oxide capacitances, M3's gate resistance, and M3's
  gate admittance with the Miller term kept complex: jω·C_gd3·(1 − v_d3/v_g3) with the drain
  gain's phase, `Hand.y_g3`). With a real Miller capacitance (|A|) the resonance was under-damped
  and read up to 4.06 dB high near the band top; the phase lag of v_d3/v_g3 gives the Miller
  admittance a real, positive part, a conductance at g3 that damps it, and the error falls to
  {errs['vg3/vd2']:.2f} dB.
- vd2/vin (eqs 5–8) is within ≈ 2 dB in band once the feedback resistors also load d2 and RF1
  is Miller-divided by (1 − A_vc): our RF1 returns from the cascode output as the specification draws
  it, where eq. (7)'s R_F1/(1 + g_m1/g_m2) is the form for a resistor returned to M1's own drain.
- S11 by eq. (8): below ≈ 5 GHz the hand input impedance is real and near 50 Ω as simulated;
  above, it turns inductive (≈ +90 j Ω at 7 GHz against ≈ +5 j Ω simulated) because the one
  complex A_vc of eq. (8) is ≈ 1.7× the simulated v_d2/v_g1 there, so the Miller-transformed
  feedback is over-weighted. Eq. (8) is a sizing guide below the T-section's resonance only.
- NF: eq. (25) is the first stage alone (M1 with γ from PSP's drain-noise PSD, the feedback
  conductance); it is below the whole LNA's simulated NF over most of the band, the difference
  being Rd1, M2, M3, Rb1/Rb3, the Lg spiral's loss and the buffer. At the top of the band eq. (25)
  rises above the simulation: it takes the source reactance as Lg and Cc1 alone, while in the
  circuit the feedback network's reactance partly tunes X_s towards X_opt.

## Specification and measured results

Every row of the specification stays; the specification's figure is printed beside the limit in force.

{spec.limits_table_md(sp)}

Measured at tt and the recorded worst corners (`python -m shuntpeak check lna --corners
tt,extremes`, value (pass/fail, margin)):

{summary}

Over the full matrix (5 MOS × 3 RES × 3 CAP × −40/27/85 °C at 1.2 V, `check lna --corners pvt`),
worst corner per row:

{pvt_md}

At 1.14 V and 1.26 V, tt and each recorded worst corner (`check lna --corners vdd`), worst corner
per row:

{extra["vdd_md"]}

### Headroom

V_DS − V_dsat of every MOS (V_dsat: PSP's `vdss`), ngspice operating points on the RF benches'
bias (iref from the bias cell's netlist). Over the full matrix at 1.2 V:

{headroom_md(pvt_ops, devs, "the 135 corners")}

At 1.14 V / 1.26 V (tt and the recorded worst corners):

{headroom_md(vdd_ops, devs, "the supply corners")}

Mb and Mb5 are diode-connected (always saturated). A negative margin would mean the device
runs below PSP's saturation voltage at that corner. M2, the cascode whose gate is tied to vdd, is
the tight one: its margin is V_d2 − VDD + (V_GS2 − V_dsat2), and V_GS2 − V_dsat2 ≈ V_th2 falls at
ff/85 °C, so d2 must sit ≥ ≈ 0.8 V there; CF1 (DC block in RF1) frees d2 from M1's gate voltage
and Rd1 is sized for it (the sizing asks for ≥ 50 mV at every corner it runs).

![S-parameters](img/lna_sparams.png)
![NF](img/lna_nf.png)
![K and mu](img/lna_stability.png)
![Smith](img/lna_smith.png)

## Comparison with the noise-cancelling common-gate LNA

{comparison_md(res[pdk.TT.spec])}
"""
    from . import study_pvt
    study = study_pvt.section_md()
    if study:
        text += "\n" + study
    (DOCS / "lna.md").write_text(text)
