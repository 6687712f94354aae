"""The pulse-detection bench (issue 13): the receive chain at transistor level.

CI form: `measure` at tt, quick (10 bits a stream): the transient noise matches `.noise`, the
AGC step lands on P0, a strong PRBS stream decodes bit-exact, the noise-only windows give no
false one. Planted faults (patches tests/faults/system/*.patch, each applied to a copy of the tree
where `check system --corners tt --quick --rows errors_strong` runs): the squarer's iref tied to
ground (the AGC finds no detector output, the strong-stream row fails) and the comparator's clock
0.9 ns ahead of each window's end (the strong stream makes errors). Long form
(SHUNTPEAK_LONG=1): the BER curve (report).
"""
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from shuntpeak import pdk, pulse, spec as specmod, spice
from shuntpeak.block import Options
from shuntpeak.blocks.system import bench as b, measure as m, netlist

import planted

LONG = os.environ.get("SHUNTPEAK_LONG") == "1"
SPEC = specmod.load(netlist.__file__.replace("netlist.py", "spec.yaml"))


def test_the_chain_is_the_blocks_own_netlists():
    from shuntpeak.blocks.bias import netlist as bias
    from shuntpeak.blocks.comparator import netlist as cmp_
    from shuntpeak.blocks.integrator import netlist as integ
    from shuntpeak.blocks.lna import netlist as lna
    from shuntpeak.blocks.squarer import netlist as sq
    nl = netlist.build()
    for mod in (lna, sq, integ, cmp_):
        assert mod.build().text in nl.text
    # the bias cell in its compact form (one instance per device; the same operating point as
    # the per-finger netlist that is laid out: tests/test_bias.py)
    assert bias.build(per_finger=False).text in nl.text
    top = nl.text.split(f".subckt {nl.subckt} ")[1].split(f".ends {nl.subckt}")[0].splitlines()[1:]
    calls = [ln for ln in top if ln.strip() and not ln.startswith("*")]
    # nothing but the five blocks inside the chain: no ideal element
    assert sorted(ln.split()[-1] for ln in calls) == sorted(
        ["bias", "lna", "squarer", "integrator", "sacomp"])
    assert "XSQ sq_in sq_outp sq_outn vdd gnd i_sq squarer" in nl.text


def test_stream_deck_is_reproducible_and_seeded():
    nl = netlist.build()
    mono = pulse.fit()
    kw = dict(bits=[1, 0, 1], pulse_src=mono, gain=10.0, s_emf=2e-18, s_bb=1e-17, sigma_cmp=3e-4,
              vth=1e-3)
    d1 = b.chain_deck(nl, pdk.TT, seed=5, **kw)
    assert d1 == b.chain_deck(nl, pdk.TT, seed=5, **kw)
    assert d1 != b.chain_deck(nl, pdk.TT, seed=6, **kw)
    # one clock edge per window, each at the window's end
    w = b.windows(3)
    assert len(w) == 6 and all(abs((e - s) - b.T_WIN) < 1e-15 for _, _, s, e in w)


def test_noise_samples_have_the_stated_psd():
    rng = np.random.default_rng(3)
    s = 4e-18
    t, v = b.noisy_pwl([(0.0, 400e-9)], b.NT_EMF, b.sigma_for(s, b.NT_EMF), rng)
    from scipy import signal
    dt = 1e-12
    tu = np.arange(0, 400e-9, dt)
    vu = np.interp(tu, t, v)
    f, p = signal.welch(vu, fs=1 / dt, nperseg=8192)
    band = (f > 3e9) & (f < 10e9)
    pred = s * np.sinc(f[band] * b.NT_EMF) ** 4
    assert np.mean(p[band]) / np.mean(pred) == pytest.approx(1.0, abs=0.05)


