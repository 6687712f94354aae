"""Lumped model of a drawn spiral (v2), computed from the polygons our generator draws.

The spiral is a symmetric octagonal inductor on TopMetal2 with TopMetal1 underpasses,
drawn so that the kit's LVS extracts it as `inductor2` (shuntpeak.layout.spiral). Its
parameters follow the kit's convention: turns `n` (nr_r), width `w`, spacing `s`, and `d`
the inner diameter (flat to flat, inside edge of the innermost turn); the outer diameter is
d + 2·n·w + 2·(n−1)·s.  Method, equations, sources and cross-checks: docs/spiral_model.md.

Model topology (2-π; every element frequency-independent, so it holds past self-resonance):

    la ─ Z/2 ─┬─ Z/2 ─ lb        Z = R0 + jωL0 + Σᵢ (Rᵢ ‖ jωLᵢ)   (series ladder, 4 branches)
     │        m         │        Cs: bridging capacitance la–lb (turn-to-turn + underpasses,
     ├──── Cs ──────────┤            energy-equivalent)
    y/4      y/2       y/4       y = Cox in series with (Csub ‖ Rsub), split ¼ ½ ¼
     └──────── sub ─────┘

Where each number comes from (all from the drawn polygons and the kit's ITF stack):

- L and R(f) (series): the drawn spiral is written to GDS, read back, cut into straight
  strips (shuntpeak.inductance) and solved as a partial-element network: L(DC) is the
  Greenhouse sum of partial inductances between the LA and LB pins; R(f) and L(f) come from
  the same strips split into filaments (skin effect over both faces and the edges, current
  crowding and proximity between turns, TopMetal1 underpasses and TopVia2 arrays included).
  The ladder's Rᵢ ≥ 0 (corner frequencies fixed at 0.5/2.5/12/60 GHz) are the least-squares
  fit of that computed Z(f), R0 = R_dc and ΣLᵢ + L0 = L(DC) exactly.
  Closed forms kept as cross-checks: current sheet (Mohan et al. 1999) and modified Wheeler
  for L; effective conducting perimeter and Kuhn & Ibrahim (2001) current crowding for R.
- Cs = Σ C'(w, s)·l·⟨Δv²⟩ over facing TopMetal2 strips + Σ C_x·Δv² over underpass crossings,
  Δv the potential difference (per volt between the ports) from the partial inductive drops
  along the winding (energy method, Zolfaghari, Chan & Razavi, JSSC 2001).
  C'(w, s) = ε0[ε_ox·t/s + ½(ε_up + ε_ox)·K(k')/K(k)], k = s/(s + w_a + w_b): sidewall plate
  plus the coplanar-strip fringe of the top and bottom faces (w_a, w_b = w, or w/2 for a
  strip that has a neighbour on its other side too); ε_up: air above the 0.4 µm nitride.
  C_x = ε0·ε_ox[1.15·A/h + 1.40(t2/h)^0.222·p_up + 1.40(t1/h)^0.222·p_low] (Sakurai & Tamaru,
  IEEE TED 1983, applied per overlap: area plus the fringe of each edge over the other metal).
- Cox: the winding as a band of width W = n·w + (n−1)·s over the substrate,
  Cox = ε0·ε_ox·P·[1.15·W/H + 2.80·(t/H)^0.222] (Sakurai & Tamaru), P the band's centre
  perimeter, H = 11.63 µm (ITF, TopMetal2 bottom to substrate).
- Csub ‖ Rsub: the substrate under the band as a slab of depth h_eff = d_out/4 (as v1): the
  process spec's 3.75 µm epi layer (20 Ω·cm) over the bulk (RSBLK 50 Ω·cm), εr 11.9
  (SG13G2_os_process_spec.pdf, cited at RHO_SUB below).

Units: SI in the model API (H, Ω, F, Hz); geometry in µm.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import pdk
from .errors import UsageError

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
# Substrate, from the kit's process specification ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/
# SG13G2_os_process_spec.pdf, Rev. 1.2; line numbers of its `pdftotext -layout` text):
# - section 2.13, p. 14, line 648: "Substrate Resistivity RSBLK Ω·cm 37.5 50 62.5" (min/target/max);
# - Fig. 1.1.2, p. 6, lines 176-183 ("BEOL detail cross-section below Metal1 for passive
#   modeling"): epi layer 3750 nm, εr 11.9, 20 Ω·cm, on Si bulk 750 µm, εr 11.9, 50 Ω·cm.
# Not machine-readable in the kit (PDF only), hence typed here with that citation.
EPS_SI = 11.9
RHO_SUB = 0.50     # Ω·m, bulk (RSBLK target; 0.375–0.625 Ω·m between its limits)
RHO_EPI = 0.20     # Ω·m, epi layer
T_EPI = 3.75e-6    # m
TAN = math.tan(math.pi / 8)
# ladder corner frequencies (Hz) and the frequencies of the partial-element solve
LADDER_FC = (0.5e9, 2.5e9, 12e9, 60e9)
PEEC_F = (0.1e9, 0.3e9, 1e9, 2e9, 3.1e9, 5e9, 7e9, 10.6e9, 15e9, 20e9, 30e9, 45e9)
MODEL_VERSION = "v2.0"
# The one switch between the spiral models: design() and everything that gets its spirals from
# it (the LNA's netlist, its benches, its layout) use v2 unless SHUNTPEAK_SPIRAL_MODEL=v1
# (shuntpeak/spiral_v1.py, the model before issue 9) is set in the environment.
MODEL = os.environ.get("SHUNTPEAK_SPIRAL_MODEL", "v2")


class GeometryError(UsageError, ValueError):
    """An impossible or rule-breaking spiral geometry."""


# --- the kit's stack -------------------------------------------------------------------------
@lru_cache(maxsize=1)
def stack() -> dict:
    """TopMetal1/2 thickness, sheet resistance and heights, and the dielectrics around them,
    from the kit's ITF (a conductor sits at the bottom of the dielectric listed above it)."""
    from .inductance import itf
    s = itf()
    c = s["conductors"]
    tm1, tm2 = c["TopMetal1"], c["TopMetal2"]
    diel = s["dielectrics"]

    def er_at(z):
        return next(d[3] for d in diel if d[1] <= z < d[2])
    # below TopMetal2: series combination of the layers down to the substrate
    below = [(min(d[2], tm2["z"]) - d[1], d[3]) for d in diel if d[1] < tm2["z"]]
    h_sub = sum(t for t, _ in below)
    er_sub = h_sub / sum(t / e for t, e in below)
    top = tm2["z"] + tm2["t"]
    above = [d for d in diel if d[1] >= top - 1e-9]
    return {
        "t_tm2": tm2["t"] * 1e-6, "rsh_tm2": tm2["rsh"], "z_tm2": tm2["z"] * 1e-6,
        "t_tm1": tm1["t"] * 1e-6, "rsh_tm1": tm1["rsh"], "z_tm1": tm1["z"] * 1e-6,
        # the v1 keys (now from the embedding convention): oxide TopMetal2 → substrate and
        # TopMetal1 top → TopMetal2 bottom
        "t_ox_sub": h_sub * 1e-6, "t_ox_tm1_tm2": (tm2["z"] - tm1["z"] - tm1["t"]) * 1e-6,
        "er_sub": er_sub,                                  # effective, TopMetal2 → substrate
        "er_gap": er_at(tm2["z"] + tm2["t"] / 2),          # between TopMetal2 lines
        "er_tm12": er_at(tm2["z"] - 1e-3),                 # between TopMetal1 and TopMetal2
        "er_top": above[0][3], "t_top": (above[0][2] - above[0][1]) * 1e-6,  # nitride on TM2
        "er_air": above[1][3] if len(above) > 1 else 1.0,
        "rpv_tv2": s["vias"]["TopVia2"]["rpv"],
    }


