"""Layout of the shared bias cell (issue 21), drawn from the netlist the benches simulate.

Every device comes from `netlist.devices()` (name, model, nets, w, l, ng, m; resistors per
segment), the same list the template writes the simulated subcircuit from; the LVS reference
is `verify.cdl.to_cdl` of that netlist. Nothing here repeats a size.

Floorplan (FLOORPLAN, bottom to top; every array drawn about the block's axis x = 0):

  N  substrate guard ring (gnd): core array, 2 rows  | NMOS row MNC2 MNB MSB MSC
  R  resistors: Rt and Rs in one chain (Rcore), Rc, Rf; each array with a dummy segment at
     both ends (tied to its ptap columns)
  P  NWell, well-tie ring (vdd): PMOS mirror array, 2 rows | MSP
  C  Co Cf (MIM), each with its via stacks to Metal4

* Core MN1 / MN2 (1 : 4, L = 4 µm): both rows `D | MN2×8 | MN1×4 | MN2×8 | D` (islands, the
  MN2 fingers share their source ns): each row is its own mirror image about x = 0 and the
  two rows are equal, so MN1 and MN2 have one centroid. D: dummy fingers (gate and outer
  diffusion on gnd, inner diffusion MN2's ns), in the netlist as MDN.
* PMOS mirror (all sources on vdd, one island per row): units are drain-sharing finger
  pairs (S D S). MP1, MP2, MP3, MPL, MPSQ and MPIN fill two rows (`pmos_rows`): each row is
  its own mirror image about x = 0 (every device's x centroid on the axis); MP1 and MP2 (the
  core's 1:1 mirror) in one row, their pairs next to the axis; a device with an odd number of
  pairs holds a row's centre pair. A dummy finger at each row end (every terminal on vdd: the
  kit's LVS purges it, so the netlist does not list it).
* Routing: each array row has Metal2 lanes (one per net); every net is one maze route tree on
  Metal3/Metal4 between its landings (tracks, resistor heads, MIM stacks), ROUTE_W wide.
* Pins on Metal4 at the block edge, facing their consumers: ilna west (the LNA), isq and iint
  east (the squarer and the integrator downstream), vdd north, gnd south.

The layout draws the netlist it is given (`cell_for(netlist)`: verify/flow.py draws the one
under check). The planted faults are patches kept with the tests (tests/faults/bias/), applied
to a copy of the tree.
"""
from __future__ import annotations

from dataclasses import replace

from ...layout import array as A
from ...layout import cells, tech
from ...layout import floorplan as F
from ...layout.cap import cmim
from ...layout.common import Cell, LayoutError, Rect
from ...layout.res import chain
from ...layout import route as rt
from ...layout.tech import snap, snap_up
from ...verify import cdl as cdlmod
from . import netlist as nlmod

CELL = "bias"
PIN_METAL = "Metal4"
PINS = {"ilna": "west", "isq": "east", "iint": "east", "vdd": "north", "gnd": "south"}
LANE_PITCH = 0.5
# landings per Metal2 track of the nets that carry DC current along it: MN2's sources (in series
# with Rs + Rt: each 30 Ω there moves ilna by 1.4 % at tt, extracted) and the supplies
SPLIT = {"ns": 3, "gnd": 3, "vdd": 3}
SPLIT_MIN = 4.0         # µm of track per landing at least
# wider routes: MN2's sources to Rs (the route is in series with Rs + Rt: 44 Ω of single vias
# and 0.3 µm wire there lowered ilna by 1.3 % at tt)
WIDTHS = {"ns": 1.0}
RAIL = {"n": "gnd", "p": "vdd"}
ROUTE_ORDER = ["ns", "a2", "n1", "pg", "vcn", "nb", "x", "pgf", "ilna", "isq", "iint",
               "gnd", "vdd"]
