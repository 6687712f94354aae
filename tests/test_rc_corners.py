"""Interconnect RC corners (issue 20, "RC corners"; shuntpeak/verify/rc_corners.py).

The typed numbers against their sources (the kit's process specification, read with pdftotext;
Magic's extraction rules of the kit), the scalar envelope's derivation, sense and size, the
specification's envelope from the 2-D field solver, the per-element factors' bounds from the
kit's tables, the pairing each laid-out block's spec states and `check --source extracted` uses
at every MOS corner, and the extracted netlist: each wiring R and C carries the corner flags
with its own factors of the kit's hrhc / lrlc styles (pex.extract_rc) and nothing else does,
and a deck at C-max/R-max gives each element its value × its hi factor. Each check has a case
just past it that fails. (The extracted comparator's and LNA's factors against the bounds:
tests/test_extraction.py, which extracts both.)
"""
from __future__ import annotations

import dataclasses
import re

import pytest
import yaml

from shuntpeak import block as blk
from shuntpeak import pdk, spice
from shuntpeak import spec as specmod
from shuntpeak.verify import rc_corners as R

LAID_OUT = [b for b in blk.blocks() if blk.has_part(b, "layout")]
PAIRS = {"tt": "typ", "ss": "cmax_rmax", "ff": "cmin_rmin", "sf": "typ", "fs": "typ"}


# ---------------------------------------------------------------- the typed numbers
def test_typed_tolerances_are_the_process_specifications():
    """Every typed Limit is on its cited line and page of `pdftotext -layout` of the kit's
    process specification (name, then min / target / max; the thickness rows hold a target
    only: the specification states no thickness tolerance). Just past: one value, one line,
    one page off, or a thickness row that has limits, is refused."""
    lines = R.spec_lines()
    assert R.check_citations(lines) == sum(len(t) for t in R.SPEC.values()) == 36
    rs = R.RSHEET["Metal1"]
    for bad in (dataclasses.replace(rs, hi=136), dataclasses.replace(rs, lo=84),
                dataclasses.replace(rs, line=rs.line + 1), dataclasses.replace(rs, page=15)):
        with pytest.raises(R.RcCornerError, match="RSHEET Metal1"):
            R.check_citations(lines, {"RSHEET": {"Metal1": bad}})
    via = R.RCUT["Via1"]
    with pytest.raises(R.RcCornerError, match="typed"):
        R.check_citations(lines, {"RCUT": {"Via1": dataclasses.replace(via, hi=21)}})
    # a "thickness" row whose line has min/target/max is not a target-only row
    with pytest.raises(R.RcCornerError, match="THICKNESS"):
        R.check_citations(lines, {"THICKNESS": {"x": R.Limit("DWMET1", -24, -24, -24, 14, 697)}})


def test_kit_corner_rules_are_magics_and_restate_the_specification():
    """The kit's own corner data (Magic's extraction rules, variants () / (hrhc),(lrhc) /
    (hrlc),(lrlc)) on the cited lines and sections; its corner resistances are the
    specification's limits (mΩ/sq, mΩ per cut). Just past: a value or a section off."""
    assert R.check_kit_rules() == 3 * (len(R.KIT_C) + len(R.KIT_R))
    for k in R.KIT_R:
        s = R.KIT_R_SPEC[k.rule]
        unit = 1000.0 if k.rule.startswith("contact") else 1.0
        assert (k.nom, k.hi, k.lo) == (s.typ * unit, s.hi * unit, s.lo * unit), k.rule
    k = R.KIT_C[0]
    with pytest.raises(R.RcCornerError, match="typed"):
        R.check_kit_rules(rules=(dataclasses.replace(k, hi=31.92),))
    with pytest.raises(R.RcCornerError, match="section"):        # max and min lines swapped
        R.check_kit_rules(rules=(dataclasses.replace(k, hi=k.lo, lo=k.hi, lines=(k.lines[0], k.lines[2], k.lines[1])),))


