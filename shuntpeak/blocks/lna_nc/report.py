"""Measure lna_nc on the project benches at tt and the two extreme corners; record and document.

    python -m shuntpeak report lna_nc

Writes shuntpeak/blocks/lna_nc/results.json (the figures the test re-measures),
docs/img/lna_nc.png and docs/lna_nc.md (tables generated from the same numbers).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from ... import block, pdk, rfbench, rfplots, spice
from .netlist import HERE, NAME, build, load_sizing

REPO = spice.REPO
RESULTS = HERE / "results.json"
DOC = REPO / "docs" / "lna_nc.md"
IMG = REPO / "docs" / "img" / "lna_nc.png"
CORNERS = {"tt": pdk.TT, "slow_hot": pdk.SLOW_HOT, "fast_cold": pdk.FAST_COLD}
KEYS = ["s21_min_db", "s21_max_db", "s21_mean_db", "s11_max_db", "s22_max_db", "s12_max_db",
        "nf_min_db", "nf_max_db", "nf_mean_db", "k_min", "mu_min", "idd_ma", "pdc_mw",
        "gd_spread_ps", "iip3_dbm"]
VDD = 1.2
# Zhao et al., Table 1 ("This work") and text
ZHAO_REPORTED = {"bw": "3.1-10.6", "bw_ghz": 7.5, "s21": "22.297 ± 1.487",
             "s21_mean_db": 22.297, "s21_min_db": 20.81, "nf": "2.169 ± 0.448", "nf_mean_db": 2.169,
             "nf_min_db": 1.721, "pd_mw": 9.6, "fom_table": 14.9, "s11": "< -14.933", "s22": "< -16.151",
             "s12": "< -48.929", "k": "> 5.954"}


def measure(corner: pdk.Corner, run_dir: Path, iip3: bool = True, sizing: dict | None = None) -> dict:
    s = sizing or load_sizing()
    r = rfbench.measure(build(s).text, NAME, corner, Path(run_dir).resolve(), s["iref"],
                        quick=False, iip3=iip3)
    a = r["arrays"]
    b = rfbench.in_band(a["f"])
    s21 = 20 * np.log10(np.abs(a["S"][b, 1, 0]))
    r["s21_mean_db"] = float(s21.mean())
    r["nf_mean_db"] = float(np.mean(a["nf"]))
    return r


def figures(r: dict) -> dict:
    return {k: round(float(r[k]), 4) for k in KEYS if k in r}


def fom(s21_db: float, nf_min_db: float, pd_mw: float, bw_ghz: float = 7.5, vdd: float = VDD,
        gain: str = "amplitude") -> tuple[float, float]:
    """Khavari et al. eqs. (34)-(35). gain='amplitude': |S21| as a linear voltage ratio (the reading
    that reproduces Khavari et al.'s own Table 1 entry, 8.02*11.2/(1.29*11.3) = 6.2 ~ 6.3, and Zhao et al.'s
    14.9); gain='power': |S21|^2. NF_abs_min = 10^(NF_min/10)."""
    g = 10 ** (s21_db / 20) if gain == "amplitude" else 10 ** (s21_db / 10)
    f1 = g * bw_ghz / ((10 ** (nf_min_db / 10) - 1) * pd_mw)
    return f1, f1 / vdd


def plot(results: dict, arrays: dict):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.8))
    for name, a in arrays.items():
        f = a["f"] / 1e9
        db = lambda x: 20 * np.log10(np.abs(x))
        ax[0].plot(f, db(a["S"][:, 1, 0]), label=f"S21 {name}")
        ax[1].plot(f, db(a["S"][:, 0, 0]), label=f"S11 {name}")
        ax[1].plot(f, db(a["S"][:, 1, 1]), "--", label=f"S22 {name}")
        ax[2].plot(a["f_nf"] / 1e9, a["nf"], label=f"NF {name}")
    for x in ax:
        x.axvspan(3.1, 10.6, color="0.9")
        x.set_xlabel("GHz")
        x.grid(True)
        x.legend(fontsize=7)
    ax[0].set_xlim(0.1, 20); ax[1].set_xlim(0.1, 20); ax[0].set_ylabel("dB")
    ax[0].set_title("S21"); ax[1].set_title("S11, S22"); ax[2].set_title("NF (IEEE, .noise)")
    fig.suptitle("lna_nc (Zhao et al.'s topology on SG13G2)")
    fig.tight_layout()
    IMG.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(IMG, dpi=80)
    plt.close(fig)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(
        prog="python -m shuntpeak report lna_nc",
        description="Records the last `check lna_nc` figures at tt and the two milestone-1 corners "
                    "in results.json and writes docs/lna_nc.md; run `python -m shuntpeak check "
                    "lna_nc --corners " + ",".join(c.spec for c in CORNERS.values()) + "` first.")
    ap.parse_args(argv)
    check_run = block.last_check("lna_nc", corners=list(CORNERS.values()))
    run = spice.BUILD / "lna_nc" / "report"
    out = {"bench": "shuntpeak.rfbench.measure(quick=False)", "iref_a": load_sizing()["iref"],
           "check_run": check_run.name, "corners": {}}
    arrays = {}
    loaded = rfplots.load_corner_results(check_run, list(CORNERS.values()))
    for name, c in CORNERS.items():
        r = loaded[c.spec]
        out["corners"][name] = {"corner": c.name, **figures(r)}
        arrays[name] = r["arrays"]
        print(name, out["corners"][name])
    # the hand point of sizing.hand (paper equations only), on the same bench at tt
    from . import sizing as sz
    hs = sz.consistent(sz.hand(sz.characterise(run / "char")))
    hr = measure(pdk.TT, run / "hand", iip3=False, sizing=hs)
    out["hand_point"] = {"derived": {k: round(float(v), 3) for k, v in hs["hand"].items()}, **figures(hr)}
    tt = out["corners"]["tt"]
    out["fom"] = {}
    for cname, fg in out["corners"].items():
        for gain in ("amplitude", "power"):
            f1, f2 = fom(fg["s21_mean_db"], fg["nf_min_db"], fg["pdc_mw"], gain=gain)
            out["fom"][f"{cname}_{gain}"] = {"fom1": round(f1, 3), "fom2": round(f2, 3)}
    p = ZHAO_REPORTED
    for gain in ("amplitude", "power"):
        f1, f2 = fom(p["s21_mean_db"], p["nf_min_db"], p["pd_mw"], gain=gain)
        out["fom"][f"zhao_{gain}"] = {"fom1": round(f1, 3), "fom2": round(f2, 3)}
    RESULTS.write_text(json.dumps(out, indent=1) + "\n")
    plot(out, arrays)
    write_doc(out)
    print(f"wrote {RESULTS}, {IMG} and {DOC}")
    return 0


def _sizing_table(s: dict) -> str:
    from .netlist import build as _b
    nl = _b(s)
    rows = ["| device | size | role |", "|---|---|---|"]
    roles = {"M1": "common gate input (T-match)", "M2": "common source, current reused with M1",
             "M3": "cascode of M4", "M4": "noise-cancelling CS from node B",
             "M5": "output buffer (CS, 50 ohm)" if s.get("buffer") == "cs" else "output source follower",
             "M6": "buffer current sink (mirror of Mb0)",
             "Mb0": "iref diode (mirror reference)", "Mn1": "NMOS mirror into the PMOS diode",
             "Mp0": "PMOS diode", "Mp1": "PMOS mirror into the M1 replica", "Mr1": "M1 replica (sets vb1)"}
    for k, v in s["mos"].items():
        typ = "sg13_lv_pmos" if k.startswith("Mp") else "sg13_lv_nmos"
        rows.append(f"| {k} | {typ} {v['m']} x {v['wf']} um / {v['l']} um (W = {v['m'] * v['wf']:.0f} um) | {roles.get(k, '')} |")
    for k, g in nl.geometry["res"].items():
        rows.append(f"| {k} | {g['kind']} {s['res'][k]:.4g} ohm (w {g['w']} um, l {g['l']} um) | |")
    for k, g in nl.geometry["cap"].items():
        rows.append(f"| {k} | cap_cmim {s['cap'][k] * 1e12:.3g} pF ({g['w']} x {g['l']} um) | |")
    for k, sp in nl.spirals.items():
        sm = sp.summary()
        rows.append(f"| {k} | spiral {s['ind'][k] * 1e9:.3g} nH: n={sp.n}, w={sp.w} um, s={sp.s} um, "
                    f"d={sp.d} um (d_out {sm['d_out_um']} um), Q(7 GHz) {sm['Q_at_7GHz']:.1f}, "
                    + ("SRF > 300 GHz" if math.isinf(sm["SRF_GHz"]) else f"SRF {sm['SRF_GHz']:.0f} GHz") + " | |")
    return "\n".join(rows)


def _v2_note(s: dict, out: dict) -> str:
    """What spiral model v2 did to this sizing (measured: the spirals of the netlist, the run)."""
    from .netlist import build as _b
    nl = _b(s)
    low = sorted(((sp.srf() / 1e9, k) for k, sp in nl.spirals.items()), key=lambda x: x[0])
    inband = [f"{k} ({s['ind'][k] * 1e9:.3g} nH) at {f:.1f} GHz" for f, k in low if f < 3 * 10.6]
    tt = out["corners"]["tt"]
    return ("**Spiral model v2.** The sizing below was reached with the v1 spiral model. With v2 "
            "(measured self-resonance with turn-to-turn capacitance, TopVia2 resistance; "
            "docs/spiral_model.md) the spirals self-resonate at " + (", ".join(inband) or "—")
            + f", and at tt this sizing now gives S21 {tt['s21_min_db']:.2f}..{tt['s21_max_db']:.2f} dB, "
            f"NF ≤ {tt['nf_max_db']:.2f} dB, S11 ≤ {tt['s11_max_db']:.2f} dB. As a sized comparison it is "
            "recorded as it stands; it needs a re-size (`python -m shuntpeak size lna_nc`) with the "
            "large spirals (LL, Ls, La) split or replaced before its figures mean anything.")


def write_doc(out: dict, s: dict | None = None) -> str:
    s = s or load_sizing()
    c = out["corners"]
    cols = ["tt", "slow_hot", "fast_cold"]
    lines = []
    fmt = lambda v: f"{v:.2f}"
    rows = [("S21 min / max in 3.1-10.6 GHz (dB)", lambda r: f"{fmt(r['s21_min_db'])} / {fmt(r['s21_max_db'])}"),
            ("S21 mean (dB)", lambda r: fmt(r["s21_mean_db"])),
            ("S11 max (dB)", lambda r: fmt(r["s11_max_db"])),
            ("S22 max (dB)", lambda r: fmt(r["s22_max_db"])),
            ("S12 max (dB)", lambda r: fmt(r["s12_max_db"])),
            ("NF min / max, IEEE, .noise (dB)", lambda r: f"{fmt(r['nf_min_db'])} / {fmt(r['nf_max_db'])}"),
            ("K min, mu min (0.1-30 GHz)", lambda r: f"{fmt(r['k_min'])}, {r['mu_min']:.3f}"),
            ("I_DD (mA) / P_D (mW) at 1.2 V, iref included", lambda r: f"{fmt(r['idd_ma'])} / {fmt(r['pdc_mw'])}"),
            ("group-delay spread in band (ps)", lambda r: f"{r['gd_spread_ps']:.0f}"),
            ("IIP3 at 4.0/4.1 GHz (dBm)", lambda r: fmt(r["iip3_dbm"]) if "iip3_dbm" in r else "n/a")]
    tab = ["| figure | aim | " + " | ".join(f"{k} ({c[k]['corner']})" for k in cols) + " |",
           "|---|---|" + "---|" * len(cols)]
    aims = ["≥ 12", "", "≤ −9", "", "", "≤ 5", "> 1", "≤ 10 mA", "", ""]
    for (label, fn), aim in zip(rows, aims):
        tab.append(f"| {label} | {aim} | " + " | ".join(fn(c[k]) for k in cols) + " |")
    p = ZHAO_REPORTED
    fo = out["fom"]
    tt = c["tt"]
    cmp = ["| | this design, SG13G2 (tt, 27 °C) | Zhao et al., Table 1 (the reference's process, ADS simulation) |",
           "|---|---|---|",
           f"| technology | IHP SG13G2 0.13 um, 1.2 V | the reference's process (Zhao et al.), 1.2 V |",
           f"| BW (GHz) | 3.1-10.6 (band of the figures) | {p['bw']} |",
           f"| S21 (dB) | {fmt(tt['s21_mean_db'])} mean, {fmt(tt['s21_min_db'])}..{fmt(tt['s21_max_db'])} | {p['s21']} (> 20.81) |",
           f"| NF (dB) | {fmt(tt['nf_min_db'])}..{fmt(tt['nf_max_db'])} | {p['nf']} (NFmin 1.721) |",
           f"| S11 (dB) | < {fmt(tt['s11_max_db'])} | {p['s11']} |",
           f"| S22 (dB) | < {fmt(tt['s22_max_db'])} | {p['s22']} |",
           f"| S12 (dB) | < {fmt(tt['s12_max_db'])} | {p['s12']} |",
           f"| K | > {fmt(tt['k_min'])} | {p['k']} |",
           f"| P_D (mW) | {fmt(tt['pdc_mw'])} (with buffer and bias) | 9.6 with buffer (1.548 without) |",
           f"| FOM I, \\|S21\\| as power gain (GHz/mW) | {fo['tt_power']['fom1']:.2f} | {fo['zhao_power']['fom1']:.2f} |",
           f"| FOM II, \\|S21\\| as power gain (GHz/(V·mW)) | {fo['tt_power']['fom2']:.2f} | {fo['zhao_power']['fom2']:.2f} |",
           f"| FOM I, \\|S21\\| as voltage ratio (GHz/mW) | {fo['tt_amplitude']['fom1']:.2f} | {fo['zhao_amplitude']['fom1']:.2f} (its Table 1: 14.9) |",
           f"| FOM II, \\|S21\\| as voltage ratio (GHz/(V·mW)) | {fo['tt_amplitude']['fom2']:.2f} | {fo['zhao_amplitude']['fom2']:.2f} |"]
    corner_fom = ["| corner | FOM I (power) | FOM II (power) | FOM I (voltage ratio) | FOM II (voltage ratio) |",
                  "|---|---|---|---|---|"]
    for k in cols:
        corner_fom.append(f"| {k} | {fo[k + '_power']['fom1']:.2f} | {fo[k + '_power']['fom2']:.2f} | "
                          f"{fo[k + '_amplitude']['fom1']:.2f} | {fo[k + '_amplitude']['fom2']:.2f} |")
    from .sizing import get, vars_for
    at_bound = [f"{v[1]} at its {'upper' if get(s, v) >= v[4] * 0.999 else 'lower'} bound ({get(s, v):.3g})"
                for v in vars_for(s) if get(s, v) >= v[4] * 0.999 or get(s, v) <= v[3] * 1.001]
    misses = []
    for k in cols:
        r = c[k]
        for ok, what in ((r["s21_min_db"] >= 12, f"S21 min {r['s21_min_db']:.2f} dB < 12"),
                         (r["nf_max_db"] <= 5, f"NF max {r['nf_max_db']:.2f} dB > 5"),
                         (r["s11_max_db"] <= -9, f"S11 max {r['s11_max_db']:.2f} dB > -9"),
                         (r["k_min"] > 1, f"K min {r['k_min']:.2f} < 1"),
                         (r["idd_ma"] <= 10, f"I_DD {r['idd_ma']:.2f} mA > 10")):
            if not ok:
                misses.append(f"{what} at {k}")
    hp = out.get("hand_point")
    hand = (f"S21 {hp['s21_min_db']:.2f}..{hp['s21_max_db']:.2f} dB, NF ≤ {hp['nf_max_db']:.2f} dB, "
            f"S11 ≤ {hp['s11_max_db']:.2f} dB, S22 ≤ {hp['s22_max_db']:.2f} dB, {hp['idd_ma']:.2f} mA "
            f"(derived: " + ", ".join(f"{k} {v:g}" for k, v in hp["derived"].items()) + ")") if hp else "not run"
    text = DOC_TEMPLATE.format(hand=hand, misses="; ".join(misses) or "none at tt, slow_hot or fast_cold", bounds="; ".join(at_bound) or "none",
        corners="\n".join(tab), compare="\n".join(cmp), corner_fom="\n".join(corner_fom),
        sizing=_sizing_table(s), iref=s["iref"] * 1e6,
        check_run=out.get("check_run", "?"), v2_note=_v2_note(s, out))
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)
    return text


DOC_TEMPLATE = """# lna_nc — the sized comparison design of issue 2 (Zhao et al. on SG13G2)

