"""Layout generator of the whole LNA, drawn from the Netlist the benches simulate.

`build()` takes `netlist.build()` (its `.text`, `.spirals`), reads the devices of
`.subckt lna` from the text itself (so every size, every net and every device the benches
simulate is what is drawn — no second copy) and lays them out:

* floorplan (signal flow left to right): one row of spirals on top (each its own subcell,
  leads pointing down), a routing channel below it, one row of device slots below the
  channel, a ground rail along the bottom;
* slots: every kit device in its own slot cell — MOS, rppd, cap_cmim — with its local wiring
  and one TopMetal2 pad per terminal that is not ground; ground terminals drop straight into
  the rail.  Slot widths come from the devices' bounding boxes and the pads they need;
* placement: spirals side by side with SPIRAL_GAP between IND markers; each slot wants to
  sit under the spiral lead it connects to and is pushed right of its left neighbour
  (relative placement from bounding boxes; nothing is at a typed coordinate);
* channel: every non-ground net is one TopMetal1 trunk (horizontal) with TopMetal2 branches
  (vertical) down from spiral leads and up from slot pads, TopVia2 at each junction; trunks
  are packed into tracks by the constrained left-edge algorithm (a branch from above and one
  from below in the same column force their trunks' order);
* widths (shuntpeak.layout.route): every trunk and branch at least the kit's EM width for
  the net's largest DC current over the fast/low-resistance/high-supply corners at −40, 27 and
  85 °C (operating points simulated from the same netlist with iref drawn from the bias
  cell's transistor-level netlist, as in the benches) and, for RF nets, the width that keeps the trunk's resistance within the
  net's budget (R_BUDGET);
* RF MOS: the devices the netlist simulates with rfmode=1 are drawn inside a closed p-tap ring
  with the text `rfnmos` (the kit LVS extracts them as RF MOS, rfmode=1, and compares the
  flag), the others with a plain tap column;
* pins in, iref (left edge), out, vdd (right edge) on TopMetal2 at the ends of their trunks,
  gnd on TopMetal2 at the bottom edge, on the rail under the input device.

The CDL that LVS compares is written from the same netlist text: MOS as M lines (W per
finger, m fingers, rfmode kept), rppd/cap_cmim as R/C lines, each spiral as an X-call of its
subcell whose body is the kit's `inductor` line (hierarchical, as the kit deck needs).

The planted layout bugs of the block (Lg one turn short, RF1 shorted, the feedback branch
open, a Metal1 space below M1.b) are patches of this file under tests/faults/lna/, applied by
their tests to a copy of the tree (tests/test_lna_layout.py).
"""
from __future__ import annotations

import hashlib
import json
import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ... import pdk, spice
from ...layout import cells, maze, route, tech
from ...layout.cap import cmim
from ...layout.common import Cell, LayoutError, Rect, contacts, cut_array, via
from ...layout.mos import mos
from ...layout.res import resistor
from ...layout.spiral import spiral_cell
from ...layout.tech import rule, snap, snap_down, snap_up
from ...layout.render import render_png  # noqa: F401  (the LNA's picture: main --png)
from ...verify.cdl import to_cdl
from ...verify.pex import drop_floating  # noqa: F401  (the flow applies it before the hook)
from . import netlist as lna_netlist

CELL = "lna"

# --- stated layout constants (µm) ---------------------------------------------------------
SPIRAL_GAP = 20.0       # between the IND markers of neighbouring spirals
IND_KEEPOUT = 10.0      # from an IND marker to any metal that is not the spiral's own lead
SLOT_GAP = 3.0          # between device slots
CHANNEL_MARGIN = 3.0    # channel edge to the nearest trunk
RAIL_H = 16.0           # ground rail height (RAIL_METALS)
# the rail's metals: Metal1-3 (0.032 ohm/sq) and, issue 10, Metal4 and Metal5 (0.018 ohm/sq):
# M1's source was 2.5 ohm from the gnd pin at the rail's far (east) end, 1.6 ohm of it the rail
RAIL_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
# RF MOS: a Via1 column along this fraction of every drain/source strip (mos(strap=)), issue 10
MOS_STRAP = 0.5
STRAP_JOIN = True       # MIM bottom-plate strap joined to the plate along its side (issue 10)
TAP_W = 0.78            # substrate tie width (kit ptap_minLW)
RING_W = 0.78           # RF MOS guard-ring width
RAIL_PITCH = 20.0       # via patches and substrate ties along the rail
CONT_PITCH = 1.0        # contacts along guard rings and ties
EDGE = 6.0              # block edge to the nearest drawn shape (pins excepted)
BRANCH_MAX = 4.5        # TopMetal2 branches stay below TM2.bR_w (5 µm): TM2.b spacing holds
TRUNK_MAX = 4.0         # RF trunk width cap: wider adds capacitance faster than it saves R
RF_SPACE = 6.0          # between parallel RF trunks (TopMetal1 sidewall coupling)
DC_BRANCH_W = 1.0       # Metal3 / Metal4 routes of the bias nets (µm, at least)
DC_PAD_W = 2.0          # Metal3 pads of the bias nets (a 1 µm route lands inside on the 1 µm grid)
RF_BRANCH_W = 4.0       # RF branches and trunks at least: two TopVia2 columns per junction
GATE_PAD_W = 1.2        # RF MOS gate via column (Metal1 -> Metal2) beside the gate bar
PAD_H = 4.5             # height of a slot's TopMetal2 pad (stack top)

# resistance budget (Ω) of each net's TopMetal1 trunk; nets not listed: bias class
R_BUDGET = {"n_cc": 0.3, "g1": 0.3, "d1": 0.3, "s2": 0.3, "in": 0.5,
            "d2": 0.5, "t1": 0.5, "n_c3": 0.5, "g3": 0.5, "d3": 0.5, "n_l4": 0.5, "g4": 0.5,
            "s4": 0.5, "out": 0.5, "n_l1": 0.5, "n_f1": 1.0, "n_f2": 1.0, "vdd": 0.2}
R_BIAS = 5.0
EM_MARGIN = 1.25        # DC current at the EM corner × this margin

# --- floorplan (which side of the rail each part sits on; positions come from bounding boxes)
# The ground rail is the spine of the block, signal flow left to right along it.  The input
# spiral sits west of the spine with its leads pointing east at the rail (its LB lead meets
# M1's gate, the first slot); the input capacitor under it.  Device slots stand on the rail
# (north), in this order; decoupling capacitors hang under it (south, mirrored).  The other
# spirals sit north above the slots or south below the rail, leads pointing at the rail, so
# two spirals that meet at one device can face each other across the spine.
ROW = ["M1", "Rb1", "Da_g1", "CF2", "CF1", "RF1", "RF2", "M2", "Rd1", "Mb",
       "Cc3", "Rb3", "M3", "Rd2", "Cc2", "Rb2", "M4", "M5", "Co", "Mb5", "Rb5"]
UNDER_WEST = ("Cc1",)
# north slots drawn mirrored (x -> -x): the gate pad of M1, M3, M4 faces the part feeding it
# from the left, the top-plate pad of Cc3 and Cc2 faces the gate it feeds on the right
MIRROR_X = {"M1", "Cc3", "M3", "Cc2", "M4"}
HANGING = ("Cdec",)
SIDE = {"Lg": "W", "L1": "N", "L4": "N", "Lds": "S", "L2": "S", "L3": "S"}
SPIRAL_ORDER = ["Lg", "Lds", "L1", "L2", "L3", "L4"]
# Slots that stay beside their left neighbour (bias and feedback parts of a stage)
GLUE = {"Rb1", "Da_g1", "RF1", "RF2", "CF1", "CF2", "Rb3", "Rb2", "M5", "Mb5", "Rb5", "Mb"}
CHANNEL_H = 12.0        # between a spiral's keep-out and the slots / rail it faces (routes)
STEM = 2.0              # a spiral lead continued this far out of the keep-out before routing
ROUTE_MARGIN = 10.0     # routing room around everything placed (block edge)
ROUTE_TRIES = 8         # restarts of the routing with a failed net moved to the front
PIN_W = 3.0             # bias pin stack (Metal4 -> TopMetal2) at the block edge
# routing: nets in this order (the first get the shortest paths); a gate net's TopMetal1
# pieces are kept off its own TopMetal1 (pad stacks, MIM top plates): joined to the gate only
# through TopMetal2, they add no TopMetal1 antenna area to it
ROUTE_ORDER = ["g1", "d1", "s2", "d2", "n_l1", "t1", "n_c3", "g3", "d3", "n_l4", "g4", "s4",
               "n_f1", "n_f2", "n_cc", "in", "out", "vdd", "iref", "vb5"]
GATE_NETS = {"g1", "g3", "g4"}
TM1_COST = 1.4          # per µm on TopMetal1 against 1 on TopMetal2 (lower: more capacitance)
VIA_COST = 8.0
BEND_COST = 3.0
OVER_COST = 2.0         # per µm over/under another net's plate or pad
RF_ROUTE_MAX = 200.0    # no internal RF net longer than this (tested; the old row had 418 µm)
VDD_W = 3.0             # vdd routes: its tree carries 13.5 mA over ~0.9 mm; 3 µm halves its R
                        # against 2 µm and still lands inside a 4 µm pad on the 1 µm grid
RF_W = 2.0              # RF route width (TopMetal2 minimum); more where the current needs it
# issue 10: the low-impedance RF nets (the Lds pi-section, input and output) on wider routes:
# TopMetal2 at 2 µm is 7 mohm/µm (s2 133 µm: 0.92 ohm), while 1 µm more of width adds
# ~1 fF per 100 µm (3 µm: a route lands inside a 4 µm pad)
RF_W_NET = {"d1": 3.0, "s2": 3.0, "in": 3.0, "n_cc": 3.0, "s4": 3.0, "out": 3.0}
LEFT_PORTS, RIGHT_PORTS = ("in", "iref"), ("out", "vdd")
GND = "gnd"


# --- the netlist as devices --------------------------------------------------------------
@dataclass
class Dev:
    name: str           # without the leading X
    model: str
    nets: list
    p: dict             # raw parameter strings (lower-case keys)

    @property
    def rf(self) -> bool:
        return self.p.get("rfmode", "0") not in ("0", "0.0")

    def um(self, key) -> float:
        v = self.p[key].lower()
        return float(v[:-1]) if v.endswith("u") else float(v) * 1e6


def parse(text: str, subckt: str = "lna"):
    """(ports, [Dev]) of `.subckt <subckt>` in a SPICE text (continuations joined)."""
    lines, cur = [], None
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    ports, devs = None, []
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            if cur == subckt:
                ports = tok[2:]
            continue
        if tok[0].lower().startswith(".ends"):
            cur = None
            continue
        if cur != subckt:
            continue
        if tok[0][0] not in "Xx":
            raise LayoutError(f"{subckt}: element {tok[0]} is not a subcircuit call of a kit "
                              "device or a spiral: it cannot be laid out")
        plain = [t for t in tok[1:] if "=" not in t]
        p = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        devs.append(Dev(tok[0][1:], plain[-1], plain[:-1], p))
    if ports is None:
        raise LayoutError(f"no .subckt {subckt} in the netlist")
    return ports, devs


