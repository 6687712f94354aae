"""LNA (issue 2): netlist rules, the spec check through the real benches, planted faults
(patches under tests/faults/lna/, each checked in a copy of the tree), hand analysis against
simulation. Short forms; SHUNTPEAK_LONG=1 runs the long sweeps."""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from shuntpeak import block, passives, pdk, rfbench, spec, spice
from shuntpeak.blocks.lna import measure, netlist, report

import planted

LONG = os.environ.get("SHUNTPEAK_LONG") == "1"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim", "dantenna"}


def block_lines(text):
    body = text.split(".subckt lna ")[1].split(".ends lna")[0]
    return [l for l in body.splitlines()[1:] if l.strip() and not l.startswith("*")]


def test_block_has_only_kit_devices_and_spirals():
    nl = netlist.build()
    for line in block_lines(nl.text):
        assert line.startswith("X"), f"non-instance element inside the block: {line}"
        toks = line.split()
        model = next(t for t in toks[1:] if "=" not in t and (t in KIT_MODELS or t.startswith("spiral_")))
        assert model, line
    # every spiral is a drawn geometry whose model inductance (Greenhouse, from the drawing)
    # meets its target
    for name, sp in nl.spirals.items():
        assert sp.L() == pytest.approx(nl.sizing["ind"][name], rel=0.02)


def test_layout_netlist_changes():
    """The netlist carries what the layout needs (docs/lna_layout.md): the antenna diode on g1,
    the MIM bottom plates (second node) off the gate nodes, Rd1 wide enough for its current,
    and on-block supply decoupling that resonates with the vdd trunk below the band."""
    nl = netlist.build()
    lines = {l.split()[0]: l.split() for l in block_lines(nl.text)}
    assert lines["XDa_g1"][1:4] == ["gnd", "g1", "dantenna"]
    assert "cornerDIO.lib" in nl.text
    for name, top, bottom in [("XCc1", "n_cc", "in"), ("XCF2", "g1", "n_f2"), ("XCc3", "g3", "n_c3"),
                              ("XCc2", "g4", "n_l4")]:
        assert lines[name][1:3] == [top, bottom], name
    assert nl.geometry["res"]["Rd1"]["w"] >= 6.0
    decs = [v for k, v in lines.items() if k.startswith("XCdec")]
    assert decs and all(v[1:4] == ["vdd", "gnd", "cap_cmim"] for v in decs)
    wl = [(float(v[4][2:-1]), float(v[5][2:-1])) for v in decs]
    assert max(w * l for w, l in wl) <= 5625.0       # MIM.g: one plate at most 5625 µm²
    c_total = sum(passives.CAREA * w * l + passives.CPERIM * 2 * (w + l) for w, l in wl)
    assert c_total >= 30e-12
    assert 1 / (2 * math.pi * math.sqrt(netlist.L_VDD_TRUNK * c_total)) < 3.1e9


def test_resistor_geometry_round_trip():
    for kind, R, w in [("rppd", 1800, 1.0), ("rsil", 120, 2.0), ("rppd", 5000, 0.5)]:
        g = passives.res_geometry(kind, R, w)
        assert passives.res_value(kind, g["w"], g["l"]) == pytest.approx(R, rel=0.01)
    g = passives.cap_geometry(5.2e-12)
    assert 1.5e-15 * g["w"] * g["l"] + 40e-18 * 2 * (g["w"] + g["l"]) == pytest.approx(5.2e-12, rel=0.01)


def run_check(*args):
    return subprocess.run([sys.executable, "-m", "shuntpeak", "check", "lna", *args],
                          capture_output=True, text=True, env={**os.environ, "PDK": "ihp-sg13g2"})


def results(out_dir):
    return json.loads((out_dir / "lna_results.json").read_text())


def failed_rows(out_dir):
    return {d["id"] for d in results(out_dir) if not d["pass"]}


SPEC = spec.load(block.spec_path("lna"))


def test_check_lna_passes_at_tt(tmp_path):
    out = tmp_path
    r = run_check("--corners", "tt", "--out", str(out), *([] if LONG else ["--quick"]))
    print(r.stdout)
    assert r.returncode == 0, r.stdout + r.stderr
    assert failed_rows(out) == set()


def test_recorded_worst_corners_reproduce_their_evidence(tmp_path):
    """CI runs the LNA at every recorded worst corner (full sweeps: ~1.5 s a corner) and the
    measured worst values must be those recorded from the full matrix in spec.yaml. Where the
    record is a miss (the LNA is not yet signed off over PVT), the check must fail there too."""
    out = tmp_path
    r = run_check("--corners", "extremes", "--out", str(out))
    print(r.stdout)
    recs = results(out)
    records = SPEC.meta["extremes"]
    assert len(records) >= 5
    expect_fail = False
    for e in records:
        for part in e["evidence"].split("; "):
            rid, val = part.split()[0], float(part.split()[1])
            got = next(x for x in recs if x["corner"] == e["corner"] and x["id"] == rid)
            assert got["value"] == pytest.approx(val, rel=2e-3, abs=2e-3), (e["corner"], rid)
            expect_fail |= "margin -" in part
    assert r.returncode == (1 if expect_fail else 0), r.stdout + r.stderr


