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
4. Magic (kit magicrc) extracts it twice, and one netlist is merged from the two runs
   (extract_rc, merge_rc; docs/extraction.md §3):
   - a capacitance-only run (`extract all; ext2spice cthresh 0`): every net's capacitance to
     the substrate and every coupling, on labelled and unlabelled nets alike — the reference;
   - an `extresist` run (tolerance 10) on a copy in which each net keeps one pin label and
     every further pin of the same name is a child cell's port (split_pins): its devices as
     X-calls of the kit models (sg13_lv_nmos w= l= ad= as= pd= ps=, rppd, cap_cmim) with
     resistor-node terminals, and, from its .res.ext, every resistor and the position and
     capacitance share of every resistor node.
   The merged netlist takes devices and resistors from the second run and every capacitance
   from the first, spread over each net's resistor nodes. (extresist's own netlist writes each
   net's couplings again as capacitance to ground, and drops the substrate capacitance of an
   unlabelled net it splits; it writes no resistance between pins of one net.)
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
import math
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


def node_base(node: str) -> str:
    """The net a node of a Magic netlist belongs to: resistor nodes `net.tK`/`net.nK`, our
    extra-pin nodes `net.pK` and Magic's generated names `a_x_y#` reduce to `net`/`a_x_y`."""
    return node.split(".")[0].rstrip("#")


_SCALE_FF = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


def cap_fF(v: str) -> float:
    """A SPICE capacitance ('9.58f', '0.138p', '1e-15') in fF."""
    v = v.lower()
    if v[-1:] in _SCALE_FF:
        return float(v[:-1]) * _SCALE_FF[v[-1]]
    return float(v) * 1e15


def cap_totals(spice_text: str) -> dict:
    """{net: total capacitance in fF (to the substrate plus every coupling)} of a Magic netlist,
    resistor nodes (net.nK) summed into their net."""
    from collections import Counter
    sub = substrate_net(spice_text)
    tot = Counter()
    for ln in spice_text.splitlines():
        tok = ln.split()
        if len(tok) >= 4 and tok[0][:1] in "Cc":
            a, b, v = node_base(tok[1]), node_base(tok[2]), cap_fF(tok[3])
            if a == b:
                continue
            for n in (a, b):
                if n != sub:
                    tot[n] += v
    return dict(tot)


def cap_table(spice_text: str, sub: str | None = None, top: str | None = None
              ) -> tuple[dict, dict, str]:
    """({net: fF to the substrate}, {(net_a, net_b) sorted: fF coupling}, substrate net) of a
    Magic netlist (of its subcircuit `top` only, when given), every node reduced to its net
    (node_base)."""
    from collections import defaultdict
    sub = node_base(sub or substrate_net(spice_text) or "")
    ground, coupling = defaultdict(float), defaultdict(float)
    text = spice_text
    if top is not None:
        lines, i, j = _top_lines(spice_text, top)
        text = "\n".join(lines[i:j])
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) < 4 or tok[0][:1] not in "Cc":
            continue
        v = cap_fF(tok[3])
        a, b = node_base(tok[1]), node_base(tok[2])
        if a == b or v == 0:
            continue
        if sub in (a, b):
            ground[b if a == sub else a] += v
        else:
            coupling[tuple(sorted((a, b)))] += v
    return dict(ground), dict(coupling), sub


def _magic(script: str, run_dir: Path, name: str) -> None:
    magicrc = pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    (run_dir / f"{name}.tcl").write_text(script)
    log = run_dir / f"{name}.log"
    with open(log, "w") as fh:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), f"{name}.tcl"],
                           cwd=run_dir, env=pdk.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                           timeout=1200)
    if p.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise PexError(f"magic failed (rc={p.returncode}); see {log}\n{tail}")


