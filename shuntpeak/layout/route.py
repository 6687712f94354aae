"""Routing helpers for block layouts: wire widths from current and resistance, via stacks
with enough cuts for their current, multi-layer paths with automatic via stacks, and the
partial inductance of drawn segments.

Data, all from the kit's files (nothing typed here):

* electromigration: DCCURRENTDENSITY AVERAGE of the kit's technology LEF
  (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef): mA per µm of width for the metals,
  mA per cut for Cont/Via/TopVia; and the LEF's RESISTANCE (Ω/sq, Ω per cut);
* thickness and sheet resistance of each conductor: the kit's ITF
  (libs.tech/parasitics/itf/sg13g2_typ.itf), used for inductance and for RF resistance
  budgets (the ITF is what the extractors use; the LEF's sheet values are the router's).

The LEF gives one DC average current density per layer; we apply it as the limit for the DC
(bias) current a wire carries.  RF currents in this project are far below the DC ones (µA
to a few mA peak), so DC sizing dominates; an RF route's width is set by its resistance
budget instead (``width_for(..., length=, r_max=)``).

Typical use::

    from shuntpeak.layout import route
    w = route.width_for("TopMetal1", current=5e-3, length=120.0, r_max=0.5)
    route.path(cell, [(0, 0), (50, 0), (50, 30)], ["TopMetal1", "TopMetal2"], w)
    route.stack(cell, "Metal2", "TopMetal2", Rect(0, 0, 3, 3), current=5e-3)
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache

from .. import pdk
from . import tech
from .common import Cell, LayoutError, Rect, via
from .tech import snap, snap_up

MU0 = 4e-7 * math.pi

# LEF layer names are the kit's; ours equal them except the contact.
_LEF_CUT = {"Cont": "Cont", "Via1": "Via1", "Via2": "Via2", "Via3": "Via3", "Via4": "Via4",
            "TopVia1": "TopVia1", "TopVia2": "TopVia2"}


def _lef_path():
    return pdk.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


@lru_cache(maxsize=1)
def lef_data() -> dict:
    """{layer: {'type': ROUTING|CUT, 'j': mA/µm or mA/cut, 'r': Ω/sq or Ω/cut}} from the LEF."""
    text = _lef_path().read_text()
    out = {}
    for m in re.finditer(r"^LAYER\s+(\w+)\s*\n(.*?)^END\s+\1", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        t = re.search(r"TYPE\s+(\w+)", body)
        d = {"type": t.group(1) if t else None}
        j = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([\d.eE+-]+)", body)
        if j:
            d["j"] = float(j.group(1))
        r = re.search(r"RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)", body) or \
            re.search(r"RESISTANCE\s+([\d.eE+-]+)\s*;", body)
        if r:
            d["r"] = float(r.group(1))
        out[name] = d
    return out


@lru_cache(maxsize=1)
def itf_data() -> dict:
    """{conductor: {'t': thickness µm, 'rsq': Ω/sq}} and {via: {'r': Ω per cut}} from the ITF."""
    itf = (pdk.kit_dir() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    out = {}
    for m in re.finditer(r"^\s*CONDUCTOR\s+(\w+)\s*\{([^}]*)\}", itf, re.M):
        body = m.group(2)
        out[m.group(1)] = {"t": float(re.search(r"THICKNESS\s*=\s*([\d.]+)", body).group(1)),
                           "rsq": float(re.search(r"RPSQ\s*=\s*([\d.]+)", body).group(1))}
    for m in re.finditer(r"^\s*VIA\s+(\w+)\s*\{([^}]*)\}", itf, re.M):
        out[m.group(1)] = {"r": float(re.search(r"RPV\s*=\s*([\d.]+)", m.group(2)).group(1))}
    return out


def j_max(layer: str) -> float:
    """EM limit of a metal in A per µm of width, or of a cut in A per cut (kit LEF)."""
    d = lef_data().get(_LEF_CUT.get(layer, layer))
    if d is None or "j" not in d:
        raise LayoutError(f"no DCCURRENTDENSITY for {layer} in the kit's LEF")
    return d["j"] * 1e-3


def rsq(metal: str) -> float:
    """Sheet resistance (Ω/sq) of a metal, from the ITF (typical)."""
    return itf_data()[metal]["rsq"]


def r_cut(cut: str) -> float:
    return itf_data()[cut]["r"]


def thickness(metal: str) -> float:
    return itf_data()[metal]["t"]


def em_width(metal: str, current: float) -> float:
    """Smallest width (µm) that carries `current` (A, DC) within the kit's EM limit."""
    return abs(current) / j_max(metal)


