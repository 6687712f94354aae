"""Benches of the StrongARM comparator: deck builders and result readers.

Every deck is one ngspice process (`set num_threads=1`); many decks run in parallel
through spice.run_many. Decks and results live under build/comparator/.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from ... import pdk, spice

HERE = Path(__file__).resolve().parent
BUILD = spice.BUILD / "comparator"

# Operating assumptions (also stated in spec.yaml)
VDD = 1.2
VCM = 0.70          # input common mode delivered by the gm-C integrate-and-dump
FCLK = 1.0e9        # clock rate: 1 ns period, 0.5 ns evaluation
TCLK = 1.0 / FCLK
TR = 20e-12         # clock edge 10-90 %
CLOAD = 5e-15       # load on q and qb (next digital stage)
# Kickback: measured on the gm-C integrator's transistor-level output (kickback_decks).
LATCH_NFET = "M3"   # the latch NMOS whose width study.py's `m3_width` part scales


def sizing(path: Path | None = None) -> dict:
    return yaml.safe_load(Path(path or HERE / "sizing.yaml").read_text())


def core(sz: dict | None = None) -> str:
    """The subcircuit text (netlist.build() is the interface; this renders it)."""
    return spice.render("blocks/comparator/comparator.spice.j2", sz=sz or sizing())


def header(corner: pdk.Corner, dut_text: str | None = None, seed: int | None = None,
           title: str = "comparator") -> str:
    """Models of the corner, the DUT's netlist text (schematic or extracted; default the
    schematic) and the supply. Nominal decks use a corner without mismatch (the kit's
    mos_<c> sections hold no mismatch draws); Monte Carlo decks a mismatch corner and a seed."""
    lines = [f"* {title} at {corner.name}" + (f" seed {seed}" if seed is not None else ""),
             corner.lib_lines()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(dut_text or core())
    lines.append(f"Vdd vdd 0 {corner.vdd:g}")
    return "\n".join(lines) + "\n"


def clock(t0: float = 0.5e-9, vdd: float = VDD) -> str:
    """Clock low (reset) until t0, then a 50 % square wave at FCLK."""
    return (f"Vclk clk 0 pulse(0 {vdd:g} {spice.fmt(t0 - TR / 2)} {spice.fmt(TR)} {spice.fmt(TR)} "
            f"{spice.fmt(TCLK / 2 - TR)} {spice.fmt(TCLK)})\n")


def dut(inp="inp", inn="inn") -> str:
    return (f"Xc {inp} {inn} clk q qb outp outn vdd 0 sacomp\n"
            f"Cq q 0 {spice.fmt(CLOAD)}\nCqb qb 0 {spice.fmt(CLOAD)}\n")


def ideal_inputs(vd_src: str) -> str:
    """inp/inn = VCM ± vd/2 from the differential source node vd (ideal, test bench only)."""
    return (f"{vd_src}\n"
            f"Ep inp 0 vol='{VCM} + 0.5*v(vd)'\n"
            f"En inn 0 vol='{VCM} - 0.5*v(vd)'\n")


def _sign_list(vals) -> str:
    return " ".join(spice.fmt(v) for v in vals)


# ---------------------------------------------------------------- decision time
def decision_deck(corner: pdk.Corner, vod: float, dut_text=None, center: float = 0.0) -> str:
    """q starts at 0 (the opposite decision, set by .ic after a clean reset); the input is
    center + vod; the time from the first clock edge (50 %) to q crossing VDD/2 is the decision
    time. The overdrive is taken about `center` (the systematic offset). A decision that has
    not reached q 0.55 ns after the edge reads NaN. tdec (q) and tdecb (qb) are printed
    apart: a qb that has not fallen by the end of the run must not hide q's decision time."""
    return (header(corner, dut_text, title="decision time")
            + clock(vdd=corner.vdd)
            + ideal_inputs(f"Vd vd 0 dc {spice.fmt(center + vod)}")
            + dut() + f""".ic v(q)=0 v(qb)={corner.vdd:g}
.control
set num_threads=1
tran 1p 1.05n
meas tran tclk when v(clk)={corner.vdd / 2:g} rise=1
meas tran tq when v(q)={corner.vdd / 2:g} rise=1
meas tran tqb when v(qb)={corner.vdd / 2:g} fall=1
let tdec = tq - tclk
print tdec
let tdecb = tqb - tclk
print tdecb
.endc
.end
""")