def run_magic(gds: Path, top: str, run_dir: Path, plain: bool = False) -> Path:
    """Magic extraction in its own folder run_dir/plain or run_dir/res (each run writes its
    own .ext files). plain=True: `extract all; ext2spice` only — the reference for every
    capacitance; otherwise `extresist all` (tolerance 10) for the resistance networks, whose
    .res.ext sits beside the netlist."""
    sub = Path(run_dir) / ("plain" if plain else "res")
    sub.mkdir(parents=True, exist_ok=True)
    out = sub / f"{top}.{'plain' if plain else 'magic'}.spice"
    script = (PLAIN_SCRIPT if plain else MAGIC_SCRIPT).format(gds=Path(gds).resolve(), top=top,
                                                              out=out.name)
    _magic(script, sub, "plain" if plain else "extract")
    if not out.is_file():
        raise PexError(f"magic wrote no {out}; see {sub}")
    return out


PIN_CELL = "shuntpeak_xpin"


def split_pins(gds_in: Path, gds_out: Path) -> dict:
    """The copy extresist reads: every net keeps one pin label in the (flat) top cell, the first
    by position (x, then y); each further pin of the same name becomes a child cell of its own
    holding the pin's metal, pin shape and a port label `P`. extresist crashes (SIGSEGV) on a
    net with two port labels of different names and writes no resistance between two of the
    same name, but it takes a child cell's port as a drive point of the net: the network then
    reaches every pin. Returns {child cell name: (net, k, x µm, y µm)}; in the merged netlist
    that pin is the node `net.pK`."""
    import klayout.db as db
    from collections import defaultdict
    from ..layout import tech
    ly = db.Layout()
    ly.read(str(gds_in))
    top = ly.top_cell()
    occ = defaultdict(list)
    for metal in tech.METALS:
        lt, lp = tech.layer(metal, "text"), tech.layer(metal, "pin")
        li_t = ly.find_layer(*lt)
        if li_t is None:
            continue
        for s in top.shapes(li_t).each():
            if s.is_text():
                occ[s.text_string].append((s.text_pos.x, s.text_pos.y, metal, li_t, s))
    pins = {}
    for name in sorted(occ):
        if len(occ[name]) < 2:
            continue
        for k, (x, y, metal, li_t, s) in enumerate(sorted(occ[name], key=lambda o: o[:2])[1:], 1):
            li_p = ly.layer(*tech.layer(metal, "pin"))
            li_d = ly.layer(*tech.layer(metal, "drw"))
            at = db.Box(x - 1, y - 1, x + 1, y + 1)
            boxes = [p for p in top.shapes(li_p).each_overlapping(at) if p.is_box() or p.is_polygon()]
            box = boxes[0].bbox() if boxes else db.Box(x - 50, y - 50, x + 50, y + 50)
            for p in boxes:
                top.shapes(li_p).erase(p)
            child = ly.create_cell(f"{PIN_CELL}{len(pins) + 1}")
            child.shapes(li_d).insert(box)
            child.shapes(li_p).insert(box)
            child.shapes(li_t).insert(db.Text("P", db.Trans(db.Point(x, y))))
            top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
            top.shapes(li_t).erase(s)
            pins[child.name] = (name, k, x * ly.dbu, y * ly.dbu)
    ly.write(str(gds_out))
    return pins


@dataclass
class ResNetworks:
    """What Magic's extresist wrote (.res.ext): the resistor nodes {name: (C aF, x µm, y µm)},
    the resistors [(a, b, ohm)] and the nodes it replaced by a network (killnode)."""
    nodes: dict
    resistors: list
    killed: set

    def r_by_net(self) -> dict:
        """{net: the sum of its resistors, Ω} (nets by node_base)."""
        from collections import defaultdict
        r = defaultdict(float)
        for a, _, v in self.resistors:
            r[node_base(a)] += v
        return dict(r)


# .res.ext coordinates are internal units: lambda (0.01 µm in the kit's magic tech) times the
# scale line's third value
LAMBDA_UM = 0.01