def test_benches_take_iref_from_the_bias_cell(tmp_path):
    """Issue 8: no ideal source feeds the block in a signed-off result. The benches' ideal
    reference source is an open (0 A) and the bias cell's transistor-level netlist drives iref."""
    nl = measure.biased(netlist.build())
    assert nl.sizing["iref"] == 0.0
    assert "XBIAS vdd 0 iref bias_lna" in nl.text and ".subckt bias " in nl.text
    # the current that reaches iref is the cell's (≈ 100 µA at tt), not a bench value
    rd = tmp_path
    spice.run(measure.op_deck(netlist.build(), pdk.TT, extra_nodes=("d2",)), rd, "op")
    op = measure.read_op(rd / "op.txt")
    assert 80e-6 < op["ids"]["mb"] < 120e-6


def test_rf_benches_and_op_deck_are_one_dc_state(tmp_path):
    """The RF benches and the op deck solve the circuit separately; the check refuses RF rows
    whose bench sits in another DC state. At tt the bench's supply is the block's current plus
    the bias cell's overhead (0.13-0.23 mA over the CI corners); the state seen in the issue-10
    study (bench 14.2 mA, op deck 7.8 mA) is refused."""
    from shuntpeak.block import Options
    from shuntpeak.errors import CheckFailed
    res = measure.measure(netlist.build(), [pdk.TT], Options(quick=True, workers=1, out=tmp_path))
    r = res[pdk.TT.name]
    lo, hi = measure.CELL_OVERHEAD_MA
    assert lo < r["idd_bench_ma"] - r["idd_ma"] < 0.5 * hi
    with pytest.raises(CheckFailed, match="second DC state"):
        measure.same_state("tt", r["idd_ma"] + 6.4, r["idd_ma"])
    with pytest.raises(CheckFailed):
        measure.same_state("tt", r["idd_ma"] - 0.3, r["idd_ma"])


def test_cascode_headroom_at_tt_and_the_worst_corners(tmp_path):
    """Every MOS stays out of triode (V_DS − V_dsat ≥ 15 mV, PSP's vdss) at tt and at every
    recorded worst corner, at 1.2 V and at 1.14 V: CF1 frees the cascode output from M1's gate
    voltage and Rd1 leaves M2 its V_DS (docs/lna.md, Headroom)."""
    corners = pdk.corner_set("tt,extremes", SPEC.extremes())
    corners += [pdk.Corner(c.mos, c.res, c.cap, c.temp, vdd=1.14) for c in corners]
    worst = {}
    for c in corners:
        rd = tmp_path / c.name
        spice.run(measure.op_deck(netlist.build(), c), rd, "op")
        for d, v in measure.headroom(measure.read_op(rd / "op.txt")).items():
            if v < worst.get(d, (1.0, ""))[0]:
                worst[d] = (v, c.spec)
    print(worst)
    # measured: M2 +35 mV at ff/bcs/typ/85/1.26 and +40 mV at ff/bcs/typ/85 (1.2 V), M1 +48 mV at
    # ss/bcs/wcs/85/1.14: the tightest (docs/lna.md, Headroom)
    assert worst and all(v >= 0.015 for v, _ in worst.values()), worst


def _planted_check(tmp_path, name):
    """`check lna --corners tt --quick` in a copy of the tree with the patch `name` applied
    (tests/faults/lna/...): the rows it failed and their figures, its outcome written by
    planted.judge; what it did not fail of its must_fail (tests/faults/faults.yaml)."""
    tree, out, r, failed, figs = planted.check(tmp_path, name, "lna", "--corners", "tt", "--quick")
    missing = planted.judge(name, "schematic", failed, command=r.command, seconds=r.seconds, figures=figs)
    assert r.returncode == (1 if failed else 0), f"exit {r.returncode}, failed rows {failed}:\n{r.stdout[-3000:]}"
    return failed, figs, missing


def test_planted_m1_half_width_fails_s21_s11_and_nf(tmp_path):
    """The specification's named fault: the input device M1 at half its width (sizing.yaml, in a
    copy of the tree) fails S21 and S11 at tt, where the nominal design passes
    (test_check_lna_passes_at_tt), and NF too."""
    name = "lna/m1_half_width"
    failed, figs, missing = _planted_check(tmp_path, name)
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, 'schematic')}"
    assert {"nf_max_db", "s11_max_db"} <= set(failed), (failed, figs)


