"""Device layout generators: DRC 0 and LVS clean over a sweep, and planted faults caught.

The physical checks run the kit's KLayout DRC (full deck, antenna, no density) once over all
cells side by side (drc.run_drc_batch: each marker given to the cell whose frame holds it;
one cell is also checked alone and must give the same markers) and the LVS (deep) decks in
parallel processes (SHUNTPEAK_JOBS, default all cores).  Short form:
shuntpeak.verify.devsweep.SHORT (the blocks' sizes and each generator's range corners);
SHUNTPEAK_LONG=1 runs LONG.  Each planted fault is a generator parameter; its test also
requires the same cell without the fault to pass, so the failure is the fault's.
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import gdstk
import pytest

from shuntpeak.layout import cells, tech
from shuntpeak.layout.common import LayoutError
from shuntpeak.verify import devsweep, drc, lvs

LONG = os.environ.get("SHUNTPEAK_LONG") == "1"
NAMES = devsweep.LONG if LONG else devsweep.SHORT


# --- fast checks: data from the kit, names, geometry -------------------------------------
def test_rules_and_layers_come_from_kit_files():
    kit = json.loads((tech._pycell_dir() / "sg13g2_tech_mod.json").read_text())["drc_rules"]
    for k in ("Cnt_a", "M1_b", "Gat_c", "Rppd_c", "TV2_b", "Mim_c"):
        assert tech.rule(k) == kit[k]
    deck = (tech.pdk.klayout_tech_dir() / "tech/drc/rule_decks/layers_def.drc").read_text()
    for lay, purpose, key in (("Metal1", "pin", "metal1_pin"), ("TopMetal2", "text", "topmetal2_text"),
                              ("PolyRes", "drw", "polyres_drw"), ("Vmim", "drw", "vmim_drw")):
        m = re.search(rf"^{key}\s*=\s*\w+\((\d+),\s*(\d+)\)", deck, re.M)
        assert tech.layer(lay, purpose) == (int(m.group(1)), int(m.group(2)))
    with pytest.raises(KeyError):
        tech.rule("No_such_rule")


def test_name_parsing():
    assert cells.parse_name("nmos_w10_l0.13_ng4_guard_fault-open") == (
        "nmos", {"w": 10, "l": 0.13, "ng": 4, "guard": True, "fault": "open"})
    with pytest.raises(cells.UnknownCell):
        cells.build("nosuchthing_w1")


@pytest.mark.parametrize("name", ["nmos_w0.15_l0.13_ng1", "pmos_w60_l0.13_ng4_guard",
                                  "rppd_w1_l5_s3", "rsil_w0.5_l0.5_s1", "cmim_w5_l5"])
def test_cell_pins_cdl_grid(name, tmp_path):
    cell = cells.build(name)
    gds, cdl = cell.write(tmp_path)
    text = cdl.read_text()
    assert f".SUBCKT {cell.name} {' '.join(cell.ports)}" in text
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.cells if c.name == cell.name][0]
    labels = {(lb.text, lb.layer, lb.texttype) for lb in top.labels}
    for p in cell.ports:                     # every port: pin shape inside metal + /25 text
        pin = cell.pins[p]
        assert (p, tech.layer(pin.metal, "text")[0], 25) in labels
        l, d = tech.layer(pin.metal, "pin")
        assert any(pg.layer == l and pg.datatype == d for pg in top.polygons)
    g = tech.grid()
    for pg in top.polygons:
        for x, y in pg.points:
            assert abs(x / g - round(x / g)) < 1e-6 and abs(y / g - round(y / g)) < 1e-6


def test_cdl_lines():
    assert cells.build("nmos_w10_l0.13_ng4").cdl_lines == [
        "M1 D G S B sg13_lv_nmos W=10u L=0.13u ng=4 m=1"]
    assert cells.build("rppd_w1_l5_s3").cdl_lines == [
        "R1 A n1 sub rppd w=1u l=5u", "R2 n1 n2 sub rppd w=1u l=5u", "R3 n2 B sub rppd w=1u l=5u"]
    assert cells.build("cmim_w10_l20").cdl_lines == ["C1 T Bt cap_cmim w=10u l=20u"]


@pytest.mark.parametrize("name", ["nmos_w0.1_l0.13_ng1", "nmos_w1_l0.12_ng1", "nmos_w1_l0.13_ng3",
                                  "rppd_w0.4_l5_s1", "rsil_w1_l0.3_s1", "cmim_w1_l1",
                                  "cmim_w80_l80", "nmos_w1_l0.13_ng1_fault-bogus"])
def test_illegal_sizes_refused(name):
    with pytest.raises(LayoutError):
        cells.build(name)


# --- physical verification ---------------------------------------------------------------
@pytest.fixture(scope="module")
def results(tmp_path_factory):
    jobs = [(n, ("drc", "lvs")) for n in NAMES] + [(v, ("drc",)) for v in devsweep.VIAS]
    have = set(NAMES)
    for f, check, _ in devsweep.FAULTS:
        jobs.append((f, (check,)))
        if devsweep.control(f) not in have:
            jobs.append((devsweep.control(f), ("drc", "lvs")))
            have.add(devsweep.control(f))
    # biggest cells first so the pool's tail is short
    jobs.sort(key=lambda j: -("drc" in j[1]) - (("ng30" in j[0]) or ("w30" in j[0])))
    out = tmp_path_factory.mktemp("layout_devices")       # not a fixed build/ path
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        # the batch's attribution held against one cell checked alone (a planted fault with markers)
        alone = ex.submit(lambda: drc.run_drc(cells.write(ALONE, out / "alone")[0], out / "alone_drc"))
        res = devsweep.run(jobs, root=out)
        res["_alone"] = alone.result().violations
    (out / "test_layout_devices.json").write_text(json.dumps(res, indent=1))
    return res


ALONE = "rppd_w1_l5_s3_fault-space"


def test_batched_drc_gives_each_cell_its_own_markers(results):
    """The cell checked alone has the markers the batch gave it, and the batch gave no other
    cell any marker but the planted faults."""
    assert results["_alone"] == results[ALONE]["drc"]["violations"] and results["_alone"]
    marked = {n for n, r in results.items() if not n.startswith("_") and r.get("drc", {}).get("violations")}
    assert marked == {f for f, c, _ in devsweep.FAULTS if c == "drc"}, marked


def test_batch_attribution_refuses_what_it_cannot_place():
    frames = {"a": (0, 0, 10, 10), "b": (10, 0, 20, 10)}
    got = drc.attribute([("M1.b", "drc_batch", [(1, 1), (3, 3)]), ("M1.a", "", [(15, 5)])], frames)
    assert got == {"a": {"M1.b": 1}, "b": {"M1.a": 1}}
    # the same markers in the other order give the same counts
    got2 = drc.attribute([("M1.a", "", [(15, 5)]), ("M1.b", "drc_batch", [(1, 1), (3, 3)])], frames)
    assert got2 == got
    for bad, why in (([("M1.b", "", [(30, 5)])], "0 cell frames"),
                     ([("M1.b", "", [(10, 5)])], "2 cell frames"),
                     ([("M1.b", "", [])], "without coordinates"),
                     ([("M1.b", "nmos_x", [(1, 1)])], "in cell 'nmos_x'")):
        with pytest.raises(drc.BatchError, match=why):
            drc.attribute(bad, frames)


def test_batch_markers_are_read_from_a_report(tmp_path):
    db = tmp_path / "r.lyrdb"
    db.write_text("<report-database><items><item><category>'M1.b'</category><cell>drc_batch</cell>"
                  "<values><value>edge-pair: (4.25,5.173;4.25,5.657)|(4.075,5.615;4.075,5.215)</value>"
                  "</values></item><item><category>'Cnt.a'</category><cell>drc_batch</cell><values>"
                  "<value>polygon: (1,2;3,2;3,-4e-1)</value></values></item></items></report-database>")
    m = drc.lyrdb_markers(db)
    assert m[0][0] == "M1.b" and m[0][2] == [(4.25, 5.173), (4.25, 5.657), (4.075, 5.615), (4.075, 5.215)]
    assert m[1][0] == "Cnt.a" and m[1][2] == [(1, 2), (3, 2), (3, -0.4)]


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(results, name):
    d = results[name]["drc"]
    assert d["violations"] == {}, d["summary"]


@pytest.mark.parametrize("name", NAMES)
def test_lvs_clean(results, name):
    r = results[name]["lvs"]
    assert r["match"], r["summary"]


@pytest.mark.parametrize("name", devsweep.VIAS)
def test_via_stack_drc_clean(results, name):
    d = results[name]["drc"]
    assert d["violations"] == {}, d["summary"]


def _fault(results, kind, cell_part):
    rows = [f for f in devsweep.FAULTS if f"fault-{kind}" in f[0] and cell_part in f[0]]
    assert rows, f"no planted fault {kind} on {cell_part}"
    fault_cell, check, rule = rows[0]
    ctl = results[devsweep.control(fault_cell)]
    assert ctl["drc"]["violations"] == {} and ctl["lvs"]["match"], "control cell must pass"
    return results[fault_cell][check], rule


def test_fault_short_across_resistor_fails_lvs(results):
    r, _ = _fault(results, "short", "rppd")
    assert not r["match"]
    assert any("A|B" in d or "ports" in d for d in r["differences"]), r["summary"]


@pytest.mark.parametrize("part", ["rppd", "nmos"])
def test_fault_open_wire_fails_lvs(results, part):
    r, _ = _fault(results, "open", part)
    assert not r["match"], r["summary"]


def test_fault_missized_mos_fails_lvs(results):
    r, _ = _fault(results, "size", "nmos")
    assert not r["match"]
    assert any("W" in d and "4.4" in d for d in r["differences"]), r["summary"]


@pytest.mark.parametrize("part", ["rppd", "nmos"])
def test_fault_spacing_reported_by_rule(results, part):
    r, rule = _fault(results, "space", part)
    assert set(r["violations"]) == {rule}, r["summary"]