def read_res_ext(path: Path, pins: dict | None = None) -> ResNetworks:
    """Parse a .res.ext; nodes of the pin cells of split_pins are renamed net.pK."""
    import shlex
    pins = pins or {}
    unit = LAMBDA_UM
    ren = {}

    def name(n):
        if "/" in n:
            cell = n.split("/")[0].rsplit("_", 1)[0]
            if cell in pins:
                net, k = pins[cell][:2]
                ren[n] = f"{net}.p{k}"
                return ren[n]
        return n
    nodes, res, killed = {}, [], set()
    for ln in Path(path).read_text().splitlines():
        tok = shlex.split(ln)
        if not tok:
            continue
        if tok[0] == "scale":
            unit = LAMBDA_UM * float(tok[3])
        elif tok[0] == "rnode":
            nodes[name(tok[1])] = (float(tok[3]) * 1e-3, float(tok[4]) * unit, float(tok[5]) * unit)
        elif tok[0] == "resist":
            res.append((name(tok[1]), name(tok[2]), float(tok[3])))
        elif tok[0] == "killnode":
            killed.add(tok[1])
    return ResNetworks(nodes, res, killed)


def _substrate_of(ext: Path, spice_text: str) -> str:
    """The substrate node as ext2spice names it: the .ext `substrate` line's name ('sub!' is
    written 'sub'), else the NMOS body net."""
    words = set(spice_text.split())
    for ln in Path(ext).read_text().splitlines():
        if ln.startswith("substrate "):
            n = ln.split('"')[1]
            for cand in (n, n.rstrip("!"), n.rstrip("#")):
                if cand in words:
                    return cand
    s = substrate_net(spice_text)
    if s is None:
        raise PexError(f"no substrate node found ({ext})")
    return s


