"""Plots of an LNA-like block's corner results, readable at a glance.

One colour per corner in every panel, a labelled limit line for every row that has one, the
band shaded, grids and legible legends; the Smith chart marks the band edges and draws the
|Γ| = −9 dB circle; K and μ sit on separate linear axes so that μ's margin shows.
"""
from __future__ import annotations

import numpy as np

from . import rfbench

BAND_GHZ = (rfbench.BAND[0] / 1e9, rfbench.BAND[1] / 1e9)


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def colours(names):
    cmap = _plt().get_cmap("tab10")
    return {n: cmap(i % 10) for i, n in enumerate(names)}


def _limit(ax, y, text, color="crimson", where="right"):
    ax.axhline(y, color=color, lw=1.0, ls="-", alpha=0.8)
    x = 0.99 if where == "right" else 0.01
    ax.text(x, y, f" {text} ", transform=ax.get_yaxis_transform(), color=color, fontsize=7,
            ha="right" if where == "right" else "left", va="bottom",
            bbox=dict(fc="white", ec="none", alpha=0.7, pad=0.5))


def _decorate(ax, ylabel, xlim=(0, 20)):
    ax.axvspan(*BAND_GHZ, color="0.93", zorder=0)
    ax.set_xlim(*xlim)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel(ylabel)
    ax.grid(True, lw=0.4, alpha=0.6)


def _lim(spec, rid, side):
    try:
        return spec.row(rid).limit.get(side)
    except KeyError:
        return None


