"""SG13G2 technology data for the layout generators, read from the kit's own files.

* GDS layer numbers: the kit DRC deck's layer definitions
  (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc, ``name_purpose = get_polygons(L, D)``).
* Rule values: ``drc_rules`` of libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
  (the same table the DRC deck reads), and ``techParams`` of sg13g2_tech.json for the few
  PCell parameters that are not DRC rules (metal over contact on resistor heads, device
  minimum sizes).  Nothing here is typed by hand: a missing key is an error.
"""
from __future__ import annotations

import json
import math
import re
from functools import lru_cache

from .. import pdk


def _pycell_dir():
    return pdk.klayout_tech_dir() / "python" / "sg13g2_pycell_lib"


@lru_cache(maxsize=None)
def rules() -> dict:
    d = json.loads((_pycell_dir() / "sg13g2_tech_mod.json").read_text())
    return dict(d["drc_rules"])


@lru_cache(maxsize=None)
def tech_params() -> dict:
    d = json.loads((_pycell_dir() / "sg13g2_tech.json").read_text())
    return dict(d["techParams"])


def rule(name: str) -> float:
    """A DRC rule value in µm (or µm², or a count), e.g. rule('Cnt_a') = Cont width."""
    r = rules()
    if name not in r:
        raise KeyError(f"rule {name!r} not in the kit's drc_rules table")
    return r[name]


def param(name: str):
    """A kit techParam; values given as '0.50u' strings are returned in µm."""
    v = tech_params()[name]
    if isinstance(v, str):
        m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munpf]?)\s*", v)
        if m:
            scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}[m.group(2)]
            return float(m.group(1)) * scale
    return v


@lru_cache(maxsize=None)
def _deck_layers() -> dict:
    text = (pdk.klayout_tech_dir() / "tech" / "drc" / "rule_decks" / "layers_def.drc").read_text()
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M):
        out[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    return out


# Our layer names -> the DRC deck's layer variable prefix.
_NAMES = {
    "Activ": "activ", "GatPoly": "gatpoly", "Cont": "cont", "nSD": "nsd", "pSD": "psd",
    "NWell": "nwell", "ThickGateOx": "thickgateox", "SalBlock": "salblock",
    "EXTBlock": "extblock", "PolyRes": "polyres", "RES": "res",
    "Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4",
    "Metal5": "metal5", "Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4",
    "TopVia1": "topvia1", "TopMetal1": "topmetal1", "TopVia2": "topvia2",
    "TopMetal2": "topmetal2", "MIM": "mim", "Vmim": "vmim", "IND": "ind", "TEXT": "text",
    "Substrate": "substrate", "PWell": "pwell", "NoRCX": "norcx",
}
_PURPOSES = {"drw": "drw", "pin": "pin", "text": "text", "block": "block", "nofill": "nofill"}


def layer(name: str, purpose: str = "drw") -> tuple[int, int]:
    """(GDS layer, datatype) of a kit layer, e.g. layer('Metal1', 'pin') = (8, 2)."""
    key = f"{_NAMES[name]}_{_PURPOSES[purpose]}"
    d = _deck_layers()
    if key not in d:
        raise KeyError(f"layer {name}/{purpose} ({key}) not defined in the kit DRC deck")
    return d[key]


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# The cut between METALS[i] and METALS[i+1].
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def grid() -> float:
    return rule("grid")


def snap(x: float) -> float:
    """Nearest grid point."""
    g = grid()
    return round(round(x / g) * g, 6)


def snap_up(x: float) -> float:
    g = grid()
    return round(math.ceil(x / g - 1e-6) * g, 6)


def snap_down(x: float) -> float:
    g = grid()
    return round(math.floor(x / g + 1e-6) * g, 6)


def on_grid(x: float) -> bool:
    g = grid()
    return abs(x / g - round(x / g)) < 1e-6


def metal_rules(m: str) -> dict:
    """width, space, min area of a metal."""
    if m == "Metal1":
        return {"width": rule("M1_a"), "space": rule("M1_b"), "area": rule("M1_d"),
                "wide_space": rule("M1_e"), "wide_w": rule("M1_e_w")}
    if m in ("Metal2", "Metal3", "Metal4", "Metal5"):
        return {"width": rule("Mn_a"), "space": rule("Mn_b"), "area": rule("Mn_d"),
                "wide_space": rule("Mn_e"), "wide_w": rule("Mn_e_w")}
    if m == "TopMetal1":
        return {"width": rule("TM1_a"), "space": rule("TM1_b"), "area": 0.0,
                "wide_space": rule("TM1_b"), "wide_w": 1e9}
    if m == "TopMetal2":
        return {"width": rule("TM2_a"), "space": rule("TM2_b"), "area": 0.0,
                "wide_space": rule("TM2_b"), "wide_w": 1e9}
    raise KeyError(m)


def cut_rules(cut: str) -> dict:
    """size, space, space in big arrays (and the array size beyond which it applies),
    enclosure by the metal below / above: (side, endcap)."""
    if cut == "Cont":
        return {"size": rule("Cnt_a"), "space": rule("Cnt_b"), "space_array": rule("Cnt_b1"),
                "array_nr": rule("Cnt_b1_nr"), "enc_above": (rule("M1_c"), rule("M1_c1"))}
    if cut == "Via1":
        return {"size": rule("V1_a"), "space": rule("V1_b"), "space_array": rule("V1_b1"),
                "array_nr": rule("V1_b1_nr"), "enc_below": (rule("V1_c"), rule("V1_c1")),
                "enc_above": (rule("Vn_c"), rule("Vn_c1"))}
    if cut in ("Via2", "Via3", "Via4"):
        return {"size": rule("Vn_a"), "space": rule("Vn_b"), "space_array": rule("Vn_b1"),
                "array_nr": rule("Vn_b1_nr"), "enc_below": (rule("Vn_c"), rule("Vn_c1")),
                "enc_above": (rule("Vn_c"), rule("Vn_c1"))}
    if cut == "TopVia1":
        return {"size": rule("TV1_a"), "space": rule("TV1_b"), "space_array": rule("TV1_b"),
                "array_nr": 10**9, "enc_below": (rule("TV1_c"), rule("TV1_c")),
                "enc_above": (rule("TV1_d"), rule("TV1_d"))}
    if cut == "TopVia2":
        return {"size": rule("TV2_a"), "space": rule("TV2_b"), "space_array": rule("TV2_b"),
                "array_nr": 10**9, "enc_below": (rule("TV2_c"), rule("TV2_c")),
                "enc_above": (rule("TV2_d"), rule("TV2_d"))}
    raise KeyError(cut)