@lru_cache(maxsize=1)
def rules() -> dict:
    """TopMetal2 width/spacing rules and the kit's minimum inner diameter (µm).

    Spacing: TM2.b (2.0 µm) for every width.  The deck's TM2.bR (5 µm next to lines wider
    than 5 µm) is applied to TopMetal2 outside the IND marker only
    (rule_decks/beol/5_25_topmetal2.drc: `topmetal2_drw.not(ind_drw)`), and the winding lies
    inside IND; checked by running the deck (docs/spiral_model.md, tests/test_spiral.py)."""
    from .layout.tech import rule       # the kit's drc_rules table, one reader for the package
    return {"w_min": rule("TM2_a"), "s_min": rule("TM2_b"),
            "w_wide": rule("TM2_bR_w"), "s_wide": rule("TM2_bR"),     # outside IND only
            # widest line without slits (Slt.c: 30 µm, checked inside IND too) at the
            # octagon's 135° mitre corners, which are w/cos(22.5°) wide: 27.7 µm (measured:
            # w = 30 fails Slt.c.TM2 at the four diagonal corners); the kit's inductor2 PCell
            # allows up to 30 µm
            "w_max": math.floor(rule("Slt_c") * math.cos(math.pi / 8) * 100) / 100,
            "d_min": 15.48}


# --- closed forms (SI) -----------------------------------------------------------------------
C0 = 299792458.0
ETA0 = 376.730313668


def _KK(k: float) -> float:
    """K(k')/K(k), complete elliptic integrals of the first kind."""
    from scipy.special import ellipk
    return float(ellipk(1 - k * k) / ellipk(k * k))


