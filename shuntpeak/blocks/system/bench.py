"""The pulse-detection bench's ngspice decks (issue 13).

Timing of every bit (system_spec.yaml, Tb = 1/data rate = 10 ns), bit k from t_k = T_FIRST + k·Tb:

    t_k + 0 .. 1 ns     dump (rst high)
    t_k + 1 .. 2 ns     data window (rst low): the pulse is centred at t_k + 1.5 ns (+ offset)
    t_k + 2 ns          clk rises: the comparator decides (clk high 0.5 ns while the
                        integrator holds), rst rises at t_k + 2.5 ns
    t_k + 5 .. 6 ns     noise-only reference window (CFAR, AGC), clk at t_k + 6 ns

The bench assumes the pulse stream's timing is known (a synchronised receiver): the windows
and clocks are placed from the sent stream; the margin to a timing offset is measured by
shifting the pulses against them.

Bench elements that are not blocks (all stated in the deck):
* the 50 Ω source, its thermal noise and the LNA's input-referred noise, as one EMF (white,
  sized from the chain's `.noise` at the same corner), written with the pulses into one PWL;
* the VGA stand-in (an ideal gain from lna_out, loaded by 50 Ω, to sq_in), set as the AGC
  would set it: noise rms at the squarer input = the system plan's σ_t;
* the squarer's baseband output noise as a PWL source between squarer and integrator
  (sized from the `.noise` of the squarer output in the chain);

All noise is drawn by numpy from fixed seeds and written as PWL points (linear interpolation
every NT: one-sided PSD 2σ²·NT·sinc⁴(f·NT)), only around the windows (± SPAN_PRE/POST): the
integrator is in dump elsewhere. This is as reproducible as ngspice's `trrandom` with
`.option seed`, lets the noise stop where it changes nothing (the run time falls ~3x), and
its spectrum is known exactly (trrandom measured 22 % above the interpolated-white formula).
* the threshold (the back end's CFAR DAC) and the comparator's input-referred noise (its
  measured σ) between integrator and comparator.
"""
from __future__ import annotations

import math

import numpy as np

from ... import pdk, pulse, spice, system

SYS = system.spec()
TB = 1.0 / SYS["data_rate_bps"]
T_WIN = SYS["timing"]["window_s"]
T_HOLD = SYS["timing"]["hold_s"]
T_DUMP = SYS["timing"]["dump_s"]
T_REF = SYS["timing"]["ref_window_start_s"]
T_FIRST = 2.0e-9                  # first bit's start (the op point holds before it)
W0 = T_DUMP                       # data window start within a bit
TR = 20e-12                       # logic edges
NT_BB = 50e-12                    # squarer-output noise sample step: flat to ~5 GHz
T_SAMPLE_Q = T_HOLD - 0.05e-9     # q read this long after the clock edge
R0 = SYS["r0_ohm"]


def windows(n_bits: int):
    """[(kind, k, t_start, t_end)] of every integration window (data and reference)."""
    out = []
    for k in range(n_bits):
        t = T_FIRST + k * TB
        out.append(("data", k, t + W0, t + W0 + T_WIN))
        out.append(("ref", k, t + T_REF, t + T_REF + T_WIN))
    return out


def t_stop(n_bits: int) -> float:
    return T_FIRST + n_bits * TB


def logic_pwl(name: str, node: str, vdd: float, highs) -> str:
    """A logic source: high over each (t_on, t_off) of `highs`, low elsewhere."""
    pts = [(0.0, 0.0)]
    for a, b in highs:
        pts += [(a - TR / 2, 0.0), (a + TR / 2, vdd), (b - TR / 2, vdd), (b + TR / 2, 0.0)]
    body = " ".join(f"{spice.fmt(t)} {spice.fmt(v)}" for t, v in pts)
    return f"{name} {node} 0 pwl({body})\n"


def clock_edges(n_bits: int) -> list:
    """The comparator's decision instant of every window (windows() order): its clock edge, at
    the window's end. The clock source and the deck's reads of vd and q take their times from
    here."""
    return [b for _, _, _, b in windows(n_bits)]


def rst_and_clk(n_bits: int, vdd: float) -> str:
    """rst high except over each window and its hold; clk high for the hold from each
    decision instant (clock_edges)."""
    w = windows(n_bits)
    t_end = t_stop(n_bits)
    lows = [(a, b + T_HOLD) for _, _, a, b in w]
    highs, t = [], 0.0
    for a, b in lows:
        highs.append((max(t, TR), a))
        t = b
    highs.append((t, t_end + 1e-9))
    clk = [(e, e + T_HOLD) for e in clock_edges(n_bits)]
    return logic_pwl("Vrst", "rst", vdd, highs) + logic_pwl("Vclk", "clk", vdd, clk)