def sparams(res: dict, spec, path, title=""):
    """S21 and S11/S22/S12 with limits, one colour per corner (res: {label: {'arrays': ...}})."""
    plt = _plt()
    col = colours(res)
    db = lambda x: 20 * np.log10(np.abs(x))
    fig, axs = plt.subplots(1, 3, figsize=(14, 4.0))
    for name, r in res.items():
        f, S = r["arrays"]["f"] / 1e9, r["arrays"]["S"]
        axs[0].plot(f, db(S[:, 1, 0]), color=col[name], label=name)
        axs[1].plot(f, db(S[:, 0, 0]), color=col[name], label=f"S11 {name}")
        axs[1].plot(f, db(S[:, 1, 1]), "--", color=col[name], label=f"S22 {name}")
        axs[2].plot(f, db(S[:, 0, 1]), color=col[name], label=name)
    for rid, ax, side, txt in (("s21_min_db", axs[0], "min", "S21 ≥ {:g} dB"),
                               ("s11_max_db", axs[1], "max", "S11 ≤ {:g} dB"),
                               ("s22_max_db", axs[1], "max", "S22 ≤ {:g} dB"),
                               ("s12_max_db", axs[2], "max", "S12 ≤ {:g} dB")):
        v = _lim(spec, rid, side)
        if v is not None:
            _limit(ax, v, txt.format(v), color="crimson" if rid != "s22_max_db" else "darkorange",
                   where="left" if rid == "s22_max_db" else "right")
    _decorate(axs[0], "S21 (dB)")
    _decorate(axs[1], "S11 solid, S22 dashed (dB)")
    _decorate(axs[2], "S12 (dB)")
    axs[1].set_ylim(-40, 0)
    axs[2].set_ylim(-80, -20)
    axs[0].set_title("gain")
    axs[1].set_title("input and output match")
    axs[2].set_title("reverse isolation")
    axs[0].legend(fontsize=7, ncol=2, loc="lower center")
    if title:
        fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def noise(res: dict, spec, path):
    plt = _plt()
    col = colours(res)
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for name, r in res.items():
        ax.plot(r["arrays"]["f_nf"] / 1e9, r["arrays"]["nf"], color=col[name], label=name)
    v = _lim(spec, "nf_max_db", "max")
    if v is not None:
        _limit(ax, v, f"NF ≤ {v:g} dB")
    _decorate(ax, "NF (dB, IEEE, .noise)", xlim=(2.5, 11.2))
    ax.set_title("noise figure in band")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def stability(res: dict, spec, path):
    """K and μ on separate linear axes (μ's margin over 1 is a few hundredths)."""
    plt = _plt()
    col = colours(res)
    fig, axs = plt.subplots(1, 2, figsize=(11, 3.8))
    for name, r in res.items():
        f = r["arrays"]["f"] / 1e9
        axs[0].plot(f, r["arrays"]["k"], color=col[name], label=name)
        axs[1].plot(f, r["arrays"]["mu"], color=col[name], label=name)
    _limit(axs[0], 1.0, "K ≥ 1")
    _limit(axs[1], 1.0, "μ ≥ 1")
    _decorate(axs[0], "Rollett K", xlim=(0, 30))
    _decorate(axs[1], "Edwards–Sinsky μ", xlim=(0, 30))
    kmin = min(float(np.nanmin(r["arrays"]["k"])) for r in res.values())
    axs[0].set_ylim(0, max(5.0, 4 * kmin))
    axs[1].set_ylim(0.9, 2.5)          # μ's margin over 1 is what matters; it peaks far above
    axs[0].set_title(f"K (0.1–30 GHz), min {kmin:.2f}")
    mumin = min(float(np.nanmin(r["arrays"]["mu"])) for r in res.values())
    axs[1].set_title(f"μ (0.1–30 GHz), min {mumin:.3f}")
    axs[1].legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def smith(res: dict, spec, path):
    """S11 and S22 in band on a Smith chart, band edges marked, the |Γ| = −9 dB circle."""
    import skrf
    plt = _plt()
    col = colours(res)
    fig, ax = plt.subplots(figsize=(8.2, 5.6))
    skrf.plotting.smith(ax=ax, draw_labels=True)
    th = np.linspace(0, 2 * np.pi, 200)
    g = 10 ** (_lim(spec, "s11_max_db", "max") / 20) if _lim(spec, "s11_max_db", "max") else None
    if g:
        ax.plot(g * np.cos(th), g * np.sin(th), color="crimson", lw=1.0,
                label=f"|Γ| = {_lim(spec, 's11_max_db', 'max'):g} dB")
    for name, r in res.items():
        f, S = r["arrays"]["f"], r["arrays"]["S"]
        b = rfbench.in_band(f)
        for (m, n), ls, lab in (((0, 0), "-", "S11"), ((1, 1), "--", "S22")):
            z = S[b, m, n]
            ax.plot(z.real, z.imag, ls, color=col[name], lw=1.2,
                    label=name if lab == "S11" else None)
            ax.plot(z.real[0], z.imag[0], "o", color=col[name], ms=4)
            ax.plot(z.real[-1], z.imag[-1], "s", color=col[name], ms=4)
    ax.plot([], [], "k-", label="S11 (solid)")
    ax.plot([], [], "k--", label="S22 (dashed)")
    ax.set_title("S11, S22 in band: ○ 3.1 GHz, □ 10.6 GHz", fontsize=9)
    ax.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def all_plots(res: dict, spec, img_dir, prefix: str):
    sparams(res, spec, img_dir / f"{prefix}_sparams.png")
    noise(res, spec, img_dir / f"{prefix}_nf.png")
    stability(res, spec, img_dir / f"{prefix}_stability.png")
    smith(res, spec, img_dir / f"{prefix}_smith.png")


def load_corner_results(run_dir, corners) -> dict:
    """{corner.spec: rows + arrays} of a `check` run folder (rfbench.measure_corners output)."""
    import json
    from pathlib import Path
    run_dir = Path(run_dir)
    out = {}
    for c in corners:
        rows = json.loads((run_dir / c.name / "rows.json").read_text())
        rows["arrays"] = rfbench.load_arrays(run_dir / c.name / "arrays.npz")
        rows["corner"] = c
        out[c.spec] = rows
    return out
