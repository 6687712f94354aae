"""Coded hand analysis of the integrate-and-dump on the PSP operating point of its devices.

One op in the integrating state (rst low) gives gm, gmb, gds and capacitances; the rest is:

* Bias: I_MND = iref·W_MND/W_MB; the MCD/MBI branch I_V = I_MND·W_MPV/W_MPD; input devices
  I_MI = I_V·W_MI/W_MBI (same L); PMOS fixed part I_PF = I_MND·W_MPF/W_MPD; CMFB tails
  iref·W_MT/W_MB; current = iref + 2·I_MI + I_MND + I_V + 2·I_MT + VDD/(Rr1+Rr3).
* Window gain: A_I = G_i·T, G_i = gm_MI·Cac/(Cac + c_gg,MI) / C_out, C_out = Cint + the drain,
  gate and junction capacitances on an output (MPF, MPC, MC, MS, the dump switch), each from the
  admittances of a copy of the device at its operating voltages (squarer.hand.device_caps).
* Leak: g_out = gds_MPF + gds_MPC + gds_MC·gds_MI/(gm_MC + gmb_MC); τ = C_out/g_out; droop over
  the hold 1 − exp(−hold/τ).
* Transconductor lag: pole at the cascode source dp, τ_d = C_dp/(gm_MC + gmb_MC),
  C_dp = c_dd,MI + c_ss,MC; a rectangular pulse ending t_e before the window end delivers
  all but (τ_d/PW)·(exp(−t_e/τ_d) − exp(−(t_e+PW)/τ_d)) of its charge in time.
* Input-referred noise: white 2·4kTγ/gm_MI·(1 + (gm_MPF + gm_MPC)/gm_MI) (γ = 2/3), over the
  window e²/(2T); plus the coupling resistors' kT/Cac on each side (2kT/Cac differential).
* Reset kT/C: √(2kT/C_out). Offset (input-referred): the input pair only (the Monte Carlo
  breakdown in the report finds it ≈ 85 % of the variance); per device the kit's mismatch
  model draws ΔVT (σ 3.9 mV/√(W·L·m) in µm), a mobility factor (σ 0.5 %/√(W·L·m)) and ΔL
  (σ 2 nm per instance, not averaged over m); as gate voltage: ΔVT, (I/gm)·Δμ/μ, (I/gm)·ΔL/L
  (I ∝ 1/L, an upper bound at L = 0.26 µm); √2 for the pair.
"""
from __future__ import annotations

import math
from pathlib import Path

from ... import pdk, spice, system
from ..squarer.hand import device_caps
from . import bench as b

K_B = 1.380649e-23
GAMMA = 2.0 / 3.0
NDEV = ("mi1", "mc1", "ms1", "mrn")
PDEV = ("mpf1", "mpc1", "mrp")
PARAMS = ("gm", "gmb", "gds", "ids", "cgg", "cgs", "cgd", "cdd", "cjd", "cjs", "csb", "cdb")


def op_deck(nl, corner, iref) -> str:
    lines = [f"print @n.x1.x{d}.nsg13_lv_nmos[{p}]" for d in NDEV for p in PARAMS]
    lines += [f"print @n.x1.x{d}.nsg13_lv_pmos[{p}]" for d in PDEV for p in PARAMS]
    return (b.header(nl, corner, iref, "hand op") + "Vrst rst 0 0\n"
            + f"Einp inp 0 vol='{b.VIN_CM}'\nEinn inn 0 vol='{b.VIN_CM}'\n" + b.dut(nl)
            + ".control\nset num_threads=1\nop\nprint v(outp) v(x1.dp) v(x1.gp) v(x1.vcas) v(x1.vbp) "
              "v(x1.vcmfb) v(x1.ct1) v(x1.vref) v(x1.rstb)\nlet iref_a = i(Vmref)\nprint iref_a\n" + "\n".join(lines)
            + "\nalter Vrst dc = 1.2\nop\nlet gon_n = @n.x1.xmrn.nsg13_lv_nmos[gds]\n"
              "let gon_p = @n.x1.xmrp.nsg13_lv_pmos[gds]\nprint gon_n gon_p\n.endc\n.end\n")


