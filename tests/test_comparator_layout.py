"""Layout of the StrongARM comparator (issue 11): DRC, LVS against the simulated netlist,
symmetry measured on the drawing, planted faults, and a decision on the extracted netlist.

The nominal cell's DRC (full deck: main + extra + antenna, density off), LVS and extraction
are the shared flow's (tests/shared_flows.py: once per test run). The planted faults are
patches (tests/faults/comparator/) applied to copies of the tree, where the real commands run:
`lvs comparator` (wide, clk_open), `drc comparator` (space) and `check comparator --source
extracted --corners tt --quick --rows offset_sys` (latch), two at a time beside the nominal
flow. Most of the file's time is the benches on the extracted netlist at tt and the recorded
worst corners (tests/costs.yaml holds the last measured seconds).
"""
import re
import statistics as st
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import planted
from shuntpeak import block, pdk, spice
from shuntpeak import spec as specmod
from shuntpeak.blocks.comparator import bench as b
from shuntpeak.blocks.comparator import layout as L
from shuntpeak.blocks.comparator import netlist as nlmod
from shuntpeak.layout import array as A
from shuntpeak.layout import tech
from shuntpeak.verify import cdl

import shared_flows

GRID = tech.grid()


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    """This module's run folder (pytest's, one per session and worker; not a fixed build/ path)."""
    return tmp_path_factory.mktemp("comparator_layout")


# the planted faults of the layout and of the extracted check, each a patch applied to a copy of
# the tree, and the real command run there (tests/planted.py)
PLANTED = {
    "comparator/latch": ("check", "comparator", "--source", "extracted", "--corners", "tt",
                         "--quick", "--rows", "offset_sys"),
    "comparator/wide": ("lvs", "comparator"),
    "comparator/clk_open": ("lvs", "comparator"),
    "comparator/space": ("drc", "comparator"),
}


def _planted(tmp_path_factory, name):
    """(copy, CompletedProcess, run folder) of one planted fault's command in its copy."""
    tmp = tmp_path_factory.mktemp(name.replace("/", "_"))
    tree = planted.plant(tmp, name)
    args = PLANTED[name]
    out = tmp / "run" if args[0] == "check" else None
    r = planted.run(tree, *args, *(("--out", out) if out else ()))
    return tree, r, out


@pytest.fixture(scope="module")
def flows(tmp_path_factory):
    """The nominal netlist through the extraction flow as `check --source extracted` runs it
    (layout, DRC on the full deck, LVS against that netlist, PEX; once per test run, shared
    with every other test file: tests/shared_flows.py), and beside it the planted faults'
    commands in their copies, two processes at a time (the flow's thread and one other)."""
    with ThreadPoolExecutor(2) as ex:
        nom = ex.submit(shared_flows.flow, tmp_path_factory, "comparator", nlmod.build())
        runs = {k: ex.submit(_planted, tmp_path_factory, k) for k in PLANTED}
        return {"nominal": nom.result(), "planted": {k: f.result() for k, f in runs.items()}}


@pytest.fixture(scope="module")
def nominal(flows):
    """The nominal cell's DRC (full deck + antenna, density off) and LVS against the simulated
    netlist: the shared flow's own runs."""
    f = flows["nominal"]
    return L.build(), f.steps["drc"], f.steps["lvs"]


# ------------------------------------------------------------------ drawn from the netlist
def test_every_device_is_drawn_with_the_netlist_size():
    nl = nlmod.build()
    devs = L.devices(nl.text)
    cell = L.build()
    drawn = cell.info["devices"]
    for name, d in devs.items():
        if name.startswith("MD"):
            continue                               # dummies: checked by LVS
        assert name in drawn, f"{name} not drawn"
        n, w = drawn[name]
        assert n == d.ng and abs(w - d.w) < 1e-6, f"{name}: drawn {n} fingers {w} µm vs {d}"
    # the CDL the cell carries is the simulated netlist itself
    ref = cdl.parse_netlist(cdl.to_cdl(nl))["sacomp"]["devices"]
    own = cdl.parse_netlist(cell.cdl())["sacomp"]["devices"]
    assert sorted(map(str, ref)) == sorted(map(str, own))


