"""The MOS layout allowance of an extracted netlist: each gate capacitance counted once.

The kit's MOS models carry an instance parameter `pre_layout` (default 1,
sg13g2_moslv_mod.lib): at 1 they add an allowance for the capacitance a layout will add
(`dlq`, `lov` and, for rfmode=1, the fringe `cfrw`, sg13g2_moslv_parm.lib). An extracted
netlist holds the layout's own wiring capacitance, so the allowance may count it twice.
studies/allowance (README.md there has every table) measured the three pieces on our drawn
fingers: what pre_layout=1 adds (ngspice .op, each part switched alone), what the drawn
finger really has between gate and source/drain (3-D field solve of the contact plugs,
Metal1 and Via1/Metal2 over the diffusions, shuntpeak.fd2d on the kit's ITF stack), and what
Magic writes inside the device (it has no contact-to-gate capacitance):

* rfmode=0 (plain) fingers: pre_layout=1 adds 131–217 aF/µm per side where the drawn finger
  has 59 (3/0.2) or 55 (3/0.13) aF/µm, of which Magic writes 13 / 9: the allowance counts the
  layout 2–4.5 times over. Rule: **pre_layout=0**, plus per finger **C(g,d) = C(g,s) =
  46 aF/µm × w** (the solved plug + Metal1 + Via1/Metal2 less Magic's in-device part: 46.0 at
  L = 0.2 µm, 45.6 at 0.13 µm).
* rfmode=1 NMOS (the LNA's RF devices): at pre_layout=0 the model has almost no outer
  fringe (1 aF/µm per side); the solved outer fringe plus plug is 147–212 aF/µm, and
  pre_layout=1 adds 181–201: within −7…+4 %. Rule: **pre_layout=1**, nothing added.
* Every finger: Magic writes the gate's area over the channel as poly capacitance to what
  lies under it (`defaultareacap allpoly active` of the kit's Magic rules, 87.433 aF/µm²: to
  the substrate for an NMOS; `defaultoverlap allpoly active nwell well`, the same value, to
  the NWell, i.e. the PMOS's body net), which the model's intrinsic charge already holds.
  Rule: the gate net's capacitance to the substrate (NMOS) or to the PMOS's body net is
  reduced by W·L times that value per finger. (Issue 21 found the PMOS half: the bias cell's
  pg drives PMOS gates only, 12.6 fF of gate area against 4.9 fF to the substrate and 24.6 fF
  to vdd; before, a PMOS gate's area was taken from the substrate capacitance.)

* Kit resistors (rppd, rsil, rhigh; resistors_mod.lib): the model's instance parameter
  `postsim` (default 0) is the kit's own switch for a post-layout netlist: at 1 the model
  leaves out the part of each head it expects the extraction to hold (`rz = rzspec/w −
  rqrc/w`, rqrc = 4.5e-6 Ω·m: 9 Ω a head at w = 0.5 µm, the contact and silicided head) and
  the head's area and perimeter capacitance (`ax`, `px`). Magic extracts each head's
  contacts and poly as wiring resistance (15.2 Ω a head at w = 0.5 µm, 1 contact: issue 21),
  so at postsim=0 those heads counted twice. Rule: **postsim=1** on every kit resistor. For
  rsil, whose rqrc is its whole rzspec, postsim=1 leaves the model no head resistance
  (r3_cmc `rc = 0`), and the kit's OSDI r3_cmc does not converge there: the LNA's noise deck
  with the extracted bias cell hung in its transient operating point (and at rc = 0.2 Ω in the
  analysis after it; at 1 Ω and 2 Ω it ran, 3 s). So a model whose rz would fall below
  RZ_KEEP (Ω·m; 2 Ω a head at w = 0.5 µm) also gets `rqrc = rzspec − RZ_KEEP`: the model
  keeps that much of each head (Magic's heads are already 6 Ω above the kit's 9 Ω at that
  width, so this errs the same way, by a third as much again).

`apply` writes the rule into an extracted netlist (verify/flow.py calls it for every block,
after the layout's own hook, which sets rfmode); `violations` checks a netlist against it.
The added capacitors are named `Cpl_<instance>_d` / `_s`: device parasitics, not wiring, so
the interconnect RC corners leave them alone.
"""
from __future__ import annotations

import re
from functools import lru_cache

from .. import pdk
from ..errors import CheckFailed
from .pex import _top_lines as _top, cap_fF, node_base, substrate_net

C_PLUG_AF_PER_UM = 46.0     # aF per µm of finger width, per side (studies/allowance)
PREFIX = "Cpl_"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES = ("rppd", "rsil", "rhigh")
RZ_KEEP = 1e-6              # Ω·m of head resistance left in a resistor model at postsim=1