# The planted faults (tests/faults/system/<fault>.patch). Each runs through `check system
# --corners tt --quick --rows errors_strong` in a copy of the tree: the .noise, the AGC, the
# latency, the calibration and the strong stream of the faulty chain (not the all-zero stream).
PLANTED = ("system/sq_unbiased", "system/clk_ahead")


def planted_check(tmp_path, name):
    """(tree, out, command result, failed rows, figures, extra.json's extra) of one fault's check."""
    tree, out, r, failed, figs = planted.check(tmp_path, name, "system", "--corners", "tt",
                                               "--quick", "--rows", "errors_strong")
    extra = json.loads((out / pdk.TT.name / "extra.json").read_text())["extra"]
    return tree, out, r, failed, figs, extra


@pytest.fixture(scope="module")
def planted_runs(tmp_path_factory):
    """Both faults' checks, started together in the background (two copies, a thread pool of 2;
    each check runs one ngspice process most of the time): {name: future}. The nominal runs
    below start them first, so that the copies use the core the chain's single-process steps
    (the AGC transient, the calibration) leave free."""
    ex = ThreadPoolExecutor(2)
    runs = {n: ex.submit(planted_check, tmp_path_factory.mktemp(n.split("/")[1]), n) for n in PLANTED}
    yield runs
    ex.shutdown(wait=True)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, planted_runs):
    out = tmp_path_factory.mktemp("system_nominal")
    res = m.measure(netlist.build(), [pdk.TT], Options(quick=True, out=out))
    x = json.loads((out / pdk.TT.name / "extra.json").read_text())
    return res, x


def test_spec_passes_at_tt(nominal):
    res, x = nominal
    verdicts = specmod.evaluate(SPEC, {pdk.TT.name: res[pdk.TT.name]})
    print(specmod.table(verdicts))
    assert {v.row.id for v in verdicts} == {r.id for r in SPEC.rows}
    for v in verdicts:
        assert v.passed, f"{v.row.id} = {v.value} misses {v.row.limit}"
    e = x["extra"]
    # the strong stream: every one decoded, and the statistic of the ones far above the zeros'
    assert e["strong"]["dec"]["data"] == e["strong"]["bits"] and sum(e["strong"]["bits"]) >= 3
    assert e["strong"]["errors"] == 0
    # the chain's latency (antenna to squarer output) is a few hundred ps: LNA, squarer
    assert 50 < e["latency_ps"] < 600


def test_spec_passes_at_the_recorded_worst_corners(tmp_path):
    """The chain's CI form at the corners spec.yaml records as the worst for sensitivity (the
    matrix ranking of blocks/system/worst.py): the strong stream decodes bit-exact and the
    noise-only windows give no false one there too."""
    corners = SPEC.extremes()
    assert corners, "spec.yaml records no worst corner of the chain"
    res = m.measure(netlist.build(), corners, Options(quick=True, out=tmp_path))
    verdicts = specmod.evaluate(SPEC, {c.name: res[c.name] for c in corners})
    print(specmod.table(verdicts))
    assert len(verdicts) == len(corners) * len(SPEC.rows)
    for v in verdicts:
        assert v.passed, f"{v.corner}: {v.row.id} = {v.value} misses {v.row.limit}"


def test_agc_lands_on_p0(nominal):
    """The AGC step scales the VGA gain by √(P0/P0_measured); the square law makes the detector
    output follow the gain squared, so the corrected gain must sit where K·σ² = P0."""
    _, x = nominal
    e = x["extra"]
    a = e["agc"]
    k = e["p0_uv"] * 1e-6 / (a["sig_lna_mv"] * 1e-3 * a["g0"]) ** 2
    assert 0.3 < k < 20                                    # a square law, V/V²
    assert e["gain"] == pytest.approx(a["g0"] * math.sqrt(m.SYS["p0_v"] / (e["p0_uv"] * 1e-6)), rel=1e-9)


def judged(planted_runs, name):
    tree, out, r, failed, figs, e = planted_runs[name].result()
    missing = planted.judge(name, "schematic", failed, command=r.command, seconds=r.seconds,
                            figures=figs)
    return out, r, failed, e, missing


