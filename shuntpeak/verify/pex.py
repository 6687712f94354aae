"""python -m shuntpeak pex CELL — post-layout netlist for ngspice with the kit's models.

Neither Magic nor klayout-pex extracts the kit's `inductor2`: Magic treats a winding as
plain metal (LA shorted to LB) and its extresist fails on it; kpex stops on the IND pin
layer. So every spiral is black-boxed and its lumped model stitched in:

1. The cell is built from the registry and written (GDS + CDL) to build/pex/CELL/.
2. geomcheck runs first: the lumped model is only valid if the drawing is the geometry the
   model was computed from (turns, w, s, d); a mismatch stops the extraction.
3. A copy of the layout is made in which each spiral cell (a cell with IND shapes) keeps only
   what lies outside its IND marker: the TopMetal2 lead stubs, which belong to the wiring;
   everything under IND (winding, underpasses, vias, markers, pins and texts) is removed.
   The copy is flattened.
4. Magic (kit magicrc) extracts it: devices as X-calls of the kit models
   (sg13_lv_nmos w= l= ad= as= pd= ps=, rppd, cap_cmim), `extresist` for the wiring
   resistance (tolerance 10), and all capacitance to substrate and between nets
   (`ext2spice cthresh 0`).
   Antenna diodes (the kit's dantenna/dpantenna, recognised by the diode layer) are taken
   out of the copy too: Magic's `extresist` crashes (SIGSEGV, measured on the LNA with its
   g1 diode) on a diode device. Only the recognition layer is removed: the diffusion stays,
   so its area still loads the net (as plain diffusion), and the diode itself is put back
   from the CDL in step 5, as the kit device the benches simulate.
5. For each spiral instance of the CDL (an X-call of a spiral subcircuit in the top cell),
   the call `XL… <LA net> <LB net> <sub net> spiral_<name>` and the Spiral.subckt()
   definition are added; the nets are the top cell's nets of the same name, so every net at
   a spiral port must carry a label (a pin) in the layout.

Output: build/pex/CELL/CELL.pex.spice with `.subckt CELL <ports>`.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..spice import BUILD
from ..errors import CheckFailed
from ..layout.tech import layer
from . import geomcheck
from .cdl import spice_lines

PEX_DIR = BUILD / "pex"
L_IND = layer("IND")


class PexError(CheckFailed):
    pass


@dataclass
class PexResult:
    cell: str
    netlist: Path
    seconds: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    spirals: list = field(default_factory=list)


def blackbox_spirals(gds_in: Path, gds_out: Path) -> list:
    """Write a flat copy of gds_in without anything under each spiral's IND marker;
    return the names of the spiral cells that were emptied."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_in))
    li_ind = ly.find_layer(*L_IND)
    emptied = []
    if li_ind is not None:
        for cell in list(ly.each_cell()):
            if cell.shapes(li_ind).is_empty():
                continue
            ind = db.Region(cell.shapes(li_ind)).merged()
            for li in ly.layer_indexes():
                shapes = cell.shapes(li)
                if shapes.is_empty():
                    continue
                info = ly.get_info(li)
                keep = db.Region(shapes) - ind
                shapes.clear()
                if info.layer == L_IND[0]:
                    continue        # IND pins (27/2) straddle the marker edge: drop all of 27/*
                # texts (pins' names, IND texts) of the spiral are dropped with it
                shapes.insert(keep)
            emptied.append(cell.name)
    from ..layout import tech
    rd = tech._deck_layers()["recog_diode"]
    li_rd = ly.find_layer(*rd)
    if li_rd is not None:
        for cell in ly.each_cell():
            cell.shapes(li_rd).clear()
    top = ly.top_cell()
    # only the top cell's labels name nets: the device cells' pin texts (D, G, S, T, ...)
    # would become extra ports of the flat cell
    for cell in ly.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for li in ly.layer_indexes():
            sh = cell.shapes(li)
            texts = [s for s in sh.each() if s.is_text()]
            for s in texts:
                sh.erase(s)
    top.flatten(-1, True)
    ly.write(str(gds_out))
    return emptied


MAGIC_SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