# ---------------------------------------------------------------- the factors
def test_corner_factors_derivation_sense_and_size():
    """CORNERS is factors() of the typed numbers: R by RVIA1 max/target and min/target, C by
    the extreme ratios of the kit's Metal1/Metal2 capacitance rules (the Metal1 sidewall);
    check_factors holds them; each case just past one of its checks is refused."""
    f = R.factors()
    assert R.CORNERS == f
    assert f["typ"] == (1.0, 1.0)
    assert f["cmax_rmax"] == pytest.approx((20 / 9, 31.919 / 28.735), rel=1e-12)
    assert f["cmin_rmin"] == pytest.approx((5 / 9, 25.605 / 28.735), rel=1e-12)
    assert R.check_factors(f) is f
    (r_hi, c_hi), (r_lo, c_lo) = f["cmax_rmax"], f["cmin_rmin"]
    assert 1.10 < c_hi < 1.12 and 0.88 < c_lo < 0.90 and r_hi > 2.2 and 0.55 < r_lo < 0.56
    eps = 1e-9
    c_top, c_bot = 82 / 68, 54 / 68                  # CAMET1/2 max/target, min/target
    m_hi, m_lo = 135 / 110, 85 / 110                 # RSMET1
    cut_hi, cut_lo = 20 / 9, 1 / 2.2                 # RVIA1 max, RTV1 min
    just_past = {
        "typ": {"typ": (1.0, 1.0 + eps)},
        "C sense (max)": {"cmax_rmax": (r_hi, 1.0)},
        "C sense (min)": {"cmin_rmin": (r_lo, 1.0)},
        "R sense (max)": {"cmax_rmax": (1.0, c_hi)},
        "R sense (min)": {"cmin_rmin": (1.0, c_lo)},
        "C size (max)": {"cmax_rmax": (r_hi, c_top + eps)},
        "C size (min)": {"cmin_rmin": (r_lo, c_bot - eps)},
        "R below the metal (max)": {"cmax_rmax": (m_hi - eps, c_hi)},
        "R beyond the cuts (max)": {"cmax_rmax": (cut_hi + eps, c_hi)},
        "R above the metal (min)": {"cmin_rmin": (m_lo + eps, c_lo)},
        "R beyond the cuts (min)": {"cmin_rmin": (cut_lo - eps, c_lo)},
    }
    for what, change in just_past.items():
        with pytest.raises(R.RcCornerError):
            R.check_factors({**f, **change})
        print("refused:", what)
    # the checks' edges themselves pass
    R.check_factors({**f, "cmax_rmax": (m_hi, c_top), "cmin_rmin": (cut_lo, c_bot)})
    with pytest.raises(R.RcCornerError, match="corners"):
        R.check_factors({"typ": (1.0, 1.0), "cmax_rmax": f["cmax_rmax"]})


def test_kit_corner_lies_inside_the_specifications_envelope():
    """The 2-D field solve of a Metal1 pair at minimum width and space over the substrate on
    the ITF stack with the specification's limits applied together (Rsheet -> thickness,
    area capacitance -> dielectric thickness, line width delta): both its ground and its
    coupling capacitance rise at C-max and fall at C-min, and the kit's C factors lie inside
    (at most the smaller rise, at least the larger fall: 1.111 <= 1.120, 0.891 >= 0.872 on this
    grid). Just past: a C-max beyond the envelope is refused."""
    name = "Metal1 pair, w 0.16 s 0.18"
    env = R.spec_envelope(h=0.02, structures={name: R.STRUCTURES[name]})[name]
    assert all(v > 1.0 for v in env["cmax"].values()) and all(v < 1.0 for v in env["cmin"].values())
    assert 1.10 < env["cmax"]["ground"] < 1.14 and 1.38 < env["cmax"]["coupling"] < 1.48
    assert 0.85 < env["cmin"]["ground"] < 0.90 and 0.69 < env["cmin"]["coupling"] < 0.75
    (_, c_hi), (_, c_lo) = R.CORNERS["cmax_rmax"], R.CORNERS["cmin_rmin"]
    assert c_hi <= min(env["cmax"].values()) and c_lo >= max(env["cmin"].values())
    R.check_envelope(R.CORNERS, {name: env})
    with pytest.raises(R.RcCornerError, match="envelope"):
        R.check_envelope({**R.CORNERS, "cmax_rmax": (R.CORNERS["cmax_rmax"][0],
                                                     max(env["cmax"].values()) + 1e-6)}, {name: env})
    with pytest.raises(R.RcCornerError, match="envelope"):
        R.check_envelope({**R.CORNERS, "cmin_rmin": (R.CORNERS["cmin_rmin"][0],
                                                     min(env["cmin"].values()) - 1e-6)}, {name: env})


