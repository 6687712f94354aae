"""LNA netlist: sizing file (electrical values) → device geometry → SPICE subcircuit.

Resistors become rppd/rsil w×l from the kit's sheet and head resistances; capacitors
become square cap_cmim plates from the kit's area and perimeter capacitance; inductors
become drawn spirals (shuntpeak.spiral) whose lumped model is included.

The planted faults of the block (a device mis-sized in sizing.yaml) are patches under
tests/faults/lna/, applied by their tests to a copy of the tree.
"""
from __future__ import annotations

import copy
import math
from functools import lru_cache
from pathlib import Path

import yaml

from ... import pdk, spice
from ...block import Netlist
from ...passives import cap_geometry, res_geometry, snap

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"

# which resistor uses which kit device and width (µm)
# Rd1 is rppd, not rsil: rsil's TC (+3100 ppm/K) and ±14 % corner spread moved the
# self-biased first stage's current by ±30 % over the corners; rppd's TC is 170 ppm/K.
# Rd1 is 6 µm wide: it carries 6.2 mA at ff/bcs/85 °C/1.26 V (iref from the bias cell), above the kit's rppd limit of
# 1.2 mA per µm of width (rppdG2_ipspec) at 4 µm.
RES_KIND = {"Rd1": ("rppd", 6.0), "Rb3": ("rppd", 0.5), "Rd2": ("rppd", 2.0), "RF1": ("rppd", 1.0), "RF2": ("rppd", 1.0),
            "Rb1": ("rppd", 0.5), "Rb2": ("rppd", 0.5), "Rb5": ("rppd", 0.5)}
# spiral width / spacing (µm). Spiral model v2 (Greenhouse L, filament R, energy-weighted
# turn-to-turn C) puts L1's self-resonance inside the band at s = 2.1 µm (5.76 nH: 9.1 GHz):
# its turn-to-turn capacitance dominates, so L1 is wound at s = 4 µm (TM2.b allows s ≥ 2.0 µm
# at any width inside IND). Lg is wide (8 µm) for its Q (noise). The turn counts are capped
# (SPIRAL_NMAX): the smallest footprint alone picks many narrow turns whose crossovers
# (TopVia2 arrays, underpasses) cost Q (v2: L2 at 3 turns Q(7 GHz) 4.8, at 2 turns 9.3).
SPIRAL_WS = {"Lg": (8.0, 2.1), "Lds": (5.0, 2.1), "L1": (4.0, 4.0), "L2": (4.0, 2.1),
             "L3": (4.0, 2.1), "L4": (4.0, 2.1)}
SPIRAL_NMAX = {"Lg": 3, "Lds": 2, "L1": 4, "L2": 2, "L3": 3, "L4": 3}
SPIRAL_DMAX = 220.0     # µm: inner diameter searched up to this (IND marker within GFil.i)

PORTS = ["in", "out", "vdd", "gnd", "iref"]

# antenna diode on g1 (kit dantenna, µm): the minimum the layout needs for Ant.b
DIODE = {"w": 0.78, "l": 0.78}
# supply decoupling: sizing['cap']['Cdec'] per plate, N_DEC plates (MIM.g: ≤ 5625 µm² a plate)
N_DEC = 4
L_VDD_TRUNK = 0.2e-9    # vdd trunk from the pin to the decaps (docs/lna_layout.md), H

def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


@lru_cache(maxsize=None)
def drawable_d(n: int, w: float, s: float) -> float:
    """Smallest inner diameter our spiral generator can draw (crossover room)."""
    from ...layout.spiral import min_d
    return min_d(n, w, s)


def spirals_for(sizing: dict) -> dict:
    """Each inductance as a drawable spiral: the smallest footprint our generator can lay out."""
    from ...spiral import design
    return {name: design(name, L, w=SPIRAL_WS[name][0], s=SPIRAL_WS[name][1],
                         n_max=SPIRAL_NMAX[name], d_max=SPIRAL_DMAX, d_floor=drawable_d)
            for name, L in sizing["ind"].items()}


def build(sizing: dict | None = None, rfmode: bool = True) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    spir = spirals_for(s)
    res = {k: res_geometry(RES_KIND[k][0], v, RES_KIND[k][1]) for k, v in s["res"].items()}
    cap = {k: cap_geometry(v) for k, v in s["cap"].items()}
    mos = {k: {"w": v["w"], "l": v["l"], "ng": v["ng"], "wf": snap(v["w"] / v["ng"])}
           for k, v in s["mos"].items()}
    cdec = N_DEC * s["cap"]["Cdec"]
    text = spice.render("blocks/lna/lna.cir.j2", models=pdk.models_dir(), dio=DIODE, ndec=N_DEC,
                        cdec_total=cdec, f_dec=1 / (2 * math.pi * math.sqrt(L_VDD_TRUNK * cdec)), sizing_file="shuntpeak/blocks/lna/sizing.yaml",
                        spirals=list(spir.values()), m=mos, r=res, c=cap, L=spir,
                        rf=" rfmode=1" if rfmode else "")
    return Netlist(text, "lna", PORTS, s, spir, {"mos": mos, "res": res, "cap": cap})