def test_pins_on_metal3_at_the_block_edge_inputs_at_the_bottom():
    cell = L.build()
    bb = cell.bbox()
    assert set(cell.pins) == set(nlmod.PORTS)
    for name, p in cell.pins.items():
        assert p.metal == L.PIN_METAL
        assert abs(p.rect.y0 - bb.y0) < 1e-6 or abs(p.rect.y1 - bb.y1) < 1e-6, name
    for name in ("inp", "inn"):
        assert abs(cell.pins[name].rect.y0 - bb.y0) < 1e-6
    # inp/inn mirrored about the axis
    a, c = cell.pins["inp"].rect, cell.pins["inn"].rect
    assert abs(a.x0 + c.x1) < GRID / 2 and abs(a.x1 + c.x0) < GRID / 2


# ------------------------------------------------------------------ symmetry, measured
def test_input_pair_common_centroid_and_latch_pairs_mirrored():
    cell = L.build()
    f = cell.info["fingers"]

    def centroid(dev):
        xs = [(x, y) for d, x, y, _ in f if d == dev]
        return st.mean(x for x, _ in xs), st.mean(y for _, y in xs), len(xs)

    x1, y1, n1 = centroid("M1")
    x2, y2, n2 = centroid("M2")
    assert n1 == n2 == nlmod.build().sizing["devices"]["inpair"]["ng"]
    assert abs(x1 - x2) <= GRID and abs(y1 - y2) <= GRID and abs(x1) <= GRID
    # the input pair spans two rows (common centroid in y too, not one row interdigitated)
    assert len({y for d, _, y, _ in f if d == "M1"}) == 2
    for a, c in (("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("M15", "M16")):
        xa, ya, _ = centroid(a)
        xc, yc, _ = centroid(c)
        assert abs(xa + xc) <= GRID and abs(ya - yc) <= GRID, (a, c)
    # dummies at both ends of the input rows
    for row in ("in1", "in2"):
        seq = sorted((x, d) for d, x, _, r in f if r == row)
        assert seq[0][1] == A.DUMMY and seq[-1][1] == A.DUMMY


def test_pair_nets_drawn_alike_within_one_grid():
    """inp/inn, dip/din, outp/outn, sn/sp, q/qb: per layer the same total length, area and
    number of shapes (cuts), measured on the drawn rectangles; every shape that has no exact
    mirror image belongs to such a pair, and only the Metal4 bridges and the keepers' q/qb
    lanes are not mirror images."""
    cell = L.build()
    rep = A.symmetry_report(cell.info["tags"], L.SWAP)
    for (a, c), layers in rep["pairs"].items():
        for lay, (ma, mc) in layers.items():
            assert ma and mc, f"{a}/{c}: {lay} drawn for one net only"
            assert abs(ma["length"] - mc["length"]) <= GRID, (a, c, lay, ma, mc)
            assert abs(ma["area"] - mc["area"]) <= GRID * 1.0, (a, c, lay, ma, mc)
            assert ma["n"] == mc["n"], (a, c, lay, ma, mc)
    bad = {n for n, _, _ in rep["unmatched"] if n not in L.SWAP}
    assert not bad, f"self-symmetric nets with unmirrored shapes: {bad}"
    odd = {(n, lay) for n, lay, _ in rep["unmatched"]
           if not (lay in (L.BRIDGE_METAL, "Via3") or n in ("q", "qb"))}
    assert not odd, f"pair shapes without a mirror image: {sorted(odd)}"
    # the clock trunk lies on the axis
    clk = [r for n, lay, r in cell.info["tags"] if n == "clk" and lay == "Metal3"]
    assert clk and all(abs(r.x0 + r.x1) < GRID / 2 for r in clk)


def test_symmetry_check_catches_an_asymmetric_route():
    """The measure used above fails when one trunk of a pair is drawn longer."""
    cell = L.build()
    tags = list(cell.info["tags"])
    i = next(k for k, (n, lay, r) in enumerate(tags) if n == "dip" and lay == "Metal3")
    n, lay, r = tags[i]
    tags[i] = (n, lay, A.Rect(r.x0, r.y0, r.x1, r.y1 + 0.5))
    rep = A.symmetry_report(tags, L.SWAP)
    ma, mc = rep["pairs"][("dip", "din")]["Metal3"]
    assert abs(ma["length"] - mc["length"]) > GRID


# ------------------------------------------------------------------ kit decks
def test_drc_clean_full_deck(nominal):
    _, d, _ = nominal
    assert d.clean, d.summary()


def test_lvs_matches_the_simulated_netlist(nominal):
    _, _, v = nominal
    assert v.match, v.summary()


def _judged(flows, name, kind, reader):
    """Judge one planted layout fault's command (in its copy): what it failed, the outcome
    written to build/faults/ (tests/planted.py), the test failing on what it did not fail."""
    _, r, _ = flows["planted"][name]
    failed, figs = reader(r)
    missing = planted.judge(name, kind, failed, command=r.command, seconds=r.seconds, figures=figs)
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, kind)}"
    return r, failed, figs


