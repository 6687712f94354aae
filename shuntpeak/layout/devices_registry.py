"""Registers the device generators (mos, res, cap) as cell families."""
from . import cap, cells, mos, res

cells.register_family("nmos", lambda **p: mos.mos("n", **p))
cells.register_family("pmos", lambda **p: mos.mos("p", **p))
cells.register_family("rppd", lambda **p: res.resistor("rppd", **p))
cells.register_family("rsil", lambda **p: res.resistor("rsil", **p))
cells.register_family("cmim", lambda **p: cap.cmim(**p))