Generated by `python -m shuntpeak report lna_nc` from `shuntpeak/blocks/lna_nc/results.json`;
`tests/test_lna_nc.py` re-measures tt and checks these numbers. Sizing:
`python -m shuntpeak size lna_nc` (`shuntpeak/blocks/lna_nc/sizing.py`), netlist:
`shuntpeak/blocks/lna_nc/lna_nc.cir.j2` → `.subckt lna_nc in out vdd gnd iref`.

## Topology (interpretation of Zhao et al. — its Fig. 1 is missing from the text copy)

Zhao et al. describe, in words, the circuit of their Fig. 1; the figure itself is not in
the text copy of Zhao et al., so the netlist follows the text of Secs. 2.1-2.3:

- **T-match input (Sec. 2.1, eqs. 3-4)**: `in` → Cin (DC block) → series spiral **L1** → node B
  (source of M1); from B a shunt **Ls** in series with **Rs** (rsil) to ground, which also carries
  M1's DC current. Rp = Rs + (ωLs)²/Rs in parallel with the CG input resistance sets 50 Ω.
- **M1 common gate** (gate at AC ground by Cb1), drain = node A, load R1 + La to node D.
- **Current reuse (Sec. 2.3, Fig. 4a)**: CS **M2** sits on top of M1: its source is node D (AC
  ground by Cd) and its DC current is M1's. A drives M2's gate through the series-resonant
  **Lg-Cg** (bandwidth extension, as the paper says); M2's gate is DC-biased from node G via Rf2.
