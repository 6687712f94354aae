"""StrongARM comparator (issue 4): the real benches, short form in CI.

The CI form runs the whole check at tt, the planted fault `latch` (tests/faults/comparator/
latch.patch, applied to a copy of the tree, checked there by the real command) at tt with its
offset rows, and every row recorded at each recorded worst corner with the benches those rows
need. Sized by what it must catch:
SEEDS Monte Carlo seeds, the fewest whose σ estimate keeps the worst recorded schematic σ
(spec.yaml extremes) below the 8 mV limit with 95 % confidence (spec.seeds_to_separate,
chi-square bound), and never fewer than the 10 of offset_mean's basis; S-curves of the quick
form's 50 cycles a level. The long form (60 seeds, every bench at every recorded worst corner)
is tests_long/test_comparator_long.py (`make test-long`).
"""
import json
import math

import numpy as np
import pytest

import planted
from shuntpeak import pdk, spice, spec as specmod
from shuntpeak import block
from shuntpeak.__main__ import main as cli
from shuntpeak.blocks.comparator import bench as b

SPEC = specmod.load(block.spec_path("comparator"))


def _worst_recorded(rid: str) -> float:
    """The largest value of row rid in spec.yaml's worst-corner evidence."""
    vals = SPEC.recorded(rid)
    assert vals, f"spec.yaml records no worst corner for {rid}"
    return max(vals)


SEEDS = max(specmod.seeds_for(SPEC, {"offset_sigma": _worst_recorded("offset_sigma")}), 10)


def _run_check(out, *args):
    rc = cli(["check", "comparator", "--corners", "tt", "--quick", "--seeds", str(SEEDS),
              "--out", str(out), *args])
    data = json.loads((out / "measured.json").read_text())
    verdicts = json.loads((out / "comparator_results.json").read_text())
    return rc, data, verdicts


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return _run_check(tmp_path_factory.mktemp("comparator_nominal"))


LATCH = "comparator/latch"
OFFSET_ROWS = ("offset_sys", "offset_sigma", "offset_mean")


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    """The planted fault `latch` (tests/faults/comparator/latch.patch: the latch NMOS M3 40 %
    wider than M4 in the template) in a copy of the tree, through the real check there at tt,
    judged on the rows it must move with the benches they need and no other (`--rows`: the
    offset bisections and the Monte Carlo), with the nominal run's seeds (paired)."""
    tree, out, r, failed, figs = planted.check(
        tmp_path_factory.mktemp("comparator_latch"), LATCH, "comparator", "--corners", "tt",
        "--quick", "--rows", ",".join(OFFSET_ROWS), "--seeds", str(SEEDS))
    data = json.loads((out / "measured.json").read_text())
    return r, out, failed, figs, data


def test_check_passes_at_tt_with_every_row_measured(nominal):
    rc, data, verdicts = nominal
    ids = {r.id for r in SPEC.rows}
    got = {v["id"] for v in verdicts}
    assert got == ids
    for v in verdicts:
        assert v["value"] is not None and math.isfinite(v["value"]), v
        assert v["pass"], f"{v['id']} = {v['value']} {v['unit']} misses {v['limit']}"
    assert rc == 0
    # the specification's three rows are present with the specification's figures beside them
    for rid, lim in (("offset_sigma", 8), ("kick_diff", 5), ("t_dec", 300)):
        assert SPEC.row(rid).specification == {"max": lim}


def test_seed_count_is_sized_by_the_chi_square_bound():
    """SEEDS keeps the worst recorded σ (5.632 mV at ff/85 when this was written) below 8 mV at
    95 %: its upper bound with SEEDS seeds lies below the limit, with one seed fewer not."""
    from scipy.stats import chi2
    s, lim = _worst_recorded("offset_sigma"), SPEC.row("offset_sigma").limit["max"]
    n = specmod.seeds_to_separate(s, lim)
    assert s * math.sqrt((n - 1) / chi2.ppf(0.05, n - 1)) < lim
    assert s * math.sqrt((n - 2) / chi2.ppf(0.05, n - 2)) >= lim
    assert SEEDS == max(n, 10)


