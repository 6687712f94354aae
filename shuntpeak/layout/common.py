"""Shared layout machinery: the Cell wrapper, cuts and via stacks, pins, wires.

Coordinates are µm (gdstk unit 1e-6, precision 1e-9); every drawn coordinate is snapped
to the 5 nm grid.  A Cell is a function of its parameters: it carries its gdstk cell, its
pins (name -> metal and rectangle) and the device lines of the CDL netlist LVS must match.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import tech
from .tech import snap, snap_down, snap_up
from ..errors import UsageError


class LayoutError(UsageError, ValueError):
    """Parameters a generator cannot draw legally."""


def sanitize(name: str) -> str:
    """A cell name the tools accept everywhere: '.' -> 'p', other odd characters -> '_'."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace(".", "p"))


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"degenerate rectangle {self}")

    @property
    def w(self):
        return round(self.x1 - self.x0, 6)

    @property
    def h(self):
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, o: "Rect"):
        return Rect(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    def snapped(self):
        return Rect(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


@dataclass
class Pin:
    name: str
    metal: str
    rect: Rect


@dataclass
class Cell:
    """A layout cell with pins and the CDL device lines LVS must match.

    ports: ordered subcircuit ports (the CDL .SUBCKT line); every port must have a pin
    (a shape on <metal>/2 inside drawn metal and a text on <metal>/25).
    """
    name: str
    ports: list[str] = field(default_factory=list)
    cdl_lines: list[str] = field(default_factory=list)
    pins: dict[str, Pin] = field(default_factory=dict)
    children: dict[str, "Cell"] = field(default_factory=dict)
    info: dict = field(default_factory=dict)

    def __post_init__(self):
        # '.' and '-' in names confuse the LVS runner's file naming: 0.13 -> 0p13
        self.name = sanitize(self.name)
        self.gds = gdstk.Cell(self.name)

    def rename(self, name: str):
        self.name = sanitize(name)
        self.gds.name = self.name

    # --- drawing -------------------------------------------------------------------------
    def rect(self, lay: str, r: Rect, purpose: str = "drw") -> Rect:
        r = r.snapped()
        if r.w <= 0 or r.h <= 0:
            raise LayoutError(f"{self.name}: empty {lay} rectangle {r}")
        l, d = tech.layer(lay, purpose)
        self.gds.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=l, datatype=d))
        return r

    def polygon(self, lay: str, pts, purpose: str = "drw"):
        l, d = tech.layer(lay, purpose)
        self.gds.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in pts], layer=l, datatype=d))

    def label(self, lay: str, text: str, x: float, y: float, purpose: str = "text"):
        l, d = tech.layer(lay, purpose)
        self.gds.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=d))

    def pin(self, name: str, metal: str, r: Rect, draw_metal: bool = False) -> Pin:
        """Pin shape on <metal>/2 and the net-name text on <metal>/25 at its centre.
        The rectangle must lie inside drawn metal (rule Pin.e/f/g/h); draw_metal adds it."""
        if draw_metal:
            self.rect(metal, r)
        r = self.rect(metal, r, "pin")
        self.label(metal, name, snap(r.cx), snap(r.cy))
        p = Pin(name, metal, r)
        self.pins[name] = p
        return p

    def place(self, child: "Cell", x: float = 0.0, y: float = 0.0, rotation: float = 0.0,
              x_reflection: bool = False, inst: str | None = None, nets: dict | None = None):
        """Instantiate child; with nets (child port -> net here) also add its X line."""
        self.children[child.name] = child
        ref = gdstk.Reference(child.gds, (snap(x), snap(y)), rotation=rotation,
                              x_reflection=x_reflection)
        self.gds.add(ref)
        if nets is not None:
            missing = [p for p in child.ports if p not in nets]
            if missing:
                raise LayoutError(f"{self.name}: instance of {child.name} lacks nets for {missing}")
            name = inst or f"X{len([c for c in self.cdl_lines if c.startswith('X')])}"
            self.cdl_lines.append(f"{name} {' '.join(nets[p] for p in child.ports)} {child.name}")
        return ref

    # --- output --------------------------------------------------------------------------
    def all_cells(self):
        seen = {}
        for c in self.children.values():
            for cc in c.all_cells():
                seen.setdefault(cc.name, cc)
        seen.setdefault(self.name, self)
        return list(seen.values())

    def cdl(self) -> str:
        out = ["* CDL written by shuntpeak.layout"]
        for c in self.all_cells():
            out.append(f".SUBCKT {c.name} {' '.join(c.ports)}")
            out.extend(c.cdl_lines)
            out.append(".ENDS")
        return "\n".join(out) + "\n"

    def check_pins(self):
        missing = [p for p in self.ports if p not in self.pins]
        if missing:
            raise LayoutError(f"{self.name}: ports without pins: {missing}")

    def write(self, out_dir: Path) -> tuple[Path, Path]:
        self.check_pins()
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        for c in self.all_cells():
            lib.add(c.gds)
        gds = out_dir / f"{self.name}.gds"
        cdl = out_dir / f"{self.name}.cdl"
        lib.write_gds(str(gds))
        cdl.write_text(self.cdl())
        return gds, cdl

    def bbox(self) -> Rect:
        bb = self.gds.bounding_box()
        return Rect(bb[0][0], bb[0][1], bb[1][0], bb[1][1])