def test_planted_m5_double_length_is_caught_or_listed(tmp_path):
    """The specification's named fault: M5 at double length (sizing.yaml, in a copy) must fail S22
    and S21 at tt. Today it fails neither (its current falls only from 1.54 to 1.31 mA at tt): a
    fault that fails less is not a CI failure but a line of the list of unmet figures, so the
    test holds that the list prints it, with the rows it must fail and the figures measured."""
    name = "lna/m5_double_length"
    failed, figs, missing = _planted_check(tmp_path, name)
    item = planted.listed(name, "schematic")
    if not missing:
        assert item is None, item
        return
    assert item is not None and item.state == "miss", (name, failed, item)
    assert all(m in item.limit for m in missing), (item.limit, missing)
    assert all(f"{m} {figs[m]['value']:.4g}" in item.figure for m in missing), (item.figure, figs)


def test_unknown_corner_is_one_clear_message():
    r = run_check("--corners", "xx/typ/typ/27")
    assert r.returncode == 2 and "unknown MOS corner" in r.stderr and "Traceback" not in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


def test_sp_noise_figure_agrees_with_dot_noise(tmp_path):
    nl = measure.biased(netlist.build())
    res = rfbench.measure(nl.text, "lna", pdk.TT, tmp_path, nl.sizing["iref"], iip3=False)
    a = res["arrays"]
    nf_sp = np.interp(a["f_nf"], a["f"], a["nf_sp"])
    assert np.max(np.abs(nf_sp - a["nf"])) < 0.1


def test_hand_analysis_tracks_simulation(tmp_path):
    """Stage gains by the paper's equations within stated bounds of ngspice in band."""
    nl = netlist.build()
    op, h, sim = report.hand_and_sim(nl, run_dir=tmp_path)
    fa, curves, _ = report.transfer_curves(h, sim)
    errs = {k: report.err_db(hd, sm, fa) for k, (hd, sm) in curves.items()}
    print(errs)
    assert errs["vo/vg4"] < 1.0
    assert errs["vg4/vg3"] < 3.0
    # T-section (docs/lna.md): the bound had been loosened 4.0 -> 4.5 dB when a real Miller
    # capacitance (|A|) left the resonance under-damped (4.06 dB at L3 1.26 nH). That was a gap in
    # the model, not a tolerance to widen: with M3's Miller admittance kept complex (Hand.y_g3,
    # the drain gain's phase lag gives it a damping conductance) the error is 0.61 dB on that
    # sizing and 1.46 dB on the issue-8 SLP re-size; the bound is tightened to 2.5 dB
    assert errs["vg3/vd2"] < 2.5
    assert errs["vd2/vin"] < 4.0
    # first-stage NF (eq. 25) is below the whole LNA's and within 2.5 dB of it at mid-band
    nf_mid = 10 * math.log10(h.nf_first_stage(2 * math.pi * 7e9)["F"])
    nf_sim = float(np.interp(7e9, sim["arrays"]["f_nf"], sim["arrays"]["nf"]))
    assert nf_mid < nf_sim < nf_mid + 2.5


def test_every_lna_spiral_is_drawable_by_our_generator():
    """The model's geometry must be one the layout generator can draw (crossover room)."""
    from shuntpeak.layout.spiral import draw, min_d
    nl = netlist.build()
    for name, sp in nl.spirals.items():
        assert sp.d >= min_d(sp.n, sp.w, sp.s), name
        draw(sp)   # raises GeometryError if it cannot be laid out


def test_study_pvt_record_reproduces_check(tmp_path):
    """The PVT study (docs/lna.md, "PVT study: what closes what") runs the check's benches: its
    committed record's `base` row equals the spec's recorded check evidence at S11's worst corner,
    and re-running `base` there gives the same S11 (≈ 4 s)."""
    import json
    import re
    from shuntpeak import block, pdk, spec
    from shuntpeak.blocks.lna import study_pvt
    rec = json.loads(study_pvt.RECORD.read_text())["variants"]
    sp = spec.load(block.spec_path("lna"))
    ev = [e for e in sp.meta["extremes"] if "s11_max_db" in e["rows"]][0]
    assert ev["corner"] == "ff/wcs/wcs/-40"
    recorded = float(re.search(r"s11_max_db (-?[0-9.]+) dB", ev["evidence"]).group(1))
    assert abs(rec["base"]["corners"]["s11"]["s11_max_db"] - recorded) < 0.02
    r = study_pvt.evaluate(netlist.load_sizing(), tmp_path, pdk.parse_corner(ev["corner"]))
    assert abs(r["s11_max_db"] - recorded) < 0.02
    assert "PVT study: what closes what" in study_pvt.section_md()