@lru_cache(maxsize=1)
def res_heads() -> dict:
    """{model: (rzspec, rqrc)} in Ω·m from the kit's resistors_mod.lib."""
    lib = (pdk.kit_dir() / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib").read_text()
    out = {}
    for name in RES:
        body = lib.split(f".subckt {name} ")[1].split(".ends")[0]
        rz = re.search(r"^\+rzspec=([0-9.eE+-]+)", body, re.M)
        rq = re.search(r"^\+rqrc=([0-9.eE+-]+)", body, re.M)
        if not (rz and rq and "postsim" in body):
            raise AllowanceError(f"{name}: no rzspec/rqrc/postsim in the kit's resistors_mod.lib")
        out[name] = (float(rz.group(1)), float(rq.group(1)))
    return out


def res_params(model: str) -> list:
    """The rule's instance parameters for a kit resistor (see the module text)."""
    rzspec, rqrc = res_heads()[model]
    out = ["postsim=1"]
    if rzspec - rqrc < RZ_KEEP:
        out.append(f"rqrc={rzspec - RZ_KEEP:.6g}")
    return out


class AllowanceError(CheckFailed):
    pass


@lru_cache(maxsize=1)
def gate_area_af_per_um2() -> float:
    """The kit's Magic rule for poly over active (the gate area), aF/µm²: the first
    `defaultareacap allpoly active` line of ihp-sg13g2-extract.tech (the typical style)."""
    tech = pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    m = re.search(r"^\s*defaultareacap\s+allpoly\s+active\s+([\d.]+)", tech.read_text(), re.M)
    if not m:
        raise AllowanceError(f"no `defaultareacap allpoly active` line in {tech}")
    return float(m.group(1))


def _um(v: str) -> float:
    v = v.lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v) * 1e6


def _mos(tok: list) -> tuple[str, dict] | None:
    """(model, {param: value}) of a MOS X line, or None."""
    if not tok or tok[0][:1] not in "Xx":
        return None
    model = next((t for t in tok[1:] if t in MOS), None)
    if model is None:
        return None
    return model, {t.split("=")[0].lower(): t.split("=")[1] for t in tok if "=" in t}


def _res(tok: list) -> bool:
    """True for a kit resistor's X line."""
    return bool(tok) and tok[0][:1] in "Xx" and any(t in RES for t in tok[1:] if "=" not in t)


def is_rf(model: str, p: dict) -> bool:
    return model == "sg13_lv_nmos" and p.get("rfmode", "0") in ("1", "1.0")


def apply(text: str, top: str) -> tuple[str, dict]:
    """The netlist with the allowance rule on every MOS of its top subcircuit (see the module
    text). Returns (text, {'rf': n, 'plain': n, 'c_added_fF': .., 'gate_area_fF': {'gate net|net under it': ..}})."""
    lines, i, j = _top(text, top)
    body = lines[i + 1:j]
    out, added = [], []
    n = {"rf": 0, "plain": 0, "res": 0}
    area = {}
    ga = gate_area_af_per_um2() * 1e-3          # fF/µm²
    for ln in body:
        tok = ln.split()
        if _res(tok):
            model = next(t for t in tok[1:] if t in RES)
            tok = [t for t in tok if not t.lower().startswith(("postsim=", "rqrc="))] + res_params(model)
            out.append(" ".join(tok))
            n["res"] += 1
            continue
        m = _mos(tok)
        if m is None or tok[0].startswith(PREFIX):
            out.append(ln)
            continue
        model, p = m
        rf = is_rf(model, p)
        tok = [t for t in tok if not t.lower().startswith("pre_layout=")] + [f"pre_layout={1 if rf else 0}"]
        out.append(" ".join(tok))
        d, g, s = tok[1], tok[2], tok[3]
        w, l = _um(p["w"]), _um(p["l"])
        net = node_base(g).split("__r")[0]      # a route-inductance node <net>__r<k> (LNA hook)
        # what the gate area lies over: the substrate (NMOS) or the PMOS's well (its body net)
        under = None if model.endswith("nmos") else node_base(tok[4])
        area[(net, under)] = area.get((net, under), 0.0) + ga * w * l
        if rf:
            n["rf"] += 1
            continue
        n["plain"] += 1
        c = C_PLUG_AF_PER_UM * 1e-3 * w
        added += [f"{PREFIX}{tok[0]}_d {g} {d} {c:.6g}f", f"{PREFIX}{tok[0]}_s {g} {s} {c:.6g}f"]
    # the gate's area, written by Magic as capacitance to the substrate or the well, is the model's
    sub = substrate_net(text)
    if sub is None:
        raise AllowanceError(f"{top}: no NMOS body net, so no substrate to take the gate area from")
    sub = node_base(sub)
    area = {(g, u or sub): c for (g, u), c in area.items()}
    between = {}
    for k, ln in enumerate(out):
        tok = ln.split()
        if len(tok) >= 4 and tok[0][:1] in "Cc" and not tok[0].startswith(PREFIX):
            a, b = node_base(tok[1]), node_base(tok[2])
            if a != b:
                between.setdefault((a, b), []).append(k)
                between.setdefault((b, a), []).append(k)
    for (net, under), c in sorted(area.items()):
        if net == under:
            continue                    # a gate on the net under it (a dummy): nothing written
        ks = between.get((net, under), [])
        tot = sum(cap_fF(out[k].split()[3]) for k in ks)
        if tot < c:
            what = "the substrate" if under == sub else f"its PMOS well {under}"
            raise AllowanceError(f"{top}: gate net {net} has {tot:.4g} fF to {what}, less "
                                 f"than its gate area's {c:.4g} fF: not an extracted netlist?")
        f = (tot - c) / tot
        for k in ks:
            tok = out[k].split()
            tok[3] = f"{cap_fF(tok[3]) * f:.6g}f"
            out[k] = " ".join(tok)
    area = {f"{g}|{u}": c for (g, u), c in area.items()}
    new = lines[:i + 1] + out + ["* MOS layout allowance (verify/allowance.py): contact plugs, "
                                 "Metal1 and Via1 to the gate of every rfmode=0 finger"] + added + lines[j:]
    return "\n".join(new) + "\n", {**n, "c_added_fF": sum(cap_fF(a.split()[3]) for a in added),
                                   "gate_area_fF": area}


