"""Spiral model v2 (shuntpeak.spiral): stack, closed forms against a field solve, the model's
netlist against its own closed forms, design, and the relaxed spacing proven by the kit deck.

CI: everything here runs in about a minute on 2 cores (two kit DRC runs and one LVS for the
spacing proof, one ngspice run).  SHUNTPEAK_LONG=1 adds the other new corners of the
generator's range (DRC + LVS), more field-solve cases and the klayout-pex comparison.
"""
from __future__ import annotations

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from shuntpeak import spiral as S
from shuntpeak.spiral import GeometryError, Spiral, design, stack

LONG = os.environ.get("SHUNTPEAK_LONG") == "1"
DENSE = json.loads((Path(__file__).parent / "cases" / "spirals_dense.json").read_text())




# --- stack and closed forms ------------------------------------------------------------------
def test_stack_from_kit_itf():
    st = stack()
    assert st["t_tm2"] == pytest.approx(3.0e-6)
    assert st["rsh_tm2"] == pytest.approx(0.011)
    assert st["rsh_tm1"] == pytest.approx(0.018)
    # embedding convention: TopMetal2 bottom 11.63 µm above the substrate, 2.8 µm of oxide
    # between TopMetal1 top and TopMetal2 bottom (v1 summed conductor thicknesses: 16.5 / 4.8)
    assert st["t_ox_sub"] == pytest.approx(11.63e-6)
    assert st["t_ox_tm1_tm2"] == pytest.approx(2.8e-6)
    assert st["er_gap"] == pytest.approx(4.1) and st["er_top"] == pytest.approx(6.6)
    assert 4.1 < st["er_sub"] < 4.3
    assert st["rpv_tv2"] == pytest.approx(1.1)


def test_substrate_from_the_process_spec():
    """The substrate numbers the model carries are the kit's process specification's: RSBLK
    (section 2.13) and the epi/bulk cross-section for passive modelling (Fig. 1.1.2), read
    from the PDF when pdftotext is present; Rsub puts the 20 Ω·cm epi in series with the bulk."""
    import shutil
    import subprocess
    from shuntpeak import pdk
    area, h = (100e-6) ** 2, 25e-6
    r = S.r_substrate(h, area)
    assert S.RHO_EPI * h / area < r < S.RHO_SUB * h / area
    assert r == pytest.approx((S.RHO_EPI * S.T_EPI + S.RHO_SUB * (h - S.T_EPI)) / area)
    assert S.r_substrate(2e-6, area) == pytest.approx(S.RHO_EPI * 2e-6 / area)
    pdf = pdk.kit_dir() / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf"
    # both are required (tests/conftest.py names a missing pdftotext; .ci/run installs poppler-utils)
    assert pdf.is_file(), f"the kit's process specification is missing: {pdf}"
    assert shutil.which("pdftotext"), "pdftotext not found (Debian package poppler-utils)"
    txt = subprocess.run(["pdftotext", "-layout", str(pdf), "-"], capture_output=True,
                         text=True, check=True).stdout
    lines = txt.split("\n")          # as `grep -n` counts (splitlines also splits at form feeds)
    # the cited lines (648; 176-183 for poppler 25.03) are found by content, not by number
    k = next(i for i, l in enumerate(lines) if "Substrate Resistivity" in l)
    m = re.search(r"Substrate Resistivity\s+RSBLK\s+\S*cm\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)", lines[k])
    assert m, lines[k]
    lo, typ, hi = (float(x) for x in m.groups())
    assert typ / 100 == pytest.approx(S.RHO_SUB) and lo / 100 <= S.RHO_SUB <= hi / 100
    k = next(i for i, l in enumerate(lines) if "Epi layer" in l)
    fig = "\n".join(lines[k:k + 8])
    assert re.search(r"Epi layer", fig) and re.search(r"=\s*11\.9,\s*\S\s*=\s*20\s*\S*cm", fig)
    assert re.search(r"%dnm" % round(S.T_EPI * 1e9), fig) and re.search(r"=\s*50\s*\S*cm", fig)
    assert S.EPS_SI == 11.9 and S.RHO_EPI == pytest.approx(0.20)


