"""Layout of the StrongARM comparator (issue 11), drawn from the simulated netlist.

Every device size comes from `netlist.build().text` (the subcircuit the benches simulate,
rendered from sizing.yaml); the cell's CDL is `verify.cdl.to_cdl` of that same netlist, so
LVS compares the drawing with what is simulated.  Nothing here repeats a size.

Floorplan (bottom to top; x = 0 is the symmetry axis; every row is drawn from its left half
and mirrored with inp<->inn, dip<->din, outp<->outn, sn<->sp, q<->qb and M1<->M2, M3<->M4 ...):

  section A, substrate ring (vss):  tail M0 | input row 1 | input row 2 | latch NMOS M3/M4
  section B, NWell ring (vdd):      reset M9 M7 | M8 M10 | latch PMOS M5/M6
  section L (no ring; the NWell of B continues over the PMOS row, a substrate tie strip on
  top):                             PMOS M12 M20 | M18 M14 (upside down) | NMOS M11 M15 M19 |
                                    M17 M16 M13

* Input pair as a cross-quad: row 1 `D M1 M1 M1 M1 | M2 M2 M2 M2 D`, row 2 `D M2x4 | M1x4 D`
  (D a dummy): M1 and M2 have the same centroid in x and in y, and each row is its own mirror
  image with M1 and M2 exchanged.
* Dummies at the ends of every matched array (input rows, latch NMOS, latch PMOS, reset row):
  gate and outer column on the rail, inner column shared with the array's end column.  They
  are devices: the netlist (comparator.spice.j2) carries them (MD1..MD5); those with every
  terminal on vdd (PMOS rows) are dropped by the kit's LVS extraction and are not listed.
* Cross-coupled pairs mirrored: M3 left / M4 right, M5 left / M6 right, resets mirrored.
* Routing: horizontal Metal2 lanes per row, each holding a pair as mirrored left/right
  segments; vertical Metal3 trunks at mirrored x (clk on the axis).  A net with devices in
  both halves (the cross-quad, the cross-coupled gates) has a trunk in each half, joined by a
  short Metal4 bridge across the axis; the mirror net's bridge runs one pitch above.  Apart
  from these three bridges and the keepers' q/qb lanes, every shape of a pair net has its
  mirror image on the mirror net (tests/test_comparator_layout.py measures it).
* The SR output stage is reached from the latch only through the identical buffers M11-M14,
  in its own rows above the latch; q/qb run on their own mirrored trunks.
* Pins on Metal3 at the block edge: inp, inn, clk and vss at the bottom (inp/inn face the
  integrator), outp, outn, q, qb and vdd at the top.
* Optional devices of the closure study (comparator.spice.j2, each guarded by its sizing key;
  docs/comparator_closure.md): the direct pull-ups M21/M22 (`_logicp`), the NAND output stage
  (`_logic_nand`), the buffered stage with keeper feet (`_logic_feet`), the parallel dip/din
  equaliser in the reset row (`_rst_row`) and the series one in a row of its own (`eq`, one
  island centred on the axis: dip | M23 | eqm | M24 | din). The committed sizing uses none of
  them and is drawn as before.
"""
from __future__ import annotations

from ...layout import array as A
from ...layout import cells, tech
from ...layout.common import Cell, LayoutError, Rect
from ...layout.tech import snap, snap_up
from ...verify import cdl as cdlmod
from . import netlist as nlmod

CELL = "sacomp"            # registry name the --source extracted flow uses (= subckt name)
ALIAS = "comparator"       # the block's name on the command line
SWAP = {"inp": "inn", "inn": "inp", "dip": "din", "din": "dip", "outp": "outn", "outn": "outp",
        "sn": "sp", "sp": "sn", "q": "qb", "qb": "q", "xq": "xqb", "xqb": "xq"}
PIN_METAL = "Metal3"