def _top_lines(spice_text: str, top: str) -> tuple[list, int, int]:
    lines = spice_text.splitlines()
    try:
        i = next(i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {top.lower()} "))
        j = next(j for j in range(i, len(lines)) if lines[j].lower().startswith(".ends"))
    except StopIteration:
        raise PexError(f"no .subckt {top} in the Magic netlist") from None
    return lines, i, j


D_COUPLE = 10.0     # µm: the reach of a coupling along a net (merge_rc)
MIN_PIECE = 0.05    # a coupling's piece at one node: at least this share of its half
MAX_PIECES = 1      # and at most this many pieces a half (the largest)
# a capacitance this small (fF) that a corner style does not write (below that run's own
# threshold) keeps its typical value at that corner: no factor is known, and its share of any
# node's capacitance is below the styles' own rounding (issue 21: 0.001 fF between two
# unlabelled nets of the bias cell, absent from the lrlc run)
C_FLOOR = 0.01


def merge_rc(top: str, plain_text: str, sub_p: str, res_text: str, sub_r: str,
             res_net: ResNetworks, pins: dict, corners: dict | None = None) -> tuple[str, dict]:
    """One netlist from the two Magic runs: devices (with the resistor-node terminals) from the
    extresist run, every resistor from its .res.ext, every capacitance from the plain run.

    A net's capacitance to the substrate is spread over its resistor nodes in proportion to
    the capacitance extresist gave each node (its share of the net's area; on a net extresist
    left whole, its one node). A coupling between nets a and b is split in two halves: one
    spread over a's nodes by those shares, each piece to b's node nearest to it, the other the
    same way round; a node's share is weighted down by 1 / (1 + (d / D_COUPLE)²) with d its
    distance to that nearest node, as a coupling lies where the nets run close. So every net's capacitance to the substrate and every coupling equals the
    plain run's, to rounding. Each extra pin (split_pins) is joined to its net's port node by
    1 mΩ: the parent connects every pin of a net.

    corners: {'hi': StyleTables, 'lo': StyleTables} of the kit's corner styles (extract_rc);
    each R and C of the merged netlist then gets a line `*rc <name> <hi> <lo>`: a capacitor
    piece to the substrate its net's ground C in the style's plain run over the typical plain
    run's, a coupling piece its net pair's coupling ratio, a resistor its net's total
    resistance in the style's .res.ext over the typical .res.ext's. A net or net pair the
    typical runs have and a style's run lacks is refused (PexError). The Rpin joins get none."""
    from collections import defaultdict
    lines, i_sub, i_end = _top_lines(res_text, top)
    head = lines[i_sub]
    body = [l for l in lines[i_sub + 1:i_end] if l[:1] in "Xx"]
    ground, coupling, _ = cap_table(plain_text, sub_p)
    sub_b = node_base(sub_r)
    # every node of the merged netlist, by net (X lines: nodes, model, parameters)
    nodes = defaultdict(set)
    for t in head.split()[2:]:
        nodes[node_base(t)].add(t)
    for l in body:
        tok = l.split()
        k = next(i for i, t in enumerate(tok) if "=" in t) if any("=" in t for t in tok) else len(tok)
        for t in tok[1:k - 1]:
            nodes[node_base(t)].add(t)
    for l in lines[i_sub + 1:i_end]:       # nodes only capacitors touch (an rppd body)
        tok = l.split()
        if len(tok) >= 4 and tok[0][:1] in "CcRr":
            for t in tok[1:3]:
                nodes[node_base(t)].add(t)
    for a, b, _ in res_net.resistors:
        nodes[node_base(a)].add(a)
        nodes[node_base(b)].add(b)
    for n in res_net.nodes:
        nodes[node_base(n)].add(n)
    missing = sorted(n for n in set(ground) | {x for ab in coupling for x in ab}
                     if n not in nodes and n != node_base(sub_p))
    if missing:
        raise PexError(f"nets of the capacitance-only run not in the resistance run: {missing[:10]}"
                       f"{' …' if len(missing) > 10 else ''}")

    def share(net):
        """[(node, weight)] summing to 1."""
        ns = sorted(nodes[net])
        w = [(n, res_net.nodes[n][0]) for n in ns if n in res_net.nodes and res_net.nodes[n][0] > 0]
        tot = sum(v for _, v in w)
        if tot > 0:
            return [(n, v / tot) for n, v in w]
        # no node capacitance written (a net without couplings): its resistor nodes alike
        rn = [n for n in ns if n in res_net.nodes]
        if rn:
            return [(n, 1.0 / len(rn)) for n in rn]
        return [(ns[0], 1.0)]

    def nearest(node, net):
        cand = sorted(nodes[net])
        if len(cand) == 1 or node not in res_net.nodes:
            return share(net)[0][0] if len(cand) > 1 else cand[0]
        _, x, y = res_net.nodes[node]
        xy = [(n, res_net.nodes[n]) for n in cand if n in res_net.nodes]
        if not xy:
            return cand[0]
        return min(xy, key=lambda t: ((t[1][1] - x) ** 2 + (t[1][2] - y) ** 2, t[0]))[0]
    caps = defaultdict(float)
    src = {}                # capacitor key -> ('g', net) or ('c', (net_a, net_b)): its corner ratio
    sub_node = sub_r
    for net, g in ground.items():
        if net == sub_b:
            continue
        for n, w in share(net):
            caps[(n, sub_node)] += g * w
            src[(n, sub_node)] = ("g", net)
    def dist(n, m):
        if n not in res_net.nodes or m not in res_net.nodes:
            return 0.0
        return math.hypot(res_net.nodes[n][1] - res_net.nodes[m][1],
                          res_net.nodes[n][2] - res_net.nodes[m][2])
    for (a, b), c in coupling.items():
        if sub_b in (a, b):
            continue
        for x, y in ((a, b), (b, a)):
            # a coupling lies where the two nets are close: a node's share counts less the
            # farther it is from the other net (1 / (1 + (d / D_COUPLE)^2))
            part = [(n, m, w / (1 + (dist(n, m) / D_COUPLE) ** 2))
                    for n, w in share(x) for m in [nearest(n, y)]]
            tot = sum(p for _, _, p in part)
            # pieces under MIN_PIECE of the half go to the others, and at most MAX_PIECES
            # are kept (the largest): each coupling capacitor couples two nets' matrix rows,
            # so their number sets the transient's cost (the netlist stays small)
            part = sorted((t for t in part if t[2] >= MIN_PIECE * tot), key=lambda t: (-t[2], t[0]))[:MAX_PIECES] \
                or sorted(part, key=lambda t: (-t[2], t[0]))[:MAX_PIECES]
            tot = sum(p for _, _, p in part)
            for n, m, p in part:
                caps[tuple(sorted((n, m)))] += 0.5 * c * p / tot
                src[tuple(sorted((n, m)))] = ("c", (a, b))
    rc_lines = []
    if corners is not None:
        typ = {"g": ground, "c": coupling, "r": res_net.r_by_net()}
        memo = {}

        def ratios(kind, key):
            """(hi, lo): the key's value in each corner style over the typical runs'."""
            if (kind, key) not in memo:
                out_ = []
                for side in ("hi", "lo"):
                    t = corners[side]
                    got = {"g": t.ground, "c": t.coupling, "r": t.r_net}[kind].get(key, 0.0)
                    want = typ[kind].get(key, 0.0)
                    if kind in ("g", "c") and got == 0 and 0 < want < C_FLOOR:
                        out_.append(1.0)
                        continue
                    if not (got > 0 and want > 0):
                        what = {"g": "capacitance to the substrate of net", "c": "coupling of nets",
                                "r": "total resistance of net"}[kind]
                        raise PexError(f"corner style ngspice({t.style}): {what} {key} is {got:g} "
                                       f"against {want:g} at typical: no factor for it")
                    out_.append(got / want)
                memo[(kind, key)] = tuple(out_)
            return memo[(kind, key)]
    out = [head] + body
    for k, (a, b, r) in enumerate(res_net.resistors):
        out.append(f"R{k} {a} {b} {max(r, 1e-3):.6g}")
        if corners is not None:
            rc_lines.append((f"R{k}", ratios("r", node_base(a))))
    k = len(res_net.resistors)
    joins = []
    for cell, (net, kk, x, y) in sorted(pins.items(), key=lambda t: (t[1][0], t[1][1])):
        n = f"{net}.p{kk}"
        if n in res_net.nodes or n in nodes[net]:
            out.append(f"Rpin{len(joins)} {net} {n} 1m")
            joins.append(n)
    for j, ((a, b), c) in enumerate(sorted(caps.items())):
        if c > 0:
            out.append(f"C{j} {a} {b} {c:.6g}f")
            if corners is not None:
                rc_lines.append((f"C{j}", ratios(*src[(a, b)])))
    out.append(lines[i_end])
    xy = [f"*xy {n} {x:.3f} {y:.3f}" for n, (_, x, y) in sorted(res_net.nodes.items())]
    rc = []
    if corners is not None:
        rc = [f"* interconnect corner factor of each R and C (hi: Magic style ngspice"
              f"({corners['hi'].style}), lo: ngspice({corners['lo'].style}); extract_rc)"]
        rc += [f"{RC_TAG} {name} {hi:.6g} {lo:.6g}" for name, (hi, lo) in rc_lines]
    text = "\n".join(lines[:i_sub] + ["* resistor node positions (µm), from extresist's .res.ext"]
                     + xy + rc + out + lines[i_end + 1:]) + "\n"
    return text, {"substrate": sub_node, "joins": joins,
                  "ground_fF": sum(v for n, v in ground.items() if n != sub_b),
                  "coupling_fF": sum(c for ab, c in coupling.items() if sub_b not in ab)}


# The kit's own interconnect corners: Magic's extraction styles of ihp-sg13g2-extract.tech
# (`style ngspice variants (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)`): high R with high C and low R
# with low C (metal sheet, contact and via resistances at the process specification's limits;
# the capiche maximum / minimum capacitance tables)
CORNER_STYLES = {"hi": "hrhc", "lo": "lrlc"}
RC_TAG = "*rc"              # `*rc <element> <hi factor> <lo factor>` lines of the merged netlist
MAGIC_JOBS = 3              # Magic runs of extract_rc at once (each is one process, one thread)


@dataclass
class StyleTables:
    """What one corner style's two runs gave: {net: fF to the substrate}, {(a, b): fF
    coupling} (plain run) and {net: sum of its resistors, Ω} (.res.ext)."""
    style: str
    ground: dict
    coupling: dict
    r_net: dict


def ext_style(ext: Path) -> str:
    """The extraction style a .ext file was written in (its `style` line, e.g. 'ngspice()')."""
    for ln in Path(ext).read_text(errors="replace").splitlines()[:10]:
        if ln.startswith("style "):
            return ln.split(None, 1)[1].strip()
    raise PexError(f"no style line in {ext}")


def _in_style(script: str, style: str) -> str:
    """A Magic script with `extract style ngspice(<style>)` before its extraction."""
    anchor = "select top cell\n"
    if anchor not in script:
        raise PexError("the Magic script has no `select top cell` line to put the style after")
    return script.replace(anchor, f"{anchor}extract style ngspice({style})\n", 1)


def run_magic_style(gds: Path, top: str, run_dir: Path, style: str, plain: bool) -> Path:
    """One Magic run in the kit's corner style ngspice(<style>), in run_dir/<style>/plain or
    run_dir/<style>/res: plain, the capacitance-only run (returns its netlist); otherwise the
    extresist run without ext2spice (returns its .res.ext). Refused when the .ext header does
    not name the style (Magic ignores an unknown style with a message only)."""
    d = Path(run_dir) / style / ("plain" if plain else "res")
    d.mkdir(parents=True, exist_ok=True)
    base = PLAIN_SCRIPT if plain else "".join(
        ln + "\n" for ln in MAGIC_SCRIPT.splitlines() if not ln.startswith("ext2spice"))
    out = d / f"{top}.plain.spice"
    _magic(_in_style(base.format(gds=Path(gds).resolve(), top=top, out=out.name), style), d,
           "plain" if plain else "extract")
    got = ext_style(d / f"{top}.ext")
    if got != f"ngspice({style})":
        raise PexError(f"Magic extracted {d} in style {got!r}, not ngspice({style}); see its log")
    res = out if plain else d / f"{top}.res.ext"
    if not res.is_file():
        raise PexError(f"magic wrote no {res}; see {d}")
    return res


def style_tables(style: str, top: str, plain: Path, res_ext: Path, pins: dict) -> StyleTables:
    """StyleTables of one corner style from its plain netlist and its .res.ext."""
    text = plain.read_text()
    g, c, sub = cap_table(text, _substrate_of(plain.parent / f"{top}.ext", text))
    return StyleTables(style, {n: v for n, v in g.items() if n != sub}, c,
                       read_res_ext(res_ext, pins).r_by_net())


def extract_rc(gds: Path, top: str, run_dir: Path, jobs: int | None = None) -> tuple[Path, dict]:
    """The merged Magic netlist of a flat layout (merge_rc): a capacitance-only run and an
    extresist run on the copy of split_pins, both also in the kit's corner styles
    (CORNER_STYLES: run_dir/hrhc/{plain,res}, run_dir/lrlc/{plain,res}), whose ratios to the
    typical runs merge_rc writes as one `*rc <element> <hi> <lo>` line per R and C; the element
    lines keep the typical values. `jobs` Magic runs at once (default MAGIC_JOBS). Refuses a
    layout whose pins short two ports."""
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir)
    t0 = time.time()
    seconds = {}

    def timed(key, f, *a, **k):
        t = time.time()
        r = f(*a, **k)
        seconds[key] = time.time() - t
        return r
    plain = timed("plain", run_magic, gds, top, run_dir, plain=True)
    ptext = plain.read_text()
    shorts = re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted',
                        (plain.parent / "plain.log").read_text(errors="replace"))
    if shorts:
        raise PexError("the layout shorts ports: " + ", ".join(dict.fromkeys(f"{a}-{b}" for a, b in shorts))
                       + " (extresist would crash on it; LVS must fail too)")
    res_gds = run_dir / f"{top}_res.gds"
    pins = split_pins(gds, res_gds)
    _, i, _ = _top_lines(ptext, top)
    ports = ptext.splitlines()[i].split()[2:]
    with ThreadPoolExecutor(max(1, jobs or MAGIC_JOBS)) as ex:
        f_res = ex.submit(timed, "res", run_magic, res_gds, top, run_dir)
        f_sty = {(st, pl): ex.submit(timed, f"{st}/{'plain' if pl else 'res'}", run_magic_style,
                                     gds if pl else res_gds, top, run_dir, st, pl)
                 for st in CORNER_STYLES.values() for pl in (False, True)}
        res = f_res.result()
        got = {k: f.result() for k, f in f_sty.items()}
    for ext in (plain.parent / f"{top}.ext", res.parent / f"{top}.ext"):
        if ext_style(ext) != "ngspice()":
            raise PexError(f"the typical run {ext} is in style {ext_style(ext)!r}, not ngspice()")
    res_ext = res.parent / f"{top}.res.ext"
    rn = read_res_ext(res_ext, pins) if res_ext.is_file() else ResNetworks({}, [], set())
    corners = {side: style_tables(st, top, got[(st, True)], got[(st, False)], pins)
               for side, st in CORNER_STYLES.items()}
    rtext = res.read_text()
    text, info = merge_rc(top, ptext, _substrate_of(plain.parent / f"{top}.ext", ptext),
                          rtext, _substrate_of(res.parent / f"{top}.ext", rtext), rn, pins, corners)
    info["ports"] = ports
    info["seconds"] = {**seconds, "total": time.time() - t0}
    out = run_dir / f"{top}.rc.spice"
    out.write_text(text)
    return out, info