def test_kit_tables_bound_the_element_factors():
    """The per-element factors' bounds, read from Magic's extraction rules at test time: R
    between the metals' and the cuts' limit ratios (R-max 21/18 TopMetal1 … 20/9 Via1-4,
    R-min 0.5/1.1 TopVia2 … 15/18 TopMetal1); C between the extremes of the maximum / minimum
    tables, which reach beyond the Metal1/Metal2 ratios of the scalar (1.111 / 0.891) through
    the TopMetal2 sidewall, whose offset changes with the corner (227.323/(2+1.893) ->
    203.404/(2+0.885): x1.207 at its 2 um minimum space; x0.895 at large space)."""
    rb, cb = R.kit_r_bounds(), R.kit_c_bounds()
    assert rb["hi"] == pytest.approx((21 / 18, 20 / 9)) and rb["lo"] == pytest.approx((0.5 / 1.1, 15 / 18))
    tm2 = (203.404 / 2.885) / (227.323 / 3.893)
    assert cb["hi"] == pytest.approx((203.404 / 227.323, tm2)) and 1.20 < tm2 < 1.21
    assert 0.86 < cb["lo"][0] < 0.87 and 1.0 < cb["lo"][1] < 1.02
    (_, c_hi), (_, c_lo) = R.CORNERS["cmax_rmax"], R.CORNERS["cmin_rmin"]
    assert cb["hi"][0] < c_hi < cb["hi"][1] and cb["lo"][0] < c_lo < cb["lo"][1]
    # a section missing (the rules of another kit) is refused
    lines = [ln.replace("variants (hrhc),(hrlc)", "variants (x)") for ln in R.tech_lines()]
    with pytest.raises(R.RcCornerError, match="no section"):
        R.kit_r_bounds(lines)


ELEMENTS = """* synthetic, with merge_rc's factor lines
*rc R0 1.5 0.6
*rc R1 2.2 0.46
*rc C0 1.1 0.9
*rc C1 1.2 0.93
.subckt top a b sub
X0 a b sub sub sg13_lv_nmos w=1u l=0.13u
R0 a a.n1 26.6484
R1 a.n1 b 0.5
Rpin0 b b.p1 1m
C0 a sub 0.00158272f
C1 a b 1.2e-15
Cpl_X0_d a b 0.046f
.ends
"""


def test_element_factors_checked_against_the_kit_tables():
    """check_element_factors: every factor of the synthetic netlist inside the bounds passes
    and gives its distribution per kind (R, C to the substrate, couplings); just past each
    bound (R-max, R-min by 1e-3 beyond the six written digits' allowance, C by the margin) is
    refused, and so is an R or C without its *rc line."""
    rb, cb, m = R.kit_r_bounds(), R.kit_c_bounds(), R.MARGIN_C
    d = R.check_element_factors(ELEMENTS, "top")
    assert {k: v["n"] for k, v in d.items()} == {"R": 2, "C ground": 1, "C coupling": 1}
    assert d["R"]["hi"] == (1.5, 1.85, 2.2) and d["C coupling"]["lo"] == (0.93, 0.93, 0.93)
    eps = 1e-4
    just_past = {"R-max": ("*rc R1 2.2 ", f"*rc R1 {rb['hi'][1] + 1e-3 + eps:.6f} "),
                 "R-max low": ("*rc R0 1.5 ", f"*rc R0 {rb['hi'][0] - 1e-3 - eps:.6f} "),
                 "R-min": ("*rc R1 2.2 0.46", f"*rc R1 2.2 {rb['lo'][0] - 1e-3 - eps:.6f}"),
                 "C-max": ("*rc C1 1.2 ", f"*rc C1 {cb['hi'][1] + m + eps:.6f} "),
                 "C-min": ("*rc C0 1.1 0.9", f"*rc C0 1.1 {cb['lo'][0] - m - eps:.6f}")}
    for what, (old, new) in just_past.items():
        with pytest.raises(R.RcCornerError, match="outside the kit's tables"):
            R.check_element_factors(ELEMENTS.replace(old, new), "top")
        print("refused:", what)
    # the edges themselves pass
    R.check_element_factors(ELEMENTS.replace("*rc C1 1.2 ", f"*rc C1 {cb['hi'][1] + m - eps:.6f} "), "top")
    with pytest.raises(R.RcCornerError, match="no \\*rc line"):
        R.check_element_factors(ELEMENTS.replace("*rc C0 1.1 0.9\n", ""), "top")