def microstrip_c(W: float, H: float, T: float, er: float) -> tuple[float, float]:
    """Capacitance per metre (F/m) and effective permittivity of a line of width W and
    thickness T (µm) at height H over a ground plane in a dielectric er, air above:
    Hammerstad & Jensen (IEEE MTT-S 1980) Z0 and ε_eff with their thickness correction;
    C' = √ε_eff/(c0·Z0)."""
    u, t = W / H, T / H
    du1 = t / math.pi * math.log(1 + 4 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))
    dur = 0.5 * (1 + 1 / math.cosh(math.sqrt(max(er - 1, 0.0)))) * du1
    u1, ur = u + du1, u + dur

    def z01(x):
        f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / x) ** 0.7528)
        return ETA0 / (2 * math.pi) * math.log(f / x + math.sqrt(1 + 4 / x ** 2))

    def ee(x):
        a = 1 + math.log((x ** 4 + (x / 52) ** 2) / (x ** 4 + 0.432)) / 49 \
            + math.log(1 + (x / 18.1) ** 3) / 18.7
        b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
        return (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / x) ** (-a * b)
    eeff = ee(ur) * (z01(u1) / z01(ur)) ** 2
    z0 = z01(ur) / math.sqrt(ee(ur))
    return math.sqrt(eeff) / (C0 * z0), eeff


def c_coupling(w: float, s: float) -> float:
    """Mutual capacitance per metre (F/m) between two parallel TopMetal2 lines of width w a gap
    s apart (µm): Garg & Bahl's coupled-microstrip odd/even-mode capacitances (IEEE T-MTT
    27(7), 1979), C_m = (C_odd − C_even)/2, over the substrate at H (ITF, ε_eff of the oxide
    below), air above, plus the sidewall plate ε_gap·t/s of the oxide that fills the gap
    (ITF).  Terms: C_p = ε·W/H, C_f (Hammerstad–Jensen fringe), C_f' (even-mode fringe),
    C_ga = ε0·K(k')/K(k), k = s/(s + 2w) (air above the gap), C_gd = (ε/π)·ln coth(πs/4H) +
    0.65·C_f·(0.02√ε/(s/H) + 1 − ε⁻²) (dielectric below the gap)."""
    st = stack()
    H, T, er = st["t_ox_sub"] * 1e6, st["t_tm2"] * 1e6, st["er_sub"]
    cp = EPS0 * er * w / H
    ct, eeff = microstrip_c(w, H, T, er)
    cf = 0.5 * (ct - cp)
    A = math.exp(-0.1 * math.exp(2.33 - 2.53 * w / H))
    cf2 = cf / (1 + A * (H / s) * math.tanh(8 * s / H)) * math.sqrt(er / eeff)
    cga = EPS0 * _KK(s / (s + 2 * w))
    cgd = EPS0 * er / math.pi * math.log(1 / math.tanh(math.pi * s / (4 * H))) \
        + 0.65 * cf * (0.02 * math.sqrt(er) / (s / H) + 1 - er ** -2)
    side = EPS0 * st["er_gap"] * T / s
    c_even = cp + cf + cf2
    c_odd = cp + cf + cga + cgd + 2 * side
    return 0.5 * (c_odd - c_even)


def c_overlap(area: float, p_up: float, p_low: float) -> float:
    """Capacitance (F) of a TopMetal2 strip over a TopMetal1 strip: overlap area (µm²), lengths
    (µm) of TopMetal2 edges over TopMetal1 (p_up) and of TopMetal1 edges under TopMetal2
    (p_low).  Area term ε·A/h; each edge adds the Hammerstad–Jensen fringe of a line of that
    metal's thickness facing a plane of the other metal a gap h away (air beyond the line,
    which for TopMetal1 stands in for the 6.8 µm of oxide to the substrate): fringe per edge
    ½(C'(w) − ε·w/h) at w = 10·h (the edge of a wide line)."""
    st = stack()
    h = st["t_ox_tm1_tm2"] * 1e6
    er = st["er_tm12"]
    t2, t1 = st["t_tm2"] * 1e6, st["t_tm1"] * 1e6
    wref = 10 * h
    f_up = 0.5 * (microstrip_c(wref, h, t2, er)[0] - EPS0 * er * wref / h)
    f_low = 0.5 * (microstrip_c(wref, h, t1, er)[0] - EPS0 * er * wref / h)
    return (EPS0 * er * area / h + f_up * p_up + f_low * p_low) * 1e-6