# Trunk slots: net of the left trunk, slot (x = ±slot·TRUNK_PITCH), rows it joins, pin edge.
# The mirror net's trunk is at +slot.  Nets whose rows do not overlap in y share a slot.
# Every lane holds a pair as mirrored left/right segments, so a net whose devices sit in both
# halves (the cross-quad input pair; the cross-coupled gates) has a trunk in each half, and
# the two are joined by a bridge (BRIDGES) on Metal4 across the axis.
TRUNKS = [
    ("clk", 0, ["tail", "rst"], "bottom"),
    ("tail", 1, ["tail", "in1", "in2"], None),
    ("qb", 1, ["logicp", "logicn"], "top"),
    ("dip", 2, ["in1", "latn", "rst"], None),          # M1 fingers of row 1, M3, M9
    ("outn", 3, ["latn", "latp", "rst", "logicp", "logicn"], "top"),   # drains, buffers
    ("inp", 4, ["in1"], "bottom"),                     # gates of M1 in row 1, the pin
    ("sn", 4, ["logicp", "logicn"], None),
    ("din", 5, ["in2"], None),                         # M2 fingers of row 2 (left half)
    ("outp", 5, ["latn", "latp"], None),               # gates of M3 and M5 (left half)
    ("inn", 6, ["in2"], None),                         # gates of M2 in row 2 (left half)
]
# Bridges: (net, slot of its left trunk, slot of its right trunk, where): the net runs on
# Metal4 from -slot_a to +slot_b, its mirror net from +slot_a to -slot_b one pitch above.
BRIDGES = [
    ("inp", 4, 6, ("between", "in1", "in2")),
    ("dip", 2, 5, ("between", "in2", "latn")),
    ("outn", 3, 5, ("section_gap", "A", "B")),
]
BRIDGE_METAL = "Metal4"
VSS_SLOT, VDD_SLOT = 7, 8
TRUNK_PITCH = 0.65
LANE_PITCH = None          # Metal2 lane pitch (None: minimum width + space)
RING_W, RING_GAP = 0.4, 0.4
FLIP = {"logicp"}          # rows drawn upside down (gate lanes below the Activ)


def trunks_for(devs: dict) -> list:
    """TRUNKS for this netlist: without the dip/din reset (M9/M10) the dip/din trunks end at
    the latch NMOS row."""
    tr = TRUNKS if "M9" in devs or "M23" in devs else \
        [(n, s, [r for r in rows if not (n == "dip" and r == "rst")], e) for n, s, rows, e in TRUNKS]
    if _nand(devs):
        # the NAND output stage has no buffer nets sn/sp
        tr = [t for t in tr if t[0] != "sn"]
    if _eqser(devs):
        # the series equaliser has a row of its own above the reset row: the dip/din trunks
        # end there (not at the reset row, which then holds M7/M8 only), the clock trunk too
        tr = [(n, s, [r for r in rows if r != "rst"] + ["eq"] if n == "dip" else
               rows + ["eq"] if n == "clk" else rows, e) for n, s, rows, e in tr]
    return tr


def _eqser(devs: dict) -> bool:
    """True with the series dip/din equaliser (sizing key `eqser`: M23 dip-eqm, M24 din-eqm)."""
    return "M23" in devs and "eqm" in (devs["M23"].s, devs["M23"].d)


def _nand(devs: dict) -> bool:
    """True for the NAND output stage (comparator.spice.j2, sizing key `nandp`): M11 is the
    pull-down under the keeper (drain xq), not a buffer."""
    return devs["M11"].d == "xq"


def reference():
    """The simulated netlist (shuntpeak.block.Netlist) the layout is drawn from."""
    return nlmod.build()


def devices(text: str, subckt: str = nlmod.SUBCKT) -> dict:
    """Device name (without the X) -> array.Device, from the netlist text.

    A netlist with one instance per finger (`XM1_f1 … XM1_f8`, netlist.expand_fingers) is
    gathered back into devices (total width, finger count); the fingers must agree in nets,
    finger width and length."""
    sub = cdlmod.parse_netlist(text)[subckt]
    out = {}
    for model, p, nets, name in sub["devices"]:
        if model not in cdlmod.MOS_MODELS:
            raise LayoutError(f"{name}: {model} is not a MOS; the comparator layout draws MOS only")
        nm = name[1:] if name[0] in "Xx" else name
        nm = nm.split(nlmod.FINGER)[0]
        d, g, s, b = nets
        kind = "n" if model.endswith("nmos") else "p"
        w, l, ng = round(p["w"] * 1e6, 6), round(p["l"] * 1e6, 6), int(p.get("ng") or 1)
        if nm in out:
            o = out[nm]
            if (o.kind, o.d, o.g, o.s, o.b, o.l) != (kind, d, g, s, b, l) or \
                    abs(o.w / o.ng - w / ng) > 1e-6:
                raise LayoutError(f"{name}: a finger of {nm} unlike the others ({o} vs w={w} l={l} {nets})")
            out[nm] = A.Device(nm, kind, d, g, s, b, round(o.w + w, 6), l, o.ng + ng)
        else:
            out[nm] = A.Device(nm, kind, d, g, s, b, w, l, ng)
    return out