def header(nl, corner: pdk.Corner, title: str, seed: int | None = None) -> str:
    lines = [f"* receive chain: {title} at {corner.name}" + (f", seed {seed}" if seed is not None else ""),
             corner.lib_lines()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [nl.text, f"Vdd vdd 0 {corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def dut(nl) -> str:
    return ("Xrx ant lna_out sq_in sq_outp sq_outn int_inp int_inn int_outp int_outn cmp_inp cmp_inn "
            f"rst clk q qb vdd 0 {nl.subckt}\n")


def front(gain: float | None) -> str:
    """LNA load and the VGA stand-in (gain None: the LNA straight into the squarer)."""
    if gain is None:
        return "* LNA alone: lna_out drives the squarer\nVlink lna_out sq_in 0\n"
    return ("* VGA stand-in (the proposed block, docs/system.md): ideal gain, input terminated in 50 ohm\n"
            f"Rl lna_out 0 {R0:g} noisy=0\nEvga sq_in 0 lna_out 0 {spice.fmt(gain)}\n")


def noise_deck(nl, corner: pdk.Corner, gain: float | None, out) -> str:
    """Small-signal noise of the chain at its operating point (rst high, clk low):
    the EMF-referred noise at sq_in over the band (sizes the front noise source) and the
    squarer's baseband output noise (sizes the source between squarer and integrator)."""
    return (header(nl, corner, "noise") + "Vs src 0 dc 0 ac 1\n" + f"Rs src ant {R0:g}\n" + dut(nl)
            + front(gain) + "Vj1 sq_outn int_inp 0\nVj2 sq_outp int_inn 0\n"
            + "Vj3 cmp_inp int_outp 0\nVj4 cmp_inn int_outn 0\n"
            + f"Vrst rst 0 {corner.vdd:g}\nVclk clk 0 0\n"
            + ".control\nset num_threads=1\nset sqrnoise\n"
              "noise v(sq_in) Vs lin 76 3.1e9 10.6e9\n"
              f"setplot noise1\nwrdata {out}/front.txt inoise_spectrum onoise_spectrum\n"
              "noise v(sq_outn,sq_outp) Vs dec 20 1e6 2e10\n"
              f"setplot noise3\nwrdata {out}/sqout.txt onoise_spectrum\n"
              ".endc\n.end\n")


NT_EMF = 5e-12                    # EMF samples (pulse + noise) inside the noisy spans
SPAN_PRE, SPAN_POST = 0.6e-9, 0.3e-9   # noise from this long before each window to after its end


def spans(n_bits: int, t_offset: float = 0.0):
    """Where the sources carry noise: around each window (the integrator is in dump, and its
    output not read, elsewhere, so noise there changes nothing but the run time)."""
    ext = abs(t_offset)
    return [(a - SPAN_PRE - ext, b + SPAN_POST + ext) for _, _, a, b in windows(n_bits)]


def noisy_pwl(sp, nt: float, sigma: float, rng, signal=None):
    """(t, v): white noise of σ per sample, linearly interpolated every nt inside each span
    (one-sided PSD 2σ²·nt·sinc⁴(f·nt)), zero outside; plus signal(t) when given. Noise
    generated here from a seeded numpy generator: reproducible, and only where it matters."""
    ts, vs = [np.array([0.0])], [np.array([0.0])]
    for a, b in sp:
        t = np.arange(a, b + nt / 2, nt)
        v = rng.normal(0.0, sigma, len(t)) if sigma > 0 else np.zeros(len(t))
        v[0] = v[-1] = 0.0
        ts.append(t)
        vs.append(v)
    t = np.concatenate(ts)
    v = np.concatenate(vs)
    if signal is not None:
        v = v + signal(t)
    return t, v


def sigma_for(s: float, nt: float) -> float:
    """σ per sample for a one-sided PSD s (V²/Hz) at low frequency: s = 2σ²·nt."""
    return math.sqrt(s / (2 * nt)) if s > 0 else 0.0


def chain_deck(nl, corner: pdk.Corner, *, bits, pulse_src: pulse.Monocycle, gain: float | None,
               s_emf: float, s_bb: float, sigma_cmp: float, vth: float, seed: int,
               t_offset: float = 0.0, wave=None) -> str:
    """The chain's transient over the bit stream. s_emf: one-sided PSD of the EMF noise (V²/Hz,
    source + LNA); s_bb: of the squarer-output noise (V²/Hz, differential); sigma_cmp: the
    comparator's input-referred noise σ (V); vth: decision threshold on v(int_outp, int_outn).
    The noise of the three sources comes from numpy's generator seeded with `seed`."""
    n = len(bits)
    rng = np.random.default_rng(seed)
    sp = spans(n, t_offset)
    bits = np.asarray(bits)
    t_first = T_FIRST + W0 + T_WIN / 2 + t_offset

    def sig(t):                       # incident wave -> EMF of the 50 ohm source
        return 2 * pulse.train(t, bits, pulse_src, TB, t_first)
    te, ve = noisy_pwl(sp, NT_EMF, sigma_for(s_emf, NT_EMF), rng, sig)
    tb_, vb = noisy_pwl(sp, NT_BB, sigma_for(s_bb, NT_BB), rng)
    # comparator noise: one draw per window, held from the window's start to past its decision
    tc_, vc = [0.0], [0.0]
    for kind, k, a, b in windows(n):
        x = rng.normal(0.0, sigma_cmp)
        tc_ += [a - TR, a, b + T_HOLD, b + T_HOLD + TR]
        vc += [0.0, x, x, 0.0]
    ts = t_stop(n)
    lines = [header(nl, corner, f"{n} bits", seed),
             "* --- source: EMF = 2 x incident pulse + noise (source and LNA, numpy seed "
             f"{seed}), behind 50 ohm ---\n",
             pulse.pwl_lines("Vsig", "src", "0", te, ve), f"Rs src ant {R0:g}\n", dut(nl), front(gain),
             "* squarer baseband output noise (differential, on the inp side)\n",
             pulse.pwl_lines("Vnb", "sq_outn", "int_inp", tb_, vb), "Vj2 sq_outp int_inn 0\n",
             "* threshold (CFAR DAC stand-in) and comparator noise: "
             "v(cmp_inp,cmp_inn) = v(int_outp,int_outn) - vth + n\n",
             f"Vthp cmp_inp xnc dc {spice.fmt(-vth / 2)}\n",
             pulse.pwl_lines("Vnc", "xnc", "int_outp", np.array(tc_), np.array(vc)),
             f"Vthn cmp_inn int_outn dc {spice.fmt(vth / 2)}\n",
             rst_and_clk(n, corner.vdd),
             ".control\nset num_threads=1\n",
             f"tran 2p {spice.fmt(ts)} 0 50p\n",
             "let vd = v(int_outp) - v(int_outn)\n"]
    for (kind, k, _, _), e in zip(windows(n), clock_edges(n)):
        tag = f"{kind[0]}{k}"
        lines.append(f"meas tran vd_{tag} find vd at={spice.fmt(e)}\n")
        lines.append(f"meas tran q_{tag} find v(q) at={spice.fmt(e + T_SAMPLE_Q)}\n")
    if wave:
        lines.append(f"wrdata {wave} v(ant) v(sq_in) v(sq_outn) v(sq_outp) vd v(q) v(clk) v(rst)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def noise_only_deck(nl, corner: pdk.Corner, gain: float | None, s_emf: float, t_len: float,
                    seed: int, out) -> str:
    """Validation of the transient noise against `.noise` (static case) and the AGC's P0: the
    chain with no pulse, rst high (the integrator in dump), only the EMF noise over one span
    from 1 ns to t_len; v(sq_in) written on a uniform grid for its PSD, and the detector's
    output averaged (meas p0)."""
    rng = np.random.default_rng(seed)
    t, v = noisy_pwl([(1e-9, t_len)], NT_EMF, sigma_for(s_emf, NT_EMF), rng)
    return (header(nl, corner, "noise-only transient", seed)
            + pulse.pwl_lines("Vnf", "src", "0", t, v)
            + f"Rs src ant {R0:g}\n" + dut(nl) + front(gain)
            + "Vj1 sq_outn int_inp 0\nVj2 sq_outp int_inn 0\nVj3 cmp_inp int_outp 0\nVj4 cmp_inn int_outn 0\n"
            + f"Vrst rst 0 {corner.vdd:g}\nVclk clk 0 0\n"
            + ".control\nset num_threads=1\n"
            + f"tran 2p {spice.fmt(t_len)} 0 5p\n"
            + "let vsq = v(sq_outn) - v(sq_outp)\n"
            + f"meas tran p0 avg vsq from=2n to={spice.fmt(t_len)}\n"
            + f"linearize v(sq_in)\nwrdata {out}/noise_tran.txt v(sq_in)\n.endc\n.end\n")


def reference_psd(f, s_in, s_out):
    """(S_emf, gain²(f)) from the front noise sweep (densities in V²/Hz): the band average of
    the EMF-referred density and the power gain from EMF to sq_in at each frequency."""
    s_in = np.asarray(s_in)
    g2 = np.asarray(s_out) / s_in
    return float(np.mean(s_in)), g2
