"""SPICE/CDL text: one reader for every module, and the simulated netlist as the CDL that the
kit's LVS deck compares against.

`to_cdl(netlist)` turns a block's simulated subcircuit (the text the benches run) into the
reference netlist of LVS, element by element:

* X-calls of sg13_lv_nmos/pmos become M lines (w, l, ng, m kept, and rfmode=1 where the
  simulation runs the RF model: the kit LVS extracts a MOS inside its RF p-tap ring as rfmode=1
  and compares the flag; mismatch flags are simulation options, not layout);
* rppd/rsil become R lines (w, l) and cap_cmim C lines (w, l);
* dantenna/dpantenna (antenna diodes) become D lines (w, l);
* X-calls of a spiral's lumped model become calls of a subcircuit holding the kit's `inductor`
  line (w, s, d, nr_r) from the Spiral object that wrote the model (the layout's spiral cell);
* the spiral model subcircuits themselves are left out (the layout holds a drawn spiral).

Anything else inside the block (an ideal element, an unknown subcircuit) is refused: a block
that LVS can sign off holds kit devices and drawn spirals only.
"""
from __future__ import annotations

import re

from ..errors import UsageError

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES_MODELS = ("rppd", "rsil", "rhigh")
CAP_MODELS = ("cap_cmim",)
SIM_ONLY = {"mm_ok", "trise", "dtemp"}
DIODE_MODELS = ("dantenna", "dpantenna")


def spice_lines(text: str) -> list:
    """Logical lines of a SPICE/CDL text: continuations joined, comments and blanks dropped."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def num(v: str) -> float | None:
    """A SPICE number with an optional scale suffix (1.5u, 2meg, 3e-6); None if not one."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", v.strip().lower())
    if not m:
        return None
    try:
        return float(m.group(1)) * _SCALE[m.group(2)]
    except ValueError:
        return None


def params(tokens) -> dict:
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def parse_netlist(text: str) -> dict:
    """{subckt: {'ports': [...], 'devices': [(model, {param: value}, nets, name)]}}."""
    subs, cur = {}, None
    for ln in spice_lines(text):
        tok = ln.split()
        kw = tok[0].upper()
        if kw == ".SUBCKT":
            cur = subs.setdefault(tok[1], {"ports": [t for t in tok[2:] if "=" not in t],
                                           "devices": []})
        elif kw.startswith(".ENDS"):
            cur = None
        elif cur is not None and kw[0] in "MRCLQDX":
            p = {k: num(v) for k, v in params(tok).items()}
            plain = [t for t in tok[1:] if "=" not in t]
            cur["devices"].append((plain[-1], p, plain[:-1], tok[0]))
    return subs


def _fmt_um(x: float) -> str:
    return f"{x:.6g}u"


def to_cdl(netlist) -> str:
    """The LVS reference of a shuntpeak.block.Netlist (see the module docstring)."""
    spirals = {sp.subckt_name: sp for sp in netlist.spirals.values()}
    subs = parse_netlist(netlist.text)
    if netlist.subckt not in subs:
        raise UsageError(f"netlist has no .subckt {netlist.subckt}")
    top = subs[netlist.subckt]
    lines = ["* CDL of the simulated netlist (shuntpeak.verify.cdl.to_cdl)"]
    for sp in spirals.values():
        lines += [f".SUBCKT {sp.subckt_name} LA LB sub", sp.cdl("L1", "LA", "LB", "sub"), ".ENDS"]
    lines.append(f".SUBCKT {netlist.subckt} {' '.join(top['ports'])}")
    raw = {}
    for ln in spice_lines(netlist.text):
        raw.setdefault(ln.split()[0], ln)
    for model, p, nets, name in top["devices"]:
        base = name[1:] if name[0] in "Xx" else name
        p_raw = params(raw[name].split()) if name in raw else {}
        if model in MOS_MODELS:
            keep = {k: v for k, v in p_raw.items() if k not in SIM_ONLY}
            ng, m = keep.get("ng", "1"), keep.get("m", "1")
            rf = " rfmode=1" if keep.get("rfmode", "0").strip() == "1" else ""
            lines.append(f"M{base} {' '.join(nets)} {model} W={_fmt_um(p['w'] * 1e6)} "
                         f"L={_fmt_um(p['l'] * 1e6)} ng={ng} m={m}{rf}")
        elif model in RES_MODELS:
            lines.append(f"R{base} {' '.join(nets)} {model} w={_fmt_um(p['w'] * 1e6)} "
                         f"l={_fmt_um(p['l'] * 1e6)}")
        elif model in CAP_MODELS:
            lines.append(f"C{base} {' '.join(nets)} {model} w={_fmt_um(p['w'] * 1e6)} "
                         f"l={_fmt_um(p['l'] * 1e6)}")
        elif model in DIODE_MODELS:
            lines.append(f"D{base} {' '.join(nets)} {model} w={_fmt_um(p['w'] * 1e6)} "
                         f"l={_fmt_um(p['l'] * 1e6)}")
        elif model in spirals:
            lines.append(f"X{base} {' '.join(nets)} {model}")
        else:
            raise UsageError(f"{netlist.subckt}: element {name} ({model}) is neither a kit device "
                             "nor a drawn spiral; it cannot be laid out or compared by LVS")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