def analyse(nl, corner: pdk.Corner = pdk.TT, out: Path | None = None) -> dict:
    out = Path(out or spice.BUILD / "integrator" / "hand" / corner.name)
    spice.run(op_deck(nl, corner, b.BIAS_CELL), out, "op")
    v = spice.read_meas(out / "op.log")
    iref = v["iref_a"]          # the bias cell's iint at this corner, as the benches see it

    def g(d, p):
        kind = "pmos" if d in PDEV else "nmos"
        return abs(v.get(f"@n.x1.x{d}.nsg13_lv_{kind}[{p}]", float("nan")))
    s = nl.sizing
    m = nl.geometry["mos"]
    W = lambda k: m[k]["w"]
    R = lambda k: s["res"][k]["R"]
    sysd = system.spec()
    T, hold = sysd["timing"]["window_s"], sysd["timing"]["hold_s"]
    i_nd = iref * W("MND") / W("MB")
    i_st = i_nd * W("MPV") / W("MPD")
    i_mi = i_st * W("MI") / W("MBI")
    i_pf = i_nd * W("MPF") / W("MPD")
    i_mt = iref * W("MT") / W("MB")
    idd = iref + 2 * i_mi + i_nd + i_st + 2 * i_mt + corner.vdd / (R("Rr1") + R("Rr3"))
    gm_i = g("mi1", "gm")
    cac = s["cap"]["Cac"]
    # device capacitances on an output and at the cascode node, from each device's admittances
    vo, vdp, vdd = v["v(outp)"], v["v(x1.dp)"], corner.vdd
    caps = lambda key, kind, vg, vd, vs, vb, tag: device_caps(
        corner, kind, m[key]["w"], m[key]["l"], m[key]["ng"], vg, vd, vs, vb, out / f"c_{tag}")
    c_pf = caps("MPF", "p", v["v(x1.vbp)"], vo, vdd, vdd, "mpf")
    c_pc = caps("MPC", "p", v["v(x1.vcmfb)"], vo, vdd, vdd, "mpc")
    c_mc = caps("MC", "n", v["v(x1.vcas)"], vo, vdp, 0.0, "mc")
    c_ms = caps("MS", "n", vo, v["v(x1.vref)"], v["v(x1.ct1)"], 0.0, "ms")
    c_rn = caps("MRN", "n", 0.0, vo, vo, 0.0, "mrn")
    c_rp = caps("MRP", "p", vdd, vo, vo, v["v(x1.vref)"], "mrp")      # its n-well at vref
    c_mi = caps("MI", "n", v["v(x1.gp)"], vdp, 0.0, 0.0, "mi")
    # switch: both of its terminals sit on the outputs; count its drain and source once each side
    c_par = c_pf["cdd"] + c_pc["cdd"] + c_mc["cdd"] + c_ms["cgg"] + c_rn["cdd"] + c_rp["cdd"]
    c_out = s["cap"]["Cint"] + c_par
    div = cac / (cac + c_mi["cgg"])
    a_i = gm_i * div / c_out * T
    gm_c = g("mc1", "gm") + g("mc1", "gmb")
    g_out = g("mpf1", "gds") + g("mpc1", "gds") + g("mc1", "gds") * g("mi1", "gds") / gm_c
    tau = c_out / g_out
    c_dp = c_mi["cdd"] + c_mc["css"]
    tau_d = c_dp / gm_c
    t_e = T - (T / 2 + sysd["timing"]["sync_uncertainty_s"] + b.PW / 2)
    lost = tau_d / b.PW * (math.exp(-t_e / tau_d) - math.exp(-(t_e + b.PW) / tau_d))
    # the centred pulse loses the same way, less: the row compares late to centred
    t_c = T - (T / 2 + b.PW / 2)
    lost_c = tau_d / b.PW * (math.exp(-t_c / tau_d) - math.exp(-(t_c + b.PW) / tau_d))
    kt = K_B * (corner.temp + 273.15)
    e2 = 2 * 4 * kt * GAMMA / gm_i * (1 + (g("mpf1", "gm") + g("mpc1", "gm")) / gm_i)
    noise = math.sqrt(e2 / (2 * T) + 2 * kt / cac)
    ktc = math.sqrt(2 * kt / c_out)
    mi = m["MI"]
    wl = mi["w"] * mi["l"]                         # W·L·m in µm² (w is the total width)
    i_gm = g("mi1", "ids") / gm_i                  # I/gm of an input device (V)
    sig_vt, sig_mu, sig_l = 3.9e-3 / math.sqrt(wl), 0.005 / math.sqrt(wl), 2e-3 / mi["l"]
    sig_in = math.sqrt(2) * math.sqrt(sig_vt ** 2 + (i_gm * sig_mu) ** 2 + (i_gm * sig_l) ** 2)
    r_on = 1 / (v.get("gon_n", 0) + abs(v.get("gon_p", 0)))
    tau_dump = r_on * c_out / 2
    return {"corner": corner.name, "idd_ma": idd * 1e3, "i_mi_ua": i_mi * 1e6, "i_pf_ua": i_pf * 1e6,
            "gm_mi_ms": gm_i * 1e3, "c_par_ff": c_par * 1e15, "c_int_ff": c_out * 1e15,
            "window_gain": a_i, "g_out_us": g_out * 1e6, "leak_tau_ns": tau * 1e9,
            "droop_pct": 100 * (1 - math.exp(-hold / tau)), "tau_d_ps": tau_d * 1e12,
            "capture_pct": 100 * (1 - lost) / (1 - lost_c), "noise_in_uv": noise * 1e6,
            "ktc_uv": ktc * 1e6, "offset_sigma_mv": sig_in * 1e3,
            "offset_vt_mv": math.sqrt(2) * sig_vt * 1e3, "r_on": r_on,
            "dump_tau_ps": tau_dump * 1e12, "vcm_out": v.get("v(outp)", float("nan"))}