# ---------------------------------------------------------------- offset by bisection
# Where a bench reads a decision. "q": the block's output against VDD/2 (what the next stage
# gets). "latch": the sign of the StrongARM's own outputs, v(outp) - v(outn) (> 0: the decision
# q = 1), where the decision is made; the output stage only carries it to q, and how fast is
# judged by t_dec and v_meta. The noise benches read the latch: on a corner where q arrives
# after the read instant (the extracted cell at ss/-40: q for 0.3-4 mV overdrives 470-660 ps
# after the edge) a read on q sees the held previous decision, not the noise.
# (ngspice's meas takes a vector, not v(a,b): the probe is a `let` vector of the tran plot)
PROBES = {"q": ("v(q)", lambda vdd: vdd / 2), "latch": ("v(outp) - v(outn)", lambda vdd: 0.0)}


def bisect_control(src: str, tstop: str, tmeas: str, span: float, steps: int, result: str,
                   printline: str, vdd: float = VDD, read: str = "q") -> str:
    """Control block: bisect the DC value of source `src` over ±span in `steps` one-cycle
    transients, deciding on the probe `read` (PROBES) at `tmeas`; leaves the bracket midpoint
    in `result`."""
    probe, level = PROBES[read]
    return f""".control
set num_threads=1
let lo = {-span}
let hi = {span}
let n = 0
while n < {steps}
  let mid = (lo + hi) / 2
  alter {src} dc = $&mid
  tran 2p {tstop}
  let probe = {probe}
  meas tran dq find probe at={tmeas}
  if dq > {level(vdd):g}
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let {result} = (lo + hi) / 2
{printline}
.endc
.end
"""


def offset_deck(corner: pdk.Corner, seed: int | None, dut_text=None,
                span: float = 0.04, steps: int = 14, q0: int = 0, read: str = "q") -> str:
    """One clock cycle per trial, bisection on the DC differential input: after `steps`
    trials the decision threshold is bracketed to 2*span/2**steps. The mismatch draws are
    made once when the deck is read (seeded), so every trial sees the same devices. q0: the
    held decision every trial starts from (.ic q = q0·VDD): the decision memory of the held
    output moves the threshold by ±h with it, so the systematic offset is the mean of the
    thresholds from both histories (measure.py). read="latch": the decision is read on the
    StrongARM's outputs (PROBES), the threshold the noise benches centre on."""
    qi, qbi = (corner.vdd, 0) if q0 else (0, corner.vdd)
    return (header(corner, dut_text, seed=seed, title="offset")
            + clock(vdd=corner.vdd) + ideal_inputs("Vd vd 0 dc 0") + dut() + f".ic v(q)={qi:g} v(qb)={qbi:g}\n"
            + bisect_control("vd", "0.98n", "0.97n", span, steps, "vos", "print vos lo hi", corner.vdd, read))


# ---------------------------------------------------------------- kickback
def kickback_decks(corner: pdk.Corner, vd: float, dut_text=None, wave_dir: Path | None = None):
    """Kickback on the integrator's transistor-level output (shuntpeak/blocks/integrator: its
    netlist.build(), biased by the bias cell, integrating a centred pulse sized for vd at the
    window end), this comparator's netlist (schematic or extracted) on its outputs, clocked at
    the window end. Two decks: the clock rising (evaluation) and the clock held low (reset), so
    both load the integrator with the comparator's input capacitance and their difference is
    the kickback of the decision alone (integrator.bench.kick_deck). Returns
    [(deck, run_dir name, wave file)] for 'clk' and 'reset'."""
    from .. import integrator as _i   # noqa: F401  (package import for the submodules below)
    from ... import system
    from ..integrator import bench as ib
    from ..integrator import netlist as inl
    g_plan = system.spec()["integrator_plan"]["window_gain"] / ib.T
    nl = inl.build()
    out = []
    for w in (True, False):
        tag = f"kick_{vd * 1e3:g}mV_{'clk' if w else 'reset'}"
        wave = (wave_dir / tag / "w.txt") if wave_dir else Path(tag) / "w.txt"
        out.append((ib.kick_deck(nl, dut_text or core(), corner, ib.BIAS_CELL, vd, g_plan, w, wave),
                    tag, wave))
    return out


def kick_window():
    """(t from, t to) of the kickback measure: the comparator's evaluation (the integrator's hold)."""
    from ..integrator import bench as ib
    return ib.T_END, ib.T_HOLD


