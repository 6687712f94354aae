"""Issue 8 PVT study: which structural change inside the brief's architecture closes the LNA's
last rows (NF at ss/wcs/wcs/85, S11 at ff/wcs/wcs/-40, current at ff/bcs/typ/85, S21 at
ss/wcs/bcs/85/1.14)?

Each candidate is a change of the committed sizing (and/or of the bias cell feeding iref, and/or
of a spiral's drawn width) evaluated with the check's benches (as sizing.evaluate does, on full grids: sp,
.noise and an op deck, iref from the bias cell's transistor-level netlist) at tt and the four
worst corners. The table gives each row's margin (dB or mA, + = pass) against its limit at the
corner where it binds, and the worst margin of the four. The benches run the check's full grids
(300 sp points, 76 noise points), without the two-tone test.

Run: .venv/bin/python -m shuntpeak.blocks.lna.study_pvt [--only a,b] [--out build/lna_study_pvt]
Results go to <out>/results.json (build/); --record NOTE writes study_pvt.json beside this file,
which report.py renders into docs/lna.md ("PVT study: what closes what").
"""
from __future__ import annotations

import argparse
import copy
import json
import time
from pathlib import Path

from ... import pdk, spice
from . import measure, netlist

CORNERS = {
    "tt": pdk.TT,
    "nf": pdk.parse_corner("ss/wcs/wcs/85"),
    "s11": pdk.parse_corner("ff/wcs/wcs/-40"),
    "idd": pdk.parse_corner("ff/bcs/typ/85"),
    "s21": pdk.parse_corner("ss/wcs/bcs/85/1.14"),
}
# the row judged at each worst corner: (result key, kind, limit)
ROW = {"nf": ("nf_max_db", "max", 5.0), "s11": ("s11_max_db", "max", -9.0),
       "idd": ("idd_ma", "max", 10.0), "s21": ("s21_min_db", "min", 12.0)}
TT_ROWS = {"s21_min_db": ("min", 12.0), "nf_max_db": ("max", 5.0), "s11_max_db": ("max", -9.0),
           "s22_max_db": ("max", -10.0), "idd_ma": ("max", 10.0)}


def margin(v, kind, lim):
    return (v - lim) if kind == "min" else (lim - v)


def _scale(sec, name, f):
    def fn(s):
        if sec == "mos":
            s["mos"][name]["w"] *= f
        else:
            s[sec][name] *= f
    return fn


def _mos(name, **kw):
    return lambda s: s["mos"][name].update(**kw)


def _chain(*fns):
    def fn(s):
        for f in fns:
            f(s)
    return fn


def _bias_mix(frac_rsil, total=1.0):
    """Bias cell core R = Rs (rppd) + Rt (rsil) with rsil fraction frac_rsil; total scales the
    sum (1.0: the committed 3485 ohm, ilna ~100 uA at tt)."""
    def fn(b):
        tot = (b["res"]["Rs"] + b["res"]["Rt"]) * total
        b["res"]["Rs"], b["res"]["Rt"] = tot * (1 - frac_rsil), tot * frac_rsil
        b["res_w"]["Rs"] = min(b["res_w"]["Rs"], 0.5 if frac_rsil > 0.5 else 1.0)
    return fn


RSH_RPPD = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}    # cornerRES.lib rppd sheet (ohm/sq)


def _oracle(b):
    """ORACLE (study only, not a design): an ideal current source instead of the bias cell, at
    the current the committed cell gives at that corner times (R/R_typ)^b of rppd: b = 0 is the
    constant-gm cell (1/(mu R^2)), b = 1 a 1/(mu R) law, b = 2 a law with the cell's MOS and
    temperature dependence but none on the resistor corner. Tells what a reference with less
    resistor dependence would buy before any kit circuit is drawn for it."""
    return ("oracle", b)