def _half(devs, name, n=None):
    """n fingers (default: half of the device's ng) of a device."""
    ng = devs[name].ng
    n = ng // 2 if n is None else n
    return [name] * n


def row_specs(devs: dict) -> dict:
    """Left halves of every row (device names, A.DUMMY) and their lanes."""
    D = A.DUMMY
    ng_in = devs["M1"].ng
    if ng_in % 4:
        raise LayoutError(f"input pair ng={ng_in}: the cross-quad needs ng divisible by 4")
    h = ng_in // 2
    in1 = [D] + ["M1"] * h          # row 1: D M1..M1 | M2..M2 D
    in2 = [D] + ["M2"] * h          # row 2: D M2..M2 | M1..M1 D
    if devs["M0"].ng % 2:
        raise LayoutError("tail M0 needs an even finger count (mirror-symmetric row)")
    rows = {
        # name: (section, kind, left half, S/D lanes, gate lanes)
        "tail": ("A", "n", _half(devs, "M0"), [["tail"], ["vss"]], [["clk"]]),
        "in1": ("A", "n", in1, [["tail"], ["dip", "din"], ["vss"]], [["inp", "inn"]]),
        "in2": ("A", "n", in2, [["tail"], ["din", "dip"], ["vss"]], [["inn", "inp"]]),
        "latn": ("A", "n", [D] + ["M3"] * devs["M3"].ng + [D],
                 [["dip", "din"], ["outn", "outp"], ["vss"]], [["outp", "outn"]]),
        "latp": ("B", "p", [D] + ["M5"] * devs["M5"].ng,
                 [["outn", "outp"], ["vdd"]], [["outp", "outn"]]),
        "rst": _rst_row(devs),
    }
    if _eqser(devs):
        # one island, its own mirror image: dip | M23 | eqm | M24 | din
        rows["eq"] = ("B", "p", ["M23"] * devs["M23"].ng, [["dip", "din"], ["eqm"]], [["clk"]])
    if _nand(devs):
        rows.update(_logic_nand(devs))
    elif "M27" in devs:
        rows.update(_logic_feet(devs))
    else:
        # output stage: pairs of islands, the left half given outside-in, mirrored
        # (keepers next to the axis: the q/qb cross-connections stay short and local); the
        # keepers' q and qb gate lanes are one empty lane apart: q and qb switch in opposite
        # directions at the end of every decision, so their coupling counts twice (Miller)
        rows["logicp"] = _logicp(devs)
        rows["logicn"] = ("L", "n", _logicn_islands(devs),
                          [["sn", "sp"], ["qb", "q"], ["vss"]],
                          [["outn", "outp"], ["sn", "sp"], ["qb"], [], ["q"]])
    return rows


def _logic_nand(devs: dict) -> dict:
    """Rows of the NAND output stage, each device an island of its own (the left half
    outside-in; the right half its mirror image). PMOS: the pull-up M12 and the balance
    device M25 (both gated by outn) outside, the keeper M18 (gate qb) next to the axis, where
    the qb trunk is. NMOS: the outn-gated foot M11, then the keeper M17 on top of it (xq).
    q and qb are S/D nets of both halves (M12/M18 drain q on the left, M25 is on qb): one
    full-width lane each, q nearer the PMOS Activ and qb nearer the NMOS Activ, an empty lane
    between qb and the PMOS row's vdd rail (beside it qb took 1.4 fF more than q from vdd;
    so drawn q and qb differ by 0.2 fF, Magic); the gates pair up (outn/outp, qb/q)."""
    isl_p = [["M12"] * devs["M12"].ng]
    if "M25" in devs:
        isl_p.append(["M25"] * devs["M25"].ng)
    sd_p = [["q"], ["qb"], [], ["vdd"]]
    if "M29" in devs:
        # the PMOS pull-down of qb (gate outn, drain vss): a vss lane in the PMOS row, tapped
        # by the vss straps (build: ext)
        isl_p.append(["M29"] * devs["M29"].ng)
        sd_p = sd_p + [["vss"]]
    isl_p.append(["M18"] * devs["M18"].ng)
    return {
        "logicp": ("L", "p", isl_p, sd_p, [["outn", "outp"], ["qb", "q"]]),
        "logicn": ("L", "n", [["M11"] * devs["M11"].ng, ["M17"] * devs["M17"].ng],
                   [["xq", "xqb"], ["qb"], ["q"], ["vss"]], [["outn", "outp"], ["qb", "q"]]),
    }


