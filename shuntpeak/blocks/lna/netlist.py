"""LNA netlist: sizing file (electrical values) → device geometry → SPICE subcircuit.

Resistors become rppd/rsil w×l from the kit's sheet and head resistances; capacitors
become square cap_cmim plates from the kit's area and perimeter capacitance; inductors
become drawn spirals (shuntpeak.spiral) whose lumped model is included.
"""
from __future__ import annotations

import copy
from functools import lru_cache
from pathlib import Path

import yaml

from ... import passives, spice
from ...block import Netlist
from ...errors import UsageError
from ...passives import cap_geometry, res_geometry, snap

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"

# which resistor uses which kit device and width (µm)
# Rd1 is rppd, not rsil: rsil's TC (+3100 ppm/K) and ±14 % corner spread moved the
# self-biased first stage's current by ±30 % over the corners; rppd's TC is 170 ppm/K.
RES_KIND = {"Rd1": ("rppd", 4.0), "Rb3": ("rppd", 0.5), "Rd2": ("rppd", 2.0), "RF1": ("rppd", 1.0), "RF2": ("rppd", 1.0),
            "Rb1": ("rppd", 0.5), "Rb2": ("rppd", 0.5)}
# spiral width / spacing (µm): wide for the input (noise), 4 µm elsewhere
SPIRAL_WS = {"Lg": (5.0, 2.1), "Lds": (5.0, 2.1), "L1": (4.0, 2.1), "L2": (4.0, 2.1),
             "L3": (4.0, 2.1), "L4": (4.0, 2.1)}

PORTS = ["in", "out", "vdd", "gnd", "iref"]

# Planted faults (issue 2): each changes the drawn circuit, never a flag the check reads.
FAULTS = {
    "m1_half_width": lambda s: s["mos"]["M1"].update(w=s["mos"]["M1"]["w"] / 2),
    "m5_double_length": lambda s: s["mos"]["M5"].update(l=s["mos"]["M5"]["l"] * 2),
}


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


@lru_cache(maxsize=None)
def drawable_d(n: int, w: float, s: float) -> float:
    """Smallest inner diameter our spiral generator can draw (crossover room)."""
    from ...layout.spiral import min_d
    return min_d(n, w, s)


def spirals_for(sizing: dict) -> dict:
    """Each inductance as a drawable spiral: the smallest footprint our generator can lay out."""
    return passives.spirals_for(sizing, SPIRAL_WS, d_floor=drawable_d)


def build(sizing: dict | None = None, fault: str | None = None, rfmode: bool = True) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    if fault:
        if fault not in FAULTS:
            raise UsageError(f"unknown fault {fault!r} for lna; known: {', '.join(FAULTS)}")
        FAULTS[fault](s)
    spir = spirals_for(s)
    res = {k: res_geometry(RES_KIND[k][0], v, RES_KIND[k][1]) for k, v in s["res"].items()}
    cap = {k: cap_geometry(v) for k, v in s["cap"].items()}
    mos = {k: {"w": v["w"], "l": v["l"], "ng": v["ng"], "wf": snap(v["w"] / v["ng"])}
           for k, v in s["mos"].items()}
    text = spice.render("blocks/lna/lna.cir.j2", sizing_file="shuntpeak/blocks/lna/sizing.yaml",
                        spirals=list(spir.values()), m=mos, r=res, c=cap, L=spir,
                        rf=" rfmode=1" if rfmode else "")
    return Netlist(text, "lna", PORTS, s, spir, {"mos": mos, "res": res, "cap": cap})
