"""The MOS layout allowance rule of extracted netlists (issue 20; verify/allowance.py,
studies/allowance/README.md): RF NMOS at pre_layout=1 with nothing added; every other MOS at
pre_layout=0 with 46 aF/µm × w between its gate and drain and its gate and source; the gate
area Magic writes to the substrate taken off the gate net. Each planted break of the rule is
caught, a value just past the tolerance too; the extracted composite (flow.extracted) follows
the rule (the comparator's and the LNA's are checked beside their extracted records)."""
from __future__ import annotations

import re

import pytest

from shuntpeak import pdk
from shuntpeak.verify import allowance as al

NET = """\
.subckt blk in out vdd vss
X0 out.t0 in.t0 vss.t0 vss.t1 sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=3u l=0.2u
X1 out.t1 in.t1 vdd.t0 vdd.t1 sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u
X2 out.t2 g.t0 vss.t2 vss.t3 sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=4.19u l=0.13u rfmode=1
X3 vss.t4 vss.t5 vss.t6 vss.t7 sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u
R0 in in.t0 5
R1 in in.t1 5
C0 in vss 1.0f
C1 in.t0 vss 0.5f
C2 g.t0 vss 2.0f
C3 in out 0.3f
C4 in.t1 vdd 0.1f
.ends
"""


def _c(text, name):
    ln = next(l for l in text.splitlines() if l.split()[:1] == [name])
    return float(ln.split()[3][:-1])


def test_rule_written_on_every_finger():
    text, st = al.apply(NET, "blk")
    assert al.violations(text, "blk") == []
    assert st["rf"] == 1 and st["plain"] == 3
    assert "rfmode=1 pre_layout=1" in next(l for l in text.splitlines() if l.startswith("X2 "))
    for inst in ("X0", "X1", "X3"):
        assert "pre_layout=0" in next(l for l in text.splitlines() if l.startswith(inst + " "))
    assert _c(text, "Cpl_X0_d") == pytest.approx(0.046 * 3) and _c(text, "Cpl_X1_s") == pytest.approx(0.046 * 2)
    assert not any(l.startswith("Cpl_X2") for l in text.splitlines())
    # the gate area leaves the gate nets' capacitance to the substrate (NMOS) and to the
    # PMOS's well (its body net, vdd), in proportion
    ga = al.gate_area_af_per_um2() * 1e-3
    assert _c(text, "C0") + _c(text, "C1") == pytest.approx(1.5 - ga * 3 * 0.2, rel=1e-5)
    assert _c(text, "C4") == pytest.approx(0.1 - ga * 2 * 0.13, rel=1e-5)
    assert _c(text, "C0") / _c(text, "C1") == pytest.approx(2.0, rel=1e-5)
    assert _c(text, "C2") == pytest.approx(2.0 - ga * 4.19 * 0.13, rel=1e-5)
    assert _c(text, "C3") == 0.3                       # a coupling is not the gate area