# ---------------------------------------------------------------- corners and pairs
def test_corner_carries_an_rc_corner():
    """A corner with an rc name sets the flags rc_h, rc_l in its deck lines (cmax_rmax: the
    hrhc factors, cmin_rmin: the lrlc factors, typ: neither); one without (schematic) sets
    nothing, so its decks are as before; an unknown rc name is refused."""
    c = pdk.Corner("ss", "wcs", "wcs", 85.0, rc="cmax_rmax")
    assert c.lib_lines().splitlines()[-1] == ".param rc_h=1 rc_l=0"
    assert pdk.TT.rc is None and "rc_h" not in pdk.TT.lib_lines()
    assert dataclasses.replace(pdk.TT, rc="typ").lib_lines().endswith(".param rc_h=0 rc_l=0")
    assert dataclasses.replace(pdk.TT, rc="cmin_rmin").lib_lines().endswith(".param rc_h=0 rc_l=1")
    assert set(R.FLAGS) == set(R.CORNERS)
    assert c.with_mismatch().rc == c.at_vdd(1.14).rc == "cmax_rmax"
    assert c.name == pdk.Corner("ss", "wcs", "wcs", 85.0).name          # results keep their keys
    with pytest.raises(pdk.PDKError, match="unknown rc corner"):
        pdk.Corner(rc="cmax")


@pytest.mark.parametrize("block", LAID_OUT)
def test_each_laid_out_block_states_its_pairs(block):
    """Every block with a layout states rc_corners in its spec.yaml: slow with
    C-max/R-max, fast with C-min/R-min, typical and mixed with typical."""
    assert R.pairs(block) == PAIRS
    assert specmod.load(blk.spec_path(block)).meta["rc_corners"] == PAIRS


def test_wrong_pairs_are_refused(tmp_path):
    """An unknown rc name, a MOS corner left out or an unknown MOS corner: refused by
    check_pairs and by spec.load (a ValueError that is a refusal, exit 2)."""
    R.check_pairs(PAIRS)
    for bad, why in (({**PAIRS, "ss": "cmax"}, "unknown rc corner"),
                     ({k: v for k, v in PAIRS.items() if k != "fs"}, "no rc corner for MOS corner"),
                     ({**PAIRS, "xx": "typ"}, "unknown MOS corner"),
                     ("cmax_rmax", "must map")):
        with pytest.raises(R.RcCornerError, match=why):
            R.check_pairs(bad)
    d = yaml.safe_load(blk.spec_path("composite").read_text())
    d["rc_corners"]["ss"] = "cmax"
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(ValueError, match="unknown rc corner"):
        specmod.load(p)


def _check_corners(monkeypatch, tmp_path, block, source, spec_file=None):
    """The corners `check BLOCK --corners pvt --source SOURCE` hands to the block's measure
    (the flow and the benches replaced by stand-ins that record what they are given)."""
    from shuntpeak import check
    from shuntpeak.errors import CheckFailed
    from shuntpeak.verify import flow
    seen = {}
    mod = blk.module(block, "measure")
    monkeypatch.setattr(flow, "extracted", lambda b, nl, out, *a: nl)
    monkeypatch.setattr(mod, "measure", lambda nl, corners, opts: seen.setdefault("c", list(corners)) and {})
    if spec_file is not None:
        monkeypatch.setattr(blk, "spec_path", lambda b: spec_file)
    with pytest.raises(CheckFailed):
        check.main([block, "--corners", "pvt", "--source", source, "--out", str(tmp_path / block)])
    return seen["c"]


