"""python -m shuntpeak drc CELL — the kit's full KLayout DRC deck on a layout cell.

The deck runs with its default tables (main and extra rules), the antenna rules
(--antenna) and without density (--no_density: density and fill belong to the finished
tile, not to a block).  Violations are read from the .lyrdb and printed by rule; the exit
status is 0 only when there are none.  CELL is a name of shuntpeak.layout.cells
(e.g. nmos_w10_l0.13_ng4, rppd_w1_l10_s3, composite) or a path to a .gds file.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..spice import BUILD

KLAYOUT_PY = pdk.klayout_python()


@dataclass
class DrcResult:
    cell: str
    violations: dict = field(default_factory=dict)   # rule -> count
    descriptions: dict = field(default_factory=dict)  # rule -> text
    seconds: float = 0.0
    run_dir: Path | None = None

    @property
    def clean(self) -> bool:
        return not self.violations

    def summary(self) -> str:
        if self.clean:
            return f"DRC {self.cell}: clean ({self.seconds:.1f} s)"
        lines = [f"DRC {self.cell}: {sum(self.violations.values())} violations "
                 f"of {len(self.violations)} rules ({self.seconds:.1f} s)"]
        for r, n in sorted(self.violations.items()):
            lines.append(f"  {r:12s} {n:5d}  {self.descriptions.get(r, '')}")
        return "\n".join(lines)


def parse_lyrdb(path: Path) -> tuple[dict, dict]:
    root = ET.parse(path).getroot()
    desc = {}
    for cat in root.iter("category"):
        n, d = cat.find("name"), cat.find("description")
        if n is not None and n.text:
            desc[n.text.strip("'")] = (d.text or "") if d is not None else ""
    counts = Counter()
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = it.find("category")
        if cat is not None and cat.text:
            counts[cat.text.strip().strip("'")] += 1
    return dict(counts), desc


def run_drc(gds: Path, run_dir: Path, antenna: bool = True, density: bool = False,
            topcell: str | None = None, timeout: float = 3600) -> DrcResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck = pdk.klayout_tech_dir() / "tech" / "drc" / "run_drc.py"
    # one process and one KLayout thread per run (--mp: deck parts run in parallel; the kit's
    # --density_thr, default every core, is KLayout's thread count): runs go in parallel instead
    cmd = [KLAYOUT_PY, str(deck), f"--path={gds}", f"--run_dir={run_dir}", "--mp=1",
           "--density_thr=1"]
    if not density:
        cmd.append("--no_density")
    if antenna:
        cmd.append("--antenna")
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t0 = time.time()
    with open(run_dir / "run.log", "w") as fh:
        proc = subprocess.run(cmd, env=pdk.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                              timeout=timeout, cwd=run_dir)
    dt = time.time() - t0
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        tail = "\n".join((run_dir / "run.log").read_text(errors="replace").splitlines()[-20:])
        raise RuntimeError(f"DRC produced no report (rc={proc.returncode}) in {run_dir}:\n{tail}")
    counts, desc = Counter(), {}
    for db in dbs:
        c, d = parse_lyrdb(db)
        counts.update(c)
        desc.update(d)
    log = (run_dir / "run.log").read_text(errors="replace")
    if "Violated rules" in log and not counts:
        raise RuntimeError(f"DRC log reports violations the report parser missed: {run_dir}")
    res = DrcResult(gds.stem, dict(counts), {k: desc.get(k, "") for k in counts}, dt, run_dir)
    (run_dir / "time.txt").write_text(f"{dt:.2f}\n")
    return res


def drc_cell(name: str, antenna: bool = True, density: bool = False) -> DrcResult:
    """Write the registry cell `name` (or take a .gds path) and run DRC in build/drc/."""
    if name.endswith(".gds"):
        gds = Path(name)
    else:
        from ..layout import cells
        gds, _ = cells.write(name)
    return run_drc(gds, BUILD / "drc" / gds.stem, antenna=antenna, density=density)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak drc", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--no-antenna", action="store_true", help="skip the antenna rules")
    ap.add_argument("--density", action="store_true", help="include density (finished tile only)")
    a = ap.parse_args(argv)
    res = drc_cell(a.cell, antenna=not a.no_antenna, density=a.density)
    print(res.summary())
    print(f"report: {res.run_dir}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
