"""LNA netlist: sizing file (electrical values) → device geometry → SPICE subcircuit.

Resistors become rppd/rsil w×l from the kit's sheet and head resistances; capacitors
become square cap_cmim plates from the kit's area and perimeter capacitance; inductors
become drawn spirals (shuntpeak.spiral) whose lumped model is included.
"""
from __future__ import annotations

import copy
import math
from functools import lru_cache
from dataclasses import dataclass
from pathlib import Path

import yaml

from ... import spice
from ...spiral import Spiral, design

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"

# Kit model constants (resistors_mod.lib / cornerRES.lib res_typ, capacitors_mod.lib / cornerCAP.lib cap_typ)
RSH = {"rppd": 260.0, "rsil": 7.0}
RZSPEC = {"rppd": 35e-6, "rsil": 4.5e-6}   # contact (head) resistance × width, ohm·m, each end
DW = {"rppd": 0.006, "rsil": 0.01}           # weff = w + dw (µm)
CAREA = 1.5e-15    # F/µm²
CPERIM = 40e-18    # F/µm
GRID = 0.005       # µm
# which resistor uses which kit device and width (µm)
# Rd1 is rppd, not rsil: rsil's TC (+3100 ppm/K) and ±14 % corner spread moved the
# self-biased first stage's current by ±30 % over the corners; rppd's TC is 170 ppm/K.
RES_KIND = {"Rd1": ("rppd", 4.0), "Rb3": ("rppd", 0.5), "Rd2": ("rppd", 2.0), "RF1": ("rppd", 1.0), "RF2": ("rppd", 1.0),
            "Rb1": ("rppd", 0.5), "Rb2": ("rppd", 0.5)}
# spiral width / spacing (µm): wide for the input (noise), 4 µm elsewhere
SPIRAL_WS = {"Lg": (5.0, 2.1), "Lds": (5.0, 2.1), "L1": (4.0, 2.1), "L2": (4.0, 2.1),
             "L3": (4.0, 2.1), "L4": (4.0, 2.1)}

# Planted faults (issue 2): each changes the drawn circuit, never a flag the check reads.
FAULTS = {
    "m1_half_width": lambda s: s["mos"]["M1"].update(w=s["mos"]["M1"]["w"] / 2),
    "m5_double_length": lambda s: s["mos"]["M5"].update(l=s["mos"]["M5"]["l"] * 2),
}


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 4)


def res_geometry(kind: str, R: float, w: float) -> dict:
    """w, l (µm) of a kit resistor of value R: R = rsh·l/weff + 2·rz/weff."""
    weff = w + DW[kind]
    rz = RZSPEC[kind] / (weff * 1e-6)
    l = (R - 2 * rz) * weff / RSH[kind]
    if l < 0.5:
        raise ValueError(f"{kind} {R} ohm at w={w} µm is shorter than 0.5 µm: use a narrower width")
    return {"w": w, "l": snap(l), "kind": kind}


def res_value(kind: str, w: float, l: float) -> float:
    weff = w + DW[kind]
    return RSH[kind] * l / weff + 2 * RZSPEC[kind] / (weff * 1e-6)


def cap_geometry(C: float) -> dict:
    """Square cap_cmim of value C: C = carea·a² + cperim·4a."""
    a = (-4 * CPERIM + math.sqrt(16 * CPERIM ** 2 + 4 * CAREA * C)) / (2 * CAREA)
    a = snap(a)
    return {"w": a, "l": a}


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


@dataclass
class Netlist:
    text: str
    spirals: dict
    sizing: dict
    geometry: dict


@lru_cache(maxsize=None)
def drawable_d(n: int, w: float, s: float) -> float:
    """Smallest inner diameter our spiral generator can draw (crossover room)."""
    from ...layout.spiral import min_d
    return min_d(n, w, s)


def spirals_for(sizing: dict) -> dict:
    """Each inductance as a drawable spiral: the smallest footprint our generator can lay out."""
    out = {}
    for name, Lval in sizing["ind"].items():
        w, s = SPIRAL_WS[name]
        out[name] = design(name, Lval, w=w, s=s, d_floor=drawable_d)
    return out


def build(sizing: dict | None = None, fault: str | None = None, rfmode: bool = True) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    if fault:
        if fault not in FAULTS:
            raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
        FAULTS[fault](s)
    spir = spirals_for(s)
    res = {k: res_geometry(RES_KIND[k][0], v, RES_KIND[k][1]) for k, v in s["res"].items()}
    cap = {k: cap_geometry(v) for k, v in s["cap"].items()}
    mos = {k: {"w": v["w"], "l": v["l"], "ng": v["ng"], "wf": snap(v["w"] / v["ng"])}
           for k, v in s["mos"].items()}
    text = spice.render("blocks/lna/lna.cir.j2", sizing_file="shuntpeak/blocks/lna/sizing.yaml",
                        spirals=list(spir.values()), m=mos, r=res, c=cap, L=spir,
                        rf=" rfmode=1" if rfmode else "")
    return Netlist(text, spir, s, {"mos": mos, "res": res, "cap": cap})