def test_one_switch_selects_the_model(monkeypatch):
    """SHUNTPEAK_SPIRAL_MODEL (read into spiral.MODEL) selects the class design() returns:
    v1 (current sheet L, single π) or v2 (drawn polygons, 2-π); the same drawing gives v1 a
    larger L than v2 (thickness, crossovers); an unknown name is refused."""
    from shuntpeak.spiral_v1 import SpiralV1
    monkeypatch.setattr(S, "MODEL", "v1")
    a = design("t", 1.2e-9, w=4.0, s=2.1, n_max=3)
    assert isinstance(a, SpiralV1)
    assert a.L() == pytest.approx(a.L_current_sheet()) == pytest.approx(1.2e-9, rel=0.006)
    assert "Cs la lb" in a.subckt() and "(model v1)" in a.subckt()
    monkeypatch.setattr(S, "MODEL", "v2")
    b = design("t", 1.2e-9, w=4.0, s=2.1, n_max=3)
    assert type(b) is Spiral and b.L() == pytest.approx(1.2e-9, rel=0.006)
    assert SpiralV1("t", b.n, b.w, b.s, b.d).L() > 1.05 * b.L()
    monkeypatch.setattr(S, "MODEL", "v3")
    with pytest.raises(S.UsageError, match="v1, v2"):
        design("t", 1.2e-9)


FD_CASES = [(4.0, 2.1)] + ([(12.0, 2.1), (20.0, 5.0), (2.0, 2.0)] if LONG else [])


@pytest.mark.parametrize("w,s", FD_CASES)
def test_closed_forms_against_field_solve(w, s):
    """Garg–Bahl coupling and Hammerstad–Jensen line-to-substrate against a 2-D finite-
    difference solve of the same cross-section in the ITF stack: the closed forms are
    stated to be 0–15 % and 0–25 % low (they put air beside the line above the substrate,
    where the ITF has oxide up to the TopMetal2 top)."""
    from shuntpeak import fd2d
    st = stack()
    z0, t = st["z_tm2"] * 1e6, st["t_tm2"] * 1e6
    C = fd2d.capacitance([(0, w, z0, z0 + t), (w + s, 2 * w + s, z0, z0 + t)])
    r = S.c_coupling(w, s) / -C[0, 1]
    assert 0.85 <= r <= 1.0, r
    C1 = fd2d.capacitance([(0, w, z0, z0 + t)])
    r = S.c_line_sub(w) / C1[0, 0]
    assert 0.75 <= r <= 1.0, r


def test_overlap_closed_form_against_field_solve():
    """A TopMetal2 line over a TopMetal1 plate and a TopMetal1 line under a TopMetal2 plate:
    area + per-edge fringe (c_overlap) within 20 % of the field solve."""
    from shuntpeak import fd2d
    st = stack()
    z2, t2, z1, t1 = (st[k] * 1e6 for k in ("z_tm2", "t_tm2", "z_tm1", "t_tm1"))
    w = 4.0
    C = fd2d.capacitance([(-w / 2, w / 2, z2, z2 + t2), (-30, 30, z1, z1 + t1)])
    assert S.c_overlap(w, 2.0, 0.0) * 1e6 == pytest.approx(-C[0, 1], rel=0.2)
    C = fd2d.capacitance([(-w / 2, w / 2, z1, z1 + t1), (-30, 30, z2, z2 + t2)])
    assert S.c_overlap(w, 0.0, 2.0) * 1e6 == pytest.approx(-C[0, 1], rel=0.2)


# --- model: inductance, resistance, netlist -----------------------------------------------------
def test_model_L_is_the_drawn_greenhouse_value():
    sp = Spiral("t", 3, 4.0, 2.1, 60.0)
    from shuntpeak import inductance as I
    assert sp.L() == pytest.approx(I.spiral_network(sp).inductance(), rel=1e-9)
    # the current sheet leaves out the 3 µm thickness and the crossovers: 5–15 % higher here
    assert 1.05 < sp.L_current_sheet() / sp.L() < 1.15
    assert sp.L_current_sheet() == pytest.approx(sp.L_wheeler(), rel=0.06)


def test_resistance_two_sided_skin_and_crowding():
    """R(f) from the filament solve: R_dc at low f, rising with f; at 5 GHz on a 12 µm strip
    well below v1's one-face skin form (Yue–Wong δ(1−e^(−t/δ)) on one face), which made Q low
    for wide strips; the underpasses' TopVia2 arrays are in R_dc."""
    sp = Spiral("t", 2, 12.0, 2.1, 200.0)
    st = stack()
    r = sp.R_ac(np.array([1e6, 1e9, 5e9, 10e9]))
    assert r[0] == pytest.approx(sp.R_dc(), rel=1e-3)
    assert r[3] > r[2] > r[1] > r[0]
    rho = st["rsh_tm2"] * st["t_tm2"]
    delta = math.sqrt(rho / (math.pi * 5e9 * S.MU0))
    v1_one_face = rho * sp.length * 1e-6 / (sp.w * 1e-6 * delta * (1 - math.exp(-st["t_tm2"] / delta)))
    r_w5 = r[2] - sp.derived()["R_parts"]["vias"] - sp.derived()["R_parts"]["TopMetal1"]
    assert r_w5 < 0.8 * v1_one_face
    assert sp.derived()["R_parts"]["vias"] > 0


