"""The model's layout allowance (issue 20, part 1): what `pre_layout=1` adds to a MOS finger's
gate capacitance, what a field solve of the drawn finger gives for the contact-to-gate and
Metal1-to-gate capacitance, and what Magic extracts between gate and drain/source; which
rule counts each once.  Results and the recommendation: studies/allowance/README.md.

    .venv/bin/python studies/allowance/study.py [--part model,field,magic] [--h 0.01,0.005]

Writes build/allowance/results.json and prints the tables of the README (about 13 min on
8 cores, nearly all of it the field solves; --part model or magic alone take seconds).

Fingers (the drawn geometry is our generator's, shuntpeak.layout.mos.mos):
  plain_l0.2   3 / 0.2 µm, rfmode 0 (the comparator's input finger; array.py draws the same
               contact-to-gate spacing Cnt.f and Metal1 strip width)
  plain_l0.13  3 / 0.13 µm, rfmode 0
  rf           4.19 / 0.13 µm, rfmode 1, gate_both, strap=0.5 (the LNA's M1 finger), the
               middle finger of three (neighbours on both sides, as M1's inner fingers)

1. model: ngspice .op of one finger (ng=1, as the extracted netlists carry them) on a copy of
   the kit's moslv models in which the three places where `pre_layout` acts (dlq, lov, cfrw in
   sg13g2_moslv_parm.lib) each get their own switch (pl_dlq, pl_lov, pl_cfr), and k_cfr, a
   factor on the whole cfrw, reads the model's outer fringe itself.  All switches at 1 (0)
   reproduce the unmodified kit at pre_layout=1 (0) exactly (checked on every run).
2. field: the finger's cross-section perpendicular to the gate (shuntpeak.fd2d, the ITF's
   dielectrics and heights).  Conductors: the gate poly, the channel under it (silicon,
   z 0.4-0.8 µm; it takes the gate's bottom face, the model's intrinsic capacitance: read
   apart and excluded), the diffusions beside it (their surface takes the gate's outer
   fringe, the model's CFR), the contact plugs, Metal1, Via1 and Metal2, each piece its own
   conductor, so that the charge the gate induces on each is read separately.
   a. 2.5-D: every distinct cross-section along the channel (contact rows, gaps between
      them, strap ends) solved once in 2-D and weighted by its length;
   b. 3-D: the periodic contacted cell (one contact pitch, the plugs as drawn) by CG on a
      uniform grid - the plug's sides facing along the finger take as much again as its
      face towards the gate, which a 2-D cut cannot see;
   c. per finger: a + (b - the 2-D average of the same cell) over the contacted length;
   d. grid: h and h/2 for a and b; the outer fringe is logarithmic in the gate-oxide gap
      (one grid step here), so it is taken at h/4 = 2.5 nm (the process spec's TGOXNW 2.45 nm)
      from 2-D solves at h, h/2, h/4;
   e. dielectric variants: the ITF as it is (planar 40 nm nitride on the silicon), that
      nitride as oxide, and a conformal 50 nm nitride shell around the gate.
3. magic: pex.extract of the drawn device alone (plain/ run: every capacitance once); per
   inner finger (half the difference between n+2 and n fingers), the one-finger cell, and per
   µm of channel width (the slope between two finger widths).
4. compare: per model and bias, what each candidate rule counts of the layout-dependent
   gate-S/D capacitance against what the field solve finds there.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from shuntpeak import fd2d, pdk, spice  # noqa: E402
from shuntpeak.layout import tech  # noqa: E402
from shuntpeak.layout.mos import mos  # noqa: E402

OUT = ROOT / "build" / "allowance"

# the fingers: name -> (mos() arguments, model instance parameters, finger width, L)
FINGERS = {
    "plain_l0.2": dict(kind="n", wf=3.0, l=0.2, mos_kw={}, rfmode=0),
    "plain_l0.13": dict(kind="n", wf=3.0, l=0.13, mos_kw={}, rfmode=0),
    "rf": dict(kind="n", wf=4.19, l=0.13, mos_kw=dict(taps=False, gate_both=True, strap=0.5),
               rfmode=1),
}
# PMOS fingers for the model table only (the drawn cross-section is the same as the NMOS's)
MODEL_EXTRA = {
    "pmos_l0.13": dict(kind="p", wf=3.0, l=0.13, rfmode=0),
    "pmos_rf": dict(kind="p", wf=4.19, l=0.13, rfmode=1),
}
# bias points of the .op (V): on (saturation) and off
BIAS = {"sat": dict(vgs=0.65, vds=0.6), "off": dict(vgs=0.0, vds=0.6)}


# =========================================================================== 1. the model
def model_copy(dst: Path) -> Path:
    """The kit's moslv models with pre_layout split into pl_dlq, pl_lov, pl_cfr (each 1 by
    default, as pre_layout) and a factor k_cfr on cfrw.  Returns the folder."""
    src = pdk.models_dir()
    dst.mkdir(parents=True, exist_ok=True)
    for f in src.glob("*moslv*.lib"):
        shutil.copyfile(f, dst / f.name)
    shutil.copyfile(src / "cornerMOSlv.lib", dst / "cornerMOSlv.lib")
    parm = dst / "sg13g2_moslv_parm.lib"
    out, n = [], {"dlq": 0, "lov": 0, "cfrw": 0}
    for ln in parm.read_text().splitlines():
        if "pre_layout" in ln:
            if re.search(r"\bdlq\s*=", ln):
                ln, k = ln.replace("pre_layout", "pl_dlq"), "dlq"
            elif re.search(r"\blov\s*=", ln):
                ln, k = ln.replace("pre_layout", "pl_lov"), "lov"
            elif re.search(r"\bcfrw\s*=", ln):
                ln, k = ln.replace("pre_layout", "pl_cfr"), "cfrw"
            else:
                raise RuntimeError(f"pre_layout in an unexpected line: {ln}")
            n[k] += 1
        if re.search(r"\bcfrw\s*=", ln):
            ln = re.sub(r"(cfrw\s*=\s*)'([^']*)'", r"\1'k_cfr*(\2)'", ln)
            n.setdefault("k_cfr", 0)
            n["k_cfr"] += 1
        out.append(ln)
    if n["dlq"] == 0 or n["lov"] == 0 or n["cfrw"] == 0:
        raise RuntimeError(f"the kit's parm lib changed: {n}")
    parm.write_text("\n".join(out) + "\n")
    mod = dst / "sg13g2_moslv_mod.lib"
    text = mod.read_text()
    text, k = re.subn(r"(rfmode=0 pre_layout=1)", r"\1 pl_dlq=1 pl_lov=1 pl_cfr=1 k_cfr=1", text)
    if k < 2:
        raise RuntimeError("the kit's sg13_lv_nmos/pmos .subckt lines changed")
    # absolute includes: ngspice's sourcepath (the kit's .spiceinit) would find the kit's files
    text = text.replace(".include sg13g2_moslv_parm.lib", f".include '{parm}'")
    mod.write_text(text)
    corner = dst / "cornerMOSlv.lib"
    corner.write_text(re.sub(r"\.include (sg13g2_moslv\w*\.lib)",
                             lambda m: f".include '{dst / m.group(1)}'", corner.read_text()))
    return dst


OPVARS = ("cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol")


def _op_deck(models: Path, cases: list, bias: dict) -> str:
    """One deck: every case an instance with its own terminals (d, g at the bias, s = b = 0)."""
    lines = ["* gate capacitances of one finger, pre_layout parts",
             f".lib '{models}/cornerMOSlv.lib' mos_tt"]
    sign = {"n": 1, "p": -1}
    for i, c in enumerate(cases):
        s = sign[c["kind"]]
        lines += [f"Vd{i} d{i} 0 {s * bias['vds']:g}", f"Vg{i} g{i} 0 {s * bias['vgs']:g}",
                  f"XM{i} d{i} g{i} 0 0 sg13_lv_{c['kind']}mos w={c['wf']:g}u l={c['l']:g}u ng=1"
                  f" rfmode={c['rfmode']} " + " ".join(f"{k}={v:g}" for k, v in c["par"].items())]
    lines += [".control", "op"]
    for i, c in enumerate(cases):
        dev = f"@n.xm{i}.nsg13_lv_{c['kind']}mos"
        lines.append("print " + " ".join(f"{dev}[{v}]" for v in OPVARS) + f" > op{i}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_op(path: Path) -> dict:
    vals = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"\s*@n\.\w+\.\w+\[(\w+)\]\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            vals[m.group(1)] = float(m.group(2)) * 1e15      # fF
    return vals


def totals(v: dict) -> dict:
    """Gate capacitances (fF): Cgs = cgs + cgsol, Cgd = cgd + cgdol, Cgb, Cgg."""
    return {"Cgs": v["cgs"] + v["cgsol"], "Cgd": v["cgd"] + v["cgdol"], "Cgb": v["cgb"],
            "Cgg": v["cgg"] + v["cgsol"] + v["cgdol"], "ov_s": v["cgsol"], "ov_d": v["cgdol"],
            "intr": v["cgg"]}


# the switch settings: name -> instance parameters
SETTINGS = {
    "all0": dict(pl_dlq=0, pl_lov=0, pl_cfr=0),
    "dlq": dict(pl_dlq=1, pl_lov=0, pl_cfr=0),
    "lov": dict(pl_dlq=0, pl_lov=1, pl_cfr=0),
    "cfr": dict(pl_dlq=0, pl_lov=0, pl_cfr=1),
    "all1": dict(pl_dlq=1, pl_lov=1, pl_cfr=1),
    "all0_nocfr": dict(pl_dlq=0, pl_lov=0, pl_cfr=0, k_cfr=0),
    "all1_nocfr": dict(pl_dlq=1, pl_lov=1, pl_cfr=1, k_cfr=0),
}


def model_parts(run_dir: Path) -> dict:
    """{finger: {bias: {setting: totals}}} plus the kit check (unmodified models at
    pre_layout 0 and 1)."""
    models = model_copy(run_dir / "models")
    fingers = {**{k: {kk: v[kk] for kk in ("kind", "wf", "l", "rfmode")} for k, v in FINGERS.items()},
               **MODEL_EXTRA}
    res = {}
    jobs = []
    for bname, bias in BIAS.items():
        cases = []
        for fname, f in fingers.items():
            for sname, par in SETTINGS.items():
                cases.append(dict(f, par=par, key=(fname, sname)))
        kit_cases = [dict(f, par={"pre_layout": p}, key=(fname, f"kit{p}"))
                     for fname, f in fingers.items() for p in (0, 1)]
        jobs.append((bname, cases, _op_deck(models, cases, bias), run_dir / f"op_{bname}"))
        jobs.append((bname, kit_cases, _op_deck(pdk.models_dir(), kit_cases, bias),
                     run_dir / f"op_{bname}_kit"))
    spice.run_many([(deck, d, "op") for _, _, deck, d in jobs], workers=4)
    for bname, cases, _, d in jobs:
        for i, c in enumerate(cases):
            fname, sname = c["key"]
            res.setdefault(fname, {}).setdefault(bname, {})[sname] = totals(_read_op(d / f"op{i}.txt"))
    # the split reproduces the kit
    worst = 0.0
    for fname in fingers:
        for bname in BIAS:
            r = res[fname][bname]
            for mine, kit in (("all0", "kit0"), ("all1", "kit1")):
                for q in ("Cgs", "Cgd", "Cgb"):
                    worst = max(worst, abs(r[mine][q] - r[kit][q]) / max(abs(r[kit][q]), 1e-3))
    if worst > 1e-5:
        raise RuntimeError(f"the split model copy differs from the kit by {worst:.2e}")
    return {"fingers": fingers, "res": res, "check_rel": worst}


def model_table(m: dict) -> list:
    """Rows: per finger and bias, what each part adds (fF per finger and aF per µm) to Cgs
    and Cgd, and the model's outer fringe (cfrw at the all-0 / all-1 settings)."""
    rows = []
    for fname, f in m["fingers"].items():
        for bname in BIAS:
            r = m["res"][fname][bname]
            base = r["all0"]
            row = dict(finger=fname, bias=bname, wf=f["wf"], l=f["l"], rfmode=f["rfmode"],
                       kind=f["kind"])
            for part in ("dlq", "lov", "cfr", "all1"):
                for q in ("Cgs", "Cgd", "Cgb", "Cgg"):
                    row[f"{part}_{q}"] = r[part][q] - base[q]
            row["sum_parts_Cgg"] = sum(row[f"{p}_Cgg"] for p in ("dlq", "lov", "cfr"))
            # the model's outer fringe (both sides) at pre_layout 0 and 1
            row["cfr0_Cgg"] = base["Cgg"] - r["all0_nocfr"]["Cgg"]
            row["cfr1_Cgg"] = r["all1"]["Cgg"] - r["all1_nocfr"]["Cgg"]
            row["Cgs0"], row["Cgd0"], row["Cgg0"] = base["Cgs"], base["Cgd"], base["Cgg"]
            rows.append(row)
    return rows


