"""python -m shuntpeak lvs CELL — the kit's KLayout LVS deck against our CDL.

Runs run_lvs.py --run_mode=deep on build/layout/CELL.gds with CELL.cdl (both written
from the cell registry, shuntpeak.layout.cells).  Pass only when the deck reports that
the netlists match.  On a mismatch, the extracted netlist is compared with the CDL to say
what differs: ports, device counts per model, device sizes.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..spice import BUILD
from .cdl import parse_netlist

KLAYOUT_PY = "/opt/eda/bin/python"


@dataclass
class LvsResult:
    cell: str
    match: bool
    seconds: float
    run_dir: Path
    differences: list = field(default_factory=list)

    def summary(self) -> str:
        head = f"LVS {self.cell}: {'MATCH' if self.match else 'MISMATCH'} ({self.seconds:.1f} s)"
        return "\n".join([head] + [f"  {d}" for d in self.differences])


def compare(sch: dict, lay: dict, top: str) -> list[str]:
    """What differs between the schematic (CDL) and extracted netlists of subckt top."""
    diffs = []
    s, l = sch.get(top), lay.get(top)
    if s is None or l is None:
        return [f"subcircuit {top} missing from the {'CDL' if s is None else 'layout'}"]
    if sorted(s["ports"]) != sorted(l["ports"]):
        diffs.append(f"ports: CDL {sorted(s['ports'])} vs layout {sorted(l['ports'])}")
    cs, cl = Counter(d[0] for d in s["devices"]), Counter(d[0] for d in l["devices"])
    for m in sorted(set(cs) | set(cl)):
        if cs[m] != cl[m]:
            diffs.append(f"devices {m}: CDL {cs[m]} vs layout {cl[m]}")

    def size(m, p):
        if m.startswith("sg13_"):
            return ("W", round((p.get("w") or 0) * 1e6 * (p.get("m") or 1), 4),
                    "L", round((p.get("l") or 0) * 1e6, 4))
        return tuple((k, round(v * 1e6, 4)) for k, v in sorted(p.items())
                     if k in ("w", "l") and v is not None)
    ss = Counter((d[0], size(d[0], d[1])) for d in s["devices"])
    ls = Counter((d[0], size(d[0], d[1])) for d in l["devices"])
    for k in sorted(set(ss) - set(ls), key=str):
        diffs.append(f"size only in CDL: {k[0]} {k[1]}")
    for k in sorted(set(ls) - set(ss), key=str):
        diffs.append(f"size only in layout: {k[0]} {k[1]}")
    return diffs


def run_lvs(gds: Path, cdl: Path, run_dir: Path, timeout: float = 3600) -> LvsResult:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck = pdk.klayout_tech_dir() / "tech" / "lvs" / "run_lvs.py"
    cmd = [KLAYOUT_PY, str(deck), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    t0 = time.time()
    with open(run_dir / "run.log", "w") as fh:
        proc = subprocess.run(cmd, env=pdk.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                              timeout=timeout, cwd=run_dir)
    dt = time.time() - t0
    text = "\n".join(p.read_text(errors="replace") for p in sorted(run_dir.glob("*.log")))
    ok = "Congratulations! Netlists match." in text
    bad = "Netlists don't match" in text
    if not ok and not bad:
        tail = "\n".join((run_dir / "run.log").read_text(errors="replace").splitlines()[-25:])
        raise RuntimeError(f"LVS did not compare (rc={proc.returncode}) in {run_dir}:\n{tail}")
    res = LvsResult(gds.stem, ok and not bad and proc.returncode == 0, dt, run_dir)
    ext = sorted(run_dir.glob("*_extracted.cir"))
    if ext and not res.match:
        sch = parse_netlist(cdl.read_text())
        lay = parse_netlist(ext[0].read_text())
        res.differences = compare(sch, lay, gds.stem)
    if not res.match and not res.differences:
        res.differences = ["netlists differ in connectivity (see the .lvsdb in the run folder)"]
    (run_dir / "time.txt").write_text(f"{dt:.2f}\n")
    return res


def lvs_cell(name: str) -> LvsResult:
    from ..layout import cells
    gds, cdl = cells.write(name)
    return run_lvs(gds, cdl, BUILD / "lvs" / gds.stem)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak lvs", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    a = ap.parse_args(argv)
    res = lvs_cell(a.cell)
    print(res.summary())
    print(f"report: {res.run_dir}")
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