def c_line_sub(W: float) -> float:
    """Capacitance per metre (F/m) of a TopMetal2 line (or the winding as a band) of width W
    (µm) to the substrate: Hammerstad–Jensen microstrip over H = TopMetal2 bottom height,
    effective ε of the ITF layers below, air above."""
    st = stack()
    return microstrip_c(W, st["t_ox_sub"] * 1e6, st["t_tm2"] * 1e6, st["er_sub"])[0]


def skin_factor_perimeter(f, w: float, t: float, rho: float):
    """R/R_dc of a w × t strip (µm) with both broad faces and both edges conducting:
    A_eff = 2δₑ(w + t) − 4δₑ², δₑ = δ(1 − e^(−t/2δ)) (Yue–Wong's one-face depth per face,
    extended to the whole perimeter).  A cross-check form; the model uses the filament solve."""
    f = np.maximum(np.asarray(f, float), 1.0)
    d = np.sqrt(rho / (math.pi * f * MU0)) * 1e6
    de = d * (1 - np.exp(-t / (2 * d)))
    return w * t / np.maximum(2 * de * (w + t) - 4 * de * de, 1e-30)


def f_crit_kuhn(w: float, s: float, rsh: float) -> float:
    """Kuhn & Ibrahim (IEEE T-MTT 49(1), 2001): frequency at which current crowding raises
    the inner turns' resistance by 10 %: f_crit = 3.1/(2πμ0)·(W+S)/W²·R_sheet."""
    return 3.1 / (2 * math.pi * MU0) * ((w + s) * 1e-6) / (w * 1e-6) ** 2 * rsh


def r_substrate(h: float, area: float, rho_bulk: float = RHO_SUB) -> float:
    """Resistance (Ω) of the substrate slab of depth h (m) under `area` (m²): the process
    spec's 3.75 µm epi layer (20 Ω·cm) in series with the bulk (RSBLK) below it."""
    t_epi = min(h, T_EPI)
    return (RHO_EPI * t_epi + rho_bulk * max(h - T_EPI, 0.0)) / area


# --- cache of the geometry-derived numbers ------------------------------------------------------
@lru_cache(maxsize=1)
def _source_hash() -> str:
    """Hash of the model's sources as this process loaded them (first call), so that a process
    still running older code never writes its numbers under a newer key."""
    here = Path(__file__).parent
    h = hashlib.sha1(MODEL_VERSION.encode())
    for f in ("spiral.py", "inductance.py", "layout/spiral.py"):
        h.update((here / f).read_bytes())
    return h.hexdigest()[:12]


def _cached(kind: str, n: int, w: float, s: float, d: float, compute) -> dict:
    from .spice import BUILD
    key = f"{kind}_n{n}_w{w:g}_s{s:g}_d{d:g}_{_source_hash()}"
    cache = BUILD / "spiral_cache" / f"{key}.json"
    if cache.is_file():
        try:
            return json.loads(cache.read_text())
        except ValueError:
            pass                          # a half-written file of a parallel run: recompute
    out = compute(Spiral("geo", n, w, s, d))
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(f".tmp{id(out)}")
    tmp.write_text(json.dumps(out))
    tmp.replace(cache)
    return out


@lru_cache(maxsize=1024)
def _derived_L(n: int, w: float, s: float, d: float) -> dict:
    """Greenhouse L and DC resistance of the drawing (fast; cached in build/spiral_cache)."""
    def compute(sp):
        from . import inductance as I
        net = I.spiral_network(sp)
        return {"L_dc": net.inductance(fil_w=2.0), "R_dc": net.R_dc}
    return _cached("L", n, w, s, d, compute)


@lru_cache(maxsize=256)
def _derived(n: int, w: float, s: float, d: float) -> dict:
    """Everything the model takes from the drawn polygons (cached in build/spiral_cache)."""
    return _cached("full", n, w, s, d, _compute_derived)


