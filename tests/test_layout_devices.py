"""Device layout generators: DRC 0 and LVS clean over a sweep, and planted faults caught.

The physical checks run the kit's KLayout DRC (full deck, antenna, no density) once over all
cells side by side (drc.run_drc_batch: each marker given to the cell whose frame holds it;
one cell is also checked alone and must give the same markers) and the LVS (deep) decks in
parallel processes (SHUNTPEAK_JOBS, default all cores).  Short form:
shuntpeak.verify.devsweep.SHORT (the blocks' sizes and each generator's range corners);
SHUNTPEAK_LONG=1 runs LONG.

Planted faults: each is a patch of a generator (tests/faults/devices/<fault>.patch) applied
to a copy of the tree (tests/planted.py), where the real command runs on the same cell name
as the checkout's sweep (`python -m shuntpeak drc|lvs CELL`); two copies run at a time.
Each fault's test requires the same cell to pass in the checkout's own sweep (its control),
so the failure is the patch's. The batch-DRC attribution is held against the planted DRC
runs: each faulty GDS written in its copy is checked again inside the checkout's batch and
must get there exactly the markers its own run gave it, and no other cell any.
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import gdstk
import pytest

import planted
from shuntpeak.layout import cells, tech
from shuntpeak.layout.common import LayoutError
from shuntpeak.verify import devsweep, drc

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
    assert cells.parse_name("nmos_w10_l0.13_ng4_guard") == (
        "nmos", {"w": 10, "l": 0.13, "ng": 4, "guard": True})
    with pytest.raises(cells.UnknownCell):
        cells.build("nosuchthing_w1")
    for name in ("nmos_w1_l0.13_ng1_bogus", "rppd_w1_l5_s3_colour-red"):
        with pytest.raises(cells.UnknownCell, match="unexpected keyword"):   # no such parameter
            cells.build(name)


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
                                  "cmim_w80_l80"])
def test_illegal_sizes_refused(name):
    with pytest.raises(LayoutError):
        cells.build(name)


# --- physical verification ---------------------------------------------------------------
# planted faults: patch -> (the command run in its copy, the cell; the checkout's sweep holds
# the same cell as the control)
PLANTED = {
    "devices/mos_space": ("drc", "nmos_w4_l1_ng4"),
    "devices/res_space": ("drc", "rppd_w1_l5_s3"),
    "devices/mos_size": ("lvs", "nmos_w4_l1_ng4"),
    "devices/mos_open": ("lvs", "nmos_w4_l1_ng4"),
    "devices/res_short": ("lvs", "rppd_w1_l5_s3"),
    "devices/res_open": ("lvs", "rppd_w1_l5_s3"),
}


def _marked_key(name: str) -> str:
    """The name under which a planted DRC fault's GDS joins the checkout's batch."""
    return "planted_" + name.split("/")[1]


@pytest.fixture(scope="module")
def planted_runs(tmp_path_factory):
    """{fault: (copy, CompletedProcess)}: each patch applied to its own copy of the tree and
    its command run there, two copies at a time (the DRC ones first)."""
    from concurrent.futures import ThreadPoolExecutor
    dirs = {n: tmp_path_factory.mktemp(n.replace("/", "_")) for n in PLANTED}

    def one(name):
        check, cell = PLANTED[name]
        tree = planted.plant(dirs[name], name)
        return tree, planted.run(tree, check, cell)
    with ThreadPoolExecutor(2) as ex:
        futs = {n: ex.submit(one, n) for n in PLANTED}
        return {n: f.result() for n, f in futs.items()}


def _copy_gds(name, tree, r) -> Path:
    """The GDS the `drc CELL` run wrote in the copy (build/layout/CELL.gds beside its
    build/drc/CELL report folder)."""
    d = planted.report_dir(r)
    gds = d.parent.parent / "layout" / f"{d.name}.gds"
    assert gds.is_file() and gds.resolve().is_relative_to(tree.resolve()), (name, gds)
    return gds


@pytest.fixture(scope="module")
def results(tmp_path_factory, planted_runs):
    """The checkout's sweep (devsweep.run): every cell's DRC in one batch (with the planted
    DRC faults' GDS from their copies, under _marked_key), the LVS runs in parallel."""
    jobs = [(n, ("drc", "lvs")) for n in NAMES] + [(v, ("drc",)) for v in devsweep.VIAS]
    # biggest cells first so the pool's tail is short
    jobs.sort(key=lambda j: -("drc" in j[1]) - (("ng30" in j[0]) or ("w30" in j[0])))
    marked = {_marked_key(n): _copy_gds(n, *planted_runs[n]) for n, (c, _) in PLANTED.items()
              if c == "drc"}
    out = tmp_path_factory.mktemp("layout_devices")       # not a fixed build/ path
    res = devsweep.run(jobs, root=out, gds=marked)
    (out / "test_layout_devices.json").write_text(json.dumps(res, indent=1))
    return res


def test_batched_drc_gives_each_cell_its_own_markers(results, planted_runs):
    """Each planted DRC fault's GDS, checked alone in its copy, has the markers the batch
    gave it, and the batch gave no other cell any marker."""
    for name, (check, _) in PLANTED.items():
        if check != "drc":
            continue
        alone = planted.drc_failed(planted_runs[name][1])[1]["rules"]
        assert alone and results[_marked_key(name)]["drc"]["violations"] == alone, name
    marked = {n for n, r in results.items() if r.get("drc", {}).get("violations")}
    assert marked == {_marked_key(n) for n, (c, _) in PLANTED.items() if c == "drc"}, marked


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


def _planted(planted_runs, results, name):
    """Judge one planted fault's run in its copy (build/faults/<name>/) after its control:
    the same cell clean in the checkout's sweep. Returns (run, failed, figures)."""
    check, cell = PLANTED[name]
    assert cell in NAMES, f"{name}: control {cell} is not a cell of the sweep"
    ctl = results[cell]
    assert ctl["drc"]["violations"] == {} and ctl["lvs"]["match"], \
        f"{name}: control {cell} must pass in the checkout's sweep"
    _, r = planted_runs[name]
    failed, figs = (planted.drc_failed if check == "drc" else planted.lvs_failed)(r)
    missing = planted.judge(name, check, failed, command=r.command, seconds=r.seconds, figures=figs)
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, check)}:\n{r.stdout}"
    return r, failed, figs


def _differences(r) -> list[str]:
    """The differences an `lvs CELL` run printed under its LVS line."""
    return [ln.strip() for ln in r.stdout.splitlines() if ln.startswith("  ")]


def test_planted_res_short_fails_lvs(planted_runs, results):
    r, _, _ = _planted(planted_runs, results, "devices/res_short")
    assert any("A|B" in d or "ports" in d for d in _differences(r)), r.stdout


@pytest.mark.parametrize("name", ["devices/res_open", "devices/mos_open"])
def test_planted_open_wire_fails_lvs(planted_runs, results, name):
    r, failed, _ = _planted(planted_runs, results, name)
    assert failed == ["mismatch"], r.stdout


def test_planted_missized_mos_fails_lvs(planted_runs, results):
    r, _, _ = _planted(planted_runs, results, "devices/mos_size")
    assert any("W" in d and "4.4" in d for d in _differences(r)), r.stdout


@pytest.mark.parametrize("name", ["devices/res_space", "devices/mos_space"])
def test_planted_spacing_reported_by_rule(planted_runs, results, name):
    r, failed, _ = _planted(planted_runs, results, name)
    assert failed == ["M1.b"], r.stdout