# --- DC currents for electromigration sizing -----------------------------------------------
# The block's DC currents come from the bias cell's constant-gm reference (iref, ∝ 1/(µ·R²):
# highest at the bcs resistor corner and hot) and from Rb5 (the buffer, ∝ (VDD − V_GS)/R:
# highest at ff, bcs, cold). Each branch is sized for its own worst corner: the largest of its
# currents over these fast, low-resistance, high-supply corners, with iref drawn from the bias
# cell's transistor-level netlist (measure.biased), as in every bench.
EM_CORNERS = [pdk.Corner("ff", "bcs", "typ", t, vdd=1.26) for t in (-40.0, 27.0, 85.0)]
EM_CORNER = EM_CORNERS[0]       # kept for callers that name one corner


def op_currents(text: str, devs, iref: float = 0.0, corners=None) -> dict:
    """{'dev': {name: |I| (A)}, 'net': {net: A}, 'corner': {dev or net: corner of its max}}:
    each device's and net's largest DC current over `corners` (default EM_CORNERS) from ngspice
    operating points of the netlist with iref drawn from the bias cell (the block's vdd pin
    current read through a 0 V source, so the cell's own current is not counted on vdd);
    cached in build/layout/ by the netlist text's hash. iref: an extra ideal reference current
    (A) beside the cell, 0 in every signed-off result."""
    from . import measure as lna_measure
    corners = list(corners or EM_CORNERS)
    key = hashlib.sha1((text + "|".join(c.name for c in corners) + repr(iref) + "biased").encode()).hexdigest()[:12]
    cache = spice.BUILD / "layout" / f"lna_op_{key}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    mos = [d for d in devs if d.model.startswith("sg13_lv_")]
    dio = [f".lib '{pdk.models_dir()}/cornerDIO.lib' dio_tt"] if "dantenna" in text and "cornerDIO.lib" not in text else []
    full = lna_measure.biased_text(text)
    out = {"dev": {}, "net": {}, "corner": {}, "v": {}}

    def keep(kind, name, i, c):
        if i >= out[kind].get(name, -1.0):
            out[kind][name] = i
            out["corner"][f"{kind}:{name}"] = c.spec

    # one run folder per call (two processes may miss the same cache entry at once)
    (spice.BUILD / "layout").mkdir(parents=True, exist_ok=True)
    runs = Path(tempfile.mkdtemp(prefix=f"lna_op_{key}_", dir=spice.BUILD / "layout"))
    for corner in corners:
        run_dir = runs / corner.name
        lines = [f"* LNA operating point for EM sizing ({corner.name}, iref from the bias cell)",
                 corner.lib_lines(), *dio, full,
                 f"Vdd vdd 0 {corner.vdd}", f"Iref vdd iref {iref:g}", "Vmdd vdd vdd_l 0",
                 "Xdut in out vdd_l 0 iref lna", "Rsrc in 0 50", "Rl out 0 50",
                 ".control", "set num_threads=1", "op", "print all > nodes.txt",
                 "print i(Vmdd) > ivdd.txt"]
        for d in mos:
            lines.append(f"print @n.xdut.x{d.name.lower()}.n{d.model}[ids] > ids_{d.name}.txt")
        lines += [".endc", ".end"]
        spice.run("\n".join(lines) + "\n", run_dir, "op")
        v = {}
        for ln in (run_dir / "nodes.txt").read_text().splitlines():
            if "=" in ln:
                k, val = ln.split("=", 1)
                k = k.strip().lower()
                if k.startswith("xdut."):
                    v[k[5:]] = float(val)
        v[GND] = 0.0
        for ln in (run_dir / "nodes.txt").read_text().splitlines():
            k = ln.split("=")[0].strip().lower()
            if k in ("vdd", "iref", "in", "out"):
                v[k] = float(ln.split("=")[1])
        dev_i = {}
        for d in mos:
            t = (run_dir / f"ids_{d.name}.txt").read_text()
            dev_i[d.name] = abs(float(t.split("=")[1]))
        for d in devs:
            if d.model in ("rppd", "rsil"):
                from ...passives import res_value
                r = res_value(d.model, d.um("w"), d.um("l"))
                dev_i[d.name] = abs(v.get(d.nets[0], 0) - v.get(d.nets[1], 0)) / r
        ivdd = abs(float((run_dir / "ivdd.txt").read_text().split("=")[1]))
        net_i = {}
        for d in devs:
            i = dev_i.get(d.name, 0.0)
            # a MOS carries its current at drain and source, not at gate and body
            nets = [d.nets[0], d.nets[2]] if d.model.startswith("sg13_lv_") else d.nets
            for n in nets:
                net_i[n] = max(net_i.get(n, 0.0), i)
        net_i["vdd"] = ivdd
        net_i[GND] = ivdd + dev_i.get("Mb", 0.0)      # the block's ground also returns iref
        for k, i in dev_i.items():
            keep("dev", k, i, corner)
        for k, i in net_i.items():
            keep("net", k, i, corner)
        out["v"][corner.spec] = v
    spice.write_atomic(cache, json.dumps(out, indent=1))
    return out


# --- slots ----------------------------------------------------------------------------------
@dataclass
class Pad:
    net: str
    rect: Rect          # TopMetal2, slot coordinates (then global after placement)


@dataclass
class Slot:
    dev: Dev
    cell: Cell
    pads: list = field(default_factory=list)
    want_x: float | None = None     # desired centre x
    x: float = 0.0                  # placed origin
    y: float = 0.0
    mx: bool = False                # drawn mirrored in x


def _ring(c: Cell, inner: Rect, w: float = RING_W, kind: str = "p") -> Rect:
    """A closed tap ring (Activ + pSD for p) around `inner`, contacted all round, with Metal1."""
    inner = inner.snapped()
    w = snap_up(w)
    o = inner.grow(w)
    sides = [Rect(o.x0, o.y0, o.x1, o.y0 + w), Rect(o.x0, o.y1 - w, o.x1, o.y1),
             Rect(o.x0, o.y0 + w, o.x0 + w, o.y1 - w), Rect(o.x1 - w, o.y0 + w, o.x1, o.y1 - w)]
    cc = rule("Cnt_c")
    for k, s in enumerate(sides):
        c.rect("Activ", s)
        if kind == "p":
            c.rect("pSD", s.grow(rule("pSD_c1")))
        r = s if k < 2 else Rect(s.x0, s.y0 + cc, s.x1, s.y1 - cc)
        _cont_line(c, r, CONT_PITCH)
    m1e = cc - max(tech.cut_rules("Cont")["enc_above"])
    for s in sides:
        c.rect("Metal1", s.grow(-m1e) if s.w > s.h else Rect(s.x0 + m1e, o.y0 + m1e, s.x1 - m1e, o.y1 - m1e))
    return o


