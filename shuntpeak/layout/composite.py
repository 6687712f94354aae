"""A small composite cell: a tuned common-source stage.

    vdd ──┬──────────┐
          L1 (spiral) R1 (rppd)     L1 ∥ R1 is the load; C1 tunes it with the drain
          └────┬─────┘              capacitance: a band-pass gain peak near
              out ── C1 (cap_cmim) ── gnd         f0 = 1/(2π√(L·C_total))
               │
        in ── M1 (sg13_lv_nmos), source and body at gnd

Devices from the project's generators (mos, res, cap, spiral), wired here with via stacks
and wires of shuntpeak.layout.common. Pins: in (Metal1), out, vdd (TopMetal2), gnd (Metal1
on a substrate tie; also the substrate terminal of R1 and L1).

`schematic()` is the reference netlist for simulation (kit models, the spiral's lumped
model); the extracted netlist comes from `python -m shuntpeak pex composite`.
"""
from __future__ import annotations

from pathlib import Path

from ..spiral import Spiral
from . import cells
from .cap import cmim
from .common import Cell, Rect, tap, via, wire
from .mos import mos
from .res import resistor
from .spiral import spiral_cell

SPIRAL = Spiral("L1", 3, 4.0, 2.1, 60.0)
MOS = dict(kind="n", w=10.0, l=0.13, ng=8, gate_both=True)
RES = dict(w=2.0, l=4.0)
CAP = dict(w=15.0, l=15.0)


def build(name: str = "composite") -> Cell:
    top = Cell(name, ports=["in", "out", "vdd", "gnd"])
    # --- spiral: LA = vdd, LB = out -------------------------------------------------------
    sc = spiral_cell(SPIRAL, name=f"{name}_L1")
    top.place(sc, 0, 0, inst="X1", nets={"LA": "vdd", "LB": "out", "sub": "gnd"})
    la, lb = sc.pins["LA"].rect, sc.pins["LB"].rect
    y0 = la.y0                                  # bottom of the lead stubs

    # vdd: TopMetal2 wire to the left from LA
    vdd_w = Rect(-45.0, y0, la.x1, y0 + 4.0)
    top.rect("TopMetal2", vdd_w)
    top.pin("vdd", "TopMetal2", Rect(-45.0, y0, -41.0, y0 + 4.0))

    # out: LB trunk down, hub to the right
    top.rect("TopMetal2", Rect(lb.x0, y0 - 24.0, lb.x1, y0))
    top.rect("TopMetal2", Rect(lb.x0, y0 - 24.0, 30.0, y0 - 20.0))
    top.pin("out", "TopMetal2", Rect(26.0, y0 - 24.0, 30.0, y0 - 20.0))
    # a stack from the hub down to Metal2 (drain) through Metal3 (resistor)
    via(top, "Metal2", "TopMetal2", Rect(lb.x0, y0 - 24.0, lb.x1, y0 - 20.0))

    # --- MOS under the out trunk ------------------------------------------------------------
    mc = mos(**MOS, name=f"{name}_M1")
    mx, my = lb.x0 + 0.45, y0 - 45.0
    top.place(mc, mx, my, inst="X2", nets={"D": "out", "G": "in", "S": "gnd", "B": "gnd"})
    pd, pg, ps, pb = (mc.pins[k].rect.shift(mx, my) for k in ("D", "G", "S", "B"))
    top.rect("Metal2", Rect(pd.x0, pd.y0, pd.x1, y0 - 20.0))          # drain up to the stack
    # gate: Metal1 to the right, pin `in`
    top.rect("Metal1", Rect(pg.x0, pg.y0, 40.0, pg.y1))
    top.pin("in", "Metal1", Rect(38.0, pg.y0 - 0.5, 40.0, pg.y1 + 0.5), draw_metal=True)

    # --- ground: Metal2 bus, substrate tie with pin gnd -------------------------------------
    gy0, gy1 = y0 - 57.0, y0 - 51.0
    top.rect("Metal2", Rect(-40.0, gy0, 30.0, gy1))
    top.rect("Metal2", Rect(ps.x0, gy0, ps.x1, ps.y1))                # source down to the bus
    top.rect("Metal1", Rect(pb.x0, gy0, pb.x1, pb.y0 + 0.5))           # body down to the bus
    via(top, "Metal1", "Metal2", Rect(pb.x0, gy0, pb.x1, gy1))
    # the gnd pin sits where the source current leaves the cell (the reference node of
    # the extracted netlist is the labelled point); the tap ties the substrate to the bus
    top.pin("gnd", "Metal2", Rect(ps.x0, gy0, ps.x1, gy1))
    t = tap(top, Rect(-38.0, gy0 - 3.0, -36.0, gy0 - 1.0), "p")
    top.rect("Metal1", Rect(t.x0, t.y0, t.x1, gy1))
    via(top, "Metal1", "Metal2", Rect(t.x0, gy0, t.x1, gy1))

    # --- capacitor: T (TopMetal1) up to the hub, Bt (Metal5) down to the bus ----------------
    cc = cmim(**CAP, name=f"{name}_C1")
    cx, cy = 10.0, y0 - 46.0
    top.place(cc, cx, cy, inst="X3", nets={"T": "out", "Bt": "gnd"})
    pt, pbt = cc.pins["T"].rect.shift(cx, cy), cc.pins["Bt"].rect.shift(cx, cy)
    via(top, "TopMetal1", "TopMetal2", Rect(12.0, y0 - 24.0, 24.0, y0 - 20.0))
    top.rect("TopMetal1", Rect(12.0, pt.y1 - 1.0, 24.0, y0 - 20.0))
    # wide, many-cut return from the bottom plate: it is in series with the tank
    vb = via(top, "Metal2", "Metal5", Rect(pbt.x0 + 0.5, pbt.y0, pbt.x1 - 0.5, pbt.y1))
    top.rect("Metal2", Rect(vb.x0, gy0, vb.x1, vb.y1))

    # --- resistor across the spiral: B to vdd, A to out -----------------------------------
    rc = resistor("rppd", **RES, name=f"{name}_R1")
    rx, ry = -30.0, y0 - 30.0
    top.place(rc, rx, ry, inst="X4", nets={"A": "out", "B": "vdd", "sub": "gnd"})
    pa, pbr, psub = (rc.pins[k].rect.shift(rx, ry) for k in ("A", "B", "sub"))
    top.rect("Metal1", Rect(pbr.x0, pbr.y0, pbr.x1, y0 + 2.0))
    via(top, "Metal1", "TopMetal2", Rect(pbr.x0, y0, pbr.x1, y0 + 4.0))
    # A: down on Metal1, Metal3 over to the out stack
    ay = pa.y0 - 3.0
    top.rect("Metal1", Rect(pa.x0, ay, pa.x1, pa.y1))
    s3 = via(top, "Metal1", "Metal3", Rect(pa.x0, ay, pa.x1, ay + 1.0))
    top.rect("Metal3", Rect(s3.x0 - 6.0, s3.y0, s3.x0, s3.y1))
    top.rect("Metal3", Rect(s3.x0 - 6.0, s3.y0, s3.x0 - 4.0, y0 - 21.0))
    top.rect("Metal3", Rect(s3.x0 - 6.0, y0 - 23.0, lb.x1, y0 - 21.0))
    # sub: Metal1 down to the ground bus
    top.rect("Metal1", Rect(psub.x0, gy0, psub.x1, psub.y1))
    via(top, "Metal1", "Metal2", Rect(psub.x0, gy0, psub.x1, gy1))
    top.info.update(spirals={"X1": SPIRAL})
    return top