# name: (what it tests, LNA sizing change, bias sizing change, spiral width overrides)
VARIANTS = {
    "base": ("committed sizing (a1c4a41/314ceb0)", None, None, {}),
    # --- the reference the LNA takes (bias cell core resistor mix; same sum at typ) ---
    "ref_rppd": ("bias core R all rppd (rsil fraction 0.65 -> 0.02)", None, _bias_mix(0.02), {}),
    "ref_rsil": ("bias core R mostly rsil (0.65 -> 0.85)", None, _bias_mix(0.85), {}),
    "orc_b1": ("ORACLE ideal iref = cell's x (R/R_typ)^1 (a 1/(mu R) reference)", None, _oracle(1.0), {}),
    "orc_b2": ("ORACLE ideal iref = cell's x (R/R_typ)^2 (no resistor-corner dependence)", None,
               _oracle(2.0), {}),
    "orc_b2+rf2": ("ORACLE b = 2 with RF2 x0.8", _scale("res", "RF2", 0.8), _oracle(2.0), {}),
    "orc_b2+rf2+mb": ("ORACLE b = 2 with RF2 x0.8, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("mos", "Mb", 0.94)), _oracle(2.0), {}),
    "orc_b2+rf2+cf2": ("ORACLE b = 2 with RF2 x0.8, CF2 x1.3",
                       _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3)), _oracle(2.0), {}),
    "orc_b2+rf2+lg": ("ORACLE b = 2 with RF2 x0.8, Lg drawn 12 um",
                      _scale("res", "RF2", 0.8), _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_b1+rf2+mb": ("ORACLE b = 1 with RF2 x0.8, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("mos", "Mb", 0.94)), _oracle(1.0), {}),
    "orc_b2+all": ("ORACLE b = 2 with RF2 x0.8, CF2 x1.3, Lg drawn 12 um, Mb W -6 %",
                   _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94)),
                   _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_b2+all+m1": ("ORACLE b = 2 with RF2 x0.8, CF2 x1.3, Lg 12 um wide at L x0.9, M1 W +10 %, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("mos", "M1", 1.1), _scale("ind", "Lg", 0.9)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_m1_lg0.8_rf20.8": ("ORACLE b = 2 with M1 W +10 %, Lg 12 um wide at L x0.8, RF2 x0.8, CF2 x1.3, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("mos", "M1", 1.1), _scale("ind", "Lg", 0.8)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_m1_lg0.8_rf20.65": ("ORACLE b = 2 with M1 W +10 %, Lg 12 um wide at L x0.8, RF2 x0.65, CF2 x1.3, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.65), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("mos", "M1", 1.1), _scale("ind", "Lg", 0.8)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_m1_lg0.7_rf20.8": ("ORACLE b = 2 with M1 W +10 %, Lg 12 um wide at L x0.7, RF2 x0.8, CF2 x1.3, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("mos", "M1", 1.1), _scale("ind", "Lg", 0.7)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_m1_lg0.7_rf20.65": ("ORACLE b = 2 with M1 W +10 %, Lg 12 um wide at L x0.7, RF2 x0.65, CF2 x1.3, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.65), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("mos", "M1", 1.1), _scale("ind", "Lg", 0.7)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_m1_lg1.1_rf20.8": ("ORACLE b = 2 with M1 W +10 %, Lg 12 um wide at L x1.1, RF2 x0.8, CF2 x1.3, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("mos", "M1", 1.1), _scale("ind", "Lg", 1.1)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_m1_lg1.2_rf20.8": ("ORACLE b = 2 with M1 W +10 %, Lg 12 um wide at L x1.2, RF2 x0.8, CF2 x1.3, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("mos", "M1", 1.1), _scale("ind", "Lg", 1.2)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "orc_all_lg1.1": ("ORACLE b = 2 with RF2 x0.8, CF2 x1.3, Lg 12 um wide at L x1.1, Mb W -6 %",
                      _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("mos", "Mb", 0.94),
                             _scale("ind", "Lg", 1.1)),
                      _oracle(2.0), {"Lg": (12.0, 2.1)}),
    "m1+lg": ("M1 W +10 %, Lg x0.9 (committed bias cell)",
              _chain(_scale("mos", "M1", 1.1), _scale("ind", "Lg", 0.9)), None, {}),
    "kit_a": ("kit only: bias core all rppd, RF2 x0.8, CF2 x0.8, Lg 12 um, Rb5 +15 %",
              _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 0.8), _scale("res", "Rb5", 1.15)),
              _bias_mix(0.02), {"Lg": (12.0, 2.1)}),
    "kit_b": ("kit only: bias core all rppd, RF2 x0.8, CF2 x0.8, Lg 12 um, Rb5 +15 %, Mb W +5 %",
              _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 0.8), _scale("res", "Rb5", 1.15),
                     _scale("mos", "Mb", 1.05)),
              _bias_mix(0.02), {"Lg": (12.0, 2.1)}),
    "kit_c": ("kit only: committed cell, RF2 x0.8, CF2 x0.8, Lg 12 um",
              _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 0.8)), None, {"Lg": (12.0, 2.1)}),
    "kit_rf2+lg+cf2": ("kit only: RF2 x0.8, CF2 x1.3, Lg drawn 12 um (committed bias cell)",
                       _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3)), None, {"Lg": (12.0, 2.1)}),
    "kit_rppd+rf2+lg": ("kit only: bias core all rppd, RF2 x0.8, CF2 x1.3, Lg drawn 12 um, Rb5 +10 %",
                        _chain(_scale("res", "RF2", 0.8), _scale("cap", "CF2", 1.3), _scale("res", "Rb5", 1.1)),
                        _bias_mix(0.02), {"Lg": (12.0, 2.1)}),
    "ref_more": ("bias core R -5 % (ilna ~ +10 %)", None, _bias_mix(0.65, 0.95), {}),
    # --- M1 geometry (rfmode=1 gate resistance falls as W/ng^2) ---
    "m1_ng36": ("M1 36 fingers at the same W (Rg /1.9)", _mos("M1", ng=36), None, {}),
    "m1_l015": ("M1 L 0.13 -> 0.15 um (same W)", _mos("M1", l=0.15), None, {}),
    "m1_w+10": ("M1 W +10 % (same fingers)", _scale("mos", "M1", 1.1), None, {}),
    # --- bias resistors on the signal path ---
    "rb_x3": ("Rb1 and Rb3 x3 (rppd, 0.5 um)", _chain(_scale("res", "Rb1", 3), _scale("res", "Rb3", 3)),
              None, {}),
    "rb2_x3": ("Rb2 x3 (M4 gate from vdd)", _scale("res", "Rb2", 3), None, {}),
    # --- Lg Q ---
    "lg_w12": ("Lg drawn 12 um wide (was 8)", None, None, {"Lg": (12.0, 2.1)}),
    "lg_w16": ("Lg drawn 16 um wide (was 8)", None, None, {"Lg": (16.0, 2.1)}),
    # --- share of current between the stages ---
    "mb_-8": ("Mb W -8 % (M1/M3 current +8 %)", _scale("mos", "Mb", 0.92), None, {}),
    "rb5_+15": ("Rb5 +15 % (buffer current -13 %)", _scale("res", "Rb5", 1.15), None, {}),
    "share": ("Mb W -8 % and Rb5 +25 % (current from buffer to M1/M3)",
              _chain(_scale("mos", "Mb", 0.92), _scale("res", "Rb5", 1.25)), None, {}),
    # --- RF2/CF2 shaping (S11 at cold-fast) ---
    "cf2_x0.7": ("CF2 x0.7", _scale("cap", "CF2", 0.7), None, {}),
    "cf2_x1.4": ("CF2 x1.4", _scale("cap", "CF2", 1.4), None, {}),
    "rf2_x1.2": ("RF2 x1.2", _scale("res", "RF2", 1.2), None, {}),
    "rf2_x0.8": ("RF2 x0.8", _scale("res", "RF2", 0.8), None, {}),
    "rf1_x1.1": ("RF1 x1.1", _scale("res", "RF1", 1.1), None, {}),
}