def test_gate_area_value_is_the_kits_magic_rule():
    tech = (pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    first = re.search(r"defaultareacap\s+allpoly\s+active\s+([\d.]+)", tech).group(1)
    assert al.gate_area_af_per_um2() == float(first) == pytest.approx(87.433)


@pytest.mark.parametrize("fault,what", [
    (lambda t: t.replace("w=3u l=0.2u pre_layout=0", "w=3u l=0.2u"), "X0: pre_layout=(kit default 1)"),
    (lambda t: t.replace("rfmode=1 pre_layout=1", "rfmode=1 pre_layout=0"), "X2: pre_layout=0, rule 1"),
    (lambda t: t.replace("w=2u l=0.13u pre_layout=0", "w=2u l=0.13u pre_layout=1"), "X1: pre_layout=1, rule 0"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Cpl_X0_s")), "X0: no gate-s"),
    (lambda t: re.sub(r"^(Cpl_X1_d \S+ \S+) (\S+)f", lambda m: f"{m.group(1)} {float(m.group(2)) * 1.0002:.8g}f",
                      t, flags=re.M), "X1: gate-d capacitor"),
    (lambda t: re.sub(r"^(Cpl_X0_d) (\S+) (\S+)", r"\1 \2 vdd.t0", t, flags=re.M), "X0: gate-d capacitor"),
    (lambda t: t.replace(".ends", "Cpl_X2_d g.t0 out.t2 0.19f\n.ends"), "X2: RF NMOS with allowance"),
    (lambda t: t.replace(".ends", "Cpl_X9_d a b 0.1f\n.ends"), "Cpl_X9_d: an allowance capacitor of no MOS"),
])
def test_each_break_of_the_rule_is_caught(fault, what):
    text, _ = al.apply(NET, "blk")
    bad = al.violations(fault(text), "blk")
    assert any(b.startswith(what) for b in bad), bad


def test_a_value_inside_the_tolerance_passes():
    """The other side of the 1e-4 tolerance: 0.99995 × the rule's value is accepted."""
    text, _ = al.apply(NET, "blk")
    t = re.sub(r"^(Cpl_X1_d \S+ \S+) (\S+)f", lambda m: f"{m.group(1)} {float(m.group(2)) * 0.99995:.8g}f",
               text, flags=re.M)
    assert al.violations(t, "blk") == []


def test_untouched_netlist_breaks_the_rule():
    """The extractor's own netlist (kit default pre_layout, nothing added) is refused; the rule
    wants pre_layout written on every finger, 1 on the RF NMOS too."""
    bad = al.violations(NET, "blk")
    assert len([b for b in bad if "pre_layout" in b]) == 4 and len([b for b in bad if "no gate" in b]) == 6


def test_gate_area_larger_than_the_gate_nets_ground_c_is_refused():
    with pytest.raises(al.AllowanceError, match="gate net g"):
        al.apply(NET.replace("C2 g.t0 vss 2.0f", "C2 g.t0 vss 0.01f"), "blk")


def test_extracted_composite_follows_the_rule(tmp_path_factory):
    import shared_flows
    from shuntpeak.blocks.composite import netlist as cn
    nl = cn.build()
    ext = shared_flows.flow(tmp_path_factory, "composite", nl).netlist   # once per test run
    assert al.violations(ext.text, nl.subckt) == []
    assert sum(1 for l in ext.text.splitlines() if l.startswith("Cpl_")) == 2 * 8   # 8 fingers


def test_pmos_gate_area_comes_off_its_well_not_the_substrate():
    """A gate net driving PMOS only (the bias cell's pg): its gate area is taken from its
    capacitance to the PMOS's body net; without enough of it the netlist is refused, however
    much it has to the substrate."""
    net = NET.replace("C4 in.t1 vdd 0.1f", "C4 in.t1 vdd 0.02f")
    with pytest.raises(al.AllowanceError, match="gate net in has 0.02 fF to its PMOS well vdd"):
        al.apply(net, "blk")
    text, st = al.apply(NET, "blk")
    assert st["gate_area_fF"]["in|vdd"] == pytest.approx(al.gate_area_af_per_um2() * 1e-3 * 0.26)
    assert st["gate_area_fF"]["in|vss"] == pytest.approx(al.gate_area_af_per_um2() * 1e-3 * 0.6)


RES_NET = NET.replace(".ends", "X5 in.t0 out.t3 vss.t8 rppd l=9.46u w=0.5u\n"
                               "X6 out.t4 vss.t9 vss.t10 rsil l=40u w=0.5u postsim=0\n.ends")


def test_kit_resistors_take_postsim_1():
    """Every kit resistor of an extracted netlist at postsim=1 (the kit's post-layout switch:
    the model leaves the heads' contact part to the extraction), a written postsim=0 too; a
    resistor without it, or at 0, is caught."""
    text, st = al.apply(RES_NET, "blk")
    assert st["res"] == 2 and al.violations(text, "blk") == []
    lines = {l.split()[0]: l for l in text.splitlines() if l.startswith(("X5 ", "X6 "))}
    assert all(l.split().count("postsim=1") == 1 and "postsim=0" not in l for l in lines.values())
    # rsil keeps RZ_KEEP of each head in its model (rqrc = rzspec - RZ_KEEP), rppd none
    assert "rqrc=" not in lines["X5"] and lines["X6"].split()[-1] == "rqrc=3.5e-06"
    assert any(b.startswith("X5: kit resistor with postsim=(kit default 0)")
               for b in al.violations(text.replace(" postsim=1", "", 1), "blk"))
    bad = al.violations(re.sub(r"^(X6 .*) postsim=1", r"\1 postsim=0", text, flags=re.M), "blk")
    assert any(b.startswith("X6: kit resistor with postsim=0, rule 1") for b in bad), bad
    for q, caught in (("3.5e-06", False), ("3.5003e-06", False), ("3.5004e-06", True), ("4.5e-06", True)):
        bad = al.violations(text.replace("rqrc=3.5e-06", f"rqrc={q}"), "blk")
        assert any(b.startswith("X6: rsil with rqrc=") for b in bad) == caught, (q, bad)
    assert any(b.startswith("X6: rsil with no rqrc")
               for b in al.violations(text.replace(" rqrc=3.5e-06", ""), "blk"))


def test_kit_model_defines_postsim_as_the_heads_extraction_share():
    """The rule rests on the kit's model text: rppd and rsil have postsim (default 0) and at 1
    take rqrc/w off each head's rz."""
    lib = (pdk.kit_dir() / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib").read_text()
    for name in ("rppd", "rsil"):
        body = lib.split(f".subckt {name} ")[1].split(".ends")[0]
        assert "+postsim=0" in body and "+rqrc=4.5e-6" in body
        assert "+rz=rzspec/w-(postsim>0)*rqrc/w" in body