- **Noise cancelling (Sec. 2.2)**: node B also drives CS **M4** (through Cc4), cascoded by **M3**
  (gate at vdd; "the phase at node C does not change after M3"). M1's channel noise is in anti-phase
  at A and B, so after the two inverting paths (M2, M4) it cancels at G, while the signal adds.
- Summing node **G**: spiral **LL** in parallel with **RL** to vdd (the paper's L_L "to improve the
  gain flatness"); parallel, not series, so G sits at vdd and M1+M2 have headroom at 1.2 V.
- **Buffer**: the paper's LNA needs an output buffer to drive 50 Ω (9.6 mW with it, 1.548 mW
  without; the buffer circuit is not described). Here it is a **common-source stage M5** (gate
  AC-coupled from G through the series-peaking spiral **Lp** and Cc5, biased as a mirror of Mb0),
  with drain load **Ro + Lo** (rsil + spiral) to vdd that sets the 50 Ω output match; DC-blocked by
  Co. A source follower was tried first: it loses ~6-7 dB into 50 Ω at this current (S21 min
  6.1 dB at tt), the CS stage gains gm5·(Ro ∥ 50 Ω). Its current is counted in P_D.
- Not reproduced: the paper's self-body-bias of M1 (SG13G2's lv NMOS has no isolated p-well here).