@pytest.mark.parametrize("block", LAID_OUT)
def test_check_uses_the_specs_pairs_at_every_mos_corner(block, monkeypatch, tmp_path):
    """`check --source extracted` gives every corner of the 135-corner set the rc corner its
    spec pairs with its MOS corner (all five MOS corners seen); a schematic check none. Just
    past: a spec whose pairs name an unknown rc corner, or that states none, is refused
    before anything runs."""
    got = _check_corners(monkeypatch, tmp_path, block, "extracted")
    assert {c.mos for c in got} == set(pdk.MOS_CORNERS)
    assert all(c.rc == PAIRS[c.mos] for c in got)
    assert all(c.rc is None for c in _check_corners(monkeypatch, tmp_path, block, "schematic"))
    d = yaml.safe_load(blk.spec_path(block).read_text())
    d["rc_corners"]["ff"] = "cbest"
    bad = tmp_path / "bad.yaml"
    bad.write_text(yaml.safe_dump(d))
    with pytest.raises(R.RcCornerError, match="cbest"):
        _check_corners(monkeypatch, tmp_path, block, "extracted", bad)
    del d["rc_corners"]
    bad.write_text(yaml.safe_dump(d))
    with pytest.raises(R.RcCornerError, match="states no rc_corners"):
        _check_corners(monkeypatch, tmp_path, block, "extracted", bad)


# ---------------------------------------------------------------- the extracted netlist
SYNTH = """* synthetic
*xy a.n1 1.0 2.0
*rc R0 1.88438 0.544076
*rc R1 2.02 0.55
*rc C0 1.1031 0.888
*rc C1 1.1452 0.8599
*rc C9 1.1 0.9
.subckt spiral_x la lb sub
R1 la m 1.5
C1 m sub 10f
.ends spiral_x
.subckt top a b sub
X0 a b sub sub sg13_lv_nmos w=1u l=0.13u
R0 a a.n1 26.6484
R1 a.n1 b 0.5
Rpin0 b b.p1 1m
C0 a sub 0.00158272f
C1 a b 1.2e-15
Cpl_X0_d a b 0.046f
Lr1 b b.l 5.1e-11
XLX1 a b sub spiral_x
.ends
"""


def test_parametrize_gives_each_element_its_factors():
    """Every R and C line of the top subcircuit but the pin joins and the allowance's
    capacitors gets {value*(1+rc_h*(hi-1)+rc_l*(lo-1))} with its own *rc line's factors;
    devices, inductors, the pin join, Cpl_, the spiral model's R and C stay; an *rc line of an
    element a hook removed (C9) is counted unused. Refused: a netlist already rewritten, an
    element without its *rc line (just past: one line dropped), a malformed or repeated *rc
    line, an R/C line with more fields or a continuation, a value that is no number, a missing
    top subcircuit."""
    text, n = R.parametrize(SYNTH, "top")
    assert n == {"R": 2, "C": 2, "unused": 1} and R.parametrized(text)
    lines = text.splitlines()
    assert "R0 a a.n1 {26.6484*(1+rc_h*(1.88438-1)+rc_l*(0.544076-1))}" in lines
    assert "R1 a.n1 b {0.5*(1+rc_h*(2.02-1)+rc_l*(0.55-1))}" in lines
    assert "C0 a sub {0.00158272f*(1+rc_h*(1.1031-1)+rc_l*(0.888-1))}" in lines
    assert "C1 a b {1.2e-15*(1+rc_h*(1.1452-1)+rc_l*(0.8599-1))}" in lines
    for keep in ("Rpin0 b b.p1 1m", "Lr1 b b.l 5.1e-11", "R1 la m 1.5", "C1 m sub 10f",
                 "Cpl_X0_d a b 0.046f", "X0 a b sub sub sg13_lv_nmos w=1u l=0.13u",
                 "XLX1 a b sub spiral_x", "*rc R0 1.88438 0.544076", "*xy a.n1 1.0 2.0"):
        assert keep in lines
    assert not R.parametrized(SYNTH)
    with pytest.raises(R.RcCornerError, match="already"):
        R.parametrize(text, "top")
    for bad, why in ((SYNTH.replace("*rc C1 1.1452 0.8599\n", ""), "C1 has no"),
                     (SYNTH.replace("*rc R0 1.88438 0.544076\n", ""), "R0 has no"),
                     (SYNTH.replace("*rc R1 2.02 0.55", "*rc R1 2.02"), "is not"),
                     (SYNTH.replace("*rc R1 2.02 0.55", "*rc R1 2.02 x"), "is not"),
                     (SYNTH.replace("*rc C9 1.1 0.9", "*rc C1 1.1 0.9"), "second"),
                     (SYNTH.replace("R1 a.n1 b 0.5", "R1 a.n1 b 0.5 tc1=1e-3"), "name a b value"),
                     (SYNTH.replace("C1 a b 1.2e-15", "C1 a b 1.2e-15\n+ m=1"), "continued"),
                     (SYNTH.replace("R1 a.n1 b 0.5", "R1 a.n1 b {0.5}"), "not a number")):
        with pytest.raises(R.RcCornerError, match=why):
            R.parametrize(bad, "top")
    with pytest.raises(R.RcCornerError, match="no .subckt"):
        R.parametrize(SYNTH, "nosuch")


