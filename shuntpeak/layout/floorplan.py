"""A block's floorplan held as data, placement from bounding boxes, and routing between the
placed parts' landings (the BAG3 way: parts are drawn at their own origin by generators that
take the parameters, and placed from their bounding boxes; nothing sits at a typed coordinate).

    plan = Floorplan(sections=[Section("N", rows=[["ncore"], ["naux"]], ring=("p", "gnd")), ...])
    where = place(top, parts, plan)          # flat copies, guard rings, NWell, one mirror axis
    route(top, landings, order, pins, area)  # maze routes on Metal3/Metal4 between landings

* A Section is a stack of rows (bottom to top), a row a list of part names (left to right,
  `gap` apart, the row centred on the floorplan's mirror axis x = 0, so arrays drawn about
  their own x = 0 keep their symmetry in the block); a section may have a guard ring (kind
  'p' substrate tie or 'n' well tie, with its NWell) around all its rows.
* A Landing is where a route may end on a net's metal: a Metal2 track of an array row, a pad
  of a via stack. A route on Metal3/Metal4 ends at a grid point near it and a short jog of
  the route's width, a minimum-area pad and the cut (Via2 for a Metal2 landing) join it.
* Keep-outs (e.g. MIM plates) hold no route metal on any routing layer.
* Pins: a net's route ends on a strip along one edge of the routing area (west, east,
  north, south); the pin is drawn from that end to the edge on PIN_METAL.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import array as A
from . import maze, tech
from .common import Cell, LayoutError, Rect
from .tech import snap, snap_up

ROUTE_LAYERS = ("Metal3", "Metal4")
ROUTE_W = 0.3            # µm: every route (≥ Metal3/4 width; a Via2/Via3 with its endcaps fits)
ROUTE_PITCH = 0.5        # µm: routing grid
ROUTE_MARGIN = 0.3       # µm beyond the metal space: room for a landing's jog (≤ pitch/2)
PAD = 0.4                # µm: landing pad side (0.16 µm² ≥ the Metal3/4 minimum area 0.144)


@dataclass
class Section:
    name: str
    rows: list                              # [[part, ...], ...] bottom to top
    ring: tuple | None = None               # (kind 'p'|'n', net)
    gap: float = 2.0                        # between parts of a row
    row_gap: float = 1.0                    # between rows
    ring_gap: float = 1.0                   # rows to the ring's inner edge
    ring_w: float = 0.6


@dataclass
class Floorplan:
    sections: list
    section_gap: float = 3.0
    margin: float = 4.0                     # routing area beyond the parts
    keepout_parts: list = field(default_factory=list)   # parts whose box no route may cross
    flip: set = field(default_factory=set)  # parts placed upside down


@dataclass
class Landing:
    net: str
    metal: str              # Metal2 (a track or pad: the route adds Via2), Metal3 or Metal4
    rect: Rect
    name: str = ""


def place(top: Cell, parts: dict, plan: Floorplan) -> dict:
    """Copy every part into top (flat) at its place; draw the sections' rings and wells.
    Returns {part: (dx, dy, flip)} and top.info['sections'] {name: (outer Rect, ring)}."""
    where, secs = {}, {}
    y = 0.0
    for sec in plan.sections:
        rw = sec.ring_w if sec.ring else 0.0
        y_in0 = snap(y + rw)
        yy = snap(y_in0 + (sec.ring_gap if sec.ring else 0.0))
        x_lo, x_hi = 0.0, 0.0
        for row in sec.rows:
            bbs = [A.placed_bbox(parts[p], p in plan.flip) for p in row]
            width = sum(b.w for b in bbs) + sec.gap * (len(row) - 1)
            x = -snap(width / 2) if len(row) > 1 else None
            h = 0.0
            for p, bb in zip(row, bbs):
                # a single part keeps its own x = 0 on the axis (arrays drawn about x = 0)
                dx = 0.0 if x is None else snap(x - bb.x0)
                dy = snap(yy - bb.y0)
                A.place_flat(top, parts[p], dx, dy, p in plan.flip)
                where[p] = (dx, dy, p in plan.flip)
                x_lo, x_hi = min(x_lo, bb.x0 + dx), max(x_hi, bb.x1 + dx)
                h = max(h, bb.h)
                if x is not None:
                    x = snap(x + bb.w + sec.gap)
            yy = snap(yy + h + sec.row_gap)
        y_top = snap(yy - sec.row_gap)
        if sec.ring:
            kind, net = sec.ring
            half = snap_up(max(-x_lo, x_hi) + sec.ring_gap)
            inner = Rect(-half, y_in0, half, snap(y_top + sec.ring_gap))
            rg = A.guard_ring(top, inner, kind, net, rw)
            if kind == "n":
                top.rect("NWell", rg["outer"].grow(tech.rule("NW_e")))
            outer = rg["outer"]
            secs[sec.name] = (outer, rg)
        else:
            outer = Rect(x_lo, y, x_hi, y_top)
            secs[sec.name] = (outer, None)
        y = snap(outer.y1 + plan.section_gap)
    top.info["sections"] = secs
    top.info["where"] = where
    return where


def placed_rect(where: dict, part: str, r: Rect) -> Rect:
    dx, dy, fl = where[part]
    return A.placed(r, dx, dy, fl)


def _via_region(land: Landing) -> Rect:
    """Where the centre of the landing's cut (or jog end, for a Metal3/4 landing) may lie."""
    r = land.rect
    if land.metal in ROUTE_LAYERS:
        h = ROUTE_W / 2
        return Rect(r.x0 + h, r.y0 + h, r.x1 - h, r.y1 - h) if r.w > ROUTE_W and r.h > ROUTE_W \
            else Rect(r.cx, r.cy, r.cx, r.cy)
    cut = tech.CUTS[tech.METALS.index(land.metal)]
    cr = tech.cut_rules(cut)
    vh = cr["size"] / 2
    e_long, e_short = max(cr["enc_below"]), min(cr["enc_below"])
    ex, ey = (e_long, e_short) if r.w >= r.h else (e_short, e_long)
    x0, x1 = r.x0 + vh + ex, r.x1 - vh - ex
    y0, y1 = r.y0 + vh + ey, r.y1 - vh - ey
    if x1 < x0 - 1e-9 or y1 < y0 - 1e-9:
        if r.w >= r.h and r.h >= 2 * vh + 2 * e_short - 1e-9 and x1 >= x0:
            y0 = y1 = r.cy
        elif r.h > r.w and r.w >= 2 * vh + 2 * e_short - 1e-9 and y1 >= y0:
            x0 = x1 = r.cx
        else:
            raise LayoutError(f"landing {land.name} {land.metal} {r} holds no cut")
    return Rect(snap(x0), snap(y0), snap(max(x0, x1)), snap(max(y0, y1)))


