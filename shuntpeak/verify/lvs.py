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


def _spice_lines(text: str):
    out, cur = [], None
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and cur is not None:
            cur += " " + s[1:]
            continue
        if cur is not None:
            out.append(cur)
        cur = s
    if cur is not None:
        out.append(cur)
    return out


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1}


def _num(v: str) -> float | None:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", v.strip().lower())
    if not m:
        return None
    try:
        return float(m.group(1)) * _SCALE[m.group(2)]
    except ValueError:
        return None


def parse_netlist(text: str) -> dict:
    """{subckt: {'ports': [...], 'devices': [(model, {param: value})]}} of a SPICE/CDL text."""
    subs, cur = {}, None
    for ln in _spice_lines(text):
        tok = ln.split()
        kw = tok[0].upper()
        if kw == ".SUBCKT":
            cur = subs.setdefault(tok[1], {"ports": tok[2:], "devices": []})
        elif kw.startswith(".ENDS"):
            cur = None
        elif cur is not None and kw[0] in "MRCLQDX":
            params = {k.lower(): _num(v) for k, v in
                      (t.split("=", 1) for t in tok if "=" in t)}
            plain = [t for t in tok[1:] if "=" not in t]
            cur["devices"].append((plain[-1], params))
    return subs


def compare(sch: dict, lay: dict, top: str) -> list[str]:
    """What differs between the schematic (CDL) and extracted netlists of subckt top."""
    diffs = []
    s, l = sch.get(top), lay.get(top)
    if s is None or l is None:
        return [f"subcircuit {top} missing from the {'CDL' if s is None else 'layout'}"]
    if sorted(s["ports"]) != sorted(l["ports"]):
        diffs.append(f"ports: CDL {sorted(s['ports'])} vs layout {sorted(l['ports'])}")
    cs, cl = Counter(m for m, _ in s["devices"]), Counter(m for m, _ in l["devices"])
    for m in sorted(set(cs) | set(cl)):
        if cs[m] != cl[m]:
            diffs.append(f"devices {m}: CDL {cs[m]} vs layout {cl[m]}")

    def size(m, p):
        if m.startswith("sg13_"):
            return ("W", round((p.get("w") or 0) * 1e6 * (p.get("m") or 1), 4),
                    "L", round((p.get("l") or 0) * 1e6, 4))
        return tuple((k, round(v * 1e6, 4)) for k, v in sorted(p.items())
                     if k in ("w", "l") and v is not None)
    ss = Counter((m, size(m, p)) for m, p in s["devices"])
    ls = Counter((m, size(m, p)) for m, p in l["devices"])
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
