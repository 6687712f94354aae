"""System frame (shuntpeak/system.py, system_spec.yaml): the energy-detector bound against an
independent Monte Carlo of the statistic, the closed forms against numerical integration, and
every derived limit against the blocks' spec.yaml files. No circuit simulation: fast."""
import math

import numpy as np
import pytest
import yaml

from shuntpeak import spec as specmod, system as S
from shuntpeak.blocks.integrator import netlist as inl
from shuntpeak.blocks.squarer import netlist as snl


def test_frame_numbers():
    s = S.spec()
    assert s["data_rate_bps"] >= 50e6
    assert S.tw() == pytest.approx(7.5)
    assert S.dof() == 15
    # the pulse fills the band: power spectrum 10 dB down at the band edges
    sig = S.sigma_env()
    bw = s["pulse"]["bw_10db_hz"]
    assert math.exp(-(2 * math.pi * bw / 2 * sig) ** 2) == pytest.approx(0.1, rel=1e-6)
    assert S.pulse_width() < s["timing"]["window_s"]
    assert s["timing"]["window_s"] + s["timing"]["hold_s"] + s["timing"]["dump_s"] <= 1 / s["data_rate_bps"]
    assert sum(s["loss_budget_db"].values()) == pytest.approx(3.0)
    assert sum(s["noise_shares"].values()) == pytest.approx(1.0)


def test_ber_bound_against_monte_carlo():
    """The χ² closed form against sampled statistics: N squared Gaussian samples, with the
    pulse energy λ split over them, at the closed form's best threshold."""
    n = S.dof()
    e = S.ebn0_required(n)
    assert 11.0 < e < 14.0
    lam = 4 * 10 ** (e / 10)
    rng = np.random.default_rng(1)
    m = 400_000
    z0 = (rng.standard_normal((m, n)) ** 2).sum(1)
    mu = math.sqrt(lam / n)
    z1 = ((rng.standard_normal((m, n)) + mu) ** 2).sum(1)
    thr = np.linspace(n, n + lam, 400)
    ber = [0.5 * (np.mean(z0 > t) + np.mean(z1 < t)) for t in thr]
    assert min(ber) == pytest.approx(S.spec()["ber_target"], rel=0.15)
    # a larger time-bandwidth product needs more energy (the energy detector's penalty)
    assert S.ebn0_required(2 * n) > e + 0.5


def test_sensitivity_and_loss():
    b = S.bound()
    s = S.spec()
    # −174 dBm/Hz + NF + 10 log Rb + Eb/N0
    exp = -174.0 + s["nf_db"] + 10 * math.log10(s["data_rate_bps"]) + b["ebn0_db"]
    assert b["sens_bound_dbm"] == pytest.approx(exp, abs=0.05)
    assert b["sens_target_dbm"] == pytest.approx(b["sens_bound_dbm"] + 3.0)
    assert S.loss_from_r(0.0) == pytest.approx(0.0, abs=1e-3)
    l1, l2 = S.loss_from_r(0.5), S.loss_from_r(1.5)
    assert 0 < l1 < l2
    r = S.r_for_loss(s["loss_budget_db"]["post_squarer_noise"])
    assert S.loss_from_r(r) == pytest.approx(s["loss_budget_db"]["post_squarer_noise"], abs=0.01)


def test_closed_forms_against_numerical_integration():
    sig = S.sigma_env()
    t = np.linspace(-8 * sig, 8 * sig, 20001)
    env2 = np.exp(-t ** 2 / sig ** 2)                      # squared envelope
    # compression: a 1 dB-at-A_r law applied along the pulse
    rho = S.compression_rho(0.3)
    c = 1 - (1 - 10 ** -0.1) * rho ** 2 * env2
    lost = 1 - np.trapezoid(env2 * c, t) / np.trapezoid(env2, t)
    assert -10 * math.log10(1 - lost) == pytest.approx(0.3, rel=0.01)
    # capture: single-pole detector output, pulse centred T/2 + sync
    s = S.spec()
    T = s["timing"]["window_s"]
    tc = T / 2 + s["timing"]["sync_uncertainty_s"]
    tau = S.capture_tau_max(0.1)
    from scipy.signal import fftconvolve
    tt = np.linspace(0, 6e-9, 60001)
    p = np.exp(-(tt - tc) ** 2 / sig ** 2)
    h = np.exp(-tt / tau)
    y = fftconvolve(p, h)[:len(tt)]
    frac = np.trapezoid(y[tt > T], tt[tt > T]) / np.trapezoid(y, tt)
    assert frac == pytest.approx(1 - 10 ** (-0.01), rel=0.03)
    # peak to noise at the target: V_pk² / (N0·R0·W) from the pulse energy
    b = S.bound()
    e1 = 2 * 10 ** ((b["ebn0_db"] + 3) / 10)             # in units of N0
    vpk2 = e1 / (0.5 * np.trapezoid(env2, t))             # energy = ∫ v²/2 (carrier average)
    assert math.sqrt(vpk2 / S.band_w()) == pytest.approx(S.peak_to_noise(), rel=1e-3)


def _limits(path):
    return {r.id: r.limit for r in specmod.load(path).rows}


@pytest.mark.parametrize("block,path", [("squarer", snl.HERE / "spec.yaml"),
                                        ("integrator", inl.HERE / "spec.yaml")])
def test_block_limits_are_the_derived_ones(block, path):
    lim = _limits(path)
    der = S.derive()[block]
    for rid, d in der.items():
        assert rid in lim, f"{block}: derived row {rid} missing from spec.yaml"
        for k in ("min", "max"):
            if k in d:
                assert k in lim[rid], (block, rid, k)
                assert lim[rid][k] == pytest.approx(d[k], rel=0.005), (block, rid, k, d[k])
    reasons = {r.id: r.reason for r in specmod.load(path).rows}
    for rid in der:
        assert "system" in reasons[rid], f"{block}.{rid}: reason must say the limit is system-derived"


def test_every_row_has_a_reason_and_no_specification_figure():
    for path in (snl.HERE / "spec.yaml", inl.HERE / "spec.yaml"):
        d = yaml.safe_load(path.read_text())
        for r in d["rows"]:
            assert r.get("reason", "").strip(), (path, r["id"])
            assert r.get("specification") is None, (path, r["id"])
