"""lna_nc on the LNA's benches (block interface), plus the band means its report compares."""
from __future__ import annotations

import numpy as np

from ... import rfbench


def band_means(r: dict) -> None:
    a = r["arrays"]
    b = rfbench.in_band(a["f"])
    r["s21_mean_db"] = float(np.mean(20 * np.log10(np.abs(a["S"][b, 1, 0]))))
    r["nf_mean_db"] = float(np.mean(a["nf"]))


def measure(netlist, corners, opts) -> dict:
    return rfbench.measure_corners(netlist, corners, opts, post=band_means)