**Bias**: one reference current `iref` = {iref:.0f} µA, fed by the bench from vdd *into* the pin
(diode-connected NMOS Mb0). M4 and the buffer M5 mirror Mb0 (gates fed through Rb4, Rb5); an NMOS→PMOS mirror (Mn1, Mp0, Mp1) feeds the
M1 replica Mr1 + Rr1 (Rr1 = Rs × M1/Mr1) that sets M1's gate. The bench's iref is drawn from the
1.2 V supply and is included in I_DD.

Inside the block: sg13_lv_nmos/pmos (rfmode=1 on the RF devices, each as m parallel single-finger
instances so the gate resistance scales as in layout), rppd/rsil, cap_cmim, and spirals from
`shuntpeak.spiral` only. All inductors are drawn-geometry spiral models.

{v2_note}

## Sizing

Hand sizing (`sizing.hand`) from the characterised unit device (ngspice DC/AC of a 2 µm finger) and
the paper's equations: eq. (2) for the CG input resistance, eqs. (3)-(4) for Ls (resonant with the
capacitance at B at f0 = √(3.1·10.6) GHz) and Rs (Rp ∥ R_M1 = 50 Ω), a constant-k half section for
L1, the noise-cancelling balance gm4·R_B = gm2·|Z_A|, Lg-Cg resonant at f0, LL ∥ RL ∥ C_G with
Q = f0/BW, La = 0.4·R1²·C_A (shunt peaking), Ro ≈ 60 Ω for the output match, Lp resonant with
Cgs5 at 10.6 GHz. The hand point, measured on the same bench at tt: {hand}.
It falls short mainly because the fT of SG13G2 lv NMOS at the ~50 µA/µm the mirrors set is only
~20-30 GHz (measured: Cgg ≈ 1.8 fF/µm, gm ≈ 0.2-0.35 mS/µm) and the hand estimates of the node
capacitances are crude; the refinement fixes the values, not the topology.