# ---------------------------------------------------------------- energy per decision
def energy_deck(corner: pdk.Corner, vod: float = 10e-3, ncyc: int = 8, dut_text=None) -> str:
    """The input alternates ±vod every cycle (q toggles each decision: the costliest case).
    Energy per decision = VDD × (supply charge + the charge the clock pin draws) over ncyc
    periods / ncyc: the clock's load is charged from VDD by the clock buffer on chip, so the
    charge the ideal clock source delivers into the clk pin (its positive part; what flows
    back at the falling edge is returned to ground by the buffer, not to VDD) is counted.
    ecore and eclk are the two parts."""
    t0 = 1.05e-9
    return (header(corner, dut_text, title="energy") + clock(vdd=corner.vdd)
            + ideal_inputs(f"Vd vd 0 pulse({spice.fmt(-vod)} {spice.fmt(vod)} {spice.fmt(t0)} 20p 20p "
                           f"{spice.fmt(TCLK - 20e-12)} {spice.fmt(2 * TCLK)})")
            + dut() + f""".ic v(q)=0 v(qb)={corner.vdd:g}
.control
set num_threads=1
tran 2p {spice.fmt(1e-9 + (ncyc + 1) * TCLK)}
meas tran qdd integ i(vdd) from=1n to={spice.fmt(1e-9 + ncyc * TCLK)}
let iclk = -i(vclk)
let iclkp = (iclk + abs(iclk)) / 2
meas tran qclk integ iclkp from=1n to={spice.fmt(1e-9 + ncyc * TCLK)}
let ecore = -qdd * {corner.vdd:g} / {ncyc}
let eclk = qclk * {corner.vdd:g} / {ncyc}
let edec = ecore + eclk
print edec ecore eclk
.endc
.end
""")


# ---------------------------------------------------------------- noise
def noise_deck(corner: pdk.Corner, vdrain: float, out: Path) -> str:
    """Input stage in its amplification phase: tail on (clk = VDD), the input pair's drains
    held at vdrain by ideal sources whose currents are read by noiseless CCVS (1 kΩ).
    Input-referred differential noise PSD from a .noise analysis (V²/Hz)."""
    sz = sizing()
    nm = lambda key, d, g, s: (lambda p: f"X{key}{d} {d} {g} {s} 0 sg13_lv_nmos w={p['w']}u "
                                         f"l={p['l']}u ng={p['ng']}\n")(sz["devices"][key])
    return (f"* input stage noise at {corner.name}\n{corner.lib_lines()}\n"
            f"Vclk clk 0 {corner.vdd:g}\n" + ideal_inputs("Vd vd 0 dc 0 ac 1")
            + nm("tail", "tail", "clk", "0") + nm("inpair", "dip", "inp", "tail")
            + nm("inpair", "din", "inn", "tail")
            + f"Vdp dip 0 {vdrain}\nVdn din 0 {vdrain}\n"
            + "Hp op 0 Vdp 1k\nHn on 0 Vdn 1k\nRlp op 0 1meg\nRln on 0 1meg\n" + f"""
.control
set num_threads=1
set sqrnoise
noise v(op,on) Vd dec 20 1e6 1e11
setplot noise1
wrdata {out} inoise_spectrum
.endc
.end
""")


def scurve_deck(corner: pdk.Corner, vd: float, sigma_src: float, nt: float, ncyc: int,
                seed: int, out: Path, dut_text=None) -> str:
    """Many decisions at a static differential input vd with a white noise source (sampled
    Gaussian, step nt, σ = sigma_src) in series with inp; outp, outn and q are written for
    post-processing (columns t, outp, t, outn, t, q): the decision is read on the latch
    (PROBES["latch"]), q beside it (whether the output stage carried it in time)."""
    tstop = 0.5e-9 + ncyc * TCLK
    return (header(corner, dut_text, seed=seed, title="noise S-curve") + clock(vdd=corner.vdd)
            + f"Vd vd 0 dc {spice.fmt(vd)}\n"
            + f"Ep inpx 0 vol='{VCM} + 0.5*v(vd)'\nEn inn 0 vol='{VCM} - 0.5*v(vd)'\n"
            + f"Vnoise inp inpx dc 0 trrandom(2 {spice.fmt(nt)} 0 {spice.fmt(sigma_src)} 0)\n"
            + dut() + f""".ic v(q)=0 v(qb)={corner.vdd:g}
.control
set num_threads=1
tran {spice.fmt(nt)} {spice.fmt(tstop)} 0 {spice.fmt(nt)}
linearize v(outp) v(outn) v(q)
wrdata {out} v(outp) v(outn) v(q)
.endc
.end
""")


def vtp_deck(corner: pdk.Corner, out: Path) -> str:
    """|VTP| of the latch PMOS by the constant-current rule (I = 100 nA · W/L, |VDS| = VDD/2)."""
    p = sizing()["devices"]["latp"]
    return (f"* vtp at {corner.name}\n{corner.lib_lines()}\n"
            f"Vs s 0 {corner.vdd:g}\nVg g 0 0\nVd d 0 {corner.vdd / 2:g}\n"
            f"X1 d g s s sg13_lv_pmos w={p['w']}u l={p['l']}u ng={p['ng']}\n" + f"""
.control
set num_threads=1
dc Vg {corner.vdd:g} 0 -2m
let id = abs(i(Vd))
meas dc vgx when id={100e-9 * p['w'] / p['l']:.6g}
let vtp = {corner.vdd:g} - vgx
print vtp
.endc
.end
""")


