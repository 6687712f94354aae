"""lna_nc (issue 2 comparison LNA, Zhao et al.'s topology): netlist rules and recorded figures.

The recorded figures (shuntpeak/blocks/lna_nc/results.json, written by
`python -m shuntpeak report lna_nc`, the numbers docs/lna_nc.md shows) must be what the
bench measures now: one tt sp + noise run (no two-tone in the short form).
"""
import json
import re

import pytest

from shuntpeak import pdk, rfbench
from shuntpeak.blocks.lna_nc import build, load_sizing
from shuntpeak.blocks.lna_nc.report import DOC, RESULTS, fom, measure

TOL_DB = 0.05       # same deck, same models: only solver noise is allowed
TOL_REL = 0.01


@pytest.fixture(scope="module")
def recorded():
    return json.loads(RESULTS.read_text())


def _block_body(text):
    m = re.search(r"^\.subckt lna_nc in out vdd gnd iref$(.*?)^\.ends lna_nc", text, re.M | re.S)
    assert m, "no .subckt lna_nc in out vdd gnd iref"
    return [ln for ln in m.group(1).splitlines() if ln.strip() and not ln.startswith("*")]


def test_netlist_only_kit_devices_and_spirals():
    nl = build()
    body = _block_body(nl.text)
    models = set()
    for ln in body:
        tok = ln.split()
        assert tok[0][0].upper() == "X", f"ideal element inside the block: {ln}"
        models.add([x for x in tok[1:] if "=" not in x][-1])   # last positional token = model
    allowed = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim"} | {
        sp.subckt_name for sp in nl.spirals.values()}
    assert models <= allowed, models - allowed
    for sp in nl.spirals.values():
        assert f".subckt {sp.subckt_name} la lb sub" in nl.text
        assert sp.subckt_name in models


def test_spirals_realise_the_sized_inductance():
    s = load_sizing()
    nl = build(s)
    for name, L in s["ind"].items():
        assert nl.spirals[name].L() == pytest.approx(L, rel=0.02)


def test_tt_figures_match_record(tmp_path, recorded):
    r = measure(pdk.TT, tmp_path / "tt", iip3=False)
    rec = recorded["corners"]["tt"]
    for k in ("s21_min_db", "s21_max_db", "s21_mean_db", "s11_max_db", "s22_max_db", "s12_max_db",
              "nf_min_db", "nf_max_db"):
        assert r[k] == pytest.approx(rec[k], abs=TOL_DB), k
    for k in ("k_min", "idd_ma", "pdc_mw"):
        assert r[k] == pytest.approx(rec[k], rel=TOL_REL), k
    # the design is stable in the bench's sweep, as the document states
    assert r["k_min"] > 1 and r["mu_min"] > 1


def test_doc_shows_recorded_figures_and_fom(recorded):
    doc = DOC.read_text()
    tt = recorded["corners"]["tt"]
    for k in ("s21_min_db", "s21_max_db", "nf_max_db", "s11_max_db", "idd_ma"):
        assert f"{tt[k]:.2f}" in doc, k
    f1, f2 = fom(tt["s21_mean_db"], tt["nf_min_db"], tt["pdc_mw"], gain="power")
    assert recorded["fom"]["tt_power"]["fom1"] == pytest.approx(f1, rel=1e-3)
    assert f"{recorded['fom']['tt_power']['fom1']:.2f}" in doc