# --- cuts ----------------------------------------------------------------------------------
def _fit(length: float, size: float, space: float, enc: float):
    """Number of cuts and first-cut offset fitting in [0, length] with enclosure enc."""
    n = int(math.floor((length - 2 * enc + space) / (size + space) + 1e-9))
    if n < 1:
        return 0, 0.0
    used = n * size + (n - 1) * space
    off = snap_down((length - used) / 2)
    return n, off


def cut_array(cell: Cell, cut: str, region: Rect, enc: tuple[float, float] | None = None,
              max_n: tuple[int, int] | None = None) -> list[Rect]:
    """Fill region with an array of cut (Cont, Via1..4, TopVia1/2, Vmim) keeping enc =
    (x, y) distance to the region's edges.  Uses the larger array spacing when the array
    exceeds the rule's row/column count.  Raises if not one cut fits."""
    cr = tech.cut_rules("TopVia1" if cut == "Vmim" else cut)
    size = cr["size"]
    ex, ey = enc if enc is not None else (0.0, 0.0)
    for space in (cr["space"], cr["space_array"]):
        nx, ox = _fit(region.w, size, space, ex)
        ny, oy = _fit(region.h, size, space, ey)
        if max_n:
            nx, ny = min(nx, max_n[0]), min(ny, max_n[1])
            ox = snap_down((region.w - nx * size - (nx - 1) * space) / 2)
            oy = snap_down((region.h - ny * size - (ny - 1) * space) / 2)
        if nx < 1 or ny < 1:
            raise LayoutError(f"{cell.name}: no {cut} fits in {region} with enclosure {enc}")
        if not (nx > cr["array_nr"] and ny > cr["array_nr"]):
            break
    out = []
    for i in range(nx):
        for j in range(ny):
            x0 = region.x0 + ox + i * (size + space)
            y0 = region.y0 + oy + j * (size + space)
            out.append(cell.rect(cut, Rect(x0, y0, x0 + size, y0 + size)))
    return out


def _enc_pair(pair, region: Rect):
    """Enclosure (x, y) for a region: endcap on the long axis, side rule on the short one."""
    side, endcap = pair
    big = max(side, endcap)
    return (side, big) if region.w <= region.h else (big, side)


