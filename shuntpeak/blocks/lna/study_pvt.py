"""Issue 8 PVT study: which structural change inside the specification's architecture closes the LNA's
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

Second study (structural changes with kit devices): resistor kinds (RETYPE: a resistor redrawn as
rsil or as an rppd + rsil pair), a resistor-free reference (KitRef, kitref_text), text hooks
(buffer bias from that reference, a clamp on M2's gate). --wide adds the supply corners
(WIDE_CORNERS) and judges each row at every corner; --check SET --only NAME runs the check's own
benches (measure.measure, every spec row) over pvt or vdd on one kit-only candidate's netlist;
--record2 NOTE adds both to the record ("Second study" in docs/lna.md).
"""
from __future__ import annotations

import argparse
import copy
import json
import re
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
# --wide adds the supply corners where the vdd set's rows bind (check --corners vdd on a1c4a41:
# NF 5.50 dB ss/wcs/wcs/85/1.14, S11 -8.21 dB, I 10.60 mA at 1.26 V) and the hot corner where a
# temperature-tracking feedback resistor moves S11's worst point to; every row is then judged at
# every corner evaluated (WIDE_ROWS), not only at the corner where it bound on the committed sizing.
WIDE_CORNERS = {
    "nf_lo": pdk.parse_corner("ss/wcs/wcs/85/1.14"),
    "s11_lo": pdk.parse_corner("ff/wcs/wcs/-40/1.14"),
    "idd_hi": pdk.parse_corner("ff/bcs/typ/85/1.26"),
    "hot": pdk.parse_corner("ss/wcs/bcs/85"),
    "cold_bcs": pdk.parse_corner("ff/bcs/bcs/-40"),
}
WIDE_ROWS = {"nf_max_db": ("max", 5.0), "s11_max_db": ("max", -9.0), "idd_ma": ("max", 10.0),
             "s21_min_db": ("min", 12.0), "s22_max_db": ("max", -10.0)}


def wide_margins(rec: dict) -> dict:
    """Each WIDE_ROWS row's worst value over every corner evaluated: (value, corner key, margin)."""
    out = {}
    for row, (kind, lim) in WIDE_ROWS.items():
        vals = [(margin(c[row], kind, lim), k, c[row]) for k, c in rec["corners"].items() if row in c]
        m, k, v = min(vals)
        out[row] = (v, k, m)
    return out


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


# Resistor kinds (issue 8, second study): the constant-gm reference's R is Rs (rppd) + Rt (rsil),
# 65 % rsil, so gm of the reference-matched device goes as 1/R_ref with rsil's corner spread
# (+-14 %) and TC (+3100 ppm/K); the LNA's own resistors are all rppd (+-10 %, +170 ppm/K). A
# resistor redrawn as rsil, or as a series rppd + rsil pair in the reference's mix, makes it track
# R_ref. RETYPE holds, per resistor, ("rsil", w_um) or ("mix", rsil_fraction, w_rppd, w_rsil);
# the template writes every resistor as rppd, so the candidate's text is rewritten here.
RETYPE: dict = {}


def retype(nl, kinds: dict):
    """The netlist nl with the named resistors redrawn as kinds[name] at the same typical value."""
    from ...passives import res_geometry
    text = nl.text
    for name, k in kinds.items():
        if name.startswith("_"):
            continue
        R = nl.sizing["res"][name]
        pat = re.compile(rf"^X{name} (\S+) (\S+) gnd rppd w=\S+ l=\S+$", re.M)
        m = pat.search(text)
        if not m:
            raise ValueError(f"resistor {name} not found as rppd in the LNA netlist")
        a, b = m.group(1), m.group(2)
        if k[0] == "rsil":
            g = res_geometry("rsil", R, k[1])
            new = f"X{name} {a} {b} gnd rsil w={g['w']}u l={g['l']}u"
        elif k[0] == "mix":
            f, wp, ws = k[1], k[2], k[3]
            gp = res_geometry("rppd", R * (1 - f), wp)
            gs = res_geometry("rsil", R * f, ws)
            new = (f"X{name}p {a} n_{name.lower()}_mix gnd rppd w={gp['w']}u l={gp['l']}u\n"
                   f"X{name}s n_{name.lower()}_mix {b} gnd rsil w={gs['w']}u l={gs['l']}u")
        else:
            raise ValueError(k)
        text = text[:m.start()] + new + text[m.end():]
    return nl.with_text(text, nl.source)


def build_candidate(s: dict):
    """netlist.build(s) with the resistor kinds of RETYPE."""
    nl = netlist.build(s)
    nl = retype(nl, RETYPE) if RETYPE else nl
    if "_hook" in RETYPE:
        nl = nl.with_text(RETYPE["_hook"](nl.text), nl.source)
    return nl


# --- a resistor-free reference for the LNA (kit MOS only), beside or instead of the cell's ilna ---
# An Oguey-type core: MN1/MN2 (K = 8) in weak/moderate inversion set V_s = n*U_T*ln(K) across the
# triode NMOS MN3 (the "resistor"), whose gate is the diode MN5 fed by a copy of the core current:
# I = beta3*(V_x - V_t - V_s/2)*V_s with V_x - V_t = sqrt(2*I/beta5), i.e. I ~ 2*beta3^2/beta5*V_s^2
# ~ mu*Cox*U_T^2: no resistor, so no resistor corner. PMOS mirror units as the bias cell's (24/2 um,
# 4 fingers of 6 um); output MPL `no` fingers of the unit finger. Start-up as the cell's, with MSB
# on vx (the weak-inversion gate n1 sits at 0.1-0.25 V and would not turn MSB on).
KITREF = {"w1": 160.0, "l1": 1.0, "K": 8, "w3": 4.8, "l3": 2.0, "w5": 4.0, "l5": 4.0, "no": 23}


