"""Squarer netlist: sizing file (electrical values) -> device geometry -> SPICE subcircuit.

The one source of the simulated netlist and of the netlist LVS will compare against.
Resistors become rppd w x l from the kit's sheet and head resistance (shuntpeak.passives),
capacitors square cap_cmim plates; MOS devices are written one finger per instance.
"""
from __future__ import annotations

import copy
from pathlib import Path

import yaml

from ... import spice
from ...block import Netlist
from ...passives import cap_geometry, res_geometry, snap

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"
SUBCKT = "squarer"
PORTS = ["in", "outp", "outn", "vdd", "gnd", "iref"]


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


def geometry(s: dict) -> dict:
    """Electrical sizing -> drawn geometry (µm)."""
    mos = {k: {"type": v["type"], "w": v["w"], "l": v["l"], "ng": int(v["ng"]),
               "wf": snap(v["w"] / v["ng"])} for k, v in s["mos"].items()}
    res = {}
    for k, v in s["res"].items():
        res[k] = res_geometry("rppd", v["R"], v["w"])
    cap = {k: cap_geometry(v) for k, v in s["cap"].items()}
    return {"mos": mos, "res": res, "cap": cap}


def build(sizing: dict | None = None) -> Netlist:
    """The block's netlist from the sizing file (or a sizing dict). Planted faults are patches
    of the sizing file or the template (tests/faults/squarer/), not switches here."""
    s = copy.deepcopy(sizing or load_sizing())
    g = geometry(s)
    text = spice.render("blocks/squarer/squarer.cir.j2",
                        sizing_file="shuntpeak/blocks/squarer/sizing.yaml",
                        m=g["mos"], r=g["res"], c=g["cap"])
    return Netlist(text=text, subckt=SUBCKT, ports=list(PORTS), sizing=s, geometry=g)
