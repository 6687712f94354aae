"""gm-C integrate-and-dump (issue 12): netlist rules, the spec through the real benches at tt and
the recorded worst corners (kickback of the real StrongARM included), planted faults, Monte Carlo
reproducibility, hand vs simulation.

CI form: measure() with opts.quick, every row at tt and the rows recorded at each spec.yaml
extreme there (squarer.measure.ci_run; 2 ngspice processes).
SHUNTPEAK_LONG=1: the full 135-corner matrix, and 60 seeds at tt and the extremes.
"""
import json
import math

import numpy as np
import pytest
import yaml

from shuntpeak import pdk, spec as specmod, spice
from shuntpeak.blocks.integrator import bench as b, hand, measure, netlist
from shuntpeak.blocks.squarer.measure import ci_run, spec_misses

import planted

KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim"}
SPEC_FILE = netlist.HERE / "spec.yaml"
SPEC = specmod.load(SPEC_FILE)
WORKERS = 2


def test_block_has_only_kit_devices_and_the_interface_ports():
    nl = netlist.build()
    assert nl.ports == ["inp", "inn", "outp", "outn", "rst", "vdd", "gnd", "iref"]
    body = nl.text.split(".subckt integrator ")[1].split(".ends integrator")[0].splitlines()[1:]
    n = 0
    for line in body:
        if not line.strip() or line.startswith("*"):
            continue
        assert line.startswith("X"), line
        assert [t for t in line.split()[1:] if "=" not in t][-1] in KIT, line
        n += 1
    assert n >= 30


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    """The nominal run's folder (pytest's, one per session and worker; not a fixed build/ path)."""
    return tmp_path_factory.mktemp("integrator_nominal")


@pytest.fixture(scope="module")
def nominal(out):
    return ci_run(measure.measure, netlist.build(), SPEC, out, WORKERS)


def test_spec_passes_at_tt_and_worst_corners(nominal):
    assert not spec_misses(SPEC, nominal[1])


def test_integration_is_an_integral(nominal, out):
    """Output at the window end proportional to the input pulse's area, and the output before
    the window is the dump state (≈ 0 differential)."""
    corners, res = nominal
    x = json.loads((out / pdk.TT.name / "extra.json").read_text())["extra"]
    a = np.array(x["amps_mv"][1:6]) * b.PW
    v = np.array(x["vout_mv"][1:6])
    k = np.polyfit(a, v, 1)
    assert np.max(np.abs(v - np.polyval(k, a))) < 0.01 * np.max(np.abs(v))
    assert k[0] * b.T == pytest.approx(res[pdk.TT.name]["window_gain"], rel=0.02)   # G_i·T
    assert abs(x["vout_mv"][0]) < 1e-3                                           # no input: 0


def test_reference_comes_from_the_bias_cell(nominal):
    """Issue 8's rule: every signed-off deck takes iref from the bias cell's transistor-level
    netlist (its iint output), none from an ideal source."""
    nl = netlist.build()
    for d in (b.op_deck(nl, pdk.TT, b.BIAS_CELL), b.integ_deck(nl, pdk.TT, b.BIAS_CELL, [0.0]),
              b.cm_loop_deck(nl, pdk.TT, b.BIAS_CELL, "t.txt")):
        assert ".subckt bias " in d and "XBIAS vdd 0 iref_b bias_iint" in d
        assert not [ln for ln in d.splitlines() if ln.startswith("Iref")]
    corners, res = nominal
    assert 45 < res[pdk.TT.name]["iref_ua"] < 60
    assert all(30 < r["iref_ua"] < 75 for r in res.values())


def test_cm_loop_bench_opens_one_wire_and_reads_a_known_margin():
    """The loop-gain bench's copy of the block differs from it only at the MPC gates (two
    lines); loop_margin reads a synthetic loop of known phase margin: A0/((1+s/p1)(1+s/p2)) with
    A0 = 100, p1 = 1 MHz, p2 = 100 MHz crosses |T| = 1 at 78.6 MHz with PM = 52.6°."""
    nl = netlist.build()
    cut = b.cm_loop_netlist(nl).splitlines()
    body = nl.text.splitlines()
    diff = [(a, c) for a, c in zip(body, cut) if a != c]
    assert len(cut) == len(body) and len(diff) == 4      # .subckt line, two MPC lines, .ends
    assert sum(a.startswith(("XMPC1", "XMPC2")) for a, _ in diff) == 2
    f = np.logspace(4, 10, 2000)
    t = 100 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e8))
    pm, fu, t0 = measure.loop_margin(f, t)
    p1, p2, a0 = 1e6, 1e8, 100
    x = (-(p1 ** 2 + p2 ** 2) + np.sqrt((p1 ** 2 + p2 ** 2) ** 2 + 4 * (a0 ** 2 - 1) * (p1 * p2) ** 2)) / 2
    w = np.sqrt(x)                                            # |T(w)| = 1
    exact_pm = 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))
    assert fu == pytest.approx(w, rel=0.01) and pm == pytest.approx(exact_pm, abs=0.3) and t0 == pytest.approx(100, rel=1e-3)


