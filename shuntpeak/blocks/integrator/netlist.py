"""Integrator netlist: sizing file (electrical values) -> device geometry -> SPICE subcircuit.

The one source of the simulated netlist and of the netlist LVS will compare against. Resistors
become rppd w x l, capacitors square cap_cmim plates (shuntpeak.passives), MOS devices are
written one finger per instance.
"""
from __future__ import annotations

import copy
from pathlib import Path

import yaml

from ... import spice
from ...block import Netlist
from ..squarer.netlist import geometry

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"
SUBCKT = "integrator"
PORTS = ["inp", "inn", "outp", "outn", "rst", "vdd", "gnd", "iref"]

# Planted faults: each changes the drawn circuit (a device size), never a flag a check reads.
FAULTS = {
    "cint_half": "integrating capacitors CIP/CIN drawn at half the capacitance (about half of "
                 "an output's capacitance is device capacitance, so A_I rises by about a third: "
                 "the window-gain row fails at its high-gain corner)",
    "mi1_double_width": "input device MI1 drawn at twice its width and fingers "
                        "(one-sided: the systematic output offset row fails)",
}


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


def build(fault: str | None = None, sizing: dict | None = None) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    if fault and fault not in FAULTS:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
    if fault == "cint_half":
        s["cap"]["Cint"] = s["cap"]["Cint"] / 2
    g = geometry(s)
    g["mos"]["MI1"] = dict(g["mos"]["MI"])
    if fault == "mi1_double_width":
        g["mos"]["MI1"].update(w=g["mos"]["MI"]["w"] * 2, ng=g["mos"]["MI"]["ng"] * 2)
    text = spice.render("blocks/integrator/integrator.cir.j2",
                        sizing_file="shuntpeak/blocks/integrator/sizing.yaml",
                        m=g["mos"], r=g["res"], c=g["cap"])
    return Netlist(text=text, subckt=SUBCKT, ports=list(PORTS), sizing=s, geometry=g)