def _clamp(v, lo, hi):
    return min(max(v, lo), hi)


class _Failed(Exception):
    def __init__(self, net, why):
        super().__init__(why)
        self.net = net


def route(top: Cell, landings: list, order: list, pins: dict, area: Rect,
          keepouts: list = (), obstacles: list = (), pin_metal: str = "Metal4",
          width: float = ROUTE_W, tries: int = 20, widths: dict | None = None) -> dict:
    """Route each net of `order` (all its landings, and its pin when `pins` names an edge)
    on Metal3/Metal4; draw routes, jogs, pads, cuts and pins into top. obstacles: [(metal,
    Rect, net)] already drawn on the routing layers; widths: {net: µm} for the nets wider than
    `width` (their landing pads as wide, with as many cuts as fit). A net that finds no path moves to the
    front of the order and all nets are routed again (at most `tries` orders, then the
    last failure is raised). Returns {net: maze.NetRoute}; top.info['route_order'] is the
    order that routed."""
    order = list(order)
    seen = []
    for _ in range(tries):
        try:
            done = _route_all(landings, order, pins, area, keepouts, obstacles, pin_metal, width,
                              widths or {})
            break
        except _Failed as e:
            seen.append((e.net, str(e)))
            if order[0] == e.net:
                raise LayoutError(f"routing {e.net}: {e} (already first in the order)") from None
            order.remove(e.net)
            order.insert(0, e.net)
    else:
        raise LayoutError(f"routing failed after {tries} orders: {seen[-1][1]}")
    out = {}
    top.info["landed"] = []
    top.info["route_order"] = order
    top.info["notch_fills"] = 0
    for net, nr, shapes, pin, landed in done:
        nr.draw(top)
        for layer, r in shapes:
            top.rect(layer, r)
        if pin is not None:
            top.pin(net, *pin)
        top.info["landed"].extend(landed)
        out[net] = nr
        own = [(m, r) for m, r in nr.shapes() + shapes if m in ROUTE_LAYERS]
        top.info["notch_fills"] += _fill_notches(top, own)
    return out


def _cuts_under(lnd: Landing, pad: Rect, qx: float, qy: float) -> list:
    """[(cut layer, Rect)] joining a landing (Metal2) to the route's pad above it: an array
    over their common area when more than one fits, else one cut centred at (qx, qy)."""
    from .common import cut_array
    cut = tech.CUTS[tech.METALS.index(lnd.metal)]
    cr = tech.cut_rules(cut)
    vh = cr["size"] / 2
    one = [(cut, Rect(qx - vh, qy - vh, qx + vh, qy + vh).snapped())]
    r = lnd.rect
    common = Rect(max(pad.x0, r.x0), max(pad.y0, r.y0), min(pad.x1, r.x1), min(pad.y1, r.y1)) \
        if pad.x0 < r.x1 and r.x0 < pad.x1 and pad.y0 < r.y1 and r.y0 < pad.y1 else None
    if common is None or max(common.w, common.h) < 2 * cr["size"] + cr["space"] + 0.1:
        return one
    e_long, e_short = max(cr["enc_below"]), min(cr["enc_below"])
    enc = (e_long, e_short) if common.w >= common.h else (e_short, e_long)
    tmp = Cell("cuts")
    try:
        got = cut_array(tmp, cut, common.snapped(), enc)
    except LayoutError:
        return one
    return [(cut, c) for c in got] if len(got) > 1 else one


