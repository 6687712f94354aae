"""Registers the device generators (mos, res, cap) as cell families.

Name tokens: nmos/pmos  w<µm> l<µm> ng<n> [guard] [gb0|gb1: gate contacted on one/both
sides; default both when W/ng >= 5 µm] [fault-space|size|open];
rppd/rsil w<µm> l<µm> s<segments> [fault-short|open|space]; cmim w<µm> l<µm>.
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