KPEX = pdk.KPEX


def run_kpex(gds: Path, top: str, run_dir: Path) -> Path:
    """klayout-pex 2.5D RC extraction (installed by `make kpex`), devices black-boxed as
    their kit models. The dummy-schematic LVS kpex runs internally reports a mismatch by
    design; only its connectivity is used."""
    if not KPEX.is_file():
        raise PexError(f"klayout-pex not installed ({KPEX}); run `make kpex`")
    run_dir, gds = Path(run_dir).resolve(), Path(gds).resolve()     # kpex runs in run_dir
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


def stitch(magic_spice: str, top: str, calls: list, spirals: dict,
           ports: list | None = None, diodes: list = ()) -> tuple[str, dict]:
    """Add the spiral models and the antenna diodes (kit models, cornerDIO.lib) to the Magic
    netlist (ports put in the cell's CDL order); count its elements."""
    lines = spice_lines(magic_spice)
    # merge_rc's node positions and corner factors (spice_lines drops every other comment)
    xy = [l for l in magic_spice.splitlines() if l.startswith(("*xy ", RC_TAG + " "))]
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
    out = head + lib + xy + lines[:i_end] + ["* spiral lumped models and antenna diodes stitched at "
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
    if engine == "magic":
        mag, _ = extract_rc(bb, cell.name, run_dir)
    else:
        mag = run_kpex(bb, cell.name, run_dir)
    t3 = time.time()
    calls = spiral_calls(cdl.read_text(), cell.name, emptied)
    raw = mag.read_text()
    text, counts = stitch(raw, cell.name, calls, spirals, cell.ports,
                          diode_calls(cdl.read_text(), cell.name))
    out = run_dir / f"{cell.name}.pex.spice"
    out.write_text(text)
    t4 = time.time()
    return PexResult(cell.name, out, {"build+geomcheck": t1 - t0, "blackbox": t2 - t1,
                                      engine: t3 - t2, "stitch": t4 - t3, "total": t4 - t0},
                     counts, [c[0] for c in calls])

def drop_floating(pex_text: str) -> tuple[str, list]:
    """Remove capacitors of nodes that only capacitors touch (Magic writes a kit resistor's
    body as such a node, with its coupling to the wiring: the kit's resistor model already
    carries the body's parasitics, and a node held by capacitors alone has no DC solution: the
    LNA's noise deck with the extracted bias cell found its operating point only by chance,
    issue 21). verify/flow.py applies it to every block. Returns (text, [removed nodes])."""
    lines = pex_text.splitlines()
    touched, cap_nodes = set(), set()
    sub_ports = set()
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            sub_ports.update(tok[2:])
            continue
        if tok[0][:1] in "Cc":
            cap_nodes.update(tok[1:3])
        elif tok[0][:1] in "RrXxLlDdMmVvIi":
            touched.update(t for t in tok[1:] if "=" not in t)
    floating = sorted(cap_nodes - touched - sub_ports - {"0"})
    fl = set(floating)
    out = [ln for ln in lines if not (ln[:1] in "Cc" and set(ln.split()[1:3]) & fl)]
    return "\n".join(out) + "\n", floating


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