def via(cell: Cell, lower: str, upper: str, region: Rect, draw_metals: bool = True,
        min_area: bool = True) -> Rect:
    """Vias from metal `lower` up to metal `upper` (Metal1..TopMetal2) inside region.

    Each level's metal is drawn as `region` (grown to the level's minimum width where
    needed, and with min_area to its minimum area; pass min_area=False when the caller's
    own wires make up the area). Cuts keep each level's enclosure rules. Returns the
    region actually used."""
    i0, i1 = tech.METALS.index(lower), tech.METALS.index(upper)
    if i1 <= i0:
        raise LayoutError(f"via: {upper} is not above {lower}")
    # grow the region so that one cut of every level fits with its enclosures
    need_w = need_h = 0.0
    for k in range(i0, i1):
        cr = tech.cut_rules(tech.CUTS[k])
        e = max(max(cr["enc_below"]), max(cr["enc_above"]))
        need_w = max(need_w, cr["size"] + 2 * e)
        need_h = need_w
    for k in range(i0, i1 + 1):
        mw = tech.metal_rules(tech.METALS[k])["width"]
        need_w, need_h = max(need_w, mw), max(need_h, mw)
    gx = snap_up(max(0.0, (need_w - region.w) / 2))
    gy = snap_up(max(0.0, (need_h - region.h) / 2))
    region = region.grow(gx, gy).snapped()
    for k in range(i0, i1 + 1):
        if draw_metals:
            m = tech.METALS[k]
            cell.rect(m, min_area_rect(region, m) if min_area else region)
    for k in range(i0, i1):
        cr = tech.cut_rules(tech.CUTS[k])
        eb = _enc_pair(cr["enc_below"], region)
        ea = _enc_pair(cr["enc_above"], region)
        cut_array(cell, tech.CUTS[k], region, (max(eb[0], ea[0]), max(eb[1], ea[1])))
    return region


def contacts(cell: Cell, region: Rect, under_enc: float, metal: bool = True,
             max_n=None) -> Rect:
    """Cont array in region (Activ or GatPoly that encloses it by under_enc), and the
    Metal1 over it with the M1 enclosure rules (endcap on all sides). Returns the M1 rect."""
    cuts = cut_array(cell, "Cont", region, (under_enc, under_enc), max_n=max_n)
    bb = cuts[0]
    for c in cuts[1:]:
        bb = bb.union(c)
    side, endcap = tech.cut_rules("Cont")["enc_above"]
    m1 = bb.grow(max(side, endcap))
    if metal:
        m1 = min_area_rect(m1, "Metal1")
        cell.rect("Metal1", m1)
    return m1


def min_area_rect(r: Rect, metal: str) -> Rect:
    """Grow r along its long axis until it meets the metal's minimum width and area."""
    mr = tech.metal_rules(metal)
    w, h = max(r.w, mr["width"]), max(r.h, mr["width"])
    if w * h < mr["area"]:
        if w >= h:
            w = snap_up(mr["area"] / h + 1e-9)
        else:
            h = snap_up(mr["area"] / w + 1e-9)
    gx, gy = snap_up((w - r.w) / 2), snap_up((h - r.h) / 2)
    return r.grow(gx, gy)


def wire(cell: Cell, metal: str, pts, width: float | None = None) -> None:
    """A Manhattan wire (straight or L/Z) on a metal through pts [(x, y), ...]."""
    w = width or tech.metal_rules(metal)["width"]
    if w < tech.metal_rules(metal)["width"] - 1e-9:
        raise LayoutError(f"wire on {metal} narrower than the minimum width")
    hw = w / 2
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa != xb and ya != yb:
            raise LayoutError("wire segments must be horizontal or vertical")
        cell.rect(metal, Rect(min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw))


def tap(cell: Cell, region: Rect, kind: str = "p", net: str | None = None,
        pin_metal: str = "Metal1") -> Rect:
    """A substrate (kind 'p': Activ + pSD) or well (kind 'n': Activ in NWell) tie over
    region (the Activ), contacted to Metal1; with net, a pin of that name on the M1.
    The NWell around an n tap is the caller's (it usually holds a device too)."""
    cell.rect("Activ", region)
    if kind == "p":
        cell.rect("pSD", region.grow(tech.rule("pSD_c1")))
    m1 = contacts(cell, region, tech.rule("Cnt_c"))
    if net:
        cell.pin(net, "Metal1", m1)
    return m1
