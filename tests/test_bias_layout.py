"""Layout of the shared bias cell (issue 21): drawn from the simulated netlist's device list,
matched arrays as stated, pins facing their consumers; DRC (full deck), LVS against the
simulated netlist, the extracted check at tt and the recorded worst corners (held against
tests/cases/bias_extracted.yaml), and the planted faults (patches under tests/faults/bias/,
each applied to a copy of the tree), each caught by the real command run in its copy.

Run time on two cores: the extracted check (layout, DRC, LVS, PEX, then the benches at 11
corners, 10 Monte Carlo seeds) is most of it; the faults add one DRC, one LVS and one more
extraction with a bench run at tt (`drc bias`, `lvs bias`, `check bias --source extracted`).
"""
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

import planted
from shuntpeak import block, pdk, records, spec as specmod
from shuntpeak.blocks.bias import layout as L
from shuntpeak.blocks.bias import measure, netlist
from shuntpeak.layout import array as A
from shuntpeak.verify import allowance, cdl, rc_corners

import shared_flows

SPEC = specmod.load(block.spec_path("bias"))
CASE = Path(__file__).parent / "cases" / "bias_extracted.yaml"
# how far a re-measured extracted figure may lie from the record, which holds the CI form
# itself (`records ci`: the same netlist, decks and Monte Carlo seeds; a factor of two, a swapped
# sign or a lost row is far outside)
TOL_REL = 0.02
TOL_ABS = {"startup_slow_us": 5.0, "startup_fast_us": 0.1, "nf_delta_db": 0.01}


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("bias_layout")


@pytest.fixture(scope="module")
def cell():
    """The nominal cell, drawn once for the geometry tests (routing takes a few seconds)."""
    return L.build()


@pytest.fixture(scope="module")
def flow_nominal(tmp_path_factory):
    """The nominal netlist through the extraction flow, once per test run (tests/shared_flows.py)."""
    return shared_flows.flow(tmp_path_factory, "bias", netlist.build())


# the planted layout faults: each a patch applied to a copy of the tree, the real command there
PLANTED_LAYOUT = {"bias/wide": ("lvs", planted.lvs_failed), "bias/space": ("drc", planted.drc_failed)}


def _planted_layout(tmp_path_factory, name):
    kind, reader = PLANTED_LAYOUT[name]
    tree = planted.plant(tmp_path_factory.mktemp(name.replace("/", "_")), name)
    r = planted.run(tree, kind, "bias")
    failed, figs = reader(r)
    missing = planted.judge(name, kind, failed, command=r.command, seconds=r.seconds, figures=figs)
    return r, failed, figs, missing


@pytest.fixture(scope="module")
def checks(tmp_path_factory, flow_nominal):
    """DRC and LVS of the nominal cell (the shared flow's own runs) and the two planted layout
    faults' commands in their copies (`lvs bias`, `drc bias`), side by side."""
    with ThreadPoolExecutor(2) as ex:
        jobs = {k: ex.submit(_planted_layout, tmp_path_factory, k) for k in PLANTED_LAYOUT}
        res = {k: v.result() for k, v in jobs.items()}
    res["drc"], res["lvs"] = flow_nominal.steps["drc"], flow_nominal.steps["lvs"]
    return None, res


def _corners():
    return rc_corners.paired(pdk.corner_set("tt,extremes", SPEC.extremes()), SPEC)


@pytest.fixture(scope="module")
def extracted(out, flow_nominal):
    """The extracted netlist (flow: layout, DRC, LVS, PEX, allowance, RC corners) and the
    benches' figures at tt and the recorded worst corners, CI form."""
    nl = flow_nominal.netlist
    corners = _corners()
    opts = block.Options(quick=True, long=False, workers=2, out=out / "ext", progress=False,
                         seeds=_seeds())
    res = measure.measure(nl, corners, opts, rows=_rows(corners))
    return nl, corners, res