def _compute_derived(sp: "Spiral") -> dict:
    from . import inductance as I
    st = stack()
    net = I.spiral_network(sp)
    L_dc = net.inductance(fil_w=2.0)
    # DC resistance split: TopMetal2, TopMetal1, vias (dissipation of 1 A)
    cond = I.itf()["conductors"]
    parts = {"TopMetal2": 0.0, "TopMetal1": 0.0, "vias": 0.0}
    for s_ in net.active():
        parts[s_.layer] += s_.current ** 2 * cond[s_.layer]["rsh"] * s_.length / s_.w
    for a, b, r in net.resistors:
        i_via = (net.V[a] - net.V[b]) / r * net.R_dc     # per ampere at the port
        parts["vias"] += i_via ** 2 * r
    # partial-element solve of the series impedance
    m_w = int(min(14, max(6, round(4 + sp.w / 2))))
    Z = net.impedance(np.array(PEEC_F), m_w=m_w, t_split=3)
    # capacitances from the strips, potentials from the inductive drops
    net.inductive_potentials(fil_w=2.0)
    strips = net.strips
    pairs = I.side_neighbours(strips, "TopMetal2", gmax=max(3 * sp.s, sp.s + 1.0))
    c_tt = c_tt_plain = 0.0
    for p in pairs:
        a, b = strips[p["i"]], strips[p["j"]]
        c = c_coupling(0.5 * (a.w + b.w), p["gap"]) * p["overlap"] * 1e-6
        c_tt += c * p["msq"]
        c_tt_plain += c
    xs = I.crossings(strips, "TopMetal1", "TopMetal2")
    c_x = sum(c_overlap(x["area"], x["p_up"], x["p_low"]) * x["msq"] for x in xs)
    c_x_plain = sum(c_overlap(x["area"], x["p_up"], x["p_low"]) for x in xs
                    if x["msq"] > 1e-6)
    return {"L_dc": L_dc, "R_dc": net.R_dc, "R_parts": parts,
            "len_tm2": net.length("TopMetal2"), "len_tm1": net.length("TopMetal1"),
            "n_vias": sum(1 for _ in net.cond.vias.get("TopVia2", [])),
            "f": list(PEEC_F), "Z_re": [float(z.real) for z in Z], "Z_im": [float(z.imag) for z in Z],
            "C_tt": c_tt, "C_tt_total": c_tt_plain, "C_x": c_x, "C_x_total": c_x_plain,
            "n_pairs": len(pairs), "n_cross": len(xs)}


def fit_ladder(f, Z, R0: float, L_dc: float, fc=LADDER_FC) -> dict:
    """R0 + jωL0 + Σ Rᵢ‖jωLᵢ with Lᵢ = Rᵢ/(2πfcᵢ), Rᵢ ≥ 0 (non-negative least squares on the
    relative errors of Re Z and Im Z), R(0) = R0 and L0 + ΣLᵢ = L_dc exactly."""
    from scipy.optimize import nnls
    f = np.asarray(f, float)
    Z = np.asarray(Z, complex)
    x = f[:, None] / np.asarray(fc)[None, :]
    a_re = x ** 2 / (1 + x ** 2)                   # Re of branch i per ohm
    a_im = -x ** 3 / (1 + x ** 2)                  # Im of (branch i − its share of L_dc) per ohm
    wre = 1 / np.maximum(Z.real, 1e-12)
    wim = 1 / np.maximum(np.abs(Z.imag), 1e-12)
    A = np.vstack([a_re * wre[:, None], a_im * wim[:, None]])
    b = np.concatenate([(Z.real - R0) * wre, (Z.imag - 2 * np.pi * f * L_dc) * wim])
    R, _ = nnls(A, b)
    Li = R / (2 * np.pi * np.asarray(fc))
    L0 = L_dc - Li.sum()
    if L0 <= 0:
        raise GeometryError("ladder fit gave L0 ≤ 0")
    return {"R0": R0, "L0": L0, "R": [float(r) for r in R], "L": [float(l) for l in Li],
            "fc": list(fc)}


def ladder_z(lad: dict, f) -> np.ndarray:
    w = 2 * np.pi * np.asarray(f, float)
    z = lad["R0"] + 1j * w * lad["L0"]
    for R, L in zip(lad["R"], lad["L"]):
        if R > 0:
            z = z + 1 / (1 / R + 1 / (1j * w * L))
    return z


