"""Bias cell netlist: sizing.yaml (electrical values) → device geometry → SPICE subcircuit.

Resistors are rppd (TC ≈ 170 ppm/K: the constant-gm current follows 1/(µ·Rs²), and gm follows
1/Rs, so Rs must not drift with temperature); capacitors are square cap_cmim plates.
"""
from __future__ import annotations

import copy
from pathlib import Path

import yaml

from ... import spice
from ...block import Netlist
from ...passives import cap_geometry, res_geometry

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"
SUBCKT = "bias"
PORTS = ["vdd", "gnd", "ilna", "isq", "iint"]
RES_KIND = {"Rs": "rppd", "Rt": "rsil", "Rc": "rppd", "Rf": "rppd"}


def _mirror_w(s):
    # the LNA output mirror's unit device drawn at 0.7× the width of its reference MP2
    s["mos"]["MPL"]["w"] = round(s["mos"]["MPL"]["w"] * 0.7, 3)


def _sq_fingers(s):
    # the squarer output drawn with half its fingers (5 of 10): copies half the current
    d = s["mos"]["MPSQ"]
    d["w"], d["ng"] = d["w"] / 2, d["ng"] // 2


# Planted faults: each changes the drawn circuit (a size), never a flag a check reads.
FAULTS = {
    "mirror_w": "the LNA output mirror MPL drawn at 0.7× its unit width (copies 0.7× the reference)",
    "sq_fingers": "the squarer output MPSQ drawn with 5 of its 10 fingers (sources half its current)",
}
_FAULT_FN = {"mirror_w": _mirror_w, "sq_fingers": _sq_fingers}


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


def build(fault: str | None = None, sizing: dict | None = None) -> Netlist:
    s = copy.deepcopy(sizing or load_sizing())
    if fault:
        if fault not in FAULTS:
            raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
        _FAULT_FN[fault](s)
    mos = {k: dict(v) for k, v in s["mos"].items()}
    for v in mos.values():
        v["wf"] = round(v["w"] / v["ng"], 4)
    res = {k: res_geometry(RES_KIND[k], v, s["res_w"][k]) for k, v in s["res"].items()}
    cap = {k: cap_geometry(v) for k, v in s["cap"].items()}
    i = {k: f"{v * 1e6:g} µA" for k, v in s["i"].items()}
    text = spice.render("blocks/bias/bias.cir.j2", sizing_file="shuntpeak/blocks/bias/sizing.yaml",
                        m=mos, r=res, c=cap, i=i)
    return Netlist(text, SUBCKT, list(PORTS), s, {}, {"mos": mos, "res": res, "cap": cap})
