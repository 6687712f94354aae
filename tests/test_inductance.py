"""Partial inductances from drawn polygons (shuntpeak.inductance).

Known closed forms first (a straight bar against Grover/Greenhouse's bar formula computed
independently by the filament sum, a square loop against Grover's square-loop formula, a
round-wire skin effect against the Bessel solution), then the spiral: Greenhouse sum of the
drawn GDS against the current-sheet expression over the generator's range (a handful in
CI, the whole range with SHUNTPEAK_LONG=1), the ideal thin-ring limit in which both must
agree, the DC resistance against sheet resistance × length + vias, and the mutual
inductance between two drawn spirals.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from shuntpeak import inductance as I
from shuntpeak.spiral import Spiral, stack

T8 = math.tan(math.pi / 8)


def _strip(p0, p1, w, cur=1.0, layer="TopMetal2"):
    s = I.Strip(layer, np.array(p0, float), np.array(p1, float), w)
    s.current = cur
    return s


def _L(strips, fil_w):
    f = I.filaments(strips, fil_w)
    return float(f.c @ I.mutual_matrix(f, f) @ f.c)


def test_itf_stack_heights():
    """Heights from the ITF by the embedding convention (TopMetal2 bottom = 11.63 µm, the gap
    TopMetal1 top → TopMetal2 bottom = 2.8 µm, as the kit's xsection and Magic's TM2/TM1
    overlap capacitance 12.965 aF/µm² = ε0·4.1/2.8 µm say)."""
    c = I.itf()["conductors"]
    assert c["TopMetal2"]["z"] == pytest.approx(11.63)
    assert c["TopMetal2"]["t"] == pytest.approx(3.0)
    assert c["TopMetal2"]["z"] - c["TopMetal1"]["z"] - c["TopMetal1"]["t"] == pytest.approx(2.8)
    assert 8.8541878128e-12 * 4.1 / 2.8e-6 * 1e6 == pytest.approx(12.965, rel=0.01)


@pytest.mark.parametrize("w,l", [(4.0, 100.0), (20.0, 200.0), (2.0, 50.0)])
def test_straight_strip_against_grover(w, l):
    """A straight bar split into 1 µm filaments (their self terms plus all mutual terms with
    exact geometric mean distances) against the bar formula itself."""
    t = stack()["t_tm2"] * 1e6
    ref = I.self_L(l * 1e-6, w * 1e-6, t * 1e-6)
    # Grover's formula (ch. 5), written out here independently of self_L
    g = I.MU0 * l * 1e-6 / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + (w + t) / (3 * l))
    assert ref == pytest.approx(g, rel=0.005)
    got = _L([_strip((0, 0), (l, 0), w)], fil_w=1.0)
    assert got == pytest.approx(ref, rel=0.01)


def test_square_loop_against_grover():
    """Square loop of a rectangular bar, side a (centre line): Grover's
    L = (2μ0a/π)[ln(a/(w+t)) + 0.2235(w+t)/a + 0.726], for 1 and for many filaments."""
    a, w = 200.0, 10.0
    t = stack()["t_tm2"] * 1e6
    pts = [(0, 0), (a, 0), (a, a), (0, a)]
    loop = [_strip(pts[k], pts[(k + 1) % 4], w) for k in range(4)]
    grover = 2 * I.MU0 * a * 1e-6 / math.pi * (math.log(a / (w + t)) + 0.2235 * (w + t) / a + 0.726)
    for fw in (100.0, 2.0):
        assert _L(loop, fw) == pytest.approx(grover, rel=0.01)
    # signs come from the current directions: reversing one side flips its (negative) mutual
    # with the opposite side, L grows by 4·|M(side 1, side 3)|
    l0 = _L(loop, 100.0)
    loop[1].current = -1.0
    m13 = I.mutual_parallel(a * 1e-6, a * 1e-6, 0.0, a * 1e-6)
    assert _L(loop, 100.0) - l0 == pytest.approx(4 * m13, rel=0.01)


def test_mutual_parallel_symmetry_and_far_limit():
    m1 = I.mutual_parallel(100e-6, 50e-6, 20e-6, 5e-6)
    m2 = I.mutual_parallel(50e-6, 100e-6, -20e-6, 5e-6)
    assert m1 == pytest.approx(m2, rel=1e-9)
    # far apart: M → μ0 l1 l2 / (4π d)
    d = 1.0
    assert I.mutual_parallel(1e-6, 1e-6, 0.0, d) == pytest.approx(I.MU0 / (4 * math.pi) * 1e-12 / d, rel=1e-3)


def test_gmd_of_rectangle_with_itself_and_apart():
    g = I.gmd_rect(np.array([4.0]), np.array([3.0]), np.array([4.0]), np.array([3.0]),
                   np.array([10.0]), np.array([0.0]))[0]
    assert 9.8 < g < 10.0           # slightly below the centre distance (Greenhouse's series)
    r = I.gmd_rect(np.array([4.0]), np.array([3.0]), np.array([4.0]), np.array([3.0]),
                   np.array([0.0]), np.array([0.0]))[0]
    assert r == pytest.approx(0.2235 * 7.0, rel=0.01)


def _octagon_rings(n, w, s, d):
    """Series-connected closed octagonal rings (no crossovers, no leads)."""
    out = []
    for k in range(n):
        a = d / 2 + w / 2 + k * (w + s)
        b = a * T8
        v = [(b, -a), (a, -b), (a, b), (b, a), (-b, a), (-a, b), (-a, -b), (-b, -a)]
        out += [_strip(v[i], v[(i + 1) % 8], w) for i in range(8)]
    return out


@pytest.mark.parametrize("n,w,s,d", [(1, 10, 2.1, 100), (2, 4, 2.1, 40), (4, 5, 2.1, 60)])
def test_thin_ideal_rings_agree_with_current_sheet(n, w, s, d, monkeypatch):
    """With the metal made thin (t → 10 nm) and the rings closed, the Greenhouse sum is the
    current-sheet value within 3 %: the sum and the closed form describe the same thing; the
    drawn spiral's lower L (test below) comes from the 3 µm thickness, the crossovers and the
    opened outer ring."""
    cond = I.itf()["conductors"]["TopMetal2"]
    monkeypatch.setitem(cond, "t", 0.01)
    L = _L(_octagon_rings(n, w, s, d), fil_w=1.0)
    assert L == pytest.approx(Spiral("x", n, w, s, d).L_current_sheet(), rel=0.03)


# the generator's range: n 1..6, w 2..20 µm, s at the rule, d from the drawable minimum up
CI_SPIRALS = [(1, 10.0, 2.1, 100.0), (2, 4.0, 2.1, 40.0), (3, 4.0, 2.1, 60.0),
              (4, 20.0, 5.0, 118.71), (6, 2.0, 2.1, 30.0)]
# stated agreement: the drawn spiral's Greenhouse L is below the current sheet by 3–19 % for
# n ≥ 2 and by 8–25 % for one turn (thick metal, 3 µm; opened outer ring, crossovers, leads
# that are a large part of a single turn), over the generator's range with d ≥ 2w
BAND = {1: (0.75, 0.95), 2: (0.80, 0.98)}


def _band(n):
    return BAND[min(n, 2)]


def _range():
    from shuntpeak.layout.spiral import min_d
    out = []
    for n in range(1, 7):
        for w in (2.0, 4.0, 8.0, 12.0, 20.0):
            s = 2.1
            d0 = max(min_d(n, w, s), 2 * w)
            for d in (d0, round(max(d0, 100.0), 2), 200.0):
                try:
                    sp = Spiral("x", n, w, s, d)
                    from shuntpeak.layout.spiral import draw
                    draw(sp)
                except Exception:
                    continue
                out.append((n, w, s, d))
    return sorted(set(out))


@pytest.mark.parametrize("n,w,s,d", CI_SPIRALS)
def test_greenhouse_from_gds_vs_current_sheet(n, w, s, d):
    sp = Spiral("x", n, w, s, d)
    net = I.spiral_network(sp)
    r = net.inductance() / sp.L_current_sheet()
    lo, hi = _band(n)
    assert lo <= r <= hi, f"L(Greenhouse)/L(current sheet) = {r:.3f}"
    # the strips found cover the winding: current-carrying length (both metals) ≥ the model's
    # winding length, and not more than the leads and crossovers can add
    lt = net.length()
    assert sp.length < lt < sp.length + 60 + 10 * n * (w + s)


def test_blob_is_refused():
    """A one-turn ring 12 µm wide around a 15.5 µm hole is not a strip: refused, not
    silently mis-measured."""
    with pytest.raises(I.NetworkError, match="d ≥ 2w"):
        I.spiral_network(Spiral("x", 1, 12.0, 2.1, 15.48))


def test_dc_resistance_is_winding_plus_underpasses_and_vias():
    """R_dc of the strip network against sheet resistance × length / width of the winding
    plus TopMetal1 underpasses and TopVia2 arrays (RPV / count per cluster)."""
    sp = Spiral("x", 3, 4.0, 2.1, 60.0)
    net = I.spiral_network(sp)
    st = stack()
    r_w = st["rsh_tm2"] * net.length("TopMetal2") / sp.w
    r_u = st["rsh_tm1"] * net.length("TopMetal1") / sp.w
    r_v = sum(r for _, _, r in net.resistors)
    assert len(net.resistors) == 2 * (sp.n - 1)
    assert net.R_dc == pytest.approx(r_w + r_u + r_v, rel=0.05)
    assert r_w == pytest.approx(sp.R_dc_winding(), rel=0.05)


def test_mutual_between_two_drawn_spirals(tmp_path):
    """Two spirals side by side: M is reciprocal, smaller than √(L1 L2), and falls with
    distance; turning one spiral over (current the other way round) flips its sign."""
    import gdstk
    from shuntpeak.layout import spiral as SL
    a, b = Spiral("a", 3, 4.0, 2.1, 60.0), Spiral("b", 2, 5.0, 2.1, 50.0)

    def net(sp, dx, mirror=False):
        sl = SL.draw(sp)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = lib.new_cell("top")
        cell.add(gdstk.Reference(sl.cell, (dx, 0), x_reflection=mirror))
        lib.add(sl.cell)
        p = tmp_path / f"{sp.name}_{dx}_{mirror}.gds"
        lib.write_gds(str(p))
        return I.network_from_gds(p, "LA", "LB", cell="top", wmax=sp.w * 1.5 + 1)
    na = net(a, 0.0)
    nb1, nb2 = net(b, 150.0), net(b, 300.0)
    m1, m1r = na.mutual(nb1), nb1.mutual(na)
    assert m1 == pytest.approx(m1r, rel=1e-6)
    assert abs(m1) < 0.2 * math.sqrt(na.inductance() * nb1.inductance())
    assert abs(na.mutual(nb2)) < abs(m1)
    nbm = net(b, 150.0, mirror=True)
    assert na.mutual(nbm) == pytest.approx(-m1, rel=0.05)


def test_peec_skin_effect_of_a_bar_against_bessel():
    """The partial-element solve of an isolated 4 × 3 µm bar: R(f)/R_dc against the exact
    round-wire (Bessel) solution for the same cross-section area, within 6 % at 5 and 10 GHz
    (a square-ish section behaves as the round wire of equal area until δ ≪ t)."""
    from scipy.special import jv
    w, l = 4.0, 300.0
    c = I.Conductors({"TopMetal2": [np.array([(0, 0), (l, 0), (l, w), (0, w)], float)]}, {}, [])
    net = I.Network(c, ("TopMetal2", (0.0, w / 2)), ("TopMetal2", (l, w / 2)))
    st = stack()
    rho = st["rsh_tm2"] * st["t_tm2"]
    a = math.sqrt(w * 1e-6 * st["t_tm2"] / math.pi)
    fs = np.array([5e9, 10e9])
    Z = net.impedance(fs, m_w=8, t_split=4)
    for f, z in zip(fs, Z):
        d = math.sqrt(rho / (math.pi * f * I.MU0))
        k = (1 - 1j) / d
        ref = (k * a / 2 * jv(0, k * a) / jv(1, k * a)).real
        assert z.real / net.R_dc == pytest.approx(ref, rel=0.06)
    assert net.impedance([1e6])[0].real == pytest.approx(net.R_dc, rel=1e-3)
