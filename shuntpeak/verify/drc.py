"""python -m shuntpeak drc CELL — the kit's full KLayout DRC deck on a layout cell.

The deck runs with its default tables (main and extra rules), the antenna rules
(--antenna) and without density (--no_density: density and fill belong to the finished
tile, not to a block).  Violations are read from the .lyrdb and printed by rule; the exit
status is 0 only when there are none.  CELL is a name of shuntpeak.layout.cells
(e.g. nmos_w10_l0.13_ng4, rppd_w1_l10_s3, composite) or a path to a .gds file.
"""
from __future__ import annotations

import argparse
import re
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


def reports(run_dir: Path) -> list:
    """The deck's report databases in a run folder (the merged *_full.lyrdb where written)."""
    return sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))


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
    dbs = reports(run_dir)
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


# --- many small cells in one run ------------------------------------------------------------
# The deck's fixed cost (reading the kit's rule files, ~15-20 s a run) dwarfs a device cell's
# own checks, so a sweep of small cells runs as one layout: each cell flattened into one top
# cell on a grid, BATCH_GAP apart (more than any spacing rule of the deck reaches, so no rule
# sees two cells at once), and each marker given to the cell whose frame (its bounding box
# grown by half the gap) holds it. A marker that no frame holds, or that has no coordinates,
# stops the run (BatchError): it is never dropped.
BATCH_GAP = 40.0          # µm between cells
BATCH_TOP = "drc_batch"
_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class BatchError(RuntimeError):
    pass


def batch_layout(gds_files: dict, out: Path, gap: float = BATCH_GAP) -> dict:
    """Write out (a .gds) holding every cell of gds_files ({name: path}; each file's top cell)
    flattened into one top cell, on a grid `gap` apart. Returns {name: (x0, y0, x1, y1)}, the
    frame of each cell in the top cell (its bounding box grown by gap / 2)."""
    import gdstk
    top = gdstk.Cell(BATCH_TOP)
    frames, x, y, row_h, row_w = {}, 0.0, 0.0, 0.0, 600.0
    for name, path in gds_files.items():
        lib = gdstk.read_gds(str(path))
        tops = lib.top_level()
        if len(tops) != 1:
            raise BatchError(f"{path}: {len(tops)} top cells, need one")
        flat = tops[0].copy(f"flat_{name}").flatten()
        (bx0, by0), (bx1, by1) = flat.bounding_box()
        if x > 0 and x + (bx1 - bx0) > row_w:
            x, y, row_h = 0.0, y + row_h + gap, 0.0
        dx, dy = round(x - bx0, 3), round(y - by0, 3)
        for pg in list(flat.polygons) + [q for path in flat.paths for q in path.to_polygons()]:
            top.add(pg.copy().translate(dx, dy))
        for lb in flat.labels:
            top.add(gdstk.Label(lb.text, (lb.origin[0] + dx, lb.origin[1] + dy), layer=lb.layer,
                                texttype=lb.texttype))
        frames[name] = (x - gap / 2, y - gap / 2, x + (bx1 - bx0) + gap / 2, y + (by1 - by0) + gap / 2)
        x += (bx1 - bx0) + gap
        row_h = max(row_h, by1 - by0)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return frames


def lyrdb_markers(path: Path) -> list:
    """[(rule, cell, [(x, y), ...])] of every marker of a report."""
    root = ET.parse(path).getroot()
    out = []
    items = root.find("items")
    for it in (items if items is not None else []):
        rule = (it.findtext("category") or "").strip().strip("'")
        cell = (it.findtext("cell") or "").strip()
        pts = []
        for v in it.iter("value"):
            nums = [float(n) for n in _NUM.findall((v.text or "").split(":", 1)[-1])]
            pts += list(zip(nums[0::2], nums[1::2]))
        out.append((rule, cell, pts))
    return out


def attribute(markers: list, frames: dict) -> dict:
    """{cell: Counter(rule)} from markers [(rule, cell, points)] by the frame that holds each
    marker's centre; a marker without points, outside every frame, in two frames or reported
    in another cell than the batch's top raises BatchError."""
    per = {n: Counter() for n in frames}
    for rule, cell, pts in markers:
        if not pts:
            raise BatchError(f"a {rule} marker without coordinates")
        if cell not in ("", BATCH_TOP):
            raise BatchError(f"a {rule} marker in cell {cell!r}, not in {BATCH_TOP}")
        cx = sum(p[0] for p in pts) / len(pts)
        cy = sum(p[1] for p in pts) / len(pts)
        hit = [n for n, (x0, y0, x1, y1) in frames.items() if x0 <= cx <= x1 and y0 <= cy <= y1]
        if len(hit) != 1:
            raise BatchError(f"a {rule} marker at ({cx:.3f}, {cy:.3f}) lies in {len(hit)} "
                             f"cell frames {hit}")
        per[hit[0]][rule] += 1
    return per


def run_drc_batch(gds_files: dict, run_dir: Path, antenna: bool = True,
                  density: bool = False) -> dict:
    """One DRC run over many small cells ({name: gds}); {name: DrcResult} as if each had run
    alone (its seconds: the run's, shared). Markers are given to cells by position."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = run_dir / f"{BATCH_TOP}.gds"
    frames = batch_layout(gds_files, gds)
    r = run_drc(gds, run_dir / "drc", antenna=antenna, density=density)
    markers = [m for db in reports(r.run_dir) for m in lyrdb_markers(db)]
    per = attribute(markers, frames)
    n_markers = len(markers)
    if n_markers != sum(r.violations.values()):
        raise BatchError(f"{run_dir}: {n_markers} markers read, the report counts "
                         f"{sum(r.violations.values())}")
    return {n: DrcResult(n, dict(c), {k: r.descriptions.get(k, "") for k in c}, r.seconds, r.run_dir)
            for n, c in per.items()}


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
