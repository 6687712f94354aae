"""Benches of the gm-C integrate-and-dump: ngspice deck builders.

Timing of every transient (system_spec.yaml): dump (rst high) until T0 = 0.2 ns, integration
window T0 .. T0 + T (T = 1 ns), hold (0.5 ns, the comparator's evaluation), dump again for
1 ns. Every transient starts from the operating point of the dump state (rst high at t = 0), so
the short lead-in before T0 is already settled. Inputs are ideal bench sources around the squarer's output level (the block AC-couples
them); the reference current comes from an ideal current source in the BENCH (until the shared
bias cell exists), flowing from vdd into the iref pin.
"""
from __future__ import annotations

from ... import pdk, spice, system

SYS = system.spec()
T = SYS["timing"]["window_s"]
HOLD = SYS["timing"]["hold_s"]
DUMP = SYS["timing"]["dump_s"]
T0 = 0.2e-9                       # window start (rst falls)
T_END = T0 + T                    # window end: the comparator's clock edge
T_HOLD = T_END + HOLD             # rst rises: dump starts
T_DUMP = T_HOLD + DUMP            # end of the dump
TR = 20e-12                       # logic and test-pulse edges
T_HOLD_MEAS = T_HOLD - 2 * TR     # last hold sample before the rst edge starts
T_PRE = T0 - TR                   # dump state, just before rst starts to fall (the edge is T0 ± TR/2)
VIN_CM = 0.26                     # input level (the squarer's output level; AC-coupled inside)
PW = 0.2e-9                       # test pulse width (about the system pulse's squared envelope)
T_MID = T0 + T / 2                # centred pulse
T_LATE = T0 + T / 2 + SYS["timing"]["sync_uncertainty_s"]
AMPS = (0.0, 2e-3, 5e-3, 10e-3, 20e-3, 40e-3, 60e-3, 80e-3, 100e-3, 130e-3, 160e-3, 200e-3)
# Transient step = largest internal step. Against a 1 ps step (tt, 2026-12-16): 5 ps changes the
# window gain by < 1e-5 relative and the residue by 0.01 % (3x faster); the comparator's
# kickback wants 2 ps (kick_diff 1.0221 vs 1.0222 mV at 1 ps, 2x faster); the Monte Carlo
# samples one level at the window end (10 ps).
TSTEP, TSTEP_KICK, TSTEP_MC = "5p", "2p", "10p"
F_LO = SYS["f_hp_hz"] / 20        # noise sweep start: the window weight with the coupling is negligible below


