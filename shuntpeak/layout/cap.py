"""cap_cmim: MIM capacitor between a TopMetal1 plate (via Vmim) and a Metal5 plate.

The MIM layer (w × l) sits on a Metal5 bottom plate enclosing it by MIM.c; an array of
Vmim cuts (TopVia1 size, kept MIM.d inside the MIM edge) joins it to TopMetal1, which
encloses the cuts by TV1.d.  Pins: T on TopMetal1, Bt on a Metal5 tab outside the MIM.
CDL: ``C1 T Bt cap_cmim w=… l=…`` (TopMetal1 plate first, Metal5 second).
"""
from __future__ import annotations

from . import tech
from .common import Cell, LayoutError, Rect, cut_array
from .tech import rule, snap_up


def _fmt(x):
    return f"{x:.6g}"


def cmim(w: float = 10.0, l: float = 10.0, name: str | None = None) -> Cell:
    wmin = tech.param("cmim_minLW")
    for v in (w, l):
        if not tech.on_grid(v) or v < wmin - 1e-9:
            raise LayoutError(f"cmim: {v:g} µm must be on grid and >= {wmin:g} µm")
    if w * l > rule("Mim_g"):
        raise LayoutError(f"cmim: area {w * l:g} µm² above MIM.g {rule('Mim_g')}")
    name = name or f"cmim_w{_fmt(w)}_l{_fmt(l)}"
    c = Cell(name, ports=["T", "Bt"])
    c.cdl_lines.append(f"C1 T Bt cap_cmim w={_fmt(w)}u l={_fmt(l)}u")
    mim = Rect(0, 0, w, l)
    c.rect("MIM", mim)
    m5 = mim.grow(rule("Mim_c"))
    c.rect("Metal5", m5)
    # Vmim: the kit's cmim uses twice the TopVia1 space between Vmim cuts
    cuts = _vmim(c, mim)
    bb = cuts[0]
    for r in cuts[1:]:
        bb = bb.union(r)
    tm1 = bb.grow(rule("TV1_d"))
    tmin = rule("TM1_a")
    if tm1.w < tmin or tm1.h < tmin:
        tm1 = tm1.grow(snap_up(max(0, (tmin - tm1.w) / 2)), snap_up(max(0, (tmin - tm1.h) / 2)))
    c.rect("TopMetal1", tm1)
    c.pin("T", "TopMetal1", tm1)
    # Metal5 tab below the plate for the bottom pin
    tab_h = snap_up(max(tech.metal_rules("Metal5")["width"] * 5, 1.0))
    tab = Rect(m5.x0, m5.y0 - tab_h, m5.x1, m5.y0)
    c.rect("Metal5", tab)
    c.pin("Bt", "Metal5", tab)
    return c


def _vmim(c: Cell, mim: Rect):
    from .common import _fit
    size, space, enc = rule("TV1_a"), 2 * rule("TV1_b"), rule("Mim_d")
    nx, ox = _fit(mim.w, size, space, enc)
    ny, oy = _fit(mim.h, size, space, enc)
    if nx < 1 or ny < 1:
        raise LayoutError("cmim too small for one Vmim")
    out = []
    for i in range(nx):
        for j in range(ny):
            x0, y0 = mim.x0 + ox + i * (size + space), mim.y0 + oy + j * (size + space)
            out.append(c.rect("Vmim", Rect(x0, y0, x0 + size, y0 + size)))
    return out
