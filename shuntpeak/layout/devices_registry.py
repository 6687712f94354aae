"""Registers the device generators (mos, res, cap) as cell families.

Name tokens: nmos/pmos  w<µm> l<µm> ng<n> [guard] [gb0|gb1: gate contacted on one/both
sides; default both when W/ng >= 5 µm];
rppd/rsil w<µm> l<µm> s<segments> [dummies]; cmim w<µm> l<µm>.
"""
from . import cap, cells, mos, res


def _mos(kind):
    def f(gb=None, **p):
        if gb is not None:
            p["gate_both"] = bool(gb)
        return mos.mos(kind, **p)
    return f


cells.register_family("nmos", _mos("n"))
cells.register_family("pmos", _mos("p"))
cells.register_family("rppd", lambda **p: res.resistor("rppd", **p))
cells.register_family("rsil", lambda **p: res.resistor("rsil", **p))
cells.register_family("cmim", lambda **p: cap.cmim(**p))


def _viastack(b: int = 1, t: int = 7, w: float = 3.0, h: float = 3.0, **_):
    """A via stack from METALS[b-1] to METALS[t-1] over w × h µm, a pin on the top
    metal (DRC check of common.via)."""
    from . import tech
    from .common import Cell, Rect, via
    lo, hi = tech.METALS[int(b) - 1], tech.METALS[int(t) - 1]
    c = Cell(f"viastack_b{b}_t{t}_w{w:g}_h{h:g}", ports=["A"])
    r = via(c, lo, hi, Rect(0, 0, w, h))
    c.pin("A", hi, r)
    return c


cells.register_family("viastack", _viastack)


@cells.register("demo_hier")
def _demo_hier():
    """A cell holding a MOS as a subcell (X line in the CDL): proves Cell.place works
    hierarchically with the deep LVS."""
    from .common import Cell
    child = mos.mos("n", 2, 0.13, 2)
    top = Cell("demo_hier", ports=["D", "G", "S", "B"])
    top.place(child, 0, 0, inst="X1", nets={p: p for p in child.ports})
    for p in child.pins.values():
        top.pin(p.name, p.metal, p.rect, draw_metal=True)
    return top