def test_monte_carlo_really_draws_mismatch(nominal):
    _, data, _ = nominal
    x = data["extra"]["tt_typ_typ_27C"]
    vos = np.array(x["mc_vos_mV"])
    assert x["mc_seeds"] == list(range(1, SEEDS + 1))
    assert len(set(np.round(vos, 4))) == len(vos)          # every seed its own devices
    assert 1.0 < np.std(vos, ddof=1) < 8.0                   # Pelgrom estimate ~3 mV
    assert np.all(np.abs(vos) < 39.0)                        # never stuck at the bisection rail


def test_same_seed_same_offset(tmp_path):
    c = pdk.Corner(mismatch=True)
    jobs = [(b.offset_deck(c, 7), tmp_path / "a", "vos"),
            (b.offset_deck(c, 7), tmp_path / "b", "vos"),
            (b.offset_deck(c, 8), tmp_path / "c", "vos")]
    spice.run_many(jobs)
    v = [spice.read_meas(j[1] / "vos.log")["vos"] for j in jobs]
    assert v[0] == v[1]
    assert abs(v[0] - v[2]) > 20e-6


def test_decision_time_vs_overdrive_is_monotonic(nominal):
    _, data, _ = nominal
    t = np.array(data["extra"]["tt_typ_typ_27C"]["tdec_vs_vod_ps"])
    assert np.all(np.isfinite(t))
    assert np.all(np.diff(t) < 2.0)                         # larger overdrive, faster
    assert t[0] - t[-1] > 100.0                              # 0.1 mV is much slower than 100 mV


def test_noise_s_curve_agrees_with_noise_analysis(nominal):
    _, data, _ = nominal
    x = data["extra"]["tt_typ_typ_27C"]
    assert 0.05 < x["sigma_pred_mV"] < 1.0
    assert abs(x["win_integral"] - 1.0) < 0.05              # weighting function integrates to 1
    ratio = x["sc_sigma_mV"] / x["sigma_pred_mV"]
    lim = SPEC.row("noise_agree").limit
    assert lim["min"] <= ratio <= lim["max"]
    assert sum(x["sc_n"]) >= 7 * 49                          # the quick form's 7 levels x 49


def _finger_w(text, dev):
    """Total width (µm) of a device's one-finger instances X<dev>_f1 … in a netlist text."""
    ws = [float(l.split("w=")[1].split("u")[0]) for l in text.splitlines() if l.startswith(f"X{dev}_f")]
    assert ws, f"no fingers of {dev}"
    return sum(ws)


def test_planted_latch_fails_the_offset_limit(nominal, faulty):
    """`check comparator` in the planted copy fails the systematic offset row; the netlist it
    simulated (read from a deck it wrote) holds M3 1.4 times M4, and only the offset benches
    ran; paired Monte Carlo against the nominal run shows why σ alone cannot catch it."""
    r, out, failed, figs, data = faulty
    tt = pdk.parse_corner("tt")
    nom = nominal[1]["rows"][tt.name]
    flt = data["rows"][tt.name]
    a = np.array(nominal[1]["extra"][tt.name]["mc_vos_mV"])
    f = np.array(data["extra"][tt.name]["mc_vos_mV"])
    shift = f - a
    sys_shift = flt["offset_sys"] - nom["offset_sys"]
    paired = {"corner": tt.spec, "seeds": SEEDS, "min_mV": float(shift.min()),
              "max_mV": float(shift.max()), "mean_mV": float(shift.mean()),
              "sys_shift_mV": sys_shift,
              "sigma_shift_mV": abs(float(np.std(f, ddof=1) - np.std(a, ddof=1)))}
    missing = planted.judge(LATCH, "schematic", failed, command=r.command, seconds=r.seconds,
                            figures={**figs, "paired": paired})
    assert not missing, f"{LATCH} fails {failed}, must fail {planted.must_fail(LATCH, 'schematic')}"
    assert r.returncode == 1 and "offset_sys" in failed
    # the fault is in the netlist the copy's benches simulated (one instance per finger: every
    # finger of M3 is wider, M4 is untouched), read from the deck its check wrote
    from shuntpeak.blocks.comparator import netlist
    deck = (out / tt.name / "vos_sys_q0" / "vos.cir").read_text()
    ref = netlist.build().text
    assert _finger_w(deck, b.LATCH_NFET) == pytest.approx(1.4 * _finger_w(deck, "M4"))
    assert _finger_w(deck, b.LATCH_NFET) == pytest.approx(1.4 * _finger_w(ref, b.LATCH_NFET))
    assert _finger_w(deck, "M4") == pytest.approx(_finger_w(ref, "M4"))
    # only the offset benches ran (the two bisections of the systematic offset, the seeds)
    assert sorted(p.name for p in (out / tt.name).iterdir()) == ["mc", "vos_sys_q0", "vos_sys_q1"]
    assert data["times"]["phase1_jobs"] == 2 + SEEDS and not (out / "pvt").exists()
    assert set(flt) == set(OFFSET_ROWS)
    lim = SPEC.row("offset_sys").limit
    assert abs(sys_shift) > lim["max"]                  # the shift alone exceeds the budget
    # paired Monte Carlo: the same seeds shift the same way by about the systematic shift,
    # while σ barely moves -- which is why σ alone cannot catch a one-sided sizing error
    assert np.all(np.sign(shift) == np.sign(sys_shift))
    assert abs(np.mean(shift) - sys_shift) < 1.0
    assert paired["sigma_shift_mV"] < 1.0


