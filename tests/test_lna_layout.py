"""The whole LNA's layout (shuntpeak/blocks/lna/layout.py).

Fast (no tools beyond Python): the CDL is the simulated netlist's devices one for one (RF
flag kept), the layout holds one slot per device and one spiral subcell per spiral, pins
on TopMetal2 at the block edges, the spiral keep-outs hold, every wire meets the kit EM
width for its DC current, the placement follows the sizing (a wider M1 moves the cells),
the routing helpers compute what they say; the route inductance of identical devices
(one model, w, l, nets) goes to each by its extracted terminal's position (*xy).

With the tools (KLayout decks, ngspice, Magic), in parallel (2 workers):
  * DRC: the layout of the simulated netlist (it holds the antenna diode on g1) is clean on
    the kit's full deck with antenna rules;
  * LVS: MATCH against the simulated netlist; the same layout against the netlist without
    the rfmode flag does NOT match (the RF MOS recognition is what the kit compares);
  * geomcheck: every spiral is its model;
  * planted layout faults (patches of layout.py under tests/faults/lna/, each applied to a
    copy of the tree, where the real command runs on the registry cell `lna`): Lg one turn
    short (`geomcheck lna` and `lvs lna` fail), RF1 shorted (`lvs lna`), feedback branch open
    (`lvs lna`), a Metal1 space cut near M1 (`drc lna` reports exactly M1.b);
  * PEX: the extracted netlist marks every RF finger rfmode=1 and the plain ones not, and
    simulates with the supply current within 10 % of the schematic's.
  * extracted flow: each of the four decaps carries its own route's L only (issue 19).
"""
from __future__ import annotations

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shuntpeak import block, spec
from shuntpeak.blocks.lna import layout as L
from shuntpeak.blocks.lna import measure as M
from shuntpeak.blocks.lna import netlist as N
from shuntpeak.layout import route, tech
from shuntpeak.layout.common import Rect
from shuntpeak.verify import geomcheck, lvs

import planted
import shared_flows

LONG = os.environ.get("SHUNTPEAK_LONG") == "1"


@pytest.fixture(scope="module")
def nl():
    return N.build()


@pytest.fixture(scope="module")
def cell(nl):
    return L.build(netlist=nl)


# --- fast ------------------------------------------------------------------------------
def test_cdl_is_the_simulated_netlist(nl, cell):
    ports, devs = L.parse(nl.text)
    text = cell.cdl()
    body = text.split(".SUBCKT lna ")[1]
    assert body.split("\n")[0].split() == ports == ["in", "out", "vdd", "gnd", "iref"]
    lines = [ln for ln in body.splitlines()[1:] if ln and not ln.startswith(".")]
    assert len(lines) == len(devs)
    for d in devs:
        ln = next(x for x in lines if x.split()[0][1:] == d.name)
        assert ln.split()[1:1 + len(d.nets)] == d.nets
        if d.model.startswith("sg13_lv_"):
            w = float(d.p["w"].rstrip("u"))
            assert f"W={w:.6g}u" in ln and f"m={d.p['m']}" in ln
            assert ("rfmode=1" in ln) == d.rf
    # each spiral: an X-call of its own subcircuit holding the kit's inductor line
    for name, sp in nl.spirals.items():
        assert f"X{name} " in text and f".SUBCKT {sp.subckt_name} LA LB sub" in text
        assert f"inductor w={sp.w}u s={sp.s}u d={sp.d}u nr_r={sp.n}" in text


def test_one_slot_per_device_and_spiral_subcells(nl, cell):
    _, devs = L.parse(nl.text)
    names = {c.name for c in cell.all_cells()}
    for d in devs:
        if d.model.startswith("spiral_"):
            assert d.model in names
        else:
            assert f"lna_{d.name}_slot" in names
    assert set(geomcheck.spirals_of(cell)) == {sp.subckt_name for sp in nl.spirals.values()}


def test_pins_on_top_metal_at_the_edges(cell):
    bb = cell.bbox()
    for p in cell.ports:
        pin = cell.pins[p]
        assert pin.metal == "TopMetal2"
    assert abs(cell.pins["in"].rect.x0 - bb.x0) < 1e-6
    assert abs(cell.pins["iref"].rect.x0 - bb.x0) < 1e-6
    assert abs(cell.pins["out"].rect.x1 - bb.x1) < 1e-6
    assert abs(cell.pins["vdd"].rect.x1 - bb.x1) < 1e-6
    assert abs(cell.pins["gnd"].rect.x1 - bb.x1) < 1e-6        # at the rail's east end


def _markers(cell):
    """{spiral: IND marker bbox in top coordinates} (the spirals are placed rotated/mirrored)."""
    return {n: p.marker() for n, p in cell.info["placed"].items()}