def test_planted_wide_latch_device_in_layout_only_fails_lvs(nominal, flows):
    assert nominal[2].match
    r, failed, _ = _judged(flows, "comparator/wide", "lvs", planted.lvs_failed)
    assert failed == ["mismatch"]
    w = nlmod.build().sizing["devices"]["latn"]["w"]
    assert f"'W', {round(w * 1.4, 4)}" in r.stdout, r.stdout[-2000:]


def test_planted_clk_open_fails_lvs(nominal, flows):
    assert nominal[2].match
    _, failed, _ = _judged(flows, "comparator/clk_open", "lvs", planted.lvs_failed)
    assert failed == ["mismatch"]


def test_planted_space_in_input_pair_fails_drc_on_m1b(nominal, flows):
    assert nominal[1].clean
    _, failed, figs = _judged(flows, "comparator/space", "drc", planted.drc_failed)
    assert failed == ["M1.b"], figs


# ------------------------------------------------------------------ extracted netlist
def _tdec(text, run):
    tt = pdk.parse_corner("tt")
    spice.run(b.decision_deck(tt, 10e-3, text), run, "tdec")
    m = re.search(r"^tdec\s*=\s*([-+0-9.eE]+)", (Path(run) / "tdec.log").read_text(), re.M)
    return float(m.group(1)) if m else float("nan")


@pytest.fixture(scope="module")
def extracted(flows):
    """The nominal flow's PEX step (pex.extract of the drawn cell, before the flow's hook,
    allowance and RC corners)."""
    return flows["nominal"].steps["pex"]


def _mos(text):
    """Counter of (model, w, l) over the MOS instances of sacomp, leaving out devices whose
    terminals are all on one net (the PMOS row dummies, tied to vdd on every terminal)."""
    from collections import Counter
    sub = cdl.parse_netlist(text)["sacomp"]["devices"]
    return Counter((m, round(p["w"] * 1e6, 4), round(p["l"] * 1e6, 4)) for m, p, nets, _ in sub
                   if m in cdl.MOS_MODELS and len({n.split(".")[0] for n in nets}) > 1)


def test_extracted_and_simulated_netlists_carry_the_same_instances(extracted):
    """Like-for-like Monte Carlo (issue 11): the kit draws mismatch per instance; the
    simulated netlist has one instance per finger, as Magic extracts them."""
    sim, ext = _mos(nlmod.build().text), _mos(extracted.netlist.read_text())
    assert sim == ext, (sim - ext, ext - sim)
    # and the device form (one instance per device) would not be
    assert _mos(nlmod.build(per_finger=False).text) != ext


