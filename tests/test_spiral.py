import numpy as np
import pytest

from shuntpeak.spiral import GeometryError, Spiral, design, stack


def test_stack_from_kit_itf():
    st = stack()
    assert st["t_tm2"] == pytest.approx(3.0e-6)
    assert st["rsh_tm2"] == pytest.approx(0.011)
    assert 10e-6 < st["t_ox_sub"] < 20e-6


@pytest.mark.parametrize("n,w,s,d", [(2, 4, 2.1, 40), (3, 6, 5.0, 60), (4, 3, 2.5, 30), (1, 10, 2.1, 100)])
def test_current_sheet_agrees_with_wheeler(n, w, s, d):
    sp = Spiral("t", n, w, s, d)
    assert sp.L_current_sheet() == pytest.approx(sp.L_wheeler(), rel=0.06)


def test_known_value_single_turn():
    # one-turn octagon, mean diameter 110 µm: mu0*d*c1/2*ln(c2/rho) = 0.239 nH
    sp = Spiral("t", 1, 10, 2.1, 100)
    assert 0.2e-9 < sp.L_current_sheet() < 0.28e-9


def test_skin_effect_raises_R_and_Q_peaks():
    sp = Spiral("t", 3, 5, 2.1, 60)
    f = np.array([1e6, 1e9, 10e9])
    r = sp.R_ac(f)
    assert r[0] == pytest.approx(sp.R_dc(), rel=0.03)
    assert r[2] > r[1] > r[0]
    q = sp.Q(np.logspace(8, 11.3, 200))
    assert q.max() > 3 and q[-1] < q.max()
    assert 10e9 < sp.srf() < 1e12


def test_impossible_geometry_rejected():
    with pytest.raises(GeometryError, match="inner diameter"):
        Spiral.from_outer("t", 5, 10, 2.1, 80)
    with pytest.raises(GeometryError, match="spacing"):
        Spiral("t", 3, 4, 1.0, 40)
    with pytest.raises(GeometryError, match="width"):
        Spiral("t", 3, 1.0, 2.1, 40)
    with pytest.raises(GeometryError, match="TM2.bR"):
        Spiral("t", 3, 8.0, 2.5, 40)


def test_design_hits_target():
    sp = design("t", 1.5e-9)
    assert sp.L_current_sheet() == pytest.approx(1.5e-9, rel=0.01)


def test_subckt_is_spice():
    txt = Spiral("t", 2, 4, 2.1, 40).subckt()
    assert ".subckt spiral_t la lb sub" in txt and ".ends" in txt


def test_design_respects_a_drawable_floor():
    floor = lambda n, w, s: 30.0 + 5 * n
    sp = design("t", 1.2e-9, d_floor=floor)
    assert sp.d >= floor(sp.n, sp.w, sp.s)
    assert sp.L_current_sheet() == pytest.approx(1.2e-9, rel=0.01)
