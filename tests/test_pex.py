"""Post-layout extraction with black-boxed spirals, on the composite tuned CS stage.

Fast: the black-boxed copy has nothing left under IND and only top-level labels; stitching
refuses an unlabelled spiral net. (That pex refuses a spiral whose drawing is not its model is
shown on the planted fault spiral/turn, in tests/test_spiral_layout.py.)
With the tools (KLayout decks, Magic, ngspice): the composite passes DRC, LVS and
geomcheck; its extracted netlist (Magic) holds devices, R, C and the stitched spiral
model; the ac gain peak of the extracted netlist agrees with the schematic's within the
stated limits (peak frequency within 5 %, peak gain within 1 dB) and the parasitics move
it (the extracted peak is lower in frequency). With klayout-pex installed (`make kpex`),
its result must agree with Magic's (frequency within 1 %, gain within 0.5 dB).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from shuntpeak.layout import cells, composite
from shuntpeak.verify import geomcheck, pex

F_TOL, G_TOL_DB = 0.05, 1.0


def test_blackbox_leaves_only_the_stubs(tmp_path):
    import klayout.db as db
    cell = cells.build("composite")
    gds, cdl = cell.write(tmp_path)
    bb = tmp_path / "bb.gds"
    emptied = pex.blackbox_spirals(gds, bb)
    assert emptied == ["composite_L1"]
    src, out = db.Layout(), db.Layout()
    src.read(str(gds))
    out.read(str(bb))
    assert len(list(out.each_cell())) == 1                     # flat
    ind = db.Region(src.top_cell().begin_shapes_rec(src.layer(27, 0)))
    tm2 = db.Region(out.top_cell().begin_shapes_rec(out.layer(134, 0)))
    assert not ind.is_empty()
    assert (tm2 & ind).is_empty()                               # the winding is gone
    assert not (tm2 - ind).is_empty()                           # the wiring stays
    for li in out.layer_indexes():
        assert out.get_info(li).layer != 27 or out.top_cell().shapes(li).is_empty()
    texts = {s.text.string for li in out.layer_indexes()
             for s in out.top_cell().shapes(li).each() if s.is_text()}
    assert texts == {"in", "out", "vdd", "gnd"}


def test_stitch_needs_labelled_nets():
    net = ".subckt top a b\nR1 a b 1\n.ends\n"
    sp = composite.SPIRAL
    text, counts = pex.stitch(net, "top", [("X1", "a", "b", "a", "s")], {"s": sp}, ["a", "b"])
    assert f"XLX1 a b a {sp.subckt_name}" in text and f".subckt {sp.subckt_name}" in text
    assert counts["spirals"] == 1 and counts["R"] == 1
    with pytest.raises(pex.PexError, match="label"):
        pex.stitch(net, "top", [("X1", "a", "nolabel", "a", "s")], {"s": sp}, ["a", "b"])
    with pytest.raises(pex.PexError, match="ports"):
        pex.stitch(net, "top", [], {}, ["a", "b", "c"])


@pytest.fixture(scope="module")
def composite_flow(tmp_path_factory):
    """The composite's extraction flow (layout, DRC, LVS, geomcheck, PEX), once per test run
    and shared with the other test files (tests/shared_flows.py)."""
    import shared_flows
    from shuntpeak.blocks.composite import netlist as nlmod
    return shared_flows.flow(tmp_path_factory, "composite", nlmod.build())


def test_composite_drc_lvs_geomcheck_pex_and_ac_agreement(composite_flow, tmp_path):
    f = composite_flow
    gds, cdl = f.steps["gds"], f.steps["cdl"]
    r = f.steps["pex"]
    res = {"drc": f.steps["drc"], "lvs": f.steps["lvs"],
           "geom": geomcheck.check_files(gds, cdl, geomcheck.spirals_of(cells.build("composite")))}
    with ThreadPoolExecutor(2) as ex:
        a = ex.submit(composite.ac_bench, composite.schematic(), tmp_path / "bench_sch", "sch")
        b = ex.submit(composite.ac_bench, r.netlist.read_text(), tmp_path / "bench_pex", "pex")
        res["pex"] = (r, a.result(), b.result())
    assert res["drc"].clean, res["drc"].summary()
    assert res["lvs"].match, res["lvs"].summary()
    ok, rows = res["geom"]
    assert ok and len(rows) == 1, geomcheck.report(rows)
    r, sch, ext = res["pex"]
    text = r.netlist.read_text()
    sp = composite.SPIRAL
    assert f".subckt {sp.subckt_name} la lb sub" in text
    assert f"XLX1 vdd out gnd {sp.subckt_name}" in text
    assert r.counts["devices"] == 8 + 1 + 1          # 8 MOS fingers, rppd, cap_cmim
    assert r.counts["R"] > 50 and r.counts["C"] > 20
    df = ext["f_peak"] / sch["f_peak"] - 1
    dg = ext["gain_db"] - sch["gain_db"]
    print(f"schematic {sch['f_peak']/1e9:.3f} GHz {sch['gain_db']:.2f} dB; "
          f"extracted {ext['f_peak']/1e9:.3f} GHz {ext['gain_db']:.2f} dB ({df*100:+.2f} %, {dg:+.2f} dB)")
    assert abs(df) <= F_TOL and abs(dg) <= G_TOL_DB
    assert df < -0.005            # the extracted wiring capacitance lowers the peak


def test_kpex_agrees_with_magic(composite_flow, tmp_path):
    rm = composite_flow.steps["pex"]                 # Magic: the shared flow's PEX step
    rk = pex.extract("composite", tmp_path / "k", engine="kpex")
    m = composite.ac_bench(rm.netlist.read_text(), tmp_path / "bench", "m")
    k = composite.ac_bench(rk.netlist.read_text(), tmp_path / "bench", "k")
    assert abs(k["f_peak"] / m["f_peak"] - 1) <= 0.01
    assert abs(k["gain_db"] - m["gain_db"]) <= 0.5


def test_extracted_capacitance_counts_each_coupling_once(composite_flow):
    """Magic's extresist netlist writes each net's total capacitance to the substrate and the
    couplings again; pex takes every capacitance from the capacitance-only run (merge_rc), so
    every net of the extracted composite carries the plain run's total within 1 %, and the
    raw extresist netlist, which counts its couplings twice, is caught by the same check."""
    r = composite_flow.steps["pex"]                  # the shared flow's PEX step
    x = r.netlist.parent
    want = pex.cap_totals((x / "plain" / "composite.plain.spice").read_text())
    raw = pex.cap_totals((x / "res" / "composite.magic.spice").read_text())
    got = pex.cap_totals(r.netlist.read_text())
    split = [n for n in ("in", "out", "vdd") if raw[n] > 1.02 * want[n]]
    assert split, "no doubled net in the raw extresist netlist: the check has nothing to prove"
    for n in ("in", "out", "vdd"):
        assert got[n] == pytest.approx(want[n], rel=0.01), (n, raw[n], got[n], want[n])