def test_ladder_realises_the_solved_series_impedance():
    sp = Spiral("t", 3, 4.0, 2.1, 60.0)
    f, Z = sp.z_series_solved()
    z = S.ladder_z(sp.ladder(), f)
    assert np.max(np.abs(z.real / Z.real - 1)) < 0.03
    assert np.max(np.abs(z.imag / Z.imag - 1)) < 0.01
    e = sp.elements()
    assert e["L0"] > 0 and all(r >= 0 for r in e["Rk"]) and all(l >= 0 for l in e["Lk"])


def test_netlist_matches_the_models_closed_form(tmp_path):
    """ngspice on Spiral.subckt() (the netlist the LNA includes) against the model's own
    z_oneport(): Z11, Q(5 GHz) and SRF agree."""
    sp = Spiral("t", 2, 12.0, 2.1, 200.0)
    f, z = S.z_oneport_spice(sp, run_dir=tmp_path)
    zm = sp.z_oneport(f)
    assert np.max(np.abs(z - zm) / np.abs(zm)) < 1e-3
    x = z.imag
    i = np.where((x[:-1] > 0) & (x[1:] <= 0))[0][0]
    srf_net = f[i] - x[i] * (f[i + 1] - f[i]) / (x[i + 1] - x[i])
    assert srf_net == pytest.approx(sp.srf(), rel=0.01)
    assert np.interp(5e9, f, z.imag / z.real) == pytest.approx(float(sp.Q(5e9)), rel=0.01)


def test_turn_capacitance_lowers_self_resonance():
    """The issue's example (2 turns, 12 µm, s = 5 µm, 254 µm outer): v1 counted the underpass overlap
    only (SRF 38.5 GHz); with the turn-to-turn coupling the self-resonance comes down, and it
    sits between 1/(2π√(L·Cs)) (bridging capacitance alone) and 1/(2π√(L·(Cs + Cox))) (all
    the oxide capacitance added at the port)."""
    sp = Spiral.from_outer("t", 2, 12.0, 5.0, 254.0)
    e = sp.elements()
    assert e["Ctt"] > 5 * e["Cx"]
    srf = sp.srf()
    assert srf < 30e9
    f0 = lambda c: 1 / (2 * math.pi * math.sqrt(sp.L() * c))
    assert f0(e["Cs"] + e["Cox"]) < srf < f0(e["Cs"])


def test_energy_weighting_of_a_two_turn_spiral():
    """Two turns: the halves facing each other are one half-turn apart on each side, so the
    mean square potential difference is near (1/2)² (energy method), and the weighted C is a
    quarter of the plain sum, within the crossover and length differences."""
    dv = Spiral("t", 2, 12.0, 2.1, 200.0).derived()
    assert 0.2 < dv["C_tt"] / dv["C_tt_total"] < 0.32


def test_design_hits_target_with_the_model_L():
    sp = design("t", 1.5e-9)
    assert sp.L() == pytest.approx(1.5e-9, rel=0.006)


def test_design_respects_a_drawable_floor():
    floor = lambda n, w, s: 30.0 + 5 * n
    sp = design("t", 1.2e-9, d_floor=floor)
    assert sp.d >= floor(sp.n, sp.w, sp.s)
    assert sp.L() == pytest.approx(1.2e-9, rel=0.006)


def test_subckt_is_spice():
    txt = Spiral("t", 2, 4, 2.1, 40).subckt()
    assert ".subckt spiral_t la lb sub" in txt and ".ends" in txt
    assert re.search(r"^Cs la lb ", txt, re.M)


# --- geometry rules ---------------------------------------------------------------------------
def test_impossible_geometry_rejected():
    with pytest.raises(GeometryError, match="inner diameter"):
        Spiral.from_outer("t", 5, 10, 2.1, 80)
    with pytest.raises(GeometryError, match="spacing"):
        Spiral("t", 3, 4, 1.0, 40)
    with pytest.raises(GeometryError, match="TM2.b"):
        Spiral("t", 3, 8.0, 1.9, 40)
    with pytest.raises(GeometryError, match="width"):
        Spiral("t", 3, 1.0, 2.1, 40)
    # w = 30 µm fails the kit's Slt.c.TM2 at the octagon's mitre corners (measured): refused
    with pytest.raises(GeometryError, match="Slt.c"):
        Spiral("t", 1, 30.0, 2.0, 100)
    # w > 5 µm with s < 5 µm is allowed now (TM2.bR applies outside IND only)
    Spiral("t", 3, 8.0, 2.1, 60)


