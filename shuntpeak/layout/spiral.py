"""Symmetric octagonal spiral inductor, drawn with gdstk so that the kit's LVS extracts it
as `inductor2` with the parameters of a shuntpeak.spiral.Spiral.

Drawing (our own; the kit's PCell is not used):

- n concentric octagonal rings of TopMetal2, ring k (k = 0 outermost) with inner flat-to-flat
  diameter d + 2(n-1-k)(w+s) and width w (the 45° sides are offset by exactly w, snapped
  outward to the 5 nm grid, so no width or space is below w or s).
- Rings k and k+1 swap halves in a crossover: at the top for even k, at the bottom for odd k.
  One diagonal of the crossover is TopMetal2, the other a TopMetal1 underpass joined to the
  ring ends by TopVia2 arrays. So the winding is one path LA → LB whose TopMetal2 is broken
  once per crossover: n TopMetal2 pieces under IND, which is how the kit's extractor counts
  turns (nr_r = number of separate TopMetal2 shapes).
- The innermost ring is closed on the side without a crossover. The outermost ring is
  opened at the bottom; two TopMetal2 leads (gap s) run down out of the IND marker. The
  ports are IND pin (27/2) and TopMetal2 pin (134/2) boxes straddling the IND edge with
  `LA` (left, smaller x) and `LB` labels on IND text (27/25) and TopMetal2 text (134/25).
- IND (27/0), PWell block (46/21), the no-fill layers (x/23) of Activ, GatPoly, Metal1-5,
  TopMetal1/2, and NoRCX (148/0) cover the octagon around the winding; a TEXT (63/0) label
  `inductor2` inside IND selects the 2-port inductor extractor.

The kit's extractor measures w (min TopMetal2 width), s (min TopMetal2 space), nr_r (TopMetal2
piece count) and d from the extent of (TopMetal1+TopMetal2)∧IND; see docs/extraction.md for
what it returns for these drawings (measured).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from ..spiral import GeometryError, Spiral, rules as spiral_rules
from . import tech

GRID = tech.grid()
T8 = math.tan(math.pi / 8)
R2 = math.sqrt(2.0)

# GDS layer/datatype of every layer the spiral draws, read from the kit's DRC deck
# (shuntpeak.layout.tech.layer: libs.tech/klayout/tech/drc/rule_decks/layers_def.drc).
_LAYER_KEYS = {
    "TopMetal2": ("TopMetal2", "drw"), "TopMetal2.pin": ("TopMetal2", "pin"),
    "TopMetal2.text": ("TopMetal2", "text"), "TopMetal1": ("TopMetal1", "drw"),
    "TopVia2": ("TopVia2", "drw"), "IND": ("IND", "drw"), "IND.pin": ("IND", "pin"),
    "IND.text": ("IND", "text"), "TEXT": ("TEXT", "drw"), "PWell.block": ("PWell", "block"),
    "NoRCX": ("NoRCX", "drw"),
    **{f"{m}.nofill": (m, "nofill") for m in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3",
                                              "Metal4", "Metal5", "TopMetal1", "TopMetal2")},
}
LAYERS = {k: tech.layer(*v) for k, v in _LAYER_KEYS.items()}
MARKERS = ("IND", "PWell.block", "NoRCX", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill",
           "Metal2.nofill", "Metal3.nofill", "Metal4.nofill", "Metal5.nofill",
           "TopMetal1.nofill", "TopMetal2.nofill")


def _kit_rules() -> dict:
    r = tech.rule
    return {"tv2_a": r("TV2_a"), "tv2_b": r("TV2_b"), "tv2_c": r("TV2_c"), "tv2_d": r("TV2_d"),
            "tm1_a": r("TM1_a"), "tm1_b": r("TM1_b"), "grid": r("grid"), "gfil_i": r("GFil_i"),
            "slt_c": r("Slt_c")}


def too_wide(polys, slt_c: float) -> int:
    """Regions of `polys` wider than slt_c (µm), as the kit deck's Slt.c check finds them
    (rule_decks/sg13g2_maximal.drc: the metal sized −3 then −12 µm; what survives is wider
    than 30 µm): the merged polygons shrunk by slt_c/2, counted.  Inside IND too."""
    if not polys:
        return 0
    merged = gdstk.boolean(polys, [], "or")
    return len(gdstk.offset(merged, -(slt_c / 2 + GRID / 10), join="miter", tolerance=2))


up, snap = tech.snap_up, tech.snap      # the kit grid (one snapper for every generator)


def octagon(a: float, b: float):
    """Octagon with flats at ±a (half flat-to-flat) and flat half-length b."""
    return [(b, a), (a, b), (a, -b), (b, -a), (-b, -a), (-a, -b), (-a, b), (-b, a)]


def _poly(pts, layer):
    l, dt = LAYERS[layer]
    return gdstk.Polygon([(snap(x), snap(y)) for x, y in pts], layer=l, datatype=dt)


def _bool(a, b, op, layer):
    l, dt = LAYERS[layer]
    return gdstk.boolean(a, b, op, precision=1e-4, layer=l, datatype=dt)


@dataclass
class SpiralLayout:
    """The drawn geometry of a spiral, in µm; centre of the winding at (0, 0)."""
    sp: Spiral
    cell: gdstk.Cell
    ind_bottom: float          # y of the IND marker's bottom flat (the port line)
    port_x: tuple              # (x of LA lead centre, x of LB lead centre)
    d_out: float               # drawn outer flat-to-flat diameter


def ring_half_sizes(sp: Spiral):
    """[(a_in, b_in, a_out, b_out)] per ring, k = 0 outermost. b rounds outward so the
    45° sides keep width ≥ w and space ≥ s on the grid."""
    rings = []
    a = sp.d / 2
    b = up(a * T8)
    for _ in range(sp.n):
        a_o = a + sp.w
        b_o = up(b + (R2 - 1) * sp.w)
        rings.append((a, b, a_o, b_o))
        a = a_o + sp.s
        b = up(b_o + (R2 - 1) * sp.s)
    return rings[::-1]


class SlitError(GeometryError):
    """A drawing with TopMetal1/2 regions wider than the kit's Slt.c (no slits are drawn):
    refused. `layout` is the refused drawing (SpiralLayout), `regions` {layer: count} what
    too_wide() found in it (the tests hold it against the kit deck)."""

    def __init__(self, msg: str, layout: "SpiralLayout", regions: dict):
        super().__init__(msg)
        self.layout, self.regions = layout, regions


def draw(sp: Spiral, cell_name: str | None = None, lead: float = 10.0,
         margin: float | None = None) -> SpiralLayout:
    """Draw `sp` in a new gdstk cell. A drawing with a TopMetal1/2 region wider than Slt.c
    is refused with SlitError, which carries the drawing."""
    kr = _kit_rules()
    n, w, s = sp.n, sp.w, sp.s
    for v, what in ((w, "w"), (s, "s"), (sp.d, "d")):
        if abs(v / GRID - round(v / GRID)) > 1e-6 or (what == "d" and abs(v / (2 * GRID) - round(v / (2 * GRID))) > 1e-6):
            raise GeometryError(f"{sp.name}: {what}={v} µm is off the {GRID*1e3:.0f} nm grid"
                                f"{' (d/2 must be on grid)' if what == 'd' else ''}")
    if w < kr["tm1_a"]:
        raise GeometryError(f"{sp.name}: width {w} below TopMetal1 rule TM1.a for the underpass")
    rings = ring_half_sizes(sp)
    cell = gdstk.Cell(cell_name or f"spiral_{sp.name}")

    # crossover geometry in the local frame (A = inner ring's inner flat, y outward)
    xL = -up((R2 * w + s) / 2)             # TM2 band arms end at xL (inner) / xR (outer)
    xR = -xL
    xa = -xL - w - s
    e = up(xa + w + R2 * s + GRID)          # the other ring ends start at ±e
    enc = max(kr["tv2_c"], kr["tv2_d"])
    va, vb = kr["tv2_a"], kr["tv2_b"]
    nv = max(1, int((w - 2 * enc + vb) // (va + vb) + 1e-9))
    # via pad along the ring end: as many via columns as fit on the innermost crossing's
    # flat (a vertical cut through a 45° side would leave an acute TopMetal1 corner)
    b_flat = min((rings[k + 1][1] for k in range(n - 1)), default=1e9)
    ncol = min(nv, int((b_flat - e - 2 * enc - 2 * GRID + vb) // (va + vb) + 1e-9))
    b_out_min = min((rings[k + 1][3] for k in range(n - 1)), default=1e9)
    if n > 1 and b_out_min < e + w / R2 + GRID:
        # the ring end facing the TM1 underpass must sit a width away from the 45° corner,
        # or the kit's width measurement (projection metrics) sees a narrower line there
        raise GeometryError(f"{sp.name}: inner diameter {sp.d} µm too small for the crossovers "
                            f"of w={w}, s={s} µm (ring end {e:.2f} µm too close to the corner)")
    if n > 1 and ncol < 1:
        raise GeometryError(f"{sp.name}: inner diameter {sp.d} µm too small for the crossovers "
                            f"of w={w}, s={s} µm (no room for a TopVia2 column)")
    lp = up(ncol * va + (ncol - 1) * vb + 2 * enc + 2 * GRID)   # via pad length along the ring

    ring_polys = []
    for k, (a_i, b_i, a_o, b_o) in enumerate(rings):
        ring = _bool(_poly(octagon(a_o, b_o), "TopMetal2"), _poly(octagon(a_i, b_i), "TopMetal2"),
                     "not", "TopMetal2")
        cuts = []
        big = a_o + 1.0
        for side in (+1, -1):
            # crossing with the ring outside (k-1) on this side? then this ring is the inner one
            roles = []
            if k >= 1 and ((k - 1) % 2 == 0) == (side == +1):
                roles.append("inner")
            if k + 1 < n and (k % 2 == 0) == (side == +1):
                roles.append("outer")
            if k == 0 and side == -1:
                roles.append("lead")
            for role in roles:
                if role == "inner":
                    x0, x1 = xL, e
                elif role == "outer":
                    x0, x1 = -e, xR
                else:
                    x0, x1 = -s / 2, s / 2
                if role == "inner" and b_i < xR:
                    raise GeometryError(
                        f"{sp.name}: inner diameter {sp.d} µm too small for a crossover of "
                        f"w={w}, s={s} (ring {k} inner flat {2*b_i:.2f} µm < {2*xR:.2f} µm)")
                y0, y1 = (0.0, big) if side > 0 else (-big, 0.0)
                cuts.append(gdstk.rectangle((snap(x0), y0), (snap(x1), y1)))
        if cuts:
            ring = _bool(ring, cuts, "not", "TopMetal2")
        ring_polys += ring

    tm2 = list(ring_polys)
    tm1 = []
    vias = []
    for k in range(n - 1):
        side = +1 if k % 2 == 0 else -1
        a_in = rings[k + 1][0]                 # inner ring's inner flat (lower strip)
        A, B = a_in, a_in + w + s
        band = [(xL, A), (xa, A), (xR, B), (xR, B + w), (xL + w + s, B + w), (xL, A + w)]
        tm2.append(_poly([(x, side * y) for x, y in band], "TopMetal2"))
        # TM1: the mirror band, extended along the two ring ends it joins
        mband = _poly([(-x, side * y) for x, y in band], "TopMetal1")
        yl0, yl1 = (0, 1e4) if side > 0 else (-1e4, 0)
        inner_ring = _bool(_poly(octagon(*rings[k + 1][2:]), "TopMetal1"),
                           _poly(octagon(*rings[k + 1][:2]), "TopMetal1"), "not", "TopMetal1")
        outer_ring = _bool(_poly(octagon(*rings[k][2:]), "TopMetal1"),
                           _poly(octagon(*rings[k][:2]), "TopMetal1"), "not", "TopMetal1")
        pad_in = _bool(inner_ring, gdstk.rectangle((snap(xR - w), yl0), (snap(e + lp), yl1)),
                       "and", "TopMetal1")
        pad_out = _bool(outer_ring, gdstk.rectangle((snap(-e - lp), yl0), (snap(-xR + w), yl1)),
                        "and", "TopMetal1")
        # keep only the parts on this crossing's flat (the box may touch the rings elsewhere)
        tm1 += _bool([mband], pad_in + pad_out, "or", "TopMetal1")
        for pad, x0, x1 in ((pad_in, e, e + lp), (pad_out, -e - lp, -e)):
            region = _bool(pad, gdstk.rectangle((snap(x0), yl0), (snap(x1), yl1)), "and", "TopVia2")
            got = _fill_vias(region, enc, va, vb)
            if not got:
                raise GeometryError(f"{sp.name}: no room for a TopVia2 at crossover {k}")
            vias += got

    # leads and ports
    d_out = 2 * rings[0][2]
    m = margin if margin is not None else up(max(5.0, 2 * s))
    a_ind = d_out / 2 + m
    gmax = _kit_rules()["gfil_i"]
    if 2 * a_ind > gmax:
        raise GeometryError(f"{sp.name}: marker octagon {2*a_ind:.1f} µm exceeds the kit's "
                            f"maximum no-fill extent GFil.i = {gmax} µm")
    yb = -a_ind
    y_lead0 = -rings[0][2] + 0.0
    y_lead1 = yb - lead
    xl_in, xl_out = s / 2, s / 2 + w
    for sgn in (-1, 1):
        tm2.append(gdstk.rectangle((snap(sgn * xl_in), snap(y_lead1)), (snap(sgn * xl_out), snap(-rings[0][0])),
                                   layer=LAYERS["TopMetal2"][0], datatype=0))
    tm2 = _bool(tm2, [], "or", "TopMetal2")
    tm1 = _bool(tm1, [], "or", "TopMetal1")
    cell.add(*tm2, *tm1, *vias)

    ind = octagon(a_ind, up(a_ind * T8))
    for lay in MARKERS:
        cell.add(_poly(ind, lay))
    cell.add(gdstk.Label("inductor2", (0.0, snap(-rings[-1][0] / 2)), layer=LAYERS["TEXT"][0],
                         texttype=LAYERS["TEXT"][1]))
    port_x = (-(xl_in + xl_out) / 2, (xl_in + xl_out) / 2)
    for name, xc in zip(("LA", "LB"), port_x):
        x0, x1 = snap(xc - w / 2), snap(xc + w / 2)
        for lay in ("IND.pin", "TopMetal2.pin"):
            l, dt = LAYERS[lay]
            cell.add(gdstk.rectangle((x0, snap(yb - 1)), (x1, snap(yb + 1)), layer=l, datatype=dt))
        for lay in ("IND.text", "TopMetal2.text"):
            l, dt = LAYERS[lay]
            cell.add(gdstk.Label(name, (snap(xc), snap(yb)), layer=l, texttype=dt))
    out = SpiralLayout(sp=sp, cell=cell, ind_bottom=yb, port_x=port_x, d_out=d_out)
    # no slits are drawn: every TopMetal1/2 shape must stay within Slt.c (the TopMetal1
    # underpass, joined to two ring flats at 45°, is wider than w: at s = 2 µm it exceeds 30 µm
    # from w ≈ 25.5 µm on; measured against the kit deck, docs/spiral_model.md)
    regions = {"TopMetal1": too_wide(tm1, kr["slt_c"]), "TopMetal2": too_wide(tm2, kr["slt_c"])}
    for lay, k in regions.items():
        if k:
            raise SlitError(f"{sp.name}: {k} {lay} region(s) wider than the kit's Slt.c "
                            f"{kr['slt_c']} µm without a slit (w={w}, s={s} µm)", out, regions)
    return out


def _fill_vias(region, enc, va, vb):
    """TopVia2 squares on a va+vb pitch inside `region` shrunk by the enclosure."""
    if not region:
        return []
    inner = gdstk.offset(region, -enc, join="miter", precision=1e-4)
    if not inner:
        return []
    (x0, y0), (x1, y1) = _bbox(inner)
    pitch = va + vb
    nx = int((x1 - x0 - va) // pitch + 1e-9) + 1
    ny = int((y1 - y0 - va) // pitch + 1e-9) + 1
    ox = up(x0 + (x1 - x0 - (nx - 1) * pitch - va) / 2)
    oy = up(y0 + (y1 - y0 - (ny - 1) * pitch - va) / 2)
    out = []
    l, dt = LAYERS["TopVia2"]
    for i in range(max(nx, 0)):
        for j in range(max(ny, 0)):
            bx, by = snap(ox + i * pitch), snap(oy + j * pitch)
            sq = gdstk.rectangle((bx, by), (bx + va, by + va))
            if gdstk.inside([(bx, by), (bx + va, by), (bx, by + va), (bx + va, by + va)], inner) == (True,) * 4:
                if _bool([sq], inner, "not", "TopVia2") == []:
                    out.append(gdstk.rectangle((bx, by), (snap(bx + va), snap(by + va)), layer=l, datatype=dt))
    return out


def _bbox(polys):
    xs = [p[0] for q in polys for p in q.points]
    ys = [p[1] for q in polys for p in q.points]
    return (min(xs), min(ys)), (max(xs), max(ys))


def library(*cells) -> gdstk.Library:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    return lib


def min_d(n: int, w: float, s: float) -> float:
    """The smallest inner diameter (on the 10 nm grid of d/2) this generator can draw for
    n turns of width w and spacing s (crossover room), by bisection."""
    def ok(d):
        try:
            draw(Spiral("probe", n, w, s, d))
            return True
        except GeometryError as e:
            if "too small" in str(e):
                return False
            if "exceeds" in str(e):
                return True      # room for the crossovers; too big overall is another limit
            raise
    lo, hi = spiral_rules()["d_min"], 400.0
    if ok(lo):
        return lo
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if ok(round(mid / (2 * GRID)) * 2 * GRID):
            hi = mid
        else:
            lo = mid
    d = round(math.ceil(hi / (2 * GRID) - 1e-6) * 2 * GRID, 3)
    return d if ok(d) else round(d + 2 * GRID, 3)


# --- cells in the project's Cell framework (shuntpeak.layout.common) -----------------------
def spiral_cell(sp: Spiral, name: str | None = None):
    """The spiral as its own common.Cell: ports LA LB sub, CDL = the kit `inductor` line,
    pins LA/LB on the TopMetal2 leads just outside IND (for the parent to wire to).
    info['spiral'] is the model the CDL and the SPICE netlist use; info['layout'] the
    drawn geometry."""
    from .common import Cell, Pin, Rect
    sl = draw(sp, cell_name=name or f"spiral_{sp.name}")
    c = Cell(sl.cell.name, ports=["LA", "LB", "sub"])
    c.gds.add(*sl.cell.polygons, *sl.cell.labels)
    c.cdl_lines.append(sp.cdl("L1", "LA", "LB", "sub"))
    yb = sl.ind_bottom
    for pname, xc in zip(("LA", "LB"), sl.port_x):
        c.pins[pname] = Pin(pname, "TopMetal2", Rect(snap(xc - sp.w / 2), snap(yb - 10.0),
                                                    snap(xc + sp.w / 2), snap(yb - 1.0)))
    c.info.update(spiral=sp, layout=sl)
    return c


def spiral_top(n, w, s, d, name="spiral"):
    """Family `spiral_n<N>_w<W>_s<S>_d<D>`: a top cell holding the spiral subcell, TopMetal2
    pins LA/LB on its leads and a substrate tie `sub`. (The planted fault, a spiral drawn with
    one turn fewer than its model and CDL line say, is a patch: tests/faults/spiral/turn.patch.)"""
    from .common import Cell, Rect, tap
    sp = Spiral("L1", int(n), float(w), float(s), float(d))
    child = spiral_cell(sp, name=f"{name}_L1")
    top = Cell(name, ports=["LA", "LB", "sub"])
    top.place(child, 0, 0, inst="X1", nets={"LA": "LA", "LB": "LB", "sub": "sub"})
    for pname in ("LA", "LB"):
        r = child.pins[pname].rect
        top.pin(pname, "TopMetal2", Rect(r.x0, r.y0, r.x1, r.y0 + 2.0))
    sl = child.info["layout"]
    a = -sl.ind_bottom
    x0 = snap(-a * T8 - 4.0)
    tap(top, Rect(x0 - 1.0, snap(sl.ind_bottom - 10.0), x0, snap(sl.ind_bottom - 9.0)), "p", "sub")
    top.info.update(spirals={"X1": sp})
    return top


def _register():
    from . import cells
    cells.register_family("spiral", spiral_top)


_register()