def _seeds():
    """The CI form's Monte Carlo seeds: the fewest whose σ estimates keep each σ row's worst
    value in the record's run (every corner of the extracted matrix) below its limit with 95 %
    confidence (spec.seeds_for, chi-square bound)."""
    rec = yaml.safe_load(CASE.read_text())
    worst = {r: max(v[r] for v in rec["run_rows"].values()) for r in
             ("sigma_ilna_pct", "sigma_isq_pct", "sigma_iint_pct")}
    return list(range(1, specmod.seeds_for(SPEC, worst) + 1))


def test_record_is_of_the_ci_forms_seeds():
    assert yaml.safe_load(CASE.read_text())["seeds"] == _seeds()


def _rows(corners):
    """Every row at tt, the recorded rows at each recorded worst corner (records.ci_corners)."""
    want = records.ci_corners(SPEC)
    return {c.name: set(want[c.spec]) for c in corners}


# ------------------------------------------------------------------ drawn from the netlist
def test_every_device_is_drawn_from_the_device_list(cell):
    devs = netlist.devices()
    drawn = {}
    for f, x, wd, l in [t for p in ("core_a", "core_b", "naux", "pmir_a", "pmir_b", "paux")
                        for t in cell.info["part_fingers"][p]]:
        if f != A.DUMMY:
            n, w = drawn.get(f, (0, 0.0))
            drawn[f] = (n + 1, round(w + wd, 6))
    for name, ds in devs.items():
        d = ds[0]
        if not d.model.startswith("sg13_lv_"):
            continue
        if name == "MDN":                          # the core rows' end dummies
            assert cell.info["dummies"]["core"] == d.ng * d.m == 4
            continue
        n, w = drawn[name]
        assert n == d.ng * d.m and abs(w - d.w * d.m) < 1e-6, (name, drawn[name], d)
    # resistors: every segment drawn as a segment of its length; the MIM plates their size
    segs = cell.info["res_segments"]
    for r in ("Rs", "Rt", "Rc", "Rf"):
        assert sorted(segs[r]) == sorted((d.model, d.w, d.l) for d in devs[r]), r
    for c in ("Cf", "Co"):
        assert cell.info["caps"][c] == (devs[c][0].w, devs[c][0].l)
    # the cell's CDL is the simulated netlist itself
    ref = cdl.parse_netlist(cdl.to_cdl(netlist.build()))["bias"]["devices"]
    own = cdl.parse_netlist(cell.cdl())["bias"]["devices"]
    assert sorted(map(str, ref)) == sorted(map(str, own))


def _centroid(fingers, dev):
    xs = [x for f, x, _, _ in fingers if f == dev]
    return sum(xs) / len(xs)


def test_core_pair_is_common_centroid_with_dummies(cell):
    """MN1 and MN2 (1:4) in two equal rows, each its own mirror image about the axis x = 0:
    both devices' centroids on the axis, in x and (equal rows) in y; a dummy at each row end."""
    rows = cell.info["core_rows"]
    assert rows[0] == rows[1]
    for p in ("core_a", "core_b"):
        fingers = cell.info["part_fingers"][p]
        seq = [f for f, *_ in sorted(fingers, key=lambda t: t[1])]
        assert seq[0] == seq[-1] == A.DUMMY and A.DUMMY not in seq[1:-1]
        assert seq == seq[::-1]                   # the row is its own mirror image
        for dev in ("MN1", "MN2"):
            assert abs(_centroid(fingers, dev)) < 1e-6, (p, dev)