How the committed sizing was reached (all runs on the same bench, tt, `quick=True`, no two-tone):
1. scipy Nelder-Mead from the hand point with a source-follower buffer: S21 6.2..14.1 dB,
   NF ≤ 5.4 dB, 9.5 mA (commit fde23e8). The node voltages showed the SF losing ~7 dB and the
   summing node G (parallel LL ∥ RL ∥ C_G) limiting the top of the band; the `.noise`
   contributions showed M1's noise cancelled (< 1 %) and M4, R1, M2 and the source dominating.
2. Two changes of circuit, for those reasons: CS output stage instead of the SF, and the series
   spiral Lp between G and the buffer gate (π section). That gave S21 12.4..19.1 dB, NF ≤ 5.2 dB.
3. Nelder-Mead again from there (`python -m shuntpeak size lna_nc --start <that yaml> --method nm
   --evals 1500`; the cost rewards S21 min, penalises S21 < 12.5 dB, NF > 4.8 dB, S11/S22 > −10 dB,
   K < 1.05, I_DD > 9.5 mA). `--method de` (differential evolution, parallel) was run alongside
   and did not do better in the time available.
4. A short corner-aware polish: `python -m shuntpeak size lna_nc --start current --method nm
   --evals 400 --corners tt,ss/wcs/wcs/85,ff/bcs/bcs/-40` (cost at tt plus guards on the worst corner: S21 ≥ 12 dB,
   S11/S22 ≤ −9.5 dB, K > 1.05, NF ≤ 5.5 dB). It moved slow_hot S11 from −9.24 to −9.50 dB.

