"""`python -m shuntpeak report system [--run DIR]`: docs/pulse_bench.md and docs/img/pulse_*.png
from the last `check system` run at tt (its extra.json), the last BER curves
(`python -m shuntpeak.blocks.system.ber`, build/system/ber/*/ber.json) and one short stream
with waveforms at every stage (simulated here with the check's gain and threshold)."""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ... import block, pdk, pulse, spec as specmod, spice, system  # noqa: E402
from ...errors import UsageError  # noqa: E402
from ..squarer.report import planted_table  # noqa: E402
from . import bench as b, measure as m, netlist  # noqa: E402

IMG = spice.REPO / "docs" / "img"
DOC = spice.REPO / "docs" / "pulse_bench.md"


def plot_pulse(path: Path, amp: float):
    mono = dataclasses.replace(pulse.fit(), amp=amp)
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
    t = np.linspace(-0.4e-9, 0.4e-9, 801)
    ax[0].plot(t * 1e12, mono.v(t) * 1e3)
    ax[0].set_xlabel("time (ps)"); ax[0].set_ylabel("incident wave (mV)")
    ax[0].set_title(f"monocycle order {mono.order}, τ = {mono.tau * 1e12:.1f} ps", fontsize=9)
    ax[0].grid(lw=0.3)
    f = np.linspace(0.05e9, 14e9, 2000)
    amax = mono.max_amplitude(m.SYS["data_rate_bps"])
    on_mask = dataclasses.replace(mono, amp=amax)
    ax[1].plot(f / 1e9, on_mask.psd_dbm_mhz(f, m.SYS["data_rate_bps"]),
               label=f"OOK train at {m.SYS['data_rate_bps'] / 1e6:g} Mb/s, {amax * 1e3:.0f} mV peak (on the mask)")
    for n in (1,):
        mono1 = pulse.Monocycle(n, math.sqrt(n) / (2 * math.pi * 6.85e9))
        e = mono1.esd(f)
        ax[1].plot(f / 1e9, -41.3 + 10 * np.log10(e / e.max()), ":", label="1st-derivative monocycle, peak on -41.3")
    ax[1].step(f / 1e9, pulse.fcc_mask(f), "k", where="post", label="FCC indoor mask")
    ax[1].set_ylim(-110, -35); ax[1].set_xlabel("frequency (GHz)"); ax[1].set_ylabel("dBm/MHz")
    ax[1].legend(fontsize=6); ax[1].grid(lw=0.3)
    fig.tight_layout(); fig.savefig(path, dpi=90); plt.close(fig)


def plot_waves(path: Path, wave: Path, bits):
    w = np.loadtxt(wave)
    t = w[:, 0] * 1e9
    cols = {"ant": 1, "sq_in": 3, "sq_outn": 5, "sq_outp": 7, "vd": 9, "q": 11, "clk": 13, "rst": 15}
    fig, ax = plt.subplots(5, 1, figsize=(9, 7.5), sharex=True)
    ax[0].plot(t, w[:, cols["ant"]] * 1e3, lw=0.6); ax[0].set_ylabel("ant (mV)")
    ax[1].plot(t, w[:, cols["sq_in"]] * 1e3, lw=0.6); ax[1].set_ylabel("squarer in (mV)")
    ax[2].plot(t, (w[:, cols["sq_outn"]] - w[:, cols["sq_outp"]]) * 1e3, lw=0.6)
    ax[2].set_ylabel("squarer out (mV)")
    ax[3].plot(t, w[:, cols["vd"]] * 1e3, lw=0.8); ax[3].set_ylabel("integrator (mV)")
    ax[4].plot(t, w[:, cols["q"]], label="q"); ax[4].plot(t, w[:, cols["clk"]] * 0.8, ":", label="clk")
    ax[4].plot(t, w[:, cols["rst"]] * 0.6, "--", lw=0.6, label="rst")
    ax[4].set_ylabel("V"); ax[4].legend(fontsize=6, loc="upper right"); ax[4].set_xlabel("time (ns)")
    for k, bit in enumerate(bits):
        ax[0].annotate(str(bit), (b.T_FIRST * 1e9 + k * b.TB * 1e9 + 1.5, 0), fontsize=9, color="crimson",
                       xycoords=("data", "axes fraction"))
    for a in ax:
        a.grid(lw=0.3)
    ax[0].set_title("one stream at tt, Eb/N0 = bound + 10 dB, noise on (bits in red)", fontsize=9)
    fig.tight_layout(); fig.savefig(path, dpi=80); plt.close(fig)