def _gap(a, b):
    return max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)


def test_spiral_keepouts(cell):
    mk = _markers(cell)
    names = sorted(mk)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            assert _gap(mk[a], mk[b]) >= L.SPIRAL_GAP - 1e-6, (a, b)
    # no metal of the top cell (routes, trunks, rail) within the keep-out of any marker, but
    # the spiral's own lead stems (TopMetal2, leaving through it)
    stems = [p.lead(port) for p in cell.info["placed"].values() for port in ("LA", "LB")]
    for poly in cell.gds.polygons:
        if (poly.layer, poly.datatype) in [tech.layer(m) for m in
                                          ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")]:
            (x0, y0), (x1, y1) = poly.bounding_box()
            r = Rect(x0, y0, x1, y1)
            for n, m in mk.items():
                k = m.grow(L.IND_KEEPOUT - 1e-3)
                if _gap(r, k) < 0:
                    assert poly.layer == tech.layer("TopMetal2")[0] and any(
                        _gap(r, s.grow(L.STEM + 1e-3)) < 0 for s in stems), (n, r)
    # and no slot under a marker's keep-out
    for ref in cell.gds.references:
        if ref.cell.name.endswith("_slot"):
            (x0, y0), (x1, y1) = ref.bounding_box()
            for m in mk.values():
                assert _gap(Rect(x0, y0, x1, y1), m.grow(L.IND_KEEPOUT)) >= 0


def test_routes_meet_em_and_record_r_and_l(cell):
    routes = cell.info["routes"]
    i_net = cell.info["op"]["net"]
    for net, r in routes.items():
        i = i_net.get(net, 0.0) * L.EM_MARGIN
        for m in r["layers"]:
            assert r["w_um"] >= route.em_width(m, i) - 1e-9, net
        assert r["R_ohm"] == pytest.approx(sum(c["R_ohm"] for c in r["connections"]), abs=1e-3)
        for c in r["connections"]:
            assert c["L_pH"] >= 0 and c["length_um"] >= 0
            if c["length_um"] > 10:
                assert c["L_pH"] > 0
    # every RF net of the netlist is routed, on TopMetal1/2; the bias nets on Metal3/4
    for net in L.ROUTE_ORDER:
        assert net in routes, net
        want = set(L.ROUTE_LAYERS_DC) if net in ("iref", "vb5") else set(L.ROUTE_LAYERS_RF)
        assert set(routes[net]["layers"]) <= want, net
    # a 2-D floorplan: no internal RF route as long as the old single-row trunks (d2 418 µm)
    for net in ("g1", "d1", "s2", "d2", "n_l1", "t1", "n_c3", "g3", "d3", "n_l4", "g4", "s4"):
        assert routes[net]["length_um"] < L.RF_ROUTE_MAX, (net, routes[net]["length_um"])


def test_em_currents_come_from_the_bias_fed_worst_corners(cell):
    """The EM widths use each branch's largest DC current over the fast/bcs/1.26 V corners at
    −40, 27 and 85 °C with iref drawn from the bias cell's netlist (as in every bench), not an
    ideal 100 µA: the constant-gm reference sources ≈ 140 µA at ff/bcs/85 °C, so the iref net and
    the first stage carry their largest currents hot, the Rb5-fed buffer its largest cold."""
    op = cell.info["op"]
    assert set(op["v"]) == {c.spec for c in L.EM_CORNERS}
    assert 120e-6 < op["net"]["iref"] < 160e-6          # bias cell at ff/bcs, not 100 µA
    assert op["corner"]["net:iref"].endswith("/85/1.26")
    assert op["corner"]["dev:M1"].endswith("/85/1.26")
    # the block's own supply current (the cell's core is not on the block's vdd pin): within the
    # spec's 10 mA plus the EM margin's reason to exist, and above the tt figure
    assert 7e-3 < op["net"]["vdd"] < 12e-3
    assert op["net"]["gnd"] == pytest.approx(op["net"]["vdd"] + op["dev"]["Mb"], rel=1e-9)


def test_placement_follows_the_sizing(cell):
    s = N.load_sizing()
    s["mos"]["M1"]["w"] *= 2
    s["mos"]["M1"]["ng"] *= 2
    wide = L.build(sizing=s)
    w0 = next(r for r in cell.gds.references if r.cell.name == "lna_M1_slot").cell.bounding_box()
    w1 = next(r for r in wide.gds.references if r.cell.name == "lna_M1_slot").cell.bounding_box()
    assert w1[1][0] - w1[0][0] > w0[1][0] - w0[0][0] + 10.0       # the slot grew with M1
    x0 = {r.cell.name: r.bounding_box()[0][0] for r in cell.gds.references}
    x1 = {r.cell.name: r.bounding_box()[0][0] for r in wide.gds.references}
    # the slot beside it (Rb1, kept next to M1) moved by the growth
    assert x1["lna_Rb1_slot"] - x1["lna_M1_slot"] > x0["lna_Rb1_slot"] - x0["lna_M1_slot"] + 10.0
    m_wide = 2 * N.load_sizing()["mos"]["M1"]["ng"]
    assert f"m={m_wide} " in wide.cdl().split("MM1 ")[1].split("\n")[0] + " "  # from the same netlist


def test_route_helpers():
    # EM: Metal2 is 2 mA/µm in the kit LEF, TopVia1 1.4 mA per cut
    assert route.em_width("Metal2", 4e-3) == pytest.approx(2.0)
    assert route.cuts_needed("TopVia1", 3e-3) == 3
    assert route.width_for("TopMetal1", 0.0, 100.0, r_max=0.5) == pytest.approx(
        tech.snap_up(route.rsq("TopMetal1") * 100.0 / 0.5))
    # partial inductance of a 100 µm × 4 µm × 2 µm bar: ~ 0.1 nH (Grover)
    assert 80e-12 < route.bar_inductance(100, 4, 2) < 120e-12
    # mutual of two parallel 100 µm filaments 10 µm apart against Grover's exact formula
    # M = µ0 l / 2π [ln(l/d + √(1 + l²/d²)) − √(1 + d²/l²) + d/l] = 41.9 pH
    import math
    l, d = 100e-6, 10e-6
    exact = 2e-7 * l * (math.log(l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l)
    M = route.mutual_filaments([(0, 0), (100, 0)], [(0, 10), (100, 10)], n_sub=40)
    assert M == pytest.approx(exact, rel=0.01)


def test_route_l_told_apart_by_position():
    """insert_route_inductance on a small made-up netlist: two identical capacitors (one
    model, w, l and nets) each get their own route's L only, by the `*xy` position of their
    extracted terminal (the route end point nearest it); the two fingers of a MOS get 2·L
    each; without the positions the two capacitors are refused, one capacitor alone is not."""
    from types import SimpleNamespace
    from shuntpeak.layout import maze
    from shuntpeak.layout.common import LayoutError
    sim = ".subckt lna in out vdd gnd iref\nXCa vdd gnd cap_cmim w=10u l=10u\n" \
          "XCb vdd gnd cap_cmim w=10u l=10u\nXM1 d g gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2\n.ends\n"
    ext = "*xy vdd.t1 5.0 5.0\n*xy vdd.t2 105.0 5.0\n*xy vdd.t3 55.0 5.0\n" \
          ".subckt lna in out vdd gnd iref\nX0 vdd.t2 gnd cap_cmim l=10u w=10u\n" \
          "X1 vdd.t1 gnd cap_cmim l=10u w=10u\nX2 d.t1 g gnd gnd sg13_lv_nmos w=1u l=0.13u\n" \
          "X3 d.t2 g gnd gnd sg13_lv_nmos w=1u l=0.13u\nR0 vdd.t3 vdd.t1 1\n.ends\n"
    seg = lambda n: [("TopMetal2", (0.0, 0.0), (float(n), 0.0), 4.0)]
    ca, cb = maze.Connection("Ca.0", "pin:vdd", seg(40)), maze.Connection("Cb.0", "Ca.0", seg(80))
    cm = maze.Connection("M1.0", "Lds.LA", seg(50))
    cell = SimpleNamespace(info={"netroutes": {
        "vdd": maze.NetRoute("vdd", 4.0, [ca, cb], {"Ca.0": ("TopMetal2", 2.0, 2.0),
                                                    "Cb.0": ("TopMetal2", 98.0, 3.0)}),
        "d": maze.NetRoute("d", 4.0, [cm], {"M1.0": ("TopMetal2", 0.0, 20.0)})}})
    nl = SimpleNamespace(text=sim)
    out, rows = L.insert_route_inductance(ext, nl, cell)
    assert [r[1] for r in rows] == ["Ca.0", "Cb.0", "M1.0"]
    ls = {t[0]: t for t in (ln.split() for ln in out.splitlines()) if t and t[0].startswith("Lr")}
    assert ls["Lr1_0"][1] == "vdd.t1" and float(ls["Lr1_0"][3]) == pytest.approx(ca.L, rel=1e-3)
    assert ls["Lr2_0"][1] == "vdd.t2" and float(ls["Lr2_0"][3]) == pytest.approx(cb.L, rel=1e-3)
    assert {ls[f"Lr3_{n}"][1] for n in (0, 1)} == {"d.t1", "d.t2"}
    assert all(float(ls[f"Lr3_{n}"][3]) == pytest.approx(2 * cm.L, rel=1e-3) for n in (0, 1))
    assert len(ls) == 4                         # one inductor a capacitor, one a finger
    # the positions decide: swapped positions, swapped inductors
    sw = ext.replace("vdd.t1 5.0", "vdd.t1 105.0").replace("vdd.t2 105.0", "vdd.t2 5.0")
    out2, _ = L.insert_route_inductance(sw, nl, cell)
    assert "Lr1_0 vdd.t2 " in out2 and "Lr2_0 vdd.t1 " in out2
    # no positions: two identical capacitors are refused ...
    bare = "".join(ln + "\n" for ln in ext.splitlines() if not ln.startswith("*xy "))
    with pytest.raises(LayoutError, match=r"identical cap_cmim \(Ca, Cb\).*no \*xy position"):
        L.insert_route_inductance(bare, nl, cell)
    # ... and so is a position far from every route end point (another frame)
    far = ext.replace("vdd.t1 5.0 5.0", "vdd.t1 5.0 905.0")
    with pytest.raises(LayoutError, match="not in one frame"):
        L.insert_route_inductance(far, nl, cell)
    # one capacitor alone needs no position (nothing to tell apart)
    one = SimpleNamespace(text=sim.replace("XCb vdd gnd cap_cmim w=10u l=10u\n", ""))
    cell1 = SimpleNamespace(info={"netroutes": {"vdd": maze.NetRoute(
        "vdd", 4.0, [ca], {"Ca.0": ("TopMetal2", 2.0, 2.0)})}})
    out1, _ = L.insert_route_inductance(bare.replace("X0 vdd.t2 gnd cap_cmim l=10u w=10u\n", ""),
                                        one, cell1)
    assert "Lr1_0 vdd.t1 vdd__r1_0" in out1


def test_mark_rfmode_and_floating():
    sim = ".subckt lna in out vdd gnd iref\nXM1 d g gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 m=2 rfmode=1\n" \
          "XMc e g gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n.ends lna\n"
    pex = ".subckt lna in out vdd gnd iref\nX0 gnd.t1 g.t2 d.t3 gnd.t4 sg13_lv_nmos w=4u l=0.13u\n" \
          "X1 e g gnd gnd sg13_lv_nmos w=2u l=0.13u\nC1 a_1# gnd 1f\nC2 a_1# d 1f\nC3 d gnd 1f\nR1 d d.t3 1\n.ends\n"
    t, n = L.mark_rfmode(pex, sim)
    assert n == {"rf": 1, "plain": 1}
    assert "w=4u l=0.13u rfmode=1" in t and "w=2u l=0.13u rfmode" not in t
    t2, fl = L.drop_floating(t)
    assert fl == ["a_1#"] and "C3 d gnd" in t2 and "C1" not in t2 and "C2" not in t2
    with pytest.raises(Exception, match="matches no MOS"):
        L.mark_rfmode(pex.replace("e g gnd", "zz g gnd"), sim)


# --- tools -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def out(tmp_path_factory):
    """This module's run folder (pytest's, one per session and worker; not a fixed build/ path)."""
    return tmp_path_factory.mktemp("lna_layout")


# The planted layout faults (tests/faults/lna/<fault>.patch, patches of layout.py) and the
# commands each copy runs on the registry cell `lna`, in this order.
LAYOUT_FAULTS = {"turn": ("geomcheck", "lvs"), "rf1short": ("lvs",), "fbopen": ("lvs",),
                 "m1space": ("drc",)}


def _planted_commands(base: Path, fault: str, commands) -> dict:
    """A copy of the tree with lna/<fault>.patch applied (under base), each command of
    `commands` run there on the cell `lna`, one after the other; {command: CompletedProcess}.
    The copy's build folder is its own (two copies run at once)."""
    tree = planted.plant(base, f"lna/{fault}")
    env = {"SHUNTPEAK_BUILD": str(tree / "build")}
    return {cmd: planted.run(tree, cmd, "lna", env=env) for cmd in commands}


@pytest.fixture(scope="module")
def runs(nl, out, extracted, tmp_path_factory):
    """The DRC/LVS runs of this module, two at a time: the nominal layout against the netlist
    without rfmode, and the planted layout faults, each in its own copy of the tree. The nominal
    cell's DRC and LVS are the shared flow's own (tests/shared_flows.py: the flow draws the
    simulated netlist, runs the full deck with antenna rules and LVS against the simulated
    netlist's CDL). A planted copy that cannot run (a stale patch, a crash) fails its own test,
    when that test reads its result, not the others."""
    flow = extracted["flows"]["nominal"]
    cells = {"lna": L.build(netlist=nl)}
    files = {"lna": (flow.steps["gds"], flow.steps["cdl"])}
    norf = out / "lna_norf.cdl"
    norf.write_text(files["lna"][1].read_text().replace(" rfmode=1", ""))
    bases = {f: tmp_path_factory.mktemp(f"planted_{f}") for f in LAYOUT_FAULTS}
    with ThreadPoolExecutor(int(os.environ.get("SHUNTPEAK_JOBS", "2"))) as ex:
        norf_run = ex.submit(lvs.run_lvs, files["lna"][0], norf, out / "lvs_norf")
        res = {f"planted_{f}": ex.submit(_planted_commands, bases[f], f, cmds)
               for f, cmds in LAYOUT_FAULTS.items()}
        res["lvs_norf"] = norf_run.result()
    res["drc"], res["lvs"] = flow.steps["drc"], flow.steps["lvs"]
    res["cells"], res["files"] = cells, files
    times = {k: round(v.seconds, 1) for k, v in res.items() if hasattr(v, "seconds")}
    for f in LAYOUT_FAULTS:
        if res[f"planted_{f}"].exception() is None:
            times.update({f"{c}_{f}": round(r.seconds, 1) for c, r in res[f"planted_{f}"].result().items()})
    (out / "times.json").write_text(json.dumps(times, indent=1))
    return res


def _judge(name: str, kind: str, r) -> list[str]:
    """The outcome of one command of a planted copy, written by planted.judge; what it failed
    to fail."""
    read = {"drc": planted.drc_failed, "lvs": planted.lvs_failed, "geomcheck": planted.geomcheck_failed}
    failed, figs = read[kind](r)
    return planted.judge(name, kind, failed, command=r.command, seconds=r.seconds, figures=figs)


def _geomcheck_rows(stdout: str) -> dict:
    """{spiral cell: [problems]} from the report `geomcheck CELL` prints (one row per model:
    the cell's model line, its drawn line, then OK or FAIL: problems)."""
    rows, cell = {}, None
    for ln in stdout.splitlines():
        tok = ln.split()
        if len(tok) > 1 and not ln.startswith(" ") and tok[1] == "model":
            cell = tok[0]
        elif cell and ln.strip() in ("OK",) or cell and ln.strip().startswith("FAIL: "):
            rows[cell] = [] if ln.strip() == "OK" else ln.strip()[len("FAIL: "):].split("; ")
            cell = None
    return rows


def test_drc_clean_on_the_simulated_netlist(runs, nl):
    assert "XDa_g1 gnd g1 dantenna" in nl.text       # the antenna diode Ant.b needs on M1's gates
    r = runs["drc"]
    assert r.clean, r.summary()


def test_lvs_matches_the_simulated_netlist(runs):
    assert runs["lvs"].match, runs["lvs"].summary()


def test_lvs_compares_rfmode(runs):
    # the same layout against the netlist without rfmode: the RF MOS do not match plain ones
    assert not runs["lvs_norf"].match


def test_geomcheck(runs):
    c = runs["cells"]["lna"]
    gds, cdl = runs["files"]["lna"]
    ok, rows = geomcheck.check_files(gds, cdl, geomcheck.spirals_of(c))
    assert ok and len(rows) == 6, geomcheck.report(rows)


def test_fault_turn_caught_by_geomcheck_and_lvs(runs):
    """lna/turn: `geomcheck lna` fails on Lg alone (its turns), and `lvs lna` does not match;
    the nominal cell passes both (test_geomcheck, test_lvs_matches_the_simulated_netlist)."""
    name = "lna/turn"
    r = runs["planted_turn"].result()
    missing = _judge(name, "geomcheck", r["geomcheck"]) + _judge(name, "lvs", r["lvs"])
    assert not missing, f"{name} did not fail {missing}:\n{r['geomcheck'].stdout}\n{r['lvs'].stdout}"
    rows = _geomcheck_rows(r["geomcheck"].stdout)
    assert len(rows) == 6, r["geomcheck"].stdout
    bad = {c: p for c, p in rows.items() if p}
    assert list(bad) == ["spiral_Lg"] and "turns drawn" in bad["spiral_Lg"][0], r["geomcheck"].stdout


def test_fault_rf1short_caught_by_lvs(runs):
    name = "lna/rf1short"
    r = runs["planted_rf1short"].result()["lvs"]
    assert runs["lvs"].match
    assert not _judge(name, "lvs", r), f"{name}: `{r.command}` matched:\n{r.stdout}"


def test_fault_fbopen_caught_by_lvs(runs):
    name = "lna/fbopen"
    r = runs["planted_fbopen"].result()["lvs"]
    assert runs["lvs"].match
    assert not _judge(name, "lvs", r), f"{name}: `{r.command}` matched:\n{r.stdout}"


def test_fault_m1space_caught_by_drc(runs):
    name = "lna/m1space"
    r = runs["planted_m1space"].result()["drc"]
    assert runs["drc"].clean
    failed, figs = planted.drc_failed(r)
    missing = planted.judge(name, "drc", failed, command=r.command, seconds=r.seconds, figures=figs)
    assert not missing and failed == ["M1.b"], (failed, figs, r.stdout)


def test_pex_like_for_like(nl, extracted, tmp_path):
    from shuntpeak import pdk, spice
    r = extracted["flows"]["nominal"].steps["pex"]          # the shared flow's PEX step
    text, n = L.mark_rfmode(r.netlist.read_text(), nl.text)
    _, devs = L.parse(nl.text)
    fingers = lambda rf: sum(int(d.p.get("m", "1")) for d in devs
                             if d.model.startswith("sg13_lv_") and d.rf == rf)
    assert n == {"rf": fingers(True), "plain": fingers(False)}
    text, _ = L.drop_floating(text)
    cur = {}
    for name, t in (("sch", nl.text), ("ext", text)):
        deck = "\n".join([pdk.TT.lib_lines(), t, "Vdd vdd 0 1.2", f"Iref vdd iref {nl.sizing['iref']}",
                          "Xdut in out vdd 0 iref lna", "Rs in 0 50", "Rl out 0 50",
                          ".control", "op", "print i(Vdd) > i.txt", ".endc", ".end"])
        d = tmp_path / f"op_{name}"
        spice.run(deck, d, "op")
        cur[name] = abs(float((d / "i.txt").read_text().split("=")[1]))
    assert cur["ext"] == pytest.approx(cur["sch"], rel=0.10), cur


# --- extracted: the flow end to end, the benches on the extracted netlist, the fault ------
# CI form: layout -> DRC (full deck + antenna) -> LVS against the simulated netlist ->
# geomcheck -> PEX (+ rfmode, route inductance, spiral mutual) for the nominal netlist; then
# the sp and noise benches (rfbench.measure, quick grids, no two-tone: `check lna --source
# extracted` runs that too, in the long form and `make lna-layout`) at tt and the recorded
# worst corners, against the record tests/cases/lna_extracted.json (measured with the same
# code; `python -m shuntpeak.blocks.lna.layout --record` rewrites it). Beside it, the planted
# fault lna/m1_half_width (tests/faults/lna/m1_half_width.patch: M1 at half width in
# sizing.yaml, so drawn at half width too) in a copy of the tree: `check lna --source
# extracted --corners tt --quick --rows ...` there, the same flow and the sp and noise benches
# (--rows without the two-tone row: measure.py then runs no two-tone bench).
EXT_ROWS = ("s21_min_db", "s21_max_db", "s11_max_db", "s22_max_db", "nf_max_db", "idd_ma")
EXT_TOL = {"s21_min_db": 0.5, "s21_max_db": 0.5, "s11_max_db": 0.5, "s22_max_db": 0.5,
           "nf_max_db": 0.3, "idd_ma": 0.2}
RECORD = Path(__file__).parent / "cases" / "lna_extracted.json"


SPEC = spec.load(block.spec_path("lna"))
# the rows the extracted check of the planted fault judges: every row but the two-tone one
FAULT_EXT_ROWS = [r.id for r in SPEC.rows if r.id not in M.TWO_TONE_ROWS]


def _extracted_fault_check(base: Path):
    """lna/m1_half_width planted in a copy of the tree (under base) and the extracted check
    at tt run there: (tree, out folder, CompletedProcess)."""
    tree = planted.plant(base, "lna/m1_half_width")
    out = base / "run"
    r = planted.run(tree, "check", "lna", "--source", "extracted", "--corners", "tt", "--quick",
                    "--rows", ",".join(FAULT_EXT_ROWS), "--out", out)
    return tree, out, r


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The nominal netlist through the extraction flow, once per test run
    (tests/shared_flows.py), and beside it (2 at a time) the extracted check of the planted
    fault lna/m1_half_width in a copy of the tree (its result a future: a copy that cannot run
    fails its own test)."""
    nl = N.build()
    base = tmp_path_factory.mktemp("planted_m1_half_width")
    with ThreadPoolExecutor(2) as ex:
        fault = ex.submit(_extracted_fault_check, base)
        flow = shared_flows.flow(tmp_path_factory, "lna", nl, "nominal")
    return {"nominal": flow.netlist, "nominal_netlist": nl, "flows": {"nominal": flow},
            "m1_half_width": fault}


def test_extracted_netlist_holds_route_l_and_spiral_mutual(extracted):
    text = extracted["nominal"].text
    n_l = sum(1 for ln in text.splitlines() if ln.startswith("Lr"))
    assert n_l >= 20                                     # every RF route >= L_ROUTE_MIN
    assert "spiral_pair_" in text and "\nK_L0a_L0a " in text
    assert "rfmode=1" in text


def test_extracted_decaps_each_get_their_own_route_l(extracted, out):
    """The four decaps (one model, w, l and nets: their extracted lines look alike) each get
    exactly one inductor in series, their own route's L (maze.Connection.L within 1 %; was
    all four routes' in series, 4 x ~230 pH, before issue 19's fix). Own route: the one whose
    end point lies on the drawn MIM plate that holds the decap's extracted terminal (*xy,
    flattened top cell: the cell's frame). The same text without the *xy lines is refused."""
    from shuntpeak.layout.common import LayoutError
    nl = extracted["nominal_netlist"]
    cell = L._cell_for(nl)                  # the cell the flow's hook used (cached)
    text = extracted["nominal"].text
    xy = L.xy_positions(text)
    g = cell.gds.copy("flat_mim")
    g.flatten()
    ly, dt = tech.layer("MIM")
    plates = [Rect(*p.bounding_box()[0], *p.bounding_box()[1]) for p in g.polygons
              if (p.layer, p.datatype) == (ly, dt)]
    on = lambda r, x, y: r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1
    conns = {c.to.split(".")[0]: c for c in cell.info["netroutes"]["vdd"].connections
             if c.to.startswith("Cdec")}
    ends = {n: cell.info["netroutes"]["vdd"].end_points[c.to][1:] for n, c in conns.items()}
    assert sorted(conns) == ["Cdec1", "Cdec2", "Cdec3", "Cdec4"]
    # the route numbers k of Lr<k>_<n>: insert_route_inductance again on the flow's PEX text
    raw = extracted["flows"]["nominal"].steps["pex"].netlist.read_text()
    xy_lines = [ln for ln in text.splitlines() if ln.startswith("*xy ")]
    pre = "\n".join(xy_lines + [ln for ln in raw.splitlines() if not ln.startswith("*xy ")]) + "\n"
    pre = L.drop_floating(L.mark_rfmode(pre, nl.text)[0])[0]
    _, rows = L.insert_route_inductance(pre, nl, cell)
    w_dec = next(d for d in L.parse(nl.text)[1] if d.name == "Cdec1").um("w")
    lines = [ln.split() for ln in text.splitlines()]
    ind = [t for t in lines if t and t[0].startswith("Lr")]
    got, n_dec = {}, 0
    for t in lines:
        p = {a.split("=")[0]: a.split("=")[1] for a in t[4:] if "=" in a}
        if len(t) > 3 and t[3] == "cap_cmim" and {L._base(x) for x in t[1:3]} == {"vdd", "gnd"} \
                and abs(L._um(p["w"]) - w_dec) < 1e-3:
            n_dec += 1
            node = next(x for x in t[1:3] if L._base(x) == "vdd")
            chain = []
            while (e := next((e for e in ind if e[2] == node), None)) is not None:
                chain.append(e)
                node = e[1]
            assert len(chain) == 1, (t, chain)          # exactly one inductor in series
            assert node in xy, node                     # ... at the decap's extracted terminal
            k = int(chain[0][0][2:].split("_")[0])
            to = rows[k - 1][1]
            plate = [r for r in plates if on(r, *xy[node])]
            assert len(plate) == 1 and on(plate[0], *ends[to.split(".")[0]]), (t, to, xy[node])
            got[to.split(".")[0]] = float(chain[0][3])
    assert n_dec == 4 and sorted(got) == sorted(conns)  # each decap its own, once
    for n, v in got.items():
        assert v == pytest.approx(conns[n].L, rel=0.01), n
        assert 40e-12 < v < 80e-12, n
    # planted ambiguity: the same text without the node positions is refused
    bare = "".join(ln + "\n" for ln in pre.splitlines() if not ln.startswith("*xy "))
    with pytest.raises(LayoutError, match=r"4 identical cap_cmim \(Cdec1, Cdec2, Cdec3, Cdec4\)"):
        L.insert_route_inductance(bare, nl, cell)


@pytest.fixture(scope="module")
def ext_rows(extracted, out):
    """The benches on the nominal extracted netlist at tt and the recorded worst corners."""
    got = L.ext_rows(extracted["nominal"], L.ext_corners(), out / "ext_rows")
    (out / "ext_rows.json").write_text(json.dumps(got, indent=1))
    return got


def test_extracted_rows_at_tt_and_worst_corners(extracted, ext_rows):
    """The benches on the extracted netlist at tt and every recorded worst corner agree with
    the record (and every row that the record says misses still misses: no silent pass)."""
    from shuntpeak import spec
    import hashlib
    rec = json.loads(RECORD.read_text())
    assert rec["netlist_sha1"] == hashlib.sha1(extracted["nominal_netlist"].text.encode()).hexdigest(), \
        "the LNA netlist changed since the record: re-measure it (python -m shuntpeak.blocks.lna.layout --record)"
    sp = spec.load(Path(N.__file__).parent / "spec.yaml")
    got = ext_rows
    assert set(got) == set(rec["nominal"]), \
        "the recorded worst corners (spec.yaml extremes) changed since the record: re-measure it"
    for c, rows in got.items():
        for k in EXT_ROWS:
            assert rows[k] == pytest.approx(rec["nominal"][c][k], abs=EXT_TOL[k]), (c, k)
    # and the verdicts are the record's (a row near its limit may flip within the tolerance)
    for v in spec.evaluate(sp, got):
        if v.row.id in EXT_ROWS:
            r = spec.evaluate(sp, {v.corner: rec["nominal"][v.corner]})
            rv = next(x for x in r if x.row.id == v.row.id)
            assert v.passed == rv.passed or abs(v.margin) < EXT_TOL[v.row.id], (v.corner, v.row.id)


def _m1_w(text):
    """The finger widths (µm) of M1 (gate g1) in an extracted netlist."""
    ws = set()
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) > 5 and tok[5] == "sg13_lv_nmos" and tok[2].split(".")[0].split("__r")[0] == "g1":
            ws.add(float(next(x for x in tok if x.startswith("w="))[2:].rstrip("u")))
    return ws


