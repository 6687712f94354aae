"""The composite's one bench: the ac gain of the tuned stage (peak frequency and gain)."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...layout import composite as comp
from ...spice import BUILD


def measure(netlist, corners, opts) -> dict:
    out = Path(opts.out or BUILD / "composite" / "check")

    def one(c):
        r = comp.ac_bench(netlist.text, out / c.name, "ac", corner=c)
        if opts.progress:
            print(f"  {c.spec}: peak {r['f_peak'] / 1e9:.3f} GHz, {r['gain_db']:.2f} dB", flush=True)
        return c.name, {"f_peak_ghz": r["f_peak"] / 1e9, "gain_db": r["gain_db"]}

    with ThreadPoolExecutor(min(len(corners), opts.n_workers())) as ex:
        return dict(ex.map(one, corners))