def _logic_feet(devs: dict) -> dict:
    """Rows of the buffered SR stage with direct pull-ups and keeper feet (sizing keys pushp,
    keepf, optional nandd), each device an island of its own, the left half outside-in.
    PMOS: buffer M12 (sn), pull-up M21 (q), balance M25 (qb), keeper M18 (q, gate qb).
    NMOS: buffer M11 (sn), pull-down M15 (qb, gate sn), foot M27 (xq, gate outn), keeper M17
    (q, gate qb, on the foot). q and qb are S/D nets of both halves: full-width lanes, q
    nearer the PMOS Activ and qb nearer the NMOS Activ, an empty lane before the vdd rail."""
    isl_p = [["M12"] * devs["M12"].ng, ["M21"] * devs["M21"].ng]
    if "M25" in devs:
        isl_p.append(["M25"] * devs["M25"].ng)
    isl_p.append(["M18"] * devs["M18"].ng)
    isl_n = [["M11"] * devs["M11"].ng, ["M15"] * devs["M15"].ng, ["M27"] * devs["M27"].ng,
             ["M17"] * devs["M17"].ng]
    return {
        "logicp": ("L", "p", isl_p, [["sn", "sp"], ["q"], ["qb"], [], ["vdd"]],
                   [["outn", "outp"], ["qb", "q"]]),
        "logicn": ("L", "n", isl_n, [["xq", "xqb"], ["sn", "sp"], ["qb"], ["q"], ["vss"]],
                   [["outn", "outp"], ["sn", "sp"], ["qb", "q"]]),
    }


def _logicp(devs: dict):
    """Output-stage PMOS row, left half outside-in. With the direct pull-ups M21/M22 (gate
    outn/outp, drain q/qb) M21 sits between the buffer M12 and the keeper M20: its gate shares
    the buffer's outn lane, and q and qb, drains in both halves, get one full-width lane each."""
    isl = [["M12"] * devs["M12"].ng]
    sd = [["qb", "q"], ["sn", "sp"], ["vdd"]]
    if "M21" in devs:
        isl.append(["M21"] * devs["M21"].ng)
        sd = [["qb"], ["q"], ["sn", "sp"], ["vdd"]]
    isl.append(["M20"] * devs["M20"].ng)
    return ("L", "p", isl, sd, [["outn", "outp"], ["q"], [], ["qb"]])


def _rst_row(devs: dict):
    """The reset row. M9 with an even finger count shares one island with M7 (`D M9.. M7.. |
    M8.. M10.. D`: every end column on vdd, its dummies all-vdd). With an odd count M9 would
    put dip on the dummy's inner column (a PMOS from dip to vdd the netlist does not hold), so
    M9/M10 get islands of their own at the row ends and the M7/M8 array its own pair of
    islands, a dummy at both ends of each half (all-vdd)."""
    D = A.DUMMY
    sd = [["dip", "din"], ["outn", "outp"], ["vdd"]]
    if "M23" in devs and "M9" not in devs and not _eqser(devs):
        # dip/din equaliser M23 (dip -> din) and its mirror M24 (din -> dip) at the row ends;
        # dip and din are S/D nets of both halves: a full-width lane each
        return ("B", "p", [["M23"] * devs["M23"].ng, [D] + ["M7"] * devs["M7"].ng + [D]],
                [["dip"], ["din"], ["outn", "outp"], ["vdd"]], [["clk"]])
    if "M9" not in devs:
        return ("B", "p", [D] + ["M7"] * devs["M7"].ng, [["outn", "outp"], ["vdd"]], [["clk"]])
    if devs["M9"].ng % 2 == 0:
        return ("B", "p", [D] + ["M9"] * devs["M9"].ng + ["M7"] * devs["M7"].ng, sd, [["clk"]])
    return ("B", "p", [["M9"] * devs["M9"].ng, [D] + ["M7"] * devs["M7"].ng + [D]], sd, [["clk"]])