def test_pmos_mirror_rows_are_mirror_images_with_the_core_mirror_together(cell):
    rows = cell.info["pmos_rows"]
    for r in rows:
        assert r == r[::-1]                        # each row its own mirror image
    assert any("MP1" in r and "MP2" in r for r in rows)
    for p in ("pmir_a", "pmir_b"):
        fingers = cell.info["part_fingers"][p]
        seq = [f for f, *_ in sorted(fingers, key=lambda t: t[1])]
        assert seq[0] == seq[-1] == A.DUMMY
        for dev in set(seq) - {A.DUMMY}:
            assert abs(_centroid(fingers, dev)) < 1e-6, (p, dev)
    # every output mirror is a set of unit fingers of the reference MP2's finger
    devs = netlist.devices()
    wf = {n: devs[n][0].w / devs[n][0].ng for n in ("MP1", "MP2", "MP3", "MPL", "MPSQ", "MPIN")}
    assert len(set(wf.values())) == 1 and len({devs[n][0].l for n in wf}) == 1


def test_pmos_rows_handle_another_finger_count():
    """A netlist with MPSQ at 4 of its 10 fingers (the sizing of the planted fault sq_fingers,
    tests/faults/bias/sq_fingers.patch) gets PMOS rows that stay mirror images (the rows the
    layout draws, L.pmos_rows); that the cell is drawn from it, DRC clean and matching it in
    LVS, is the planted fault's extracted check (test_planted_sq_fingers_after_extraction...)."""
    sz = netlist.load_sizing()
    sz["mos"]["MPSQ"].update(ng=4, w=round(sz["mos"]["MPSQ"]["w"] / sz["mos"]["MPSQ"]["ng"] * 4, 6))
    rows = L.pmos_rows(L.array_devices(netlist.devices(sizing=sz)))
    for r in rows:
        assert r == r[::-1]
    assert sum(r.count("MPSQ") for r in rows) == 2


def test_pins_face_their_consumers_on_the_stated_metal(cell):
    area = cell.info["area"]
    edge = {"west": lambda r: abs(r.x0 - area.x0) < 1e-6, "east": lambda r: abs(r.x1 - area.x1) < 1e-6,
            "north": lambda r: abs(r.y1 - area.y1) < 1e-6, "south": lambda r: abs(r.y0 - area.y0) < 1e-6}
    assert set(cell.pins) == set(netlist.PORTS)
    for name, side in L.PINS.items():
        p = cell.pins[name]
        assert p.metal == L.PIN_METAL == "Metal4", name
        assert edge[side](p.rect), (name, side, p.rect, area)
    assert L.PINS["ilna"] == "west" and L.PINS["isq"] == L.PINS["iint"] == "east"


def test_drc_clean_and_lvs_matches_the_simulated_netlist(checks):
    _, r = checks
    assert r["drc"].clean, r["drc"].violations
    assert r["lvs"].match, r["lvs"].differences


def test_planted_layout_faults_are_caught(checks):
    _, r = checks
    for name, (kind, _) in PLANTED_LAYOUT.items():
        _, failed, _, missing = r[name]
        assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, kind)}"
    assert r["bias/wide"][1] == ["mismatch"]              # MPL wider in the layout only
    v = r["bias/space"][2]["rules"]
    assert set(v) == {"M1.b"} and v["M1.b"] == 1, v      # the spacing cut, named by its rule


# ------------------------------------------------------------------ after extraction
def test_extracted_netlist_follows_the_allowance(extracted):
    nl, _, _ = extracted
    assert nl.source == "extracted"
    assert allowance.violations(nl.text, "bias") == []


def test_extracted_rows_pass_at_tt_and_the_worst_corners(extracted):
    _, corners, res = extracted
    want = _rows(corners)
    assert {(c, r) for c, rows in res.items() for r in rows} == {(c, r) for c, rs in want.items() for r in rs}
    verdicts = [v for v in specmod.evaluate(SPEC, res) if v.row.id in res[v.corner]]
    bad = [f"{v.corner} {v.row.id} = {v.value:.4g} (limit {v.row.limit})" for v in verdicts
           if not v.passed]
    assert not bad, bad