def test_planted_squarer_unbiased_fails(nominal, planted_runs):
    """The squarer's iref tied to ground in the chain (the squarer off): the chain the check in the
    copy simulated holds the faulty connection, its AGC finds no detector output (so no stream
    can run), and the strong-stream row fails; the nominal chain passes it."""
    res, _ = nominal
    assert SPEC.row("errors_strong").judge(res[pdk.TT.name]["errors_strong"])[0]
    name = "system/sq_unbiased"
    out, r, failed, e, missing = judged(planted_runs, name)
    deck = (out / pdk.TT.name / "noise" / "noise.cir").read_text()
    assert "XSQ sq_in sq_outp sq_outn vdd gnd gnd squarer" in deck
    assert "gnd i_sq squarer" not in deck
    assert e["p0_uv"] <= 0 and not math.isfinite(e["gain"]), (e["p0_uv"], e["gain"])
    assert r.returncode == 1 and failed == ["errors_strong"], (r.returncode, failed)
    assert not missing, f"{name} fails {failed}"


def test_planted_clock_ahead_of_the_window_fails(nominal, planted_runs):
    """The comparator's clock 0.9 ns ahead of each window's end (it decides when the integrator
    has seen almost nothing of the pulse): the check in the copy decides that early, its strong
    stream makes errors; the nominal chain's makes none."""
    res, _ = nominal
    assert SPEC.row("errors_strong").judge(res[pdk.TT.name]["errors_strong"])[0]
    name = "system/clk_ahead"
    out, r, failed, e, missing = judged(planted_runs, name)
    deck = (out / pdk.TT.name / "strong" / "chain.cir").read_text()
    first = b.windows(1)[0][3]                     # the first data window's end
    assert f"meas tran vd_d0 find vd at={spice.fmt(first - 0.9e-9)}" in deck
    assert r.returncode == 1 and failed == ["errors_strong"], (r.returncode, failed)
    assert e["strong"]["errors"] > 0
    assert not missing, f"{name} fails {failed}"


def test_worst_corner_ranking_follows_the_chain_noise(tmp_path, monkeypatch):
    """The matrix search for the chain's worst sensitivity corner (blocks/system/worst.py):
    the prediction moves 1:1 with the chain's NF, the integrator's own noise costs sensitivity,
    and with the same back-end rows at two corners the chain's `.noise` ranks the hot slow
    corner (higher NF, less gm) below tt."""
    from shuntpeak.blocks.system import worst
    sq = {"k_eff": 0.9, "noise_win_uv": 92.0, "out_range_mv": 42.0, "front_noise_nv": 2.6}
    ig = {"window_gain": 6.0, "noise_in_uv": 100.0, "c_int_ff": 370.0}
    a, c = worst.predict(4.0, sq, ig), worst.predict(5.0, sq, ig)
    for k in ("sens_silicon_dbm", "sens_bench_dbm"):
        assert c[k] - a[k] == pytest.approx(1.0, abs=1e-9)
    assert a["sens_silicon_dbm"] > a["sens_bench_dbm"] + 0.1
    hot = pdk.parse_corner("ss/wcs/wcs/85")
    monkeypatch.setattr(spice, "BUILD", tmp_path)
    for blk, rows in (("squarer", sq), ("integrator", ig)):
        (tmp_path / blk / "pvt").mkdir(parents=True)
        (tmp_path / blk / "pvt" / "rows.json").write_text(json.dumps({pdk.TT.spec: rows, hot.spec: rows}))
    r = worst.rank([pdk.TT, hot], 2)
    assert [x["corner"] for x in r] == [hot.spec, pdk.TT.spec]
    assert r[0]["nf_db"] > r[1]["nf_db"] + 0.3
    with pytest.raises(worst.UsageError):
        worst.rank([pdk.parse_corner("ff/bcs/bcs/-40")], 1)
