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


def _scale(dev: str, what: str, k: float):
    def f(s):
        s["mos"][dev][what] = s["mos"][dev][what] * k
        if what == "w":
            s["mos"][dev]["ng"] = int(round(s["mos"][dev]["ng"] * k))
    return f


# Planted faults: each changes the drawn circuit (a device size), never a flag a check reads.
FAULTS = {
    "msa_double_width": "squaring device MSA drawn at twice its width and fingers "
                        "(one-sided: the systematic output offset row fails)",
    "rcm_quadruple": "common-mode sense resistors RCMA/RCMB drawn 4x longer (their noise reaches "
                     "the reference pair's gates: the output noise row fails)",
}
_FAULT_FN = {
    "msa_double_width": None,          # handled in build(): MSA gets its own geometry
    "rcm_quadruple": lambda s: s["res"]["Rcm"].update(R=s["res"]["Rcm"]["R"] * 4),
}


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


def build(fault: str | None = None, sizing: dict | None = None) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    if fault:
        if fault not in FAULTS:
            raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
        if _FAULT_FN[fault]:
            _FAULT_FN[fault](s)
    g = geometry(s)
    if fault == "msa_double_width":
        d = dict(g["mos"]["MS"])
        d["ng"] = d["ng"] * 2
        d["w"] = d["w"] * 2
        g["mos"]["MSA"] = d
    else:
        g["mos"]["MSA"] = g["mos"]["MS"]
    text = spice.render("blocks/squarer/squarer.cir.j2",
                        sizing_file="shuntpeak/blocks/squarer/sizing.yaml",
                        m=g["mos"], r=g["res"], c=g["cap"])
    return Netlist(text=text, subckt=SUBCKT, ports=list(PORTS), sizing=s, geometry=g)
