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


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


def build(sizing: dict | None = None) -> Netlist:
    """The block's netlist from the sizing file (or a sizing dict). Planted faults are patches
    of the sizing file or the template (tests/faults/integrator/), not switches here."""
    s = copy.deepcopy(sizing or load_sizing())
    g = geometry(s)
    text = spice.render("blocks/integrator/integrator.cir.j2",
                        sizing_file="shuntpeak/blocks/integrator/sizing.yaml",
                        m=g["mos"], r=g["res"], c=g["cap"])
    return Netlist(text=text, subckt=SUBCKT, ports=list(PORTS), sizing=s, geometry=g)