# =========================================================================== 2. the field solve
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")


def shapes(cell) -> dict:
    """{layer: [(x0, y0, x1, y1)]} of the cell's drawing polygons (all rectangles)."""
    num = {tech.layer(n): n for n in LAYERS}
    out = {n: [] for n in LAYERS}
    for p in cell.gds.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
        key = (p.layer, p.datatype)
        if key not in num:
            continue
        pts = np.asarray(p.points)
        (x0, y0), (x1, y1) = pts.min(0), pts.max(0)
        if len(pts) != 4 or abs((x1 - x0) * (y1 - y0) - abs(p.area())) > 1e-9:
            raise ValueError(f"{cell.name}: a non-rectangular {num[key]} polygon")
        out[num[key]].append(tuple(round(float(v), 4) for v in (x0, y0, x1, y1)))
    return out


def _union_1d(iv):
    iv = sorted(iv)
    out = []
    for a, b in iv:
        if out and a <= out[-1][1] + 1e-9:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [tuple(x) for x in out]


def gates_of(sh: dict) -> list:
    """The finger gates: GatPoly rectangles that cross the Activ, sorted by x, each with its
    channel's y range ((x0, x1), (y0, y1))."""
    out = []
    for g in sh["GatPoly"]:
        for a in sh["Activ"]:
            if g[0] >= a[0] - 1e-9 and g[2] <= a[2] + 1e-9 and g[1] < a[1] and g[3] > a[3]:
                out.append(((g[0], g[2]), (a[1], a[3])))
    return sorted(set(out))


