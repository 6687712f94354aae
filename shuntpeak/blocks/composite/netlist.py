"""The composite cell as a block: the stand-in that exercises `check --source extracted` end to
end until the product blocks have layouts. Its schematic is written from the same parameters
its layout generator draws (shuntpeak/layout/composite.py)."""
from __future__ import annotations

from ...block import Netlist
from ...layout import composite as comp


def build(sizing: dict | None = None) -> Netlist:
    return Netlist(comp.schematic(), "composite", ["in", "out", "vdd", "gnd"],
                   {"mos": comp.MOS, "res": comp.RES, "cap": comp.CAP},
                   {"L1": comp.SPIRAL})