def tint_deck(corner: pdk.Corner, vtp: float) -> str:
    """Integration window of the amplification phase at zero input: from the clock edge (50 %)
    until the output common mode (outp+outn)/2 has fallen by |VTP| (regeneration takes over)."""
    return (header(corner, title="integration window") + clock(vdd=corner.vdd)
            + ideal_inputs("Vd vd 0 dc 0") + dut() + f""".ic v(q)=0 v(qb)={corner.vdd:g}
.control
set num_threads=1
tran 1p 1n
let ocm = (v(outp) + v(outn)) / 2
meas tran tc when v(clk)={corner.vdd / 2:g} rise=1
meas tran te when ocm={spice.fmt(corner.vdd - vtp)} fall=1
let tint = te - tc
print tint
.endc
.end
""")


def window_deck(corner: pdk.Corner, v0: float, t_on: float, width: float,
                span: float = 0.2, steps: int = 12, dut_text=None, skip_outside: bool = True) -> str:
    """Weighting function of the comparator at one instant: a DC input v0 (above threshold)
    plus a pulse of amplitude -a over [t_on, t_on + width] after the clock edge; bisection on
    a finds the pulse that cancels v0. Linear time-varying view: w(t_on)·width = v0_eff / a.
    The decision is read on the latch (PROBES["latch"]), where it is made: a read on q finds
    the pulse that makes q arrive by the read instant instead, and where q is late (extracted
    cell at ss/-40) no pulse at all (every trial reads the held q = 0).
    One trial at the full span comes first: where even that pulse does not cancel v0 (the
    instant lies outside the window), the bisection could only end at the top of its bracket,
    where the weight is read as zero (measure: a > 0.199), so the deck reports the span itself
    and skips the other steps (the same weight, one transient instead of `steps`);
    skip_outside=False runs the plain bisection (tests/test_comparator.py holds one to the other)."""
    t_edge = 0.5e-9
    return (header(corner, dut_text, title="weighting function") + clock(vdd=corner.vdd)
            + "Vd vd 0 dc 0\nVamp amp 0 dc 0\n"
            + f"Vpls pls 0 pwl(0 0 {spice.fmt(t_edge + t_on)} 0 {spice.fmt(t_edge + t_on + 1e-12)} 1 "
              f"{spice.fmt(t_edge + t_on + width)} 1 {spice.fmt(t_edge + t_on + width + 1e-12)} 0)\n"
            + f"Ep inp 0 vol='{VCM} + 0.5*(v(vd) - v(amp)*v(pls))'\n"
            + f"En inn 0 vol='{VCM} - 0.5*(v(vd) - v(amp)*v(pls))'\n"
            + dut() + f""".ic v(q)=0 v(qb)={corner.vdd:g}
.control
set num_threads=1
alter vd dc = {spice.fmt(v0)}
let lo = 0
let hi = {span}
let n = 0
let full = 0
alter vamp dc = {span}
tran 1p 0.98n 0 2p
let probe = {PROBES["latch"][0]}
meas tran dq find probe at=0.97n
let full = dq
destroy all
if full > {PROBES["latch"][1](corner.vdd):g}
  let lo = {span if skip_outside else 0}
  let n = {steps if skip_outside else 0}
end
while n < {steps}
  let mid = (lo + hi) / 2
  alter vamp dc = $&mid
  tran 1p 0.98n 0 2p
  let probe = {PROBES["latch"][0]}
  meas tran dq find probe at=0.97n
  if dq > {PROBES["latch"][1](corner.vdd):g}
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let n = n + 1
end
let acancel = (lo + hi) / 2
print acancel
.endc
.end
""")


def memory_deck(corner: pdk.Corner, prev: float, dut_text=None, span: float = 0.004,
                steps: int = 14) -> str:
    """Threshold of the second decision after a first decision at input `prev` (e.g. ±50 mV),
    by bisection; the difference between prev = +50 mV and -50 mV is the decision memory."""
    return (header(corner, dut_text, title="memory") + clock(vdd=corner.vdd)
            + "Vt vt 0 dc 0\n"
            + f"Vpv pv 0 pwl(0 {spice.fmt(prev)} 1.05n {spice.fmt(prev)} 1.07n 0)\n"
            + "Vps ps 0 pwl(0 0 1.05n 0 1.07n 1)\n"
            + f"Ep inp 0 vol='{VCM} + 0.5*(v(pv) + v(vt)*v(ps))'\n"
            + f"En inn 0 vol='{VCM} - 0.5*(v(pv) + v(vt)*v(ps))'\n"
            + dut() + f".ic v(q)=0 v(qb)={corner.vdd:g}\n"
            + bisect_control("vt", "1.98n", "1.97n", span, steps, "vth", "print vth", corner.vdd))