def evaluate(s: dict, run_dir: Path, corner) -> dict:
    """sizing.evaluate with the check's full sp/noise grids (300 sp points, 76 noise points):
    the quick grids miss S11's worst point at ff/wcs/wcs/-40 by 0.25 dB."""
    from ... import rfbench
    nl0 = netlist.build(s)
    nl = measure.biased(nl0)
    r = rfbench.measure(nl.text, "lna", corner, run_dir, nl.sizing["iref"], quick=False, iip3=False)
    spice.run(measure.op_deck(nl0, corner), Path(run_dir) / "op", "op")
    op = measure.read_op(Path(run_dir) / "op" / "op.txt")
    r["hr_min_v"] = min(measure.headroom(op).values())
    r["idd_ma"] = op["v"]["ilna"] * 1e3
    r["iref_ua"] = op["ids"]["mb"] * 1e6
    for d, i in op["ids"].items():
        r[f"id_{d}_ma"] = i * 1e3
    return r


def _oracle_base(out: Path) -> dict:
    """The committed bias cell's ilna (A) at each study corner (from the base run)."""
    res = json.loads((out / "results.json").read_text())
    return {c.name: res["base"]["corners"][k]["iref_ua"] * 1e-6 for k, c in CORNERS.items()}


ORACLE_BASE: dict = {}


