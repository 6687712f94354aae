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
* Every finger: Magic writes the gate's area over the channel as poly capacitance to the
  substrate (`defaultareacap allpoly active` of the kit's Magic rules, 87.433 aF/µm²),
  which the model's intrinsic charge already holds. Rule: the gate net's capacitance to the
  substrate is reduced by W·L times that value per finger.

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


def is_rf(model: str, p: dict) -> bool:
    return model == "sg13_lv_nmos" and p.get("rfmode", "0") in ("1", "1.0")


def apply(text: str, top: str) -> tuple[str, dict]:
    """The netlist with the allowance rule on every MOS of its top subcircuit (see the module
    text). Returns (text, {'rf': n, 'plain': n, 'c_added_fF': .., 'gate_area_fF': {net: ..}})."""
    lines, i, j = _top(text, top)
    body = lines[i + 1:j]
    out, added = [], []
    n = {"rf": 0, "plain": 0}
    area = {}
    ga = gate_area_af_per_um2() * 1e-3          # fF/µm²
    for ln in body:
        tok = ln.split()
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
        area[net] = area.get(net, 0.0) + ga * w * l
        if rf:
            n["rf"] += 1
            continue
        n["plain"] += 1
        c = C_PLUG_AF_PER_UM * 1e-3 * w
        added += [f"{PREFIX}{tok[0]}_d {g} {d} {c:.6g}f", f"{PREFIX}{tok[0]}_s {g} {s} {c:.6g}f"]
    # the gate's area, written by Magic as capacitance to the substrate, is the model's
    sub = substrate_net(text)
    if sub is None:
        raise AllowanceError(f"{top}: no NMOS body net, so no substrate to take the gate area from")
    sub = node_base(sub)
    ground = {}
    for k, ln in enumerate(out):
        tok = ln.split()
        if len(tok) >= 4 and tok[0][:1] in "Cc" and not tok[0].startswith(PREFIX):
            a, b = node_base(tok[1]), node_base(tok[2])
            if sub in (a, b) and a != b:
                ground.setdefault(b if a == sub else a, []).append(k)
    for net, c in sorted(area.items()):
        if net == sub:
            continue                    # a gate on the substrate net (a dummy): nothing written
        ks = ground.get(net, [])
        tot = sum(cap_fF(out[k].split()[3]) for k in ks)
        if tot < c:
            raise AllowanceError(f"{top}: gate net {net} has {tot:.4g} fF to the substrate, less "
                                 f"than its gate area's {c:.4g} fF: not an extracted netlist?")
        f = (tot - c) / tot
        for k in ks:
            tok = out[k].split()
            tok[3] = f"{cap_fF(tok[3]) * f:.6g}f"
            out[k] = " ".join(tok)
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
