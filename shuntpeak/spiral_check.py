"""Cross-checks of the spiral model (shuntpeak.spiral) against independent computations.

- `split_winding_gds`: the drawn spiral with its TopVia2 arrays removed, so every TopMetal2
  piece (one per turn) and every TopMetal1 underpass is its own net, each labelled; no IND
  marker (klayout-pex stops on the IND pin layer).  Extracted by klayout-pex (2.5D), its
  coupling capacitances between turns, between underpasses and turns, and to the substrate
  show the capacitances the model computes with its closed forms.
- `model_split_capacitances`: the same nets with the model's closed forms (Garg–Bahl coupling
  over facing lengths, underpass overlaps, Hammerstad–Jensen band to substrate).
- `kpex_split_capacitances`: runs klayout-pex on the split winding and reads its netlist.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from . import inductance as I
from .spiral import Spiral, c_coupling, c_line_sub, c_overlap, TAN


def split_winding_gds(sp: Spiral, out: Path) -> tuple[Path, dict]:
    """Write the split winding of sp to `out` (.gds); return the path and {net: (layer,
    polygon points)}."""
    import gdstk
    from .layout import spiral as SL
    sl = SL.draw(sp)
    polys = sl.cell.get_polygons()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(f"split_{sp.name}")
    nets = {}
    for lay in ("TopMetal2", "TopMetal1"):
        l, dt = I.GDS[lay]
        sel = [p for p in polys if (p.layer, p.datatype) == (l, dt)]
        merged = gdstk.boolean(sel, [], "or", precision=1e-4, layer=l, datatype=dt)
        for k, p in enumerate(merged):
            name = f"{'T' if lay == 'TopMetal2' else 'U'}{k}"
            cell.add(p)
            # a label inside the polygon: a point of a strip's centre line
            st = I.polygon_strips(p.points, lay)
            st.sort(key=lambda s: -s.length)
            xy = 0.5 * (st[0].p0 + st[0].p1)
            tl, tdt = I.TEXT[lay]
            cell.add(gdstk.Label(name, tuple(xy), layer=tl, texttype=tdt))
            nets[name] = (lay, np.array(p.points))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out, nets


def model_split_capacitances(sp: Spiral, nets: dict) -> dict:
    """Closed-form capacitances between the nets of the split winding (F):
    {('T0','T1'): C, ..., 'sub_total': C of all nets together to the substrate}."""
    strips, owner = [], []
    names = list(nets)
    for k, name in enumerate(names):
        lay, pts = nets[name]
        for s in I.polygon_strips(pts, lay, poly=k, wmax=sp.w * 1.5 + 1.0):
            strips.append(s)
            owner.append(name)
    out = {}
    for p in I.side_neighbours(strips, "TopMetal2", gmax=max(3 * sp.s, sp.s + 1.0)):
        a, b = owner[p["i"]], owner[p["j"]]
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        w = 0.5 * (strips[p["i"]].w + strips[p["j"]].w)
        out[key] = out.get(key, 0.0) + c_coupling(w, p["gap"]) * p["overlap"] * 1e-6
    for x in I.crossings(strips, "TopMetal1", "TopMetal2"):
        key = tuple(sorted((owner[x["i"]], owner[x["j"]])))
        out[key] = out.get(key, 0.0) + c_overlap(x["area"], x["p_up"], x["p_low"])
    W = sp.band_width
    out["sub_total"] = c_line_sub(W) * 8 * TAN * (sp.d + W) * 1e-6
    return out


def kpex_split_capacitances(gds: Path, top: str, run_dir: Path) -> dict:
    """klayout-pex (2.5D, `make kpex`) on the split winding: {(net_a, net_b): C, (net,
    'sub'): C} summed over the netlist's capacitors (F)."""
    from .verify.pex import run_kpex
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    net = run_kpex(Path(gds).resolve(), top, Path(run_dir).resolve())
    text = net.read_text()
    caps = {}
    val = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}

    def num(t):
        m = re.match(r"([\d.eE+-]+)([a-zA-Z]*)", t)
        x = float(m.group(1))
        suf = m.group(2).lower()
        return x * val.get(suf[:1], 1.0) if suf else x
    for ln in text.splitlines():
        tok = ln.split()
        if not tok or tok[0][0] not in "Cc":
            continue
        a, b, v = tok[1], tok[2], num(tok[3])
        key = tuple(sorted((_net(a), _net(b))))
        caps[key] = caps.get(key, 0.0) + v
    return caps