# ORACLE grid: b = 2 reference, Lg drawn 12 um, Mb W x mb, RF2 x rf2, CF2 x cf2
for _mb in (0.94, 0.90):
    for _rf2 in (0.8, 0.7):
        for _cf2 in (1.0, 0.8):
            VARIANTS[f"og_mb{_mb}_rf2{_rf2}_cf2{_cf2}"] = (
                f"ORACLE b = 2, Lg 12 um, Mb W x{_mb}, RF2 x{_rf2}, CF2 x{_cf2}",
                _chain(_scale("mos", "Mb", _mb), _scale("res", "RF2", _rf2), _scale("cap", "CF2", _cf2)),
                _oracle(2.0), {"Lg": (12.0, 2.1)})


def run_variant(name: str, out: Path) -> dict:
    from ..bias import measure as bm, netlist as bn
    desc, f_lna, f_bias, ws = VARIANTS[name]
    s = copy.deepcopy(netlist.load_sizing())
    if f_lna:
        f_lna(s)
    ws_old = dict(netlist.SPIRAL_WS)
    cell_old = measure.bias_cell
    try:
        netlist.SPIRAL_WS.update(ws)
        if isinstance(f_bias, tuple):
            pass
        elif f_bias:
            b = copy.deepcopy(bn.load_sizing())
            f_bias(b)
            measure.bias_cell = lambda: bm.for_lna(bn.build(sizing=b))
        t0 = time.time()
        rec = {"desc": desc, "corners": {}}
        for key, c in CORNERS.items():
            if isinstance(f_bias, tuple):
                i0 = ORACLE_BASE[c.name] * (RSH_RPPD[c.res] / RSH_RPPD["typ"]) ** f_bias[1]
                measure.bias_cell = (lambda i0=i0: (
                    f".subckt bias_oracle vdd gnd iref\nIor vdd iref dc {i0:.6e}\n.ends bias_oracle\n",
                    "bias_oracle"))
                rec.setdefault("iref_set_ua", {})[key] = i0 * 1e6
            r = evaluate(s, out / name / c.name, c)
            rec["corners"][key] = {k: v for k, v in r.items() if isinstance(v, float)}
        rec["runtime_s"] = time.time() - t0
    finally:
        netlist.SPIRAL_WS.clear()
        netlist.SPIRAL_WS.update(ws_old)
        measure.bias_cell = cell_old
    m = {k: margin(rec["corners"][k][row], kind, lim) for k, (row, kind, lim) in ROW.items()}
    rec["margins"] = m
    rec["worst"] = min(m.values())
    rec["tt_margins"] = {k: margin(rec["corners"]["tt"][k], kind, lim) for k, (kind, lim) in TT_ROWS.items()}
    rec["hr_min_v"] = min(r["hr_min_v"] for r in rec["corners"].values())
    return rec


def table(results: dict) -> str:
    head = ("| candidate | NF ss/wcs/wcs/85 | S11 ff/wcs/wcs/-40 | I ff/bcs/typ/85 | S21 ss/wcs/bcs/85/1.14 "
            "| worst | tt S21 / NF / S11 / I | min V_DS−V_dsat |\n|---|---|---|---|---|---|---|---|")
    rows = [head]
    for name, r in results.items():
        c, m = r["corners"], r["margins"]
        t = c["tt"]
        rows.append(
            f"| `{name}`: {r['desc']} | {c['nf']['nf_max_db']:.2f} ({m['nf']:+.2f}) "
            f"| {c['s11']['s11_max_db']:.2f} ({m['s11']:+.2f}) | {c['idd']['idd_ma']:.2f} ({m['idd']:+.2f}) "
            f"| {c['s21']['s21_min_db']:.2f} ({m['s21']:+.2f}) | {r['worst']:+.2f} "
            f"| {t['s21_min_db']:.2f} / {t['nf_max_db']:.2f} / {t['s11_max_db']:.2f} / {t['idd_ma']:.2f} "
            f"| {r['hr_min_v'] * 1e3:.0f} mV |")
    return "\n".join(rows)