def test_extracted_figures_hold_the_record(extracted):
    """Each row at each CI corner against tests/cases/bias_extracted.yaml, whose `corners` are
    a run of this CI form (python -m shuntpeak.records ci bias RUN_CI): every row CI measures
    there is in the record, and the record holds no row CI does not measure."""
    _, corners, res = extracted
    rec = yaml.safe_load(CASE.read_text())
    names = {c.spec: c.name for c in corners}
    assert set(rec["corners"]) == set(names), "the record's CI corners are not spec.yaml's"
    n = 0
    for cs, c in rec["corners"].items():
        assert set(c["rows"]) == set(res[names[cs]]), cs
        for rid, r in c["rows"].items():
            got, want = res[names[cs]][rid], r["value"]
            tol = TOL_ABS.get(rid, TOL_REL * abs(want))
            assert math.isfinite(got) and abs(got - want) <= tol, (cs, rid, got, want)
            n += 1
    assert n >= len(SPEC.rows) + len(SPEC.meta["extremes"])
    # the record's full-matrix rows: every row at every corner of the matrix, all passing
    assert len(rec["run_rows"]) == 135
    for cs, rows in rec["run_rows"].items():
        assert set(rows) == {r.id for r in SPEC.rows}, cs
        for rid, v in rows.items():
            assert SPEC.row(rid).judge(v)[0], (cs, rid, v)


def test_extracted_moves_the_currents_by_the_layout_only(extracted, out):
    """The same benches on the schematic at tt: the extracted currents lie within 8 % of it
    (the extracted heads and routes add to Rs + Rt), not a factor or a sign away."""
    _, corners, res = extracted
    tt = [c for c in corners if c.mos == "tt" and c.temp == 27 and c.res == "typ"]
    cur = {"ilna_ua", "isq_ua", "iint_ua", "idd_ua"}
    sch = measure.measure(netlist.build(), tt, block.Options(quick=True, long=False, workers=2,
                                                             out=out / "sch_tt", progress=False),
                          rows={tt[0].name: cur})
    for rid in ("ilna_ua", "isq_ua", "iint_ua", "idd_ua"):
        a, b = sch[tt[0].name][rid], res[tt[0].name][rid]
        assert 0.92 < b / a < 1.08, (rid, a, b)


def test_planted_sq_fingers_after_extraction_fails_its_row(tmp_path_factory):
    """MPSQ with 4 of its 10 fingers in netlist and layout (tests/faults/bias/sq_fingers.patch,
    in a copy of the tree): `check bias --source extracted` there draws it, finds DRC clean
    and LVS matching (both changed; the flow refuses to simulate otherwise), and the squarer's
    current row fails after extraction at tt; the LNA's output is untouched."""
    name = "bias/sq_fingers"
    # the benches of the rows it must fail and must leave (the dc deck)
    tree, out, r, failed, figs = planted.check(
        tmp_path_factory.mktemp("bias_sq_fingers_ext"), name, "bias", "--source", "extracted",
        "--corners", "tt", "--quick", "--rows", "isq_ua,ilna_ua", "--seeds", "2")
    missing = planted.judge(name, "extracted", failed, command=r.command, seconds=r.seconds,
                            figures=figs)
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, 'extracted')}"
    assert "DRC bias: clean" in r.stdout and "LVS bias: MATCH" in r.stdout, r.stdout[-3000:]
    assert "isq_ua" in failed and "ilna_ua" not in failed
    assert figs["isq_ua"]["value"] < 30 and figs["ilna_ua"]["value"] > 80


def test_side_by_side_table_puts_both_runs_per_corner():
    sch = {"tt/typ/typ/27": {"ilna_ua": 102.0, "isq_ua": 51.0}}
    ext = {"tt/typ/typ/27": {"ilna_ua": 98.0, "isq_ua": 29.0}}
    md = records.side_by_side_md(SPEC, sch, ext)
    lines = [l for l in md.splitlines() if l.startswith("| ilna_ua") or l.startswith("| isq_ua")]
    assert len(lines) == 2
    assert "| 102 | 98 | -4 | 38 |" in lines[0]
    assert lines[1].endswith("✗ |") and "| -22 |" in lines[1]     # 29 µA misses the 30 µA floor