def header(nl, corner: pdk.Corner, iref: float, title: str, seed: int | None = None) -> str:
    lines = [f"* integrator {title} at {corner.name}" + (f" seed {seed}" if seed is not None else ""),
             corner.lib_lines()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [nl.text, f"Vdd vdd 0 {corner.vdd:g}",
              "* reference current: ideal source in the BENCH only (the bias cell replaces it)",
              f"Iref vdd iref {spice.fmt(iref)}"]
    return "\n".join(lines) + "\n"


def dut(nl, outp="outp", outn="outn") -> str:
    return f"X1 inp inn {outp} {outn} rst vdd 0 iref {nl.subckt}\n"


def rst_source(vdd: float) -> str:
    """rst high (dump) until T0, low through window and hold, high from T_HOLD (dump)."""
    return (f"Vrst rst 0 pwl(0 {vdd:g} {spice.fmt(T0 - TR / 2)} {vdd:g} {spice.fmt(T0 + TR / 2)} 0 "
            f"{spice.fmt(T_HOLD - TR / 2)} 0 {spice.fmt(T_HOLD + TR / 2)} {vdd:g})\n")


def pulse_inputs(t_c: float, src="vdp") -> str:
    """inp/inn = VIN_CM ± vd/2, vd a rectangular pulse of width PW centred at t_c whose height is
    the (alterable) level of the voltage source Vdp's PULSE."""
    t1 = t_c - PW / 2 - TR / 2
    return (f"V{src[1:]} {src} 0 pulse(0 0 {spice.fmt(t1)} {spice.fmt(TR)} {spice.fmt(TR)} "
            f"{spice.fmt(PW - TR)} 1)\n"
            f"Einp inp 0 vol='{VIN_CM} + 0.5*v({src})'\nEinn inn 0 vol='{VIN_CM} - 0.5*v({src})'\n")


def integ_deck(nl, corner, iref, amps=AMPS, t_c=T_MID, wave=None) -> str:
    """For each pulse height: the differential output at the window end, at the hold end and at
    the dump end, the common mode at the end of the dump (before rst starts to fall) and its
    largest excursion from there through window and hold (rst-edge injection included)."""
    body = []
    t1 = t_c - PW / 2 - TR / 2
    for i, a in enumerate(amps):
        body.append(
            f"alter @Vdp[pulse] = [ 0 {spice.fmt(a)} {spice.fmt(t1)} {spice.fmt(TR)} {spice.fmt(TR)} {spice.fmt(PW - TR)} 1 ]\n"
            f"tran {TSTEP} {spice.fmt(T_DUMP + 0.05e-9)} 0 {TSTEP}\n"
            "let vd = v(outp) - v(outn)\nlet vc = (v(outp) + v(outn)) / 2\n"
            f"meas tran ve{i} find vd at={spice.fmt(T_END)}\n"
            f"meas tran vh{i} find vd at={spice.fmt(T_HOLD_MEAS)}\n"
            f"meas tran vr{i} find vd at={spice.fmt(T_DUMP)}\n"
            f"meas tran cm{i} find vc at={spice.fmt(T_PRE)}\n"
            f"meas tran cmax{i} max vc from={spice.fmt(T_PRE)} to={spice.fmt(T_HOLD)}\n"
            f"meas tran cmin{i} min vc from={spice.fmt(T_PRE)} to={spice.fmt(T_HOLD)}\n"
            + (f"wrdata {wave}_{i}.txt vd vc\n" if wave else "") + "destroy all\n")
    return (header(nl, corner, iref, "integration") + rst_source(corner.vdd) + pulse_inputs(t_c)
            + dut(nl) + ".control\nset num_threads=1\n" + "".join(body) + ".endc\n.end\n")


def op_deck(nl, corner, iref) -> str:
    """Supply current and output levels in the dump state (rst high), and integrating (rst low)."""
    return (header(nl, corner, iref, "op") + f"Vrst rst 0 {corner.vdd:g}\n"
            + f"Einp inp 0 vol='{VIN_CM}'\nEinn inn 0 vol='{VIN_CM}'\n" + dut(nl)
            + ".control\nset num_threads=1\nop\nlet idd = -i(Vdd)\nlet vcm = (v(outp) + v(outn)) / 2\n"
              "print idd vcm\n"
              "alter Vrst dc = 0\nop\nlet idd_int = -i(Vdd)\nlet vcm_int = (v(outp) + v(outn)) / 2\n"
              "print idd_int vcm_int\n.endc\n.end\n")


def mc_deck(nl, corner, iref, seeds) -> str:
    """Mismatch Monte Carlo: the output at the window end with no input, one tran per seed
    (setseed + reset draws the same devices as `.option seed=N`)."""
    c = corner.with_mismatch()
    loop, show = [], []
    for s in seeds:
        loop.append(f"setseed {s}\nreset\ntran {TSTEP_MC} {spice.fmt(T_END + 0.02e-9)} 0 {TSTEP_MC}\n"
                    f"let vd = v(outp) - v(outn)\nmeas tran m_{s} find vd at={spice.fmt(T_END)}\n"
                    f"set r_{s} = \"$&m_{s}\"\ndestroy all\n")
        show.append(f"echo vos_{s} = $r_{s}\n")
    return (header(nl, c, iref, "offset Monte Carlo") + rst_source(corner.vdd)
            + f"Einp inp 0 vol='{VIN_CM}'\nEinn inn 0 vol='{VIN_CM}'\n" + dut(nl)
            + ".control\nset num_threads=1\n" + "".join(loop) + "".join(show) + ".endc\n.end\n")


def noise_deck(nl, corner, iref, out_dir) -> str:
    """Input-referred noise of the integrating state (rst low), differential drive, and the
    capacitance at outp (ac current into it, bench source)."""
    return (header(nl, corner, iref, "noise") + "Vrst rst 0 0\n"
            + f"Vs src 0 dc 0 ac 1\nEinp inp 0 vol='{VIN_CM} + 0.5*v(src)'\nEinn inn 0 vol='{VIN_CM} - 0.5*v(src)'\n"
            + "Itest 0 outp dc 0 ac 0\n" + dut(nl)
            + ".control\nset num_threads=1\nset sqrnoise\n"
              f"noise v(outp,outn) Vs dec 20 {F_LO:g} 2e10\n"
              f"setplot noise1\nwrdata {out_dir}/inoise.txt inoise_spectrum\n"
              "alter Vs ac = 0\nalter Itest ac = 1\nac dec 10 1e8 1e10\n"
              f"let zout = v(outp)\nwrdata {out_dir}/zout.txt zout\n"
              ".endc\n.end\n")


def kick_deck(nl, cmp_core: str, corner, iref, vd_target: float, g_i: float, clocked: bool,
              wave=None) -> str:
    """The integrator driving the StrongARM comparator (shuntpeak/blocks/comparator) on chip: a
    centred input pulse sized for vd_target at the window end; the comparator's clock rises at
    the window end (evaluation during the hold). The comparator is present in both runs; in the
    reference run its clock stays low (reset), so both runs load the outputs with its input
    capacitance and their difference is the kickback of the clocked decision alone."""
    amp = vd_target / (g_i * PW)
    v = corner.vdd
    clk = (f"Vclk clk 0 pwl(0 0 {spice.fmt(T_END - TR / 2)} 0 {spice.fmt(T_END + TR / 2)} {v:g} "
           f"{spice.fmt(T_HOLD - TR / 2)} {v:g} {spice.fmt(T_HOLD + TR / 2)} 0)\n") if clocked else "Vclk clk 0 0\n"
    comp = (cmp_core + "\n" + clk + "Xc vip vin clk q qb coutp coutn vdd 0 sacomp\n"
            "Cq q 0 5f\nCqb qb 0 5f\n")
    t1 = T_MID - PW / 2 - TR / 2
    return (header(nl, corner, iref, "kickback") + rst_source(corner.vdd)
            + f"Vdp vdp 0 pulse(0 {spice.fmt(amp)} {spice.fmt(t1)} {spice.fmt(TR)} {spice.fmt(TR)} {spice.fmt(PW - TR)} 1)\n"
            + f"Einp inp 0 vol='{VIN_CM} + 0.5*v(vdp)'\nEinn inn 0 vol='{VIN_CM} - 0.5*v(vdp)'\n"
            + dut(nl, "vip", "vin") + comp
            + f".control\nset num_threads=1\ntran {TSTEP_KICK} {spice.fmt(T_HOLD)} 0 {TSTEP_KICK}\n"
              "let vd = v(vip) - v(vin)\nlet vc = (v(vip) + v(vin)) / 2\n"
              f"wrdata {wave} vd vc\n.endc\n.end\n")
