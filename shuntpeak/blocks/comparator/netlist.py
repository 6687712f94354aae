"""The StrongARM comparator's netlist: sizing.yaml -> comparator.spice.j2 -> `.subckt sacomp`.

The one source of the simulated netlist and of the LVS reference. (The planted faults are
patches kept with the tests, tests/faults/comparator/, applied to a copy of the tree.)

Finger by finger (issue 11, like-for-like Monte Carlo): the kit's mismatch model draws once
per instance (ΔVT and Δμ scaled by 1/√(W·L) of the instance, ΔW and ΔL absolute), and Magic
writes one instance per drawn finger. So the simulated netlist carries one instance per
finger as well: a device `XM1 … w=16u ng=8` of the template becomes `XM1_f1 … XM1_f8`, each
`w=2u ng=1`, with the junction areas and perimeters of the ng-finger device (the kit model's
own formula, shared inner diffusions included) shared equally among its fingers, so that
the schematic's junctions are those of the multi-finger device. The kit model also divides
its outer-fringe gate capacitance by ng (`cfrw/ng`): one-finger instances carry it once per
finger, in the schematic as in the extracted netlist. `per_finger=False` gives the
template's one-line-per-device form (documentation, and the comparison of the two forms).
(Merging the extracted fingers back into one instance per device was tried: attaching the
fingers at one node of each net's resistor network moved the systematic offset by -4.8 mV.)
"""
from __future__ import annotations

from ...block import Netlist
# the finger expansion lives in the core (shuntpeak/fingers.py); the names stay importable here
from ...fingers import FINGER, WMIN, Z1, Z2, expand_fingers, junctions  # noqa: F401
from . import bench

SUBCKT = "sacomp"
PORTS = ["inp", "inn", "clk", "q", "qb", "outp", "outn", "vdd", "vss"]


def build(sizing: dict | None = None, per_finger: bool = True) -> Netlist:
    sz = sizing or bench.sizing()
    text = bench.core(sz=sz)
    if per_finger:
        text = expand_fingers(text)
    return Netlist(text, SUBCKT, list(PORTS), sz)
