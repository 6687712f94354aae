"""Matched transistor arrays and guard rings: generic building blocks for analog blocks.

A *row* is one or more *islands* (continuous Activ) of vertical fingers with shared
source/drain columns.  Every finger belongs to a device of the reference netlist or is a
dummy (gate and outer column on the rail).  Above the Activ each run of consecutive
fingers with the same gate net shares a contacted GatPoly bar; a Metal1 stub rises from
the bar to a horizontal Metal2 *gate lane*.  Every S/D column is a Metal1 strip over its
contacts that runs down to the horizontal Metal2 *S/D lane* of its net (Via1).  Lanes are
given by the caller (which nets share which lane); a net's track in a lane spans its
connections and any x positions the caller asks for (vertical trunks, see route.py).

Mirror symmetry: `mirrored(left, swap)` builds a whole finger sequence from its left half;
the right half is the left reversed with every net and device swapped (M1<->M2 ...), so a
row drawn from it is its own mirror image with the nets exchanged.  The drawing puts the
row's axis at x = 0 (all coordinates stay on the 5 nm grid: the island width is an even
number of grid steps).

Everything drawn for a net is recorded in ``cell.info["tags"]`` as (net, layer, Rect):
the symmetry checks and the trunk router read it.

Also here: `guard_ring`, `tap_strip` (substrate/well ties), `place_flat` / `placed` (parts
drawn at their own origin, placed from their bounding boxes, optionally upside down),
`trunk` (a vertical wire dropping cuts onto the tracks of its net that it crosses), and
`net_metrics` / `symmetry_report` (per net and layer: total length, area, shape count; the
shapes without a mirror image on the mirror net).

References for the practice (common-centroid / interdigitated pairs, dummies at the array
ends, guard rings): Hastings, "The Art of Analog Layout", ch. 7; Razavi, "Design of Analog
CMOS ICs", ch. 19.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from . import tech
from .common import Cell, LayoutError, Rect, contacts, cut_array
from .tech import rule, snap, snap_up

DUMMY = "D"


# ------------------------------------------------------------------ geometry constants
def k() -> dict:
    """Derived dimensions used by the array and routing generators (µm, from kit rules)."""
    cs, cc, cf, cd = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_f"), rule("Cnt_d")
    m1e = max(tech.cut_rules("Cont")["enc_above"])            # M1 around Cont (endcap)
    v = tech.cut_rules("Via1")["size"]
    v1e = max(tech.cut_rules("Via1")["enc_below"])            # M1 endcap around Via1
    vne = max(tech.cut_rules("Via2")["enc_below"])             # Mn endcap around Vian
    # tracks and trunks: minimum width plus a margin, Via1/Via2 inside with 0.025 µm a side
    track_w = snap_up(max(tech.metal_rules("Metal2")["width"], v + 2 * 0.025))
    space2 = tech.metal_rules("Metal2")["space"]
    return dict(cs=cs, cc=cc, cf=cf, cd=cd, gc=rule("Gat_c"), m1e=m1e, v=v, v1e=v1e, vne=vne,
                strip_w=snap(cs + 2 * m1e), bar_h=snap(cs + 2 * cd), track_w=track_w,
                space1=rule("M1_b"), space2=space2, pitch2=snap(track_w + space2),
                vhalf=snap(v / 2))


def tag(cell: Cell, net: str | None, layer: str, r: Rect) -> Rect:
    """Draw r on layer and record it for net (None: not a net's wiring)."""
    r = cell.rect(layer, r)
    if net is not None:
        cell.info.setdefault("tags", []).append((net, layer, r))
    return r


# ------------------------------------------------------------------ finger sequences
@dataclass(frozen=True)
class Device:
    """A device of the reference netlist."""
    name: str
    kind: str          # 'n' | 'p'
    d: str
    g: str
    s: str
    b: str
    w: float           # total width, µm
    l: float
    ng: int

    @property
    def wf(self) -> float:
        return snap(self.w / self.ng)


def swap_devices(devs: dict, swap: dict) -> dict:
    """Device name -> its mirror device (terminals with nets swapped); self if symmetric.
    The mirror device has the same length and finger count, and the same width where one
    such device has it; a netlist that gives the two devices of a pair different widths
    still pairs them (each is drawn at its own width: Island)."""
    sw = lambda n: swap.get(n, n)
    out = {}
    for a in devs.values():
        key = (a.kind, sw(a.d), sw(a.g), sw(a.s), sw(a.b), a.l, a.ng)
        m = [b.name for b in devs.values() if (b.kind, b.d, b.g, b.s, b.b, b.l, b.ng) == key]
        m = [n for n in m if devs[n].w == a.w] or m
        if not m:
            raise LayoutError(f"device {a.name} has no mirror device under the net swap {swap}")
        out[a.name] = m[0]
    return out


def mirrored(left: list, dswap: dict) -> list:
    """Full finger sequence from its left half: left + reversed(swapped left)."""
    return list(left) + [f if f == DUMMY else dswap[f] for f in reversed(left)]


def solve_columns(fingers: list, devs: dict, rail: str, center_self=None) -> list:
    """S/D column nets (len(fingers)+1) for a finger sequence sharing diffusion.

    A device finger lies between its drain and source (either way round); a dummy has its
    gate on the rail and each column either the rail or a neighbour's terminal.  First
    solution by depth-first search, source first.  center_self: a predicate the last column
    must satisfy (for a left half: a net that is its own mirror)."""
    n = len(fingers)

    def opts(i, left):
        f = fingers[i]
        if f != DUMMY:
            d = devs[f]
            if left is None:
                return [d.s, d.d] if d.s != d.d else [d.s]
            if left == d.s:
                return [d.d]
            if left == d.d:
                return [d.s]
            return []
        out = [rail]
        if i + 1 < n and fingers[i + 1] != DUMMY:
            nx = devs[fingers[i + 1]]
            out += [x for x in (nx.s, nx.d) if x not in out]
        return out

    def dfs(i, cols):
        if i == n:
            return cols if center_self is None or center_self(cols[-1]) else None
        if i == 0:
            starts = [rail] if fingers[0] == DUMMY else \
                [devs[fingers[0]].s, devs[fingers[0]].d]
            for c0 in dict.fromkeys(starts):
                r = dfs_from(0, [c0])
                if r:
                    return r
            return None
        return dfs_from(i, cols)

    def dfs_from(i, cols):
        if i == n:
            return cols if center_self is None or center_self(cols[-1]) else None
        for c in opts(i, cols[-1]):
            f = fingers[i]
            if f == DUMMY and cols[-1] != rail and c != rail:
                continue          # a dummy needs the rail on one side (it is off)
            r = dfs_from(i + 1, cols + [c])
            if r:
                return r
        return None

    res = dfs(0, [])
    if res is None:
        raise LayoutError(f"no column assignment for fingers {fingers}")
    return res


@dataclass
class Island:
    """Fingers on one continuous Activ. fingers: device names or DUMMY; cols: S/D nets."""
    fingers: list
    cols: list
    wf: float
    l: float
    gates: list = field(default_factory=list)   # gate net of each finger
    wds: dict = field(default_factory=dict)     # device -> finger width where it is not wf

    @classmethod
    def symmetric(cls, left: list, devs: dict, swap: dict, dswap: dict, rail: str,
                  wf: float | None = None, l: float | None = None) -> "Island":
        """Island drawn from its left half, mirror image of itself with nets swapped."""
        lc = solve_columns(left, devs, rail, center_self=lambda x: swap.get(x, x) == x)
        fingers = mirrored(left, dswap)
        cols = lc + [swap.get(c, c) for c in reversed(lc)][1:]
        return cls.make(fingers, cols, devs, rail, wf, l)

    @classmethod
    def pair(cls, fingers: list, devs: dict, swap: dict, dswap: dict, rail: str) -> tuple:
        """(left island, right island): the left as given (columns solved), the right its
        mirror image with nets and devices swapped."""
        lc = solve_columns(fingers, devs, rail)
        left = cls.make(fingers, lc, devs, rail)
        right = cls.make([f if f == DUMMY else dswap[f] for f in reversed(fingers)],
                         [swap.get(c, c) for c in reversed(lc)], devs, rail)
        return left, right

    @classmethod
    def make(cls, fingers, cols, devs, rail, wf=None, l=None) -> "Island":
        """The fingers share one length. Their widths may differ by device, as the netlist
        gives them: the island's Activ (and its dummies) has the narrowest finger width (wf,
        or the one given), and a device with wider fingers is drawn at its own width (`wds`;
        row() widens its channel downwards)."""
        real = [devs[f] for f in fingers if f != DUMMY]
        wfs = {d.wf for d in real} | ({wf} if wf else set())
        ls = {d.l for d in real} | ({l} if l else set())
        if len(ls) != 1:
            raise LayoutError(f"island {fingers}: finger lengths {ls} differ")
        base = wf or min(wfs)
        narrow = sorted({d.name for d in real if d.wf < base})
        if narrow:
            raise LayoutError(f"island {fingers}: {narrow} narrower than the island's {base} µm")
        gates = [rail if f == DUMMY else devs[f].g for f in fingers]
        isl = cls(list(fingers), list(cols), base, ls.pop(), gates,
                  {d.name: d.wf for d in real if d.wf != base})
        isl.check(devs, rail)
        return isl

    def wd(self, finger: str) -> float:
        """The drawn width of one finger (a device's own, else the island's)."""
        return self.wds.get(finger, self.wf)

    def check(self, devs, rail):
        if len(self.cols) != len(self.fingers) + 1:
            raise LayoutError("island: need one more column than fingers")
        for i, f in enumerate(self.fingers):
            a, b = self.cols[i], self.cols[i + 1]
            if f == DUMMY:
                if rail not in (a, b):
                    raise LayoutError(f"dummy finger {i} between {a} and {b}: not tied off")
            elif {a, b} != {devs[f].d, devs[f].s}:
                raise LayoutError(f"finger {i} of {f} between {a}/{b}, device has "
                                  f"{devs[f].d}/{devs[f].s}")


# ------------------------------------------------------------------ a row of islands
def _pitch(l: float) -> float:
    c = k()
    return snap(c["cs"] + 2 * c["cf"] + l)


def island_width(isl: Island) -> float:
    c = k()
    return snap(2 * c["cc"] + c["cs"] + len(isl.fingers) * _pitch(isl.l))


def row(name: str, kind: str, islands: list, sd_lanes: list, gate_lanes: list,
        extend: dict | None = None, gap: float | None = None, rail: str | None = None,
        lane_pitch: float | None = None) -> Cell:
    """Draw a row of islands centred on x = 0, Activ tops at y = 0.

    sd_lanes / gate_lanes: lists of lanes, each a list of nets sharing that lane (their
    tracks must not overlap), lane 0 nearest the Activ.  extend: net -> x positions its
    track must reach (trunks).  rail: the net of the dummies' gates (the body net).
    A device whose fingers are wider than its island's (Island.wds) gets them at its width.
    lane_pitch: centre distance of the lanes (default: minimum track width + space); an
    empty lane ([]) keeps its place and separates its neighbours.

    Returns a Cell with info: tracks {net: [Rect]}, devices {name: [finger count, drawn W]},
    fingers [(device, x centre, drawn wf, l)], tags."""
    c = k()
    extend = extend or {}
    cell = Cell(name)
    cell.info.update(tags=[], tracks={}, devices={}, fingers=[], kind=kind)
    gap = gap if gap is not None else snap_up(max(rule("Act_b"), 0.6))
    widths = [island_width(i) for i in islands]
    total = sum(widths) + gap * (len(islands) - 1)
    x = -snap(total / 2)
    if not tech.on_grid(total / 2):
        raise LayoutError(f"{name}: row width {total} is not an even number of grid steps")
    wmax = max(i.wf for i in islands)
    # connection points: net -> list of (x, kind 'sd'|'g')
    sd_pts: dict = {}
    g_pts: dict = {}
    strips = []          # (net, Rect of M1 strip without its downward run)
    bars = []            # (net, M1 rect over the bar contacts, is_dummy, x-range of cols)
    act_rects = []
    y_low = 0.0
    for isl, w in zip(islands, widths):
        p = _pitch(isl.l)
        xc = [x + c["cc"] + c["cs"] / 2 + j * p for j in range(len(isl.cols))]
        gx = [xc[i] + c["cs"] / 2 + c["cf"] for i in range(len(isl.fingers))]
        # Activ: the island's finger width; the fingers of a device the netlist draws wider
        # (Island.wds) get a wider Activ tongue
        act = Rect(x, -isl.wf, x + w, 0)
        cell.rect("Activ", act)
        act_rects.append(act)
        for i, f in enumerate(isl.fingers):
            if f in isl.wds:
                wd = snap(isl.wd(f))
                # widen this finger's channel region downwards (gate and both columns); where
                # the neighbour finger has another width the tongue's step stays Gat.d away
                # from the neighbour's gate (a full column reaches within cf - cc = 0.04 µm)
                x0 = xc[i] - c["cs"] / 2 - c["cc"]
                x1 = xc[i + 1] + c["cs"] / 2 + c["cc"]
                if i > 0 and isl.wd(isl.fingers[i - 1]) != isl.wd(f):
                    x0 = max(x0, snap_up(gx[i - 1] + isl.l + rule("Gat_d")))
                if i + 1 < len(isl.fingers) and isl.wd(isl.fingers[i + 1]) != isl.wd(f):
                    x1 = min(x1, snap(gx[i + 1] - rule("Gat_d")))
                cell.rect("Activ", Rect(x0, -wd, x1, 0))
        # S/D contacts and M1 strips
        for j, net in enumerate(isl.cols):
            col = Rect(xc[j] - c["cs"] / 2 - c["cc"], -isl.wf, xc[j] + c["cs"] / 2 + c["cc"], 0)
            m = contacts(cell, col, c["cc"], metal=False)
            s = Rect(xc[j] - c["strip_w"] / 2, m.y0, xc[j] + c["strip_w"] / 2, m.y1).snapped()
            strips.append((net, s))
            sd_pts.setdefault(net, []).append(snap(xc[j]))
        # gate fingers and bars: runs of equal gate net
        runs = []
        for i, gnet in enumerate(isl.gates):
            if runs and runs[-1][0] == gnet and (isl.fingers[i] == DUMMY) == runs[-1][2]:
                runs[-1][1].append(i)
            else:
                runs.append((gnet, [i], isl.fingers[i] == DUMMY))
        y_bot = -max(isl.wf, *[snap(isl.wd(f)) for f in isl.fingers])
        y_low = min(y_low, y_bot)
        bar_y0 = c["gc"]
        for gnet, idx, dummy in runs:
            for i in idx:
                tag(cell, gnet, "GatPoly", Rect(gx[i], y_bot - c["gc"], gx[i] + isl.l,
                                                bar_y0 + c["bar_h"]))
                dev = isl.fingers[i]
                wd = snap(isl.wd(dev))
                cell.info["fingers"].append((dev, snap(gx[i] + isl.l / 2), wd, isl.l))
                if dev != DUMMY:
                    dv = cell.info["devices"].setdefault(dev, [0, 0.0])
                    dv[0] += 1
                    dv[1] = round(dv[1] + wd, 6)
            bar = Rect(gx[idx[0]], bar_y0, gx[idx[-1]] + isl.l, bar_y0 + c["bar_h"])
            if bar.w < c["bar_h"]:
                g = snap_up((c["bar_h"] - bar.w) / 2)
                bar = bar.grow(g, 0)
            tag(cell, gnet, "GatPoly", bar)
            m = contacts(cell, bar, c["cd"], metal=False)
            # the rail column a dummy bar ties to: one under the bar (between two dummies)
            # or the island's outer column; never one beside a real device's bar
            inner = [j for j in range(idx[0] + 1, idx[-1] + 1) if isl.cols[j] == gnet]
            outer = [j for j in (idx[0], idx[-1] + 1)
                     if j in (0, len(isl.cols) - 1) and isl.cols[j] == gnet]
            tie = (inner or outer or [None])[0]
            bars.append((gnet, m.snapped(), dummy, None if tie is None else snap(xc[tie])))
        x += w + gap
    # --- lanes -----------------------------------------------------------------------------
    lane_of_sd, lane_of_g = {}, {}
    for li, lane in enumerate(sd_lanes):
        for n in lane:
            if n in lane_of_sd:
                raise LayoutError(f"{name}: net {n} in two S/D lanes")
            lane_of_sd[n] = li
    for li, lane in enumerate(gate_lanes):
        for n in lane:
            lane_of_g[n] = li
    y_sd0 = snap(-wmax - c["track_w"] / 2 - 0.05)
    if any(i.wds for i in islands):
        y_sd0 = snap(y_sd0 - max(0.0, max(snap(i.wd(f)) - i.wf
                                          for i in islands for f in i.fingers)))
    lp = snap(lane_pitch or c["pitch2"])
    if lp < c["pitch2"] - 1e-9:
        raise LayoutError(f"{name}: lane pitch {lp} below track width + space")
    y_sd = [snap(y_sd0 - li * lp) for li in range(len(sd_lanes))]
    bar_top = max(b[1].y1 for b in bars)
    y_g0 = snap(bar_top + c["vhalf"])
    y_g = [snap(y_g0 + li * lp) for li in range(len(gate_lanes))]
    cell.info["lane_y"] = {"sd": y_sd, "g": y_g}
    cell.info["strips"] = list(strips)            # S/D strips over the contacts (net, rect)

    vh, v1e = c["vhalf"], c["v1e"]
    # dummy bars tie to a rail column with Metal1 (no lane)
    for gnet, m, dummy, tie in bars:
        if not dummy:
            continue
        railcols = [(net, s) for net, s in strips if tie is not None and net == gnet and
                    abs(s.cx - tie) < 1e-6]
        if not railcols:
            raise LayoutError(f"{name}: dummy bar at {m} has no {gnet} column beside it")
        for net, s in railcols:
            tag(cell, gnet, "Metal1", Rect(s.x0, s.y1 - 0.01, s.x1, m.y1))
            tag(cell, gnet, "Metal1", Rect(min(s.x0, m.x0), m.y0, max(s.x1, m.x1), m.y1))
        tag(cell, gnet, "Metal1", m)
    # S/D strips down to their lane
    for net, s in strips:
        if net not in lane_of_sd:
            raise LayoutError(f"{name}: S/D net {net} has no lane")
        yl = y_sd[lane_of_sd[net]]
        tag(cell, net, "Metal1", Rect(s.x0, yl - vh - v1e, s.x1, s.y1))
        tag(cell, net, "Via1", Rect(s.cx - vh, yl - vh, s.cx + vh, yl + vh))
    # gate stubs up to their lane
    for gnet, m, dummy, _ in bars:
        if dummy:
            continue
        if gnet not in lane_of_g:
            raise LayoutError(f"{name}: gate net {gnet} has no lane")
        yl = y_g[lane_of_g[gnet]]
        cx = snap(m.cx)
        tag(cell, gnet, "Metal1", m)
        tag(cell, gnet, "Metal1", Rect(cx - c["strip_w"] / 2, m.y0, cx + c["strip_w"] / 2,
                                       yl + vh + v1e))
        tag(cell, gnet, "Via1", Rect(cx - vh, yl - vh, cx + vh, yl + vh))
        g_pts.setdefault(gnet, []).append(cx)
    # tracks
    for lanes, ys, pts in ((sd_lanes, y_sd, sd_pts), (gate_lanes, y_g, g_pts)):
        for li, lane in enumerate(lanes):
            spans = []
            for net in lane:
                conn = list(pts.get(net, []))
                ext_x = list(extend.get(net, []))
                # a track confined to one half reaches the trunks of its half (when the net
                # has any there); a track across the axis reaches all of them
                if conn and (max(conn) < 0 or min(conn) > 0):
                    same = [x for x in ext_x if (x < 0) == (max(conn) < 0) or x == 0]
                    ext_x = same or ext_x
                xs = conn + ext_x
                if not xs:
                    raise LayoutError(f"{name}: lane net {net} has no connection")
                x0 = min(xs) - vh - c["vne"]
                x1 = max(xs) + vh + c["vne"]
                r = Rect(x0, ys[li] - c["track_w"] / 2, x1, ys[li] + c["track_w"] / 2).snapped()
                lmin = snap_up(tech.metal_rules("Metal2")["area"] / r.h + 1e-9)
                if r.w < lmin:
                    r = r.grow(snap_up((lmin - r.w) / 2), 0)
                spans.append((net, r))
            spans.sort(key=lambda t: t[1].x0)
            for (na, a), (nb, b) in zip(spans, spans[1:]):
                if b.x0 - a.x1 < c["space2"] - 1e-9:
                    raise LayoutError(f"{name}: tracks {na} and {nb} overlap in one lane")
            for net, r in spans:
                tag(cell, net, "Metal2", r)
                cell.info["tracks"].setdefault(net, []).append(r)
    # implant and well
    if kind == "p":
        bb = act_rects[0]
        for a in act_rects[1:]:
            bb = bb.union(a)
        g = max(rule("pSD_c"), rule("pSD_i"))
        cell.rect("pSD", Rect(bb.x0, y_low, bb.x1, 0).grow(g))
    cell.info["activ"] = act_rects
    return cell


# ------------------------------------------------------------------ guard rings
def guard_ring(cell: Cell, inner: Rect, kind: str, net: str, width: float = 0.4) -> dict:
    """A closed substrate (kind 'p': Activ + pSD) or well (kind 'n': Activ, the NWell is
    the caller's) tie ring around `inner`, contacted to Metal1 and strapped on Metal2
    (Via1 along every side).  Returns {'outer': Rect, 'm2': [side rects]}; the Metal2
    sides are recorded as tracks of `net` (cell.info['tracks'])."""
    c = k()
    tw = snap_up(width)
    o = inner.grow(tw).snapped()
    sides = [Rect(o.x0, o.y0, o.x1, o.y0 + tw), Rect(o.x0, o.y1 - tw, o.x1, o.y1),
             Rect(o.x0, o.y0 + tw, o.x0 + tw, o.y1 - tw), Rect(o.x1 - tw, o.y0 + tw, o.x1, o.y1 - tw)]
    inset = snap(c["cc"] - c["m1e"])
    m2s = []
    for i, t in enumerate(sides):
        cell.rect("Activ", t)
        if kind == "p":
            cell.rect("pSD", t.grow(rule("pSD_c1")))
        r = t if i < 2 else Rect(t.x0, t.y0 + c["cc"], t.x1, t.y1 - c["cc"])
        cut_array(cell, "Cont", r, (c["cc"], c["cc"]))
        full = t if i < 2 else Rect(t.x0, t.y0 - tw, t.x1, t.y1 + tw)
        m = full.grow(-inset)
        tag(cell, net, "Metal1", m)
        tag(cell, net, "Metal2", m)
        m2s.append(m)
        # Via1 along the side, clear of the corners (the other sides carry their own)
        vr = m if i < 2 else Rect(m.x0, m.y0 + tw + 0.3, m.x1, m.y1 - tw - 0.3)
        enc = (c["vne"], 0.0) if i < 2 else (0.0, c["vne"])
        if vr.h > c["v"] and vr.w > c["v"]:
            cut_array(cell, "Via1", vr, enc)
    cell.info.setdefault("tracks", {}).setdefault(net, []).extend(m2s)
    return {"outer": o, "m2": m2s, "tw": tw}


def tap_strip(cell: Cell, r: Rect, kind: str, net: str) -> Rect:
    """A straight substrate ('p') or well ('n') tie over r (the Activ), contacted, with
    Metal1 and Metal2 joined by Via1 along it; its Metal2 is recorded as a track of net."""
    c = k()
    cell.rect("Activ", r)
    if kind == "p":
        cell.rect("pSD", r.grow(rule("pSD_c1")))
    cut_array(cell, "Cont", r, (c["cc"], c["cc"]))
    m = r.grow(-snap(c["cc"] - c["m1e"]))
    tag(cell, net, "Metal1", m)
    tag(cell, net, "Metal2", m)
    horiz = m.w >= m.h
    cut_array(cell, "Via1", m, (c["vne"], 0.0) if horiz else (0.0, c["vne"]))
    cell.info.setdefault("tracks", {}).setdefault(net, []).append(m)
    return m


# ------------------------------------------------------------------ placement and trunks
# Parts are drawn at their own origin and copied into the top cell translated (flat): the
# top cell is compared by LVS against a flat netlist.
def bbox_of(cell: Cell) -> Rect:
    bb = cell.gds.bounding_box()
    if bb is None:
        raise LayoutError(f"{cell.name} is empty")
    return Rect(bb[0][0], bb[0][1], bb[1][0], bb[1][1])


def flip_rect(r: Rect) -> Rect:
    """r mirrored about y = 0."""
    return Rect(r.x0, -r.y1, r.x1, -r.y0)


def placed(r: Rect, dx: float = 0.0, dy: float = 0.0, flip: bool = False) -> Rect:
    """Where a part's rect lands when the part is placed by place_flat(dx, dy, flip)."""
    return (flip_rect(r) if flip else r).shift(snap(dx), snap(dy)).snapped()


def placed_bbox(part: Cell, flip: bool = False) -> Rect:
    bb = bbox_of(part)
    return flip_rect(bb) if flip else bb


def place_flat(top: Cell, part: Cell, dx: float = 0.0, dy: float = 0.0, flip: bool = False):
    """Copy part's shapes into top, mirrored about y = 0 when flip, then shifted by
    (dx, dy) (on grid), with its tags and tracks."""
    dx, dy = snap(dx), snap(dy)
    for p in part.gds.polygons:
        q = p.copy()
        if flip:
            q.mirror((0, 0), (1, 0))
        q.translate(dx, dy)
        top.gds.add(q)
    for lb in part.gds.labels:
        q = lb.copy()
        y = -lb.origin[1] if flip else lb.origin[1]
        q.origin = (lb.origin[0] + dx, y + dy)
        top.gds.add(q)
    for net, lay, r in part.info.get("tags", []):
        top.info.setdefault("tags", []).append((net, lay, placed(r, dx, dy, flip)))
    for net, rs in part.info.get("tracks", {}).items():
        top.info.setdefault("tracks", {}).setdefault(net, []).extend(
            placed(r, dx, dy, flip) for r in rs)
    for name, p in part.pins.items():
        top.pins[name] = p


def stack(parts: list, gaps, x_axis: float = 0.0, y0: float = 0.0) -> list:
    """y offsets placing parts bottom-up from y0, each above the previous bounding box by
    its gap (a number or a list, one per joint); x is not changed (parts are drawn about
    their own axis).  Returns [(dx, dy)]."""
    out, y = [], y0
    gaps = gaps if isinstance(gaps, (list, tuple)) else [gaps] * len(parts)
    for i, p in enumerate(parts):
        bb = bbox_of(p)
        dy = snap(y - bb.y0)
        out.append((x_axis, dy))
        y = snap(bb.y1 + dy + (gaps[i] if i < len(gaps) else 0.0))
    return out


def trunk(top: Cell, net: str, x: float, y0: float, y1: float, metal: str = "Metal3",
          below: str = "Metal2", width: float | None = None, taps: bool = True) -> Rect:
    """A vertical wire of `net` at x from y0 to y1 on `metal`, with a cut (the one between
    `below` and `metal`) onto each track of the same net on `below` that it crosses with
    room for the cut's enclosures.  Returns the wire rect; top.info['taps'] gets the cuts."""
    c = k()
    i = tech.METALS.index(metal)
    if tech.METALS[i - 1] != below:
        raise LayoutError("trunk: the track metal must be the one below the trunk metal")
    cut = tech.CUTS[i - 1]
    cr = tech.cut_rules(cut)
    vh = snap(cr["size"] / 2)
    e = max(cr["enc_below"])
    w = width or c["track_w"]
    r = Rect(snap(x - w / 2), snap(y0), snap(x + w / 2), snap(y1))
    tag(top, net, metal, r)
    n = 0
    if taps:
        for t in top.info.get("tracks", {}).get(net, []):
            if t.x0 + vh + e - 1e-9 <= x <= t.x1 - vh - e + 1e-9 and \
                    r.y0 + vh + e - 1e-9 <= t.cy <= r.y1 - vh - e + 1e-9 and t.h >= 2 * vh + 2 * 0.005:
                cy = snap(t.cy)
                tag(top, net, cut, Rect(x - vh, cy - vh, x + vh, cy + vh))
                n += 1
    top.info.setdefault("taps", {})[(net, snap(x))] = n
    return r


def tracks_y(top: Cell, net: str, x: float) -> list:
    """y centres of the tracks of net that a trunk at x could tap."""
    c = k()
    m = c["vhalf"] + c["vne"]
    return sorted(snap(t.cy) for t in top.info.get("tracks", {}).get(net, [])
                  if t.x0 + m - 1e-9 <= x <= t.x1 - m + 1e-9)


# ------------------------------------------------------------------ symmetry measures
def net_metrics(tags) -> dict:
    """{net: {layer: {'area': µm², 'length': µm (sum of long sides), 'n': shapes}}}."""
    out = defaultdict(lambda: defaultdict(lambda: {"area": 0.0, "length": 0.0, "n": 0}))
    for net, lay, r in tags:
        m = out[net][lay]
        m["area"] = round(m["area"] + r.w * r.h, 6)
        m["length"] = round(m["length"] + max(r.w, r.h), 6)
        m["n"] += 1
    return {n: dict(v) for n, v in out.items()}


def mirror_rect(r: Rect, axis: float) -> Rect:
    return Rect(snap(2 * axis - r.x1), r.y0, snap(2 * axis - r.x0), r.y1)


def symmetry_report(tags, swap: dict, axis: float = 0.0) -> dict:
    """Compare each net with its mirror net. Returns
    {'pairs': {(a, b): {layer: (metric a, metric b)}}, 'unmatched': [(net, layer, Rect)]}:
    unmatched are drawn shapes whose mirror image (about x = axis, net swapped) is not
    drawn for the mirror net."""
    have = defaultdict(set)
    for net, lay, r in tags:
        have[(net, lay)].add((r.x0, r.y0, r.x1, r.y1))
    unmatched = []
    for net, lay, r in tags:
        m = mirror_rect(r, axis)
        if (m.x0, m.y0, m.x1, m.y1) not in have[(swap.get(net, net), lay)]:
            unmatched.append((net, lay, r))
    met = net_metrics(tags)
    pairs = {}
    for a, b in swap.items():
        if (b, a) in pairs or a == b:
            continue
        lays = set(met.get(a, {})) | set(met.get(b, {}))
        pairs[(a, b)] = {l: (met.get(a, {}).get(l), met.get(b, {}).get(l)) for l in sorted(lays)}
    return {"pairs": pairs, "unmatched": unmatched}


def flatten_into(cell: Cell) -> Cell:
    """Flatten cell's references in place (LVS against a flat netlist)."""
    cell.gds.flatten()
    cell.children.clear()
    return cell


