"""One instance per drawn finger (like-for-like Monte Carlo between schematic and extracted).

The kit's mismatch model draws once per instance (ΔVT and Δμ scaled by 1/√(W·L) of the
instance, ΔW and ΔL absolute), and Magic writes one instance per drawn finger. So a block
whose σ rows are judged on both sources simulates one instance per finger as well: a device
`XM1 … w=16u ng=8 [m=M]` becomes `XM1_f1 … XM1_f<8·M>`, each `w=2u ng=1`, with the junction
areas and perimeters of the ng-finger device (the kit model's own formula, shared inner
diffusions included) shared equally among its fingers, so that the schematic's junctions are
those of the multi-finger device. The kit model also divides its outer-fringe gate
capacitance by ng (`cfrw/ng`): one-finger instances carry it once per finger, in the
schematic as in the extracted netlist. (Issue 11 for the comparator; issue 21 for the bias
cell, whose devices carry m > 1: the m units of ng fingers each are ng·m fingers.)
"""
from __future__ import annotations

import re

FINGER = "_f"          # XM1 -> XM1_f1 .. XM1_f<ng·m>
Z1, Z2, WMIN = 0.34, 0.38, 0.15     # µm: the kit model's diffusion lengths (sg13_lv_nmos/pmos)


def junctions(w: float, ng: int) -> dict:
    """as, ad (µm²), ps, pd (µm) of an ng-finger kit MOS of total width w (µm), by the kit
    model's formula (sg13g2_moslv_mod*.lib, `as = 0` branch)."""
    wf = max(w / ng, WMIN)
    if ng % 2:      # odd finger count: the kit gives source and drain the same share
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return {"as": a, "ad": a, "ps": p, "pd": p}
    return {"as": wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2), "ad": wf * Z2 / 2 * ng,
            "ps": 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2),
            "pd": (wf + Z2) * ng}


_MOS = re.compile(r"^(X\S+)\s+(\S+ \S+ \S+ \S+)\s+(sg13_lv_[np]mos)\s+w=([0-9.eE+-]+)u\s+"
                  r"l=([0-9.eE+-]+)u\s+ng=(\d+)(?:\s+m=(\d+))?\s*$")


def expand_fingers(text: str) -> str:
    """Every `X… sg13_lv_* w= l= ng=N [m=M]` line as N·M one-finger instances (module doc)."""
    out = []
    for ln in text.splitlines():
        m = _MOS.match(ln)
        if not m:
            out.append(ln)
            continue
        name, nets, model, w, l, ng, mult = m.groups()
        w, ng, mult = float(w), int(ng), int(mult or 1)
        j = {k: v / ng for k, v in junctions(w, ng).items()}
        for k in range(1, ng * mult + 1):
            out.append(f"{name}{FINGER}{k} {nets} {model} w={w / ng:.6g}u l={l}u ng=1 "
                       f"as={j['as']:.6g}p ad={j['ad']:.6g}p ps={j['ps']:.6g}u pd={j['pd']:.6g}u")
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")
