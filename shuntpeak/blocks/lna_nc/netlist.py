"""lna_nc netlist: sizing file (electrical values) -> device geometry -> SPICE subcircuit text.

Resistors become kit rppd/rsil w x l from the kit's sheet and head resistances; capacitors
become square cap_cmim plates from the kit's area and perimeter capacitance; every inductor is
a drawn spiral (shuntpeak.spiral) whose lumped model is included in the text.
MOS devices are written as m parallel single-finger instances (finger width wf), so the
rfmode gate resistance (per instance) scales as it will in a multi-finger layout.
"""
from __future__ import annotations

import copy
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from ... import spice
from ...spiral import Spiral, design

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"
NAME = "lna_nc"

# Kit model constants (resistors_mod.lib, cornerRES.lib res_typ; capacitors_mod.lib, cornerCAP.lib cap_typ)
RSH = {"rppd": 260.0, "rsil": 7.0}
RZSPEC = {"rppd": 35e-6, "rsil": 4.5e-6}   # head resistance x width (ohm*m), each end
DW = {"rppd": 0.006, "rsil": 0.01}          # weff = w + dw (um)
CAREA = 1.5e-15    # F/um^2
CPERIM = 40e-18    # F/um
GRID = 0.005       # um

# resistor -> (kit device, drawn width um)
RES_KIND = {"Rs": ("rsil", 4.0), "Rr1": ("rppd", 1.0), "R1": ("rsil", 1.0), "RL": ("rsil", 1.0),
            "Rf2": ("rppd", 0.5), "Rb1": ("rppd", 0.5), "Rb4": ("rppd", 0.5),
            "Ro": ("rsil", 1.0), "Rb5": ("rppd", 0.5)}
# spiral -> (width, spacing) um; the input spirals wide for low loss (noise)
SPIRAL_WS = {"L1": (5.0, 2.1), "Ls": (5.0, 2.1), "La": (4.0, 2.1), "Lg": (4.0, 2.1), "LL": (4.0, 2.1),
             "Lo": (4.0, 2.1), "Lp": (4.0, 2.1)}


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 4)


def res_geometry(kind: str, R: float, w: float) -> dict:
    """w, l (um) of a kit resistor of value R: R = rsh*l/weff + 2*rz/weff."""
    weff = w + DW[kind]
    rz = RZSPEC[kind] / (weff * 1e-6)
    l = (R - 2 * rz) * weff / RSH[kind]
    if l < 0.5:
        raise ValueError(f"{kind} {R:.3g} ohm at w={w} um is shorter than 0.5 um: use a narrower width")
    return {"w": w, "l": snap(l), "kind": kind}


def res_value(kind: str, w: float, l: float) -> float:
    weff = w + DW[kind]
    return RSH[kind] * l / weff + 2 * RZSPEC[kind] / (weff * 1e-6)


def cap_geometry(C: float) -> dict:
    """Square cap_cmim of value C: C = carea*a^2 + cperim*4a."""
    a = (-4 * CPERIM + math.sqrt(16 * CPERIM ** 2 + 4 * CAREA * C)) / (2 * CAREA)
    return {"w": snap(a), "l": snap(a)}


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


@dataclass
class Netlist:
    text: str
    spirals: dict
    sizing: dict
    geometry: dict


def spirals_for(sizing: dict) -> dict:
    out = {}
    for name, Lval in sizing["ind"].items():
        w, s = SPIRAL_WS[name]
        out[name] = design(name, Lval, w=w, s=s)
    return out


def build(sizing: dict | None = None, rfmode: bool = True) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    spir = spirals_for(s)
    res = {k: res_geometry(RES_KIND[k][0], v, RES_KIND[k][1]) for k, v in s["res"].items()}
    cap = {k: cap_geometry(v) for k, v in s["cap"].items()}
    mos = {k: {"wf": v["wf"], "l": v["l"], "m": int(v["m"])} for k, v in s["mos"].items()}
    text = spice.render("blocks/lna_nc/lna_nc.cir.j2", sizing_file="shuntpeak/blocks/lna_nc/sizing.yaml",
                        spirals=list(spir.values()), m=mos, r=res, c=cap, L=spir,
                        rf=" rfmode=1" if rfmode else "", buffer=s.get("buffer", "sf"))
    return Netlist(text, spir, s, {"mos": mos, "res": res, "cap": cap})


def netlist_text(sizing: dict | None = None) -> str:
    """The subcircuit text (.subckt lna_nc in out vdd gnd iref, spiral models included)."""
    return build(sizing).text