def test_extracted_netlist_decides(nominal, extracted, tmp_path):
    px = extracted
    text = px.netlist.read_text()
    assert text.lower().count(".subckt sacomp ") == 1
    n_sim = len(_mos(nlmod.build().text)) if hasattr(_mos(nlmod.build().text), "__len__") else 1
    assert px.counts["devices"] >= min(n_sim, 40) and px.counts["C"] > 50 and px.counts["R"] > 50
    with ThreadPoolExecutor(2) as ex:
        ts = ex.submit(_tdec, nlmod.build().text, tmp_path / "tdec_sch")
        te = ex.submit(_tdec, text, tmp_path / "tdec_ext")
        t_sch, t_ext = ts.result(), te.result()
    # the decision is reached on the extracted netlist, later than on the schematic
    assert 0 < t_sch < t_ext < 0.55e-9, (t_sch, t_ext)


CASE = Path(__file__).parent / "cases" / "comparator_extracted.yaml"
TOL = dict(rel=0.02, abs=2e-3)


def _record():
    import yaml
    return yaml.safe_load(CASE.read_text())


@pytest.fixture(scope="module")
def extracted_rows(flows, out):
    """The benches on the extracted netlist in the CI form, which is the form the record was
    measured in (`check --source extracted --corners tt,extremes --quick` with the record's
    seeds: quick S-curves of 50 cycles a level, the record's Monte Carlo seeds): at tt and at
    each recorded worst corner every row the record holds there, with the benches those rows
    need and only those (measure.Plan.rows), all corners in one plan."""
    from shuntpeak.blocks.comparator import measure as meas
    rec = _record()
    text = flows["nominal"].text
    cs = list(rec["corners"])
    corners = [pdk.parse_corner(str(c)) for c in cs]
    meas._run.errors.clear()
    p = meas.Plan.make(corners, quick=True, seeds=rec["seeds"], dut_text=text)
    p.rows = {c.name: set(rec["corners"][str(k)]["rows"]) for c, k in zip(corners, cs)}
    p.pvt, p.workers = False, 2
    r = meas.run_plan(p, out / "extracted")
    assert not meas._run.errors, meas._run.errors[-1]
    return rec, {str(k): r["rows"][c.name] for c, k in zip(corners, cs)}


def test_record_seeds_are_sized_by_the_chi_square_bound():
    """The record's seed count: the fewest whose σ estimate keeps the worst σ it recorded
    after extraction below the 8 mV limit with 95 % confidence (spec.seeds_to_separate), and
    never fewer than the 10 of offset_mean's basis."""
    from shuntpeak import spec as specmod
    from shuntpeak import block
    rec = _record()
    sp = specmod.load(block.spec_path("comparator"))
    worst = max(v["rows"]["offset_sigma"]["value"] for v in rec["corners"].values()
                if "offset_sigma" in v["rows"])
    n = max(specmod.seeds_to_separate(worst, sp.row("offset_sigma").limit["max"]), 10)
    assert rec["seeds"] == list(range(1, n + 1)), (worst, n, rec["seeds"])


def test_extracted_rows_at_tt_and_worst_corners(extracted_rows):
    """`check comparator --source extracted` in its CI form against the record written from a
    measured `check --source extracted --corners tt,extremes --quick` run with the same seeds
    (tests/cases/comparator_extracted.yaml, committed: a missing record is an error): the
    record holds every row at tt and the rows spec.yaml records at each worst corner, CI
    measures every one of them, every row's verdict is the record's (a recorded miss still
    misses: no silent pass), and every row reproduces its recorded value within 2 % (the same
    netlist, benches, Monte Carlo seeds and S-curve noise seeds)."""
    from shuntpeak import spec as specmod
    from shuntpeak import block
    rec, got = extracted_rows
    sp = specmod.load(block.spec_path("comparator"))
    tt = pdk.parse_corner("tt")
    want_rows = {tt.spec: {r.id for r in sp.rows}}
    for e in sp.meta["extremes"]:
        want_rows.setdefault(pdk.parse_corner(str(e["corner"])).spec, set()).update(e["rows"])
    assert {pdk.parse_corner(str(c)).spec: set(v["rows"]) for c, v in rec["corners"].items()} == want_rows
    n = 0
    for c, rows in got.items():
        want = rec["corners"][c]["rows"]
        assert set(rows) == set(want), c
        for rid, v in rows.items():
            r = want[rid]
            assert v == v, (c, rid)                                # measured (not NaN)
            assert v == pytest.approx(r["value"], **TOL), (c, rid, v, r["value"])
            assert sp.row(rid).judge(v)[0] == r["pass"], (c, rid, v, r)
            n += 1
    assert n >= 12