def schematic() -> str:
    """The reference netlist (kit models and the spiral's lumped model): subckt
    `composite in out vdd gnd`, written from the same parameters the layout uses."""
    m, r, c = MOS, RES, CAP
    return "\n".join([
        SPIRAL.subckt(),
        ".subckt composite in out vdd gnd",
        f"XM1 out in gnd gnd sg13_lv_nmos w={m['w']}u l={m['l']}u ng={m['ng']}",
        f"XR1 out vdd gnd rppd w={r['w']}u l={r['l']}u",
        f"XC1 out gnd cap_cmim w={c['w']}u l={c['l']}u",
        f"XL1 vdd out gnd {SPIRAL.subckt_name}",
        ".ends composite",
    ]) + "\n"


VDD, VG = 1.2, 0.75


def ac_bench(netlist: str, run_dir, name: str = "ac", corner=None) -> dict:
    """Gain |v(out)/v(in)| of the cell (subckt `composite in out vdd gnd` in `netlist`)
    from 1 to 30 GHz, gate biased at VG, drain supply VDD: peak frequency and gain (dB)."""
    import numpy as np
    from .. import pdk, spice
    corner = corner or pdk.TT
    deck = "\n".join([
        f"* composite ac bench ({name})",
        corner.lib_lines(),
        netlist,
        "Xdut in out vdd 0 composite",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Vin in 0 dc {VG} ac 1",
        ".control",
        "set num_threads=1",
        "ac dec 400 1e9 30e9",
        "let g = v(out)",
        f"wrdata {name}.dat g",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, run_dir, name)
    x, y = spice.read_wrdata_complex(Path(run_dir) / f"{name}.dat")
    g = np.abs(y[:, 0])
    i = int(np.argmax(g))
    # parabolic refinement of the peak on log f
    if 0 < i < len(g) - 1:
        lf = np.log(x[i - 1:i + 2])
        a, b, c = np.polyfit(lf, 20 * np.log10(g[i - 1:i + 2]), 2)
        f_pk = float(np.exp(-b / (2 * a)))
        g_pk = float(c - b * b / (4 * a))
    else:
        f_pk, g_pk = float(x[i]), float(20 * np.log10(g[i]))
    return {"f_peak": f_pk, "gain_db": g_pk, "f": x, "g": g}


cells.register("composite", build)