RECORD = Path(__file__).with_name("study_pvt.json")
KEEP = ("nf_max_db", "s11_max_db", "idd_ma", "s21_min_db", "s22_max_db", "iref_ua", "hr_min_v")


def write_record(results: dict, note: str, path: Path = RECORD) -> None:
    """The figures docs/lna.md quotes (per candidate: the binding row at each corner, tt, iref)."""
    rec = {"note": note, "variants": {}}
    for n in VARIANTS:
        if n not in results:
            continue
        r = results[n]
        rec["variants"][n] = {
            "desc": r["desc"], "margins": {k: round(v, 3) for k, v in r["margins"].items()},
            "worst": round(r["worst"], 3), "hr_min_v": round(r["hr_min_v"], 4),
            "corners": {k: {q: round(c[q], 3) for q in KEEP if q in c} for k, c in r["corners"].items()}}
    path.write_text(json.dumps(rec, indent=1) + "\n")


def section_md(path: Path = RECORD) -> str:
    """docs/lna.md section "PVT study: what closes what" from the committed record."""
    if not path.exists():
        return ""
    rec = json.loads(path.read_text())
    v = rec["variants"]
    tab = table({n: dict(r, corners=r["corners"]) for n, r in v.items()})
    return SECTION.format(note=rec["note"], table=tab)


