"""Long form of tests/test_spiral.py (`make test-long`, SHUNTPEAK_LONG=1): the kit deck on the too-wide underpass the generator refuses, and klayout-pex on the split winding.
Selected only by `make test-long` (pytest tests_long); CI (`make test`) runs tests/ only."""
import pytest

from test_spiral import S, Spiral, stack


def test_kit_deck_flags_the_underpass_the_generator_refuses(tmp_path):
    """The n = 2, w = 27.7 µm spiral the generator refuses (the drawing its SlitError carries):
    the kit deck reports Slt.c.TM1 exactly where the generator's replica counts regions
    (2 here; 31 s of DRC)."""
    import gdstk
    from shuntpeak.layout import spiral as SL
    from shuntpeak.verify import drc
    sp = Spiral("wide", 2, 27.7, 2.0, 142.64)
    with pytest.raises(SL.SlitError) as refused:
        SL.draw(sp, cell_name="spiral_wide")
    sl = refused.value.layout
    tm1 = [p for p in sl.cell.get_polygons() if (p.layer, p.datatype) == SL.LAYERS["TopMetal1"]]
    g = tmp_path / "spiral_wide.gds"
    g.parent.mkdir(parents=True, exist_ok=True)
    SL.library(sl.cell).write_gds(str(g))
    res = drc.run_drc(g, tmp_path / "drc", antenna=False)
    assert res.violations.get("Slt.c.TM1", 0) == SL.too_wide(tm1, 30.0) == 2, res.summary()
    assert set(res.violations) == {"Slt.c.TM1"}, res.summary()


def test_capacitances_against_kpex_split_winding(tmp_path):
    """klayout-pex (2.5D) on the drawn winding cut into its turns (vias removed): the model's
    geometry (facing lengths, crossings, band) is checked with kpex's own per-length coupling
    (measured by kpex on two parallel lines, 28.5 aF/µm at w = 4, s = 2.1 µm), and the
    per-length difference of the two stacks is reported, not hidden: model/kpex per length is
    ~2.7 (ITF: oxide-filled gaps; kpex: conformal passivation and half of the kit's sidewall
    coefficient, docs/spiral_model.md)."""
    from shuntpeak import spiral_check as X
    sp = Spiral("k", 3, 4.0, 2.1, 60.0)
    gds, nets = X.split_winding_gds(sp, tmp_path / "split_k.gds")
    model = X.model_split_capacitances(sp, nets)
    kp = X.kpex_split_capacitances(gds, "split_k", tmp_path / "run")
    pairs = X.kpex_split_capacitances(X.parallel_lines_gds(4.0, 2.1, tmp_path / "lines.gds"),
                                      "lines", tmp_path / "lines_run")
    kpex_per_um = pairs[("A", "B")] / 100e-6
    ratio_per_len = S.c_coupling(4.0, 2.1) / kpex_per_um
    assert 2.0 < ratio_per_len < 3.5
    tt_model = sum(v for k, v in model.items() if k != "sub_total" and k[0][0] == "T" and k[1][0] == "T")
    tt_kpex = sum(v for k, v in kp.items() if k[0][0] == "T" and k[1][0] == "T")
    assert tt_model / ratio_per_len == pytest.approx(tt_kpex, rel=0.25)
    tu_model = sum(v for k, v in model.items() if k != "sub_total" and {k[0][0], k[1][0]} == {"T", "U"})
    tu_kpex = sum(v for k, v in kp.items() if {k[0][0], k[1][0]} == {"T", "U"})
    assert tu_model == pytest.approx(tu_kpex, rel=0.3)
    sub_kpex = sum(v for k, v in kp.items() if "sub" in k and any(x[0] == "T" for x in k))
    assert model["sub_total"] == pytest.approx(sub_kpex, rel=0.35)
    # why the per-length values differ: kpex applies half of its own TopMetal2 sidewall
    # coefficient, while a field solve of kpex's own (conformal) stack agrees with the ITF's
    a_sw, off = X.kpex_tech()["sidewall"]
    assert kpex_per_um * 1e12 == pytest.approx(0.5 * a_sw / (2.1 + off), rel=0.01)
    from shuntpeak import fd2d
    st = stack()
    z0, t = st["z_tm2"] * 1e6, st["t_tm2"] * 1e6
    c_itf = -fd2d.capacitance([(0, 4.0, z0, z0 + t), (6.1, 10.1, z0, z0 + t)])[0, 1]
    c_kst = X.field_solve_kpex_stack(4.0, 2.1)
    assert c_kst == pytest.approx(c_itf, rel=0.1)
    assert c_kst > 2.5 * kpex_per_um
    assert S.c_coupling(4.0, 2.1) == pytest.approx(c_kst, rel=0.15)