def test_netlist_finger_by_finger_is_the_device_form_split():
    """The simulated netlist carries one kit instance per finger (like Magic's extraction); per
    device its fingers add up to the template's width, share its nets and length, and carry
    the junction totals of the ng-finger device."""
    from shuntpeak.blocks.comparator import netlist
    from shuntpeak.verify import cdl
    pf = cdl.parse_netlist(netlist.build().text)["sacomp"]["devices"]
    dv = cdl.parse_netlist(netlist.build(per_finger=False).text)["sacomp"]["devices"]
    assert len(pf) == sum(int(p.get("ng") or 1) for _, p, _, _ in dv) > len(dv)
    for model, p, nets, name in dv:
        fs = [(m, q, n) for m, q, n, nm in pf if nm.startswith(f"{name}_f")]
        assert len(fs) == int(p["ng"]), name
        assert all(m == model and n == nets and q["ng"] == 1 and q["l"] == p["l"] for m, q, n in fs)
        assert sum(q["w"] for _, q, _ in fs) == pytest.approx(p["w"])
        j = netlist.junctions(p["w"] * 1e6, int(p["ng"]))
        assert sum(q["ad"] for _, q, _ in fs) == pytest.approx(j["ad"] * 1e-12, rel=1e-5)
        assert sum(q["as"] for _, q, _ in fs) == pytest.approx(j["as"] * 1e-12, rel=1e-5)


def test_finger_instances_keep_the_devices_current_and_junctions(tmp_path):
    """ngspice: an 8-finger device and its eight one-finger instances (netlist.expand_fingers)
    carry the same drain current and drain junction capacitance (kit model, operating point)."""
    from shuntpeak.blocks.comparator import netlist
    one = "X1 d1 g 0 0 sg13_lv_nmos w=16u l=0.2u ng=8"
    many = netlist.expand_fingers(one.replace("X1 d1", "X2 d2"))
    deck = (f"* fingers\n{pdk.Corner().lib_lines()}\nVg g 0 0.8\nVd1 d1 0 0.6\nVd2 d2 0 0.6\n"
            f"{one}\n{many}\n.control\nop\nlet i1 = -i(Vd1)\nlet i2 = -i(Vd2)\n"
            "let c1 = @n.x1.nsg13_lv_nmos[cjd]\n"
            + "let c2 = " + " + ".join(f"@n.x2_f{k}.nsg13_lv_nmos[cjd]" for k in range(1, 9))
            + "\nprint i1 i2 c1 c2\n.endc\n.end\n")
    spice.run(deck, tmp_path, "f")
    m = spice.read_meas(tmp_path / "f.log")
    assert m["i1"] > 1e-4 and m["i2"] == pytest.approx(m["i1"], rel=1e-6)
    assert m["c1"] > 1e-15 and m["c2"] == pytest.approx(m["c1"], rel=1e-3)