def width_for(metal: str, current: float = 0.0, length: float = 0.0,
              r_max: float | None = None, w_max: float | None = None) -> float:
    """Width (µm, on grid) of a wire of `length` µm on `metal`: at least the metal's minimum
    width, the EM width for `current` (A), and the width that keeps its resistance below
    r_max (Ω).  w_max caps the resistance term only (never the EM or DRC minimum): a route
    that cannot meet its budget within w_max is reported by `resistance()` afterwards."""
    w = tech.metal_rules(metal)["width"]
    w = max(w, em_width(metal, current))
    if r_max and length > 0:
        wr = rsq(metal) * length / r_max
        if w_max is not None:
            wr = min(wr, w_max)
        w = max(w, wr)
    return snap_up(w)


def cuts_needed(cut: str, current: float) -> int:
    return max(1, math.ceil(abs(current) / j_max(cut) - 1e-9))


def resistance(metal: str, length: float, width: float) -> float:
    return rsq(metal) * length / width


# --- via stacks ------------------------------------------------------------------------
def _count_cuts(cell: Cell, cut: str, region: Rect) -> int:
    l, d = tech.layer(cut)
    n = 0
    for p in cell.gds.polygons:
        if p.layer != l or p.datatype != d:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if x0 >= region.x0 - 1e-6 and x1 <= region.x1 + 1e-6 and \
                y0 >= region.y0 - 1e-6 and y1 <= region.y1 + 1e-6:
            n += 1
    return n


def stack(cell: Cell, lower: str, upper: str, region: Rect, current: float = 0.0,
          min_area: bool = True) -> Rect:
    """A via stack lower → upper in `region` (common.via), checked to hold enough cuts on
    every level for `current` (A) by the kit's EM limit per cut; raises if it does not."""
    if lower == upper:
        cell.rect(lower, region)
        return region
    r = via(cell, lower, upper, region, min_area=min_area)
    if current:
        i0, i1 = tech.METALS.index(lower), tech.METALS.index(upper)
        for k in range(i0, i1):
            cut = tech.CUTS[k]
            n, need = _count_cuts(cell, cut, r), cuts_needed(cut, current)
            if n < need:
                raise LayoutError(f"{cell.name}: via stack {lower}->{upper} at {r} has {n} {cut} "
                                  f"cuts; {current*1e3:.2f} mA needs {need} (kit EM limit)")
    return r


def stack_region(lower: str, upper: str, current: float, cx: float, cy: float,
                 w_min: float = 0.0) -> Rect:
    """A square region centred on (cx, cy) large enough for a stack lower → upper carrying
    `current`: every level's cut array holds the EM cut count."""
    i0, i1 = tech.METALS.index(lower), tech.METALS.index(upper)
    side = max(w_min, 0.0)
    for k in range(i0, i1):
        cr = tech.cut_rules(tech.CUTS[k])
        n = cuts_needed(tech.CUTS[k], current)
        per_side = math.ceil(math.sqrt(n))
        enc = max(max(cr["enc_below"]), max(cr["enc_above"]))
        sp = cr["space_array"] if per_side > cr["array_nr"] else cr["space"]
        side = max(side, per_side * cr["size"] + (per_side - 1) * sp + 2 * enc + 0.01)
    for k in range(i0, i1 + 1):
        side = max(side, tech.metal_rules(tech.METALS[k])["width"])
    h = snap_up(side / 2)
    return Rect(snap(cx - h), snap(cy - h), snap(cx + h), snap(cy + h))


