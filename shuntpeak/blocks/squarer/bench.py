"""Benches of the squaring energy detector: ngspice deck builders.

Every deck is one ngspice process (`set num_threads=1`). The block is driven by ideal bench
stimuli only (supply, input source); its reference current comes from the shared bias cell's
transistor-level netlist (blocks/bias, output isq, the cell's other outputs loaded by replicas
of their consumers' iref diodes) on the same supply, read by a 0 V source Vmref in the iref
line (issue 8's rule: no ideal source feeds a signed-off block). `iref=BIAS_CELL` (None) selects
the cell; a number instead puts an ideal bench source of that current there, for studies of the
block against its reference only (bias/study.py), never for a signed-off row.
"""
from __future__ import annotations

import functools
import math

from ... import pdk, spice, system

BIAS_CELL = None                        # iref argument of every deck: the bias cell's isq output

FREQS = (3.1e9, 7.0e9, 10.6e9)          # conversion-gain rows
A_SMALL = 10e-3                         # conversion gain: sine amplitude at the block input (V)
A_REF = 5e-3                            # square-law reference amplitude (small-signal K)
A_RANGE = (5e-3, 10e-3, 20e-3, 30e-3, 40e-3, 50e-3, 60e-3, 70e-3, 80e-3, 90e-3, 100e-3,
           120e-3, 140e-3, 170e-3, 200e-3, 240e-3, 280e-3, 330e-3, 400e-3)
A_RANGE_QUICK = (5e-3, 10e-3, 40e-3, 80e-3, 120e-3, 160e-3, 200e-3, 240e-3, 280e-3, 330e-3, 400e-3)
T_ON = 0.5e-9                           # tone starts
T_AVG = (1.5e-9, 3.5e-9)                # averaging window of the detector output after the start
TRAN_STEP = "1p"
TOL = ".options reltol=1e-4 vntol=1e-7 abstol=1e-13"


@functools.lru_cache(maxsize=None)
def bias_cell(pins: tuple = ("isq",)) -> tuple[str, str]:
    """(text, subckt) of the bias cell with `pins` as its outputs (bias.measure.for_consumers)."""
    from ..bias import measure as bm, netlist as bn
    return bm.for_consumers(bn.build(per_finger=False), pins)


def reference(iref, pin: str = "isq", node: str = "iref", tag: str = "") -> str:
    """The block's reference into `node`: the bias cell's output `pin` (iref None), or an ideal
    bench source of iref amperes (studies only); the current is read by the 0 V source Vmref."""
    if iref is BIAS_CELL:
        text, name = bias_cell((pin,))
        return (f"* reference: the shared bias cell's {pin} output (transistor level)\n{text}"
                f"XBIAS{tag} vdd 0 {node}_b {name}\nVmref{tag} {node}_b {node} 0\n")
    return (f"* reference: IDEAL bench source (study only, not a signed-off bench)\n"
            f"Iref{tag} vdd {node}_b {spice.fmt(iref)}\nVmref{tag} {node}_b {node} 0\n")


