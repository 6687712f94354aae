"""Shared bias cell (issue 8, block 5): every spec row through measure + spec.evaluate.

CI form: every row at tt and, at each worst corner recorded in spec.yaml `extremes`, the rows
recorded there with the benches they need (block.Options.rows; quick: 16 NF points; SEEDS Monte
Carlo seeds, sized by the chi-square bound); the planted faults (patches under tests/faults/bias/,
each applied to a copy of the tree and checked there by `check bias --rows ...`) at tt and at
their rows' worst corners.
SHUNTPEAK_LONG=1: the full 135-corner matrix with 20 seeds.
"""
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import planted
from shuntpeak import block, pdk, rfbench, spice, spec as specmod
from shuntpeak.blocks.bias import measure, netlist

SPEC = specmod.load(block.spec_path("bias"))
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim"}


SIGMA_ROWS = ("sigma_ilna_pct", "sigma_isq_pct", "sigma_iint_pct")
# the CI form's Monte Carlo: the fewest seeds whose σ estimates keep each σ row's worst recorded
# value (spec.yaml extremes) below its limit with 95 % confidence (chi-square bound)
SEEDS = list(range(1, specmod.seeds_for(SPEC, {r: max(SPEC.recorded(r)) for r in SIGMA_ROWS}) + 1))


def _run(nl, corners, out, seeds=None, quick=True, rows=None):
    """measure in the run folder out (a test's tmp_path; not a fixed build/ path); SEEDS by
    default."""
    opts = block.Options(quick=quick, long=False, seeds=seeds or SEEDS, workers=2, out=out,
                         progress=False)
    return measure.measure(nl, corners, opts, rows=rows)


def ci_corners():
    return pdk.corner_set("tt,extremes", SPEC.extremes())


def ci_rows(corners, spec=SPEC):
    """{corner name: rows}: every row at tt, the recorded rows at each recorded worst corner."""
    rows = {pdk.TT.name: {r.id for r in spec.rows}}
    for e in spec.meta["extremes"]:
        c = next(c for c in corners if c.spec == pdk.parse_corner(str(e["corner"])).spec)
        rows.setdefault(c.name, set()).update(e["rows"])
    assert set(rows) == {c.name for c in corners}
    return rows


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    corners = ci_corners()
    return corners, _run(netlist.build(), corners, tmp_path_factory.mktemp("bias_ci"),
                         rows=ci_rows(corners))


def test_spec_records_worst_corners():
    ex = SPEC.meta.get("extremes") or []
    assert ex, "spec.yaml records no worst corners (run check bias --corners pvt)"
    rows = {r.id for r in SPEC.rows}
    covered = {rid for e in ex for rid in e["rows"]}
    assert covered == rows                     # every row has its recorded worst corner
    for e in ex:
        pdk.parse_corner(e["corner"])          # each one a valid corner


def test_netlist_is_kit_devices_only():
    nl = netlist.build()
    body = nl.text.split(f".subckt {nl.subckt} ")[1].split(f".ends {nl.subckt}")[0]
    elems = [ln for ln in body.splitlines()[1:] if ln.strip() and not ln.startswith("*")]
    assert len(elems) > 15
    for ln in elems:
        assert ln[0] in "Xx", f"not a kit device call: {ln}"
        model = [t for t in ln.split() if "=" not in t][-1]
        assert model in KIT, ln
    assert nl.ports == ["vdd", "gnd", "ilna", "isq", "iint"]
    assert re.search(rf"^\.subckt {nl.subckt} vdd gnd ilna isq iint$", nl.text, re.M)


def test_every_row_passes_at_ci_corners(nominal):
    corners, res = nominal
    want = ci_rows(corners)
    assert {(c, r) for c, rows in res.items() for r in rows} == {(c, r) for c, rs in want.items() for r in rs}
    verdicts = [v for v in specmod.evaluate(SPEC, res) if v.row.id in res[v.corner]]
    assert len(verdicts) >= len(SPEC.rows) + len(SPEC.meta["extremes"])
    for v in verdicts:
        assert math.isfinite(v.value), f"{v.corner} {v.row.id} not measured"
        assert v.passed, f"{v.corner} {v.row.id} = {v.value:.4g} misses {v.row.limit}"


def _fingers(dev):
    m = netlist.load_sizing()["mos"][dev]
    return m["ng"] * m["m"]


