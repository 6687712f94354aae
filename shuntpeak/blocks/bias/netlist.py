"""Bias cell netlist: sizing.yaml (electrical values) → device list → SPICE subcircuit.

`devices()` is the one list of what the cell holds (name, model, nets, w, l, ng, m; resistors
per drawn segment): the template writes every instance line from it and the layout
(layout.py) draws it, so no size exists twice. MOS are then written one instance per finger
(shuntpeak/fingers.py), as Magic extracts them: the Monte Carlo draws the same instances on
the schematic and on the extracted netlist.

Resistors are rppd (TC ≈ 170 ppm/K: the constant-gm current follows 1/(µ·Rs²), and gm follows
1/Rs, so Rs must not drift with temperature) and rsil (Rt); a long resistor is drawn as
`res_seg` equal segments in series, each written as its own instance (the segment length
counts each segment's two heads, passives.res_geometry); capacitors are square cap_cmim plates.
(The planted faults are patches kept with the tests, tests/faults/bias/, applied to a copy of
the tree.)
"""
from __future__ import annotations

import copy
from dataclasses import dataclass
from pathlib import Path

import yaml

from ... import spice
from ...block import Netlist
from ...fingers import expand_fingers
from ...passives import cap_geometry, res_geometry

HERE = Path(__file__).parent
SIZING = HERE / "sizing.yaml"
SUBCKT = "bias"
PORTS = ["vdd", "gnd", "ilna", "isq", "iint"]
RES_KIND = {"Rs": "rppd", "Rt": "rsil", "Rc": "rppd", "Rf": "rppd"}
# nets of every device: MOS (d, g, s, b), resistors (a, b, substrate), MIM (top plate, bottom)
NETS = {
    "MN1": ("n1", "n1", "gnd", "gnd"), "MN2": ("a2", "n1", "ns", "gnd"),
    "MDN": ("ns", "gnd", "gnd", "gnd"), "MNC2": ("pg", "vcn", "a2", "gnd"),
    "MP1": ("n1", "pg", "vdd", "vdd"), "MP2": ("pg", "pg", "vdd", "vdd"),
    "MP3": ("vcn", "pg", "vdd", "vdd"), "MNB": ("nb", "nb", "gnd", "gnd"),
    "MSP": ("x", "gnd", "vdd", "vdd"), "MSB": ("x", "n1", "gnd", "gnd"),
    "MSC": ("pg", "x", "gnd", "gnd"),
    "MPL": ("ilna", "pgf", "vdd", "vdd"), "MPSQ": ("isq", "pgf", "vdd", "vdd"),
    "MPIN": ("iint", "pgf", "vdd", "vdd"),
    "Rs": ("ns", "nt", "gnd"), "Rt": ("nt", "gnd", "gnd"), "Rc": ("vcn", "nb", "gnd"),
    "Rf": ("pg", "pgf", "gnd"),
    "Cf": ("pgf", "vdd"), "Co": ("ilna", "gnd"),
}


@dataclass(frozen=True)
class Device:
    """One instance of the cell. MOS: w total over ng fingers, m units; resistor: one segment
    (name Rt_s3 …, `of` the resistor it belongs to); MIM: w × l plate."""
    name: str
    model: str
    nets: tuple
    w: float
    l: float
    ng: int = 1
    m: int = 1
    of: str = ""

    @property
    def line(self) -> str:
        n = " ".join(self.nets)
        if self.model.startswith("sg13_lv_"):
            return (f"X{self.name} {n} {self.model} w={self.w:g}u l={self.l:g}u ng={self.ng} "
                    f"m={self.m}")
        return f"X{self.name} {n} {self.model} w={self.w:g}u l={self.l:g}u"


def load_sizing(path: Path = SIZING) -> dict:
    return yaml.safe_load(Path(path).read_text())


def _sizing(sizing):
    return copy.deepcopy(sizing or load_sizing())


def devices(sizing: dict | None = None) -> dict:
    """{name: [Device]}: every instance of the cell, grouped by schematic device (a resistor
    has one Device per segment, series nodes <R>_1, <R>_2 …)."""
    s = _sizing(sizing)
    out = {}
    for k, v in s["mos"].items():
        model = "sg13_lv_pmos" if NETS[k][3] == "vdd" else "sg13_lv_nmos"
        out[k] = [Device(k, model, NETS[k], v["w"], v["l"], v["ng"], v["m"])]
    for k, R in s["res"].items():
        kind, nseg = RES_KIND[k], int(s.get("res_seg", {}).get(k, 1))
        g = res_geometry(kind, R / nseg, s["res_w"][k])
        a, b, sub = NETS[k]
        nodes = [a] + [f"{k}_{i}" for i in range(1, nseg)] + [b]
        out[k] = [Device(k if nseg == 1 else f"{k}_s{i + 1}", kind, (nodes[i], nodes[i + 1], sub),
                         g["w"], g["l"], of=k) for i in range(nseg)]
    for k, C in s["cap"].items():
        g = cap_geometry(C)
        out[k] = [Device(k, "cap_cmim", NETS[k], g["w"], g["l"])]
    return out


def build(sizing: dict | None = None, per_finger: bool = True) -> Netlist:
    """The cell as simulated and laid out. per_finger=False writes each MOS as one instance
    (w, ng, m): the same devices (LVS combines the fingers) and the same DC operating point,
    for the consumers' benches, which draw their reference current from this cell and run no
    Monte Carlo on it (the LNA, squarer and system benches: 17 instances instead of 130)."""
    s = _sizing(sizing)
    devs = devices(sizing=s)
    mos = {k: dict(v) for k, v in s["mos"].items()}
    for v in mos.values():
        v["wf"] = round(v["w"] / v["ng"], 4)
    res = {k: {"w": ds[0].w, "l": ds[0].l, "kind": ds[0].model, "seg": len(ds)}
           for k, ds in devs.items() if ds[0].of}
    cap = {k: {"w": ds[0].w, "l": ds[0].l} for k, ds in devs.items() if ds[0].model == "cap_cmim"}
    i = {k: f"{v * 1e6:g} µA" for k, v in s["i"].items()}
    text = spice.render("blocks/bias/bias.cir.j2", sizing_file="shuntpeak/blocks/bias/sizing.yaml",
                        m=mos, i=i, d={k: "\n".join(x.line for x in ds) for k, ds in devs.items()})
    return Netlist(expand_fingers(text) if per_finger else text, SUBCKT, list(PORTS), s, {},
                   {"mos": mos, "res": res, "cap": cap, "devices": devs})