def _allowance_ok(text, what):
    from shuntpeak.verify import allowance
    assert allowance.violations(text, "lna") == [], what
    rf = [l for l in text.splitlines() if l.startswith("X") and "rfmode=1" in l]
    assert rf and all("pre_layout=1" in l for l in rf), what


def test_fault_m1_half_width_extracted_fails_s21_and_s11(extracted, ext_rows):
    """lna/m1_half_width: M1 at half width in the netlist AND the layout (the flow draws the
    netlist under check; DRC clean, LVS match, else the check in the copy stops before its
    benches and leaves no results): `check lna --source extracted` at tt in the copy misses S21
    and S11, and S21 is well below the nominal layout's (ext_rows, the same benches)."""
    from shuntpeak import pdk
    name = "lna/m1_half_width"
    tree, out, r = extracted["m1_half_width"].result()
    failed, figs = planted.check_failed_rows(tree, "lna", out)
    missing = planted.judge(name, "extracted", failed, command=r.command, seconds=r.seconds, figures=figs)
    assert not missing, f"{name} fails {failed} extracted, must fail {planted.must_fail(name, 'extracted')}"
    assert r.returncode == 1 and "layout, DRC, LVS, geomcheck, PEX" in r.stdout, r.stdout[-3000:]
    assert {f["corner"] for f in figs.values()} == {pdk.TT.spec}, figs
    n = ext_rows[pdk.TT.name]                   # the nominal extracted cell, tt among its corners
    assert figs["s21_min_db"]["value"] < n["s21_min_db"] - 2.0, (figs["s21_min_db"], n["s21_min_db"])
    # the layout is the faulted one: M1's fingers (gate g1) extracted at half width (the copy's
    # PEX netlist, in the flow folder of its check, against the nominal flow's)
    ext = (out / "flow" / "pex" / "lna.pex.spice").read_text()
    nominal = extracted["flows"]["nominal"].steps["pex"].netlist.read_text()
    assert _m1_w(nominal) and _m1_w(ext) == {m / 2 for m in _m1_w(nominal)}
    # and the netlist its benches simulated (the tt sp deck) follows the allowance rule
    decks = list(out.glob("*/sp/sp.cir"))
    assert len(decks) == 1, decks
    _allowance_ok(decks[0].read_text(), name)


def test_extracted_netlists_follow_the_allowance_rule(extracted):
    """Every MOS of the flow's extracted LNA follows the layout allowance rule
    (verify/allowance.py): the RF NMOS fingers at pre_layout=1 without capacitors, every other
    MOS at pre_layout=0 with its two gate capacitors. (The planted fault's extracted netlist:
    in its test.)"""
    _allowance_ok(extracted["nominal"].text, "nominal")