@dataclass(frozen=True)
class Spiral:
    name: str
    n: int          # turns (nr_r)
    w: float        # width, µm
    s: float        # spacing, µm
    d: float        # inner diameter, µm (kit's `d`)

    def __post_init__(self):
        rl = rules()
        if int(self.n) != self.n or self.n < 1:
            raise GeometryError(f"{self.name}: turns must be a whole number ≥ 1, got {self.n}")
        if not rl["w_min"] <= self.w <= rl["w_max"]:
            raise GeometryError(f"{self.name}: width {self.w} µm outside "
                                f"[{rl['w_min']}, {rl['w_max']}] µm (TopMetal2 rule TM2.a; Slt.c at "
                                f"the 45° corners)")
        if self.n > 1 and self.s < rl["s_min"]:
            raise GeometryError(f"{self.name}: spacing {self.s} µm below the TopMetal2 rule "
                                f"{rl['s_min']} µm (TM2.b)")
        if self.d <= 0:
            raise GeometryError(f"{self.name}: inner diameter {self.d} µm ≤ 0")
        if self.d < rl["d_min"]:
            raise GeometryError(f"{self.name}: inner diameter {self.d} µm below the "
                                f"minimum {rl['d_min']} µm")

    @classmethod
    def from_outer(cls, name, n, w, s, d_out):
        d = d_out - 2 * n * w - 2 * (n - 1) * s
        if d <= 0:
            raise GeometryError(f"{name}: outer diameter {d_out} µm leaves inner diameter {d:.2f} µm ≤ 0")
        return cls(name, n, w, s, round(d, 2))

    # --- geometry -----------------------------------------------------------------
    @property
    def d_out(self) -> float:
        return self.d + 2 * self.n * self.w + 2 * (self.n - 1) * self.s

    @property
    def d_avg(self) -> float:
        return 0.5 * (self.d + self.d_out)

    @property
    def fill(self) -> float:
        return (self.d_out - self.d) / (self.d_out + self.d)

    @property
    def length(self) -> float:
        """Winding length in µm: n octagons of the mean diameter of each turn."""
        return sum(8 * TAN * (self.d + self.w + 2 * k * (self.w + self.s)) for k in range(self.n))

    @property
    def band_width(self) -> float:
        return self.n * self.w + (self.n - 1) * self.s

    # --- closed-form cross-checks -------------------------------------------------------
    def L_current_sheet(self) -> float:
        """Mohan et al. (JSSC 1999) current-sheet expression, octagon coefficients: a thin
        sheet; it leaves out the 3 µm thickness, the crossovers and the leads (see L())."""
        c1, c2, c3, c4 = 1.07, 2.29, 0.0, 0.19
        r = self.fill
        return MU0 * self.n ** 2 * self.d_avg * 1e-6 * c1 / 2 * (math.log(c2 / r) + c3 * r + c4 * r * r)

    def L_wheeler(self) -> float:
        return 2.25 * MU0 * self.n ** 2 * self.d_avg * 1e-6 / (1 + 3.55 * self.fill)

    def R_dc_winding(self) -> float:
        """TopMetal2 winding alone, closed form (sheet resistance × length / width)."""
        return stack()["rsh_tm2"] * self.length / self.w

    def R_closed(self, f) -> np.ndarray:
        """Closed-form series resistance: TopMetal2 winding × effective-perimeter skin factor ×
        Kuhn–Ibrahim crowding (applied to every turn, their inner-turn form), plus the
        underpasses and vias at DC (from the drawing).  Cross-check only (docs/spiral_model.md
        shows where it departs from the filament solve)."""
        st = stack()
        dv = self.derived()
        rho = st["rsh_tm2"] * st["t_tm2"]
        fc = f_crit_kuhn(self.w, self.s, st["rsh_tm2"])
        f = np.asarray(f, float)
        r_w = dv["R_parts"]["TopMetal2"]
        return (r_w * skin_factor_perimeter(f, self.w, st["t_tm2"] * 1e6, rho)
                * (1 + 0.1 * (f / fc) ** 2) + dv["R_parts"]["TopMetal1"] + dv["R_parts"]["vias"])

    # --- model (geometry-derived) ------------------------------------------------------------
    def derived(self) -> dict:
        return _derived(self.n, float(self.w), float(self.s), float(self.d))

    def L(self) -> float:
        """The model's inductance (H): Greenhouse partial-inductance sum over the drawn
        polygons, DC current distribution, between the LA and LB pins."""
        return _derived_L(self.n, float(self.w), float(self.s), float(self.d))["L_dc"]

    def R_dc(self) -> float:
        """DC resistance LA–LB of the drawing (TopMetal2, TopMetal1 underpasses, TopVia2)."""
        return _derived_L(self.n, float(self.w), float(self.s), float(self.d))["R_dc"]

    def z_series_solved(self):
        """(f, Z) of the partial-element solve (no capacitance)."""
        dv = self.derived()
        return np.array(dv["f"]), np.array(dv["Z_re"]) + 1j * np.array(dv["Z_im"])

    def ladder(self) -> dict:
        f, Z = self.z_series_solved()
        return fit_ladder(f, Z, self.R_dc(), self.L())

    def R_ac(self, f) -> np.ndarray:
        """Series resistance of the model (the ladder) at f."""
        return np.real(ladder_z(self.ladder(), f))

    def elements(self) -> dict:
        """The lumped elements (SI units) the SPICE model uses."""
        dv = self.derived()
        lad = self.ladder()
        W = self.band_width
        P = 8 * TAN * (self.d + W)                      # centre perimeter of the band, µm
        cox = c_line_sub(W) * P * 1e-6
        area = P * W * 1e-12
        h = self.d_out * 1e-6 / 4
        return {"L": self.L(), "R0": lad["R0"], "L0": lad["L0"], "Rk": lad["R"], "Lk": lad["L"],
                "Cs": dv["C_tt"] + dv["C_x"], "Ctt": dv["C_tt"], "Cx": dv["C_x"],
                "Cox": cox, "Csub": EPS0 * EPS_SI * area / h, "Rsub": r_substrate(h, area)}

    # --- SPICE ----------------------------------------------------------------------
    @property
    def subckt_name(self) -> str:
        return f"spiral_{self.name}"

    def subckt(self) -> str:
        e = self.elements()
        g = lambda x: f"{x:.6g}"
        lines = [
            f"* spiral {self.name} (model {MODEL_VERSION}): n={self.n} w={self.w}u s={self.s}u "
            f"d={self.d}u d_out={self.d_out:.2f}u",
            f"* L(Greenhouse, drawn)={e['L']*1e9:.4g} nH  L(current sheet)={self.L_current_sheet()*1e9:.4g} nH"
            f"  Rdc={e['R0']:.4g} ohm  Cs={e['Cs']*1e15:.4g} fF  Cox={e['Cox']*1e15:.4g} fF",
            f".subckt {self.subckt_name} la lb sub"]
        for half, (a, b) in (("a", ("la", "m")), ("b", ("m", "lb"))):
            nodes = [a] + [f"{half}{k}" for k in range(1, 2 + sum(r > 0 for r in e["Rk"]))] + [b]
            lines.append(f"R0{half} {nodes[0]} {nodes[1]} {g(e['R0'] / 2)}")
            lines.append(f"L0{half} {nodes[1]} {nodes[2]} {g(e['L0'] / 2)}")
            k = 2
            for i, (R, L) in enumerate(zip(e["Rk"], e["Lk"])):
                if R <= 0:
                    continue
                lines.append(f"R{i + 1}{half} {nodes[k]} {nodes[k + 1]} {g(R / 2)}")
                lines.append(f"L{i + 1}{half} {nodes[k]} {nodes[k + 1]} {g(L / 2)}")
                k += 1
        lines.append(f"Cs la lb {g(e['Cs'])}")
        for tag, node, frac in (("a", "la", 0.25), ("m", "m", 0.5), ("b", "lb", 0.25)):
            lines += [f"Cox{tag} {node} s{tag} {g(e['Cox'] * frac)}",
                      f"Csub{tag} s{tag} sub {g(e['Csub'] * frac)}",
                      f"Rsub{tag} s{tag} sub {g(e['Rsub'] / frac)}"]
        lines.append(f".ends {self.subckt_name}")
        return "\n".join(lines)

    def cdl(self, inst: str, la: str, lb: str, sub: str) -> str:
        """The CDL line the kit's LVS compares (model `inductor`, 3 nodes)."""
        return f"{inst} {la} {lb} {sub} inductor w={self.w}u s={self.s}u d={self.d}u nr_r={self.n}"

    # --- one-port behaviour (port B and substrate grounded): the model's own closed form -------
    def z_oneport(self, f, series=None) -> np.ndarray:
        """Z11 with lb and sub grounded, by nodal analysis of the 2-π; `series` (callable f →
        Z) replaces the ladder (e.g. by the solved Z(f) itself)."""
        e = self.elements()
        f = np.asarray(f, float)
        jw = 1j * 2 * np.pi * f
        zs = series(f) if series is not None else ladder_z(self.ladder(), f)
        yh = 2 / zs                                     # each half is Z/2

        def y_sh(frac):
            zsub = 1 / (jw * e["Csub"] * frac + frac / e["Rsub"])
            return 1 / (1 / (jw * e["Cox"] * frac) + zsub)
        y11 = yh + jw * e["Cs"] + y_sh(0.25)
        y22 = 2 * yh + y_sh(0.5)
        return 1 / (y11 - yh * yh / y22)

    def L_eff(self, f) -> np.ndarray:
        return np.imag(self.z_oneport(f)) / (2 * np.pi * np.asarray(f, float))

    def Q(self, f) -> np.ndarray:
        z = self.z_oneport(f)
        return np.imag(z) / np.real(z)

    def srf(self, fmax: float = 300e9) -> float:
        f = np.logspace(8, math.log10(fmax), 4000)
        x = np.imag(self.z_oneport(f))
        idx = np.where((x[:-1] > 0) & (x[1:] <= 0))[0]
        if not len(idx):
            return float("inf")
        i = idx[0]
        return float(f[i] - x[i] * (f[i + 1] - f[i]) / (x[i + 1] - x[i]))

    def summary(self) -> dict:
        e = self.elements()
        dv = self.derived()
        return {"name": self.name, "n": self.n, "w_um": self.w, "s_um": self.s, "d_in_um": self.d,
                "d_out_um": round(self.d_out, 2), "length_um": round(self.length, 1),
                "L_nH": self.L() * 1e9, "L_current_sheet_nH": self.L_current_sheet() * 1e9,
                "L_wheeler_nH": self.L_wheeler() * 1e9,
                "Rdc_ohm": e["R0"], "R_vias_ohm": dv["R_parts"]["vias"],
                "R7G_ohm": float(self.R_ac(7e9)),
                "Cs_fF": e["Cs"] * 1e15, "Ctt_fF": e["Ctt"] * 1e15, "Cx_fF": e["Cx"] * 1e15,
                "Cox_fF": e["Cox"] * 1e15, "Csub_fF": e["Csub"] * 1e15, "Rsub_ohm": e["Rsub"],
                "Q_at_5GHz": float(self.Q(5e9)), "Q_at_7GHz": float(self.Q(7e9)),
                "SRF_GHz": self.srf() / 1e9}