SECTION = """## PVT study: what closes what (issue 8)

`python -m shuntpeak.blocks.lna.study_pvt` (shuntpeak/blocks/lna/study_pvt.py; record
shuntpeak/blocks/lna/study_pvt.json) runs each candidate through the check's own sp and `.noise`
benches (full grids, no two-tone test) and an op deck, iref from the bias cell's netlist, at tt
and at the four corners where the rows miss; `base` reproduces `check lna` there exactly
(NF 5.34, S11 −8.37 dB, I 10.19 mA, S21 11.41 dB). Each cell: value (margin, + = pass);
"worst" is the least of the four margins. {note}

{table}

Rows marked ORACLE replace the bias cell by an ideal current source (study only, never a design):
the cell's own current at that corner times (R_rppd/R_rppd,typ)^b. They ask what a reference
with less resistor-corner dependence would buy before any kit circuit is drawn for it.

What closes what:
- **Supply current (ff/bcs/typ/85)** is the reference's resistor-corner spread: the constant-gm
  cell gives 140 µA there against 94 µA at ss/wcs/wcs/85 (its current goes as 1/(µ·R²), and the
  kit moves rppd, rsil and rhigh the same way: rppd 234/260/286 Ω/sq, rsil 6.02/7/7.98 Ω/sq at
  bcs/typ/wcs), so **no rppd/rsil mix cancels the resistor corner**; the mix only sets the
  temperature slope, and both hot corners (NF's and the current's) move together: all rppd
  buys NF +0.31 dB and S21 +0.84 dB but costs 0.67 mA; more rsil (0.85) gives the current back
  (+0.20 mA) and costs NF 0.10 dB and S21 0.29 dB. A reference with no resistor-corner dependence
  (ORACLE b = 2) closes the current (+1.10 mA) and S21 (+0.31 dB) and brings NF to −0.02 dB.
- **S11 (ff/wcs/wcs/−40)** gets worse with every change that adds current or M1 width at that
  corner (ORACLE b = 2: 78 → 94 µA there, S11 −0.09 dB; M1 W +10 %: −1.41 dB; M1 36 fingers
  at the same W or L = 0.15 µm: −0.85/−1.47 dB, their gate capacitance detunes the Lg match).
  What helps it: RF2 × 0.8 (+0.53 dB, S21 −0.25 dB at ss/wcs/bcs/85/1.14) and Lg drawn 12 µm wide
  (+0.21 dB); raising Lg costs S11 (× 1.1: −0.65 dB on the best ORACLE combination below), lowering
  it does not give back what M1's width costs (× 0.7–0.9 within ±0.2 dB). Rb1/Rb3 × 3 cost 0.47 dB:
  Rb1 is part of the input's real part at the cold-fast corner.
- **NF (ss/wcs/wcs/85)** moves with the current at the hot-slow corner (reference, Mb) and with M1's
  width (+10 %: +0.35 dB), CF2 × 0.7 (+0.15 dB) and RF1 × 1.1 (+0.14 dB), each paid in S11 at
  ff/−40. The bias resistors' noise is not the lever (Rb1/Rb3 × 3: +0.05 dB; Rb2 × 3: +0.02 dB),
  nor is Lg's Q under model v2 (12 µm: −0.05 dB, 16 µm: 0.00 dB) nor M1's gate resistance
  (36 fingers: −0.12 dB, the finger parasitics outweigh Rg).
- **S21 (ss/wcs/bcs/85/1.14)** follows the current at the hot-slow corner: the reference
  (b = 2: +0.90 dB), Mb W −8 % (+0.50 dB, but M2's headroom falls to 12 mV and the current
  misses by 0.82 mA). Moving current from the buffer to M1/M3 (Mb −8 %, Rb5 +25 %) is a wash.

Best found: the ORACLE grid (`og_*`: b = 2, Lg 12 µm, Mb W × 0.90/0.94, RF2 × 0.7/0.8,
CF2 × 0.8/1.0) puts all four rows at −0.05 … +0.03 dB of worst margin: the best,
`og_mb0.9_rf20.8_cf21.0`, NF 4.97 dB (+0.03), S11 −9.13 dB (+0.13), I 9.61 mA (+0.40),
S21 12.19 dB (+0.19). RF2 trades S11 against S21 (× 0.7: S11 +0.5, S21 0.0) and CF2 NF against
S11 (× 0.8: NF +0.1, S11 −0.1 … −0.2): with the current's margin spent on M1/M3 (Mb), the four
rows meet at ≈ 0 dB, not at 0.5 dB, and the 1.14 V rows are not all in the four: the same
candidate has NF 5.13 dB at ss/wcs/bcs/85/1.14 (the vdd set's NF row was 5.50 dB at
ss/wcs/wcs/85/1.14 on the committed sizing). M1 W +10 % on `orc_b2+all` pushes NF to +0.21 but S11
misses by 1.41 dB and no Lg/RF2 setting tried restores it. The best kit-only
combination (bias core all rppd, RF2 × 0.8, CF2 × 0.8, Lg 12 µm, Rb5 +15 %) leaves the current
−0.65 mA and S21 −0.47 dB. **No candidate closes all four rows, none with the 0.5 dB margin**,
so no sizing or netlist change is committed and the full matrix was not re-run. What is left
to try: a kit-level reference without the 1/R² corner dependence (ORACLE b = 2 is its target;
the constant-gm core's R cannot give it), then an SLP re-size with RF2, CF2, Lg's width and
M1 free; even then NF at ss/wcs/wcs/85 sits within ≈ 0.2 dB of its limit in this architecture.
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default=None, help="comma list of variants (default: all)")
    ap.add_argument("--out", default=str(spice.BUILD / "lna_study_pvt"))
    ap.add_argument("--record", default=None, metavar="NOTE",
                    help="write the record study_pvt.json (docs/lna.md quotes it) with this note")
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    names = a.only.split(",") if a.only else list(VARIANTS)
    path = out / "results.json"
    results = json.loads(path.read_text()) if path.exists() else {}
    for n in names:
        if isinstance(VARIANTS[n][2], tuple) and not ORACLE_BASE:
            ORACLE_BASE.update(_oracle_base(out))
        results[n] = run_variant(n, out)
        out.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(results, indent=1))
        r = results[n]
        print(f"{n:10s} worst {r['worst']:+.2f}  " + "  ".join(f"{k} {v:+.2f}" for k, v in r["margins"].items())
              + f"  ({r['runtime_s']:.0f} s)", flush=True)
    print(table({n: results[n] for n in names}))
    if a.record:
        write_record(results, a.record)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