def test_cli_reports_missing_pdk(tmp_path):
    import subprocess
    import sys
    env = {"PDK_ROOT": str(tmp_path), "PATH": "/usr/bin:/bin"}
    r = subprocess.run([sys.executable, "-m", "shuntpeak", "check", "comparator", "--quick"],
                       env=env, capture_output=True, text=True, cwd=str(spice.REPO))
    assert r.returncode == 2 and "IHP SG13G2 not found" in r.stderr


# CI's form at the recorded worst corners: the quick benches (S-curves of 50 cycles a level)
# with SEEDS Monte Carlo seeds. The rows they measure with seeds or noise (offset σ and mean,
# noise_agree) are judged against their limits here, the others reproduce their recorded values.


def test_recorded_worst_corners(tmp_path):
    """CI runs the comparator at its recorded worst corners (quick form, SEEDS seeds), each corner with the benches of every row recorded there and only those
    (measure.Plan.rows; the long form, tests_long/test_comparator_long.py, runs every bench at
    every extreme): every recorded row is measured, the rows of benches the short form leaves
    as they are reproduce their recorded values, the recorded misses miss, the other recorded
    rows pass."""
    from shuntpeak.blocks.comparator import measure as meas
    from shuntpeak.blocks.comparator import netlist as nlmod
    out = tmp_path
    ext = SPEC.meta["extremes"]
    assert [pdk.parse_corner(str(e["corner"])) for e in ext] == SPEC.extremes()
    corners = [pdk.parse_corner(str(e["corner"])) for e in ext]
    rows = {c.name: set(e["rows"]) for c, e in zip(corners, ext)}
    plan = meas.Plan.make(corners, quick=True, seeds=range(1, SEEDS + 1), dut_text=nlmod.build().text)
    plan.rows = rows
    meas._run.errors.clear()
    got = meas.run_plan(plan, out)["rows"]
    assert not meas._run.errors, meas._run.errors[-1]
    seedless = {"offset_sys", "kick_diff", "kick_cm", "t_dec", "v_meta", "noise_sigma",
                "hysteresis", "energy"}
    misses, n = set(), 0
    for c, e in zip(corners, ext):
        assert set(got[c.name]) == rows[c.name], (e["corner"], set(got[c.name]) ^ rows[c.name])
        for part in e["evidence"].split("; "):
            rid, val = part.split()[0], float(part.split()[1])
            v = got[c.name][rid]
            assert math.isfinite(v), (e["corner"], rid)
            if rid in seedless:
                assert v == pytest.approx(val, rel=0.02, abs=2e-3), (e["corner"], rid, v, val)
                n += 1
            if "margin -" in part:
                misses.add((c.name, rid))
    assert n >= 8                                  # the seedless rows really were compared
    failed = {(v.corner, v.row.id) for v in specmod.evaluate(SPEC, got)
              if v.row.id in rows[v.corner] and not v.passed}
    assert failed == misses, failed ^ misses


def test_window_deck_skips_only_instants_outside_the_window(tmp_path):
    """The weighting-function deck's first trial at the full span: inside the window (10 ps
    after the edge) it bisects as the plain deck does (the same pulse to the last digit);
    outside it (120 ps) it reports the span, which the plain bisection approaches from below,
    and both read as a zero weight (measure: a > 0.199)."""
    c = pdk.TT
    jobs = [(b.window_deck(c, 2e-3, t, 20e-12, skip_outside=k), tmp_path / f"{k}_{t * 1e12:.0f}", "win")
            for t in (10e-12, 120e-12) for k in (True, False)]
    spice.run_many(jobs, workers=2)
    a = {j[1].name: spice.read_meas(j[1] / "win.log")["acancel"] for j in jobs}
    assert a["True_10"] == a["False_10"] and a["True_10"] < 0.1
    assert a["True_120"] == 0.2 and 0.199 < a["False_120"] < 0.2
    # transients run (ngspice logs one "Initial Transient Solution" each): 1 + 12 where it
    # bisects, 1 where it skips
    n = {j[1].name: (j[1] / "win.log").read_text().count("Initial Transient Solution") for j in jobs}
    assert n == {"True_10": 13, "False_10": 13, "True_120": 1, "False_120": 13}, n
