"""Squaring energy detector (issue 12): netlist rules, the spec through the real benches at tt and
the recorded worst corners, planted faults, Monte Carlo reproducibility, hand vs simulation.

CI form: measure() with opts.quick, every row at tt and the rows recorded at each spec.yaml
extreme there (measure.ci_run; 2 ngspice processes).
SHUNTPEAK_LONG=1: the full 135-corner matrix in the CI-form benches, and the long form (range at
all three frequencies, 100 seeds) at tt and the extremes.
"""
import math

import pytest

from shuntpeak import pdk, spec as specmod, spice
from shuntpeak.blocks.squarer import bench as b, hand, measure, netlist
from shuntpeak.blocks.squarer.measure import ci_run, spec_misses

import planted

KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim"}
SPEC_FILE = netlist.HERE / "spec.yaml"
SPEC = specmod.load(SPEC_FILE)
WORKERS = 2


def body(text):
    return text.split(".subckt squarer ")[1].split(".ends squarer")[0].splitlines()[1:]


def test_block_has_only_kit_devices_and_the_interface_ports():
    nl = netlist.build()
    assert nl.subckt == "squarer" and nl.ports == ["in", "outp", "outn", "vdd", "gnd", "iref"]
    assert f".subckt squarer {' '.join(nl.ports)}" in nl.text
    n = 0
    for line in body(nl.text):
        if not line.strip() or line.startswith("*"):
            continue
        assert line.startswith("X"), f"non-instance element inside the block: {line}"
        model = [t for t in line.split()[1:] if "=" not in t][-1]
        assert model in KIT, line
        n += 1
    assert n >= 20


def test_square_law_range_reader():
    amps = [0.005, 0.01, 0.02, 0.04, 0.08]
    k = 2.0
    vo = [k * a * a * (1 - 3.0 * a * a) for a in amps]          # compressive
    rng, dev = measure.square_law_range(amps, vo, k)
    # exact: 10 log10(1 − 3A²) = −1 dB at A = √((1 − 10^−0.1)/3) = 0.262 V: beyond the sweep
    assert rng == amps[-1]
    vo = [k * a * a * (1 - 40.0 * a * a) for a in amps]
    rng, _ = measure.square_law_range(amps, vo, k)
    exact = math.sqrt((1 - 10 ** -0.1) / 40)
    assert 0.04 < rng < 0.08 and abs(rng - exact) / exact < 0.1


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    """The nominal run's folder (pytest's, one per session and worker; not a fixed build/ path)."""
    return tmp_path_factory.mktemp("squarer_nominal")


@pytest.fixture(scope="module")
def nominal(out):
    return ci_run(measure.measure, netlist.build(), SPEC, out, WORKERS)


def test_spec_passes_at_tt_and_worst_corners(nominal):
    assert not spec_misses(SPEC, nominal[1])


def test_reference_comes_from_the_bias_cell(nominal):
    """Issue 8's rule: every signed-off deck takes iref from the bias cell's transistor-level
    netlist (its isq output), none from an ideal source; the current the benches read is the
    cell's (≈ 51 µA at tt, 37-70 µA over the matrix), and the LNA deck feeds both blocks from
    one cell."""
    nl = netlist.build()
    decks = [b.op_deck(nl, pdk.TT, b.BIAS_CELL), b.noise_deck(nl, pdk.TT, b.BIAS_CELL, "x"),
             b.lna_deck(nl, "", pdk.TT, b.BIAS_CELL, "g.txt")]
    for d in decks:
        assert ".subckt bias " in d and "XBIAS vdd 0 " in d
        assert not [ln for ln in d.splitlines() if ln.startswith(("Iref", "Irefl"))], d[:200]
    assert "XBIAS vdd 0 irefl iref_b bias_ilna_isq" in decks[2]
    assert "Iref vdd iref_b" in b.op_deck(nl, pdk.TT, 50e-6)      # the study path is the only ideal one
    corners, res = nominal
    assert 45 < res[pdk.TT.name]["iref_ua"] < 60
    assert all(30 < r["iref_ua"] < 75 for r in res.values())