PLAIN_SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def cap_totals(spice_text: str) -> dict:
    """{net: total capacitance in fF (to the substrate plus every coupling)} of a Magic netlist,
    resistor nodes (net.nK) summed into their net."""
    from collections import Counter
    sub = substrate_net(spice_text)
    tot = Counter()
    for ln in spice_text.splitlines():
        tok = ln.split()
        if len(tok) >= 4 and tok[0][:1] in "Cc" and tok[3].endswith("f"):
            a, b, v = tok[1].split(".")[0], tok[2].split(".")[0], float(tok[3][:-1])
            if a == b:
                continue
            for n in (a, b):
                if n != sub:
                    tot[n] += v
    return dict(tot)


def run_magic(gds: Path, top: str, run_dir: Path, plain: bool = False) -> Path:
    """Magic extraction; plain=True: no resistance extraction (the reference for capacitance)."""
    magicrc = pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    out = run_dir / f"{top}.{'plain' if plain else 'magic'}.spice"
    script = run_dir / ("plain.tcl" if plain else "extract.tcl")
    script.write_text((PLAIN_SCRIPT if plain else MAGIC_SCRIPT).format(gds=gds.name, top=top, out=out.name))
    log = run_dir / "magic.log"
    with open(log, "w") as fh:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                           cwd=run_dir, env=pdk.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                           timeout=1200)
    if p.returncode != 0 or not out.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise PexError(f"magic failed (rc={p.returncode}); see {log}\n{tail}")
    return out


KPEX = pdk.KPEX


