"""Lumped model of a drawn spiral, computed from its geometry.

The spiral is a symmetric octagonal inductor on TopMetal2 with TopMetal1 underpasses,
drawn so that the kit's LVS extracts it as `inductor2` (see shuntpeak.layout). Its
parameters follow the kit's convention: turns `n` (nr_r), width `w`, spacing `s`, and
`d` the inner diameter (flat to flat, inside edge of the innermost turn). The outer
diameter is d + 2·n·w + 2·(n−1)·s.

Model (Yue–Wong single-π, each half of the shunt branch at one port):

    LA ── Rs0 ── Ls ── (Rsk ‖ Lsk) ── LB          series L and R; the Rsk‖Lsk branch makes
     │  └────────── Cs ──────────┘  │            R rise with frequency as the skin effect does
    Cox/2                          Cox/2
     │                               │
   Csub/2 ‖ 2·Rsub              Csub/2 ‖ 2·Rsub
     └──────────── sub ──────────────┘

- Ls: current-sheet expression (Mohan et al., JSSC 1999), octagon c1..c4 = 1.07, 2.29, 0, 0.19;
  the modified-Wheeler form (K1 = 2.25, K2 = 3.55) is the cross-check.
- Rs: TopMetal2 sheet resistance × length / width at DC; at f, the current flows in a skin
  depth δ = sqrt(ρ/(π f μ0)): R(f) = ρ·l / (w·δ·(1 − e^(−t/δ))).
- Cs: underpass overlap, n·w²·ε_ox / t(TM1→TM2) (one crossing per turn).
- Cox: TopMetal2 to substrate, ε_ox·l·w / t_ox, half at each port.
- Csub, Rsub: the substrate under the winding as a slab of depth h_eff with the kit's
  substrate resistivity; h_eff = d_out/4 (the field spreads about a quarter of the
  footprint into the substrate), so Rsub·Csub = ρ·ε_Si, the substrate relaxation time.

Metal and oxide thicknesses come from the kit's ITF stack
(libs.tech/parasitics/itf/sg13g2_typ.itf); width and spacing limits from the kit's
tech JSON; the substrate resistivity (50 Ω·cm typical) from SG13G2_os_process_spec.pdf.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import pdk
from .errors import UsageError

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
EPS_OX = 4.1       # ITF ER of the inter-metal oxide
EPS_SI = 11.7
RHO_SUB = 0.50     # Ω·m (50 Ω·cm, SG13G2 process spec RSBLK typical)
TAN = math.tan(math.pi / 8)


class GeometryError(UsageError, ValueError):
    """An impossible or rule-breaking spiral geometry."""


@lru_cache(maxsize=1)
def stack() -> dict:
    """TopMetal1/2 thickness and sheet resistance and the oxide depths, from the kit's ITF."""
    itf = (pdk.kit_dir() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    layers = []
    for m in re.finditer(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{([^}]*)\}", itf, re.M):
        kind, name, body = m.groups()
        t = float(re.search(r"THICKNESS\s*=\s*([\d.]+)", body).group(1))
        rpsq = re.search(r"RPSQ\s*=\s*([\d.]+)", body)
        layers.append((kind, name, t, float(rpsq.group(1)) if rpsq else None))
    # ITF lists top to bottom; a name can repeat (an oxide split in two entries): keep order.
    names = [l[1] for l in layers]
    i_tm2 = names.index("TopMetal2")
    i_tm1 = names.index("TopMetal1")
    below_tm2 = sum(l[2] for l in layers[i_tm2 + 1:])          # TM2 bottom to substrate
    tm1_tm2 = sum(l[2] for l in layers[i_tm2 + 1:i_tm1])       # TM1 top to TM2 bottom
    return {
        "t_tm2": layers[i_tm2][2] * 1e-6, "rsh_tm2": layers[i_tm2][3],
        "t_tm1": layers[i_tm1][2] * 1e-6, "rsh_tm1": layers[i_tm1][3],
        "t_ox_sub": below_tm2 * 1e-6, "t_ox_tm1_tm2": tm1_tm2 * 1e-6,
    }


@lru_cache(maxsize=1)
def rules() -> dict:
    """TopMetal2 width/spacing rules and the kit's minimum inner diameter (µm)."""
    f = pdk.klayout_tech_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    r = json.loads(f.read_text())["drc_rules"]
    return {"w_min": r["TM2_a"], "s_min": r["TM2_b"],
            # wide-metal rule: lines wider than TM2_bR_w need TM2_bR spacing
            "w_wide": r["TM2_bR_w"], "s_wide": r["TM2_bR"],
            # the kit's inductor2 PCell: widths 2–30 µm, inner diameter ≥ 15.48 µm
            "w_max": 30.0, "d_min": 15.48}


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
                                f"[{rl['w_min']}, {rl['w_max']}] µm (TopMetal2 rule TM2.a / PCell range)")
        s_min = rl["s_wide"] if self.w > rl["w_wide"] else rl["s_min"]
        if self.n > 1 and self.s < s_min:
            raise GeometryError(f"{self.name}: spacing {self.s} µm below the TopMetal2 rule "
                                f"{s_min} µm (TM2.b{'R' if self.w > rl['w_wide'] else ''})")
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

    # --- model elements (SI) --------------------------------------------------------
    def L_current_sheet(self) -> float:
        c1, c2, c3, c4 = 1.07, 2.29, 0.0, 0.19
        r = self.fill
        return MU0 * self.n ** 2 * self.d_avg * 1e-6 * c1 / 2 * (math.log(c2 / r) + c3 * r + c4 * r * r)

    def L_wheeler(self) -> float:
        return 2.25 * MU0 * self.n ** 2 * self.d_avg * 1e-6 / (1 + 3.55 * self.fill)

    def R_dc(self) -> float:
        st = stack()
        return st["rsh_tm2"] * self.length / self.w

    def R_ac(self, f) -> np.ndarray:
        st = stack()
        rho = st["rsh_tm2"] * st["t_tm2"]
        f = np.maximum(np.asarray(f, float), 1.0)
        delta = np.sqrt(rho / (math.pi * f * MU0))
        t = st["t_tm2"]
        r = rho * self.length * 1e-6 / (self.w * 1e-6 * delta * (1 - np.exp(-t / delta)))
        return np.maximum(r, self.R_dc())

    def elements(self, f_fit: float = 7e9) -> dict:
        """The lumped elements (SI units) the SPICE model uses."""
        st = stack()
        L = self.L_current_sheet()
        r0 = self.R_dc()
        dR = float(self.R_ac(f_fit)) - r0
        # skin branch Rsk ‖ Lsk: Re = Rsk·X²/(Rsk²+X²) = dR at f_fit, with Lsk a small part of L
        lsk = 0.05 * L
        X = 2 * math.pi * f_fit * lsk
        while X < 2 * dR:
            lsk *= 1.5
            X = 2 * math.pi * f_fit * lsk
        rsk = (X * X - math.sqrt(X ** 4 - 4 * dR * dR * X * X)) / (2 * dR) if dR > 0 else 1e-3
        area = self.length * 1e-6 * self.w * 1e-6
        cox = EPS0 * EPS_OX * area / st["t_ox_sub"]
        cs = self.n * (self.w * 1e-6) ** 2 * EPS0 * EPS_OX / st["t_ox_tm1_tm2"]
        h = self.d_out * 1e-6 / 4
        csub = EPS0 * EPS_SI * area / h
        rsub = RHO_SUB * h / area
        return {"Ls": L - lsk, "Rs0": r0, "Lsk": lsk, "Rsk": rsk, "Cs": cs,
                "Cox": cox, "Csub": csub, "Rsub": rsub}

    # --- SPICE ----------------------------------------------------------------------
    @property
    def subckt_name(self) -> str:
        return f"spiral_{self.name}"

    def subckt(self) -> str:
        e = self.elements()
        g = lambda x: f"{x:.5g}"
        return "\n".join([
            f"* spiral {self.name}: n={self.n} w={self.w}u s={self.s}u d={self.d}u d_out={self.d_out:.2f}u",
            f"* L(current sheet)={self.L_current_sheet()*1e9:.4g} nH  L(Wheeler)={self.L_wheeler()*1e9:.4g} nH"
            f"  Rdc={self.R_dc():.4g} ohm  length={self.length:.1f} um",
            f".subckt {self.subckt_name} la lb sub",
            f"Rs0 la n1 {g(e['Rs0'])}",
            f"Ls n1 n2 {g(e['Ls'])}",
            f"Rsk n2 lb {g(e['Rsk'])}",
            f"Lsk n2 lb {g(e['Lsk'])}",
            f"Cs la lb {g(e['Cs'])}",
            f"Coxa la oa {g(e['Cox'] / 2)}",
            f"Csuba oa sub {g(e['Csub'] / 2)}",
            f"Rsuba oa sub {g(2 * e['Rsub'])}",
            f"Coxb lb ob {g(e['Cox'] / 2)}",
            f"Csubb ob sub {g(e['Csub'] / 2)}",
            f"Rsubb ob sub {g(2 * e['Rsub'])}",
            f".ends {self.subckt_name}",
        ])

    def cdl(self, inst: str, la: str, lb: str, sub: str) -> str:
        """The CDL line the kit's LVS compares (model `inductor`, 3 nodes)."""
        return f"{inst} {la} {lb} {sub} inductor w={self.w}u s={self.s}u d={self.d}u nr_r={self.n}"

    # --- one-port behaviour (port B grounded, substrate grounded) ----------------------
    def z_oneport(self, f) -> np.ndarray:
        e = self.elements()
        w = 2 * np.pi * np.asarray(f, float)
        jw = 1j * w
        zs = e["Rs0"] + jw * e["Ls"] + 1 / (1 / e["Rsk"] + 1 / (jw * e["Lsk"]))
        ys = 1 / zs + jw * e["Cs"]
        zsub = 1 / (jw * e["Csub"] / 2 + 1 / (2 * e["Rsub"]))
        ysh = 1 / (1 / (jw * e["Cox"] / 2) + zsub)
        return 1 / (ys + ysh)

    def L_eff(self, f) -> np.ndarray:
        return np.imag(self.z_oneport(f)) / (2 * np.pi * np.asarray(f, float))

    def Q(self, f) -> np.ndarray:
        z = self.z_oneport(f)
        return np.imag(z) / np.real(z)

    def srf(self, fmax: float = 300e9) -> float:
        f = np.logspace(8, math.log10(fmax), 4000)
        x = np.imag(self.z_oneport(f))
        idx = np.where((x[:-1] > 0) & (x[1:] <= 0))[0]
        return float(f[idx[0]]) if len(idx) else float("inf")

    def summary(self) -> dict:
        e = self.elements()
        return {"name": self.name, "n": self.n, "w_um": self.w, "s_um": self.s, "d_in_um": self.d,
                "d_out_um": round(self.d_out, 2), "length_um": round(self.length, 1),
                "L_nH": self.L_current_sheet() * 1e9, "L_wheeler_nH": self.L_wheeler() * 1e9,
                "Rdc_ohm": e["Rs0"], "R7G_ohm": float(self.R_ac(7e9)),
                "Cs_fF": e["Cs"] * 1e15, "Cox_fF": e["Cox"] * 1e15, "Csub_fF": e["Csub"] * 1e15,
                "Rsub_ohm": e["Rsub"], "Q_at_7GHz": float(self.Q(7e9)), "SRF_GHz": self.srf() / 1e9}


def design(name: str, L_target: float, w: float = 4.0, s: float = 2.1, n_max: int = 6,
           d_max: float = 300.0, d_floor=None) -> Spiral:
    """The smallest-footprint spiral of width w giving L_target (H) by current sheet.

    d_floor(n, w, s), if given, is the smallest inner diameter the layout generator can draw
    (room for the underpass crossovers); the search never goes below it."""
    best = None
    for n in range(1, n_max + 1):
        lo, hi = rules()["d_min"], d_max
        if d_floor is not None:
            lo = max(lo, d_floor(n, w, s))
            if lo >= hi:
                continue
        if Spiral(name, n, w, s, hi).L_current_sheet() < L_target:
            continue
        if Spiral(name, n, w, s, lo).L_current_sheet() > 1.01 * L_target:
            continue   # too many turns: even the smallest inner diameter overshoots
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if Spiral(name, n, w, s, mid).L_current_sheet() < L_target:
                lo = mid
            else:
                hi = mid
        sp = Spiral(name, n, w, s, round(hi, 2))
        if best is None or sp.d_out < best.d_out:
            best = sp
    if best is None:
        raise GeometryError(f"{name}: {L_target*1e9:.3g} nH not reachable with w={w} µm, n ≤ {n_max}")
    return best