def _net(name: str) -> str:
    """kpex node names: a net label, possibly with a ':' sub-node suffix; substrate nodes
    (VSUBS, sub!, 0, GND) as 'sub'."""
    base = re.split(r"[:#.]", name)[0]
    if base.upper() in ("VSUBS", "SUB!", "0", "GND", "VSS", "SUB"):
        return "sub"
    return base


def parallel_lines_gds(w: float, s: float, out: Path, length: float = 100.0) -> Path:
    """Two parallel TopMetal2 lines A and B (width w, gap s, `length` µm): the per-length
    coupling an extractor applies, measured on the simplest layout."""
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("lines")
    l, dt = I.GDS["TopMetal2"]
    tl, tdt = I.TEXT["TopMetal2"]
    for k, name in enumerate("AB"):
        y0 = k * (w + s)
        c.add(gdstk.rectangle((0, y0), (length, y0 + w), layer=l, datatype=dt))
        c.add(gdstk.Label(name, (length / 2, y0 + w / 2), layer=tl, texttype=tdt))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def kpex_tech() -> dict:
    """klayout-pex's own description of TopMetal2 (its ihp-sg13g2 tech file, in the kpex venv):
    {'sidewall': (coefficient aF, offset µm), 'pass': [(k, over metal, where no metal,
    sidewall)], 'z': TopMetal2 bottom, 't': thickness} (µm)."""
    import json
    from .verify.pex import KPEX
    f = next((KPEX.parents[1] / "lib").glob("python3*/site-packages/klayout_pex_protobuf/"
                                             "ihp-sg13g2_tech.pb.json"))
    d = json.loads(f.read_text())
    sw = next(x for x in d["process_parasitics"]["capacitance"]["sidewalls"]
              if x["layer_name"] == "TopMetal2")
    layers = d["process_stack"]["layers"]
    tm2 = next(x for x in layers if x["name"] == "TopMetal2")["metal_layer"]
    passes, ref = [], "TopMetal2"
    while True:
        nxt = next((x for x in layers if x.get("conformal_dielectric_layer", {}).get("reference")
                    == ref), None)
        if nxt is None:
            break
        c = nxt["conformal_dielectric_layer"]
        passes.append((c["dielectric_k"], c["thickness_over_metal"], c["thickness_where_no_metal"],
                       c["thickness_sidewall"]))
        ref = nxt["name"]
    return {"sidewall": (sw["capacitance"], sw["offset"]), "pass": passes,
            "z": tm2["z"], "t": tm2["thickness"], "file": str(f)}


def field_solve_kpex_stack(w: float, s: float, h: float = 0.1) -> float:
    """Coupling (F/m) of two TopMetal2 lines (w, gap s, µm) by the 2-D field solve with
    klayout-pex's own conformal passivation (its tech file) over the ITF below TopMetal2."""
    from . import fd2d
    from .spiral import stack
    kt = kpex_tech()
    (k1, t1, f1, s1), (k2, t2, f2, s2) = kt["pass"][:2]
    st = stack()
    z0, t = st["z_tm2"] * 1e6, st["t_tm2"] * 1e6
    r = [(0, w, z0, z0 + t), (w + s, 2 * w + s, z0, z0 + t)]
    eps = fd2d.conformal_eps(r, z0, (t1, f1, s1), (t2, f2, s2), er_ox=k1, er_nit=k2)
    return float(-fd2d.capacitance(r, eps=eps, h=h)[0, 1])
