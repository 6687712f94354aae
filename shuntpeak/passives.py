"""Kit resistors and MIM capacitors: electrical value ↔ drawn geometry.

Constants are those of the kit's models (resistors_mod.lib with cornerRES.lib res_typ;
capacitors_mod.lib with cornerCAP.lib cap_typ): sheet resistance, head (contact) resistance
per width, width bias; MIM area and perimeter capacitance.
"""
from __future__ import annotations

import math

from .layout.tech import snap  # noqa: F401  (the kit grid; used by the netlists)

RSH = {"rppd": 260.0, "rsil": 7.0}          # ohm/sq
RZSPEC = {"rppd": 35e-6, "rsil": 4.5e-6}    # head resistance × width, ohm·m, each end
DW = {"rppd": 0.006, "rsil": 0.01}           # weff = w + dw (µm)
CAREA = 1.5e-15    # F/µm²
CPERIM = 40e-18    # F/µm


def spirals_for(sizing: dict, widths: dict, d_floor=None) -> dict:
    """Each inductance of sizing['ind'] as a drawn spiral of the given (w, s) in µm: the
    smallest footprint meeting the value; d_floor(n, w, s) bounds the inner diameter below
    (what our generator can draw), None leaves only the kit's minimum."""
    from .spiral import design
    return {name: design(name, L, w=widths[name][0], s=widths[name][1], d_floor=d_floor)
            for name, L in sizing["ind"].items()}


def res_geometry(kind: str, R: float, w: float) -> dict:
    """w, l (µm) of a kit resistor of value R: R = rsh·l/weff + 2·rz/weff."""
    weff = w + DW[kind]
    rz = RZSPEC[kind] / (weff * 1e-6)
    l = (R - 2 * rz) * weff / RSH[kind]
    if l < 0.5:
        raise ValueError(f"{kind} {R:.4g} ohm at w={w} µm is shorter than 0.5 µm: use a narrower width")
    return {"w": w, "l": snap(l), "kind": kind}


def res_value(kind: str, w: float, l: float) -> float:
    """The resistance the kit model gives for a drawn w × l (typical corner)."""
    weff = w + DW[kind]
    return RSH[kind] * l / weff + 2 * RZSPEC[kind] / (weff * 1e-6)


def cap_geometry(C: float) -> dict:
    """Square cap_cmim of value C: C = carea·a² + cperim·4a."""
    a = (-4 * CPERIM + math.sqrt(16 * CPERIM ** 2 + 4 * CAREA * C)) / (2 * CAREA)
    a = snap(a)
    return {"w": a, "l": a}