def kitref_text(p: dict, name: str = "lnaref") -> str:
    def u(n, w, l, ng, m, k, d, g, s, b):
        return f"X{n} {d} {g} {s} {b} sg13_lv_{k}mos w={w:g}u l={l:g}u ng={ng} m={m}"
    return "\n".join([
        f".subckt {name} vdd gnd iref",
        u("MPA", 24, 2, 4, 1, "p", "pa", "pa", "vdd", "vdd"),
        u("MPB", 24, 2, 4, 1, "p", "n1", "pa", "vdd", "vdd"),
        u("MPC", 24, 2, 4, 1, "p", "vx", "pa", "vdd", "vdd"),
        u("MPL", 6 * p["no"], 2, p["no"], 1, "p", "iref", "pa", "vdd", "vdd"),
        u("MN1", p["w1"], p["l1"], 8, 1, "n", "n1", "n1", "gnd", "gnd"),
        u("MN2", p["w1"], p["l1"], 8, p["K"], "n", "pa", "n1", "s", "gnd"),
        u("MN3", p["w3"], p["l3"], 1, 1, "n", "s", "vx", "gnd", "gnd"),
        u("MN5", p["w5"], p["l5"], 1, 1, "n", "vx", "vx", "gnd", "gnd"),
        u("MSP", 0.15, 30, 1, 1, "p", "x", "gnd", "vdd", "vdd"),
        u("MSB", 2, 1, 1, 1, "n", "x", "vx", "gnd", "gnd"),
        u("MSC", 2, 0.5, 1, 1, "n", "pa", "x", "gnd", "gnd"),
        f".ends {name}"]) + "\n"