def plot_ber(path: Path, curves: list):
    fig, ax = plt.subplots(1, 2, figsize=(9.5, 3.6))
    bound = system.bound()
    e = np.linspace(bound["ebn0_db"] - 2, bound["ebn0_db"] + 8, 60)
    ax[0].semilogy(e, [system.ber(x, bound["N"]) for x in e], "k-", lw=1, label=f"energy-detector bound (N = {bound['N']})")
    for r in curves:
        p = r["points"]
        x = np.array([q["ebn0_db"] for q in p])
        yf = np.array([q["ber_fit"] for q in p])
        lo = np.array([q["ci_fit"][0] for q in p]); hi = np.array([q["ci_fit"][1] for q in p])
        l, = ax[0].semilogy(x, np.maximum(yf, 1e-12), "o-", label=f"{r['corner']} fitted (bootstrap 95 %)")
        ax[0].fill_between(x, np.maximum(lo, 1e-12), np.maximum(hi, 1e-12), color=l.get_color(), alpha=0.2)
        yc = np.array([q["ber_count"] for q in p])
        clo = np.array([q["ci_count"][0] for q in p]); chi = np.array([q["ci_count"][1] for q in p])
        ax[0].errorbar(x + 0.05, np.maximum(yc, 1e-4), yerr=[np.maximum(yc, 1e-4) - np.maximum(clo, 1e-5),
                       np.maximum(chi, 1e-4) - np.maximum(yc, 1e-4)], fmt="s", ms=3, color=l.get_color(),
                       alpha=0.6, label=f"{r['corner']} counted (Wilson 95 %)")
    ax[0].axhline(m.SYS["ber_target"], color="crimson", ls=":", lw=0.8, label="target")
    ax[0].set_ylim(1e-8, 1); ax[0].set_xlabel("Eb/N0 (dB), N0 = k·T0·F (F measured)")
    ax[0].set_ylabel("BER"); ax[0].legend(fontsize=6); ax[0].grid(True, which="both", lw=0.3)
    if curves:
        r = curves[0]
        p = r["points"][len(r["points"]) // 2]
        bins = np.linspace(min(p["v0_mv"] + p["v1_mv"]), max(p["v0_mv"] + p["v1_mv"]), 30)
        ax[1].hist(p["v0_mv"], bins=bins, alpha=0.6, label="sent 0 / reference windows")
        ax[1].hist(p["v1_mv"], bins=bins, alpha=0.6, label="sent 1")
        ax[1].axvline(r["vth_mv"], color="k", ls="--", lw=0.8, label="CFAR threshold")
        ax[1].set_xlabel("integrator output at the decision (mV)"); ax[1].set_ylabel("windows")
        ax[1].set_title(f"{r['corner']}, Eb/N0 = {p['ebn0_db']:.1f} dB", fontsize=9); ax[1].legend(fontsize=6)
    fig.tight_layout(); fig.savefig(path, dpi=90); plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak report system", description=__doc__)
    ap.add_argument("--run", default=None)
    a = ap.parse_args(argv)
    run = Path(a.run) if a.run else block.last_check("system", corners=[pdk.TT])
    x = json.loads((run / pdk.TT.name / "extra.json").read_text())
    rows, e = x["rows"], x["extra"]
    sp = specmod.load(Path(netlist.__file__).with_name("spec.yaml"))
    lacking = [r.id for r in sp.rows if r.id not in rows]
    if lacking:
        raise UsageError(f"{run}: a check of some rows only (it lacks {', '.join(lacking)}): run "
                         "`python -m shuntpeak check system --corners tt` (every row) first")
    IMG.mkdir(parents=True, exist_ok=True)
    plot_pulse(IMG / "pulse_spectrum.png", e["amp_strong_mv"] * 1e-3)
    # waveforms: 4 bits with the check's gain and threshold
    wave_dir = m.BUILD / "report" / "wave"
    bits = [1, 0, 1, 1]
    fn = {"s_bb": e["s_bb"]}
    m.stream(netlist.build(), pdk.TT, bits, e["amp_strong_mv"] * 1e-3, e["gain"], fn,
                 e["agc"]["s_src"], e["vth_mv"] * 1e-3, 901, wave_dir, wave=wave_dir / "wave.txt",
                 t_offset=-e["latency_ps"] * 1e-12)
    plot_waves(IMG / "pulse_waves.png", wave_dir / "wave.txt", bits)
    curves = [json.loads(p.read_text()) for p in sorted((m.BUILD / "ber").glob("*/ber.json"))]
    if curves:
        plot_ber(IMG / "pulse_ber.png", curves)
    verdicts = specmod.evaluate(sp, {pdk.TT.name: rows})
    mono = pulse.fit()
    bound = system.bound()
    ber_md = "(no BER curve yet: `python -m shuntpeak.blocks.system.ber`, the long form)"
    if curves:
        lines = ["| corner | Eb/N0 (dB) | pulse peak (mV) | counted errors / bits [95 %] | fitted BER [95 %] |",
                 "|---|---|---|---|---|"]
        for c in curves:
            for p in c["points"]:
                lines.append(f"| {c['corner']} | {p['ebn0_db']:.2f} | {p['amp_mv']:.3f} | {p['errors']}/{p['n']} "
                             f"[{p['ci_count'][0]:.1e}, {p['ci_count'][1]:.1e}] | {p['ber_fit']:.2e} "
                             f"[{p['ci_fit'][0]:.1e}, {p['ci_fit'][1]:.1e}] |")
        sens = ["| corner | NF (dB) | Eb/N0 at BER 1e-3 (dB) | implementation loss (dB) | sensitivity (dBm) | bound (dBm) | pulse at sensitivity | timing ±0.5 ns (capture, dB) | run |",
                "|---|---|---|---|---|---|---|---|---|"]
        for c in curves:
            tim = {round(t["dt_ns"], 1): t for t in c.get("timing", [])}
            tt = ", ".join(f"{tim[k]['capture_db']:+.2f}" for k in (-0.5, 0.5) if k in tim)
            sens.append(f"| {c['corner']} | {c['nf_db']:.2f} | {c['ebn0_req_db']:.2f} | {c['impl_loss_db']:.2f} | "
                        f"{c['sens_dbm']:.1f} | {c['sens_bound_dbm']:.1f} | {c['amp_req_mv']:.3f} mV, "
                        f"{c['e1_req_j'] * 1e18:.3f} aJ | {tt} | {c['bits_simulated']} bits, {c['seconds']:.0f} s |")
        per_bit = ", ".join(f"{c['corner']} {c['seconds'] / c['bits_simulated']:.1f} s" for c in curves)
        cost = (f"\n\nRun time per simulated bit: {per_bit} (wall, the points of a curve in parallel "
                "processes, each reporting when it ends). A curve simulates bits × (points + 1) + 8 × timing "
                "offsets bits (the calibration stream is the +1), each stream one transient whose length grows "
                "with its bits: the cost is linear in the bits and in the corners (one curve after another).")
        ber_md = "\n".join(sens) + cost + "\n\n" + "\n".join(lines) + "\n\n![BER](img/pulse_ber.png)\n"
    text = f"""# The pulse-detection bench (issue 13)

Generated by `python -m shuntpeak report system` from the last `check system` run
(`{run.relative_to(spice.REPO) if run.is_relative_to(spice.REPO) else run}`) and the BER runs in build/system/ber/; do not edit.

## What is simulated

The whole receive path at transistor level, every block from its own `netlist.build()`
(`shuntpeak/blocks/system/netlist.py`): the bias cell feeds the LNA (`ilna`), the squarer
(`isq`) and the integrator (`iint`); LNA → squarer → integrate-and-dump → StrongARM. Bench
elements that are not blocks, each stated in the deck (`bench.py`):

* **Pulses**: Gaussian monocycles of order {mono.order} (the smallest derivative order whose OOK
  train fits the FCC indoor mask *shape*: the first derivative would need
  {pulse.backoff_db(1):.1f} dB of back-off below −41.3 dBm/MHz, orders 2–4 {', '.join(f'{pulse.backoff_db(n):.1f}' for n in (2, 3, 4))} dB),
  τ = {mono.tau * 1e12:.1f} ps, −10 dB band {mono.band_10db()[0] / 1e9:.2f}–{mono.band_10db()[1] / 1e9:.2f} GHz,
  {100 * mono.inband_fraction():.1f} % of the energy in 3.1–10.6 GHz. On-off keyed at
  {m.SYS['data_rate_bps'] / 1e6:g} Mb/s from a PRBS-7 (start state {m.PRBS_SEED}), written as one PWL
  source behind 50 Ω. At this rate the mask allows {pulse.fit().max_amplitude(m.SYS['data_rate_bps']) * 1e3:.0f} mV
  peak (the OOK spectral lines set it).
* **Noise**: ngspice has no device noise in a transient. The source's thermal noise and the
  LNA's noise are one white EMF of the density the chain's `.noise` gives referred to the
  source (band average over 3.1–10.6 GHz; it includes the 50 Ω source: NF {e['nf_db']:.2f} dB at tt);
  the squarer's baseband output noise is a white source of the same window-averaged σ
  ({e['sig_win_bb_uv']:.1f} µV) between squarer and integrator; the comparator's noise is its
  measured σ ({m.CMP_SIGMA * 1e3:.2f} mV) drawn once per window. All drawn by numpy from fixed seeds
  into PWL points, only around the windows (the integrator is in dump elsewhere).
  Validated against `.noise` on a static case: the in-band PSD of the transient at the
  squarer input over the `.noise` prediction is **{rows['noise_psd_ratio']:.3f}** (row limit 0.85–1.15).
  Not modelled in the transient: the integrator's own noise, and the squarer's RF front noise
  (0.2 dB of the loss budget).
* **VGA stand-in** between LNA and squarer (the proposed block of docs/system.md), an ideal
  gain set by one AGC step on a noise-only transient to P0 = {m.SYS['p0_v'] * 1e6:g} µV:
  {rows['vga_db']:.1f} dB at tt (P0 measured {e['p0_uv']:.0f} µV at the starting {20 * math.log10(e['agc']['g0']):.1f} dB).
* **Threshold**: CFAR — μ0 + {m.Z_CFAR:g}σ0 of the integrator output in noise-only windows of a
  calibration stream (μ0 = {e['mu0_mv']:.3f} mV, σ0 = {e['sig0_mv']:.3f} mV at tt), as an ideal
  differential source between integrator and comparator (the back end's threshold DAC).
* **Timing**: synchronised receiver — the integration windows, the dump (rst) and the
  comparator's clock are placed from the sent stream, delayed by the chain's latency from the
  antenna to the squarer output ({e['latency_ps']:.0f} ps at tt, measured by `measure.latency`
  on one pulse without noise): window {b.T_WIN * 1e9:g} ns from 1 ns into
  each bit, the decision at its end, a noise-only reference window at {b.T_REF * 1e9:g} ns.

![pulse and spectrum](img/pulse_spectrum.png)

## CI form (tt, {e['n_bits']} bits a stream)

{specmod.table(verdicts, 'md')}

The strong stream (Eb/N0 = bound + {m.STRONG_DB:g} dB, {e['amp_strong_mv']:.2f} mV peak at the antenna)
decodes bit-exact; its ones sit {rows['eye_sigmas']:.0f} σ0 above the threshold. Run time at tt:
{e['seconds']:.0f} s (machine shared; five transients and one `.noise`).

Planted faults: patches under `tests/faults/system/`, each applied by `tests/test_system.py` to a
copy of the tree, where it runs `python -m shuntpeak check system --corners tt --quick --rows
errors_strong` (the whole calibration of the faulty chain, then the strong stream; not the
all-zero stream) and asserts that the strong stream fails:

{planted_table("system", "tests/test_system.py")}

![waveforms](img/pulse_waves.png)

## BER and sensitivity (long form)

{ber_md}
The bound: Eb/N0 = {bound['ebn0_db']:.2f} dB for BER {m.SYS['ber_target']:g} with N = 2TW = {bound['N']}
(system.py). "Fitted" uses Gaussian fits to the integrator output for ones and zeros at
the best threshold — an extrapolation where the counted BER has no errors to count; the
counted BER is what the comparator decided at the CFAR threshold.
"""
    DOC.write_text(text)
    print(f"wrote {DOC}")
    return 0