def test_outputs_follow_the_mirror_ratios(nominal):
    # all three outputs are PMOS fingers of the same unit finger on the same gate: the currents
    # follow the finger counts (within the output conductance: the loads' pins differ)
    _, res = nominal
    r = res[pdk.TT.name]
    ratio = _fingers("MPL") / _fingers("MPSQ")
    assert abs(r["ilna_ua"] / r["isq_ua"] / ratio - 1) < 0.05
    assert abs(r["ilna_ua"] / r["iint_ua"] / ratio - 1) < 0.05
    assert abs(r["isq_ua"] - r["iint_ua"]) < 0.03 * r["isq_ua"]


def test_consumer_diode_replicas_match_the_consumers():
    # the bench loads isq/iint with the consumers' own iref diodes, written as those blocks write
    # them (one finger per instance); the integrator's W/L is a copy (no import), checked here
    # against its sizing
    import yaml
    deck = measure.mc_deck(netlist.build(), pdk.TT, 1)
    blocks = block.spec_path("bias").parents[1]
    for blk, inst in (("squarer", "XLs ns ns"), ("integrator", "XLi ni ni")):
        f = blocks / blk / "sizing.yaml"
        assert f.is_file(), f          # both consumers are in the tree: a lost sizing is an error
        mb = yaml.safe_load(f.read_text())["mos"]["MB"]
        want = f"{inst} 0 0 sg13_lv_nmos w={mb['w'] / mb['ng']:g}u l={mb['l']}u ng=1 m={mb['ng']}"
        assert want in deck.splitlines(), (blk, want)


def test_monte_carlo_draws_distinct_devices(tmp_path):
    c = pdk.TT
    nl = netlist.build()
    jobs = [(measure.mc_deck(nl, c, s), tmp_path / f"s{k}", "mc")
            for k, s in enumerate((3, 3, 4))]
    spice.run_many(jobs, workers=2)
    v = [spice.read_meas(j[1] / "mc.log")["ilna"] for j in jobs]
    assert v[0] == v[1]                         # same seed, same draw
    assert abs(v[0] - v[2]) > 1e-3 * v[0]       # another seed, other devices


def _mirror_w_corners():
    """tt and the recorded worst corners of gm_r_lna (the row the planted mirror_w must fail)."""
    ex = [e for e in SPEC.meta["extremes"] if "gm_r_lna" in e["rows"]]
    return [pdk.TT] + [pdk.parse_corner(e["corner"]) for e in ex]


# the planted faults of the netlist (patches under tests/faults/bias/): the check each runs in
# its copy, on the rows it must fail and the rows it must move or leave (their benches only)
PLANTED = {
    "bias/mirror_w": (",".join(c.spec for c in _mirror_w_corners()), "gm_r_lna,ilna_ua"),
    "bias/sq_fingers": ("tt", "isq_ua,iint_ua"),
}


def _planted(tmp_path_factory, name):
    corners, rows = PLANTED[name]
    tree, out, r, failed, figs = planted.check(
        tmp_path_factory.mktemp(name.replace("/", "_")), name, "bias", "--corners", corners,
        "--quick", "--rows", rows, "--seeds", "2", "--workers", "1")
    missing = planted.judge(name, "schematic", failed, command=r.command, seconds=r.seconds,
                            figures=figs)
    got = {}
    for v in json.loads((out / "bias_results.json").read_text()):
        got.setdefault(v["corner"], {})[v["id"]] = (v["value"], v["pass"])
    return r, failed, missing, got


@pytest.fixture(scope="module")
def planted_runs(tmp_path_factory):
    """Each planted netlist fault's check in its copy, two at a time (one process each)."""
    with ThreadPoolExecutor(2) as ex:
        fs = {k: ex.submit(_planted, tmp_path_factory, k) for k in PLANTED}
        return {k: f.result() for k, f in fs.items()}


def test_planted_mirror_w_fails_its_row(planted_runs):
    # the LNA output mirror drawn at 0.7× width: gm·R of the LNA's bias falls ~18 %
    name = "bias/mirror_w"
    r, failed, missing, got = planted_runs[name]
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, 'schematic')}"
    assert r.returncode == 1
    corners = _mirror_w_corners()
    assert set(got) == {c.spec for c in corners}
    for c in corners:
        rows = got[c.spec]
        assert set(rows) == {"gm_r_lna", "ilna_ua"} and rows["gm_r_lna"][0] is not None
        assert math.isfinite(rows["gm_r_lna"][0]) and not rows["gm_r_lna"][1], (c.spec, rows)
    assert got[pdk.TT.spec]["ilna_ua"][0] < 0.8 * 100.0