class KitRef:
    """Bias for the LNA: the resistor-free core (kit MOS) with `no` output fingers, plus, when
    cell_fingers > 0, the committed cell's ilna mirror MPL redrawn with that many of its 6 um
    fingers (20 = as committed) on the same iref pin: iref = sum of the two."""
    def __init__(self, no: int, cell_fingers: int = 0, **kw):
        self.p = dict(KITREF, no=no, **kw)
        self.cell_fingers = cell_fingers

    def cell(self):
        from ..bias import measure as bm, netlist as bn
        text = kitref_text(self.p)
        lines = [text, ".subckt lnaref_sum vdd gnd iref", "Xo vdd gnd iref lnaref"]
        if self.cell_fingers:
            b = copy.deepcopy(bn.load_sizing())
            b["mos"]["MPL"].update(w=6.0 * self.cell_fingers / 5, ng=self.cell_fingers // 5 or 1, m=5)
            if self.cell_fingers % 5:
                b["mos"]["MPL"].update(w=6.0 * self.cell_fingers, ng=self.cell_fingers, m=1)
            ctext, cname = bm.for_lna(bn.build(sizing=b, per_finger=False))
            lines = [ctext] + lines + [f"Xc vdd gnd iref {cname}"]
        lines.append(".ends lnaref_sum")
        return "\n".join(lines) + "\n", "lnaref_sum"


# name: (what it tests, LNA sizing change, bias sizing change, spiral width overrides[, resistor kinds])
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
    nl0 = build_candidate(s)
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


# --- resistor kinds (second study): LNA resistors drawn like the reference's R ---
RSIL_W = {"RF1": 0.5, "RF2": 0.5, "Rd2": 1.2, "Rb5": 0.5, "Rd1": 6.0, "Rb1": 0.5, "Rb3": 0.5, "Rb2": 0.5}


def _sil(*names):
    return {n: ("rsil", RSIL_W[n]) for n in names}


def _mixk(frac, *names):
    wp = {"RF1": 0.5, "RF2": 0.5, "Rd2": 2.0, "Rb5": 0.5, "Rd1": 6.0}
    return {n: ("mix", frac, wp.get(n, 0.5), RSIL_W[n]) for n in names}


for _n, _names in {"rf2": ("RF2",), "rf1": ("RF1",), "rf": ("RF1", "RF2"), "rd2": ("Rd2",),
                   "rb5": ("Rb5",), "rd1": ("Rd1",), "rf_rd2": ("RF1", "RF2", "Rd2"),
                   "rf_rd2_rb5": ("RF1", "RF2", "Rd2", "Rb5")}.items():
    VARIANTS[f"rt_{_n}"] = (f"kit: {', '.join(_names)} drawn as rsil (same typical value)", None, None, {},
                            _sil(*_names))
VARIANTS["rt_mix"] = ("kit: RF1, RF2, Rd2 each rppd + rsil in series, rsil 65 % (the reference's mix)",
                      None, None, {}, _mixk(0.65, "RF1", "RF2", "Rd2"))


def _rfk(f1, f2):
    """RF1/RF2 rsil fractions f1, f2 (0: rppd as committed, 1: all rsil, else a series pair)."""
    k = {}
    for n, f in (("RF1", f1), ("RF2", f2)):
        if f >= 1:
            k.update(_sil(n))
        elif f > 0:
            k.update(_mixk(f, n))
    return k


for _f1 in (0.5, 0.75, 1.0):
    for _f2 in (0.0, 1.0):
        VARIANTS[f"rtg_{_f1}_{_f2}"] = (f"kit: RF1 rsil fraction {_f1}, RF2 {_f2}", None, None, {},
                                       _rfk(_f1, _f2))
# small rsil fractions (series pair; the rppd part at 0.5 um must stay >= ~400 ohm, so RF1 <= 0.35)
for _f1 in (0.15, 0.2, 0.25, 0.35):
    for _f2 in (0.0, 0.25, 0.5):
        VARIANTS[f"rtg_{_f1}_{_f2}"] = (f"kit: RF1 rsil fraction {_f1}, RF2 {_f2}", None, None, {},
                                       _rfk(_f1, _f2))
VARIANTS["kr_only"] = ("kit: LNA iref from the resistor-free core alone (23 fingers, ~100 uA at tt)", None,
                       KitRef(23), {})
VARIANTS["kr_half"] = ("kit: iref = cell's ilna at 10 of its 20 fingers + resistor-free core at 12 fingers", None,
                       KitRef(12, 10), {})
VARIANTS["kr_half+rf1"] = ("kit: kr_half with RF1 rsil fraction 0.2", None, KitRef(12, 10), {}, _rfk(0.2, 0.0))
# current from M1/M3 (Mb wider: less mirror ratio) to the buffer (Rb5 lower), with RF1 20 % rsil
for _mb in (1.04, 1.08):
    for _rb5 in (0.85, 0.92, 1.0):
        VARIANTS[f"sh_mb{_mb}_rb5{_rb5}"] = (f"kit: RF1 rsil fraction 0.2, Mb W x{_mb}, Rb5 x{_rb5}",
                                           _chain(_scale("mos", "Mb", _mb), _scale("res", "Rb5", _rb5)),
                                           None, {}, _rfk(0.2, 0.0))
def _kr_buffer(no: int, **kw):
    """Hook: the buffer's bias diode Mb5 fed by the resistor-free core (inside the LNA block, `no`
    output fingers) instead of Rb5 from vdd: the buffer's current loses its 1/R and (VDD - V_GS)
    dependence (the core's supply sensitivity is the mirror's)."""
    p = dict(KITREF, no=no, **kw)

    def hook(text):
        sub = kitref_text(p, "lnaref_buf")
        text = text.replace(".subckt lna in out vdd gnd iref", sub + "\n.subckt lna in out vdd gnd iref", 1)
        new, n = re.subn(r"^XRb5 vdd vb5 gnd rppd w=\S+ l=\S+$", "XKRb vdd gnd vb5 lnaref_buf", text, flags=re.M)
        if n != 1:
            raise ValueError("Rb5 not found")
        return new
    return hook


for _no in (15, 17, 19, 21):
    VARIANTS[f"krb_{_no}"] = (f"kit: buffer bias Mb5 from a resistor-free core in the LNA ({_no} output fingers), "
                              f"RF1 rsil fraction 0.2", None, None, {}, dict(_rfk(0.2, 0.0), _hook=_kr_buffer(_no)))
def _g2_clamp(rg: float = 10e3, n: int = 3, w: float = 1.0, l: float = 1.0, cg: float = 5e-12):
    """Hook: M2's gate from vdd through rg (rppd) and a MIM cg to gnd (its RF ground), clamped by a
    stack of n diode-connected NMOS (w/l um): V_g2 = min(VDD, n*V_GS). The stack's V_GS falls with
    temperature and at the ff corner, so the clamp acts only where the supply current binds
    (ff, hot, high supply): there it lowers M1's V_DS = V_g2 - V_GS2 and so M1's current (DIBL and
    channel-length modulation at L = 0.13 um: 3.7 % per 60 mV), and stays off at ss and cold,
    where NF, S21 and S11 bind."""
    from ...passives import cap_geometry, res_geometry

    def hook(text):
        new, k = re.subn(r"^XM2(\s+)d2 vdd s2 gnd ", r"XM2\1d2 g2c s2 gnd ", text, flags=re.M)
        if k != 1:
            raise ValueError("M2 not found")
        g = res_geometry("rppd", rg, 0.5)
        c = cap_geometry(cg)
        lines = [f"XRg2 vdd g2c gnd rppd w={g['w']}u l={g['l']}u",
                 f"XCg2 g2c gnd cap_cmim w={c['w']}u l={c['l']}u"]
        nodes = ["g2c"] + [f"q{i}" for i in range(1, n)] + ["gnd"]
        for i in range(n):
            lines.append(f"XMq{i + 1} {nodes[i]} {nodes[i]} {nodes[i + 1]} gnd sg13_lv_nmos w={w}u l={l}u ng=1 m=1")
        return new.replace(".ends lna", "\n".join(lines) + "\n.ends lna", 1)
    return hook


for _n, _l in ((3, 1.0), (3, 0.5), (2, 1.0), (2, 4.0), (6, 1.0)):
    VARIANTS[f"g2c_{_n}x{_l}"] = (f"kit: M2 gate from vdd via 10 kohm, 5 pF, clamped by {_n} NMOS diodes 1/{_l} um; "
                                  f"RF1 rsil fraction 0.2", None, None, {},
                                  dict(_rfk(0.2, 0.0), _hook=_g2_clamp(n=_n, l=_l)))
VARIANTS["rt_rb1"] = ("kit: Rb1 drawn as rsil, RF1 rsil fraction 0.2", None, None, {}, dict(_rfk(0.2, 0.0), **_sil("Rb1")))
VARIANTS["rt_rb1h"] = ("kit: Rb1 rsil fraction 0.5, RF1 rsil fraction 0.2", None, None, {},
                       dict(_rfk(0.2, 0.0), **_mixk(0.5, "Rb1")))
def _install_bias(f_bias) -> None:
    """Point measure.bias_cell at a candidate's reference: a kit reference (KitRef), or the bias
    cell with f_bias applied to a copy of its sizing; None leaves the cell as it is. The caller
    restores measure.bias_cell."""
    from ..bias import measure as bm, netlist as bn
    if isinstance(f_bias, KitRef):
        measure.bias_cell = f_bias.cell
    elif f_bias:
        b = copy.deepcopy(bn.load_sizing())
        f_bias(b)
        measure.bias_cell = lambda: bm.for_lna(bn.build(sizing=b, per_finger=False))


def _m2_bulk_on_source(text: str, junction: str) -> str:
    """M2's bulk moved from gnd to its source s2, and `junction` (the element that stands for the
    isolated p-well's junction) added inside the LNA subcircuit."""
    new, k = re.subn(r"^(XM2\s+d2 vdd s2) gnd ", r"\1 s2 ", text, flags=re.M)
    if k != 1:
        raise ValueError("M2 not found")
    return new.replace(".ends lna", f"{junction}\n.ends lna", 1)


def _m2_iso(w: float = 16.0, l: float = 8.0):
    """Hook: M2 in an isolated p-well (kit isolbox: nBuLay under an NWell ring, recognised by the
    kit's LVS as iso_pwell) with its bulk on its source s2: no body effect, so V_GS2 falls and M1's
    V_DS = V_g2 - V_GS2 rises at every supply; the isolbox's p-well/NWell junction (w x l um, NWell
    ring on vdd) loads s2."""
    def hook(text):
        return _m2_bulk_on_source(text, f"XISO2 s2 vdd gnd isolbox w={w}u l={l}u")
    return hook


def _m2_iso_c(c: float = 76e-15):
    """Hook, ORACLE-marked (an ideal capacitor in the block): as _m2_iso, with the isolbox's
    p-well/NWell junction replaced by its capacitance at ~0.8 V reverse bias (cj 0.967 fF/um2,
    cjsw 0.436 fF/um, mj 0.34/0.32 from diodes.lib: 76 fF for 16 x 8 um). The kit's isolbox model
    draws ~0.58 A from vdd in ngspice's op at 85 C (1.2 and 1.26 V; 1.14 V and -40/27 C are sane),
    so the hot corners cannot be run with it."""
    def hook(text):
        return _m2_bulk_on_source(text, f"CISO2 s2 vdd {c:.3e}")
    return hook


VARIANTS["orc_m2_isoc"] = ("ORACLE-C: M2 bulk on its source, isolbox junction as an ideal 76 fF to vdd; RF1 rsil 0.2",
                           None, None, {}, dict(_rfk(0.2, 0.0), _hook=_m2_iso_c()))
VARIANTS["m2_iso"] = ("kit: M2 in an isolated p-well (isolbox 16 x 8 um), bulk on its source; RF1 rsil fraction 0.2 "
                      "(I and V_DS at 85 C/1.2-1.26 V not valid: the isolbox model's op there)",
                      None, None, {}, dict(_rfk(0.2, 0.0), _hook=_m2_iso()))
VARIANTS["orc_b2+rt_rf"] = ("ORACLE b = 2 with RF1, RF2 drawn as rsil", None, _oracle(2.0), {}, _sil("RF1", "RF2"))


def run_variant(name: str, out: Path) -> dict:
    desc, f_lna, f_bias, ws, *kinds = VARIANTS[name]
    kinds = kinds[0] if kinds else {}
    s = copy.deepcopy(netlist.load_sizing())
    if f_lna:
        f_lna(s)
    ws_old = dict(netlist.SPIRAL_WS)
    cell_old = measure.bias_cell
    try:
        netlist.SPIRAL_WS.update(ws)
        RETYPE.clear()
        RETYPE.update(kinds)
        if not isinstance(f_bias, tuple):          # an oracle tuple keeps the cell
            _install_bias(f_bias)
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
        RETYPE.clear()
        measure.bias_cell = cell_old
    m = {k: margin(rec["corners"][k][row], kind, lim) for k, (row, kind, lim) in ROW.items()}
    rec["margins"] = m
    rec["worst"] = min(m.values())
    rec["tt_margins"] = {k: margin(rec["corners"]["tt"][k], kind, lim) for k, (kind, lim) in TT_ROWS.items()}
    rec["hr_min_v"] = min(r["hr_min_v"] for r in rec["corners"].values())
    if len(rec["corners"]) > len(ROW) + 1:
        rec["wide"] = wide_margins(rec)
        rec["worst_wide"] = min(m for _, _, m in rec["wide"].values())
    return rec


def _spec_from_name(name: str) -> str:
    """pdk.Corner.name (ss_wcs_bcs_85C, tt_typ_typ_m40C_1p14V) back to its spec form."""
    p = name.split("_")
    s = f"{p[0]}/{p[1]}/{p[2]}/{p[3][:-1].replace('m', '-')}"
    return s + (f"/{p[4][:-1].replace('p', '.')}" if len(p) > 4 else "")


def check_candidate(name: str, corner_set: str, workers: int, out: Path) -> dict:
    """The check's own path (measure.measure on the candidate's netlist, spec.evaluate over the
    corner set, as `check lna --corners SET` does for the committed netlist) for one kit-only
    variant: its LNA sizing change, resistor kinds, spiral widths and bias cell. Prints the
    verdict table's worst corner per row; writes <out>/summary.json."""
    from ... import spec as spec_mod
    from ...block import Options
    desc, f_lna, f_bias, ws, *kinds = VARIANTS[name]
    if isinstance(f_bias, tuple):
        raise SystemExit(f"{name} holds an ideal element (ORACLE): not checked over the matrix")
    sp = spec_mod.load(Path(__file__).with_name("spec.yaml"))
    ext = list(sp.extremes())
    # the vdd set on a candidate: tt and, at 1.14 and 1.26 V, the committed extremes together with
    # the candidate's own worst corners from its pvt run (when that run exists beside this one)
    pvt_summ = out.parent / f"check_{name}_pvt" / "summary.json"
    if pvt_summ.exists():
        prev = json.loads(pvt_summ.read_text())
        if "extremes" not in prev:      # a summary written before extremes were recorded: from its rows
            res = {d.name: json.loads((d / "rows.json").read_text())
                   for d in pvt_summ.parent.iterdir() if (d / "rows.json").exists()}
            prev["extremes"] = spec_mod.extremes(spec_mod.evaluate(sp, res))
            for e in prev["extremes"]:
                e["corner"] = _spec_from_name(e["corner"])
            pvt_summ.write_text(json.dumps(prev, indent=1))
        for e in prev["extremes"]:
            c = pdk.parse_corner(e["corner"])
            if c not in ext:
                ext.append(c)
    corners = pdk.corner_set(corner_set, ext)
    s = copy.deepcopy(netlist.load_sizing())
    if f_lna:
        f_lna(s)
    ws_old, cell_old = dict(netlist.SPIRAL_WS), measure.bias_cell
    t0 = time.time()
    try:
        netlist.SPIRAL_WS.update(ws)
        RETYPE.clear()
        RETYPE.update(kinds[0] if kinds else {})
        _install_bias(f_bias)
        nl = build_candidate(s)
        (out / "candidate.cir").parent.mkdir(parents=True, exist_ok=True)
        (out / "candidate.cir").write_text(nl.text)
        opts = Options(quick=False, workers=workers, out=out)
        results = measure.measure(nl, corners, opts)
    finally:
        netlist.SPIRAL_WS.clear()
        netlist.SPIRAL_WS.update(ws_old)
        RETYPE.clear()
        measure.bias_cell = cell_old
    verdicts = spec_mod.evaluate(sp, {c.name: results.get(c.name, {}) for c in corners})
    names = {c.name: c.spec for c in corners}
    for v in verdicts:
        v.corner = names.get(v.corner, v.corner)
    worst = {rid: {"value": w.value, "unit": w.row.unit, "corner": w.corner, "margin": w.margin,
                   "passed": w.passed} for rid, w in spec_mod.worst_corners(verdicts).items()}
    summ = {"variant": name, "desc": desc, "corners": corner_set, "n_corners": len(corners),
            "misses": sum(not v.passed for v in verdicts), "wall_s": round(time.time() - t0, 1),
            "worst": worst, "extremes": spec_mod.extremes(verdicts) if len(corners) > 1 else [],
            "misses_by_row": {rid: sum(1 for v in verdicts if v.row.id == rid and not v.passed)
                              for rid in worst}}
    (out / "summary.json").write_text(json.dumps(summ, indent=1))
    print(f"{name} over {corner_set} ({len(corners)} corners, {summ['wall_s']:.0f} s): "
          f"{summ['misses']} row x corner misses")
    for rid, w in worst.items():
        print(f"  {rid:<16} {w['value']:10.4g} {w['unit']:<4} at {w['corner']:<22} margin {w['margin']:+.3g}"
              f"{'' if w['passed'] else '  FAIL'}")
    return summ


def wide_table(results: dict) -> str:
    """Per candidate: each row's worst value over all corners evaluated (--wide), corner, margin."""
    names = {**{k: c.spec for k, c in CORNERS.items()}, **{k: c.spec for k, c in WIDE_CORNERS.items()}}
    head = ("| candidate | NF | S11 | I (mA) | S21 | S22 | worst | min V_DS−V_dsat |\n"
            "|---|---|---|---|---|---|---|---|")
    rows = [head]
    for n, r in results.items():
        if "wide" not in r:
            continue
        cells = [f"{v:.2f} ({m:+.2f}) {names.get(k, k)}" for v, k, m in
                 (r["wide"][q] for q in ("nf_max_db", "s11_max_db", "idd_ma", "s21_min_db", "s22_max_db"))]
        rows.append(f"| `{n}`: {r['desc']} | " + " | ".join(cells) + f" | {r['worst_wide']:+.2f} "
                    f"| {r['hr_min_v'] * 1e3:.0f} mV |")
    return "\n".join(rows)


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


STUDY2 = ["base", "rt_rf1", "rt_rf2", "rt_rf", "rt_rd2", "rt_rb5", "rt_rd1", "rt_rf_rd2", "rt_rf_rd2_rb5", "rt_mix",
          "rtg_0.15_0.0", "rtg_0.2_0.0", "rtg_0.25_0.0", "rtg_0.35_0.0", "rtg_0.15_0.25", "rtg_0.25_0.25",
          "rtg_0.5_0.0", "rtg_0.5_1.0", "ref_rppd", "kr_only", "kr_half", "kr_half+rf1",
          "krb_15", "krb_17", "krb_19", "sh_mb1.04_rb50.85", "sh_mb1.04_rb50.92", "sh_mb1.08_rb51.0",
          "g2c_6x1.0", "g2c_3x1.0", "g2c_3x0.5", "g2c_2x1.0", "rt_rb1", "rt_rb1h", "m2_iso", "orc_m2_isoc",
          "orc_b2", "orc_b2+rt_rf", "og_mb0.9_rf20.8_cf21.0"]


def write_record2(results: dict, note: str, out: Path, path: Path = RECORD) -> None:
    """Adds the second study (--wide: rows judged at every corner evaluated) and the --check
    summaries found under out to the record, keeping the first study's part as it is."""
    rec = json.loads(path.read_text()) if path.exists() else {"note": "", "variants": {}}
    names = {**{k: c.spec for k, c in CORNERS.items()}, **{k: c.spec for k, c in WIDE_CORNERS.items()}}
    s2 = {"note": note, "corners": names, "variants": {}, "checks": {}}
    for n in STUDY2:
        if n not in results or "wide" not in results[n]:
            continue
        r = results[n]
        s2["variants"][n] = {
            "desc": r["desc"], "worst_wide": round(r["worst_wide"], 3), "worst4": round(r["worst"], 3),
            "hr_min_v": round(r["hr_min_v"], 4), "runtime_s": round(r["runtime_s"], 1),
            "wide": {q: [round(v, 3), names.get(k, k), round(m, 3)] for q, (v, k, m) in r["wide"].items()},
            "corners": {names.get(k, k): {q: round(c[q], 3) for q in KEEP if q in c} for k, c in r["corners"].items()}}
    for f in sorted(out.glob("check_*/summary.json")):
        sm = json.loads(f.read_text())
        s2["checks"].setdefault(sm["variant"], {})[sm["corners"]] = {
            k: sm[k] for k in ("desc", "n_corners", "misses", "wall_s", "worst", "misses_by_row") if k in sm}
    rec["study2"] = s2
    path.write_text(json.dumps(rec, indent=1) + "\n")


def wide_table_rec(s2: dict) -> str:
    head = ("| candidate | NF ≤ 5 dB | S11 ≤ −9 dB | I ≤ 10 mA | S21 ≥ 12 dB | worst | min V_DS−V_dsat |\n"
            "|---|---|---|---|---|---|---|")
    rows = [head]
    for n, r in s2["variants"].items():
        cells = [f"{v:.2f} ({m:+.2f}) {k}" for v, k, m in
                 (r["wide"][q] for q in ("nf_max_db", "s11_max_db", "idd_ma", "s21_min_db"))]
        rows.append(f"| `{n}`: {r['desc']} | " + " | ".join(cells) + f" | {r['worst_wide']:+.2f} "
                    f"| {r['hr_min_v'] * 1e3:.0f} mV |")
    return "\n".join(rows)


def checks_table(s2: dict) -> str:
    rows_ = [("s21_min_db", "S21"), ("nf_max_db", "NF"), ("s11_max_db", "S11"), ("idd_ma", "I"),
             ("k_min", "K"), ("mu_min", "μ"), ("s22_max_db", "S22"), ("iip3_dbm", "IIP3"),
             ("s21_flat_db", "S21 flat")]
    out = ["| candidate / set | " + " | ".join(l for _, l in rows_) + " | misses | wall |",
           "|---|" + "---|" * (len(rows_) + 2)]
    for n, sets in s2["checks"].items():
        for cs, sm in sets.items():
            w = sm["worst"]
            cells = [f"{w[q]['value']:.4g} {w[q]['corner']} ({w[q]['margin']:+.3g})" if q in w else "–"
                     for q, _ in rows_]
            out.append(f"| `{n}` {cs} ({sm['n_corners']}) | " + " | ".join(cells)
                       + f" | {sm['misses']} | {sm['wall_s']:.0f} s |")
    return "\n".join(out)


def section_md(path: Path = RECORD) -> str:
    """docs/lna.md section "PVT study: what closes what" from the committed record."""
    if not path.exists():
        return ""
    rec = json.loads(path.read_text())
    v = rec["variants"]
    tab = table({n: dict(r, corners=r["corners"]) for n, r in v.items()})
    text = SECTION.format(note=rec["note"], table=tab)
    if "study2" in rec:
        s2 = rec["study2"]
        text += "\n" + SECTION2.format(note=s2["note"], table=wide_table_rec(s2), checks=checks_table(s2))
    return text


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


SECTION2 = """### Second study: structural changes with kit devices (issue 8)

{note}

#### Which resistor sets what, and what a matched reference can buy (first principles)

The kit's resistor corners (cornerRES.lib) move every kind the same way: rppd 234/260/286 Ω/sq
(bcs/typ/wcs, ±10 %, TC1 +170 ppm/K), rsil 6.02/7/7.98 Ω/sq (±14 %, TC1 +3100 ppm/K). The bias
cell's core resistor is Rs (rppd) + Rt (rsil), 65 % rsil, so the reference goes as 1/(µ·R²) and
gm of a square-law device on it as 1/R: from ss/wcs/wcs/85 (94.0 µA) to ff/bcs/typ/85 (140.1 µA)
the LNA's iref moves ×1.49, which is (286/234)², the resistor corner alone; at a fixed resistor
corner the cell is nearly MOS-flat. Every resistor of the LNA is rppd, and what each one sets:

- **S21** (ss/wcs/bcs/85/1.14): stage 1 is gm1·|Z| with Z mostly L1 (Rd1 is 64 Ω, shunt peaking)
  — no resistor to track; stage 2 is gm3·Rd2, the one factor that is a gm·R product; the
  follower's gain is gm4 against 50 Ω. Only stage 2 tracks a constant-gm reference.
- **S11** (ff/wcs/wcs/−40 and, 0.1 dB behind it, ss/wcs/*/85/1.14): the input of the shunt
  feedback (RF1 ∥ RF2–CF2 around M1–M2 with the L1 load) against 50 Ω, with Lg; both ends bind at
  the wcs resistor corner, where RF is high and gm (∝ 1/R_ref) low.
- **NF** (ss/wcs/wcs/85): gm1 against 50 Ω, plus RF1/RF2's own noise (∝ R_s/RF); Rb1/Rb3/Rb2
  are not the lever (first study: ×3 buys 0.05 dB).
- **I** (ff/bcs/typ/85[/1.26]): iref mirrored into M1/M3 (∝ 1/(µR²)) and the buffer's
  (VDD − V_GS)/Rb5 (∝ 1/R). From 1.2 to 1.26 V it rises 0.41 mA there (M1 +0.19 mA: its V_DS is
  VDD − V_GS2 while the mirror diode Mb sits at V_GS; buffer +0.16 mA; M3 +0.05 mA); the cell's
  iref moves 0.6 %.

So the rows that miss are absolute (50 Ω) or a current, not gm·R products: a reference whose
resistor matches the LNA's (a second, all-rppd core: `ref_rppd`, the LNA sees only its ilna)
keeps gm ∝ 1/R at the corner and only changes the temperature slope (NF +0.31 dB, S21 +0.84 dB at
1.2 V, current −0.67 mA). Matching the other way — the LNA's resistors drawn like the reference
(rsil, or the reference's 65/35 mix) — also leaves the corner (rsil and rppd both go high at wcs)
and tilts with temperature: RF1/RF2 in rsil are 21 % lower at −40 °C and 18 % higher at 85 °C,
which buys NF (+0.32 dB at ss/wcs/wcs/85) and S11 at ff/wcs/wcs/−40 (+0.67 dB) but moves S11's
worst point to the hot-slow corner (−7.32 dB at ss/wcs/bcs/85/1.14): S11 was bound at both
temperature ends. Rd2 in rsil (meant to give stage 2 more gain when hot) loses S21: −0.44 dB at
ss/wcs/bcs/85/1.14 and −0.15 dB at tt; Rb5 in rsil takes buffer current from the hot corners of
both rows (−0.15 mA at ff/bcs/typ/85, −0.44 dB of S21); Rd1 in rsil takes M2 out of saturation
(−3 mV of V_DS − V_dsat). No ratio of the two
kinds cancels the corner: they differ by ±4 % at the corner but by 17 % over 27 → 85 °C, so a
V/R current R_p^a·R_s^b (a + b = −1) corner-free at a = −3.67, b = +2.67 would carry +8300 ppm/K.
A reference without a resistor (`kr_*`: an Oguey-type core, MN1/MN2 in weak inversion across a
triode NMOS gated by a strong-inversion diode, I ∝ µ·C_ox·U_T², kit MOS only) has no resistor
corner but gets a MOS one of nearly the same size and the wrong sign for these rows (its iref at
`kr_only`: 91.2 µA at ss/wcs/wcs/85 against 127.4 µA at ff/bcs/typ/85, ×1.40, where the cell
gives 94.0/140.1 µA, ×1.49; 86.7 µA at ss/wcs/bcs/85/1.14, −5 % for −60 mV, where the cell moves
0.7 %): the current falls to 9.59 mA at ff/bcs/typ/85 (−0.60 mA) but S21 to 10.98 dB at
ss/wcs/bcs/85/1.14 (−0.43 dB) and NF rises 0.14 dB at ss/wcs/wcs/85/1.14. The
constant-gm cell is MOS-flat and resistor-bound; the rows want both flat (ORACLE b = 2), which no
kit reference found here is. Of the current row, 0.41 mA at 1.26 V is the supply's: a
V_th-referenced clamp on M2's gate (`g2c_*`: 10 kΩ from vdd, 5 pF to gnd, a stack of n NMOS
diodes) would hold M1's V_DS down only at the fast-hot corners, but a diode stack's knee is soft
(≈ 90 mV per decade of current per diode): it pulls V_g2 20 mV below vdd at tt/27 and 13 mV at
ss/wcs/bcs/85/1.14 while saving only 0.1 mA at ff/bcs/typ/85/1.26, and the gate network alone
(clamp never on, n = 6) costs 0.11 dB of S21 (V_g2 read from op decks of `g2c_3x1.0`). Rb1 in
rsil (`rt_rb1*`: 7.1 kΩ, a long rsil on M1's gate) costs S11 0.9–1.7 dB at ff/wcs/wcs/−40/1.14. M2 in an isolated
p-well with its bulk on its source (`m2_iso`, kit isolbox: no body effect, M1's V_DS up at every
supply) fixes S11 at the cold corners (−9.31 dB at ff/wcs/wcs/−40, −9.13 dB at 1.14 V) but
moves S11's worst point to ss/wcs/bcs/85/1.14 (−8.13 dB), adds 0.1 mA at tt and costs S21 0.1 dB;
the kit's isolbox model draws ≈ 0.58 A from vdd in ngspice's op at 85 °C (1.2 and 1.26 V: its
idd cells are not a current; 1.14 V, −40 and 27 °C are sane), so it cannot be run over the
matrix; with the junction as an ideal 76 fF instead (`orc_m2_isoc`, ORACLE-marked) the hot rows
agree (S11 −8.42 dB at ss/wcs/bcs/85/1.14, I 10.73 mA at 1.26 V, M2 out of saturation at
ff/bcs/typ/85 by 11 mV): worst −0.73.

#### Candidates over the ten study corners (`--wide`)

`python -m shuntpeak.blocks.lna.study_pvt --wide --only ...` runs the check's sp, `.noise` and op
benches (full grids) at tt, the four corners of the first study and five more: the supply corners
where the vdd set binds (ss/wcs/wcs/85/1.14, ff/wcs/wcs/−40/1.14, ff/bcs/typ/85/1.26), ss/wcs/bcs/85
and ff/bcs/bcs/−40. Each row is judged at **every** one of the ten corners (not only where it bound
on the committed sizing): a change that moves a row's worst point to another corner shows it.
Cell: worst value (margin) corner; "worst" is the least margin of the four rows. Resistors
"as rsil" keep their typical value (rsil 0.5 µm wide, Rd2 1.2 µm, Rd1 6 µm); a "fraction f" is a
series pair, rppd (1 − f)·R + rsil f·R, both 0.5 µm wide.

{table}

#### Full matrix and supply set of the best kit-only candidate

`python -m shuntpeak.blocks.lna.study_pvt --only NAME --check pvt --workers 2` (and `--check vdd`)
runs `measure.measure` — the check's own benches, two-tone included — on the candidate's netlist
over the set and judges every spec row as `check lna` does; the vdd set is tt and, at 1.14 and
1.26 V, the recorded extremes together with the candidate's own worst corners from its pvt run.
Cell: worst value, corner (margin).

{checks}

#### Conclusion: nothing closes; the best kit-only trade-off and what blocks it

**No structural change found with kit devices closes the rows**, neither over the matrix nor over
the supply set. The best kit-only candidate is `rtg_0.2_0.0`: RF1 drawn as a series pair, rppd
500.6 Ω (0.5 × 0.705 µm) + rsil 125.1 Ω (0.5 × 7.83 µm), nothing else changed — a feedback
resistor that tracks temperature a little (−3.9 % at −40 °C, +3.4 % at 85 °C against rppd), which
splits S11's two temperature ends evenly. Over the full matrix it misses 43 row × corners
(committed: 50): NF 5.307 dB at ss/wcs/wcs/85 (16 corners; committed 5.336, 19), S11 −8.51 dB at
ff/wcs/wcs/−40 (24; committed −8.37, 28), the current unchanged at 10.19 mA (ff/bcs/typ/85, 3
corners), S21 12.26 dB (+0.26); the other rows pass as committed (μ 1.046, IIP3 −19.75 dBm
against −19.82). Over the
supply set it leaves S21 11.44 dB (ss/wcs/bcs/85/1.14), NF 5.47 dB (ss/wcs/wcs/85/1.14), S11 −8.34 dB
(ff/wcs/wcs/−40/1.14) and the current 10.60 mA (ff/bcs/typ/85/1.26) — 0.03, 0.03, 0.13 and 0.00
better than the committed 11.41 dB, 5.50 dB, −8.21 dB and 10.60 mA: a step of ~0.1 dB, not a fix,
and not committed.

What blocks it:
1. **The reference's resistor corner.** iref ×1.49 from the wcs to the bcs corner is the whole
   gap between the current row (bcs) and S21/NF (wcs): at a fixed resistor corner the cell is
   MOS-flat. rppd and rsil move together at the corner, so neither matching the LNA's resistors
   to the reference nor the reference to the LNA (both measured above) removes it; a resistor-free
   kit reference trades it for a MOS corner of ×1.40 in the wrong sense. Every sizing or
   resistor-kind move is then zero-sum between I (ff/bcs/85) and S21/NF (ss/wcs/85).
2. **The 1.14 V corners, which a reference cannot reach.** Even the ORACLE (an ideal,
   resistor-corner-free reference with RF2 × 0.8, Lg 12 µm, Mb × 0.9: `og_mb0.9_rf20.8_cf21.0`)
   stays at NF 5.20 dB (ss/wcs/wcs/85/1.14) and S11 −8.86 dB (ff/wcs/wcs/−40/1.14) over the ten
   study corners. With the cascode's gate on vdd, M1's V_DS (VDD − V_GS2) and so its current move
   3.7 % per 60 mV of supply while its mirror diode Mb stays at V_GS (NF +0.16 dB, S11 +0.16 dB
   from 1.2 to 1.14 V at the committed sizing), and M2's gate cannot sit above vdd.

Closing the milestone-1 limits over PVT and supply therefore needs more than a reference or a
resistor kind in this architecture at 1.2 V (the first study's conclusion stands); the limits are
fixed, so that is the open point of issue 8.
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default=None, help="comma list of variants (default: all)")
    ap.add_argument("--out", default=str(spice.BUILD / "lna_study_pvt"))
    ap.add_argument("--record", default=None, metavar="NOTE",
                    help="write the record study_pvt.json (docs/lna.md quotes it) with this note")
    ap.add_argument("--wide", action="store_true",
                    help="also the supply corners and two more (WIDE_CORNERS); rows judged at every corner")
    ap.add_argument("--check", default=None, metavar="SET",
                    help="run the check's benches over a corner set (pvt, vdd, ...) on the one --only variant")
    ap.add_argument("--workers", type=int, default=2, help="simulator processes for --check (default 2)")
    ap.add_argument("--record2", default=None, metavar="NOTE",
                    help="add the second study (--wide results and --check summaries under --out) to the record")
    a = ap.parse_args(argv)
    if a.check:
        if not a.only or "," in a.only:
            raise SystemExit("--check takes exactly one variant in --only")
        check_candidate(a.only, a.check, a.workers, Path(a.out).resolve() / f"check_{a.only}_{a.check}")
        return 0
    if a.wide:
        CORNERS.update(WIDE_CORNERS)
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
              + (f"  | wide {r['worst_wide']:+.2f}: " + "  ".join(
                  f"{q.split('_')[0]} {v:.2f}@{k} {m:+.2f}" for q, (v, k, m) in r["wide"].items())
                 if "wide" in r else "") + f"  ({r['runtime_s']:.0f} s)", flush=True)
    print(table({n: results[n] for n in names}))
    if a.wide:
        print(wide_table({n: results[n] for n in names}))
    if a.record:
        write_record(results, a.record)
    if a.record2:
        write_record2(results, a.record2, out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