def _latch_deck(flows):
    """The extracted netlist the planted copy's check simulated: a deck its offset bench wrote
    (the deck holds the netlist under test)."""
    _, _, out = flows["planted"]["comparator/latch"]
    decks = sorted(Path(out).glob("*/vos_sys_q0/vos.cir"))
    assert len(decks) == 1, decks
    return decks[0].read_text()


def test_planted_latch_extracted_fails_the_offset_row(flows, extracted_rows):
    """The planted fault `latch` (tests/faults/comparator/latch.patch) after extraction, by
    `check comparator --source extracted --corners tt --quick --rows offset_sys` in its copy:
    DRC clean and LVS matching its own netlist (the flow refuses to simulate otherwise, and
    no results are written), the drawn M3 fingers 40 % wider than M4's (the extracted
    instances), and the extracted systematic offset (nominal devices, memory-free bisection)
    fails its ±1 mV row and lies more than the row's whole width (2 mV) from the nominal
    extracted cell's. (The nominal extracted cell itself misses the row by 0.08 mV since issue
    19 counts its wiring capacitance right: the drawn cell's asymmetry, listed among the
    unmet figures.)"""
    name = "comparator/latch"
    tree, r, out = flows["planted"][name]
    failed, figs = planted.check_failed_rows(tree, "comparator", out)
    missing = planted.judge(name, "extracted", failed, command=r.command, seconds=r.seconds,
                            figures=figs)
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, 'extracted')}"
    assert r.returncode == 1 and "DRC sacomp: clean" in r.stdout and "LVS sacomp: MATCH" in r.stdout, \
        r.stdout[-3000:]
    # drawn: the extracted instances are the nominal netlist's with M3's fingers (and only
    # they, the latch finger count ng) at 1.4 times the latch finger width
    lat = nlmod.build().sizing["devices"]["latn"]
    wf, ng, ll = lat["w"] / lat["ng"], lat["ng"], lat["l"]
    key = lambda w: ("sg13_lv_nmos", round(w, 4), round(ll, 4))      # noqa: E731
    want = _mos(nlmod.build().text)
    want[key(wf)] -= ng
    want[key(wf * 1.4)] += ng
    got = _mos(_latch_deck(flows))
    assert +want == got, (want - got, got - want)
    v = figs["offset_sys"]["value"]
    nom = extracted_rows[1]["tt/typ/typ/27"]["offset_sys"]
    row = specmod.load(block.spec_path("comparator")).row("offset_sys")
    assert not row.judge(v)[0] and abs(v - nom) > 2.0, (nom, v)


def test_extracted_netlists_follow_the_allowance_rule(flows):
    """Every MOS of the flow's extracted comparator (nominal, and the planted fault's as its
    copy's check simulated it) carries the layout allowance rule (verify/allowance.py):
    pre_layout=0 and its two gate capacitors."""
    from shuntpeak.verify import allowance
    for k, text in (("nominal", flows["nominal"].text), ("latch", _latch_deck(flows))):
        assert allowance.violations(text, "sacomp") == [], k
        body = re.search(r"^\.subckt sacomp .*?^\.ends", text, re.S | re.M | re.I).group(0)
        mos = [l for l in body.splitlines() if l.startswith("X") and " sg13_lv_" in l]
        assert len(mos) >= 50 and all("pre_layout=0" in l for l in mos), k
        assert sum(1 for l in body.splitlines() if l.startswith("Cpl_")) == 2 * len(mos), k