def test_planted_sq_fingers_fails_its_row(nominal, planted_runs):
    # the squarer output drawn with 4 of its 10 fingers: isq falls to ≈ 0.4×, below the squarer's floor
    name = "bias/sq_fingers"
    r, failed, missing, got = planted_runs[name]
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, 'schematic')}"
    assert r.returncode == 1 and set(got) == {pdk.TT.spec}
    g = got[pdk.TT.spec]
    assert set(g) == {"isq_ua", "iint_ua"} and not g["isq_ua"][1]
    ref = nominal[1][pdk.TT.name]
    assert abs(g["isq_ua"][0] / ref["isq_ua"] - 0.4) < 0.04
    assert abs(g["iint_ua"][0] / ref["iint_ua"] - 1) < 0.01      # the other output untouched


def test_settle_time_flags_a_hung_start():
    t = np.linspace(0, 21e-6, 2101)
    ok = np.where(t < 1.5e-6, 0.0, 1e-4)
    ts, fin = measure.settle_time(t, ok, 1e-6)
    assert abs(ts - 0.5e-6) < 2e-8 and fin == pytest.approx(1e-4)
    hung = np.zeros_like(t)
    ts, _ = measure.settle_time(t, hung, 1e-6)
    assert math.isnan(ts)


def test_nf_bench_copy_matches_rf_noise_deck(tmp_path):
    """The bias folder's copy of the LNA noise deck, with the ideal iref, gives the same NF as
    shuntpeak/rf/noise.cir.j2 (rfbench), so the NF difference measures the cell alone."""
    from shuntpeak.blocks.lna import netlist as lna_nl
    lna = lna_nl.build()
    c = pdk.TT
    d1, d2 = (tmp_path / k for k in ("mine", "rf"))
    mine = measure.nf_deck(None, c, d1, 16)
    ref = rfbench._deck("rf/noise.cir.j2", lna.text, lna.subckt, c, lna.sizing["iref"],
                        nf_pts=16, probes=(), out=d2)
    spice.run_many([(mine, d1, "nf"), (ref, d2, "noise")], workers=2)
    a = np.loadtxt(d1 / "inoise.txt", ndmin=2)
    b = np.loadtxt(d2 / "inoise.txt", ndmin=2)
    assert np.allclose(a, b, rtol=1e-6)



def test_consumers_compact_form_is_the_same_cell(tmp_path):
    """The consumers' benches draw iref from netlist.build(per_finger=False) (one instance per
    device): the same devices, so the same operating point as the per-finger netlist that is
    laid out and run in Monte Carlo (to 1e-4), and the same CDL after LVS combines fingers."""
    from shuntpeak.blocks.bias.measure import _head, _op_lines
    jobs = []
    for k, nl in (("finger", netlist.build()), ("compact", netlist.build(per_finger=False))):
        deck = (_head(nl, pdk.TT, "op") + f"Vdd vdd 0 {pdk.TT.vdd}\n.control\nset num_threads=1\n"
                + _op_lines() + ".endc\n.end\n")
        jobs.append((deck, tmp_path / k, "op"))
    spice.run_many(jobs, workers=2)
    a, b = (spice.read_meas(j[1] / "op.log") for j in jobs)
    for key in ("ilna", "isq", "iint", "idd"):
        assert abs(a[key] / b[key] - 1) < 1e-4, (key, a[key], b[key])
    n_f = sum(ln.startswith("X") for ln in netlist.build().text.splitlines())
    n_c = sum(ln.startswith("X") for ln in netlist.build(per_finger=False).text.splitlines())
    assert n_f > 4 * n_c                       # the per-finger form is what Magic extracts


def test_rows_run_only_their_benches_and_give_the_full_runs_values(nominal, tmp_path):
    """measure(rows=...) at tt with a dc row and a start-up row: only those rows come back,
    their values are the full run's, and the benches no asked row needs (Monte Carlo, NF, the
    other start-up ramp) did not run."""
    want = {"ilna_ua", "startup_fast_us"}
    res = _run(netlist.build(), [pdk.TT], tmp_path, rows={pdk.TT.name: want})
    got, ref = res[pdk.TT.name], nominal[1][pdk.TT.name]
    assert set(got) == want
    for k in want:
        assert got[k] == pytest.approx(ref[k], rel=1e-9), k
    d = tmp_path / pdk.TT.name
    assert (d / "dc").is_dir() and (d / "start_fast").is_dir()
    assert not (d / "mc").exists() and not (d / "start_slow").exists() and not (d / "nf_cell").exists()