def _logicn_islands(devs: dict) -> list:
    """Output-stage NMOS islands, outside-in: the buffer NMOS M11 shares its diffusion with
    the set pull-down M15 when their fingers are alike, else each has its own island."""
    a, b = devs["M11"], devs["M15"]
    if abs(a.w / a.ng - b.w / b.ng) < 1e-6 and a.l == b.l:
        isl = [["M11"] * a.ng + ["M15"] * b.ng]
    else:
        isl = [["M11"] * a.ng, ["M15"] * b.ng]
    return isl + [["M19"] * devs["M19"].ng]


SECTIONS = {"A": ("p", "vss"), "B": ("n", "vdd")}      # ringed sections: tie kind, net
RAIL = {"n": "vss", "p": "vdd"}
ORDER = ["tail", "in1", "in2", "latn", "rst", "eq", "latp", "logicp", "logicn"]   # rows present


def cell_for(netlist) -> Cell:
    """The layout of `netlist` (the one under check; verify/flow.py draws it): every device
    at the size that netlist gives it (a device whose fingers are wider than the others of
    its island is drawn with them at that width, array.Island), and that netlist as the LVS
    reference."""
    return build(netlist=netlist)


def build(name: str = CELL, netlist=None) -> Cell:
    nl = netlist if netlist is not None else reference()
    devs = devices(nl.text, nl.subckt)
    dswap = A.swap_devices(devs, SWAP)
    specs = row_specs(devs)
    c = A.k()
    tp = TRUNK_PITCH

    def xs(slot):
        return snap(slot * tp)

    # which rows each net's track must stretch to reach (trunk x positions)
    ext = {r: {} for r in specs}
    trunk_list = trunks_for(devs)
    for net, slot, rows, _ in trunk_list:
        for r in rows:
            for n, x in ((net, -xs(slot)), (SWAP.get(net, net), xs(slot))):
                ext[r].setdefault(n, []).append(x)
    for r, spec in specs.items():
        # a vss lane in a PMOS row (the NAND stage's PMOS pull-downs) reaches both vss straps
        if spec[1] == "p" and any("vss" in lane for lane in spec[3]):
            ext[r].setdefault("vss", []).extend([-xs(VSS_SLOT), xs(VSS_SLOT)])

    # --- draw the rows at their own origin -------------------------------------------
    parts = {}
    used = set()
    for rname in [r for r in ORDER if r in specs]:
        sec, kind, left, sdl, gl = specs[rname]
        rail = RAIL[kind]
        if isinstance(left[0], list):          # pairs of islands, outside-in
            pairs = [A.Island.pair(h, devs, SWAP, dswap, rail) for h in left]
            isls = [p[0] for p in pairs] + [p[1] for p in reversed(pairs)]
        else:                                  # one island, its own mirror image
            isls = [A.Island.symmetric(left, devs, SWAP, dswap, rail)]
        parts[rname] = A.row(f"{name}_{rname}", kind, isls, sdl, gl, extend=ext[rname],
                             rail=rail, lane_pitch=LANE_PITCH)
        for isl in isls:
            used.update(f for f in isl.fingers if f != A.DUMMY)
    missing = set(devs) - used - {d for d in devs if d.startswith("MD")}
    if missing:
        raise LayoutError(f"devices not placed: {sorted(missing)}")

    # --- stack rows into sections, sections into the block (from bounding boxes) ---------
    top = Cell(name, ports=list(nl.ports))
    top.info.update(tags=[], tracks={}, rows={}, devices={})
    tw, ring_gap = RING_W, RING_GAP
    sec_gap = snap_up(tech.rule("NW_e") + tech.rule("NW_f") + 0.2)   # ring to ring (NWell edge)
    row_gap = c["space2"]
    half_w = max(max(-A.bbox_of(p).x0, A.bbox_of(p).x1) for p in parts.values())
    half_w = max(half_w, xs(VDD_SLOT) + c["track_w"])
    half_w = snap_up(half_w + ring_gap)
    where = {}                                     # row -> (dy, flip)

    def at(r, rect):
        dy, fl = where[r]
        return A.placed(rect, 0.0, dy, fl)

    def put(r, yy):
        """Place row r with its bounding box bottom at yy; return the next free y."""
        fl = r in FLIP
        bb = A.placed_bbox(parts[r], fl)
        dy = snap(yy - bb.y0)
        A.place_flat(top, parts[r], 0.0, dy, fl)
        where[r] = (dy, fl)
        for dev, x, wd, l in parts[r].info["fingers"]:
            yc = A.placed(Rect(x - l / 2, -wd, x + l / 2, 0), 0.0, dy, fl).cy
            top.info.setdefault("fingers", []).append((dev, x, round(yc, 4), r))
        for dn, v in parts[r].info["devices"].items():
            acc = top.info["devices"].setdefault(dn, [0, 0.0])
            acc[0] += v[0]
            acc[1] = round(acc[1] + v[1], 6)
        return snap(bb.y1 + dy + row_gap)

    def rail_to(r, net, x0, x1):
        for t in parts[r].info["tracks"].get(net, []):
            t2 = at(r, t)
            ext_r = A.tag(top, net, "Metal2", Rect(x0, t2.y0, x1, t2.y1))
            top.info["tracks"].setdefault(net, []).append(ext_r)

    y = 0.0
    rings = {}
    for sec in ("A", "B"):
        rows = [r for r in ORDER if r in specs and specs[r][0] == sec]
        y_in0 = snap(y + tw)                         # inner edge of the ring's bottom side
        yy = snap(y_in0 + ring_gap)
        for r in rows:
            yy = put(r, yy)
        y_in1 = snap(yy - row_gap + ring_gap)
        kind, net = SECTIONS[sec]
        inner = Rect(-half_w, y_in0, half_w, y_in1)
        rg = A.guard_ring(top, inner, kind, net, tw)
        rings[sec] = rg
        if kind == "n":
            top.rect("NWell", rg["outer"].grow(tech.rule("NW_e")))
        # rail tracks of the rows run into the ring's sides
        for r in rows:
            rail_to(r, net, rg["m2"][2].x0, rg["m2"][3].x1)
        y = snap(rg["outer"].y1 + sec_gap)
    # section L (output stage): the PMOS row upside down in the NWell of section B (whose
    # ring's top side is its well tie), the NMOS row above it, a substrate tie strip on top;
    # the S/D lanes of both rows (sn/sp, q/qb) face each other across the NWell edge
    ob = rings["B"]["outer"]
    yy = snap(ob.y1 + ring_gap)
    yy = put("logicp", yy)
    lp = [at("logicp", a) for a in parts["logicp"].info["activ"]]
    nw_top = snap_up(max(a.y1 for a in lp) + max(tech.rule("NW_c"), tech.rule("pSD_c") + 0.1))
    top.rect("NWell", Rect(ob.x0 - tech.rule("NW_e"), ob.y1, ob.x1 + tech.rule("NW_e"), nw_top))
    # the NMOS row's Activ keeps NW.d from the well
    ln_act = min(a.y0 for a in parts["logicn"].info["activ"])
    bbn = A.placed_bbox(parts["logicn"], "logicn" in FLIP)
    yy = max(yy, snap_up(nw_top + tech.rule("NW_d") + 0.1 - ln_act + bbn.y0))
    yy = put("logicn", yy)
    rail_to("logicp", "vdd", ob.x0, ob.x1)
    rail_to("logicn", "vss", ob.x0, ob.x1)
    strip = A.tap_strip(top, Rect(ob.x0, yy - row_gap + ring_gap,
                                  ob.x1, snap(yy - row_gap + ring_gap + tw)), "p", "vss")
    top.info["rows"] = where
    # pins end at the block's edge: the pSD around the substrate ties is the outermost layer
    y_bot = snap(rings["A"]["outer"].y0 - tech.rule("pSD_c1"))
    y_top = snap(strip.y1 + snap(A.k()["cc"] - A.k()["m1e"]) + tech.rule("pSD_c1"))

    # --- trunks ------------------------------------------------------------------------------
    def row_track_ys(net, rows, x):
        ys = []
        for r in rows:
            for t in parts[r].info["tracks"].get(net, []):
                if t.x0 <= x <= t.x1:
                    ys.append(snap(at(r, t).cy))
        if not ys:
            raise LayoutError(f"trunk {net} at x={x}: no track in rows {rows}")
        return ys

    m = c["vhalf"] + c["vne"]
    # bridges: y of each Metal4 pair, and the trunk ends they add
    bridge_ys = {}
    bridges = []
    for net, sa, sb, loc in BRIDGES:
        if loc[0] == "between":
            lo = A.placed_bbox(parts[loc[1]], loc[1] in FLIP).y1 + where[loc[1]][0]
            hi = A.placed_bbox(parts[loc[2]], loc[2] in FLIP).y0 + where[loc[2]][0]
        else:
            lo, hi = rings[loc[1]]["outer"].y1, rings[loc[2]]["outer"].y0
        yc = (lo + hi) / 2
        y1, y2 = snap(yc - c["pitch2"] / 2), snap(yc + c["pitch2"] / 2)
        mir = SWAP.get(net, net)
        for n, x, yb in ((net, -xs(sa), y1), (net, xs(sb), y1), (mir, xs(sa), y2), (mir, -xs(sb), y2)):
            bridge_ys.setdefault((n, x), []).append(yb)
        bridges += [(net, -xs(sa), xs(sb), y1), (mir, -xs(sb), xs(sa), y2)]

    trunks = {}
    for net, slot, rows, edge in trunk_list:
        sides = [(net, -xs(slot))] if slot == 0 else \
            [(net, -xs(slot)), (SWAP.get(net, net), xs(slot))]
        # both trunks of a pair span the union of their tracks (and bridges): equal lengths
        ys = [y for n, x in sides for y in row_track_ys(n, rows, x) + bridge_ys.get((n, x), [])]
        for n, x in sides:
            y0, y1 = min(ys) - m, max(ys) + m
            if edge == "bottom":
                y0 = y_bot
            elif edge == "top":
                y1 = y_top
            trunks[(n, x)] = A.trunk(top, n, x, y0, y1)
            if edge:
                py0, py1 = (y_bot, y_bot + 0.6) if edge == "bottom" else (y_top - 0.6, y_top)
                r = trunks[(n, x)]
                top.pin(n, PIN_METAL, Rect(r.x0, py0, r.x1, py1))
    # bridges on Metal4 with Via3 onto the two trunks they join
    cut = tech.CUTS[tech.METALS.index(BRIDGE_METAL) - 1]
    vh = snap(tech.cut_rules(cut)["size"] / 2)
    for net, xa, xb, yb in bridges:
        for x in (xa, xb):
            t = trunks.get((net, x))
            if t is None or not (t.y0 + m - 1e-9 <= yb <= t.y1 - m + 1e-9):
                raise LayoutError(f"bridge {net} at y={yb}: no trunk of {net} at x={x} there")
            A.tag(top, net, cut, Rect(x - vh, yb - vh, x + vh, yb + vh))
        A.tag(top, net, BRIDGE_METAL, Rect(xa - m, yb - c["track_w"] / 2, xb + m,
                                           yb + c["track_w"] / 2))
    top.info["bridges"] = bridges
    # trunks sharing a slot must not meet
    by_x = {}
    for key, r in trunks.items():
        by_x.setdefault(key[1], []).append((r.y0, r.y1, key[0]))
    for x, lst in by_x.items():
        lst.sort()
        for (a0, a1, na), (b0, b1, nb) in zip(lst, lst[1:]):
            if b0 - a1 < tech.metal_rules("Metal3")["space"] - 1e-9:
                raise LayoutError(f"trunks {na} and {nb} at x={x} overlap")
    # power straps: vss joins ring A and the top tie strip, vdd ring B to the top edge
    for sgn in (-1, 1):
        xv = sgn * xs(VSS_SLOT)
        trunks[("vss", xv)] = A.trunk(top, "vss", xv, y_bot, y_top)
        xd = sgn * xs(VDD_SLOT)
        trunks[("vdd", xd)] = A.trunk(top, "vdd", xd, rings["B"]["outer"].y0, y_top)
    rv = trunks[("vss", -xs(VSS_SLOT))]
    top.pin("vss", PIN_METAL, Rect(rv.x0, y_bot, rv.x1, y_bot + 0.6))
    rd = trunks[("vdd", xs(VDD_SLOT))]
    top.pin("vdd", PIN_METAL, Rect(rd.x0, y_top - 0.6, rd.x1, y_top))

    # CDL: the simulated netlist itself (verify.cdl.to_cdl), device lines only
    text = cdlmod.to_cdl(nl)
    top.cdl_lines = [ln for ln in text.splitlines()
                     if ln and not ln.startswith(("*", ".SUBCKT", ".ENDS"))]
    top.info["rings"] = rings
    top.info["trunks"] = trunks
    top.info["netlist_devices"] = devs
    top.info["area_um2"] = None
    bb = top.bbox()
    top.info["bbox"] = bb
    top.info["area_um2"] = round(bb.w * bb.h, 3)
    return top


cells.register(CELL, build)
cells.register(ALIAS, lambda: build(name=ALIAS))