Reproducibility check: in the final topology, `python -m shuntpeak size lna_nc --start hand
--method nm --evals 2000 --out <file>` (hand point straight into Nelder-Mead, about 10 min here)
reached S21 14.36..18.54 dB, NF ≤ 4.80 dB, S11 ≤ −10.7 dB, S22 ≤ −10.1 dB, 9.30 mA at tt: the same
class of result, less flat than the committed sizing (not committed).

Device sizes, derived values (Rr1 = Rs·M1/Mr1, M3 = M4) and spiral geometries:

{sizing}

## Measured figures (project bench `shuntpeak.rfbench.measure`, quick=False)

NF is the IEEE noise figure from `.noise` with an explicit 50 Ω source, referred to 290 K whatever
the circuit temperature. K and μ over the bench's 0.1-30 GHz sweep.

{corners}

![S21, S11/S22, NF](img/lna_nc.png)

Figures from the `check lna_nc` run `build/lna_nc/schematic/{check_run}` (full sweeps, two-tone
included); `python -m shuntpeak report lna_nc` refuses without one.

## Comparison with Zhao et al. (its Table 1) and FOM

FOM by Khavari et al. eqs. (34)-(35): FOM I = S21·BW(GHz)/((NF_abs_min − 1)·P_D(mW)), FOM II = FOM I / VDD.
Taken here: **S21 = the in-band mean of S21 in dB** (Zhao et al.'s "average power gain"; for
Zhao et al. its 22.297 dB), converted to linear; **NF_abs_min = 10^(NF_min/10)** with NF_min the
lowest in-band NF (Zhao et al.: its NFmin 1.721 dB); BW = 7.5 GHz (3.1-10.6) for both; P_D from the
1.2 V supply including buffer and bias (Zhao et al.: 9.6 mW with buffer); VDD = 1.2 V.

Units check: Khavari et al. do not say whether |S21| is a voltage ratio or a power ratio. Their own
Table 1 entry (18.08 dB, 1-12.2 GHz, NF 3.6 dB, 11.3 mW → 6.3) is reproduced only with |S21| as a
*voltage* ratio (8.02·11.2/(1.29·11.3) = 6.2); as a power ratio it would be 49. Zhao et al.'s own
FOM (its eq. 6) uses the *average* NF: 13.0·7.5/((1.647 − 1)·9.6) = 15.7 ≈ its 14.9, again the
voltage-ratio reading. The specification asks for the linear power gain, so both readings are given, each
with NF_abs_min as eqs. (34)-(35) say, for both designs; compare like with like.

{compare}

FOM at the corners:

{corner_fom}

Zhao et al.'s numbers are ADS simulations with the foundry's RF models and, judging from the text,
without layout parasitics; ours are ngspice with SG13G2 PSP models and drawn-spiral models (with
substrate loss) — no layout parasitics either.

## Not done / caveats

- No layout, no post-layout figures; the spirals' area is large (see the sizing table).
- Refinement variables that ended on a bound of the search box: {bounds}. The inductors at the
  upper bound mean more inductance would still help (at more area and lower SRF); Lg at its lower
  bound means the Lg-Cg series resonance of the paper does little here (Cg acts as a coupling cap).
- The paper's self-body-bias of M1 is not reproduced.
- Aims missed: {misses}. These are the figures the sizing reaches, not adjusted.
- μ stays just above 1 (1.01-1.02): its minimum is at the ends of the 0.1-30 GHz sweep where
  |S11| and |S22| approach 1 (DC blocks, spirals); K stays above 10.
"""