def test_monte_carlo_is_reproducible(tmp_path):
    nl = netlist.build()
    jobs = [(b.mc_deck(nl, pdk.TT, b.BIAS_CELL, [3, 4]), tmp_path / "a", "mc"),
            (b.mc_deck(nl, pdk.TT, b.BIAS_CELL, [3]), tmp_path / "b", "mc")]
    spice.run_many(jobs, workers=WORKERS)
    a, c = spice.read_meas(tmp_path / "a" / "mc.log"), spice.read_meas(tmp_path / "b" / "mc.log")
    assert a["vos_3"] == c["vos_3"]
    assert abs(a["vos_3"] - a["vos_4"]) > 1e-4


def extremes_of(row):
    d = yaml.safe_load(SPEC_FILE.read_text())
    return [pdk.parse_corner(e["corner"]) for e in d.get("extremes") or [] if row in e["rows"]]


# The planted faults (tests/faults/integrator/<fault>.patch) and the row each must fail
# (tests/faults/faults.yaml): each runs through `check integrator --rows ROW` in a copy of the
# tree at tt and at the row's recorded worst corners.
FAULT_ROW = {"integrator/cint_half": "window_gain", "integrator/mi1_double_width": "offset_sys_mv"}


def fault_corners(row):
    return [pdk.TT] + [c for c in extremes_of(row) if c != pdk.TT]


@pytest.fixture(scope="module")
def planted_check(tmp_path_factory):
    """planted_check(name) -> (tree, out, command result, failed rows, figures): the fault's patch
    applied to a copy of the tree and `python -m shuntpeak check integrator --corners tt,<the
    row's worst corners> --quick --rows ROW` run there (once per module)."""
    done = {}

    def get(name):
        if name not in done:
            row = FAULT_ROW[name]
            done[name] = planted.check(
                tmp_path_factory.mktemp(name.split("/")[1]), name, "integrator", "--corners",
                ",".join(c.spec for c in fault_corners(row)), "--quick", "--rows", row,
                "--workers", WORKERS)
        return done[name]
    return get


@pytest.mark.parametrize("name", list(FAULT_ROW))
def test_planted_fault_fails_its_row(nominal, planted_check, name):
    """The fault runs through the real check at tt and at the row's recorded worst corners (the
    spec must hold over the matrix); the nominal block passes there, the faulty one misses.
    Halving CINT raises A_I by ~1/3 only (half of an output's capacitance is device
    capacitance): inside the system's window-gain range at tt, outside it at the high-gain corner."""
    row = FAULT_ROW[name]
    _, res = nominal
    corners = fault_corners(row)
    for c in corners:
        assert SPEC.row(row).judge(res[c.name][row])[0], (c.name, row)
    tree, out, r, failed, figs = planted_check(name)
    got = [x for x in json.loads((out / "integrator_results.json").read_text()) if x["id"] == row]
    values = {x["corner"]: x["value"] for x in got}
    missing = planted.judge(name, "schematic", failed, command=r.command, seconds=r.seconds,
                            figures=dict(figs, corners=values))
    assert sorted(values) == sorted(c.spec for c in corners), values
    assert all(v is not None and math.isfinite(v) for v in values.values()), values
    assert r.returncode == 1 and failed == [row], (r.returncode, failed)
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, 'schematic')}: {values}"


def test_faults_change_only_device_sizes(planted_check):
    """Each fault's netlist, as the check in the copy simulated it (its operating-point deck at
    tt), differs from the checkout's netlist only in size parameters of the faulty devices."""
    base = netlist.build().text
    for name in FAULT_ROW:
        tree, out, *_ = planted_check(name)
        # same instance, nets and model: only the size parameters (tokens with '=') differ
        diff = planted.size_changes(base, (out / pdk.TT.name / "op" / "op.cir").read_text(), "integrator")
        assert diff, name
        for a, c in diff:
            assert a.split()[0] in ("XCIP", "XCIN", "XMI1"), a


def test_hand_analysis_tracks_simulation(nominal, tmp_path):
    """Coded hand analysis against the benches (tt): window gain, output capacitance and current
    ±20 %; leak time constant and noise within a factor 1.6 (γ = 2/3, the output conductance
    read in the integrating op and not along the swing)."""
    corners, res = nominal
    r = res[pdk.TT.name]
    h = hand.analyse(netlist.build(), pdk.TT, tmp_path)
    for k in ("window_gain", "c_int_ff", "idd_ma"):
        assert h[k] == pytest.approx(r[k], rel=0.2), k
    assert 1 / 1.6 < h["noise_in_uv"] / r["noise_in_uv"] < 1.6
    assert 1 / 1.6 < h["droop_pct"] / r["droop_pct"] < 1.6