def z_oneport_spice(sp: Spiral, f_start: float = 0.1e9, f_stop: float = 100e9,
                    points_per_decade: int = 50, run_dir=None):
    """Z11 of sp.subckt() with lb and sub grounded, by an ngspice ac run (1 A into la):
    the netlist the LNA includes, against the model's own z_oneport()."""
    from . import spice
    run_dir = Path(run_dir or spice.BUILD / "spiral_z" / sp.subckt_name)
    deck = "\n".join([f"* Z11 of {sp.subckt_name}", sp.subckt(),
                      f"X1 la 0 0 {sp.subckt_name}", "I1 0 la dc 0 ac 1",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"ac dec {points_per_decade} {f_start:g} {f_stop:g}",
                      "wrdata z.txt v(la)", ".endc", ".end", ""])
    spice.run(deck, run_dir, "z")
    a = np.loadtxt(run_dir / "z.txt", skiprows=1, ndmin=2)
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def model_class(model: str | None = None):
    """The Spiral class of the selected model ('v2' default, 'v1': shuntpeak.spiral_v1)."""
    model = model or MODEL
    if model == "v2":
        return Spiral
    if model == "v1":
        from .spiral_v1 import SpiralV1
        return SpiralV1
    raise UsageError(f"SHUNTPEAK_SPIRAL_MODEL={model!r}: known models are v1, v2")