FLOORPLAN = F.Floorplan(sections=[
    F.Section("N", rows=[["core_a"], ["core_b"], ["naux"]], ring=("p", "gnd")),
    F.Section("R", rows=[["Rcore", "Rc", "Rf"]], gap=3.0),
    F.Section("P", rows=[["pmir_a"], ["pmir_b"], ["paux"]], ring=("n", "vdd")),
    F.Section("C", rows=[["Co", "Cf"]], gap=4.0),
], keepout_parts=["Co", "Cf"])
# the PMOS mirror's pairs: the core mirror first (one row, next to the axis), then outwards
PAIR_ORDER = ["MP2", "MP1", "MP3", "MPL", "MPSQ", "MPIN"]


def reference():
    return nlmod.build()


def array_devices(devs: dict) -> dict:
    """name -> array.Device (total width, finger count ng·m) of the MOS of the device list."""
    out = {}
    for name, ds in devs.items():
        d = ds[0]
        if not d.model.startswith("sg13_lv_"):
            continue
        dn, g, s, b = d.nets
        out[name] = A.Device(name, "n" if d.model.endswith("nmos") else "p", dn, g, s, b,
                             round(d.w * d.m, 6), d.l, d.ng * d.m)
    return out


def core_rows(ad: dict) -> list:
    """Finger sequences (islands) of the two core rows: D | MN2×k | MN1×j | MN2×k | D."""
    n1, n2, nd = ad["MN1"].ng, ad["MN2"].ng, ad["MDN"].ng
    if n1 % 4 or n2 % 4 or nd != 4:
        raise LayoutError(f"core array: MN1 {n1} and MN2 {n2} fingers must split in 4 (two rows, "
                          f"two halves, drain-sharing pairs), MDN {nd} must be 4 (two row ends)")
    D = A.DUMMY
    half = ["MN2"] * (n2 // 4)
    return [[[D] + half, ["MN1"] * (n1 // 2), half + [D]] for _ in range(2)]


def pmos_rows(ad: dict) -> list:
    """Two rows of drain-sharing pairs, each its own mirror image about x = 0 (module doc).
    Returns [row a pairs, row b pairs] as lists of device names (one name per pair)."""
    pairs = {}
    for n in PAIR_ORDER:
        if ad[n].ng % 2:
            raise LayoutError(f"{n}: {ad[n].ng} fingers do not make drain-sharing pairs")
        pairs[n] = ad[n].ng // 2
    centres = [n for n in PAIR_ORDER if pairs[n] % 2]
    if len(centres) > 2:
        raise LayoutError(f"{centres}: more devices with an odd pair count than rows")
    halves = [[], []]          # pairs of one half of each row, from the axis outwards
    cnt = [[0] * len(PAIR_ORDER) for _ in range(2)]
    # the core mirror's couples in row a, next to the axis; MP3 in row b
    for n in PAIR_ORDER:
        couples = pairs[n] // 2
        for k in range(couples):
            if n in ("MP1", "MP2"):
                r = 0
            elif n == "MP3":
                r = 1
            else:
                la = len(halves[0]) + (1 if len(centres) > 0 else 0) / 2
                lb = len(halves[1]) + (1 if len(centres) > 1 else 0) / 2
                i = PAIR_ORDER.index(n)
                r = 0 if (la, cnt[0][i]) < (lb, cnt[1][i]) else 1
            halves[r].append(n)
            cnt[r][PAIR_ORDER.index(n)] += 1
    rows = []
    for r in range(2):
        # interleave outwards: the half as built (core mirror first), spread by device
        h = _spread(halves[r])
        centre = [centres[r]] if r < len(centres) else []
        rows.append(list(reversed(h)) + centre + h)
    return rows


def _spread(seq: list) -> list:
    """Order a half row so that each device's pairs are spread: round robin over devices in
    order of first appearance."""
    groups = {}
    for n in seq:
        groups.setdefault(n, []).append(n)
    out = []
    while any(groups.values()):
        for n in list(groups):
            if groups[n]:
                out.append(groups[n].pop())
    return out


def _lanes(islands: list, rail: str) -> tuple:
    sd, gates = [], []
    for isl in islands:
        for c in isl.cols:
            if c not in sd:
                sd.append(c)
        for g in isl.gates:
            if g not in gates and g != rail:
                gates.append(g)
    # the rail lane farthest from the Activ (the other lanes are shorter)
    sd = [n for n in sd if n != rail] + [rail]
    return [[n] for n in sd], [[g] for g in gates]


def _row(name, kind, seqs, ad):
    rail = RAIL[kind]
    isls = []
    for fingers in seqs:
        cols = A.solve_columns(fingers, ad, rail)
        isls.append(A.Island.make(fingers, cols, ad, rail))
    sd, gl = _lanes(isls, rail)
    return A.row(name, kind, isls, sd, gl, rail=rail, lane_pitch=LANE_PITCH)


def _pmos_fingers(pairs: list) -> list:
    return [A.DUMMY] + [n for p in pairs for n in (p, p)] + [A.DUMMY]


def _strip_pins(c: Cell) -> Cell:
    """A part's pins and texts removed: only the block's own pins name nets."""
    for lb in list(c.gds.labels):
        c.gds.remove(lb)
    pins = {tech.layer(p.metal, "pin") for p in c.pins.values()}
    for p in list(c.gds.polygons):
        if (p.layer, p.datatype) in pins:
            c.gds.remove(p)
    c.pins.clear()
    return c


def _cap_part(name: str, dev) -> Cell:
    """A MIM with its landings: the Metal5 bottom plate's tab down to a Metal4 pad (Via4), the
    TopMetal1 plate out over its top edge to a Metal4 → TopMetal1 stack beside the plate.
    info['landings']: [(net, metal, rect)] (top plate dev.nets[0], bottom plate dev.nets[1])."""
    c = Cell(f"{CELL}_{name}")
    m = cmim(dev.w, dev.l, name=f"{CELL}_{name}_mim")
    t, bt = m.pins["T"].rect, m.pins["Bt"].rect
    A.place_flat(c, _strip_pins(m))
    m5 = Rect(bt.x0, bt.y1, bt.x1, bt.y1 + dev.l + 2 * tech.rule("Mim_c"))
    # bottom plate: a Via4 array in the middle of its tab onto a Metal4 pad
    pb = Rect(snap(bt.cx - 1.0), bt.y0, snap(bt.cx + 1.0), bt.y1)
    rt.stack(c, "Metal4", "Metal5", pb)
    # top plate: a TopMetal1 strap over the plate's top edge to a stack above it
    side = rt.stack_region("Metal4", "TopMetal1", 0.0, 0, 0)
    gap = tech.metal_rules("Metal5")["wide_space"] + 0.2
    cy = snap(m5.y1 + gap + side.h / 2)
    st = rt.stack_region("Metal4", "TopMetal1", 0.0, snap(t.cx), cy)
    rt.stack(c, "Metal4", "TopMetal1", st)
    c.rect("TopMetal1", Rect(st.x0, t.y1 - 1.0, st.x1, st.y1))
    top_net, bottom_net = dev.nets
    c.info["landings"] = [(top_net, "Metal4", st), (bottom_net, "Metal4", pb)]
    c.info["plate"] = m5
    return c


def _res_part(name: str, segs: list, tie_a: bool = False) -> Cell:
    """The segments (netlist Devices, in drawing order) as one chain with a dummy segment at
    each end (res.chain). Its ends land on Metal2 pads (Metal1 → Metal2 over the chain's pins A
    and B), its tap columns too; tie_a: end A is on the substrate net instead, joined by Metal1
    to the dummy beside it and so to the tap column (no via in series).
    info['landings']: [(net, metal, rect)]."""
    c = chain([(d.model, d.w, d.l) for d in segs], name=f"{CELL}_{name}", dummies=True)
    a_net, b_net, sub = segs[0].nets[0], segs[-1].nets[1], segs[0].nets[2]
    lands = []
    if tie_a:
        a, dm = c.pins["A"].rect, c.info["dummy_heads"][0][0]
        c.rect("Metal1", Rect(dm.x0, a.y0, a.x1, a.y1))
    else:
        lands.append((a_net, "Metal2", rt.stack(c, "Metal1", "Metal2", c.pins["A"].rect)))
    lands.append((b_net, "Metal2", rt.stack(c, "Metal1", "Metal2", c.pins["B"].rect)))
    for tm in c.info["taps"]:
        reg = Rect(tm.x0, snap(tm.cy - 0.4), tm.x1, snap(tm.cy + 0.4))
        lands.append((sub, "Metal2", rt.stack(c, "Metal1", "Metal2", reg)))
    c.info["landings"] = lands
    return _strip_pins(c)


def _core_res_part(rs: list, rt_: list) -> Cell:
    """Rs and Rt as one chain, drawn from Rt's gnd end: Rt's segments, then Rs; Rt's gnd end
    tied by Metal1 to the tap column (gnd) and Rs joined to Rt by a Metal1 link, so the core's
    degeneration has no via or route in it but ns's (the extracted heads and routes add to
    Rs + Rt: docs/bias.md)."""
    # drawn from gnd: each segment with its nets turned round, so that the chain's end A is
    # Rt's gnd end and end B is Rs's ns end
    segs = [replace(d, nets=(d.nets[1], d.nets[0], d.nets[2])) for d in reversed(rs + rt_)]
    if segs[0].nets[0] != segs[0].nets[2]:
        raise LayoutError(f"Rcore: Rt's end {segs[0].nets[0]} is not on the substrate net")
    return _res_part("Rcore", segs, tie_a=True)


def cell_for(netlist) -> Cell:
    """The layout of `netlist` (the one under check; verify/flow.py draws it): its device
    list (netlist.geometry['devices']), each device at the size that netlist gives it."""
    return build(netlist=netlist)


def build(name: str = CELL, netlist=None) -> Cell:
    nl = netlist if netlist is not None else reference()
    devs = nl.geometry.get("devices")
    if not devs:
        raise LayoutError("the netlist carries no device list (netlist.devices())")
    ad = array_devices(devs)
    top = Cell(name, ports=list(nl.ports))
    top.info.update(tags=[], tracks={})

    parts = {}
    crow = core_rows(ad)
    parts["core_a"] = _row(f"{name}_core_a", "n", crow[0], ad)
    parts["core_b"] = _row(f"{name}_core_b", "n", crow[1], ad)
    aux = [["MNC2"] * ad["MNC2"].ng, ["MNB"] * ad["MNB"].ng, ["MSB"] * ad["MSB"].ng,
           ["MSC"] * ad["MSC"].ng]
    parts["naux"] = _row(f"{name}_naux", "n", aux, ad)
    prow = pmos_rows(ad)
    parts["pmir_a"] = _row(f"{name}_pmir_a", "p", [_pmos_fingers(prow[0])], ad)
    parts["pmir_b"] = _row(f"{name}_pmir_b", "p", [_pmos_fingers(prow[1])], ad)
    parts["paux"] = _row(f"{name}_paux", "p", [["MSP"] * ad["MSP"].ng], ad)
    parts["Rcore"] = _core_res_part(devs["Rs"], devs["Rt"])
    for r in ("Rc", "Rf"):
        parts[r] = _res_part(r, devs[r])
    for cname in ("Co", "Cf"):
        parts[cname] = _cap_part(cname, devs[cname][0])
    used = {f for k in ("core_a", "core_b", "naux", "pmir_a", "pmir_b", "paux")
            for f, *_ in parts[k].info["fingers"] if f != A.DUMMY}
    missing = set(ad) - used - {"MDN"}      # MDN: the core rows' end dummies (core_rows)
    if missing:
        raise LayoutError(f"devices not placed: {sorted(missing)}")

    where = F.place(top, parts, FLOORPLAN)

    # landings: array tracks, resistor and MIM pads, ring sides
    lands = []
    for p in ("core_a", "core_b", "naux", "pmir_a", "pmir_b", "paux"):
        for net, rs in parts[p].info["tracks"].items():
            for i, r in enumerate(rs):
                # a net carrying the core's or the supply's current lands on its Metal2 track
                # at several points, so that the track's own resistance is not in series
                r = F.placed_rect(where, p, r)
                k = max(1, min(SPLIT.get(net, 1), int(r.w // SPLIT_MIN)))
                for j in range(k):
                    x0 = snap(r.x0 + j * r.w / k)
                    x1 = snap(r.x0 + (j + 1) * r.w / k) if j < k - 1 else r.x1
                    lands.append(F.Landing(net, "Metal2", Rect(x0, r.y0, x1, r.y1), f"{p}.{net}.{i}.{j}"))
    for p in ("Rcore", "Rc", "Rf", "Co", "Cf"):
        for i, (net, metal, rect) in enumerate(parts[p].info["landings"]):
            lands.append(F.Landing(net, metal, F.placed_rect(where, p, rect), f"{p}.{i}"))
    obstacles = [(l.metal, l.rect, l.net) for l in lands if l.metal in F.ROUTE_LAYERS]
    for sname, (outer, rg) in top.info["sections"].items():
        if rg is None:
            continue
        net = [s.ring for s in FLOORPLAN.sections if s.name == sname][0][1]
        for i, m2 in enumerate(rg["m2"]):
            lands.append(F.Landing(net, "Metal2", m2, f"ring{sname}.{i}"))
    keep = []
    for p in FLOORPLAN.keepout_parts:
        keep.append(F.placed_rect(where, p, parts[p].info["plate"]))
    bb = top.bbox()
    area = bb.grow(FLOORPLAN.margin).snapped()
    routes = F.route(top, lands, ROUTE_ORDER, PINS, area, keepouts=keep, obstacles=obstacles,
                     pin_metal=PIN_METAL, widths=WIDTHS)

    # what was drawn, for the tests: fingers per array part (x in the block), dummies,
    # resistor segments per resistor, MIM plate sizes (read from the drawn MIM layer)
    part_fingers = {p: [(f, snap(x + where[p][0]), wd, l) for f, x, wd, l in parts[p].info["fingers"]]
                    for p in ("core_a", "core_b", "naux", "pmir_a", "pmir_b", "paux")}
    rc_segs = parts["Rcore"].info["segments"]
    n_rt = len(devs["Rt"])
    res_segs = {"Rt": rc_segs[:n_rt], "Rs": rc_segs[n_rt:],
                "Rc": parts["Rc"].info["segments"], "Rf": parts["Rf"].info["segments"]}
    mim = tech.layer("MIM")
    caps = {}
    for cname in ("Co", "Cf"):
        (x0, y0), (x1, y1) = [p for p in parts[cname].gds.polygons
                              if (p.layer, p.datatype) == mim][0].bounding_box()
        caps[cname] = (round(x1 - x0, 6), round(y1 - y0, 6))
    top.info.update(part_fingers=part_fingers, res_segments=res_segs, caps=caps,
                    dummies={"core": sum(f == A.DUMMY for p in ("core_a", "core_b")
                                         for f, *_ in part_fingers[p])})

    text = cdlmod.to_cdl(nl)
    top.cdl_lines = [ln for ln in text.splitlines()
                     if ln and not ln.startswith(("*", ".SUBCKT", ".ENDS"))]
    top.info.update(parts={k: A.bbox_of(v) for k, v in parts.items()}, routes=routes,
                    pmos_rows=prow, core_rows=crow, area=area,
                    area_um2=round(area.w * area.h, 1))
    return top


cells.register(CELL, build)
