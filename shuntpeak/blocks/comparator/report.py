"""`python -m shuntpeak report comparator [--run DIR]`: docs/comparator.md and its plots, all
figures from the last `check comparator` run (its measured.json): MC histogram, decision time vs
overdrive, noise S-curve, weighting function, kickback waveform, per-corner tables, and the
planted fault's section from what its test measured (build/faults/comparator/latch/, written by
tests/test_comparator.py) when it has run in this tree."""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import stats  # noqa: E402

from ... import block, pdk, spec as specmod, spice  # noqa: E402
from . import bench as b  # noqa: E402
from . import doc  # noqa: E402

IMG = spice.REPO / "docs" / "img"


def layout_png(png: Path = IMG / "comparator_layout.png", width: int = 500) -> Path:
    """The drawn cell (layout.build()) as KLayout's layout view renders it."""
    from ...layout.render import render_png
    from . import layout
    gds, _ = layout.build().write(spice.BUILD / "comparator" / "layout_png")
    return render_png(gds, png, width, layers=("Activ", "GatPoly", "Metal1", "Metal2", "Metal3",
                                               "Metal4"), margin=1.0, background="#ffffff", dither=5)


def _last(block, source, prefs):
    """The newest nominal run holding the first corner list of prefs that has one (the
    full matrix before tt alone; tt and the extremes before tt alone)."""
    for i, cs in enumerate(prefs):
        try:
            return block.last_check("comparator", source=source, corners=cs)
        except block.UsageError:
            if i == len(prefs) - 1:
                raise


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak report comparator",
                                 description=__doc__)
    ap.add_argument("--run", default=None, help="a check run folder (default: the last nominal "
                                                  "schematic run that includes tt)")
    a = ap.parse_args(argv)
    sp = specmod.load(block.spec_path("comparator"))
    mt = [pdk.Corner(m, "typ", "typ", t) for m in pdk.MOS_CORNERS for t in pdk.TEMPS]
    run = Path(a.run) if a.run else _last(block, "schematic", [mt, [pdk.TT]])
    data = json.loads((run / "measured.json").read_text())
    IMG.mkdir(parents=True, exist_ok=True)
    ex, rows = data["extra"], data["rows"]
    corners = list(ex)

    fig, ax = plt.subplots(figsize=(6, 3.4))
    bins = np.arange(-12, 12.5, 1.0)
    for c in corners:
        v = ex[c]["mc_vos_mV"]
        ax.hist(v, bins=bins, histtype="step", lw=1.5,
                label=f"{c}: μ={np.mean(v):+.2f}, σ={np.std(v, ddof=1):.2f} mV (N={len(v)})")
    ax.set_xlabel("offset (mV)"); ax.set_ylabel("seeds"); ax.legend(fontsize=7)
    ax.set_title("Offset, Monte Carlo (mismatch sections), seeds " +
                 f"{data['plan']['seeds'][0]}..{data['plan']['seeds'][-1]}", fontsize=9)
    fig.tight_layout(); fig.savefig(IMG / "comparator_mc_hist.png", dpi=90); plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.4))
    for c in corners:
        ax.semilogx(ex[c]["vod_mV"], ex[c]["tdec_vs_vod_ps"], "o-", ms=3, label=c)
    lim = specmod.load(block.spec_path("comparator")).row("t_dec").limit["max"]
    ax.plot([10], [lim], "v", color="crimson", ms=10, label=f"limit at 10 mV ({lim:g} ps)")
    ax.axvline(10, color="crimson", ls=":", lw=0.8)
    ax.axhline(500, color="k", ls=":", lw=0.8, label="end of evaluation (500 ps)")
    ax.set_xlabel("overdrive (mV)"); ax.set_ylabel("clock edge → q (ps)"); ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout(); fig.savefig(IMG / "comparator_tdec_vs_vod.png", dpi=90); plt.close(fig)

    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2))
    for c in corners:
        x = ex[c]
        v = np.array(x["sc_vd_mV"]); k = np.array(x["sc_k"]); n = np.maximum(np.array(x["sc_n"]), 1)
        l, = axs[0].plot(v - x["sc_mu_mV"], k / n, "o", ms=3, label=f"{c} (σ={x['sc_sigma_mV']:.3f} mV)")
        xx = np.linspace(v.min(), v.max(), 200) - x["sc_mu_mV"]
        axs[0].plot(xx, stats.norm.cdf(xx / x["sigma_pred_mV"]), "-", color=l.get_color(), lw=0.8)
    axs[0].set_xlabel("input - fitted threshold (mV)"); axs[0].set_ylabel("P(q = 1)")
    axs[0].set_title("S-curve (dots) vs .noise prediction (lines)", fontsize=8); axs[0].legend(fontsize=6)
    for c in corners:
        axs[1].step(ex[c]["win_t_ps"], np.array(ex[c]["win_w"]) * 1e-9, where="post", label=c)
    axs[1].set_xlabel("time after clock edge (ps)"); axs[1].set_ylabel("weight w (1/ns)")
    axs[1].set_title("measured weighting function", fontsize=8); axs[1].legend(fontsize=6)
    fig.tight_layout(); fig.savefig(IMG / "comparator_scurve.png", dpi=90); plt.close(fig)

    c0 = corners[0]
    kw = ex[c0].get("kick_wave")
    if kw:
        fig, ax = plt.subplots(figsize=(6, 3.2))
        ax.plot(kw["t_ps"], kw["dvd_mV"], label="Δ differential (mV)")
        ax.plot(kw["t_ps"], kw["dvc_mV"], label="Δ common mode (mV)")
        ax.set_xlabel("time after the clock edge (ps)"); ax.legend(fontsize=7); ax.grid(lw=0.3)
        ax.set_title(f"Kickback at the integrator's outputs (clocked − reset), {c0}, vd = 10 mV", fontsize=9)
        fig.tight_layout(); fig.savefig(IMG / "comparator_kickback.png", dpi=90); plt.close(fig)
    planted = json.loads(doc.PLANTED.read_text()) if doc.PLANTED.is_file() else None
    ext, ext_run = None, None
    try:
        ext_run = _last(block, "extracted", [[pdk.TT] + sp.extremes(), [pdk.TT]])
        ext = json.loads((ext_run / "measured.json").read_text())
    except block.UsageError:
        pass
    from . import study as st
    study = json.loads(st.JSON.read_text()) if st.JSON.is_file() else {}
    layout_png()
    path = doc.write(data, run, planted, ext, ext_run, study)
    print(f"plots in {IMG}; wrote {path} (from {run})")
    return 0
