"""StrongARM comparator (issue 4): the real benches, short form in CI.

The CI form runs the whole check at tt (10 fixed Monte Carlo seeds, short S-curve) and the
planted fault at tt; SHUNTPEAK_LONG=1 adds the full check (60 seeds) at tt, slow and fast.
"""
import json
import math
import os

import numpy as np
import pytest

from shuntpeak import pdk, spice, spec as specmod
from shuntpeak import block
from shuntpeak.__main__ import main as cli
from shuntpeak.blocks.comparator import bench as b

LONG = os.environ.get("SHUNTPEAK_LONG") == "1"
SPEC = specmod.load(block.spec_path("comparator"))


def _run_check(out, *args):
    rc = cli(["check", "comparator", "--corners", "tt", "--quick", "--out", str(out), *args])
    data = json.loads((out / "measured.json").read_text())
    verdicts = json.loads((out / "comparator_results.json").read_text())
    return rc, data, verdicts


@pytest.fixture(scope="module")
def nominal():
    return _run_check(spice.BUILD / "comparator" / "test_nominal")


@pytest.fixture(scope="module")
def faulty():
    return _run_check(spice.BUILD / "comparator" / "test_fault", "--fault", "latch")


def test_check_passes_at_tt_with_every_row_measured(nominal):
    rc, data, verdicts = nominal
    ids = {r.id for r in SPEC.rows}
    got = {v["id"] for v in verdicts}
    assert got == ids
    for v in verdicts:
        assert v["value"] is not None and math.isfinite(v["value"]), v
        assert v["pass"], f"{v['id']} = {v['value']} {v['unit']} misses {v['limit']}"
    assert rc == 0
    # the brief's three rows are present with the brief's figures beside them
    for rid, lim in (("offset_sigma", 8), ("kick_diff", 5), ("t_dec", 300)):
        assert SPEC.row(rid).brief == {"max": lim}


def test_monte_carlo_really_draws_mismatch(nominal):
    _, data, _ = nominal
    x = data["extra"]["tt_typ_typ_27C"]
    vos = np.array(x["mc_vos_mV"])
    assert x["mc_seeds"] == list(range(1, 11))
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
    assert sum(x["sc_n"]) >= 1000


def test_planted_latch_fault_fails_the_offset_limit(nominal, faulty):
    rc, data, verdicts = faulty
    # the fault is in the netlist the benches simulate: the latch NMOS is drawn 40 % wider
    from shuntpeak.blocks.comparator import netlist
    w = lambda t: next(float(l.split("w=")[1].split("u")[0]) for l in t.splitlines()
                       if l.startswith(f"X{b.LATCH_NFET} "))
    assert w(netlist.build("latch").text) == pytest.approx(1.4 * w(netlist.build().text))
    assert rc != 0
    bad = {v["id"] for v in verdicts if not v["pass"]}
    assert "offset_sys" in bad
    nom = nominal[1]["rows"]["tt_typ_typ_27C"]
    flt = data["rows"]["tt_typ_typ_27C"]
    lim = SPEC.row("offset_sys").limit
    assert abs(flt["offset_sys"] - nom["offset_sys"]) > 1.5 * lim["max"]  # the shift alone exceeds the budget
    # paired Monte Carlo: the same seeds shift the same way by about the systematic shift,
    # while σ barely moves -- which is why σ alone cannot catch a one-sided sizing error
    a = np.array(nominal[1]["extra"]["tt_typ_typ_27C"]["mc_vos_mV"])
    f = np.array(data["extra"]["tt_typ_typ_27C"]["mc_vos_mV"])
    shift = f - a
    assert np.all(np.sign(shift) == np.sign(flt["offset_sys"] - nom["offset_sys"]))
    assert abs(np.mean(shift) - (flt["offset_sys"] - nom["offset_sys"])) < 1.0
    assert abs(np.std(f, ddof=1) - np.std(a, ddof=1)) < 1.0


def test_cli_reports_missing_pdk(tmp_path):
    import subprocess
    import sys
    env = {"PDK_ROOT": str(tmp_path), "PATH": "/usr/bin:/bin"}
    r = subprocess.run([sys.executable, "-m", "shuntpeak", "check", "comparator", "--quick"],
                       env=env, capture_output=True, text=True, cwd=str(spice.REPO))
    assert r.returncode == 2 and "IHP SG13G2 not found" in r.stderr


@pytest.mark.skipif(not LONG, reason="long form: SHUNTPEAK_LONG=1 (make test-long)")
def test_long_check_all_corners():
    out = spice.BUILD / "comparator" / "test_long"
    rc = cli(["check", "comparator", "--corners", "tt,extremes", "--out", str(out)])
    data = json.loads((out / "measured.json").read_text())
    assert len(data["plan"]["seeds"]) == 60
    assert rc == 0


def test_recorded_worst_corners():
    """CI runs the comparator at its recorded worst corners (quick form, 4 seeds): the rows that
    do not depend on the seeds reproduce their recorded values, the recorded misses miss, and
    every other row passes."""
    out = spice.BUILD / "comparator" / "test_extremes"
    rc = cli(["check", "comparator", "--corners", "extremes", "--quick", "--seeds", "4",
              "--out", str(out)])
    recs = json.loads((out / "comparator_results.json").read_text())
    seedless = {"offset_sys", "kick_diff", "kick_cm", "t_dec", "v_meta", "noise_sigma",
                "hysteresis", "energy"}
    misses = set()
    for e in SPEC.meta["extremes"]:
        for part in e["evidence"].split("; "):
            rid, val = part.split()[0], float(part.split()[1])
            got = next(x for x in recs if x["corner"] == e["corner"] and x["id"] == rid)
            if rid in seedless:
                assert got["value"] == pytest.approx(val, rel=0.02, abs=2e-3), (e["corner"], rid)
            if "margin -" in part:
                misses.add((e["corner"], rid))
    failed = {(x["corner"], x["id"]) for x in recs if not x["pass"]}
    assert failed == misses, failed ^ misses
    assert rc == (1 if misses else 0)