def header(nl, corner: pdk.Corner, iref, title: str, seed: int | None = None, ref: str | None = None) -> str:
    """Corner, block text, supply and the reference (the bias cell unless iref is a number;
    ref: another reference text, e.g. one bias cell for the LNA and the squarer)."""
    lines = [f"* squarer {title} at {corner.name}" + (f" seed {seed}" if seed is not None else ""),
             corner.lib_lines()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [nl.text, f"Vdd vdd 0 {corner.vdd:g}", ref if ref is not None else reference(iref)]
    return "\n".join(lines) + "\n"


def dut(nl, inp="in", outp="outp", outn="outn") -> str:
    return f"X1 {inp} {outp} {outn} vdd 0 iref {nl.subckt}\n"


def avg_window(f: float) -> tuple[float, float]:
    """Averaging window inside T_AVG holding a whole number of RF periods (the output carries
    ripple at f, from any balun imbalance, and at 2f)."""
    half = 1 / f
    n = max(1, int((T_AVG[1] - T_AVG[0]) / half))
    return T_AVG[1] - n * half, T_AVG[1]


def conv_deck(nl, corner, iref, f: float, amps, out_file=None) -> str:
    """Detector output (average of v(outp,outn) over a whole number of ripple periods) for a sine
    of each amplitude at f, starting at T_ON; the first amplitude is 0 (the offset baseline)."""
    t0, t1 = avg_window(f)
    body = []
    for i, a in enumerate(amps):
        body.append(f"alter @Vs[sin] = [ 0 {spice.fmt(a)} {spice.fmt(f)} {spice.fmt(T_ON)} ]\n"
                    f"tran {TRAN_STEP} {spice.fmt(T_AVG[1] + 0.05e-9)}\n"
                    f"let vd = v(outn) - v(outp)\n"
                    f"meas tran vo{i} avg vd from={spice.fmt(t0)} to={spice.fmt(t1)}\n"
                    + (f"wrdata {out_file}_{i}.txt vd\n" if out_file else "")
                    + "destroy all\n")
    return (header(nl, corner, iref, f"conversion at {f / 1e9:g} GHz") + TOL + "\n"
            + f"Vs in 0 dc 0 sin(0 0 {spice.fmt(f)} {spice.fmt(T_ON)})\n" + dut(nl)
            + ".control\nset num_threads=1\n" + "".join(body) + ".endc\n.end\n")


def op_deck(nl, corner, iref) -> str:
    """The block's current (its vdd pin, read by the 0 V source Vmdd, plus the iref it sinks,
    Vmref), the reference alone, output levels, offset."""
    return (header(nl, corner, iref, "op") + "Vs in 0 dc 0\nVmdd vdd vdd_blk 0\n"
            + dut(nl).replace(" vdd 0 iref ", " vdd_blk 0 iref ")
            + ".control\nset num_threads=1\nop\n"
              "let idd = i(Vmdd) + i(Vmref)\nlet iref = i(Vmref)\nlet vos = v(outn) - v(outp)\n"
              "let vcm = (v(outp) + v(outn)) / 2\nprint idd iref vos vcm\n.endc\n.end\n")


def mc_deck(nl, corner, iref, seeds, temps) -> str:
    """Mismatch Monte Carlo of the output offset: for each seed (setseed + reset draws the same
    devices as `.option seed=N`), the op at each temperature."""
    c = corner.with_mismatch()
    loop, show = [], []
    for s in seeds:
        for k, t in enumerate(temps):
            # results kept in string variables and echoed after the loop: an op's convergence
            # notes must not interleave with them in the log
            loop.append(f"setseed {s}\nreset\noption temp={t:g}\nop\n"
                        f"let vv = v(outn) - v(outp)\nset r_{s}_{k} = \"$&vv\"\ndestroy all\n")
            show.append(f"echo vos_{s}_{k} = $r_{s}_{k}\n")
    return (header(nl, c, iref, "offset Monte Carlo") + "Vs in 0 dc 0\n" + dut(nl)
            + ".control\nset num_threads=1\n" + "".join(loop) + "".join(show) + ".endc\n.end\n")


def env_deck(nl, corner, iref, f: float, amp: float, t_on: float, out_file) -> str:
    """Envelope step: a tone switched on at t_on; the detector output's rise gives the output
    bandwidth (the smoothing over one ripple period is done when reading)."""
    return (header(nl, corner, iref, "envelope step") + TOL + "\n"
            + f"Vs in 0 dc 0 sin(0 {spice.fmt(amp)} {spice.fmt(f)} {spice.fmt(t_on)})\n" + dut(nl)
            + f".control\nset num_threads=1\ntran 0.5p {spice.fmt(t_on + 2.5e-9)}\n"
              f"let vd = v(outn) - v(outp)\nwrdata {out_file} vd\n.endc\n.end\n")


def noise_deck(nl, corner, iref, out_dir, probes=("d1a", "d1b")) -> str:
    """Output noise of the detector (baseband, input driven from a noiseless 50 ohm source) and
    the input-referred RF noise of the front (to the core gates, in band)."""
    pa, pb = probes
    # from f_hp/20 up (f_hp: the integrator's input coupling): below it the window weight
    # sinc²(fT)·|HP(f)|² of the noise_win row is < 0.25 %
    f_lo = system.spec()["f_hp_hz"] / 20
    return (header(nl, corner, iref, "noise")
            + "Vs src 0 dc 0 ac 1\nRs src in 50 noisy=0\n" + dut(nl)
            + ".control\nset num_threads=1\nset sqrnoise\n"
              f"noise v(outn,outp) Vs dec 20 {f_lo:g} 2e10\n"
              f"setplot noise1\nwrdata {out_dir}/onoise.txt onoise_spectrum\n"
              f"noise v(x1.{pa},x1.{pb}) Vs lin 16 3.1e9 10.6e9\n"
              f"setplot noise3\nwrdata {out_dir}/front.txt inoise_spectrum\n"
              ".endc\n.end\n")


def zin_deck(nl, corner, iref, out_file) -> str:
    """Input impedance of the squarer (ideal 1 V ac source at in)."""
    return (header(nl, corner, iref, "input impedance") + "Vs in 0 dc 0 ac 1\n" + dut(nl)
            + f".control\nset num_threads=1\nac lin 76 3.1e9 10.6e9\nlet zin = -v(in)/i(Vs)\n"
              f"wrdata {out_file} zin\n.endc\n.end\n")


def lna_deck(nl, lna_text, corner, iref_sq, out_file, iref_lna=100e-6, pulse=None, pulse_file=None) -> str:
    """The LNA (shuntpeak/blocks/lna) driving the squarer on chip, from a 50 ohm source; with
    iref_sq = BIAS_CELL one bias cell feeds both (iref_lna is then unused).
    ac: voltage gain from the incident wave (EMF/2) to the squarer input, with the squarer as the
    load. Optional transient: a Gaussian-envelope pulse (amplitude at the antenna, incident wave)."""
    src = "Vs src 0 dc 0 ac 1"
    tran = ""
    if pulse:
        amp, fc, sig, t0 = pulse
        # incident wave v_inc(t) = amp*exp(-(t-t0)^2/(2 sig^2))*cos(2 pi fc (t-t0)); EMF = 2 v_inc
        src = (f"Bs src 0 v = 2*{spice.fmt(amp)}*exp(-((time-{spice.fmt(t0)})^2)/(2*{spice.fmt(sig)}^2))"
               f"*cos(2*pi*{spice.fmt(fc)}*(time-{spice.fmt(t0)}))")
        tran = (f"tran 0.5p {spice.fmt(t0 + 2.0e-9)}\nlet vd = v(outn) - v(outp)\n"
                f"wrdata {pulse_file} vd v(sqin)\n")
    ac = "" if pulse else (f"ac lin 76 3.1e9 10.6e9\nlet g = 2*v(sqin)/v(src)\n"
                           f"wrdata {out_file} g\n")
    if iref_sq is BIAS_CELL:
        # one bias cell feeds both blocks, as on the chip (ilna -> the LNA, isq -> the squarer)
        text, name = bias_cell(("ilna", "isq"))
        ref = (f"* references: the shared bias cell's ilna and isq outputs (transistor level)\n{text}"
               f"XBIAS vdd 0 irefl iref_b {name}\nVmref iref_b iref 0\n")
    else:
        ref = reference(iref_sq) + f"Irefl vdd irefl {spice.fmt(iref_lna)}\n"
    return (header(nl, corner, iref_sq, "LNA + squarer", ref=ref) + lna_text + "\n"
            + src + "\nRs src ant 50\n"
            + "XL ant sqin vdd 0 irefl lna\n" + dut(nl, inp="sqin")
            + ".control\nset num_threads=1\n" + ac + tran + ".endc\n.end\n")


def hand_op_deck(nl, corner, iref, devices) -> str:
    """Operating point of named devices for the coded hand analysis (PSP values), plus the gm of
    the core device at ±dv around its bias (its second derivative d2I/dV2)."""
    lines = []
    for d in devices:
        for p in ("gm", "gds", "ids", "cgg", "cgs", "cgd", "cdd", "cjd", "vth"):
            lines.append(f"print @n.x1.x{d}.nsg13_lv_nmos[{p}]")
    return (header(nl, corner, iref, "hand op") + "Vs in 0 dc 0\n" + dut(nl)
            + ".control\nset num_threads=1\nop\nprint v(x1.ga) v(x1.d1a) v(x1.t1) v(outn) -i(Vdd)\n"
            + "\n".join(lines) + "\n.endc\n.end\n")


def gauss_sigma_t(bw_10db: float) -> float:
    """Envelope σ of a Gaussian pulse whose power spectrum is 10 dB down at ±bw/2."""
    return math.sqrt(math.log(10)) / (2 * math.pi * bw_10db / 2)
