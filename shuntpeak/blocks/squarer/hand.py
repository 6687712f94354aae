"""Coded hand analysis of the squarer, on the PSP operating point of its devices.

The device values (gm, gmb, gds, capacitances, and the curvature dgm/dVgs of a core device from a
±5 mV step of a copy of it at the same VGS/VDS/VSB) come from one ngspice op; everything else is
the small-signal algebra below. report.py sets these numbers beside the simulated rows.

* Bias: the tails mirror iref by width (same L): I_T1 = iref·W_T1/W_MB, I_TS = iref·W_TS/W_MB,
  times (1 + λ·V_DS)/(1 + λ·V_DS,MB) with λ = gds/I_D of the diode MB (≈ 1/V at L = 0.13 µm,
  mostly DIBL): the tails sit 0.25-0.35 V below the diode's V_DS, which costs 15-20 % of the
  ratio (the simulated tails: MT1 −17 %, MTS −7 % at tt; one λ is the hand model's limit).
* Balun, per side: a_s(f) = (gm1/2)·|Z_d|, Z_d = (RL1 ∥ Rcm ∥ 1/gds1) ∥ 1/(jωC_d); the common-mode
  sense node is a virtual ground for the differential signal, so Rcm loads each output.
  C_d = cdd(M1) + cgg(MS) (the pair's source node is an AC ground for the differential drive).
  The input coupling divides by Cin/(Cin + cgg(M1)).
* Source-coupled squarer: with a constant tail current, f(Vg+v−Vs) + f(Vg−v−Vs) = I_T gives
  ΔVs = f''·<v²>/(2·(gm+gmb)); for a sine of amplitude a_s·A, <v²> = a_s²A²/2, so
  K(f) = a_s(f)²·(dgm/dV)/(4·(gm + gmb)).
* Output: R_out = 1/(2(gm+gmb)) ∥ 1/gds_T; C_out = 2(cgs + csb)(MS) + cdd(MTS);
  envelope bandwidth 1/(2π R_out C_out).
* Output noise: each pair 2·4kTγ·gm (devices) + 4kTγ·gm_T (tail), divided by (2(gm+gmb))²; two
  pairs; plus the CM-sense node (4kT·Rcm/2) through the reference pair's follower gain
  gm/(gm+gmb). γ = 2/3 (a hand assumption). Window σ = e·√(1/(2T)).
* Front noise, input-referred: 2·4kTγ/gm1 + 2·4kT/(gm1²·R_eff) (pair and loads).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ... import pdk, spice, system
from . import bench as b

K_B = 1.380649e-23
GAMMA = 2.0 / 3.0
DEVICES = ("m1a", "msa", "mts", "mt1", "mb")
PARAMS = ("gm", "gmb", "gds", "ids", "cgg", "cgs", "cgd", "cdd", "cjs", "cjd", "csb", "vth")


def op_deck(nl, corner, iref) -> str:
    lines = [f"print @n.x1.x{d}.nsg13_lv_nmos[{p}]" for d in DEVICES for p in PARAMS]
    return (b.header(nl, corner, iref, "hand op") + "Vs in 0 dc 0\n" + b.dut(nl)
            + ".control\nset num_threads=1\nop\n"
            + "print v(x1.d1a) v(outn) v(x1.t1) v(iref) v(x1.g1a)\nlet iref_a = i(Vmref)\nprint iref_a\n"
            + "\n".join(lines) + "\n.endc\n.end\n")


def curvature_deck(corner, w, l, ng, vg, vd, vs, dv=5e-3) -> str:
    """gm of a copy of the core device at gate voltage vg-dv, vg, vg+dv (same VD, VS, bulk 0)."""
    wf = w / ng
    out = []
    for k, v in enumerate((vg - dv, vg, vg + dv)):
        out.append(f"alter vg dc={v:.6f}\nop\nlet g{k} = @n.xm.nsg13_lv_nmos[gm]\nprint g{k}")
    return (f"* core device curvature\n{corner.lib_lines()}\n"
            f"Vd d 0 {vd:.6f}\nVg g 0 {vg:.6f}\nVs s 0 {vs:.6f}\n"
            f"XM d g s 0 sg13_lv_nmos w={wf:.4g}u l={l:g}u ng=1 m={ng} rfmode=1\n"
            ".control\nset num_threads=1\n" + "\n".join(out) + "\n.endc\n.end\n")


def device_caps(corner, kind, w, l, ng, vg, vd, vs, vb, out: Path, rf=False, f=1e9) -> dict:
    """Small-signal capacitances of a copy of a device at its operating voltages, from its
    admittances at f (three ac runs, one terminal driven at a time):
    c_gg = Im(Y_gg)/ω, c_dd = Im(Y_dd)/ω, c_ss = Im(Y_ss)/ω (all other terminals AC-grounded)."""
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    wf = w / ng
    runs = []
    for term in ("g", "d", "s"):
        runs.append(f"alter V{term} ac = 1\nac lin 1 {f:g} {f:g}\n"
                    f"let c_{term} = imag(-i(V{term})) / (2*pi*{f:g})\nprint c_{term}\n"
                    f"alter V{term} ac = 0\n")
    deck = (f"* device capacitances\n{corner.lib_lines()}\n"
            f"Vd d 0 dc {vd:.6f} ac 0\nVg g 0 dc {vg:.6f} ac 0\nVs s 0 dc {vs:.6f} ac 0\nVb b 0 {vb:.6f}\n"
            f"XM d g s b {model} w={wf:.4g}u l={l:g}u ng=1 m={ng}{' rfmode=1' if rf else ''}\n"
            ".control\nset num_threads=1\nop\n" + "".join(runs) + ".endc\n.end\n")
    spice.run(deck, out, "caps")
    v = spice.read_meas(Path(out) / "caps.log")
    return {"cgg": v["c_g"], "cdd": v["c_d"], "css": v["c_s"]}


def _get(vals, d, p):
    return vals.get(f"@n.x1.x{d}.nsg13_lv_nmos[{p}]", float("nan"))


def analyse(nl, corner: pdk.Corner = pdk.TT, out: Path | None = None) -> dict:
    out = Path(out or spice.BUILD / "squarer" / "hand" / corner.name)
    spice.run(op_deck(nl, corner, b.BIAS_CELL), out / "op", "op")
    v = spice.read_meas(out / "op" / "op.log")
    iref = v["iref_a"]          # the bias cell's isq at this corner, as the benches see it
    m = nl.geometry["mos"]
    g = lambda d, p: _get(v, d, p)
    vd1, vs = v.get("v(x1.d1a)"), v.get("v(outn)")
    ms = m["MS"]
    spice.run(curvature_deck(corner, ms["w"], ms["l"], ms["ng"], vd1, corner.vdd, vs),
              out / "curv", "curv")
    m1 = m["M1"]
    c_m1 = device_caps(corner, "n", m1["w"], m1["l"], m1["ng"], v["v(x1.g1a)"], vd1, v["v(x1.t1)"], 0.0,
                       out / "c_m1", rf=True)
    c_ms = device_caps(corner, "n", ms["w"], ms["l"], ms["ng"], vd1, corner.vdd, vs, 0.0, out / "c_ms", rf=True)
    mt = m["MTS"]
    c_mt = device_caps(corner, "n", mt["w"], mt["l"], mt["ng"], v["v(iref)"], vs, 0.0, 0.0, out / "c_mt")
    cv = spice.read_meas(out / "curv" / "curv.log")
    dv = 5e-3
    gm_s, gmb_s = g("msa", "gm"), g("msa", "gmb")
    d2 = (cv["g2"] - cv["g0"]) / (2 * dv)
    s = nl.sizing
    R = lambda k: s["res"][k]["R"]
    # bias
    W = lambda k: m[k]["w"]
    # mirror by width, corrected for the tails' lower V_DS with the diode's own λ = gds/I_D
    # (one λ for the mirror, taken where the diode is surely saturated):
    # I = n·iref·(1 + λ·V_DS)/(1 + λ·V_DS,MB)
    vds_b, lam = v["v(iref)"], g("mb", "gds") / g("mb", "ids")
    clm = lambda vds: (1 + lam * vds) / (1 + lam * vds_b)  # noqa: E731
    i_t1 = iref * W("MT1") / W("MB") * clm(v["v(x1.t1)"])
    i_ts = iref * W("MTS") / W("MB") * clm(v["v(outn)"])
    i_div = (corner.vdd - v["v(x1.g1a)"]) / R("Rtop")   # the vb1 string: Rtop from vdd into the MR diode + Rbot (g1a sits at vb1 in DC)
    idd = iref + i_t1 + 2 * i_ts + i_div
    # balun
    gm1, gds1 = g("m1a", "gm"), g("m1a", "gds")
    r_eff = 1 / (1 / R("RL1") + 1 / R("Rcm") + gds1)
    c_d = c_m1["cdd"] + c_ms["cgg"]
    cin = s["cap"]["Cin"]
    div_in = cin / (cin + c_m1["cgg"])
    f = np.linspace(3.1e9, 10.6e9, 76)
    zd = np.abs(1 / (1 / r_eff + 2j * np.pi * f * c_d))
    a_s = div_in * gm1 / 2 * zd
    k_f = a_s ** 2 * d2 / (4 * (gm_s + gmb_s))
    kf = lambda x: float(np.interp(x, f, k_f))
    k3, k7, k10 = kf(3.1e9), kf(7e9), kf(10.6e9)
    # output node
    gm_t, gds_t = g("mts", "gm"), g("mts", "gds")
    r_out = 1 / (2 * (gm_s + gmb_s) + gds_t)
    c_out = 2 * c_ms["css"] + c_mt["cdd"]
    f_env = 1 / (2 * math.pi * r_out * c_out)
    # noise
    T = corner.temp + 273.15
    kt4 = 4 * K_B * T
    pair = (2 * kt4 * GAMMA * gm_s + kt4 * GAMMA * gm_t) / (2 * (gm_s + gmb_s)) ** 2
    cm = kt4 * R("Rcm") / 2 * (gm_s / (gm_s + gmb_s)) ** 2
    e_out = math.sqrt(2 * pair + cm)
    win = e_out * math.sqrt(1 / (2 * system.spec()["timing"]["window_s"]))
    e_front = math.sqrt(2 * kt4 * GAMMA / gm1 + 2 * kt4 / (gm1 ** 2 * r_eff)) / div_in
    return {
        "corner": corner.name, "idd_ma": idd * 1e3, "i_t1_ma": i_t1 * 1e3, "i_ts_ma": i_ts * 1e3,
        "gm1_ms": gm1 * 1e3, "r_eff": r_eff, "c_d_ff": c_d * 1e15, "a_s_3g1": float(a_s[0]),
        "a_s_10g6": float(a_s[-1]), "gm_s_ms": gm_s * 1e3, "gmb_s_ms": gmb_s * 1e3,
        "d2_ma_v2": d2 * 1e3, "k_3g1": k3, "k_7g": k7, "k_10g6": k10,
        "k_eff": (k3 + 2 * k7 + k10) / 4, "r_out": r_out, "c_out_ff": c_out * 1e15,
        "env_bw_ghz": f_env / 1e9, "e_out_nv": e_out * 1e9, "noise_win_uv": win * 1e6,
        "front_noise_nv": e_front * 1e9, "vcm_out": vs, "k_f": k_f.tolist(), "f": f.tolist(),
    }