def _cont_line(c: Cell, r: Rect, pitch: float):
    """One line of contacts along the long axis of a tap strip r, at `pitch` (sparser than
    a full array: a substrate tie needs a low resistance, not every contact that fits; and
    every contact is a node of the extracted netlist)."""
    cs, cc = rule("Cnt_a"), rule("Cnt_c")
    horiz = r.w >= r.h
    L = r.w if horiz else r.h
    n = max(1, int((L - 2 * cc - cs) // pitch) + 1)
    start = (L - (n - 1) * pitch - cs) / 2
    for k in range(n):
        a = snap((r.x0 if horiz else r.y0) + start + k * pitch)
        if horiz:
            y = snap(r.cy - cs / 2)
            c.rect("Cont", Rect(a, y, a + cs, y + cs))
        else:
            x = snap(r.cx - cs / 2)
            c.rect("Cont", Rect(x, a, x + cs, a + cs))


def _pad_stack(c: Cell, lower: str, x: float, y0: float, w: float, current: float,
               h: float = PAD_H) -> Rect:
    """A stack lower → TopMetal2 whose top is a pad of width w, bottom at y0; returns the
    TopMetal2 pad."""
    reg = Rect(snap(x - w / 2), snap(y0), snap(x + w / 2), snap(y0 + max(h, w)))
    return route.stack(c, lower, "TopMetal2", reg, current)


def _grow_for(r: Rect, cut: str, current: float, direction: int) -> Rect:
    """r extended up (direction +1) or down (-1) until a cut array in it holds the EM cut
    count for `current`."""
    cr = tech.cut_rules(cut)
    need = route.cuts_needed(cut, current)
    pitch = cr["size"] + cr["space"]
    enc = max(max(cr["enc_below"]), max(cr["enc_above"]))
    per_row = max(1, int((r.w - 2 * enc + cr["space"]) // pitch))
    rows = math.ceil(need / per_row)
    h = max(r.h, snap_up(rows * pitch - cr["space"] + 2 * enc + 0.02))
    if direction > 0:
        return Rect(r.x0, r.y0, r.x1, snap_up(r.y0 + h))
    return Rect(r.x0, snap_down(r.y1 - h), r.x1, r.y1)


def _m1_gnd(c: Cell, r: Rect, y_bottom: float = 0.0):
    """Metal1 + Metal2 from a ground shape r straight down into the rail (below y = 0)."""
    g = Rect(r.x0, y_bottom - 1.0, r.x1, r.y1)
    c.rect("Metal1", g)


class Builder:
    """Holds the sizing-dependent data while the LNA is drawn."""

    def __init__(self, nl):
        self.nl = nl
        self.ports, self.devs = parse(nl.text)
        self.byname = {d.name: d for d in self.devs}
        self.op = op_currents(nl.text, self.devs)
        self.net_i = {k: v * EM_MARGIN for k, v in self.op["net"].items()}
        self.spirals = {d.name: nl.spirals[d.model[len("spiral_"):]] for d in self.devs
                        if d.model.startswith("spiral_")}
        self.report = {}

    # pads -------------------------------------------------------------------------------
    def dc(self, net: str) -> bool:
        """Bias nets: routed on Metal3 (vertical) / Metal4 (horizontal) under the RF channel."""
        return net not in R_BUDGET and net != "vdd" and net != GND

    def pad_metal(self, net: str) -> str:
        return "Metal3" if self.dc(net) else "TopMetal2"

    def pad(self, c: Cell, net: str, lower: str, x: float, y0: float, current: float) -> Pad:
        """A stack from `lower` at (x, y0) up to the net's pad metal, topped by its pad."""
        top = self.pad_metal(net)
        w = DC_PAD_W if self.dc(net) else self.branch_w(net)
        h = max(PAD_H, w)
        reg = Rect(snap(x - w / 2), snap(y0), snap(x + w / 2), snap(y0 + h))
        if tech.METALS.index(lower) > tech.METALS.index(top):
            raise LayoutError(f"pad of {net}: {lower} is above {top}")
        return Pad(net, route.stack(c, lower, top, reg, current))

    # widths ----------------------------------------------------------------------------
    def branch_w(self, net: str) -> float:
        i = self.net_i.get(net, 0.0)
        w = max(route.width_for("TopMetal2", i), 2.0)
        if net in R_BUDGET or net == "vdd":
            w = max(w, RF_BRANCH_W)     # a 2 µm route lands inside the pad on the 1 µm grid
        if w > BRANCH_MAX:
            raise LayoutError(f"net {net}: {i*1e3:.1f} mA needs a {w:.2f} µm TopMetal2 branch "
                              f"(above {BRANCH_MAX} µm)")
        return snap_up(w)

    def route_w(self, net: str) -> float:
        """Width of a maze route of an RF net (or vdd): the TopMetal2 minimum, at least the EM
        width on TopMetal1 and TopMetal2 for the net's current, and a TopVia2 stack with the
        EM cut count fitting in the wire's square."""
        i = self.net_i.get(net, 0.0)
        w = max(VDD_W if net == "vdd" else RF_W_NET.get(net, RF_W), route.em_width("TopMetal1", i),
                route.em_width("TopMetal2", i))
        return snap_up(w)

    def via_side(self, net: str) -> float:
        """Side of a TopVia2 stack square on a route of `net` (EM cut count)."""
        return max(self.route_w(net), route.stack_region("TopMetal1", "TopMetal2", self.cur(net), 0, 0).w)

    def trunk_w(self, net: str, length: float) -> float:
        i = self.net_i.get(net, 0.0)
        w = route.width_for("TopMetal1", i, length, R_BUDGET.get(net, R_BIAS), w_max=TRUNK_MAX)
        # a junction holds 2 x 2 TopVia2 on RF nets (one cut is 1.1 ohm), one elsewhere
        return max(w, RF_BRANCH_W if net in R_BUDGET else 2.0)

    def cur(self, net: str) -> float:
        return self.net_i.get(net, 0.0)

    # slots -------------------------------------------------------------------------------
    def slot(self, d: Dev) -> Slot:
        if d.model == "dantenna":
            return self.diode_slot(d)
        if d.model.startswith("sg13_lv_"):
            return self.mos_slot(d)
        if d.model in ("rppd", "rsil"):
            return self.res_slot(d)
        if d.model == "cap_cmim":
            return self.cap_slot(d)
        raise LayoutError(f"{d.name}: no slot generator for {d.model}")

    def _columns(self, nets_x: list, xmin: float) -> list:
        """Centre x for pad columns in the given left-to-right order, each at least at its
        wished x and a TopMetal2 space from its left neighbour."""
        out, prev_x1 = [], -1e9
        sp = tech.metal_rules("TopMetal2")["space"] + 0.2
        for net, want in nets_x:
            w = self.branch_w(net)
            x = max(want, prev_x1 + sp + w / 2, xmin + w / 2)
            x = snap_up(x)
            out.append(x)
            prev_x1 = x + w / 2
        return out

    def mos_slot(self, d: Dev) -> Slot:
        """A MOS in its slot.  Device frame: drain bus (Metal2) on top, gate strap (Metal1)
        below it, source bus (Metal1) at the bottom.  Risers (Metal2, straight up, no jogs):
        source on the left of the device, drain over the device, gate on the right (the gate
        strap is extended on Metal1 to a via there); each ends in a stack to its TopMetal2
        pad.  RF devices sit in a closed p-tap ring with the text `rfnmos` (kit RF-MOS
        recognition); a ground source is joined to the ring (RF) or dropped to the rail."""
        D, G, S, B = d.nets
        kind = "n" if d.model.endswith("nmos") else "p"
        wf, l, m = d.um("w"), d.um("l"), int(float(d.p.get("m", "1")))
        if int(float(d.p.get("ng", "1"))) != 1:
            raise LayoutError(f"{d.name}: the netlist writes one finger per instance (ng=1)")
        if kind == "n" and B != GND:
            raise LayoutError(f"{d.name}: nmos body must be ground")
        if kind == "p" and (B != S or d.rf):
            raise LayoutError(f"{d.name}: pmos body must be its source net, and not RF")
        i = self.op["dev"].get(d.name, 0.0) * EM_MARGIN
        src_riser = S != GND
        bus = max(0.5, route.em_width("Metal2", i))
        if src_riser:
            bus = max(bus, route.em_width("Metal1", i))
        bus = snap_up(bus)
        c = Cell(f"lna_{d.name}_slot")
        # RF devices: gates contacted at both ends of the fingers (gate_both), as the kit's
        # model assumes (PSP ngcon=2), source bus on Metal2
        dc = mos(kind, wf * m, l, m, taps=not d.rf, bus_w=bus, gate_both=d.rf,
                 name=f"lna_{d.name}_dev", strap=MOS_STRAP if d.rf else 0.0)
        bb = dc.bbox()
        m2sp = tech.metal_rules("Metal2")["wide_space"] + 0.1
        m1sp = tech.metal_rules("Metal1")["wide_space"] + 0.1
        tm2sp = tech.metal_rules("TopMetal2")["space"] + 0.2
        wD = snap_up(max(route.em_width("Metal2", i), 0.6))
        wS = snap_up(max(route.em_width("Metal2", i), 0.6))
        wG = 0.6
        gvw = route.stack_region("Metal1", "Metal2", 0.0, 0, 0).w
        if d.rf:
            gvw = GATE_PAD_W            # a tall multi-cut gate via on the right gate bar
            wG = 1.2
        pD, pS = self.branch_w(D), (self.branch_w(S) if src_riser else 0.0)
        pG = self.branch_w(G)
        margin = 0.6 + (RING_W if d.rf else 0.0)
        # device origin so that its bbox starts right of the source riser (or the ring)
        x_left = margin + ((wS + 2 * m2sp) if src_riser else 0.0)
        ox = snap_up(x_left - bb.x0)
        oy = snap_up(margin + 1.0 - bb.y0)
        for _ in range(3):
            DB = bb.shift(ox, oy)
            D_, G_, S_ = (dc.pins[k].rect.shift(ox, oy) for k in ("D", "G", "S"))
            # columns: drain over the device centre; source left, gate right, pads apart
            xD = snap((D_.x0 + D_.x1) / 2)
            wD_ = snap_down(D_.w) if 0.6 <= D_.w < wD else wD
            xG = snap_up(max(DB.x1 + max(m1sp, m2sp) + max(gvw, wG) / 2,
                             xD + wD_ / 2 + m2sp + max(gvw, wG) / 2,
                             xD + (pD + pG) / 2 + tm2sp))
            xS = snap_down(min(DB.x0 - m2sp - wS / 2, xD - (pD + pS) / 2 - tm2sp)) if src_riser else None
            short = (margin - (xS - max(wS, pS) / 2)) if src_riser else 0.0
            if short <= 0:
                break
            ox = snap_up(ox + short)
        wD = wD_
        c.place(dc, ox, oy)
        top_dev = max(DB.y1, D_.y1)
        y_inner_top = snap_up(top_dev + 0.6)
        x_inner0 = snap_down(min(DB.x0, (xS - max(wS, pS) / 2) if src_riser else DB.x0) - 0.6)
        x_inner1 = snap_up(max(DB.x1, xG + max(gvw, wG, pG) / 2) + 0.6)
        pad_y0 = snap_up(y_inner_top + (RING_W if d.rf else 0.0) + 1.2)
        pads = []
        # drain riser and pad
        c.rect("Metal2", Rect(snap(xD - wD / 2), D_.y0, snap(xD + wD / 2), pad_y0 + 0.5))
        pads.append(self.pad(c, D, "Metal2", xD, pad_y0, i))
        # gate: Metal1 strap extension (or, RF, the right gate bar's height), via, riser, pad
        if d.rf:
            bar = max((Rect(*p.bounding_box()[0], *p.bounding_box()[1]) for p in dc.gds.polygons
                       if (p.layer, p.datatype) == tech.layer("Metal1")), key=lambda r: r.x1)
            bar = bar.shift(ox, oy)
            gvr = Rect(snap(xG - gvw / 2), bar.y0, snap(xG + gvw / 2), bar.y1)
            c.rect("Metal1", Rect(bar.x0, bar.y0, gvr.x1, bar.y1))
            route.stack(c, "Metal1", "Metal2", gvr, min_area=False)
        else:
            gvr = Rect(snap(xG - gvw / 2), snap(G_.cy - gvw / 2), snap(xG + gvw / 2), snap(G_.cy + gvw / 2))
            c.rect("Metal1", Rect(G_.x0, G_.y0, gvr.x1, G_.y1))
            route.stack(c, "Metal1", "Metal2", gvr)
        c.rect("Metal2", Rect(snap(xG - wG / 2), gvr.y0, snap(xG + wG / 2), pad_y0 + 0.5))
        pads.append(self.pad(c, G, "Metal2", xG, pad_y0, 0.0))
        # source riser: Via1 array along the source bus, Metal2 plate to the riser
        if src_riser:
            if dc.pins["S"].metal == "Metal1":
                route.stack(c, "Metal1", "Metal2", S_, i, min_area=False)
            c.rect("Metal2", Rect(snap(xS - wS / 2), S_.y0, S_.x1, S_.y1))
            c.rect("Metal2", Rect(snap(xS - wS / 2), S_.y0, snap(xS + wS / 2), pad_y0 + 0.5))
            pads.insert(0, self.pad(c, S, "Metal2", xS, pad_y0, i))
        if kind == "p":
            # body = source: the tap column joined to the source bus on Metal1
            pB = dc.pins["B"].rect.shift(ox, oy)
            c.rect("Metal1", Rect(pB.x0, S_.y0, S_.x0, S_.y1))
        elif d.rf:
            inner = Rect(x_inner0, RING_W, x_inner1, y_inner_top)
            o = _ring(c, inner)
            c.label("TEXT", "rfnmos", snap(inner.x0 + 0.4), snap(inner.y0 + 0.4), purpose="drw")
            _m1_gnd(c, Rect(o.x0, o.y0, o.x1, o.y0 + RING_W))
            if not src_riser:
                # the Metal2 source bus straight down across the ring into the rail
                c.rect("Metal2", Rect(S_.x0, -1.0, S_.x1, S_.y1))
        else:
            _m1_gnd(c, dc.pins["B"].rect.shift(ox, oy))
            if not src_riser:
                _m1_gnd(c, S_)
        return Slot(d, c, pads)

    def diode_slot(self, d: Dev) -> Slot:
        """dantenna (antenna protection diode): n+ Activ in the substrate under the kit's
        diode recognition layer, contacted, a stack to its TopMetal2 pad (the cathode net);
        the anode is the substrate (ground)."""
        A, K = d.nets
        if A != GND:
            raise LayoutError(f"{d.name}: dantenna anode must be the substrate (ground)")
        w, l = d.um("w"), d.um("l")
        c = Cell(f"lna_{d.name}_slot")
        act = Rect(1.0, 2.0, snap(1.0 + w), snap(2.0 + l))
        c.rect("Activ", act)
        lay = tech._deck_layers()["recog_diode"]
        rd = act.grow(0.0)
        c.gds.add(__import__("gdstk").rectangle((rd.x0, rd.y0), (rd.x1, rd.y1), layer=lay[0], datatype=lay[1]))
        m1 = contacts(c, act, rule("Cnt_c"))
        pw = self.branch_w(K)
        x = snap(act.cx)
        c.rect("Metal1", Rect(m1.x0, m1.y0, m1.x1, act.y1 + 1.5))
        pad_y0 = snap_up(act.y1 + 1.2)
        pads = [self.pad(c, K, "Metal1", x, pad_y0, 0.0)]
        return Slot(d, c, pads)

    def res_slot(self, d: Dev) -> Slot:
        A, B, SUB = d.nets
        if SUB != GND:
            raise LayoutError(f"{d.name}: resistor substrate terminal must be ground")
        w, l = d.um("w"), d.um("l")
        i = self.op["dev"].get(d.name, 0.0) * EM_MARGIN
        c = Cell(f"lna_{d.name}_slot")
        rc = resistor(d.model, w, l, 1, name=f"lna_{d.name}_dev")
        bb = rc.bbox()
        pA, pB, psub = rc.pins["A"].rect, rc.pins["B"].rect, rc.pins["sub"].rect
        wm = snap_up(max(route.em_width("Metal2", i), 0.6))
        m2sp = tech.metal_rules("Metal2")["wide_space"] + 0.1
        # columns: B above the body (centre), A to the right
        bx_want = (pB.x0 + pB.x1) / 2 - bb.x0 + 0.5
        ax_want = bb.w + 0.5 + m2sp + wm / 2
        cols = self._columns([(B, bx_want), (A, ax_want)], 0.0)
        ox = 0.5 - bb.x0
        ga = _grow_for(pA, "Via1", i, -1)       # the head A via grows downwards
        oy = snap_up(max(3.0 - bb.y0, 1.5 - min(ga.y0, ga.y1 - wm)))
        c.place(rc, ox, oy)
        A_, B_, sub_ = pA.shift(ox, oy), pB.shift(ox, oy), psub.shift(ox, oy)
        _m1_gnd(c, sub_)
        # B: via Metal1 → Metal2 on the head, Metal2 up to the pad
        vb = route.stack(c, "Metal1", "Metal2", _grow_for(B_, "Via1", i, +1), i, min_area=False)
        top = max(bb.y1 + oy, vb.y1)
        pad_y0 = snap_up(top + 1.2)
        bxr = (B_.x0 + B_.x1) / 2
        c.rect("Metal2", Rect(snap(bxr - wm / 2), vb.y0, snap(bxr + wm / 2), pad_y0 + 0.5))
        if abs(cols[0] - bxr) > 1e-6:
            c.rect("Metal2", Rect(snap(min(bxr, cols[0]) - wm / 2), pad_y0,
                                  snap(max(bxr, cols[0]) + wm / 2), pad_y0 + wm))
        pads = [self.pad(c, B, "Metal2", cols[0], pad_y0, i)]
        # A: via on the head, Metal2 right then up
        va = route.stack(c, "Metal1", "Metal2", _grow_for(A_, "Via1", i, -1), i, min_area=False)
        ax = cols[1]
        ya0 = snap(min(va.y0, va.y1 - wm))          # the strap grows away from head B
        c.rect("Metal2", Rect(va.x0, ya0, snap(ax + wm / 2), va.y1))
        c.rect("Metal2", Rect(snap(ax - wm / 2), ya0, snap(ax + wm / 2), pad_y0 + 0.5))
        pads.append(self.pad(c, A, "Metal2", ax, pad_y0, i))
        return Slot(d, c, pads)

    def cap_slot(self, d: Dev) -> Slot:
        T, Bt = d.nets
        w, l = d.um("w"), d.um("l")
        c = Cell(f"lna_{d.name}_slot")
        cc = cmim(w, l, name=f"lna_{d.name}_dev")
        bb = cc.bbox()
        ox, oy = 0.5 - bb.x0, 1.5 - bb.y0
        c.place(cc, ox, oy)
        pT = cc.pins["T"].rect.shift(ox, oy)
        pB = cc.pins["Bt"].rect.shift(ox, oy)
        m5 = Rect(bb.x0 + ox, pB.y1, bb.x1 + ox, bb.y1 + oy)          # Metal5 plate
        wT, wB = self.branch_w(T), self.branch_w(Bt)
        pads = []
        if T != GND:
            # pad on the TopMetal1 plate, near its top edge, in the left part
            y0 = snap_down(pT.y1 - max(PAD_H, wT) - 0.5)
            x = snap_up(pT.x0 + 1.0 + wT / 2)
            pads.append(Pad(T, route.stack(c, "TopMetal1", "TopMetal2",
                                           Rect(snap(x - wT / 2), y0, snap(x + wT / 2), snap(y0 + max(PAD_H, wT))))))
        if Bt != GND:
            # Metal5 up the right side beyond the TopMetal1 plate's space, stack at the top
            sp = tech.metal_rules("TopMetal1")["space"] + 0.6
            bx = snap_up(max(pT.x1 + sp + wB / 2, m5.x1 - 0.0 + 0.3 + wB / 2))
            y0 = snap_down(pT.y1 - max(PAD_H, wB) - 0.5)
            c.rect("Metal5", Rect(pB.x0, pB.y0, snap(bx + wB / 2), pB.y1))
            c.rect("Metal5", Rect(snap(bx - wB / 2), pB.y0, snap(bx + wB / 2), y0 + 0.5))
            # the strap joined to the plate along its whole side (issue 10): the bottom plate
            # is fed from its side, not from the tab at its far end through the strap
            # (Cc1's bottom plate was 2.6 ohm from its pad, Co's 2.4 ohm, Cc3/Cc2/CF1 1.4-1.7)
            if STRAP_JOIN:
                c.rect("Metal5", Rect(snap_down(m5.x1 - 1.0), pB.y0, snap(bx - wB / 2) + 0.5, min(m5.y1, y0 + 0.5)))
            pads.append(self.pad(c, Bt, "Metal5", bx, y0, 0.0))
        else:
            # ground bottom plate (decoupling): Metal5 down to Metal1 along the tab
            route.stack(c, "Metal1", "Metal5", pB, 0.0, min_area=False)
            _m1_gnd(c, pB)
        return Slot(d, c, pads)


# --- floorplan ------------------------------------------------------------------------------
def _xform(rect: Rect, ox: float, oy: float, rot: int = 0, refl: bool = False) -> Rect:
    """rect of a child cell in the parent: gdstk order (reflect y -> -y, rotate rot°, shift)."""
    pts = [(rect.x0, rect.y0), (rect.x1, rect.y1)]
    out = []
    for x, y in pts:
        if refl:
            y = -y
        for _ in range((rot // 90) % 4):
            x, y = -y, x
        out.append((x + ox, y + oy))
    (a, b), (c, d) = out
    return Rect(snap(min(a, c)), snap(min(b, d)), snap(max(a, c)), snap(max(b, d)))


@dataclass
class Placed:
    """A spiral placed in the floorplan: its cell, orientation and origin."""
    dev: Dev
    cell: Cell
    side: str               # 'W' (leads east), 'N' (leads down), 'S' (leads up)
    x: float = 0.0
    y: float = 0.0

    @property
    def rot(self) -> int:
        return 90 if self.side == "W" else 0

    @property
    def refl(self) -> bool:
        return self.side == "S"

    def tr(self, r: Rect) -> Rect:
        return _xform(r, self.x, self.y, self.rot, self.refl)

    def marker(self) -> Rect:
        return self.tr(_ind_box(self.cell))

    def lead(self, port: str) -> Rect:
        return self.tr(self.cell.pins[port].rect)

    def bbox_local(self) -> Rect:
        return _xform(self.cell.bbox(), 0.0, 0.0, self.rot, self.refl)


def _ind_box(cell: Cell) -> Rect:
    lay = tech.layer("IND")
    pts = [p.bounding_box() for p in cell.gds.polygons if (p.layer, p.datatype) == lay]
    return Rect(min(a[0] for a, _ in pts), min(a[1] for a, _ in pts),
                max(b[0] for _, b in pts), max(b[1] for _, b in pts))


def _lead_stem(p: Placed, port: str) -> Rect:
    """The routing end of a spiral lead: the outer part (≤ BRANCH_MAX wide, away from the
    other lead) of the lead's end, continued STEM µm out of the keep-out."""
    r = p.cell.pins[port].rect                      # local: x across, y along (leads down)
    w = min(r.w, BRANCH_MAX)
    x0, x1 = (r.x0, r.x0 + w) if port == "LA" else (r.x1 - w, r.x1)
    loc = Rect(snap(x0), snap(r.y0 - STEM), snap(x1), snap(r.y0 + 1.0))
    return p.tr(loc)


def _flat_shapes(cell: Cell, ox: float, oy: float, refl: bool, layers, rot: int = 0) -> list:
    """[(layer, Rect)] of the polygons of `cell` (all levels) on `layers`, placed."""
    keys = {tech.layer(m): m for m in layers}
    out = []
    for poly in cell.gds.get_polygons(depth=None):
        m = keys.get((poly.layer, poly.datatype))
        if m is None:
            continue
        (a, b), (c, d) = poly.bounding_box()
        out.append((m, _xform(Rect(a, b, c, d), ox, oy, rot, refl)))
    return out


import os
_DEBUG = os.environ.get("SHUNTPEAK_LAYOUT_DEBUG") == "1"
ROUTE_LAYERS_RF = ("TopMetal2", "TopMetal1")
ROUTE_LAYERS_DC = ("Metal3", "Metal4")
OBST_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "Via3", "TopVia2")


def build(sizing: dict | None = None, netlist=None) -> Cell:
    """The LNA layout cell from `netlist` (default: netlist.build(sizing))."""
    nl = netlist if netlist is not None else lna_netlist.build(sizing=sizing)
    B = Builder(nl)
    top = _LnaCell(CELL, ports=list(B.ports))
    top.cdl_text = to_cdl(nl)       # the LVS reference: the simulated netlist (verify/cdl.py)

    # --- spirals ------------------------------------------------------------------------
    sp_devs = [d for d in B.devs if d.model.startswith("spiral_")]
    spirals = {}
    for d in sp_devs:
        sp = B.spirals[d.name]
        side = SIDE.get(d.name, "S")
        spirals[d.name] = Placed(d, spiral_cell(sp, name=sp.subckt_name), side)
    west = [p for p in spirals.values() if p.side == "W"]
    if len(west) != 1:
        raise LayoutError("the floorplan needs exactly one spiral on the west side (the input)")
    Wsp = west[0]

    # --- slots --------------------------------------------------------------------------
    row_n = [B.byname[n] for n in ROW if n in B.byname]
    row_s = [d for d in B.devs if _side_of(d.name) == "S" and not d.model.startswith("spiral_")]
    under_w = [d for d in B.devs if _side_of(d.name) == "W"]
    for d in B.devs:
        if d.model.startswith("spiral_") or d in row_n or d in row_s or d in under_w:
            continue
        at = max((k for k, r in enumerate(row_n) if set(r.nets) & set(d.nets) - {GND}), default=len(row_n) - 1)
        row_n.insert(at + 1, d)
    slots_n = [B.slot(d) for d in row_n]
    slots_s = [B.slot(d) for d in row_s]
    slots_w = [B.slot(d) for d in under_w]
    for d in row_s + under_w:
        if d.model != "cap_cmim" and GND not in d.nets and d in row_s:
            raise LayoutError(f"{d.name}: only ground-referenced devices hang under the rail")

    # --- placement ------------------------------------------------------------------------
    # the west spiral: leads east at the middle of the rail; its marker starts at EDGE
    wb = Wsp.bbox_local()
    Wsp.x = snap(EDGE - wb.x0)
    Wsp.y = 0.0
    lead_y = (Wsp.lead("LA").cy + Wsp.lead("LB").cy) / 2
    Wsp.y = snap(-RAIL_H / 2 - lead_y)
    wk = Wsp.marker().grow(IND_KEEPOUT)
    x_spine = snap_up(wk.x1 + CHANNEL_H)           # slots and the rail start here
    x_sp = snap_up(Wsp.marker().x1 + SPIRAL_GAP + IND_KEEPOUT)   # other spirals' keep-outs from here

    north = [spirals[n] for n in SPIRAL_ORDER if n in spirals and spirals[n].side == "N"]
    south_sp = [spirals[n] for n in SPIRAL_ORDER if n in spirals and spirals[n].side == "S"]
    lead_net = {}
    for p in spirals.values():
        for port, net in zip(("LA", "LB"), p.dev.nets[:2]):
            lead_net.setdefault(net, []).append((p, port))
    sp_rank = {n: k for k, n in enumerate(SPIRAL_ORDER)}

    def lead_x(p, port):
        return p.lead(port).cx

    # rows: north slots; north spirals; south items (spirals and hanging slots, in order)
    for s in slots_n:
        s.mx = s.dev.name in MIRROR_X
    n_bb = [_xform(s.cell.bbox(), 0.0, 0.0, 180, True) if s.mx else s.cell.bbox() for s in slots_n]
    s_items = south_sp + slots_s          # spirals first in the flow, decoupling after
    s_bb = [(p.bbox_local().grow(IND_KEEPOUT) if isinstance(p, Placed) else p.cell.bbox()) for p in s_items]
    nn_bb = [p.bbox_local().grow(IND_KEEPOUT) for p in north]
    for p in south_sp + north:
        p.x = x_sp
    xs_n = _row([(None, 0.0)] * len(slots_n), n_bb, SLOT_GAP, x_spine)
    xs_s = _row([(None, 0.0)] * len(s_items), s_bb, SLOT_GAP, x_spine)
    xs_nn = _row([(None, 0.0)] * len(north), nn_bb, SPIRAL_GAP - 2 * IND_KEEPOUT, x_sp - IND_KEEPOUT)
    for _ in range(8):
        for p, x in zip(north, xs_nn):
            p.x = x
        for it, x in zip(s_items, xs_s):
            if isinstance(it, Placed):
                it.x = x
        # slots: the anchor pad under the lead of the earliest spiral of its nets
        wants = []
        for s in slots_n:
            cand = []
            for pad in s.pads:
                if pad.net == "vdd":
                    continue
                pcx = -pad.rect.cx if s.mx else pad.rect.cx
                for sp_, port in lead_net.get(pad.net, []):
                    cand.append((sp_rank.get(sp_.dev.name, 99), lead_x(sp_, port) - pcx))
            if s.dev.name in GLUE:
                cand = []
            wants.append((min(cand)[1], 1.0) if cand else (None, 0.0))
        xs_n = _row(wants, n_bb, SLOT_GAP, x_spine)
        padx = {}
        for s, x in zip(slots_n, xs_n):
            for pad in s.pads:
                padx.setdefault(pad.net, []).append(x + (-pad.rect.cx if s.mx else pad.rect.cx))

        def sp_want(p):
            xs = []
            for port, net in zip(("LA", "LB"), p.dev.nets[:2]):
                if net == "vdd":
                    continue
                off = p.lead(port).cx - p.x
                xs += [x - off for x in padx.get(net, [])]
                xs += [q.lead(pp).cx - off for q, pp in lead_net.get(net, []) if q is not p]
            return (sum(xs) / len(xs), 1.0) if xs else (None, 0.0)
        wants = []
        for p in north:
            wants.append(sp_want(p))
        xs_nn = _row(wants, nn_bb, SPIRAL_GAP - 2 * IND_KEEPOUT, x_sp - IND_KEEPOUT)
        wants = []
        for it, bb in zip(s_items, s_bb):
            if isinstance(it, Placed):
                wants.append(sp_want(it))
            else:
                wants.append((None, 0.0))
        xs_s = _row(wants, s_bb, SLOT_GAP, x_spine)
    for p, x in zip(north, xs_nn):
        p.x = snap(x)
    for it, x in zip(s_items, xs_s):
        if isinstance(it, Placed):
            it.x = snap(x)
        else:
            it.x = snap(x)
    for s, x in zip(slots_n, xs_n):
        s.x = snap(x)
    # y: north slots on the rail (y = 0), hanging slots mirrored under it
    n_boxes = [b.shift(s.x, 0.0) for s, b in zip(slots_n, n_bb)]
    s_boxes = [_xform(s.cell.bbox(), s.x, -RAIL_H, 0, True) for s in slots_s]
    for p in north:
        k = p.marker().grow(IND_KEEPOUT)
        tops = [b.y1 for b in n_boxes if b.x0 < k.x1 + CHANNEL_H and b.x1 > k.x0 - CHANNEL_H] or [0.0]
        p.y = snap_up(p.y + max(tops) + CHANNEL_H - k.y0)
    for p in south_sp:
        k = p.marker().grow(IND_KEEPOUT)
        bots = [b.y0 for b in s_boxes if b.x0 < k.x1 and b.x1 > k.x0] or [-RAIL_H]
        p.y = snap_down(p.y + min(bots) - CHANNEL_H - k.y1)
    # the input capacitor(s) under the west spiral, pads up towards its leads
    wk = Wsp.marker().grow(IND_KEEPOUT)
    y_top = wk.y0 - CHANNEL_H
    for s in slots_w:
        bb = s.cell.bbox()                      # drawn mirrored (x -> -x): pads on the east
        s.x = snap(wk.x1 + bb.x0)
        s.y = snap_down(y_top - bb.y1)
        y_top = s.y + bb.y0 - CHANNEL_H

    # --- draw the placed cells ---------------------------------------------------------------
    for s in slots_n:
        if s.mx:
            top.place(s.cell, s.x, 0.0, rotation=math.pi, x_reflection=True)
        else:
            top.place(s.cell, s.x, 0.0)
    for s in slots_s:
        top.place(s.cell, s.x, -RAIL_H, x_reflection=True)
    for s in slots_w:
        top.place(s.cell, s.x, s.y, rotation=math.pi, x_reflection=True)
    for p in spirals.values():
        top.place(p.cell, p.x, p.y, rotation=math.radians(p.rot), x_reflection=p.refl,
                  inst=f"X{p.dev.name}", nets=dict(zip(("LA", "LB", "sub"), p.dev.nets)))

    # --- ground rail ----------------------------------------------------------------------
    allb = [top.bbox()]
    ext = allb[0].grow(ROUTE_MARGIN)
    bx0, by0 = float(math.floor(min(ext.x0, 0.0))), float(math.floor(ext.y0))
    bx1, by1 = float(math.ceil(ext.x1)), float(math.ceil(ext.y1))
    rx0 = snap_down(min([b.x0 for b in n_boxes + s_boxes]) - 2.0)
    rail = Rect(rx0, -RAIL_H, bx1, 0.0)
    for m in RAIL_METALS:
        top.rect(m, rail)
    xv = rx0 + 3.0
    while xv + 3.0 < bx1 - 12.0:
        via(top, "Metal1", RAIL_METALS[-1], Rect(xv, -RAIL_H + 3.0, xv + 2.0, -1.0), min_area=False)
        tie = Rect(xv - 1.0, -RAIL_H + 1.0, xv + 3.0, -RAIL_H + 1.0 + TAP_W)
        top.rect("Activ", tie)
        top.rect("pSD", tie.grow(rule("pSD_c1")))
        _cont_line(top, tie, CONT_PITCH)
        xv += RAIL_PITCH
    # gnd pin: a stack at the rail's east end, on the block edge
    gr = Rect(snap(bx1 - 6.0), -RAIL_H + 2.0, bx1, -2.0)
    route.stack(top, "Metal3", "TopMetal2", gr, B.cur(GND))
    top.pin(GND, "TopMetal2", gr)

    # --- routing ---------------------------------------------------------------------------
    # obstacles: every slot's metal on the routing layers, with the pad's net where it is a
    # pad (or lies under one), the rail, the gnd pin stack, the spirals' leads and keep-outs
    placed_slots = [(s, s.x, 0.0, "mx" if s.mx else False) for s in slots_n] + \
        [(s, s.x, -RAIL_H, True) for s in slots_s] + [(s, s.x, s.y, "mx") for s in slots_w]
    def net_params(net):
        if B.dc(net):
            w = snap_up(max(DC_BRANCH_W, route.em_width("Metal4", B.cur(net))))
            return (w, ROUTE_LAYERS_DC, {"Metal3": 1.0, "Metal4": 1.0},
                    max(w, route.stack_region("Metal3", "Metal4", B.cur(net), 0, 0).w))
        return (B.route_w(net), ROUTE_LAYERS_RF, {"TopMetal2": 1.0, "TopMetal1": TM1_COST},
                B.via_side(net))

    base, terms_of, stems, keepouts = [], {}, {}, []
    for s, ox, oy, refl in placed_slots:
        rot, rf = (180, True) if refl == "mx" else (0, refl)
        pads = [(pd.net, _xform(pd.rect, ox, oy, rot, rf)) for pd in s.pads]
        for m, r in _flat_shapes(s.cell, ox, oy, rf, OBST_LAYERS, rot):
            net = next((n for n, pr in pads if pr.grow(0.6).x0 <= r.x0 and r.x1 <= pr.grow(0.6).x1
                        and (pr.grow(0.6).y0 <= r.y0 and r.y1 <= pr.grow(0.6).y1)), None)
            base.append((m, r, net))
        for net, pr in pads:
            port = s.dev.nets.index(net) if net in s.dev.nets else -1
            h = net_params(net)[0] / 2          # the route's square lies inside the pad
            terms_of.setdefault(net, []).append(
                maze.Term(B.pad_metal(net), pr.grow(-h), f"{s.dev.name}.{port}"))
    for m in RAIL_METALS[2:]:
        base.append((m, rail, GND))
    for m in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        base.append((m, gr, GND))
    for p in spirals.values():
        keepouts.append((p.marker().grow(IND_KEEPOUT), tuple(p.dev.nets[:2])))
        for port, net in zip(("LA", "LB"), p.dev.nets[:2]):
            stem = _lead_stem(p, port)
            base.append(("TopMetal2", p.lead(port), net))
            base.append(("TopMetal2", stem, net))
            stems[(p.dev.name, port)] = stem
            # the route starts at the stem's outer end, its square inside the stem across it
            h = net_params(net)[0] / 2
            if p.side == "N":
                tr = Rect(stem.x0 + h, stem.y0, stem.x1 - h, stem.y0 + 1.0)
            elif p.side == "S":
                tr = Rect(stem.x0 + h, stem.y1 - 1.0, stem.x1 - h, stem.y1)
            else:
                tr = Rect(stem.x1 - 1.0, stem.y0 + h, stem.x1, stem.y1 - h)
            terms_of.setdefault(net, []).append(maze.Term("TopMetal2", tr, f"{p.dev.name}.{port}"))
    # ports on the block edges
    for net in B.ports:
        if net == GND:
            continue
        if net not in LEFT_PORTS + RIGHT_PORTS:
            raise LayoutError(f"port {net}: no edge assigned")
        x_edge = bx0 if net in LEFT_PORTS else bx1
        dc = B.dc(net)
        wr = DC_BRANCH_W if dc else B.route_w(net)
        strip = Rect(x_edge, by0, x_edge + wr / 2 + 0.5, by1) if net in LEFT_PORTS else \
            Rect(x_edge - wr / 2 - 0.5, by0, x_edge, by1)
        hold = (PIN_W + 2.0, ("Metal4", "Metal5", "TopMetal1", "TopMetal2")) if dc else (0.0, ())
        terms_of.setdefault(net, []).insert(0, maze.Term("Metal4" if dc else "TopMetal2", strip,
                                                         f"pin:{net}", *hold, whole=False))

    def pin_shapes(net, nr, w):
        """The port pin at the route's end on the block edge: [(layer, Rect, kind)]."""
        lay, x, y = nr.end_points[f"pin:{net}"]
        x_edge = bx0 if net in LEFT_PORTS else bx1
        if B.dc(net):
            x0 = x_edge if net in LEFT_PORTS else x_edge - PIN_W
            pr = Rect(snap(x0), snap(y - PIN_W / 2), snap(x0 + PIN_W), snap(y + PIN_W / 2))
            return pr, [("Metal4", Rect(min(pr.x0, x - w / 2), snap(y - w / 2), max(pr.x1, x + w / 2),
                                        snap(y + w / 2)))], True
        h = w / 2
        x0 = x_edge if net in LEFT_PORTS else x_edge - 2 * h
        pr = Rect(snap(x0), snap(y - h), snap(x0 + 2 * h), snap(y + h))
        return pr, [("TopMetal2", Rect(min(pr.x0, x - h), pr.y0, max(pr.x1, x + h), pr.y1))], False

    # routing order: the first nets get the shortest paths; a net that finds no path goes to
    # the front and the routing starts again (at most ROUTE_TRIES times)
    order = [n for n in ROUTE_ORDER if n in terms_of] + \
        sorted(n for n in terms_of if n not in ROUTE_ORDER and n != GND)
    for attempt in range(ROUTE_TRIES):
        R = maze.Router(Rect(bx0, by0, bx1, by1), pitch=1.0)
        for m, r, n in base:
            R.add(m, r, n)
        for r, own in keepouts:
            R.keepout(r, own)
        routes, pins, failed = {}, {}, None
        for net in order:
            w, layers, lc, vside = net_params(net)
            try:
                nr = R.route(net, terms_of[net], layers, w, layer_cost=lc, via_cost=VIA_COST,
                             bend_cost=BEND_COST, via_side=vside, region_cost=_over_cost(R, net, layers),
                             isolate=("TopMetal1",) if net in GATE_NETS else ())
            except maze.RouteError as e:
                failed = (net, e)
                break
            R.gap_fill(nr, layers)
            R.add_route(nr)
            routes[net] = nr
            if f"pin:{net}" in nr.end_points:
                pins[net] = pin_shapes(net, nr, w)
                pr, extra, dc = pins[net]
                for m, r in extra:
                    R.add(m, r, net)
                if dc:
                    for m in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
                        R.add(m, pr, net)
        if failed is None:
            break
        if attempt == ROUTE_TRIES - 1 or order[0] == failed[0]:
            raise LayoutError(f"LNA routing failed after {attempt + 1} tries: {failed[1]}")
        order.remove(failed[0])
        order.insert(0, failed[0])
    # draw
    for net, nr in routes.items():
        nr.draw(top, B.cur(net))
        if net in pins:
            pr, extra, dc = pins[net]
            for m, r in extra:
                top.rect(m, r)
            if dc:
                route.stack(top, "Metal4", "TopMetal2", pr, B.cur(net), min_area=False)
            top.pin(net, "TopMetal2", pr)
        # the net's name on its metal (LVS names, PEX stitching)
        if net not in B.ports:
            m, a, b, _ = max((sg for c in nr.connections for sg in c.segments),
                             key=lambda sg: abs(sg[2][0] - sg[1][0]) + abs(sg[2][1] - sg[1][1]))
            top.label(m, net, (a[0] + b[0]) / 2, (a[1] + b[1]) / 2)
    for st in stems.values():
        top.rect("TopMetal2", st)
    top.info["route_order"] = order

    top.info.update(spirals={p.cell.name: B.spirals[n] for n, p in spirals.items()},
                    placed=spirals, routes={n: _route_info(r) for n, r in routes.items()},
                    netroutes=routes, op=B.op)
    bb = top.bbox()
    top.info["area_um"] = (round(bb.w, 2), round(bb.h, 2))
    _remember(nl, top)
    return top


def _side_of(name: str) -> str:
    if name in UNDER_WEST:
        return "W"
    if any(name.startswith(p) for p in HANGING):
        return "S"
    return "N"


def _over_cost(R, net, layers) -> dict:
    """Extra cost per µm for a route on one metal over (or under) another net's metal on the
    other: plates and pads of other nets couple to it."""
    out = {}
    if "TopMetal2" in layers:
        out["TopMetal2"] = [(r.grow(1.0), OVER_COST) for r, n in R.obst.get("TopMetal1", []) if n != net]
    if "TopMetal1" in layers:
        out["TopMetal1"] = [(r.grow(1.0), OVER_COST) for r, n in R.obst.get("Metal5", []) if n != net] + \
            [(r.grow(1.0), OVER_COST) for r, n in R.obst.get("TopMetal2", []) if n != net]
    return out


def _route_info(nr) -> dict:
    layers = sorted({s[0] for c in nr.connections for s in c.segments})
    return {"layers": layers, "length_um": round(nr.length, 1), "w_um": nr.width,
            "R_ohm": round(nr.R, 4),
            "connections": [{"to": c.to, "from": c.frm, "length_um": round(c.length, 1),
                             "R_ohm": round(c.R, 4), "L_pH": round(c.L * 1e12, 2)}
                            for c in nr.connections]}


def rf_devices(text: str) -> dict:
    """{(model, {drain, source}, gate, body, l µm): rf} of the MOS of the simulated netlist."""
    _, devs = parse(text)
    out = {}
    for d in devs:
        if d.model.startswith("sg13_lv_"):
            D, G, S, Bn = d.nets
            key = (d.model, frozenset((D, S)), G, Bn, round(d.um("l"), 4))
            if key in out and out[key] != d.rf:
                raise LayoutError(f"{d.name}: an RF and a plain MOS share terminals and length")
            out[key] = d.rf
    return out


def mark_rfmode(pex_text: str, sim_text: str) -> tuple[str, dict]:
    """The extracted netlist with `rfmode=1` on every MOS finger that the simulated netlist
    runs with rfmode=1 (the layout draws those as RF MOS, and the kit LVS extracts them so;
    Magic writes the kit subcircuit without the flag).  Fingers are matched to devices by
    model, drain/source nets, gate, body and length (net names without Magic's `.tN`
    resistor-node suffix).  Returns (text, {'rf': n, 'plain': n}); raises if a finger
    matches no device of the netlist."""
    rf = rf_devices(sim_text)
    out, n = [], {"rf": 0, "plain": 0}
    base = lambda t: t.split(".")[0]
    for ln in pex_text.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "Xx" and len(tok) > 5 and tok[5].startswith("sg13_lv_"):
            D, G, S, Bn = (base(t) for t in tok[1:5])
            p = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[6:] if "=" in t)}
            lv = p["l"].lower()
            l_um = round(float(lv[:-1]) if lv.endswith("u") else float(lv) * 1e6, 4)
            key = (tok[5], frozenset((D, S)), G, Bn, l_um)
            if key not in rf:
                raise LayoutError(f"extracted {tok[0]} ({D} {G} {S} {Bn} l={l_um}) matches no "
                                  "MOS of the simulated netlist")
            if rf[key]:
                ln += " rfmode=1"
                n["rf"] += 1
            else:
                n["plain"] += 1
        out.append(ln)
    return "\n".join(out) + "\n", n


def _row(wants, bbs, gap, x_min):
    """Origins of cells in a row (in order, no overlap, gap between bounding boxes, left
    edge >= x_min) closest in the least-squares sense to the wished origins: isotonic
    regression (pool adjacent violators) on x_k - offset_k.  wants: [(origin or None,
    weight)]; an item without a wish is glued to its left neighbour (it belongs to it: a
    bias resistor beside its transistor), the first ones to x_min."""
    off, acc = [], 0.0
    for bb in bbs:
        off.append(acc - bb.x0)
        acc += bb.w + gap
    # clusters: an item with a wish starts one, items without join the current one
    clusters = []           # [target (reduced axis) or None, weight, [members]]
    for k, (x, w) in enumerate(wants):
        if x is not None or not clusters:
            clusters.append([(x - off[k]) if x is not None else None, w if x is not None else 0.0, [k]])
        else:
            clusters[-1][2].append(k)
    for c in clusters:
        if c[0] is None:
            c[0], c[1] = x_min, 1e-6
    blocks = []             # [sum w*t, sum w, [cluster indices]]
    for ci, c in enumerate(clusters):
        blocks.append([c[1] * c[0], c[1], [ci]])
        while len(blocks) > 1 and blocks[-2][0] / blocks[-2][1] > blocks[-1][0] / blocks[-1][1]:
            a = blocks.pop()
            blocks[-1][0] += a[0]
            blocks[-1][1] += a[1]
            blocks[-1][2] += a[2]
    p = [0.0] * len(wants)
    for sw, w, cis in blocks:
        for ci in cis:
            for k in clusters[ci][2]:
                p[k] = max(sw / w, x_min)
    for k in range(1, len(p)):
        p[k] = max(p[k], p[k - 1])
    return [pk + o for pk, o in zip(p, off)]


def _pad_owner(slots, rect):
    for s in slots:
        for p in s.pads:
            if p.rect.shift(s.x, 0.0) == rect:
                return s.dev.name
    return None


class _LnaCell(Cell):
    """The LNA top cell: its CDL is the simulated netlist's (not the device cells' own)."""
    cdl_text: str = ""

    def cdl(self) -> str:
        # the top subcircuit carries the cell's name (a renamed copy: its own)
        return self.cdl_text.replace(f".SUBCKT {CELL} ", f".SUBCKT {self.name} ")


def compare_table(sch_run: Path, ext_run: Path, spec_path: Path | None = None) -> str:
    """Markdown: every spec row at every corner, schematic → extracted value (✗: the
    extracted value misses the limit), from two `check` results (lna_results.json of a schematic and an extracted
    run at the same corners)."""
    from ... import spec as spec_mod
    sp = spec_mod.load(spec_path or Path(lna_netlist.__file__).parent / "spec.yaml")
    load = lambda p: {(r["corner"], r["id"]): r for r in json.loads(Path(p).read_text())}
    s, e = load(sch_run), load(ext_run)
    corners = []
    for (c, _) in e:
        if c not in corners and any(k[0] == c for k in s):
            corners.append(c)
    rows = [r for r in sp.rows if any((c, r.id) in e for c in corners)]
    out = ["| corner | " + " | ".join(f"{r.id} ({r.unit})" if r.unit else r.id for r in rows) + " |",
           "|---|" + "---|" * len(rows)]
    for c in corners:
        cells_ = []
        for row in rows:
            a, b = s.get((c, row.id)), e.get((c, row.id))
            if a is None or b is None:
                cells_.append("–")
                continue
            cells_.append(f"{a['value']:.3g} → {b['value']:.3g}" + ("" if b["pass"] else " ✗"))
        out.append(f"| {c} | " + " | ".join(cells_) + " |")
    return "\n".join(out) + "\n"


STUDY_NETS = [("g1",), ("d1", "s2"), ("d2",), ("n_l1",), ("t1", "n_c3"), ("g3",), ("d3",),
              ("n_l4",), ("g4",), ("s4", "out"), ("n_f1", "n_f2"), ("in", "n_cc"), ("vdd",)]


def net_base(n: str) -> str:
    """The schematic net of an extracted node name (Magic's `net.n` and extresist's `net__rN`)."""
    return n.split(".")[0].split("__r")[0]


def cell_elements(text: str, cell: str = CELL):
    """(line, tokens, inside) for every line of a netlist; `inside` is True for an element line
    of `.subckt cell` (not a comment or a dot card)."""
    cur = None
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
        elif tok and tok[0].lower().startswith(".ends"):
            cur = None
        yield ln, tok, bool(cur == cell and tok and not tok[0].startswith(("*", ".")))


def without(text: str, what: str, nets=()) -> str:
    """The extracted netlist with one kind of parasitic taken out of `.subckt lna`: 'C' every
    wiring capacitor, 'R' every wiring resistor shorted (100 µΩ) (of `nets` only, if given),
    'L' every inserted route inductance (1e-16 H)."""
    on = lambda tok: not nets or net_base(tok[1]) in nets or net_base(tok[2]) in nets  # noqa: E731
    out = []
    for ln, tok, inside in cell_elements(text):
        if inside:
            if what == "C" and tok[0][0] in "Cc" and on(tok):
                continue
            if what == "R" and tok[0][0] in "Rr" and len(tok) == 4 and on(tok):
                ln = " ".join(tok[:3] + ["1e-4"])
            if what == "L" and tok[0].startswith("Lr"):
                ln = " ".join(tok[:3] + ["1e-16"])
        out.append(ln)
    return "\n".join(out) + "\n"


def study(ext, out: Path, corner=None) -> list:
    """Which parasitic costs what (tt, sp + noise benches): the extracted netlist as is, with
    its wiring C, R or route L taken out, and with the wiring C of one group of nets taken
    out at a time. Returns [(variant, rows)]."""
    corner = corner or pdk.TT
    variants = [("extracted", ext.text), ("no wiring C", without(ext.text, "C")),
                ("wiring R shorted", without(ext.text, "R")), ("no route L", without(ext.text, "L")),
                ("no C, R shorted", without(without(ext.text, "C"), "R"))]
    variants += [(f"no C on {','.join(n)}", without(ext.text, "C", set(n))) for n in STUDY_NETS]
    res = []
    for k, (name, text) in enumerate(variants):
        r = ext_rows(ext.with_text(text, "extracted"), [corner], Path(out) / f"v{k}")
        res.append((name, r[corner.name]))
    return res


def pad_cap(ext, corner, port: str = "out", row: str = "s22_max_db", limit: float = -10.0,
            c_max: float = 500e-15, out: Path | None = None) -> float:
    """The largest capacitance (F) a tile may add from `port` to ground with `row` still
    within `limit` (a bench capacitor beside the block, bisection to 2 fF); 0 if the row
    misses without any, c_max if it passes with c_max."""
    out = Path(out or spice.BUILD / "lna_layout_padcap")

    def row_with(c):
        text = ext.text.replace("\n.ends", f"\nCpad_{port} {port} gnd {c:.4g}\n.ends", 1) if c else ext.text
        r = ext_rows(ext.with_text(text, "extracted"), [corner], out / f"{port}_{c * 1e15:.0f}fF")
        return r[corner.name][row]
    ok = lambda v: v <= limit
    if not ok(row_with(0.0)):
        return 0.0
    if ok(row_with(c_max)):
        return c_max
    lo, hi = 0.0, c_max
    while hi - lo > 2e-15:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ok(row_with(mid)) else (lo, mid)
    return lo


def record(path: Path | None = None, sizing: dict | None = None) -> Path:
    """Measure the extracted LNA at tt and its worst corners with the CI benches and write the
    record tests/cases/lna_extracted.json that tests/test_lna_layout.py compares against."""
    import datetime
    import time
    from ...verify import flow
    path = Path(path or Path(__file__).resolve().parents[3] / "tests" / "cases" / "lna_extracted.json")
    t0 = time.time()
    nl = lna_netlist.build(sizing=sizing)
    ext = flow.extracted("lna", nl, spice.BUILD / "lna_layout_record" / "flow", False)
    t1 = time.time()
    rows = ext_rows(ext, ext_corners(), spice.BUILD / "lna_layout_record" / "rows")
    keep = ("s21_min_db", "s21_max_db", "s11_max_db", "s22_max_db", "s12_max_db", "nf_max_db",
            "nf_min_db", "k_min", "mu_min", "delta_max", "idd_ma", "s21_flat_db", "nf_flat_db",
            "gd_spread_ps")
    path.write_text(json.dumps({
        "what": "extracted LNA (layout.py floorplan, Magic PEX + route L + spiral mutual), CI benches "
                "(rfbench.measure quick, no two-tone), tt and the spec's recorded worst corners",
        "command": "python -m shuntpeak.blocks.lna.layout --record",
        "date": datetime.date.today().isoformat(),
        "seconds": {"flow": round(t1 - t0), "benches": round(time.time() - t1)},
        "netlist_sha1": hashlib.sha1(nl.text.encode()).hexdigest(),
        "nominal": {c: {k: round(v, 4) for k, v in r.items() if k in keep} for c, r in rows.items()},
    }, indent=1) + "\n")
    return path


def main(argv=None) -> int:
    """python -m shuntpeak.blocks.lna.layout [--png docs/img/lna_layout.png] [--record]
    [--compare SCH_RESULTS EXT_RESULTS]: write the layout (build/layout/lna.gds/.cdl), print
    area, routes and the closest spirals' mutual inductance."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.lna.layout")
    ap.add_argument("--png", help="also render the layout to this PNG")
    ap.add_argument("--record", action="store_true", help="re-measure tests/cases/lna_extracted.json")
    ap.add_argument("--study", action="store_true",
                    help="extract the layout and print which parasitic costs what at tt, and "
                         "the pad capacitance a tile may add at out (S22)")
    ap.add_argument("--sizing", help="a sizing.yaml to use instead of the block's")
    ap.add_argument("--compare", nargs=2, metavar=("SCH", "EXT"),
                    help="print the per-row per-corner table of two check results (lna_results.json)")
    a = ap.parse_args(argv)
    sizing = None
    if a.sizing:
        import yaml
        sizing = yaml.safe_load(Path(a.sizing).read_text())
    if a.compare:
        print(compare_table(Path(a.compare[0]), Path(a.compare[1])))
        return 0
    if a.record:
        print(record(sizing=sizing))
        return 0
    if a.study:
        from ...verify import flow
        nl = lna_netlist.build(sizing=sizing)
        sch = ext_rows(nl, [pdk.TT], spice.BUILD / "lna_layout_study" / "schematic")[pdk.TT.name]
        ext = flow.extracted("lna", nl, spice.BUILD / "lna_layout_study" / "flow", False)
        print("| netlist (tt) | S21 min | S21 max | NF max | S11 max | S22 max | S21 at 10 GHz |")
        print("|---|---|---|---|---|---|---|")
        for name, r in [("schematic", sch)] + study(ext, spice.BUILD / "lna_layout_study"):
            print(f"| {name} | {r['s21_min_db']:.2f} | {r['s21_max_db']:.2f} | {r['nf_max_db']:.2f} | "
                  f"{r['s11_max_db']:.2f} | {r['s22_max_db']:.2f} | {r['s21_10g_db']:.1f} |")
        for c in ext_corners():
            print(f"pad capacitance at out with S22 <= -10 dB at {c.spec}: "
                  f"{pad_cap(ext, c) * 1e15:.0f} fF")
        return 0
    c = build()
    gds, cdl_path = c.write(cells.LAYOUT_DIR)
    bb = c.bbox()
    print(f"{gds}: {bb.w:.1f} x {bb.h:.1f} µm = {bb.w * bb.h / 1e6:.4f} mm²")
    print(f"{'net':6s} {'layers':22s} {'µm':>6s} {'w µm':>5s} {'R ohm':>7s}  connections (to: µm, pH)")
    for net, r in c.info["routes"].items():
        print(f"{net:6s} {','.join(r['layers']):22s} {r['length_um']:6.1f} {r['w_um']:5.2f} {r['R_ohm']:7.3f}  " +
              ", ".join(f"{x['to']}: {x['length_um']:.0f}, {x['L_pH']:.0f}" for x in r["connections"]))
    sa, sb, gap = closest_spiral_pair(c)
    M = spiral_mutual(c, sa, sb)
    sp = c.info["placed"]
    La, Lb = (sp[n].cell.info["spiral"].L_current_sheet() for n in (sa, sb))
    print(f"closest spirals {sa}-{sb}: marker gap {gap} µm, M = {M * 1e12:.2f} pH, "
          f"k = {M / math.sqrt(La * Lb):.4f}")
    if a.png:
        print(render_png(gds, Path(a.png)))
    return 0


def ext_corners() -> list:
    """tt and the LNA's recorded worst corners (spec.yaml extremes)."""
    from ... import spec as spec_mod
    sp = spec_mod.load(Path(lna_netlist.__file__).parent / "spec.yaml")
    return pdk.corner_set("tt,extremes", sp.extremes())


def ext_rows(netlist, corners, out: Path, iip3: bool = False) -> dict:
    """{corner name: rows} of the LNA benches (rfbench.measure, quick grids; the two-tone
    bench only with iip3) on `netlist` behind the bias cell, two corners at a time. An
    extracted netlist (its wiring parametrized by rc_h, rc_l) runs each corner with the interconnect
    corner its MOS corner pairs with (spec.yaml rc_corners), as `check --source extracted` does."""
    from ... import rfbench
    from ...verify import rc_corners
    from . import measure as M
    if rc_corners.parametrized(netlist.text):
        corners = rc_corners.paired(corners, "lna")

    def one(c):
        r = rfbench.measure(M.biased_text(netlist.text), netlist.subckt, c, Path(out) / c.name,
                            M.IREF_BENCH, quick=True, iip3=iip3)
        import numpy as np
        f, S = r["arrays"]["f"], r["arrays"]["S"]
        r["s21_10g_db"] = float(np.interp(10e9, f, 20 * np.log10(np.abs(S[:, 1, 0]))))
        return c.name, {k: v for k, v in r.items() if k != "arrays"}
    return dict(one(c) for c in corners)       # sp and noise run in parallel: 2 processes


def cell_for(netlist) -> Cell:
    """The layout of `netlist` (the one under check, e.g. with a netlist fault planted):
    verify/flow.py draws it instead of the default netlist's."""
    return build(netlist=netlist)


cells.register(CELL, build)



L_ROUTE_MIN = 30.0      # µm: a route connection at least this long gets its inductance inserted
_LAST = {}              # netlist-text hash -> the last built cell's routes and placement


def _remember(nl, cell):
    _LAST[hashlib.sha1(nl.text.encode()).hexdigest()] = cell


def _cell_for(netlist):
    key = hashlib.sha1(netlist.text.encode()).hexdigest()
    if key not in _LAST:
        _remember(netlist, build(netlist=netlist))
    return _LAST[key]


D_XY_MAX = 150.0        # µm: an extracted terminal farther than this from its route's end
                        # point means the two are not in one frame (refused)


def xy_positions(text: str) -> dict:
    """{node: (x µm, y µm)} from the `*xy <node> <x> <y>` comment lines that pex writes for
    every resistor node of extresist (the device terminals among them), in the flattened top
    cell's coordinates: the layout cell's own frame (route end points are in it too)."""
    out = {}
    for ln in text.splitlines():
        if ln.startswith("*xy "):
            tok = ln.split()
            out[tok[1]] = (float(tok[2]), float(tok[3]))
    return out


def _base(node: str) -> str:
    """The net of an extracted node: Magic's `.tN` and this module's `__rK` suffixes off."""
    return node.split(".")[0].split("__r")[0]


def _um(v: str) -> float:
    return float(v[:-1]) if v.endswith("u") else float(v) * 1e6


def _match_key(d) -> tuple:
    """What insert_route_inductance can tell of an extracted line of device d: model, w, l
    (nm) and nets (MOS: gate and the drain/source pair; others: the first two nets).  Devices
    with one key are indistinguishable but for their position."""
    w, l = round(d.um("w") * 1e3), round(d.um("l") * 1e3)
    if d.model.startswith("sg13_lv_"):
        D, G, S = d.nets[:3]
        return (d.model, w, l, G, frozenset((D, S)))
    return (d.model, w, l, frozenset(d.nets[:2]))


def _device_lines(lines: list, d, net: str) -> list:
    """[(line index, token index of the terminal on `net`)] of the extracted X lines that
    match device d (model, w, l, nets; every finger of a MOS)."""
    cand = []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok or tok[0][:1] not in "Xx" or d.model not in tok:
            continue
        mi = tok.index(d.model)
        p = {a.split("=")[0].lower(): a.split("=")[1] for a in tok[mi + 1:] if "=" in a}
        if abs(_um(p["l"]) - d.um("l")) > 1e-3 or abs(_um(p["w"]) - d.um("w")) > 1e-3:
            continue
        nodes = tok[1:mi]
        if d.model.startswith("sg13_lv_"):
            D, G, S = d.nets[:3]
            if _base(nodes[1]) != G or {_base(nodes[0]), _base(nodes[2])} != {D, S}:
                continue
            idx = [1] if net == G else [j for j in (0, 2) if _base(nodes[j]) == net][:1]
        else:
            if {_base(x) for x in nodes[:2]} != set(d.nets[:2]):
                continue
            idx = [j for j in (0, 1) if _base(nodes[j]) == net][:1]
        cand.append((i, idx[0] + 1))
    return cand


def _assign_twins(lines, cand, twins, net, nr, xy) -> dict:
    """{line index: device name}: the extracted lines `cand` of identical devices `twins`
    (one _match_key) on `net`, each given to the device whose route end point on that net is
    nearest (a minimum-total-distance assignment in which every device gets its m fingers:
    nearest first, and no device left without its own line).  Refuses (LayoutError) what it
    cannot tell: a terminal without a `*xy` position, a device of the set without a route on
    the net, line counts that are not the devices' fingers, a terminal farther than D_XY_MAX
    from its end point (extracted and drawn coordinates not in one frame)."""
    import numpy as np
    from scipy.optimize import linear_sum_assignment
    names = sorted(t.name for t in twins)
    what = f"{len(twins)} identical {twins[0].model} ({', '.join(names)}) on {net}"
    nodes = [lines[i].split()[j] for i, j in cand]
    no_xy = [n for n in nodes if n not in xy]
    if no_xy:
        raise LayoutError(f"{what}: no *xy position for extracted terminal(s) {no_xy[:4]}; "
                          "cannot tell which extracted line is which device's (the extracted "
                          "netlist must carry pex's `*xy <node> <x> <y>` lines)")
    ends = {}
    for c in nr.connections:
        dev = c.to.split(".")[0]
        if dev in names and c.to in nr.end_points:
            ends[dev] = nr.end_points[c.to][1:]
    if set(ends) != set(names):
        raise LayoutError(f"{what}: {sorted(set(names) - set(ends))} has no route end point on "
                          f"{net}; cannot tell its extracted lines from the others'")
    fingers = {t.name: int(t.p.get("m", "1")) for t in twins}
    if sum(fingers.values()) != len(cand):
        raise LayoutError(f"{what}: {len(cand)} extracted lines for {sum(fingers.values())} "
                          "fingers")
    cols = [n for n in names for _ in range(fingers[n])]
    dist = np.array([[math.hypot(xy[nd][0] - ends[n][0], xy[nd][1] - ends[n][1]) for n in cols]
                     for nd in nodes])
    rows, cc = linear_sum_assignment(dist)
    far = [(nodes[r], cols[c], round(float(dist[r, c]), 1)) for r, c in zip(rows, cc)
           if dist[r, c] > D_XY_MAX]
    if far:
        raise LayoutError(f"{what}: extracted terminal(s) farther than {D_XY_MAX} µm from their "
                          f"route's end point {far[:4]}: extracted and drawn coordinates are "
                          "not in one frame")
    return {cand[r][0]: cols[c] for r, c in zip(rows, cc)}


def insert_route_inductance(text: str, netlist, cell=None, l_min: float = L_ROUTE_MIN):
    """The extracted netlist with the partial inductance of every RF route connection of at
    least l_min µm (route.bar_inductance of its drawn segments, maze.Connection.L) in series
    at the terminal the connection leads to: a spiral port (the stitched model's node), a
    device terminal (every finger of a MOS gets m·L, so that the m in parallel give L) or a
    port (between the pin and the net).  Devices the extracted lines cannot tell apart (one
    model, w, l and nets, e.g. the four decaps) are told apart by position: each line goes to
    the device whose route end point is nearest its terminal's `*xy` position
    (_assign_twins), so each gets its own route's L only.  Returns (text, [(net, to,
    length µm, L pH)])."""
    cell = cell or _cell_for(netlist)
    _, devs = parse(netlist.text)
    byname = {d.name: d for d in devs}
    keyed = {}
    for d in devs:
        if not d.model.startswith("spiral_"):
            keyed.setdefault(_match_key(d), []).append(d)
    xy = xy_positions(text)
    lines = text.splitlines()
    owner = {}              # (match key, net) -> {line index: device name}
    added, out_l = [], []
    k = 0
    for net, nr in cell.info["netroutes"].items():
        if net in ("iref", "vb5"):
            continue
        for c in nr.connections:
            if c.length < l_min:
                continue
            Lh = c.L
            k += 1
            new = f"{net}__r{k}"
            to = c.to
            done = 0
            if to.startswith("pin:"):
                i = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt "))
                tok = lines[i].split()
                tok = [new if x == net else x for x in tok]
                lines[i] = " ".join(tok)
                added.append(f"Lr{k} {new} {net} {Lh:.4g}")
                done = 1
            else:
                name, port = to.split(".")
                d = byname[name]
                if d.model.startswith("spiral_"):
                    pos = 1 if port == "LA" else 2
                    for i, ln in enumerate(lines):
                        tok = ln.split()
                        if tok and tok[0] == f"XLX{name}":
                            tok[pos] = new
                            lines[i] = " ".join(tok)
                            added.append(f"Lr{k} {net} {new} {Lh:.4g}")
                            done = 1
                else:
                    cand = _device_lines(lines, d, net)
                    key = _match_key(d)
                    if len(keyed[key]) > 1 and cand:
                        if (key, net) not in owner:     # before any of their nodes is renamed
                            owner[(key, net)] = _assign_twins(lines, cand, keyed[key], net, nr, xy)
                        cand = [t for t in cand if owner[(key, net)].get(t[0]) == name]
                    for n_, (i, j) in enumerate(cand):
                        tok = lines[i].split()
                        node = tok[j]
                        tok[j] = f"{new}_{n_}"
                        lines[i] = " ".join(tok)
                        added.append(f"Lr{k}_{n_} {node} {new}_{n_} {Lh * len(cand):.4g}")
                    done = len(cand)
            if not done:
                raise LayoutError(f"route {net} -> {to}: no element of the extracted netlist to "
                                  "put its inductance in series with")
            out_l.append((net, to, round(c.length, 1), round(Lh * 1e12, 1)))
    # the top subcircuit's .ends is the first .ends after its .subckt line
    i_sub = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt "))
    i_end = next(i for i in range(i_sub, len(lines)) if lines[i].lower().startswith(".ends"))
    lines[i_end:i_end] = ["* partial inductance of the RF routes (layout.insert_route_inductance)"] + added
    return "\n".join(lines) + "\n", out_l


def closest_spiral_pair(cell):
    """(a, b, gap µm) of the two spirals whose IND markers are closest."""
    pl = cell.info["placed"]
    names = sorted(pl)
    best = None
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            ra, rb = pl[a].marker(), pl[b].marker()
            g = max(rb.x0 - ra.x1, ra.x0 - rb.x1, rb.y0 - ra.y1, ra.y0 - rb.y1)
            if best is None or g < best[2]:
                best = (a, b, round(g, 2))
    return best


def spiral_mutual(cell, a: str, b: str) -> float:
    """Mutual inductance (H, signed: port currents LA -> LB in both) of two placed spirals,
    from their drawn strips (inductance.spiral_network, Greenhouse/Neumann), each moved to its
    placement (reflection, rotation, origin)."""
    import copy
    import numpy as np
    from ... import inductance as ind
    pl = cell.info["placed"]
    nets = []
    for n in (a, b):
        p = pl[n]
        net = ind.spiral_network(p.cell.info["spiral"])
        net2 = copy.copy(net)
        net2.strips = []
        for s in net.strips:
            s2 = copy.copy(s)
            pts = []
            for q in (s.p0, s.p1):
                x, y = float(q[0]), float(q[1])
                if p.refl:
                    y = -y
                for _ in range((p.rot // 90) % 4):
                    x, y = -y, x
                pts.append(np.array([x + p.x, y + p.y]))
            s2.p0, s2.p1 = pts
            net2.strips.append(s2)
        nets.append(net2)
    return nets[0].mutual(nets[1])


def pair_subckt(name: str, body_a: list, body_b: list, k: float) -> list:
    """Two spiral models (their element lines) in one subcircuit, ports la1 lb1 sub1 la2 lb2
    sub2, with the coefficient k between every pair of their main inductors L0a/L0b."""
    out = [f".subckt {name} la1 lb1 sub1 la2 lb2 sub2"]
    for sfx, lines in (("1", body_a), ("2", body_b)):
        for ln in lines:
            tok = ln.split()
            nodes = [(x + sfx) if x in ("la", "lb", "sub") else f"{x}_{sfx}" for x in tok[1:3]]
            out.append(" ".join([tok[0] + "_" + sfx] + nodes + tok[3:]))
    for e1 in ("L0a", "L0b"):
        for e2 in ("L0a", "L0b"):
            out.append(f"K_{e1}_{e2} {e1}_1 {e2}_2 {k:.6g}")
    return out + [f".ends {name}"]


def couple_spirals(text: str, a: str, b: str, M: float, spirals: dict) -> str:
    """Put the two stitched spiral models in one subcircuit with K elements between their
    main inductors (L0a, L0b of each), one coefficient for the four pairs chosen so that the
    models' mutual inductance is M (signed)."""
    import re
    sa, sb = spirals[a], spirals[b]
    body = {}
    for sp in (sa, sb):
        m = re.search(rf"^\.subckt {re.escape(sp.subckt_name)} .*?^\.ends[^\n]*$", text, re.M | re.S)
        body[sp.name] = m.group(0).splitlines()[1:-1]

    def L_of(lines, el):
        return float(next(ln.split()[3] for ln in lines if ln.split()[0] == el))
    ra = [math.sqrt(L_of(body[a], e)) for e in ("L0a", "L0b")]
    rb = [math.sqrt(L_of(body[b], e)) for e in ("L0a", "L0b")]
    k = M / (sum(ra) * sum(rb))
    if abs(k) >= 1:
        raise LayoutError(f"coupling {a}-{b}: k = {k} out of range")
    name = f"spiral_pair_{a}_{b}"
    out = pair_subckt(name, body[a], body[b], k)
    la = next(ln for ln in text.splitlines() if ln.startswith(f"XLX{a} ")).split()
    lb = next(ln for ln in text.splitlines() if ln.startswith(f"XLX{b} ")).split()
    text = text.replace(" ".join(la), f"XLpair_{a}_{b} {' '.join(la[1:4])} {' '.join(lb[1:4])} {name}")
    text = text.replace(" ".join(lb) + "\n", "")
    return text + "\n".join(out) + "\n"


def prepare_extracted(pex_text: str, netlist) -> str:
    """The hook of verify/flow.py: rfmode=1 back on the fingers drawn as RF MOS (mark_rfmode;
    the capacitor-only rppd body nodes the flow has already dropped, pex.drop_floating), the RF
    routes' inductance in series (insert_route_inductance), and the mutual inductance of the
    closest spiral pair (spiral_mutual, couple_spirals)."""
    text, _ = mark_rfmode(pex_text, netlist.text)
    cell = _cell_for(netlist)
    text, _ = insert_route_inductance(text, netlist, cell)
    a, b, _gap = closest_spiral_pair(cell)
    M = spiral_mutual(cell, a, b)
    text = couple_spirals(text, a, b, M, {n: netlist.spirals[n] for n in (a, b)})
    return text


if __name__ == "__main__":
    import sys
    sys.exit(main())