def test_monte_carlo_draws_mismatch_and_is_reproducible(nominal, tmp_path):
    corners, res = nominal
    r = res[pdk.TT.name]
    assert 1.0 < r["offset_sigma_mv"] < 10.0
    nl = netlist.build()
    jobs = [(b.mc_deck(nl, pdk.TT, b.BIAS_CELL, [7, 8], (27.0,)), tmp_path / "a", "mc"),
            (b.mc_deck(nl, pdk.TT, b.BIAS_CELL, [7], (27.0,)), tmp_path / "b", "mc")]
    spice.run_many(jobs, workers=WORKERS)
    a, c = spice.read_meas(tmp_path / "a" / "mc.log"), spice.read_meas(tmp_path / "b" / "mc.log")
    assert a["vos_7_0"] == c["vos_7_0"]                 # same seed, same devices
    assert abs(a["vos_7_0"] - a["vos_8_0"]) > 1e-5     # another seed, other devices
    # the loop form equals a deck with `.option seed=N`
    d = b.header(nl, pdk.TT.with_mismatch(), b.BIAS_CELL, "seed", seed=7) + "Vs in 0 dc 0\n" + b.dut(nl) + \
        ".control\nset num_threads=1\nop\nlet vos = v(outn) - v(outp)\nprint vos\n.endc\n.end\n"
    spice.run(d, tmp_path / "c", "s")
    # (the loop echoes 6 significant digits)
    assert spice.read_meas(tmp_path / "c" / "s.log")["vos"] == pytest.approx(a["vos_7_0"], rel=1e-5)


# The planted faults (tests/faults/squarer/<fault>.patch), the row each must fail
# (tests/faults/faults.yaml) and the instances each patch changes: each runs through
# `check squarer --corners tt --rows ROW` in a copy of the tree.
FAULT_ROW = {"squarer/msa_double_width": "offset_sys_mv", "squarer/rcm_quadruple": "noise_win_uv"}
FAULT_DEVICES = {"squarer/msa_double_width": {"XMSA"}, "squarer/rcm_quadruple": {"XRCMA", "XRCMB"}}


@pytest.fixture(scope="module")
def planted_check(tmp_path_factory):
    """planted_check(name) -> (tree, out, command result, failed rows, figures): the fault's patch
    applied to a copy of the tree and `python -m shuntpeak check squarer --corners tt --quick
    --rows ROW` run there (once per module)."""
    done = {}

    def get(name):
        if name not in done:
            done[name] = planted.check(
                tmp_path_factory.mktemp(name.split("/")[1]), name, "squarer", "--corners", "tt",
                "--quick", "--rows", FAULT_ROW[name], "--workers", WORKERS)
        return done[name]
    return get


@pytest.mark.parametrize("name", list(FAULT_ROW))
def test_planted_fault_fails_its_row(nominal, planted_check, name):
    row = FAULT_ROW[name]
    corners, res = nominal
    assert SPEC.row(row).judge(res[pdk.TT.name][row])[0], "the nominal design must pass the row"
    tree, out, r, failed, figs = planted_check(name)
    missing = planted.judge(name, "schematic", failed, command=r.command, seconds=r.seconds,
                            figures=figs)
    assert r.returncode == 1 and failed == [row], (r.returncode, failed)
    assert not missing, f"{name}: {row} = {figs[row]['value']} still passes"


def test_faults_change_only_device_sizes(planted_check):
    """Each fault's netlist, as the check in the copy simulated it (its operating-point deck at
    tt), differs from the checkout's netlist only in the sizes of the faulty devices."""
    base = netlist.build().text
    for name in FAULT_ROW:
        tree, out, *_ = planted_check(name)
        # same instance, nodes and model, other w/l/m only
        diff = planted.size_changes(base, (out / pdk.TT.name / "op" / "op.cir").read_text(), "squarer")
        assert diff, name
        assert {a.split()[0] for a, _ in diff} == FAULT_DEVICES[name], (name, diff)


def test_hand_analysis_tracks_simulation(nominal, tmp_path):
    """The coded hand analysis on the PSP operating point against the benches (tt). Tolerances:
    conversion gain ±35 % (the hand model ignores the tail's capacitance, gate resistance and the
    balun's common-mode leak), bandwidth and noise within a factor 2 (single-pole and γ = 2/3
    assumptions), current ±15 % (mirror ratios with one λ for the channel-length modulation, the diode's: 6 % low at tt)."""
    corners, res = nominal
    r = res[pdk.TT.name]
    h = hand.analyse(netlist.build(), pdk.TT, tmp_path)
    for k in ("k_3g1", "k_7g", "k_10g6"):
        assert h[k] == pytest.approx(r[k], rel=0.35), k
    assert 0.5 < h["env_bw_ghz"] / r["env_bw_ghz"] < 2.0
    assert 0.5 < h["noise_win_uv"] / r["noise_win_uv"] < 2.0
    assert h["idd_ma"] == pytest.approx(r["idd_ma"], rel=0.15)