def section(sh: dict, y: float, gates: list, target: int) -> tuple:
    """The cross-section at y: a tuple of (label, layer, x0, x1); labels: 'G' the target
    gate, 'g' another gate, 'ch' the target's channel, 'chn' another channel, and for every
    other piece its side of the target gate, 'L' or 'R' for the two S/D columns next to it,
    'far' beyond."""
    def cut(layer):
        return _union_1d([(r[0], r[2]) for r in sh[layer] if r[1] < y < r[3]])
    gx = [g[0] for g in gates if g[1][0] < y < g[1][1]]
    tg = gates[target][0]
    pieces = []
    # Activ: diffusion pieces between the gates, channel pieces under them
    for a0, a1 in cut("Activ"):
        edges = [a0] + [v for g in gx if a0 <= g[0] and g[1] <= a1 for v in g] + [a1]
        for k in range(0, len(edges), 2):
            if edges[k + 1] - edges[k] > 1e-9:
                pieces.append(("diff", "Activ", edges[k], edges[k + 1]))
        for g in gx:
            if a0 <= g[0] and g[1] <= a1:
                pieces.append(("ch" if g == tg else "chn", "Activ", g[0], g[1]))
    for x0, x1 in cut("GatPoly"):
        pieces.append(("G" if (x0, x1) == tg else "g", "GatPoly", x0, x1))
    for layer in ("Cont", "Metal1", "Via1", "Metal2"):
        for x0, x1 in cut(layer):
            pieces.append(("sd", layer, x0, x1))
    # sides of the S/D pieces: over the diffusion that meets the target gate on its left (L)
    # or right (R); anything else (a tap, the next column) is 'far'
    lo = [p[2] for p in pieces if p[0] == "diff" and abs(p[3] - tg[0]) < 1e-9]
    hi = [p[3] for p in pieces if p[0] == "diff" and abs(p[2] - tg[1]) < 1e-9]
    if len(lo) != 1 or len(hi) != 1:
        raise ValueError(f"y={y}: no diffusion on both sides of the gate at {tg}")
    lo, hi = lo[0], hi[0]
    out = []
    for lab, layer, x0, x1 in pieces:
        if lab in ("diff", "sd"):
            xm = 0.5 * (x0 + x1)
            if lo - 1e-9 <= xm <= tg[0] + 1e-9:
                lab = "L"
            elif tg[1] - 1e-9 <= xm <= hi + 1e-9:
                lab = "R"
            else:
                lab = "far"
        out.append((lab, layer, round(x0, 4), round(x1, 4)))
    return tuple(sorted(out, key=lambda p: (p[2], p[1])))


def z_of(layer: str, h: float) -> tuple:
    """Heights (µm) on the grid h: silicon (Activ) 0.4-0.8 (its top is the ITF's 0.798, the
    2 nm gate oxide below the ITF's GatPoly is one grid step here), GatPoly from one step
    above the silicon to the ITF's top 0.96, plugs from the silicon to Metal1, Metal1, Via1,
    Metal2 from the ITF."""
    snap = lambda z: round(round(z / h) * h, 6)
    si0 = fd2d.layer_z("Activ")[0]
    si1 = fd2d.layer_z("GatPoly")[0]
    if layer == "Activ":
        return snap(si0), snap(si1)
    if layer == "GatPoly":
        return snap(si1) + h, snap(fd2d.layer_z("GatPoly")[1])
    if layer == "Cont":
        return snap(si1), snap(fd2d.layer_z("Metal1")[0])
    z0, z1 = fd2d.layer_z(layer)
    return snap(z0), snap(z1)


ER_NIT, ER_OX = 6.5, 4.1          # the ITF's nitride and oxide (sg13g2_typ.itf)
T_NIT = 0.05                      # the process spec's ILD0 nitride (Fig. 1.1.2, p. 6), µm


def eps_variant(variant: str, gates: list):
    """eps(X, Z) of a dielectric variant, or None for the ITF's planar layers:
    'itf'      the ITF as it is: a planar 40 nm nitride (er 6.5) on the silicon, the gate
               standing in it and in the oxide above;
    'oxide'    that nitride replaced by oxide (er 4.1): an oxide spacer, the low bound;
    'nitride'  the ITF plus a conformal nitride shell T_NIT thick around each gate (sides
               and top), as the process spec's ILD0 nitride is deposited: the high bound.
    gates: the (x0, x1, z0, z1) rectangles of the gates (µm)."""
    if variant == "itf":
        return None
    if variant == "oxide":
        return lambda X, Z: np.where(fd2d.eps_of_z(Z) == ER_NIT, ER_OX, fd2d.eps_of_z(Z))
    if variant == "nitride":
        def eps(X, Z):
            out = fd2d.eps_of_z(Z)
            for x0, x1, z0, z1 in gates:
                m = (X >= x0 - T_NIT) & (X <= x1 + T_NIT) & (Z <= z1 + T_NIT)
                out = np.where(m, ER_NIT, out)
            return out
        return eps
    raise ValueError(f"unknown dielectric variant {variant!r}")