@pytest.fixture(scope="module")
def composite_flow(tmp_path_factory):
    """The composite through the extraction flow (layout, DRC, LVS, geomcheck, PEX, the
    corner parameters last), as `check composite --source extracted` runs it."""
    import shared_flows
    from shuntpeak.blocks.composite import netlist as nlmod
    nl = nlmod.build()
    f = shared_flows.flow(tmp_path_factory, "composite", nl)      # once per test run
    return nl, f.netlist, f.dir.parent


def test_extracted_netlist_carries_the_parameters_and_nothing_else(composite_flow):
    """The composite's PEX netlist holds one *rc line per R and C of its top cell (pin joins
    aside), each written by the flow as {value*(1+rc_h*(hi-1)+rc_l*(lo-1))} with the value as
    pex wrote it and its own line's factors; no other line mentions the flags (devices, the
    stitched spiral model); the only *rc lines left unused are those of the capacitors the flow
    dropped (the node only capacitors touch: R1's rppd body, pex.drop_floating); each corner
    style ran in its own folder (hrhc/, lrlc/) in its style (the .ext header), the typical runs
    in ngspice()."""
    from shuntpeak.verify import pex
    nl, ext, out = composite_flow
    d = out / "flow" / "pex"
    raw_text = (d / "composite.pex.spice").read_text()
    raw_vals = {ln.split()[0]: ln.split()[1:4] for ln in raw_text.splitlines()
                if ln[:1] in "RC" and len(ln.split()) == 4}
    fac = R.element_factors(raw_text)
    sub = pex.node_base(pex.substrate_net(raw_text))
    for run, style in (("plain", "ngspice()"), ("res", "ngspice()"), ("hrhc/plain", "ngspice(hrhc)"),
                       ("hrhc/res", "ngspice(hrhc)"), ("lrlc/plain", "ngspice(lrlc)"),
                       ("lrlc/res", "ngspice(lrlc)")):
        assert pex.ext_style(d / run / "composite.ext") == style, run
    assert (d / "hrhc" / "res" / "composite.res.ext").is_file()
    lines = ext.text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(".subckt composite "))
    j = next(k for k in range(i, len(lines)) if lines[k].startswith(".ends"))
    n = {"R": 0, "C": 0}
    used = set()
    for k, ln in enumerate(lines):
        tok = ln.split()
        wiring = i < k < j and tok and tok[0][:1] in "RC" and not tok[0].startswith(("Rpin", "Cpl_"))
        if wiring:
            hi, lo = fac[tok[0]]
            m = re.fullmatch(r"\{(\S+)\*\(1\+rc_h\*\(" + re.escape(hi) + r"-1\)\+rc_l\*\("
                             + re.escape(lo) + r"-1\)\)\}", tok[3])
            assert m and len(tok) == 4, ln
            was = raw_vals[tok[0]]
            assert was[:2] == tok[1:3], ln
            # the value as pex wrote it; a capacitance to the substrate of a gate net is lower
            # by the gate area the MOS allowance takes off (verify/allowance.py)
            if tok[0][0] == "C" and sub in map(pex.node_base, tok[1:3]) and m.group(1) != was[2]:
                assert 0 < pex.cap_fF(m.group(1)) < pex.cap_fF(was[2]), ln
            else:
                assert m.group(1) == was[2], ln
            n[tok[0][0]] += 1
            used.add(tok[0])
        elif not ln.startswith("*rc "):
            assert "rc_h" not in ln and "rc_l" not in ln, ln
    assert n["R"] > 100 and n["C"] > 50, n
    assert n["R"] + n["C"] == len(used)
    # the *rc lines the flow leaves unused: exactly the capacitors of the one node only
    # capacitors touch (the composite's one kit resistor, R1: its rppd body), dropped
    _, floating = pex.drop_floating(raw_text)
    dropped = {ln.split()[0] for ln in raw_text.splitlines()
               if ln[:1] in "Cc" and set(ln.split()[1:3]) & set(floating)}
    assert len(floating) == 1 and dropped and not dropped & used, (floating, dropped)
    assert set(fac) == used | dropped, sorted(set(fac) ^ (used | dropped))
    assert any(ln.startswith("XL") for ln in lines[i:j]) and ".subckt spiral_" in ext.text