def _fill_notches(top: Cell, shapes: list) -> int:
    """Fill the notches and gaps under the metal space that one net's overlapping route, jog
    and pad rectangles leave between them (a 0.05 µm step where a pad meets a wire): each
    layer's shapes closed by half the space (grown, then shrunk back). What is filled lies
    between the net's own metal, so it is no nearer any other net than that metal is."""
    import klayout.db as kdb
    n = 0
    dbu = 0.001
    for layer in ROUTE_LAYERS:
        reg = kdb.Region()
        for m, r in shapes:
            if m == layer:
                reg.insert(kdb.Box(round(r.x0 / dbu), round(r.y0 / dbu), round(r.x1 / dbu), round(r.y1 / dbu)))
        if reg.is_empty():
            continue
        reg.merge()
        d = round(snap_up(tech.metal_rules(layer)["space"] / 2 + 0.0) / dbu)
        fill = reg.sized(d, d, 2).sized(-d, -d, 2) - reg
        for poly in fill.each():
            pts = [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
            top.polygon(layer, pts)
            n += 1
    return n


def _route_all(landings, order, pins, area, keepouts, obstacles, pin_metal, width0, widths):
    R = maze.Router(area, pitch=ROUTE_PITCH, margin=ROUTE_MARGIN)
    for m, r, n in obstacles:
        R.add(m, r, n)
    for k in keepouts:
        R.keepout(k)
    g = ROUTE_PITCH / 2 + 0.01
    done = []
    for net in order:
        width = widths.get(net, width0)
        lands = [lnd for lnd in landings if lnd.net == net]
        terms, regs = [], {}
        for i, lnd in enumerate(lands):
            vr = _via_region(lnd)
            metal = "Metal3" if lnd.metal not in ROUTE_LAYERS else lnd.metal
            name = lnd.name or f"{net}.{i}"
            if name in regs:
                raise LayoutError(f"net {net}: two landings named {name}")
            regs[name] = (lnd, vr)
            terms.append(maze.Term(metal, vr.grow(g), name, whole=False))
        if net in pins:
            edge = pins[net]
            e = 0.6 + width / 2
            strip = {"west": Rect(area.x0, area.y0 + 2, area.x0 + e, area.y1 - 2),
                     "east": Rect(area.x1 - e, area.y0 + 2, area.x1, area.y1 - 2),
                     "south": Rect(area.x0 + 2, area.y0, area.x1 - 2, area.y0 + e),
                     "north": Rect(area.x0 + 2, area.y1 - e, area.x1 - 2, area.y1)}[edge]
            terms.append(maze.Term(pin_metal, strip, f"pin:{net}", whole=False))
        if len(terms) < 2:
            raise LayoutError(f"net {net}: {len(terms)} landing(s): nothing to route")
        try:
            nr = R.route(net, terms, ROUTE_LAYERS, width, via_cost=4.0)
        except maze.RouteError as e:
            raise _Failed(net, str(e)) from None
        R.add_route(nr)
        shapes, pin, landed = [], None, []
        for name, (layer, x, y) in nr.end_points.items():
            h = width / 2
            if name.startswith("pin:"):
                edge = pins[net]
                r = {"west": Rect(area.x0, y - h, x + h, y + h), "east": Rect(x - h, y - h, area.x1, y + h),
                     "south": Rect(x - h, area.y0, x + h, y + h),
                     "north": Rect(x - h, y - h, x + h, area.y1)}[edge].snapped()
                shapes.append((layer, r))
                R.add(layer, r, net)
                pin = (layer, r)
                continue
            lnd, vr = regs[name]
            qx, qy = snap(_clamp(x, vr.x0, vr.x1)), snap(_clamp(y, vr.y0, vr.y1))
            jog = Rect(min(x, qx) - h, min(y, qy) - h, max(x, qx) + h, max(y, qy) + h).snapped()
            ps = max(PAD, width) / 2
            pad = Rect(qx - ps, qy - ps, qx + ps, qy + ps).snapped()
            for r in (jog, pad):
                shapes.append((layer, r))
                R.add(layer, r, net)
            if lnd.metal not in ROUTE_LAYERS:
                # down to the landing's metal (Metal2): Via2 under the pad, as many as the pad
                # and the landing hold in common (a wide route: an array)
                for c in _cuts_under(lnd, pad, qx, qy):
                    shapes.append((c[0], c[1]))
                    R.add(c[0], c[1], net)
            landed.append((net, name, layer, qx, qy))
        done.append((net, nr, shapes, pin, landed))
    return done
