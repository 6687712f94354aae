"""The LNA's benches (block interface): S-parameters, stability, .noise NF, supply current,
two-tone IIP3 and group delay at each corner, on whatever netlist it is given."""
from __future__ import annotations

from ... import rfbench


def measure(netlist, corners, opts) -> dict:
    return rfbench.measure_corners(netlist, corners, opts)
