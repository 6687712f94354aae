"""Benches of the gm-C integrate-and-dump: ngspice deck builders.

Timing of every transient (system_spec.yaml): dump (rst high) until T0 = 0.2 ns, integration
window T0 .. T0 + T (T = 1 ns), hold (0.5 ns, the comparator's evaluation), dump again for
1 ns. Every transient starts from the operating point of the dump state (rst high at t = 0), so
the short lead-in before T0 is already settled. Inputs are ideal bench sources around the squarer's output level (the block AC-couples
them); the reference current comes from the shared bias cell's transistor-level netlist (its
iint output; squarer.bench.reference), read by the 0 V source Vmref. iref=BIAS_CELL (None)
selects the cell; a number an ideal bench source (studies only, bias/study.py).
"""
from __future__ import annotations

from ... import pdk, spice, system
from ..squarer import bench as _sq
from ..squarer.bench import reference

BIAS_CELL = _sq.BIAS_CELL              # iref argument of every deck: the bias cell's iint output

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
    lines += [nl.text, f"Vdd vdd 0 {corner.vdd:g}", reference(iref, "iint")]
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
    """The block's current (its vdd pin through the 0 V source Vmdd plus the iref it sinks,
    Vmref) and output levels in the dump state (rst high), and integrating (rst low)."""
    return (header(nl, corner, iref, "op") + f"Vrst rst 0 {corner.vdd:g}\nVmdd vdd vdd_blk 0\n"
            + f"Einp inp 0 vol='{VIN_CM}'\nEinn inn 0 vol='{VIN_CM}'\n"
            + dut(nl).replace(" rst vdd 0 iref ", " rst vdd_blk 0 iref ")
            + ".control\nset num_threads=1\nop\nlet idd = i(Vmdd) + i(Vmref)\nlet vcm = (v(outp) + v(outn)) / 2\n"
              "let iref = i(Vmref)\nprint idd vcm iref\n"
              "alter Vrst dc = 0\nop\nlet idd_int = i(Vmdd) + i(Vmref)\nlet vcm_int = (v(outp) + v(outn)) / 2\n"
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



def cm_loop_netlist(nl, name: str = "integrator_lb") -> str:
    """A copy of the block's subcircuit with its common-mode feedback loop opened at one wire:
    the gates of the CMFB loads MPC1/MPC2 (forward side) become the extra pin `lbb`, their
    driving node vcmfb (the MPB diode, return side) an extra pin as it is. Nothing else
    changes; the bench closes the loop through a 0 V source (Middlebrook's double injection),
    so the operating point and every load are those of the closed loop."""
    lines, inside, cut = [], False, 0
    for ln in nl.text.splitlines():
        tok = ln.split()
        if ln.startswith(f".subckt {nl.subckt} "):
            inside = True
            ln = ln.replace(f".subckt {nl.subckt} ", f".subckt {name} ") + " vcmfb lbb"
        elif inside and ln.startswith(f".ends {nl.subckt}"):
            inside = False
            ln = f".ends {name}"
        elif inside and tok and tok[0] in ("XMPC1", "XMPC2"):
            if tok[2] != "vcmfb":
                raise ValueError(f"CMFB load gate is not vcmfb: {ln}")
            tok[2] = "lbb"
            ln = " ".join(tok)
            cut += 1
        lines.append(ln)
    if cut != 2:
        raise ValueError("cm_loop_netlist: MPC1/MPC2 not found")
    return "\n".join(lines) + "\n"


def cm_loop_deck(nl, corner, iref, out_file, f_lo=1e4, f_hi=1e11) -> str:
    """Loop gain of the common-mode feedback in the integrating state (rst low, inputs at
    VIN_CM): the loop opened at the MPC gates (cm_loop_netlist) and closed by a 0 V source Vt
    from vcmfb (return, a) to the gates (forward, b); a voltage injection (Vt ac 1) and a current
    injection (It ac 1 into b). T = (Tv·Ti − 1)/(Tv + Ti + 2) with Tv = −v(a)/v(b) and
    Ti = i(Vt)/(1 − i(Vt)) (Middlebrook), positive at low frequency for negative feedback.
    Writes f, Tv's and Ti's parts."""
    return (header(nl, corner, iref, "CM loop gain") + cm_loop_netlist(nl) + "Vrst rst 0 0\n"
            + f"Einp inp 0 vol='{VIN_CM}'\nEinn inn 0 vol='{VIN_CM}'\n"
            + "X1 inp inn outp outn rst vdd 0 iref lba lbb integrator_lb\n"
            + "Vt lbb lba dc 0 ac 1\nIt 0 lbb dc 0 ac 0\n"
            + ".control\nset num_threads=1\n"
              f"ac dec 20 {f_lo:g} {f_hi:g}\nlet tv = -v(lba)/v(lbb)\n"
              f"alter Vt ac = 0\nalter It ac = 1\nac dec 20 {f_lo:g} {f_hi:g}\n"
              "let ti = i(Vt)/(1 - i(Vt))\nlet tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)\n"
              f"wrdata {out_file} tl\n.endc\n.end\n")