def _cap_deck(text: str, corner, name: str, what: str = "capacitance") -> str:
    return "\n".join([f"* one extracted element at {corner.name}", corner.lib_lines(), text,
                      "Xdut in out vdd 0 composite", "Vdd vdd 0 1.2", "Vin in 0 0.75",
                      ".control", "op", f"print @{name[0].lower()}.xdut.{name.lower()}[{what}]",
                      ".endc", ".end"]) + "\n"


def _value(val: str) -> float:
    return float(val[:-1]) * {"f": 1e-15, "a": 1e-18, "p": 1e-12, "m": 1e-3}[val[-1]] \
        if val[-1].isalpha() else float(val)


def test_c_max_deck_gives_more_wiring_capacitance(composite_flow, tmp_path):
    """One wiring capacitor and one resistor of the extracted composite evaluated by ngspice:
    at a corner carrying cmax_rmax each is its value × its own hi factor (*rc line), at typ its
    value, at cmin_rmin × its lo factor; the tank's ac peak is lower at C-max/R-max than at
    typ (same devices). Just past: the same deck at a corner without an rc corner fails
    (rc_h undefined)."""
    from shuntpeak.layout import composite as comp
    nl, ext, out = composite_flow
    fac = R.element_factors(ext.text)
    pat = r"\{(\S+?)\*\(1\+rc_h\*\(\S+\)\}$"
    c_line = next(ln for ln in ext.text.splitlines() if re.match(r"C\d+ \S+ \S+ " + pat, ln))
    r_line = max((ln for ln in ext.text.splitlines() if re.match(r"R\d+ \S+ \S+ " + pat, ln)),
                 key=lambda ln: _value(re.search(pat, ln).group(1)))
    got = {}
    for line, what in ((c_line, "capacitance"), (r_line, "resistance")):
        name = line.split()[0]
        v = _value(re.search(pat, line).group(1))
        hi, lo = (float(x) for x in fac[name])
        want = {"typ": v, "cmax_rmax": v * hi, "cmin_rmin": v * lo}
        for rc in ("typ", "cmax_rmax", "cmin_rmin"):
            c = dataclasses.replace(pdk.TT, rc=rc)
            d = tmp_path / f"{name}_{rc}"
            spice.run(_cap_deck(ext.text, c, name, what), d, "el")
            m = re.search(what + r"\]\s*=\s*(\S+)", (d / "el.log").read_text())
            got[(name, rc)] = float(m.group(1))
            assert got[(name, rc)] == pytest.approx(want[rc], rel=1e-6), (name, rc, got[(name, rc)], v)
        assert got[(name, "cmax_rmax")] > got[(name, "typ")] > got[(name, "cmin_rmin")]
    with pytest.raises(spice.SimError, match="rc_h|rc_l"):
        spice.run(_cap_deck(ext.text, pdk.TT, c_line.split()[0]), tmp_path / "none", "el")
    f = {rc: comp.ac_bench(ext.text, tmp_path / f"ac_{rc}", "ac",
                           corner=dataclasses.replace(pdk.TT, rc=rc))["f_peak"] for rc in ("typ", "cmax_rmax")}
    # ~21.7 fF of wiring on the tank's ~300 fF, most of it TopMetal2 (hub, lead stubs) to the
    # substrate, ×1.08 at hrhc: the peak ~0.3 % lower (the scalar's ×1.111 gave 0.45 %)
    assert f["typ"] * 0.99 < f["cmax_rmax"] < f["typ"] * 0.999, f