def _rects(sec: tuple, h: float):
    """(rects, keys) of a section on the grid h, in the order fd2d needs: diffusions before
    channels (a channel owns the node it shares with a diffusion)."""
    snap = lambda x: round(round(x / h) * h, 6)
    order = {"Activ": 0, "GatPoly": 2, "Cont": 3, "Metal1": 4, "Via1": 5, "Metal2": 6}
    items = sorted(sec, key=lambda p: (order[p[1]] + (1 if p[0] in ("ch", "chn") else 0), p[2]))
    rects, keys = [], []
    for lab, layer, x0, x1 in items:
        z0, z1 = z_of(layer, h)
        rects.append((snap(x0), snap(x1), z0, z1))
        keys.append((lab, layer))
    return rects, keys


def _per_part(keys, col, scale):
    out = {}
    for k, c in zip(keys, col):
        key = k if k != ("G", "GatPoly") else ("self", "GatPoly")
        out[key] = out.get(key, 0.0) + (c if key[0] == "self" else -c) * scale
    return out


def near(sec: tuple) -> tuple:
    """The section without the pieces beyond the target's two S/D columns (a tap, the next
    fingers): the reduced domain of the convergence checks."""
    return tuple(p for p in sec if p[0] in ("L", "R", "G", "ch"))


def solve_section(sec: tuple, h: float, x_span: float = 0.6, z_top: float = 3.6,
                  variant: str = "itf") -> dict:
    """{(label, layer): aF/µm} the target gate's coupling to each piece of a 2-D section."""
    snap = lambda x: round(round(x / h) * h, 6)
    rects, keys = _rects(sec, h)
    ig = keys.index(("G", "GatPoly"))
    xmin = min(r[0] for r in rects)
    span = snap(x_span + (xmin - snap(xmin)))      # domain's left end on the grid
    eps = eps_variant(variant, [r for r, k in zip(rects, keys) if k[1] == "GatPoly"])
    C = fd2d.capacitance(rects, x_span=span, z_top=z_top, h=h, eps=eps, drive=[ig])
    return _per_part(keys, C[:, ig], 1e18 / 1e6)                                # aF/µm


def capacitance3d(boxes, period: float, h: float, drive: int, x_span: float = 0.3,
                  z_top: float = 2.4, z_bot: float = 0.0, eps=None, rtol: float = 1e-9):
    """Charge (F per m of y) on each conductor with conductor `drive` at 1 V and the others
    (and z = 0) at 0 V, in a cell periodic in y (period µm): boxes (x0, x1, y0, y1, z0, z1) µm,
    nodes inclusive (a box with y1 - y0 >= period fills the period).  The 3-D sibling of
    fd2d.capacitance (same face rule; Neumann at the x ends and the top), solved by CG with
    a Jacobi preconditioner.  z_bot > 0 starts the domain at a plane every node of which
    belongs to a conductor (the silicon), instead of the substrate at z = 0."""
    from scipy.sparse import coo_matrix, diags
    from scipy.sparse.linalg import cg
    EPS0 = 8.8541878128e-12
    xs = [b[0] for b in boxes] + [b[1] for b in boxes]
    x = np.arange(min(xs) - x_span, max(xs) + x_span + h / 2, h)
    y = np.arange(0.0, period - h / 2, h)
    z = np.arange(z_bot, z_top + h / 2, h)
    nx, ny, nz = len(x), len(y), len(z)
    X, Y, Z = np.meshgrid(x, y, z, indexing="ij")
    er = eps(X, Z) if eps is not None else fd2d.eps_of_z(Z)
    owner = np.full(X.shape, -1)
    for k, (x0, x1, y0, y1, z0, z1) in enumerate(boxes):
        yy = (Y >= y0 - 1e-9) & (Y <= y1 + 1e-9) if y1 - y0 < period - 1e-9 else True
        owner[(X >= x0 - 1e-9) & (X <= x1 + 1e-9) & yy & (Z >= z0 - 1e-9) & (Z <= z1 + 1e-9)] = k
    fixed = (owner >= 0) | (Z <= 1e-12)
    if z_bot > 0 and not (owner[:, :, 0] >= 0).all():
        raise ValueError("z_bot: the bottom plane is not all conductor")
    free = ~fixed
    idx = -np.ones(X.shape, int)
    idx[free] = np.arange(free.sum())
    nf = int(free.sum())
    vfix = np.where(owner == drive, 1.0, 0.0)
    rows, cols, vals, diag, rhs, faces = [], [], [], np.zeros(nf), np.zeros(nf), []
    for ax in range(3):
        if ax == 0:
            A, B = np.s_[:-1, :, :], np.s_[1:, :, :]
        elif ax == 1:                                   # periodic in y
            A, B = np.s_[:, :, :], (slice(None), (np.arange(ny) + 1) % ny, slice(None))
        else:
            A, B = np.s_[:, :, :-1], np.s_[:, :, 1:]
        ef = 0.5 * (er[A] + er[B])
        ia, ib, fa, fb = idx[A], idx[B], fixed[A], fixed[B]
        m = (ia >= 0) & (ib >= 0)
        rows += [ia[m], ib[m]]
        cols += [ib[m], ia[m]]
        vals += [-ef[m], -ef[m]]
        diag += np.bincount(ia[m], ef[m], nf) + np.bincount(ib[m], ef[m], nf)
        for fr, fx, vf in ((ia, fb, vfix[B]), (ib, fa, vfix[A])):
            mm = (fr >= 0) & fx
            diag += np.bincount(fr[mm], ef[mm], nf)
            rhs += np.bincount(fr[mm], ef[mm] * vf[mm], nf)
        faces.append((A, B, ef))
    M = coo_matrix((np.concatenate(vals + [diag]),
                    (np.concatenate(rows + [np.arange(nf)]),
                     np.concatenate(cols + [np.arange(nf)]))), shape=(nf, nf)).tocsr()
    sol, info = cg(M, rhs, rtol=rtol, maxiter=50000, M=diags(1.0 / diag))
    if info != 0:
        raise RuntimeError(f"CG did not converge ({info})")
    V = vfix.copy()
    V[free] = sol
    q = np.zeros(len(boxes))
    for A, B, ef in faces:
        oa, ob, dv = owner[A], owner[B], V[A] - V[B]
        m = (oa >= 0) & (oa != ob)
        q += np.bincount(oa[m], ef[m] * dv[m], len(boxes))
        m = (ob >= 0) & (oa != ob)
        q -= np.bincount(ob[m], ef[m] * dv[m], len(boxes))
    # a face carries eps0 er dV h (its area h², its length h); per unit length of y: / period
    return EPS0 * q * h / period, {"nodes": nf, "x": (x[0], x[-1]), "z": (z[0], z[-1])}


def finger_cell(name: str):
    """The drawn device of a finger kind: one finger (rfmode 0) or three (rf: the middle
    one has neighbours on both sides, as the LNA's inner fingers)."""
    f = FINGERS[name]
    ng = 1 if f["rfmode"] == 0 else 3
    return mos(f["kind"], f["wf"] * ng, f["l"], ng, **f["mos_kw"]), ng