def violations(text: str, top: str) -> list[str]:
    """Every way the netlist's MOS break the rule: a finger without its pre_layout, an RF NMOS
    not at 1 or with allowance capacitors, any other MOS not at 0 or without exactly its two
    capacitors of C_PLUG_AF_PER_UM × w (1e-4 relative) between its gate and drain / source."""
    lines, i, j = _top(text, top)
    caps, out = {}, []
    for ln in lines[i + 1:j]:
        tok = ln.split()
        if tok and tok[0].startswith(PREFIX):
            caps[tok[0]] = (tok[1], tok[2], cap_fF(tok[3]))
    seen = set()
    for ln in lines[i + 1:j]:
        tok = ln.split()
        if _res(tok):
            ps = [t.split("=", 1)[1] for t in tok if t.lower().startswith("postsim=")]
            if ps not in (["1"], ["1.0"]):
                out.append(f"{tok[0]}: kit resistor with postsim={ps[0] if ps else '(kit default 0)'}, rule 1")
            model = next(t for t in tok[1:] if t in RES)
            want = [t for t in res_params(model) if t.startswith("rqrc=")]
            got = [t for t in tok if t.lower().startswith("rqrc=")]
            if want and (not got or abs(float(got[0].split("=")[1]) / float(want[0].split("=")[1]) - 1) > 1e-4):
                out.append(f"{tok[0]}: {model} with {got[0] if got else 'no rqrc'}, rule {want[0]}")
            continue
        m = _mos(tok)
        if m is None:
            continue
        model, p = m
        inst, d, g, s = tok[0], tok[1], tok[2], tok[3]
        want = 1 if is_rf(model, p) else 0
        if p.get("pre_layout") not in (str(want), f"{want}.0"):
            out.append(f"{inst}: pre_layout={p.get('pre_layout', '(kit default 1)')}, rule {want}")
        mine = {k: v for k, v in caps.items() if k in (f"{PREFIX}{inst}_d", f"{PREFIX}{inst}_s")}
        seen |= set(mine)
        if want == 1:
            if mine:
                out.append(f"{inst}: RF NMOS with allowance capacitors {sorted(mine)}")
            continue
        c = C_PLUG_AF_PER_UM * 1e-3 * _um(p["w"])
        for side, node in (("d", d), ("s", s)):
            got = mine.get(f"{PREFIX}{inst}_{side}")
            if got is None:
                out.append(f"{inst}: no gate-{side} allowance capacitor")
            elif {got[0], got[1]} != {g, node} or abs(got[2] / c - 1) > 1e-4:
                out.append(f"{inst}: gate-{side} capacitor {got} is not {c:.6g} fF between {g} and {node}")
    for k in sorted(set(caps) - seen):
        out.append(f"{k}: an allowance capacitor of no MOS")
    return out