@lru_cache(maxsize=512)
def min_d(n: int, w: float, s: float) -> float:
    """The generator's smallest drawable inner diameter (cached)."""
    from .layout.spiral import min_d as _min_d
    return _min_d(n, w, s)


def design(name: str, L_target: float, w: float = 4.0, s: float = 2.1, n_max: int = 6,
           d_max: float = 300.0, d_floor=None, model: str | None = None) -> Spiral:
    """The smallest-footprint spiral of width w whose model inductance L() (Greenhouse, from
    the drawing) is L_target (H), within 0.5 %.

    The model's L needs a drawing, so the search never goes below the generator's smallest
    drawable inner diameter (shuntpeak.layout.spiral.min_d); d_floor(n, w, s), if given, can
    raise that floor further.  The search runs on
    the current-sheet expression scaled by the ratio L()/L_current_sheet() of the previous
    iterate (the ratio changes slowly with d), so each turn count takes 2–4 drawings.
    `model` ('v1'/'v2') overrides the SHUNTPEAK_SPIRAL_MODEL switch (v1: L() is the current
    sheet, so the ratio is 1)."""
    Spiral = model_class(model)
    best = None
    for n in range(1, n_max + 1):
        try:
            lo0 = max(rules()["d_min"], min_d(n, w, s))
        except GeometryError:
            continue
        if d_floor is not None:
            lo0 = max(lo0, d_floor(n, w, s))
        if lo0 >= d_max:
            continue
        try:
            sp_lo = Spiral(name, n, w, s, round(lo0, 2))
            sp_hi = Spiral(name, n, w, s, d_max)
        except GeometryError:
            continue
        if sp_hi.L() < L_target:
            continue
        if sp_lo.L() > 1.005 * L_target:
            continue            # too many turns: even the smallest inner diameter overshoots
        ratio = sp_lo.L() / sp_lo.L_current_sheet()
        sp = None
        for _ in range(8):
            lo, hi = lo0, d_max
            for _ in range(50):
                mid = 0.5 * (lo + hi)
                if Spiral(name, n, w, s, mid).L_current_sheet() * ratio < L_target:
                    lo = mid
                else:
                    hi = mid
            sp = Spiral(name, n, w, s, max(round(hi, 2), round(lo0, 2)))
            err = sp.L() / L_target - 1
            if abs(err) <= 0.005 or sp.d <= lo0 + 1e-9 and err > 0:
                break
            ratio = sp.L() / sp.L_current_sheet()
        if best is None or sp.d_out < best.d_out:
            best = sp
    if best is None:
        raise GeometryError(f"{name}: {L_target*1e9:.3g} nH not reachable with w={w} µm, n ≤ {n_max}")
    return best


_source_hash()          # fixed at import (see _source_hash)