def unit_cell(name: str) -> dict:
    """The periodic cell of the contacted part of the target finger, read off the drawn
    shapes: the section through the middle contact row of its left column (without Via1 and
    Metal2, whose share comes from the 2.5-D integration), the contacts' y size and pitch.
    Returns {'sec', 'sec_open' (between two contact rows), 'cs', 'pitch', 'rows'}."""
    cell, _ = finger_cell(name)
    sh = shapes(cell)
    gates = gates_of(sh)
    t = len(gates) // 2
    (gx0, gx1), (ya, yb) = gates[t]
    left = sorted(r for r in sh["Cont"] if r[2] <= gx0 + 1e-9 and r[2] > gx0 - 0.2
                  and ya <= r[1] and r[3] <= yb)
    right = sorted(r for r in sh["Cont"] if r[0] >= gx1 - 1e-9 and r[0] < gx1 + 0.2
                   and ya <= r[1] and r[3] <= yb)
    ly = sorted({r[1] for r in left})
    ry = sorted({r[1] for r in right})
    if ly != ry:
        raise ValueError(f"{name}: the contact rows of the two columns are not aligned")
    pitch = round(ly[1] - ly[0], 4)
    cs = round(left[0][3] - left[0][1], 4)
    ym = ly[len(ly) // 2]
    strip = lambda s: tuple(p for p in s if p[1] not in ("Via1", "Metal2"))
    return {"sec": strip(section(sh, ym + cs / 2, gates, t)),
            "sec_open": strip(section(sh, ym + cs + (pitch - cs) / 2, gates, t)),
            "cs": cs, "pitch": pitch, "rows": len(ly), "contacted": len(ly) * pitch,
            "wf": yb - ya}


def solve_unit3d(name: str, h: float, variant: str = "itf", reduced: bool = False) -> dict:
    """{(label, layer): aF/µm} of the periodic contacted cell in 3-D (the contact at
    y 0..cs of each period).  reduced: only the target's two S/D columns, the domain from
    the silicon top to 2.0 µm and between the outer edges of the two diffusions (the grid
    check at h/2)."""
    u = unit_cell(name)
    sec = near(u["sec"]) if reduced else u["sec"]
    rects, keys = _rects(sec, h)
    snap = lambda v: round(round(v / h) * h, 6)
    boxes = []
    for (x0, x1, z0, z1), (lab, layer) in zip(rects, keys):
        y1 = snap(u["cs"]) if layer == "Cont" else u["pitch"]
        boxes.append((x0, x1, 0.0, y1, z0, z1))
    ig = keys.index(("G", "GatPoly"))
    eps = eps_variant(variant, [r for r, k in zip(rects, keys) if k[1] == "GatPoly"])
    if reduced:
        kw = dict(x_span=0.0, z_top=2.0, z_bot=z_of("Activ", h)[1])
    else:
        xmin = min(b[0] for b in boxes)
        kw = dict(x_span=snap(0.3 + (xmin - snap(xmin))), z_top=2.4)
    t = time.time()
    q, info = capacitance3d(boxes, u["pitch"], h, ig, eps=eps, **kw)
    out = _per_part(keys, q, 1e18 / 1e6)
    return {"aF_per_um": out, "nodes": info["nodes"], "seconds": time.time() - t}


def finger_solve(name: str, h: float, variant: str = "itf", cache: dict | None = None) -> dict:
    """2.5-D: the target finger's couplings (aF over its whole channel width) by part, each
    distinct cross-section along the channel solved once in 2-D and weighted by its length."""
    cell, ng = finger_cell(name)
    sh = shapes(cell)
    gates = gates_of(sh)
    target = len(gates) // 2
    (gx0, gx1), (ya, yb) = gates[target]
    ys = sorted({v for layer in LAYERS for r in sh[layer] for v in (r[1], r[3]) if ya < v < yb}
                | {ya, yb})
    cache = cache if cache is not None else {}
    tot, secs = {}, {}
    for y0, y1 in zip(ys[:-1], ys[1:]):
        sec = section(sh, 0.5 * (y0 + y1), gates, target)
        key = (sec, h, variant)
        if key not in cache:
            cache[key] = solve_section(sec, h, variant=variant)
        secs[sec] = secs.get(sec, 0.0) + y1 - y0
        for k, v in cache[key].items():
            tot[k] = tot.get(k, 0.0) + v * (y1 - y0)
    return {"finger": name, "ng": ng, "h": h, "variant": variant, "wf": yb - ya,
            "l": gx1 - gx0, "aF": tot, "sections": len(secs)}


def parts(a: dict) -> dict:
    """Grouped couplings (same unit as a): per side L/R the contact plug, Metal1, Via1 +
    Metal2 and the diffusion surface (outer fringe); the channel (intrinsic, excluded);
    farther pieces; the gate's own capacitance and its share to the substrate."""
    get = lambda lab, layer: a.get((lab, layer), 0.0)
    out = {}
    for side in ("L", "R"):
        out[f"plug_{side}"] = get(side, "Cont")
        out[f"m1_{side}"] = get(side, "Metal1")
        out[f"m2_{side}"] = get(side, "Via1") + get(side, "Metal2")
        out[f"diff_{side}"] = get(side, "Activ")
    out["channel"] = get("ch", "Activ")
    out["other"] = sum(v for (lab, layer), v in a.items() if lab in ("far", "g", "chn"))
    out["self"] = a.get(("self", "GatPoly"), 0.0)
    out["substrate"] = out["self"] - sum(v for k, v in a.items() if k[0] != "self")
    return out


def field_study(hs=(0.01, 0.005), workers: int | None = None) -> dict:
    """Everything of part 2: per finger kind the 2.5-D integration (grid h and h/2), the 3-D
    periodic cell (h; the grid check h vs h/2 on the reduced domain; the dielectric
    variants), the 2-D gap check of the outer fringe (h, h/2, h/4 on the reduced contact
    row and open sections), and the combination per finger."""
    from concurrent.futures import ProcessPoolExecutor
    h0, h1 = hs
    jobs = {}
    # each 3-D solve holds ~1 GB at h = 0.005 µm (reduced domain)
    with ProcessPoolExecutor(workers or min(8, spice.cores())) as ex:
        for name in FINGERS:
            for h in hs:
                jobs[(name, "2.5d", h, "itf")] = ex.submit(finger_solve, name, h, "itf")
            for v in ("oxide", "nitride"):
                jobs[(name, "2.5d", h0, v)] = ex.submit(finger_solve, name, h0, v)
            for v in ("itf", "oxide", "nitride"):
                jobs[(name, "3d", h0, v)] = ex.submit(solve_unit3d, name, h0, v)
            for h in hs:
                jobs[(name, "3d_red", h, "itf")] = ex.submit(solve_unit3d, name, h, "itf", True)
            u = unit_cell(name)
            for which in ("sec", "sec_open"):
                for v in ("itf", "oxide", "nitride"):     # the 3-D cell's own domain
                    jobs[(name, "2dfull_" + which, h0, v)] = ex.submit(
                        solve_section, u[which], h0, 0.3, 2.4, v)
                for h in (h0, h0 / 2, h0 / 4):
                    for v in ("itf", "oxide", "nitride"):
                        jobs[(name, "2d_" + which, h, v)] = ex.submit(
                            solve_section, near(u[which]), h, 0.0, 2.4, v)
        res = {k: f.result() for k, f in jobs.items()}
    out = {}
    for name in FINGERS:
        u = unit_cell(name)
        fill = u["cs"] / u["pitch"]
        r = {"unit": {k: u[k] for k in ("cs", "pitch", "rows", "contacted", "wf")}}
        for h in hs:
            r[f"2.5d_h{h:g}"] = parts(res[(name, "2.5d", h, "itf")]["aF"])
        for v in ("oxide", "nitride"):
            r[f"2.5d_{v}"] = parts(res[(name, "2.5d", h0, v)]["aF"])
        for v in ("itf", "oxide", "nitride"):
            r[f"3d_{v}"] = parts(res[(name, "3d", h0, v)]["aF_per_um"])
            r[f"3d_{v}_seconds"] = res[(name, "3d", h0, v)]["seconds"]
        for h in hs:
            r[f"3d_red_h{h:g}"] = parts(res[(name, "3d_red", h, "itf")]["aF_per_um"])
        # the 2.5-D average of the periodic cell (contact row and open section by their share)
        for v in ("itf", "oxide", "nitride"):
            for h in (h0, h0 / 2, h0 / 4):
                a = parts(res[(name, "2d_sec", h, v)])
                b = parts(res[(name, "2d_sec_open", h, v)])
                r[f"2d_avg_{v}_h{h:g}"] = {k: fill * a[k] + (1 - fill) * b[k] for k in a}
                r[f"2d_row_{v}_h{h:g}"] = a
            a = parts(res[(name, "2dfull_sec", h0, v)])
            b = parts(res[(name, "2dfull_sec_open", h0, v)])
            r[f"2dfull_avg_{v}"] = {k: fill * a[k] + (1 - fill) * b[k] for k in a}
        # per finger: 2.5-D over the whole width + (3-D - 2.5-D) per µm over the contacted
        # length; the outer fringe at the gate oxide (gap h/4 = 2.5 nm) from the 2-D gap check
        comb = {}
        for v in ("itf", "oxide", "nitride"):
            p25 = r["2.5d_h%g" % h0] if v == "itf" else r[f"2.5d_{v}"]
            p3, avg = r[f"3d_{v}"], r[f"2dfull_avg_{v}"]
            coarse, fine = r[f"2d_avg_{v}_h{h0:g}"], r[f"2d_avg_{v}_h{h0 / 4:g}"]
            c = {}
            for side in ("L", "R"):
                for part in ("plug", "m1", "m2"):
                    k = f"{part}_{side}"
                    c[k] = p25[k] + (p3.get(k, 0.0) - avg.get(k, 0.0)) * u["contacted"]
                k = f"diff_{side}"
                c[k] = p25[k] + (p3[k] - avg[k]) * u["contacted"] + (fine[k] - coarse[k]) * u["wf"]
            comb[v] = c
        r["per_finger"] = comb
        out[name] = r
    return out


# =========================================================================== 3. Magic
MAGIC_W2 = {"plain_l0.2": 4.5, "plain_l0.13": 4.5, "rf": 8.38}   # second finger width (µm):
# the slope between the two widths is Magic's capacitance per µm of channel width, without
# the fixed share of the finger's ends (gate extension, gate strap, bus ends); plain fingers
# stay below 5 µm (mos() contacts wider fingers on both ends)


def magic_cell(name: str, ng: int, wf: float):
    """A top cell holding the finger kind's device of ng fingers of width wf, pins on D, G,
    S, B; the RF device (drawn without taps) inside a closed p-tap ring as the LNA draws it
    (0.6 µm away, 0.78 µm wide)."""
    from shuntpeak.layout.array import guard_ring
    from shuntpeak.layout.common import Cell
    f = FINGERS[name]
    tag = f"allow_{name.replace('.', 'p')}_w{wf:g}".replace(".", "p")
    dev = mos(f["kind"], round(wf * ng, 6), f["l"], ng, **f["mos_kw"], name=f"{tag}_dev{ng}")
    top = Cell(f"{tag}_ng{ng}", ports=["D", "G", "S", "B"])
    top.place(dev, 0, 0, inst="X1", nets={p: p for p in dev.ports})
    for p in ("D", "G", "S"):
        top.pin(p, dev.pins[p].metal, dev.pins[p].rect)
    if "B" in dev.pins:
        top.pin("B", dev.pins["B"].metal, dev.pins["B"].rect)
    else:
        ring = guard_ring(top, dev.bbox().grow(0.6).snapped(), "p", "B", width=0.78)
        top.pin("B", "Metal1", ring["m2"][2])
    return top


def magic_parts(run_dir: Path) -> dict:
    """Magic's gate-drain, gate-source, gate-substrate and drain-source capacitance (fF) of
    each finger kind from its capacitance-only run (pex.extract, plain/): of the whole cell;
    of an inner finger (half the difference between n+2 and n fingers); for rfmode 0 of the
    one-finger cell; and per µm of channel width (the slope between two finger widths)."""
    from shuntpeak.verify import pex
    out = {}
    keys = ("GD", "GS", "G_sub", "DS")
    for name, f in FINGERS.items():
        counts = (1, 3) if f["rfmode"] == 0 else (4, 6)
        r = {"counts": counts, "cells": {}, "inner": {}}
        for wf in (f["wf"], MAGIC_W2[name]):
            got = {}
            for ng in counts:
                cell = magic_cell(name, ng, wf)
                d = run_dir / "magic" / cell.name
                res = pex.extract(cell.name, d, cell=cell)
                plain = (d / "plain" / f"{cell.name}.plain.spice").read_text()
                g, c, sub = pex.cap_table(plain, top=cell.name)
                got[ng] = {"GD": c.get(("D", "G"), 0.0), "GS": c.get(("G", "S"), 0.0),
                           "G_sub": g.get("G", 0.0) + c.get(("B", "G"), 0.0),
                           "DS": c.get(("D", "S"), 0.0), "substrate": sub,
                           "couplings": {f"{a}-{b}": v for (a, b), v in c.items()},
                           "ground": g, "netlist": str(res.netlist)}
            n0, n1 = counts
            r["cells"][f"w{wf:g}"] = got
            r["inner"][f"w{wf:g}"] = {k: (got[n1][k] - got[n0][k]) / (n1 - n0) for k in keys}
        w1, w2 = f["wf"], MAGIC_W2[name]
        a, b = r["inner"][f"w{w1:g}"], r["inner"][f"w{w2:g}"]
        r["per_um_inner"] = {k: (b[k] - a[k]) / (w2 - w1) for k in keys}
        if counts[0] == 1:
            a, b = r["cells"][f"w{w1:g}"][1], r["cells"][f"w{w2:g}"][1]
            r["single"] = {k: a[k] for k in keys}
            r["per_um_single"] = {k: (b[k] - a[k]) / (w2 - w1) for k in keys}
        out[name] = r
    return out


def fmt_magic(mg: dict) -> str:
    L = ["| finger | which | C gate-drain (fF) | C gate-source (fF) | C gate-substrate (fF) | "
         "C drain-source (fF) |", "|---|---|---|---|---|---|"]
    for name, r in mg.items():
        w = FINGERS[name]["wf"]
        rows = [("inner finger", r["inner"][f"w{w:g}"], 1.0)]
        if "single" in r:
            rows.append(("one-finger cell", r["single"], 1.0))
            rows.append(("one-finger, per µm of W (aF/µm)", r["per_um_single"], 1000.0))
        rows.append(("inner finger, per µm of W (aF/µm)", r["per_um_inner"], 1000.0))
        for which, d, k in rows:
            fm = ".1f" if k > 1 else ".4f"
            L.append(f"| {name} | {which} | {d['GD'] * k:{fm}} | {d['GS'] * k:{fm}} "
                     f"| {d['G_sub'] * k:{fm}} | {d['DS'] * k:{fm}} |")
    return "\n".join(L)


# =========================================================================== 4. the comparison
# which model row stands for which drawn finger (the PMOS rows share the NMOS geometry)
GEOMETRY = {"plain_l0.2": "plain_l0.2", "plain_l0.13": "plain_l0.13", "rf": "rf",
            "pmos_l0.13": "plain_l0.13", "pmos_rf": "rf"}


def compare(results: dict) -> list:
    """Per model row: every quantity per µm of finger width and per side (aF/µm), and what
    each candidate rule counts of the layout-dependent gate-S/D capacitance against what the
    field solve finds there.

    needed: the field solve's plug + Metal1 + Via1/Metal2 to the gate (over the whole finger,
      per µm), plus, where the kit's pre_layout=0 model has no outer fringe of its own (CFR at
      0 under 5 % of the solved fringe: sg13_lv_nmos rfmode=1, cfrw 1e-18 F), the solved outer
      fringe (gate to the diffusion surface at a 2.5 nm gap) less that CFR.
    rules: A pre_layout=0; B pre_layout=0 + the solved plug; C pre_layout=1 (the kit default);
      D pre_layout=1 less Magic's in-device gate-S/D; E pre_layout=0 + (needed - Magic)."""
    rows = []
    for m in results["model"]["rows"]:
        g = GEOMETRY[m["finger"]]
        fr, mg = results["field"][g], results["magic"][g]
        wf = fr["unit"]["wf"]
        per = lambda c, k: (c[k + "_L"] + c[k + "_R"]) / (2 * wf)
        row = dict(model=m["finger"], kind=m["kind"], rfmode=m["rfmode"], bias=m["bias"],
                   geometry=g, wf=m["wf"], l=m["l"])
        for v in ("itf", "oxide", "nitride"):
            c = fr["per_finger"][v]
            row[f"plug_{v}"] = per(c, "plug")
            row[f"m1m2_{v}"] = per(c, "m1") + per(c, "m2")
            row[f"outer_{v}"] = per(c, "diff")
        row["cfr0"] = 1000 * m["cfr0_Cgg"] / (2 * m["wf"])
        row["cfr1"] = 1000 * m["cfr1_Cgg"] / (2 * m["wf"])
        for p in ("dlq", "lov", "cfr", "all1"):
            row[f"pl_{p}"] = 1000 * (m[f"{p}_Cgs"] + m[f"{p}_Cgd"]) / (2 * m["wf"])
            row[f"pl_{p}_Cgb"] = 1000 * m[f"{p}_Cgb"] / m["wf"]
        pu = mg["per_um_inner"]
        row["magic"] = 1000 * 0.5 * (pu["GD"] + pu["GS"])
        row["magic_gsub"] = 1000 * pu["G_sub"]
        for v in ("itf", "oxide", "nitride"):
            need = row[f"plug_{v}"] + row[f"m1m2_{v}"]
            if row["cfr0"] < 0.05 * row[f"outer_{v}"]:
                need += row[f"outer_{v}"] - row["cfr0"]
            row[f"needed_{v}"] = need
        mag = row["magic"]
        row["rule_A"] = mag
        row["rule_B"] = mag + row["plug_itf"]
        row["rule_C"] = mag + row["pl_all1"]
        row["rule_D"] = row["pl_all1"]
        row["rule_E"] = row["needed_itf"]
        rows.append(row)
    return rows


def fmt_compare(rows: list) -> str:
    L = ["Per µm of finger width and per side (aF/µm). needed: what the field solve finds "
         "that the pre_layout=0 model lacks (ITF; oxide..nitride in brackets). Rules: A "
         "pre_layout=0; B A + the solved plug; C pre_layout=1; D C less Magic's in-device "
         "gate-S/D; E pre_layout=0 + (needed - Magic). Counted/needed - 1 in brackets.",
         "| model | bias | kit CFR at 0 / 1 | allowance 1-0: dlq / lov / cfrw / all | Magic | "
         "plug / M1+M2 / outer fringe | needed | A | B | C | D | E |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        n = r["needed_itf"]
        rel = lambda x: f"{x:.0f} ({x / n - 1:+.0%})"
        L.append(
            f"| {r['model']} ({r['kind']}mos {r['wf']:g}/{r['l']:g}, rfmode {r['rfmode']}) | {r['bias']} "
            f"| {r['cfr0']:.0f} / {r['cfr1']:.0f} "
            f"| {r['pl_dlq']:.0f} / {r['pl_lov']:.0f} / {r['pl_cfr']:.0f} / {r['pl_all1']:.0f} "
            f"| {r['magic']:.1f} | {r['plug_itf']:.1f} / {r['m1m2_itf']:.1f} / {r['outer_itf']:.0f} "
            f"| {n:.0f} ({r['needed_oxide']:.0f}..{r['needed_nitride']:.0f}) "
            f"| {rel(r['rule_A'])} | {rel(r['rule_B'])} | {rel(r['rule_C'])} | {rel(r['rule_D'])} "
            f"| {rel(r['rule_E'])} |")
    return "\n".join(L)


# =========================================================================== tables
def fmt_field(fs: dict, hs) -> str:
    h0, h1 = hs
    L = []
    L.append("Per µm of finger width and per side (aF/µm), ITF dielectrics, grid h = "
             f"{h0:g} µm: the 3-D periodic contacted cell, the 2.5-D average of the same cell "
             "(contact row and open section by their share), the Metal2 strap (2.5-D over the "
             "finger, per µm of width), the outer fringe to the diffusion surface at a 2.5 nm gap")
    L.append("| finger | plug 3-D | M1 3-D | plug + M1 3-D | plug 2.5-D | M1 2.5-D | "
             "Via1 + M2 | outer fringe (gap 2.5 nm) |")
    L.append("|---|---|---|---|---|---|---|---|")
    for name, r in fs.items():
        p3, av = r["3d_itf"], r["2dfull_avg_itf"]
        pf = r["per_finger"]["itf"]
        wf = r["unit"]["wf"]
        side = lambda d, k: 0.5 * (d[k + "_L"] + d[k + "_R"])
        L.append(f"| {name} | {side(p3, 'plug'):.1f} | {side(p3, 'm1'):.1f} "
                 f"| {side(p3, 'plug') + side(p3, 'm1'):.1f} | {side(av, 'plug'):.1f} "
                 f"| {side(av, 'm1'):.1f} | {side(pf, 'm2') / wf:.2f} | {side(pf, 'diff') / wf:.1f} |")
    L.append("")
    L.append("Per finger (aF, both sides, the whole channel width): 2.5-D integration plus the "
             "3-D correction over the contacted length; dielectric variants")
    L.append("| finger | variant | plug | Metal1 | Via1 + M2 | plug + M1 + M2 | per µm (aF/µm) | "
             "outer fringe (2.5 nm) |")
    L.append("|---|---|---|---|---|---|---|---|")
    for name, r in fs.items():
        wf = r["unit"]["wf"]
        for v, c in r["per_finger"].items():
            tot = lambda k: c[k + "_L"] + c[k + "_R"]
            lay = tot("plug") + tot("m1") + tot("m2")
            L.append(f"| {name} | {v} | {tot('plug'):.1f} | {tot('m1'):.1f} | {tot('m2'):.1f} "
                     f"| {lay:.1f} | {lay / wf:.1f} | {tot('diff'):.1f} |")
    L.append("")
    L.append("Grid checks (aF per finger for 2.5-D; aF/µm per side for 3-D and 2-D)")
    L.append("| finger | quantity | h | h/2 | h/4 | change h -> h/2 |")
    L.append("|---|---|---|---|---|---|")
    for name, r in fs.items():
        side = lambda d, k: 0.5 * (d[k + "_L"] + d[k + "_R"])
        for k in ("plug", "m1", "diff"):
            a, b = r[f"2.5d_h{h0:g}"], r[f"2.5d_h{h1:g}"]
            va, vb = a[k + "_L"] + a[k + "_R"], b[k + "_L"] + b[k + "_R"]
            L.append(f"| {name} | 2.5-D {k} (whole finger) | {va:.2f} | {vb:.2f} | | {vb / va - 1:+.2%} |")
        for k in ("plug", "m1", "diff"):
            a, b = r[f"3d_red_h{h0:g}"], r[f"3d_red_h{h1:g}"]
            L.append(f"| {name} | 3-D {k} (reduced domain) | {side(a, k):.2f} | {side(b, k):.2f} | "
                     f"| {side(b, k) / side(a, k) - 1:+.2%} |")
        for k in ("plug", "m1", "diff"):
            vals = [side(r[f"2d_row_itf_h{h:g}"], k) for h in (h0, h0 / 2, h0 / 4)]
            L.append(f"| {name} | 2-D contact row {k} | {vals[0]:.2f} | {vals[1]:.2f} | {vals[2]:.2f} "
                     f"| {vals[1] / vals[0] - 1:+.2%} |")
    return "\n".join(L)


def fmt_model(rows: list) -> str:
    lines = ["| finger | bias | Cgg at 0 (fF) | dlq: ΔCgs / ΔCgd (fF) | lov: ΔCgs / ΔCgd (fF) | "
             "cfrw: ΔCgs / ΔCgd (fF) | all: ΔCgg (fF) | all: ΔCgg per µm (aF/µm) | "
             "model's outer fringe CFR, both sides, at 0 / 1 (fF) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(
            f"| {r['finger']} ({r['kind']}, {r['wf']:g}/{r['l']:g}, rf {r['rfmode']}) | {r['bias']} "
            f"| {r['Cgg0']:.3f} | {r['dlq_Cgs']:.3f} / {r['dlq_Cgd']:.3f} "
            f"| {r['lov_Cgs']:.3f} / {r['lov_Cgd']:.3f} | {r['cfr_Cgs']:.3f} / {r['cfr_Cgd']:.3f} "
            f"| {r['all1_Cgg']:.3f} | {1000 * r['all1_Cgg'] / r['wf']:.0f} "
            f"| {r['cfr0_Cgg']:.3f} / {r['cfr1_Cgg']:.3f} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--part", default="model,field,magic")
    ap.add_argument("--h", default="0.01,0.005", help="grid steps of the field solve (µm)")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    parts = a.part.split(",")
    resf = out / "results.json"
    results = json.loads(resf.read_text()) if resf.exists() else {}
    t0 = time.time()
    if "model" in parts:
        m = model_parts(out / "model")
        results["model"] = {"rows": model_table(m), "check_rel": m["check_rel"], "bias": BIAS}
        print(fmt_model(results["model"]["rows"]))
        print(f"split model vs kit: worst relative difference {m['check_rel']:.1e}")
    if "field" in parts:
        hs = tuple(float(x) for x in a.h.split(","))
        fs = field_study(hs)
        results["field"] = fs
        print(fmt_field(fs, hs))
    if "magic" in parts:
        mg = magic_parts(out)
        results["magic"] = mg
        print(fmt_magic(mg))
    if all(k in results for k in ("model", "field", "magic")):
        results["compare"] = compare(results)
        print(fmt_compare(results["compare"]))
    resf.write_text(json.dumps(results, indent=1, default=str))
    print(f"{time.time() - t0:.0f} s; {resf}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