def run_kpex(gds: Path, top: str, run_dir: Path) -> Path:
    """klayout-pex 2.5D RC extraction (installed by `make kpex`), devices black-boxed as
    their kit models. The dummy-schematic LVS kpex runs internally reports a mismatch by
    design; only its connectivity is used."""
    if not KPEX.is_file():
        raise PexError(f"klayout-pex not installed ({KPEX}); run `make kpex`")
    out_dir = run_dir / "kpex"
    log = run_dir / "kpex.log"
    with open(log, "w") as fh:
        p = subprocess.run([str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds),
                            "--cell", top, "--2.5D", "--mode", "RC", "--blackbox", "True",
                            "--threads", "2", "--out-dir", str(out_dir)],
                           cwd=run_dir, env=pdk.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                           timeout=1200)
    found = sorted(out_dir.rglob(f"{top}_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not found:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise PexError(f"kpex failed (rc={p.returncode}); see {log}\n{tail}")
    return found[0]


def spiral_calls(cdl_text: str, top: str, spiral_cells: list) -> list:
    """[(inst, la, lb, sub, subckt)] of the spiral subcircuit calls in the top cell's CDL."""
    calls, cur = [], None
    for ln in spice_lines(cdl_text):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
        elif tok[0].upper().startswith(".ENDS"):
            cur = None
        elif cur is not None and tok[0][0] in "Xx" and tok[-1] in spiral_cells:
            if cur != top:
                raise PexError(f"spiral {tok[-1]} is placed inside {cur}, not in the top cell "
                               f"{top}: stitching handles spirals placed in the top cell only")
            calls.append((tok[0], tok[1], tok[2], tok[3], tok[-1]))
    return calls


def diode_calls(cdl_text: str, top: str) -> list:
    """[(inst, anode, cathode, model, params)] of the antenna diodes (D lines) of the top
    cell's CDL; a diode inside a subcell is refused (stitching names top-cell nets only)."""
    from .cdl import DIODE_MODELS
    calls, cur = [], None
    for ln in spice_lines(cdl_text):
        tok = ln.split()
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
        elif tok[0].upper().startswith(".ENDS"):
            cur = None
        elif cur is not None and tok[0][0] in "Dd" and len(tok) > 3 and tok[3] in DIODE_MODELS:
            if cur != top:
                raise PexError(f"diode {tok[0]} is inside {cur}, not in the top cell {top}")
            calls.append((tok[0][1:], tok[1], tok[2], tok[3], " ".join(tok[4:])))
    return calls


def substrate_net(spice_text: str) -> str | None:
    """The net on the body terminal of the NMOS devices (the p-substrate), base name."""
    from collections import Counter
    bodies = Counter()
    for ln in spice_text.splitlines():
        tok = ln.split()
        if len(tok) > 5 and tok[0][:1] in "Xx" and tok[5] == "sg13_lv_nmos":
            bodies[tok[4].split(".")[0]] += 1
    return bodies.most_common(1)[0][0] if bodies else None


def undouble_coupling(magic_spice: str) -> tuple[str, dict]:
    """Magic's `extresist` netlist writes each net's total capacitance (to the substrate AND to
    its neighbours) as capacitance to the substrate node, spread over the net's resistor
    nodes, and then writes the coupling capacitors again: every coupling counts twice
    (measured: the composite's `out` carries 21.70 + 1.60 fF to ground plus 1.64 fF of
    couplings, where a plain extraction gives 21.66 fF to ground plus the same couplings; on
    the comparator 19.8 fF against 12.8 fF on outn). Here each net's capacitors to the
    substrate node are scaled so that they sum to their total less that net's couplings.
    Only nets that extresist split into resistor nodes are corrected (measured: a net it left
    whole carries Magic's plain capacitance). The substrate node
    is the body net of the NMOS devices. Returns (text, {net: (before, after)})."""
    import re
    from collections import Counter, defaultdict
    lines = magic_spice.splitlines()
    caps = []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 4 and tok[0][:1] in "Cc" and not tok[0].startswith("*"):
            m = re.fullmatch(r"([-+0-9.eE]+)f", tok[3])
            if m:
                caps.append((i, tok[1], tok[2], float(m.group(1))))
    if not caps:
        return magic_spice, {}
    sub = substrate_net(magic_spice) or Counter(
        n for _, a, b, _ in caps for n in (a, b)).most_common(1)[0][0]
    base = lambda n: n.split(".")[0]
    ground, coupling = defaultdict(float), defaultdict(float)
    for _, a, b, v in caps:
        if sub in (a, b):
            n = b if a == sub else a
            if base(n) != base(sub):
                ground[base(n)] += v
        elif base(a) != base(b):
            coupling[base(a)] += v
            coupling[base(b)] += v
    # only the nets extresist split into resistor nodes (name.nK) carry the doubled total;
    # a net it left whole keeps Magic's plain capacitance to the substrate
    split = {base(n) for _, a, b, _ in caps for n in (a, b) if "." in n and base(n) != base(sub)}
    scale, stats = {}, {}
    for n, g in ground.items():
        if n not in split:
            continue
        k = coupling.get(n, 0.0)
        scale[n] = max(0.0, g - k) / g if g > 0 else 1.0
        stats[n] = (g, g * scale[n])
    for i, a, b, v in caps:
        if sub in (a, b):
            n = base(b if a == sub else a)
            if n in scale and scale[n] != 1.0:
                tok = lines[i].split()
                tok[3] = f"{v * scale[n]:.5g}f"
                lines[i] = " ".join(tok)
    return "\n".join(lines) + "\n", stats


def stitch(magic_spice: str, top: str, calls: list, spirals: dict,
           ports: list | None = None, diodes: list = ()) -> tuple[str, dict]:
    """Add the spiral models and the antenna diodes (kit models, cornerDIO.lib) to the Magic
    netlist (ports put in the cell's CDL order); count its elements."""
    lines = spice_lines(magic_spice)
    try:
        i_sub = next(i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {top.lower()} "))
        i_end = next(i for i in range(i_sub, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise PexError(f"no .subckt {top} in the Magic netlist") from None
    if ports is not None:
        got = lines[i_sub].split()[2:]
        if sorted(got) != sorted(ports):
            raise PexError(f"extracted ports {got} differ from the cell's ports {ports}")
        lines[i_sub] = f".subckt {top} {' '.join(ports)}"
    body = lines[i_sub + 1:i_end]
    nets = set(lines[i_sub].split()[2:])
    for l in body:
        nets.update(t for t in l.split()[1:] if "=" not in t)
    add, defs = [], []
    for inst, la, lb, sub, subckt in calls:
        for n in (la, lb, sub):
            if n not in nets:
                raise PexError(f"net {n!r} at spiral {inst} is not in the extracted netlist: "
                               f"label it (a pin) in the layout so the model can be stitched")
        sp = spirals[subckt]
        add.append(f"XL{inst} {la} {lb} {sub} {sp.subckt_name}")
        if sp.subckt() not in defs:
            defs.append(sp.subckt())
    for inst, a, k, model, params in diodes:
        for n in (a, k):
            if n not in nets:
                raise PexError(f"net {n!r} at diode {inst} is not in the extracted netlist: "
                               f"label it (a pin) in the layout so the diode can be stitched")
        add.append(f"X{inst} {a} {k} {model} {params}")
    counts = {"devices": sum(1 for l in body if l[:1] in "Xx"),
              "R": sum(1 for l in body if l[:1] in "Rr"),
              "C": sum(1 for l in body if l[:1] in "Cc"),
              "spirals": len(calls), "diodes": len(diodes)}
    head = [f"* post-layout netlist of {top}: R and C of the wiring and",
            "* devices, spirals black-boxed and replaced by their lumped models (Spiral.subckt())"]
    lib = [f".lib '{pdk.models_dir()}/cornerDIO.lib' dio_tt"] if diodes else []
    out = head + lib + lines[:i_end] + ["* spiral lumped models and antenna diodes stitched at "
                                        "their ports"] + add + lines[i_end:] + [""] + defs
    return "\n".join(out) + "\n", counts


def extract(cell_name: str, run_dir: Path | None = None, engine: str = "magic",
            cell=None) -> PexResult:
    """cell: an already built cell to extract (default: the registry's cell_name)."""
    from ..layout import cells
    t0 = time.time()
    if engine not in ("magic", "kpex"):
        raise PexError(f"unknown engine {engine!r} (magic, kpex)")
    run_dir = Path(run_dir or PEX_DIR / (cell_name.replace(".", "p") +
                                         ("" if engine == "magic" else f"_{engine}")))
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cell = cell if cell is not None else cells.build(cell_name)
    gds, cdl = cell.write(run_dir)
    spirals = geomcheck.spirals_of(cell)
    ok, rows = geomcheck.check_files(gds, cdl, spirals)
    if not ok:
        raise PexError("geomcheck failed: the drawn spirals are not their models\n"
                       + geomcheck.report(rows))
    t1 = time.time()
    bb = run_dir / f"{cell.name}_bb.gds"
    emptied = blackbox_spirals(gds, bb)
    if set(emptied) != set(spirals):
        raise PexError(f"spiral cells in the layout {sorted(emptied)} differ from the cells "
                       f"with a Spiral model {sorted(spirals)}")
    t2 = time.time()
    mag = (run_magic if engine == "magic" else run_kpex)(bb, cell.name, run_dir)
    t3 = time.time()
    calls = spiral_calls(cdl.read_text(), cell.name, emptied)
    raw = mag.read_text()
    if engine == "magic":
        raw, _ = undouble_coupling(raw)
    text, counts = stitch(raw, cell.name, calls, spirals, cell.ports,
                          diode_calls(cdl.read_text(), cell.name))
    out = run_dir / f"{cell.name}.pex.spice"
    out.write_text(text)
    t4 = time.time()
    return PexResult(cell.name, out, {"build+geomcheck": t1 - t0, "blackbox": t2 - t1,
                                      engine: t3 - t2, "stitch": t4 - t3, "total": t4 - t0},
                     counts, [c[0] for c in calls])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak pex")
    ap.add_argument("cell")
    ap.add_argument("--engine", choices=("magic", "kpex"), default="magic",
                    help="magic (default) or kpex (klayout-pex 2.5D; `make kpex` installs it)")
    a = ap.parse_args(argv)
    try:
        r = extract(a.cell, engine=a.engine)
    except PexError as e:
        print(f"pex {a.cell}: FAILED\n{e}", file=sys.stderr)
        return 1
    print(f"pex {r.cell}: {r.netlist}")
    print(f"  devices {r.counts['devices']}, R {r.counts['R']}, C {r.counts['C']}, "
          f"spirals stitched {r.counts['spirals']} ({', '.join(r.spirals) or '-'})")
    print("  time: " + ", ".join(f"{k} {v:.1f} s" for k, v in r.seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