# --- paths -----------------------------------------------------------------------------
@dataclass
class PathInfo:
    """What a drawn path is: segments (layer, length µm, width µm), resistance, inductance."""
    segments: list = field(default_factory=list)
    vias: list = field(default_factory=list)

    @property
    def length(self) -> float:
        return sum(s[1] for s in self.segments)

    @property
    def R(self) -> float:
        return sum(resistance(m, l, w) for m, l, w in self.segments if l > 0)

    @property
    def L(self) -> float:
        """Partial self-inductance of the segments, summed (mutual terms of perpendicular
        segments vanish; collinear ones are rare in Manhattan routes and neglected)."""
        return sum(bar_inductance(l, w, thickness(m)) for m, l, w in self.segments if l > 0)


def path(cell: Cell, pts, layers, width, current: float = 0.0) -> PathInfo:
    """A Manhattan path through pts [(x, y), ...]; segment k on layers[k] (a metal name) with
    width `width` (µm, or a list per segment).  Where the layer changes at a point, a via
    stack joins the two segments there (sized for `current`).  Every segment's width is
    checked against the EM limit of its metal for `current` (A)."""
    n = len(pts) - 1
    if n < 1 or len(layers) != n:
        raise LayoutError("path: need len(layers) == len(pts) - 1 >= 1")
    widths = list(width) if isinstance(width, (list, tuple)) else [width] * n
    info = PathInfo()
    for k, ((xa, ya), (xb, yb)) in enumerate(zip(pts, pts[1:])):
        m, w = layers[k], widths[k]
        if xa != xb and ya != yb:
            raise LayoutError("path segments must be horizontal or vertical")
        if w < tech.metal_rules(m)["width"] - 1e-9:
            raise LayoutError(f"path: {w} µm on {m} below the minimum width")
        if current and w < em_width(m, current) - 1e-9:
            raise LayoutError(f"path: {w} µm on {m} below the EM width for {current*1e3:.2f} mA")
        hw = w / 2
        cell.rect(m, Rect(min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw))
        info.segments.append((m, abs(xb - xa) + abs(yb - ya), w))
    for k in range(1, n):
        a, b = layers[k - 1], layers[k]
        if a == b:
            continue
        lo, hi = sorted((a, b), key=tech.METALS.index)
        x, y = pts[k]
        s = max(widths[k - 1], widths[k])
        reg = stack_region(lo, hi, current, x, y, w_min=s)
        stack(cell, lo, hi, reg, current)
        info.vias.append((lo, hi, reg))
    return info


# --- inductance ------------------------------------------------------------------------
def bar_inductance(length: float, width: float, thick: float) -> float:
    """Partial self-inductance (H) of a straight rectangular bar, dimensions in µm
    (Ruehli / Grover: L = µ0 l / 2π · [ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l])."""
    l, s = length * 1e-6, (width + thick) * 1e-6
    if l <= 0:
        return 0.0
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / s) + 0.5 + 0.2235 * s / l)


def mutual_filaments(pa, pb, n_sub: int = 8) -> float:
    """Mutual inductance (H) between two polylines of filaments [(x, y), ...] in µm (closed
    or open), by the Neumann integral evaluated with n_sub sub-segments per segment and the
    exact formula for each pair of straight sub-segments' midpoints (adequate when the
    polylines are far apart compared with the sub-segment length)."""
    def subsegs(p):
        out = []
        for (xa, ya), (xb, yb) in zip(p, p[1:]):
            for i in range(n_sub):
                t0, t1 = i / n_sub, (i + 1) / n_sub
                out.append(((xa + (xb - xa) * t0, ya + (yb - ya) * t0),
                            (xa + (xb - xa) * t1, ya + (yb - ya) * t1)))
        return out
    sa, sb = subsegs(pa), subsegs(pb)
    M = 0.0
    for (a0, a1) in sa:
        dax, day = a1[0] - a0[0], a1[1] - a0[1]
        amx, amy = (a0[0] + a1[0]) / 2, (a0[1] + a1[1]) / 2
        for (b0, b1) in sb:
            dbx, dby = b1[0] - b0[0], b1[1] - b0[1]
            dot = dax * dbx + day * dby
            if dot == 0:
                continue
            r = math.hypot(amx - (b0[0] + b1[0]) / 2, amy - (b0[1] + b1[1]) / 2)
            M += dot / r
    return MU0 / (4 * math.pi) * M * 1e-6
