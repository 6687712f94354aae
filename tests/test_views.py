"""The bias cell's abstract views (issue 21; views/bias.lef, views/bias.va): each the one its
generator writes from the layout and from the transistor-level cell, the LEF's pins and size
those of the drawing, the Verilog-A model compiled by OpenVAF and held against the
transistor-level cell at points its fit did not use."""
import re
from pathlib import Path

import pytest

from shuntpeak import block, spec as specmod, views
from shuntpeak.blocks.bias import layout as L
from shuntpeak.blocks.bias import netlist, report

VIEWS = Path(__file__).parents[1] / "views"
# points the model was not fitted at (report.VA_FIT_T at 1.2 V, VA_FIT_V at 27 °C)
CHECK = [(0.0, 1.2), (60.0, 1.2), (27.0, 1.08), (27.0, 1.32), (-40.0, 1.14), (85.0, 1.26)]
TOL = 0.03


@pytest.fixture(scope="module")
def cell():
    return L.build()


def _lef_pins(text):
    out = {}
    for m in re.finditer(r"PIN (\w+)\n.*?LAYER (\w+) ;\s+RECT ([\d. ]+) ;.*?END \1", text, re.S):
        out[m.group(1)] = (m.group(2), tuple(float(x) for x in m.group(3).split()))
    return out


def test_lef_is_the_layouts(cell):
    text = (VIEWS / "bias.lef").read_text()
    sp = specmod.load(block.spec_path("bias"))
    assert text == views.lef(cell, sp)               # the committed view is today's layout's
    area = cell.info["area"]
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    assert (float(size.group(1)), float(size.group(2))) == pytest.approx((area.w, area.h), abs=1e-3)
    pins = _lef_pins(text)
    assert set(pins) == set(netlist.PORTS)
    for name, (layer, r) in pins.items():
        p = cell.pins[name]
        assert layer == p.metal == "Metal4"
        assert r == pytest.approx((p.rect.x0 - area.x0, p.rect.y0 - area.y0,
                                   p.rect.x1 - area.x0, p.rect.y1 - area.y0), abs=1e-3)
    assert re.search(r"PIN vdd\n\s+DIRECTION INOUT ;\n\s+USE POWER", text)
    assert re.search(r"PIN gnd\n\s+DIRECTION INOUT ;\n\s+USE GROUND", text)
    obs = text.split("  OBS")[1]
    assert all(f"LAYER {m} ;" in obs for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"))


def test_lef_obstructions_leave_the_pins_free(cell):
    """No Metal4 obstruction overlaps a pin; the pins sit on the macro's edge."""
    import klayout.db as kdb
    text = (VIEWS / "bias.lef").read_text()
    obs = text.split("  OBS")[1].split("    LAYER Metal4 ;")[1].split("    LAYER")[0]
    reg = kdb.Region()
    for m in re.finditer(r"RECT ([\d. ]+) ;|POLYGON ([\d. ]+) ;", obs):
        v = [round(float(x) * 1000) for x in (m.group(1) or m.group(2)).split()]
        if m.group(1):
            reg.insert(kdb.Box(*v))
        else:
            reg.insert(kdb.Polygon([kdb.Point(v[i], v[i + 1]) for i in range(0, len(v), 2)]))
    w, h = (float(x) for x in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    for name, (layer, r) in _lef_pins(text).items():
        b = kdb.Box(*[round(x * 1000) for x in r])
        assert (reg & kdb.Region(b)).area() == 0, name
        assert min(r[0], r[1], w - r[2], h - r[3]) < 1e-6, name


@pytest.fixture(scope="module")
def va(tmp_path_factory):
    out = tmp_path_factory.mktemp("va")
    text = report.veriloga(out / "fit")
    return text, views.compile_va(VIEWS / "bias.va", out), out


def test_veriloga_is_the_fit_of_todays_cell(va):
    text, osdi, _ = va
    assert text == (VIEWS / "bias.va").read_text()
    assert osdi.is_file() and osdi.stat().st_size > 1000


def test_veriloga_holds_the_transistor_level_cell_off_its_fit_points(va):
    _, osdi, out = va
    tl = report.op_points(netlist.build(per_finger=False), CHECK, out / "tl")
    nl, pre = report.va_netlist(osdi)
    md = report.op_points(nl, CHECK, out / "va", pre=pre)
    for p in CHECK:
        for k in ("ilna", "isq", "iint", "idd"):
            assert md[p][k] == pytest.approx(tl[p][k], rel=TOL), (p, k, md[p][k], tl[p][k])


def test_a_model_4_percent_off_is_caught(va, tmp_path):
    """Just past the tolerance: the same model with ilna_i0 × 1.04 fails the comparison."""
    text, _, out = va
    bad = tmp_path / "bias.va"
    m = re.search(r"parameter real ilna_i0 = ([0-9.e+-]+);", text)
    bad.write_text(text.replace(m.group(0), f"parameter real ilna_i0 = {float(m.group(1)) * 1.04:.6e};"))
    osdi = views.compile_va(bad, tmp_path)
    nl, pre = report.va_netlist(osdi)
    p = (27.0, 1.2)
    md = report.op_points(nl, [p], tmp_path / "va", pre=pre)
    tl = report.op_points(netlist.build(per_finger=False), [p], tmp_path / "tl")
    assert abs(md[p]["ilna"] / tl[p]["ilna"] - 1) > TOL