def test_generator_stops_where_the_underpass_needs_a_slit():
    """The TopMetal1 underpass, joined at 45° to two ring flats, is wider than w: at n ≥ 2 the
    generator refuses widths whose underpass exceeds Slt.c (30 µm, no slits drawn), which
    happens above w = 25.6 µm at any spacing; one turn has no underpass (27.7 µm draws)."""
    from shuntpeak.layout import spiral as SL
    with pytest.raises(GeometryError, match="TopMetal1 region.*Slt.c"):
        SL.draw(Spiral("t", 2, 27.7, 2.0, 142.64))
    with pytest.raises(GeometryError, match="not reachable"):      # n = 1 is too small,
        design("t", 2e-9, w=26.0, s=2.0, n_max=3)                    # n = 2, 3 too wide
    SL.draw(Spiral("t", 2, 25.6, 2.0, SL.min_d(2, 25.6, 2.0)))
    SL.draw(Spiral("t", 1, 27.7, 2.0, 100.0))
    with pytest.raises(SL.SlitError) as refused:        # the refusal carries the drawing
        SL.draw(Spiral("t", 2, 27.7, 2.0, 142.64))
    sl = refused.value.layout
    tm1 = [p for p in sl.cell.get_polygons() if (p.layer, p.datatype) == SL.LAYERS["TopMetal1"]]
    assert SL.too_wide(tm1, 30.0) == 2 == refused.value.regions["TopMetal1"]
    assert refused.value.regions["TopMetal2"] == 0


def _tm2br_pair(out, name, ind, wide2: float):
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(name)
    c.add(gdstk.rectangle((0, 0), (100, 8), layer=134),
          gdstk.rectangle((0, 10.1), (100, 10.1 + wide2), layer=134))
    if ind:
        c.add(gdstk.rectangle((-10, -10), (110, 30), layer=27))
    p = out / "tm2br" / f"{name}.gds"
    p.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(p))
    return p


def test_kit_deck_applies_tm2br_outside_ind_only_and_dense_spirals_pass(tmp_path):
    """The proof behind the relaxed spacing: an 8 µm TopMetal2 line 2.1 µm from a 3 µm line
    over a 100 µm run violates TM2.bR when bare and is clean under an IND marker (the deck
    checks `topmetal2_drw.not(ind_drw)`); the new corners of the generator's range are DRC
    clean (full deck, recommended rules on) and LVS-match with the extracted inductor2
    parameters equal to the model's. The DRC of all of them is one run (drc.run_drc_batch,
    each cell's markers its own), the LVS runs go beside it."""
    from shuntpeak.layout import cells
    from shuntpeak.layout.spiral import min_d
    from shuntpeak.verify import drc, lvs
    sizes = DENSE["long"] if LONG else DENSE["ci"]
    files = {"tm2br_bare": _tm2br_pair(tmp_path, "tm2br_bare", False, 3.0),
             "tm2br_ind": _tm2br_pair(tmp_path, "tm2br_ind", True, 3.0)}
    built = {}
    for c in sizes:
        n, w, s, d = c
        d = d if d is not None else min_d(n, w, s)
        cell = cells.build(f"spiral_n{n}_w{w:g}_s{s:g}_d{d:g}")
        built[tuple(c)] = (cell, *cell.write(tmp_path / "cells" / cell.name))
        files[cell.name] = built[tuple(c)][1]
    with ThreadPoolExecutor(2) as ex:
        lv = {k: ex.submit(lvs.run_lvs, g, cd, tmp_path / "lvs" / cell.name)
              for k, (cell, g, cd) in built.items()}
        dr = drc.run_drc_batch(files, tmp_path / "drc")
        results = {("lvs", k): f.result() for k, f in lv.items()}
    results.update({("drc", k): dr[built[k][0].name] for k in built})
    bare, ind = dr["tm2br_bare"], dr["tm2br_ind"]
    assert "TM2.bR" in bare.violations, bare.summary()
    assert ind.clean, ind.summary()
    for (kind, arg), res in results.items():
        if kind == "drc":
            assert res.clean, res.summary()
        elif kind == "lvs":
            assert res.match, res.summary()
            n, w, s, d = arg
            ext = next(res.run_dir.glob("*_extracted.cir")).read_text()
            m = re.search(r"inductor w=([\d.]+)u s=([\d.]+)u d=([\d.]+)u nr_r=(\d+)", ext)
            assert m and int(m.group(4)) == n
            assert float(m.group(1)) == pytest.approx(w, rel=0.05)
            assert float(m.group(2)) == pytest.approx(s, rel=0.05)

