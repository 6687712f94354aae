"""Extraction that counts every capacitance once and puts every resistance where it lies
(issue 19): pex.extract on small structures drawn with our generators, and on two blocks.

pex.extract runs Magic twice (a capacitance-only run, run_dir/plain, and an extresist run on
the split-pin copy, run_dir/res) and merges them (merge_rc): devices and resistors from the
extresist run, every capacitance from the plain run. Each test extracts into tmp_path and
checks one property against the plain run or against a figure the kit states, and shows that
the check catches the fault it guards against:

1. a labelled Metal1 pair (0.5 x 50 µm, 0.2 / 0.4 / 0.8 µm apart): each net's capacitance to
   the substrate and the coupling equal the plain run's (1 %), and the coupling is the kit's
   Metal1 sidewall figure (5 %), read at test time from Magic's tech file; the raw extresist
   netlist (it writes each coupling again as capacitance to ground) fails the 1 % check;
2. two unlabelled Metal2 drain nets (0.21 µm apart, 364 µm) joining the drains of two nmos
   each: the coupling and each net's substrate capacitance equal the plain run's (1 %), both
   nets have resistor networks; the raw extresist netlist loses the coupling;
3. a 1000 µm Metal1 wire with three pins of one name: the resistance between the end pins
   (nodal solve of the R lines, the 1 mΩ Rpin joins left out) is rsq(Metal1) x squares (5 %);
   without split_pins extresist names all three pins `w` and no resistance separates them;
4. Via1 arrays of 4 and 8 cuts between a Metal1 and a Metal2 pad: the resistance between the
   pads' pins less the metal's share is r_cut(Via1) / n (5 %), and not r_cut / (2n) or
   2 r_cut / n;
5. the comparator (sacomp) and the LNA: every net's total capacitance (to the substrate and
   all couplings, top cell only) equals the plain run's (1 %); the raw extresist netlist
   misses it on some net.

Both runs are repeated in the kit's corner styles ngspice(hrhc) and ngspice(lrlc) (run_dir/hrhc,
run_dir/lrlc); merge_rc writes each R's and C's ratio of the two styles to typical as a
`*rc <element> <hi> <lo>` line (interconnect RC corners, shuntpeak/verify/rc_corners.py). Test 1
checks the pair's coupling factor against the kit's sidewall lines of those styles, test 5 every
factor of both blocks against the kit's tables (rc_corners.check_element_factors), and that the
factors reproduce each style's totals.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from shuntpeak import pdk
from shuntpeak.layout import route, tech
from shuntpeak.layout.common import Cell, Rect, cut_array
from shuntpeak.layout.mos import mos
from shuntpeak.verify import pex
from shuntpeak.verify import rc_corners as R

REL_C = 0.01        # merged vs plain run, every capacitance
REL_KIT = 0.05      # against a figure of the kit (sidewall coupling, sheet and via resistance)


# --- reading the netlists ------------------------------------------------------------------
class Ext:
    """One pex.extract run: the merged netlist, the plain run's and the raw extresist
    netlist, each with its substrate node as ext2spice names it."""

    def __init__(self, cell: Cell, run_dir: Path, result: pex.PexResult | None = None):
        """result: a pex.extract run already made into run_dir (a shared flow's PEX step)."""
        self.cell = cell.name
        self.dir = Path(run_dir)
        self.result = result or pex.extract(cell.name, self.dir, cell=cell)
        self.merged = self.result.netlist.read_text()
        self.plain = (self.dir / "plain" / f"{self.cell}.plain.spice").read_text()
        self.raw = (self.dir / "res" / f"{self.cell}.magic.spice").read_text()
        self.sub_plain = pex._substrate_of(self.dir / "plain" / f"{self.cell}.ext", self.plain)
        self.sub_res = pex._substrate_of(self.dir / "res" / f"{self.cell}.ext", self.raw)

    def caps(self, which: str) -> tuple[dict, dict]:
        """({net: fF to the substrate}, {(a, b): fF}) of the top cell of one netlist."""
        text = {"merged": self.merged, "plain": self.plain, "raw": self.raw}[which]
        sub = self.sub_plain if which == "plain" else self.sub_res
        g, c, _ = pex.cap_table(text, sub, top=self.cell)
        return g, c

    def style_variant(self) -> str:
        """The extraction style's variant Magic used, e.g. '()' from `style ngspice()`."""
        ext = (self.dir / "plain" / f"{self.cell}.ext").read_text()
        return re.search(r"^style\s+\w+(\(.*?\))\s*$", ext, re.M).group(1)


def totals(ground: dict, coupling: dict) -> dict:
    """{net: fF to the substrate plus every coupling of the net}."""
    t = dict(ground)
    for (a, b), v in coupling.items():
        t[a] = t.get(a, 0.0) + v
        t[b] = t.get(b, 0.0) + v
    return t


def close(got: float, want: float, rel: float) -> bool:
    return abs(got - want) <= rel * abs(want)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_value(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", v.lower())
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def resistors(text: str, top: str, joins: bool = False) -> list:
    """[(node a, node b, ohm)] of the R lines of the top cell; the 1 mΩ joins of the extra pins
    (Rpin*) only with joins=True."""
    lines, i, j = pex._top_lines(text, top)
    out = []
    for ln in lines[i + 1:j]:
        tok = ln.split()
        if len(tok) < 4 or tok[0][:1] not in "Rr":
            continue
        if joins or not tok[0].lower().startswith("rpin"):
            out.append((tok[1], tok[2], spice_value(tok[3])))
    return out


def r_between(res: list, a: str, b: str) -> float:
    """Resistance between nodes a and b of a resistor network (nodal solve: 1 A into a, b
    grounded); inf when no path joins them, 0 when they are one node."""
    if a == b:
        return 0.0
    adj = {}
    for x, y, _ in res:
        adj.setdefault(x, set()).add(y)
        adj.setdefault(y, set()).add(x)
    comp, todo = {a}, [a]
    while todo:
        for m in adj.get(todo.pop(), ()):
            if m not in comp:
                comp.add(m)
                todo.append(m)
    if b not in comp:
        return math.inf
    nodes = sorted(comp - {b})
    idx = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for x, y, r in res:
        if x == y or x not in comp:
            continue
        for p, q in ((x, y), (y, x)):
            if p in idx:
                g[idx[p], idx[p]] += 1.0 / r
                if q in idx:
                    g[idx[p], idx[q]] -= 1.0 / r
    i = np.zeros(len(nodes))
    i[idx[a]] = 1.0
    return float(np.linalg.solve(g, i)[idx[a]])


def node_xy(ext: Ext) -> dict:
    """{resistor node: (x, y) µm} from the `*xy` lines merge_rc writes (run_dir/CELL.rc.spice)."""
    out = {}
    for ln in (ext.dir / f"{ext.cell}.rc.spice").read_text().splitlines():
        if ln.startswith("*xy "):
            _, n, x, y = ln.split()
            out[n] = (float(x), float(y))
    return out


# --- the kit's sidewall coupling -----------------------------------------------------------
MAGIC_DIR = pdk.kit_dir() / "libs.tech" / "magic"


def kit_sidewall(metal: int, variant: str) -> dict:
    """The kit's sidewall coupling line of Metal<metal> in Magic's tech file, in the
    extraction style variant Magic ran (`variants` blocks of the extract section):
    `defaultsidewall allmN metalN <aF per µm> <offset µm>`. The tech file
    ihp-sg13g2.tech holds the extract section by `include ihp-sg13g2-extract`; that file's
    comment states the units: "aF/um for perimeter and sidewall caps"."""
    main = MAGIC_DIR / "ihp-sg13g2.tech"
    inc = re.search(r"^\s*include\s+(\S*extract\S*)\s*$", main.read_text(), re.M).group(1)
    path = MAGIC_DIR / (inc if inc.endswith(".tech") else inc + ".tech")
    active = None
    for no, ln in enumerate(path.read_text().splitlines(), 1):
        tok = ln.split()
        if tok[:1] == ["variants"]:
            active = " ".join(tok[1:]).replace(" ", "").split(",")
        elif (tok[:3] == ["defaultsidewall", f"allm{metal}", f"metal{metal}"] and active
              and (variant in active or "*" in active)):
            return {"cap_aF_um": float(tok[3]), "offset_um": float(tok[4]) if len(tok) > 4 else 0.0,
                    "file": path, "line": no, "text": ln.strip()}
    raise AssertionError(f"no defaultsidewall line for Metal{metal} (variant {variant}) in {path}")


def magic_offset(offset_um: float) -> float:
    """The offset as Magic 8.3 applies it: truncated toward zero to its lambda, the cifoutput
    style's scalefactor (10 nm in this kit). The kit's -0.057 µm (Metal1) becomes -0.05 µm and
    -0.033 µm (Metal2) -0.03 µm; measured: the couplings of tests 1 and 2 equal
    sidewall_fF with these offsets to five digits."""
    cif = (MAGIC_DIR / "ihp-sg13g2-cifout.tech").read_text()
    nm = float(re.search(r"^\s*scalefactor\s+([\d.]+)\s+nanometers", cif, re.M).group(1))
    return math.trunc(round(offset_um * 1000.0 / nm, 6)) * nm / 1000.0


def sidewall_fF(kit: dict, length: float, space: float, offset: float | None = None) -> float:
    """Magic's sidewall coupling of two parallel wires `space` apart over `length` (µm):
    cap x length / (space + offset). Magic halves the tech value when it loads it and adds
    it at each of the two facing edges (Magic's source: extract/ExtTech.c,
    extTechFinalStyle; extract/ExtCouple.c, extSideCommon: cap += ec_cap * overlap /
    (sep + ec_offset)), so the total is the tech file's figure times length over
    (space + offset)."""
    off = kit["offset_um"] if offset is None else offset
    return kit["cap_aF_um"] * length / (space + off) * 1e-3


# --- 1. labelled Metal1 pair ---------------------------------------------------------------
PAIR_L, PAIR_W = 50.0, 0.5


def pair_cell(space: float) -> Cell:
    c = Cell("pair", ports=["a", "b"])
    c.rect("Metal1", Rect(0, 0, PAIR_L, PAIR_W))
    c.rect("Metal1", Rect(0, PAIR_W + space, PAIR_L, 2 * PAIR_W + space))
    c.pin("a", "Metal1", Rect(0, 0, PAIR_W, PAIR_W))
    c.pin("b", "Metal1", Rect(0, PAIR_W + space, PAIR_W, 2 * PAIR_W + space))
    return c


@pytest.mark.parametrize("space", [0.2, 0.4, 0.8])
def test_labelled_pair_counts_each_capacitance_once_and_matches_the_kit_sidewall(tmp_path, space):
    """Two Metal1 wires 0.5 x 50 µm at `space`, each with a pin.

    Merged vs plain run: each net's capacitance to the substrate and the coupling within 1 %.
    The raw extresist netlist (run_dir/res/pair.magic.spice) must fail that check: it writes
    each net's total (substrate plus coupling) to ground and the coupling again.

    Kit reference: the line `defaultsidewall allm1 metal1 28.735 -0.057` (aF per µm, offset
    µm) of $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, line 212 in the
    installed kit (the `variants ()` block, Magic's default style `ngspice()`), the file
    ihp-sg13g2.tech includes as its extract section. It is read at test time (kit_sidewall),
    not typed. Magic's model (sidewall_fF): coupling = 28.735 aF/µm x 50 µm / (space +
    offset). The extracted coupling must be within 5 % of it. Magic applies the offset
    truncated to its 0.01 µm lambda (-0.050 µm, magic_offset), which is the whole of the
    difference (4.7 % at 0.2 µm, 2.0 % at 0.4 µm, 0.9 % at 0.8 µm): with that offset the
    agreement is within 0.5 % (measured 0.00 %). A coupling counted twice or halved misses
    the 5 % band."""
    ext = Ext(pair_cell(space), tmp_path / "pair")
    g_m, c_m = ext.caps("merged")
    g_p, c_p = ext.caps("plain")
    g_r, _ = ext.caps("raw")
    assert set(g_p) == {"a", "b"} and set(c_p) == {("a", "b")}
    for n in ("a", "b"):
        assert g_m[n] == pytest.approx(g_p[n], rel=REL_C), (n, g_m, g_p)
    assert set(c_m) == {("a", "b")}
    cc = c_m[("a", "b")]
    assert cc == pytest.approx(c_p[("a", "b")], rel=REL_C)
    # the check catches the double count of the raw extresist netlist
    assert not all(close(g_r[n], g_p[n], REL_C) for n in ("a", "b")), (g_r, g_p)

    kit = kit_sidewall(1, ext.style_variant())
    ref = sidewall_fF(kit, PAIR_L, space)
    print(f"space {space} µm: coupling {cc:.4f} fF, kit {kit['text']!r} ({kit['file'].name}:"
          f"{kit['line']}) -> {ref:.4f} fF ({cc / ref - 1:+.2%}); ground {g_m['a']:.4f} fF")
    assert close(cc, ref, REL_KIT), (cc, ref, kit)
    # the residue is Magic's rounding of the offset (a Magic that applies the exact offset
    # would give the kit figure itself): either way the coupling is Magic's formula to 0.5 %
    ref_magic = sidewall_fF(kit, PAIR_L, space, magic_offset(kit["offset_um"]))
    assert close(cc, ref_magic, 0.005) or close(cc, ref, 0.005), (cc, ref_magic, ref)
    for wrong in (2 * cc, 0.5 * cc):            # a coupling counted twice, or half of it lost
        assert not close(wrong, ref, REL_KIT)
    # the corner styles: each ran in its own style, and the coupling's factor is the ratio of
    # the kit's sidewall lines of that style to the typical one (Magic's offsets), 0.5 %
    fac = R.element_factors(ext.merged)
    cname = next(ln.split()[0] for ln in ext.merged.splitlines()
                 if ln[:1] == "C" and {pex.node_base(t) for t in ln.split()[1:3]} == {"a", "b"})
    for k, variant in enumerate(("(hrhc)", "(lrlc)")):
        assert pex.ext_style(ext.dir / variant[1:-1] / "plain" / "pair.ext") == "ngspice" + variant
        kv = kit_sidewall(1, variant)
        want = sidewall_fF(kv, PAIR_L, space, magic_offset(kv["offset_um"])) / ref_magic
        got = float(fac[cname][k])
        print(f"  {variant}: coupling x{got:.4f}, kit sidewall {kv['text']!r} x{want:.4f}")
        assert close(got, want, 0.005), (variant, got, want)


# --- 2. unlabelled drain pair --------------------------------------------------------------
DR_L, DR_S, DR_W = 364.0, 0.21, 0.3


def drains_cell() -> Cell:
    """Two parallel Metal2 wires, DR_S apart and DR_L long, each joining the drains of two
    nmos (2 fingers of 1 µm); gates, sources and the body are pins, the drain nets are not."""
    c = Cell("drains", ports=["g1", "g2", "g3", "g4", "s1", "s2", "s3", "s4", "vss"])
    m = mos(kind="n", w=2.0, l=0.13, ng=2)
    ya = 5.0
    yb = ya + DR_W + DR_S
    pos = {1: (0, 0, False, "a"), 2: (DR_L - 2, 0, False, "a"),
           3: (10, 12, True, "b"), 4: (DR_L - 12, 12, True, "b")}
    c.rect("Metal2", Rect(0, ya, DR_L, ya + DR_W))
    c.rect("Metal2", Rect(0, yb, DR_L, yb + DR_W))
    for i, (x, y, flip, net) in pos.items():
        c.place(m, x, y, x_reflection=flip, inst=f"X{i}",
                nets={"D": "d" + net, "G": f"g{i}", "S": f"s{i}", "B": "vss"})

        def placed(r, x=x, y=y, flip=flip):
            y0, y1 = (-r.y1, -r.y0) if flip else (r.y0, r.y1)
            return Rect(r.x0 + x, y0 + y, r.x1 + x, y1 + y)
        d = placed(m.pins["D"].rect)
        if net == "a":
            c.rect("Metal2", Rect(d.x0, d.y1 - 0.1, d.x0 + 0.3, ya + 0.1))
        else:
            c.rect("Metal2", Rect(d.x0, yb + DR_W - 0.1, d.x0 + 0.3, d.y0 + 0.1))
        c.pin(f"g{i}", "Metal1", placed(m.pins["G"].rect))
        c.pin(f"s{i}", "Metal1", placed(m.pins["S"].rect))
        if i == 1:
            c.pin("vss", "Metal1", placed(m.pins["B"].rect))
    return c


def test_unlabelled_drain_pair_keeps_coupling_substrate_c_and_resistance(tmp_path):
    """Merged vs plain run: the coupling of the two unlabelled drain nets and every net's
    capacitance to the substrate within 1 %; both drain nets have resistor networks (R lines).
    The coupling is also the kit's Metal2 sidewall figure (the `defaultsidewall allm2 metal2`
    line of ihp-sg13g2-extract.tech, line 238 in the installed kit, read as in test 1) within
    5 % (measured -1.7 %; 0.00 % with Magic's truncated offset). The raw extresist netlist,
    which writes the coupling to ground, fails the coupling check and the substrate check."""
    cell = drains_cell()
    ext = Ext(cell, tmp_path / "drains")
    g_m, c_m = ext.caps("merged")
    g_p, c_p = ext.caps("plain")
    g_r, c_r = ext.caps("raw")
    ports = set(cell.ports)
    (da, db), cc_p = max(c_p.items(), key=lambda t: t[1])
    assert da not in ports and db not in ports          # the drain nets carry no label
    assert cc_p > 10.0
    assert c_m.get((da, db), 0.0) == pytest.approx(cc_p, rel=REL_C), (c_m, c_p)
    assert set(g_m) == set(g_p)
    for n in g_p:
        assert g_m[n] == pytest.approx(g_p[n], rel=REL_C), (n, g_m[n], g_p[n])
    for k, v in c_p.items():
        assert c_m.get(k, 0.0) == pytest.approx(v, rel=REL_C, abs=1e-4), (k, c_m.get(k), v)
    res = resistors(ext.merged, ext.cell)
    for d in (da, db):
        on = [r for r in res if pex.node_base(r[0]) == d or pex.node_base(r[1]) == d]
        assert on, f"no resistor on drain net {d}"
        print(f"drain net {d}: {len(on)} R, {sum(r[2] for r in on):.1f} ohm in all; "
              f"ground {g_m[d]:.3f} fF")
    kit = kit_sidewall(2, ext.style_variant())
    ref = sidewall_fF(kit, DR_L, DR_S)
    print(f"drain coupling {cc_p:.3f} fF; kit {kit['text']!r} -> {ref:.3f} fF "
          f"({cc_p / ref - 1:+.2%})")
    assert close(cc_p, ref, REL_KIT)
    ref_magic = sidewall_fF(kit, DR_L, DR_S, magic_offset(kit["offset_um"]))
    assert close(cc_p, ref_magic, 0.005) or close(cc_p, ref, 0.005), (cc_p, ref_magic, ref)
    # the checks catch the raw extresist netlist: coupling gone into ground
    assert not close(c_r.get((da, db), 0.0), cc_p, REL_C)
    assert not all(close(g_r.get(n, 0.0), g_p[n], REL_C) for n in (da, db))


# --- 3. long Metal1 wire with three pins of one name ---------------------------------------
WIRE_L, WIRE_W = 1000.0, 0.5


def wire_cell() -> Cell:
    """A Metal1 wire with three pins `w` (both ends and the middle): pin shapes and labels
    drawn directly (Cell.pin keeps one pin per name)."""
    c = Cell("wire", ports=["w"])
    c.rect("Metal1", Rect(0, 0, WIRE_L, WIRE_W))
    for x in (0.0, WIRE_L / 2, WIRE_L - WIRE_W):
        c.rect("Metal1", Rect(x, 0, x + WIRE_W, WIRE_W), "pin")
        c.label("Metal1", "w", x + WIRE_W / 2, WIRE_W / 2)
    c.pins["w"] = None
    return c


def test_three_pin_wire_resistance_is_sheet_resistance_times_squares(tmp_path):
    """The extraction runs (no crash) and joins the three pins (two Rpin lines). Between the
    end pins' nodes (found by position from the `*xy` lines) the R lines, without the Rpin
    joins, give rsq(Metal1) x (1000 - 0.5) / 0.5 squares (pin centre to pin centre) within
    5 %, and half of it to the middle pin; rsq from the kit's ITF (route.rsq). The merged
    capacitance equals the plain run's (1 %).
    Faults it catches: with the 1 mΩ joins in the solve the end pins are shorted; without
    split_pins (extresist on the copy with three labels `w`) the .res.ext names all three
    pins `w`, so no resistance lies between them."""
    ext = Ext(wire_cell(), tmp_path / "wire")
    assert ".subckt wire w" in ext.merged.lower()
    xy = node_xy(ext)
    ends = sorted((n for n in xy if pex.node_base(n) == "w"), key=lambda n: xy[n][0])
    assert len(ends) == 3
    left, mid, right = ends
    assert xy[right][0] - xy[left][0] > 0.99 * (WIRE_L - WIRE_W)
    res = resistors(ext.merged, "wire")
    with_joins = resistors(ext.merged, "wire", joins=True)
    assert len(with_joins) - len(res) == 2
    want = route.rsq("Metal1") * (WIRE_L - WIRE_W) / WIRE_W
    r_end = r_between(res, left, right)
    r_mid = r_between(res, left, mid)
    print(f"wire: R(end, end) {r_end:.3f} ohm, rsq x squares {want:.3f} ohm "
          f"({r_end / want - 1:+.2%}); R(end, middle) {r_mid:.3f} ohm")
    assert close(r_end, want, REL_KIT)
    assert close(r_mid, want / 2, REL_KIT)
    g_m, _ = ext.caps("merged")
    g_p, _ = ext.caps("plain")
    assert g_m["w"] == pytest.approx(g_p["w"], rel=REL_C)
    # faults: the joins short the pins; extresist without split_pins has one node `w`
    assert not close(r_between(with_joins, left, right), want, REL_KIT)
    unsplit = pex.run_magic(ext.dir / "wire_bb.gds", "wire", tmp_path / "unsplit")
    rn = pex.read_res_ext(unsplit.parent / "wire.res.ext")
    assert {pex.node_base(n) for n in rn.nodes} == {"w"} and set(rn.nodes) == {"w"}
    assert not close(r_between(rn.resistors, "w", "w"), want, REL_KIT)


# --- 4. Via1 arrays ------------------------------------------------------------------------
VIA_PAD = 0.3       # µm of pad beyond the array on each side (pin at its far end)
VIA_ENC = 0.05      # enclosure of the cuts in both metals, all sides


def via_cell(nx: int, ny: int) -> tuple[Cell, int, Rect, Rect, Rect]:
    """A Metal1 pad from the left and a Metal2 pad from the right overlapping over an nx x ny
    Via1 array; the pads are as tall as the array (short and wide). One pin `v` on each pad's
    far end, 0.2 µm square at mid-height (Magic's extresist drives a port from its pin's
    lower-left corner: a pin the pad's full height would feed the array through the 0.05 µm
    enclosure strip below it). Returns the cell, the number of cuts, the array's region and
    the two pins."""
    cr = tech.cut_rules("Via1")
    c = Cell(f"via1_{nx}x{ny}", ports=["v"])
    size, space = cr["size"], cr["space"]
    arr = Rect(0, 0, nx * size + (nx - 1) * space, ny * size + (ny - 1) * space)
    reg = arr.grow(VIA_ENC)
    cuts = cut_array(c, "Via1", reg, (VIA_ENC, VIA_ENC))
    c.rect("Metal1", Rect(reg.x0 - VIA_PAD, reg.y0, reg.x1, reg.y1))
    c.rect("Metal2", Rect(reg.x0, reg.y0, reg.x1 + VIA_PAD, reg.y1))
    ym = tech.snap(reg.cy)
    p1 = Rect(reg.x0 - VIA_PAD, ym - 0.1, reg.x0 - VIA_PAD + 0.2, ym + 0.1)
    p2 = Rect(reg.x1 + VIA_PAD - 0.2, ym - 0.1, reg.x1 + VIA_PAD, ym + 0.1)
    c.rect("Metal1", p1, "pin")
    c.label("Metal1", "v", p1.cx, p1.cy)
    c.rect("Metal2", p2, "pin")
    c.label("Metal2", "v", p2.cx, p2.cy)
    c.pins["v"] = None
    return c, len(cuts), reg, p1, p2


def test_via_array_resistance_is_r_cut_over_n(tmp_path):
    """Via1 arrays of 2 x 2 and 2 x 4 cuts (n = 4, 8). R between the two pins (the R lines,
    Rpin joins left out) less the metal's share is r_cut(Via1) / n within 5 % (r_cut from the
    kit's ITF, route.r_cut). The metal's share is each pad's sheet resistance (route.rsq) x
    its length from the pin's centre to the array's centre line / the pad's height; it is
    6-7 % of R. The two arrays' via resistances are in the ratio 2 within 5 %, and neither is
    r_cut / (2n) nor 2 r_cut / n within 5 %: a count off by a factor of 2 fails."""
    vias = {}
    for nx, ny in ((2, 2), (2, 4)):
        cell, n, reg, p1, p2 = via_cell(nx, ny)
        assert n == nx * ny
        ext = Ext(cell, tmp_path / cell.name)
        res = resistors(ext.merged, cell.name)
        nodes = {m for r in res for m in r[:2]}
        assert nodes == {"v", "v.p1"}, res
        r = r_between(res, "v", "v.p1")
        metal = (route.rsq("Metal1") * (reg.cx - p1.cx)
                 + route.rsq("Metal2") * (p2.cx - reg.cx)) / reg.h
        want = route.r_cut("Via1") / n
        via = r - metal
        print(f"Via1 {nx}x{ny}: R {r:.4f} ohm, metal {metal:.4f} ohm, via {via:.4f} ohm, "
              f"r_cut/n {want:.4f} ohm ({via / want - 1:+.2%})")
        assert metal < 0.1 * r
        assert close(via, want, REL_KIT)
        for wrong in (want / 2, 2 * want):
            assert not close(via, wrong, REL_KIT)
        vias[n] = via
    assert close(vias[4] / vias[8], 2.0, REL_KIT)


def test_corner_style_refusals(tmp_path):
    """A style Magic does not know runs in its default style: refused by the .ext header check
    (`nokit`); and merge_rc refuses a net that a corner style's run lacks."""
    ext = Ext(pair_cell(0.4), tmp_path / "pair")
    with pytest.raises(pex.PexError, match=r"not ngspice\(nokit\)"):
        pex.run_magic_style(ext.dir / "pair_bb.gds", "pair", tmp_path / "bad", "nokit", plain=True)
    st = {side: pex.style_tables(style, "pair", ext.dir / style / "plain" / "pair.plain.spice",
                                 ext.dir / style / "res" / "pair.res.ext", {})
          for side, style in pex.CORNER_STYLES.items()}
    args = ("pair", ext.plain, ext.sub_plain, ext.raw, ext.sub_res,
            pex.read_res_ext(ext.dir / "res" / "pair.res.ext"), {})
    text, _ = pex.merge_rc(*args, st)
    lines, i, j = pex._top_lines(text, "pair")
    assert set(R.element_factors(text)) == {ln.split()[0] for ln in lines[i + 1:j] if ln[:1] in "RC"}
    del st["lo"].ground["b"]
    with pytest.raises(pex.PexError, match="ngspice\\(lrlc\\): capacitance to the substrate of net b"):
        pex.merge_rc(*args, st)


# --- 5. blocks -----------------------------------------------------------------------------
@pytest.fixture(scope="module", params=[("sacomp", "comparator"), ("lna", "lna")],
                ids=["sacomp", "lna"])
def block_ext(request, tmp_path_factory):
    """pex.extract of the block's layout cell: the PEX step of the block's nominal extraction
    flow, which runs once per test run (tests/shared_flows.py)."""
    import shared_flows
    from shuntpeak import block
    cell, name = request.param
    f = shared_flows.flow(tmp_path_factory, name, block.module(name, "netlist").build())
    px = f.steps["pex"]
    assert px.cell == cell
    return Ext(Cell(cell), px.netlist.parent, px)


def test_block_net_totals_equal_the_plain_run(block_ext):
    """Every net of the block's top cell (cap_table with top=, so the stitched spiral
    subcircuits of the LNA are not counted): its capacitance to the substrate plus all its
    couplings, merged vs plain run, within 1 % (abs 1 aF), the same nets in both. The raw
    extresist netlist misses that on some net (it counts couplings twice into ground)."""
    ext = block_ext
    block = ext.cell
    t_m = totals(*ext.caps("merged"))
    t_p = totals(*ext.caps("plain"))
    t_r = totals(*ext.caps("raw"))
    assert len(t_p) > 5 and set(t_m) == set(t_p), (set(t_m) ^ set(t_p))
    bad = {n: (t_m[n], t_p[n]) for n in t_p
           if not close(t_m[n], t_p[n], REL_C) and abs(t_m[n] - t_p[n]) > 1e-3}
    worst = max(abs(t_m[n] / t_p[n] - 1) for n in t_p if t_p[n] > 0)
    worst_raw = max(abs(t_r.get(n, 0.0) / t_p[n] - 1) for n in t_p if t_p[n] > 0)
    print(f"{block}: {len(t_p)} nets, {sum(t_p.values()):.2f} fF in all, worst net {worst:.2e}; "
          f"raw extresist worst {worst_raw:.2f}")
    assert not bad, bad
    assert any(not close(t_r.get(n, 0.0), t_p[n], REL_C) for n in t_p)


def test_block_corner_factors_within_the_kit_tables(block_ext):
    """Every R and C of the block's merged netlist has its *rc line, and every factor lies in
    the kit's tables' bounds (rc_corners.check_element_factors: R between the metals' and the
    cuts' limit ratios, C within the maximum / minimum tables' extremes + 2 %); the
    distribution per kind is printed. The factors reproduce what each style's runs give: the
    factor-weighted sum of the C to the substrate and of the couplings is the style's plain-run
    total (1e-4), and of each net's R its .res.ext sum (1e-4). Cross-check with the scalar
    envelope (rc_corners.CORNERS): the block's total C to the substrate and its couplings move
    at least half as far as the scalar C factor and at most 2 points further."""
    from collections import defaultdict
    ext = block_ext
    dist = R.check_element_factors(ext.merged, ext.cell)
    for kind, d in dist.items():
        print(f"{ext.cell} {kind:10s} n {d['n']:5d}  hrhc min/median/max "
              + "/".join(f"{x:.4f}" for x in d["hi"]) + "  lrlc " + "/".join(f"{x:.4f}" for x in d["lo"]))
    tab = R.element_table(ext.merged, ext.cell)
    fac = R.element_factors(ext.merged)
    assert len(fac) == sum(len(v) for v in tab.values())
    lines, i, j = pex._top_lines(ext.merged, ext.cell)
    val = {ln.split()[0]: ln.split() for ln in lines[i + 1:j] if ln[:1] in "RC"}
    for k, style in enumerate(pex.CORNER_STYLES.values()):
        st = pex.style_tables(style, ext.cell, ext.dir / style / "plain" / f"{ext.cell}.plain.spice",
                              ext.dir / style / "res" / f"{ext.cell}.res.ext", {})
        for kind, want in (("C ground", sum(st.ground.values())), ("C coupling", sum(st.coupling.values()))):
            got = sum(pex.cap_fF(val[n][3]) * (hi, lo)[k] for n, hi, lo in tab[kind])
            typ = sum(pex.cap_fF(val[n][3]) for n, _, _ in tab[kind])
            print(f"  {style} {kind}: x{got / typ:.4f} (scalar x{R.CORNERS[('cmax_rmax', 'cmin_rmin')[k]][1]:.4f})")
            assert got == pytest.approx(want, rel=1e-4), (style, kind)
            # the scalar's move bounds the block's to 2 points, and the block moves at least
            # half as far (measured: x1.082-1.117 / x0.882-0.917 against x1.111 / x0.891)
            move, scalar = abs(got / typ - 1), abs(R.CORNERS[("cmax_rmax", "cmin_rmin")[k]][1] - 1)
            assert 0.5 * scalar <= move <= scalar + 0.02, (style, kind, got / typ)
        r_got, r_typ = defaultdict(float), defaultdict(float)
        for n, hi, lo in tab["R"]:
            v = spice_value(val[n][3])
            r_got[pex.node_base(val[n][1])] += v * (hi, lo)[k]
            r_typ[pex.node_base(val[n][1])] += v
        ratio = {net: r_got[net] / r_typ[net] for net in r_typ}
        print(f"  {style} R per net: " + ", ".join(f"{n} x{v:.3f}" for n, v in sorted(ratio.items())))
        for net in r_typ:
            if r_typ[net] > 0.01:       # the 1 mΩ floor of merge_rc aside
                assert r_got[net] == pytest.approx(st.r_net[net], rel=1e-4), (style, net)
