"""Spiral model v1 (before issue 9), kept for comparison: `SHUNTPEAK_SPIRAL_MODEL=v1`.

The electrical model is v1's as committed in 43f997e (shuntpeak/spiral.py there), unchanged:

- L: current-sheet expression (Mohan et al., JSSC 1999), octagon coefficients;
- R(f): TopMetal2 sheet × length / width, skin current on one face,
  R = ρ·l / (w·δ·(1 − e^(−t/δ))) (Yue–Wong), realised as Rs0 + Ls + (Rsk ‖ Lsk) fitted at 7 GHz;
- Cs: underpass overlap n·w²·ε_ox/t(TM1→TM2) only; Cox: ε_ox·l·w/t_ox, half at each port;
- Csub ‖ Rsub: slab of depth d_out/4, ρ = 50 Ω·cm; single π;
- oxide depths as v1 summed them from the ITF (every layer below TopMetal2, conductors
  included: 16.5 µm to the substrate, 4.8 µm TopMetal1 → TopMetal2).

Geometry (what may be drawn: widths, spacing, the generator's drawable inner diameter) is
today's (shuntpeak.spiral.Spiral), so that v1 and v2 describe the same drawings; only the
numbers the netlist carries differ.  Nothing here is used unless the switch selects v1.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import pdk
from .spiral import MU0, Spiral

EPS0 = 8.854e-12
EPS_OX = 4.1       # v1: ITF ER of the inter-metal oxide, typed
EPS_SI = 11.7      # v1
RHO_SUB = 0.50     # v1: Ω·m
MODEL_VERSION = "v1"


@lru_cache(maxsize=1)
def stack_v1() -> dict:
    """v1's reading of the ITF: thicknesses summed over every layer below TopMetal2."""
    itf = (pdk.kit_dir() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    layers = []
    for m in re.finditer(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{([^}]*)\}", itf, re.M):
        kind, name, body = m.groups()
        t = float(re.search(r"THICKNESS\s*=\s*([\d.]+)", body).group(1))
        rpsq = re.search(r"RPSQ\s*=\s*([\d.]+)", body)
        layers.append((kind, name, t, float(rpsq.group(1)) if rpsq else None))
    names = [l[1] for l in layers]
    i_tm2, i_tm1 = names.index("TopMetal2"), names.index("TopMetal1")
    return {"t_tm2": layers[i_tm2][2] * 1e-6, "rsh_tm2": layers[i_tm2][3],
            "t_ox_sub": sum(l[2] for l in layers[i_tm2 + 1:]) * 1e-6,
            "t_ox_tm1_tm2": sum(l[2] for l in layers[i_tm2 + 1:i_tm1]) * 1e-6}


@dataclass(frozen=True)
class SpiralV1(Spiral):
    """A drawn spiral with v1's electrical model."""

    def L(self) -> float:
        return self.L_current_sheet()

    def R_dc(self) -> float:
        st = stack_v1()
        return st["rsh_tm2"] * self.length / self.w

    def R_ac(self, f) -> np.ndarray:
        st = stack_v1()
        rho = st["rsh_tm2"] * st["t_tm2"]
        f = np.maximum(np.asarray(f, float), 1.0)
        delta = np.sqrt(rho / (math.pi * f * MU0))
        r = rho * self.length * 1e-6 / (self.w * 1e-6 * delta * (1 - np.exp(-st["t_tm2"] / delta)))
        return np.maximum(r, self.R_dc())

    def elements(self, f_fit: float = 7e9) -> dict:
        st = stack_v1()
        L = self.L_current_sheet()
        r0 = self.R_dc()
        dR = float(self.R_ac(f_fit)) - r0
        lsk = 0.05 * L
        X = 2 * math.pi * f_fit * lsk
        while X < 2 * dR:
            lsk *= 1.5
            X = 2 * math.pi * f_fit * lsk
        rsk = (X * X - math.sqrt(X ** 4 - 4 * dR * dR * X * X)) / (2 * dR) if dR > 0 else 1e-3
        area = self.length * 1e-6 * self.w * 1e-6
        h = self.d_out * 1e-6 / 4
        return {"L": L, "Ls": L - lsk, "Rs0": r0, "R0": r0, "Lsk": lsk, "Rsk": rsk,
                "Cs": self.n * (self.w * 1e-6) ** 2 * EPS0 * EPS_OX / st["t_ox_tm1_tm2"],
                "Cox": EPS0 * EPS_OX * area / st["t_ox_sub"],
                "Csub": EPS0 * EPS_SI * area / h, "Rsub": RHO_SUB * h / area}

    def subckt(self) -> str:
        e = self.elements()
        g = lambda x: f"{x:.5g}"
        return "\n".join([
            f"* spiral {self.name} (model v1): n={self.n} w={self.w}u s={self.s}u d={self.d}u "
            f"d_out={self.d_out:.2f}u",
            f"* L(current sheet)={self.L_current_sheet()*1e9:.4g} nH  Rdc={self.R_dc():.4g} ohm",
            f".subckt {self.subckt_name} la lb sub",
            f"Rs0 la n1 {g(e['Rs0'])}", f"Ls n1 n2 {g(e['Ls'])}",
            f"Rsk n2 lb {g(e['Rsk'])}", f"Lsk n2 lb {g(e['Lsk'])}",
            f"Cs la lb {g(e['Cs'])}",
            f"Coxa la oa {g(e['Cox'] / 2)}", f"Csuba oa sub {g(e['Csub'] / 2)}",
            f"Rsuba oa sub {g(2 * e['Rsub'])}",
            f"Coxb lb ob {g(e['Cox'] / 2)}", f"Csubb ob sub {g(e['Csub'] / 2)}",
            f"Rsubb ob sub {g(2 * e['Rsub'])}",
            f".ends {self.subckt_name}"])

    def z_oneport(self, f, series=None) -> np.ndarray:
        e = self.elements()
        jw = 1j * 2 * np.pi * np.asarray(f, float)
        zs = e["Rs0"] + jw * e["Ls"] + 1 / (1 / e["Rsk"] + 1 / (jw * e["Lsk"]))
        ys = 1 / zs + jw * e["Cs"]
        zsub = 1 / (jw * e["Csub"] / 2 + 1 / (2 * e["Rsub"]))
        ysh = 1 / (1 / (jw * e["Cox"] / 2) + zsub)
        return 1 / (ys + ysh)

    def summary(self) -> dict:
        e = self.elements()
        return {"name": self.name, "model": "v1", "n": self.n, "w_um": self.w, "s_um": self.s,
                "d_in_um": self.d, "d_out_um": round(self.d_out, 2),
                "length_um": round(self.length, 1), "L_nH": self.L() * 1e9,
                "L_current_sheet_nH": self.L_current_sheet() * 1e9,
                "L_wheeler_nH": self.L_wheeler() * 1e9, "Rdc_ohm": e["Rs0"],
                "R7G_ohm": float(self.R_ac(7e9)), "Cs_fF": e["Cs"] * 1e15,
                "Cox_fF": e["Cox"] * 1e15, "Csub_fF": e["Csub"] * 1e15, "Rsub_ohm": e["Rsub"],
                "Q_at_5GHz": float(self.Q(5e9)), "Q_at_7GHz": float(self.Q(7e9)),
                "SRF_GHz": self.srf() / 1e9}
