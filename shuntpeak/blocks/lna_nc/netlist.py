"""lna_nc netlist: sizing file (electrical values) -> device geometry -> SPICE subcircuit text.

Resistors become kit rppd/rsil w x l from the kit's sheet and head resistances; capacitors
become square cap_cmim plates from the kit's area and perimeter capacitance; every inductor is
a drawn spiral (shuntpeak.spiral) whose lumped model is included in the text.
MOS devices are written as m parallel single-finger instances (finger width wf), so the
rfmode gate resistance (per instance) scales as it will in a multi-finger layout.
"""
from __future__ import annotations

import copy
from pathlib import Path

import yaml

from ... import passives, spice
from ...block import Netlist
from ...passives import cap_geometry, res_geometry

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"
NAME = "lna_nc"


# resistor -> (kit device, drawn width um)
RES_KIND = {"Rs": ("rsil", 4.0), "Rr1": ("rppd", 1.0), "R1": ("rsil", 1.0), "RL": ("rsil", 1.0),
            "Rf2": ("rppd", 0.5), "Rb1": ("rppd", 0.5), "Rb4": ("rppd", 0.5),
            "Ro": ("rsil", 1.0), "Rb5": ("rppd", 0.5)}
# spiral -> (width, spacing) um; the input spirals wide for low loss (noise)
SPIRAL_WS = {"L1": (5.0, 2.1), "Ls": (5.0, 2.1), "La": (4.0, 2.1), "Lg": (4.0, 2.1), "LL": (4.0, 2.1),
             "Lo": (4.0, 2.1), "Lp": (4.0, 2.1)}


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


PORTS = ["in", "out", "vdd", "gnd", "iref"]


def spirals_for(sizing: dict) -> dict:
    # no drawable-diameter floor: lna_nc's recorded results were measured without it and it
    # has no layout (see docs/lna_nc.md)
    return passives.spirals_for(sizing, SPIRAL_WS)


def build(sizing: dict | None = None, rfmode: bool = True) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    spir = spirals_for(s)
    res = {k: res_geometry(RES_KIND[k][0], v, RES_KIND[k][1]) for k, v in s["res"].items()}
    cap = {k: cap_geometry(v) for k, v in s["cap"].items()}
    mos = {k: {"wf": v["wf"], "l": v["l"], "m": int(v["m"])} for k, v in s["mos"].items()}
    text = spice.render("blocks/lna_nc/lna_nc.cir.j2", sizing_file="shuntpeak/blocks/lna_nc/sizing.yaml",
                        spirals=list(spir.values()), m=mos, r=res, c=cap, L=spir,
                        rf=" rfmode=1" if rfmode else "", buffer=s.get("buffer", "sf"))
    return Netlist(text, NAME, PORTS, s, spir, {"mos": mos, "res": res, "cap": cap})


def netlist_text(sizing: dict | None = None) -> str:
    """The subcircuit text (.subckt lna_nc in out vdd gnd iref, spiral models included)."""
    return build(sizing).text
