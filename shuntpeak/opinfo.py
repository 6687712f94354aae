"""Operating points of a block's transistors from ngspice (PSP op variables)."""
from __future__ import annotations

import re
from pathlib import Path

from . import pdk, spice

PARAMS = ("ids", "vgs", "vds", "vth", "gm", "gds", "gmb", "cgs", "cgd", "cgb", "cgg", "cdd",
          "cjd", "cjs", "css", "cgsol", "cgdol", "sid", "sig", "cigid", "rg", "fug")


def _num(line):
    m = re.search(r"=\s*([-+0-9.eE]+)", line)
    return float(m.group(1)) if m else None


def measure(dut: str, dut_name: str, devices, nodes, corner: pdk.Corner, run_dir: Path,
            iref: float) -> dict:
    """{'v': {node: V}, 'dev': {name: {param: value}}} — device values are per instance
    (all m parallel fingers together)."""
    run_dir = Path(run_dir).resolve()
    deck = spice.render("rf/op.cir.j2", corner=corner, libs=corner.lib_lines(), dut=dut,
                        dut_name=dut_name, iref=iref, vdd=1.2, nodes=nodes,
                        devices=[d.lower() for d in devices], params=PARAMS, out=run_dir)
    spice.run(deck, run_dir, "op")
    v = {n: _num((run_dir / f"v_{n}.txt").read_text()) for n in nodes}
    dev = {}
    for d in devices:
        vals = {}
        for ln in (run_dir / f"dev_{d.lower()}.txt").read_text().splitlines():
            m = re.match(r"\s*\w+?_(\w+)\s*=\s*([-+0-9.eE]+)", ln)
            if m:
                vals[m.group(1)] = float(m.group(2))
        dev[d] = vals
    return {"v": v, "dev": dev}
