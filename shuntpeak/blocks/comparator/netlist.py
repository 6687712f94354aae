"""The StrongARM comparator's netlist: sizing.yaml -> comparator.spice.j2 -> `.subckt sacomp`.

The one source of the simulated netlist and of the LVS reference. A planted fault changes a
drawn size (never a flag the check reads).
"""
from __future__ import annotations

from ...block import Netlist
from ...errors import UsageError
from . import bench

SUBCKT = "sacomp"
PORTS = ["inp", "inn", "clk", "q", "qb", "outp", "outn", "vdd", "vss"]
FAULTS = {"latch": f"latch NMOS {bench.LATCH_NFET} drawn 40 % wider than its twin"}
_FAULT_SCALE = {"latch": {bench.LATCH_NFET: 1.4}}


def build(fault: str | None = None, sizing: dict | None = None) -> Netlist:
    if fault not in (None, "none") and fault not in FAULTS:
        raise UsageError(f"unknown fault {fault!r} for comparator; known: {', '.join(FAULTS)}")
    sz = sizing or bench.sizing()
    text = bench.core(fault_scale=_FAULT_SCALE.get(fault), sz=sz)
    return Netlist(text, SUBCKT, list(PORTS), sz)
