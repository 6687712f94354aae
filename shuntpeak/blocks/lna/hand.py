"""The reference paper's hand analysis, coded (Khavari et al., *A Broadband Low Power CMOS LNA for 3.1–10.6 GHz UWB Receivers*).

Gain: buffer (1)–(2), middle stage (3), peaking network (4), pi-section (5), first stage and
input impedance (6)–(9). Noise: induced gate, drain and feedback-resistor PSDs (10)–(12),
input referral (13)–(18), correlation (19)–(24), NF and NF_min (25)–(33).

Every small-signal parameter comes from an ngspice operating point of the PSP devices
(shuntpeak.opinfo), and every passive value from the sizing and the spiral models
(series L and R at the frequency of interest). Where our circuit has an element that the
paper's expression leaves out (the DC blocks Cc2 and Co, the bias resistors Rb1 and Rb2),
the expression is extended with it and the extension is named in the code.
"""
from __future__ import annotations

import math

import numpy as np

K_B = 1.380649e-23


def par(*z):
    """Parallel combination of impedances."""
    return 1 / sum(1 / np.asarray(x, complex) for x in z)


class Hand:
    def __init__(self, op: dict, sizing: dict, spirals: dict, res_values: dict, temp_c: float = 27.0):
        self.d = op["dev"]
        self.s = sizing
        self.sp = spirals
        self.R = res_values          # ohm, the kit resistor values as drawn
        self.C = sizing["cap"]
        self.T = temp_c + 273.15

    # spiral series impedance (L and skin-effect R) at ω
    def zl(self, name, w):
        sp = self.sp[name]
        f = w / (2 * math.pi)
        return sp.R_ac(f) + 1j * w * sp.L()

    def cg(self, m):
        d = self.d[m]
        return d["cgs"] + d["cgb"] + d["cgsol"]

    # ---- (1)-(2) buffer -------------------------------------------------------------
    def z_load_out(self, w):
        """Z_L: 50 Ω (through the output DC block Co — our extension) ‖ r_ds4 ‖ Z_bias."""
        d4, d5 = self.d["M4"], self.d["M5"]
        zbias = par(1 / (1j * w * (d5["cgdol"] + d5["cjd"])), 1 / d5["gds"])
        return par(50 + 1 / (1j * w * self.C["Co"]), 1 / d4["gds"], zbias)

    def vo_vg4(self, w):
        """eq. (2), v_o taken at the 50 Ω load (after Co). Extension: M4's bulk is at ground,
        so its source sees the body transconductance g_mb4 as a conductance in parallel
        with Z_L (eq. 2 leaves it out; it costs ≈ 1 dB here)."""
        d4 = self.d["M4"]
        ZL = par(self.z_load_out(w), 1 / d4["gmb"])
        y = d4["gm"] + 1j * w * self.cg("M4")
        a = ZL * y / (ZL * y + 1)
        return a * 50 / (50 + 1 / (1j * w * self.C["Co"]))

    def z_out(self, w):
        """eq. (1)."""
        d4, d5 = self.d["M4"], self.d["M5"]
        zbias = par(1 / (1j * w * (d5["cgdol"] + d5["cjd"])), 1 / d5["gds"])
        return 1 / (d4["gm"] + 1j * w * self.cg("M4") + 1 / zbias)

    # ---- (3) middle stage -----------------------------------------------------------
    def z_in_sf(self, w):
        """Gate impedance of the follower: Z_L − j(1 + Z_L·g_m4)/(ω·C_g4), as in eq. (3)."""
        ZL = self.z_load_out(w)
        return ZL - 1j * (1 + ZL * self.d["M4"]["gm"]) / (w * self.cg("M4"))

    def vg4_vg3(self, w):
        """eq. (3): −g_m3·R_d2·Z/(R_d2 + jωL4 + Z), Z the follower's gate impedance; extended
        with Cc2 in series with L4 and Rb2 across the gate (both in our circuit)."""
        zg = par(self.z_in_sf(w), self.R["Rb2"])
        # extension: M4's gate-drain capacitance goes to VDD, an AC ground, in parallel
        d4 = self.d["M4"]
        zg = par(zg, 1 / (1j * w * (d4["cgd"] + d4["cgdol"])))
        d3 = self.d["M3"]
        rd = par(self.R["Rd2"], 1 / d3["gds"])
        # extension: M3's drain capacitance and L4's oxide capacitance load d3
        cd3 = d3["cjd"] + d3["cgdol"] + d3["cgd"] + self.cox2("L4")
        rd = par(rd, 1 / (1j * w * cd3))
        zser = self.zl("L4", w) + 1 / (1j * w * self.C["Cc2"])
        return -self.d["M3"]["gm"] * rd * zg / (rd + zser + zg)

    # ---- (4) peaking network --------------------------------------------------------
    def vd3_vg3(self, w):
        """M3's own voltage gain into its drain load (Rd2 ‖ r_ds3 ‖ C_d3 ‖ the L4 branch)."""
        d3 = self.d["M3"]
        zg = par(self.z_in_sf(w), self.R["Rb2"])
        zser = self.zl("L4", w) + 1 / (1j * w * self.C["Cc2"])
        cd3 = d3["cjd"] + d3["cgdol"] + d3["cgd"] + self.cox2("L4")
        return -d3["gm"] * par(self.R["Rd2"], 1 / d3["gds"], 1 / (1j * w * cd3), zser + zg)

    def cg3(self, w):
        """C_g3 = C_gs3 + C_gb3 + (1 + A)·C_gd3 (Miller). The paper takes A as a fixed gain;
        here (extension) A = |v_d3/v_g3| at ω, which falls across the band."""
        d3 = self.d["M3"]
        A = abs(self.vd3_vg3(w))
        return self.cg("M3") + (1 + A) * (d3["cgd"] + d3["cgdol"])

    def y_g3(self, w):
        """M3's gate admittance with the Miller term kept complex (extension):
        jω(C_gs3 + C_gb3) + jω·C_gd3·(1 − v_d3/v_g3). Across the band v_d3/v_g3 is not a real
        −A: its phase lag (the drain's capacitance, the L4 branch) gives jω·C_gd3·(−A) a real,
        positive part, a conductance at the gate that damps the T-section's resonance, which a
        capacitance (cg3) cannot carry."""
        d3 = self.d["M3"]
        return 1j * w * (self.cg("M3") + (d3["cgd"] + d3["cgdol"]) * (1 - self.vd3_vg3(w)))

    def vg3_vd2_paper(self, w):
        """eq. (4) exactly as printed (lossless inductors)."""
        L1, L2, L3 = (self.sp[n].L() for n in ("L1", "L2", "L3"))
        Rd1, C = self.R["Rd1"], self.cg3(w)
        num = Rd1 + 1j * w * L1
        den = Rd1 * (1 - w ** 2 * C * (L2 + L3)) + 1j * w * (L2 + L1 - w ** 2 * C * (L1 * L2 + L2 * L3 + L1 * L3))
        return num / den

    def cox2(self, name):
        """Half the oxide capacitance of a spiral (its shunt element at each port)."""
        return self.sp[name].elements()["Cox"] / 2

    def vg3_vd2(self, w):
        """The T-section itself: d2 –L2– t1 –L3– g3 with C_g3 at g3, lossy spirals, and (our
        extension) each spiral's half oxide capacitance at t1 and g3: the T's shunt arm."""
        # M3's gate resistance (PSP rg, one-side contacted fingers) damps the resonance, and so
        # does the resistive part of M3's Miller admittance (y_g3: complex drain gain)
        zc = self.d["M3"]["rg"] + 1 / (self.y_g3(w) + 1j * w * self.cox2("L3"))
        zt = 1 / (1j * w * (self.cox2("L2") + self.cox2("L3")))
        z3 = self.zl("L3", w) + zc
        zt3 = par(zt, z3)
        return zt3 / (zt3 + self.zl("L2", w)) * zc / z3

    # ---- (5) pi-section -------------------------------------------------------------
    def cd1(self):
        d1 = self.d["M1"]
        return d1["cjd"] + d1["cgdol"] + d1["cgd"]

    def cs2(self):
        d2 = self.d["M2"]
        return d2["cgs"] + d2["cgsol"] + d2["cjs"]

    def is2_id1(self, w):
        """eq. (5)."""
        Cd1, Cs2 = self.cd1(), self.cs2()
        Lds = self.sp["Lds"].L()
        gm2 = self.d["M2"]["gm"] + self.d["M2"]["gmb"]
        cser = Cd1 * Cs2 / (Cd1 + Cs2)
        num = (1j * w * Cs2 + gm2) / (Cd1 + Cs2)
        den = 1j * w * (1 - w ** 2 * Lds * cser) + gm2 / (Cd1 + Cs2) * (1 - w ** 2 * Lds * Cd1)
        return num / den

    # ---- (6)-(9) first stage and input ------------------------------------------------
    def z_d2(self, w):
        """Load at the cascode output: (Rd1 + jωL1) ‖ T-section into C_g3 ‖ r_o of the cascode."""
        zc = 1 / (1j * w * self.cg3(w))
        d2 = self.d["M2"]
        cd2 = d2["cgdol"] + d2["cjd"] + d2["cgd"]
        return par(self.R["Rd1"] + self.zl("L1", w), self.zl("L2", w) + self.zl("L3", w) + zc,
                   1 / (1j * w * cd2))

    def z_d2_loaded(self, w):
        """Z_d2, and (extension) the feedback branches seen from d2: R_F1 and R_F2 + 1/jωC_F2
        return to g1, which for |A_vc| ≫ 1 is a virtual AC ground from d2's side."""
        return par(self.z_d2(w), self.R["RF1"], self.R["RF2"] + 1 / (1j * w * self.C["CF2"]))

    def avc(self, w):
        """A_vc = v_d2/v_g1 through the cascode, used in Z_F2 = R_F2/(1 − A_vc)."""
        return -self.d["M1"]["gm"] * self.is2_id1(w) * self.z_d2_loaded(w)

    def z_f2(self, w):
        return (self.R["RF2"] + 1 / (1j * w * self.C["CF2"])) / (1 - self.avc(w))

    def z_x(self, w):
        """eq. (7), simplified form: 1/(jω(C_gb1 + C_gs1)) ‖ R_F1/(1 + g_m1/g_m2).

        R_F1/(1 + g_m1/g_m2) is the Miller-divided R_F1 of a resistor returned to M1's own
        drain (gain −g_m1/g_m2). Our RF1 returns from the cascode output, as the specification draws it,
        so here (extension) the Miller factor is (1 − A_vc), the treatment eq. (6) gives R_F2."""
        rf1 = self.R["RF1"] / (1 - self.avc(w))
        return par(1 / (1j * w * self.cg("M1")), rf1)

    def z_in(self, w):
        """eq. (8), with Cc1 in series and Rb1 (to the bias diode) across the gate."""
        zg = par(self.z_f2(w), self.z_x(w), self.R["Rb1"] + 1 / self.d["Mb"]["gm"])
        return 1 / (1j * w * self.C["Cc1"]) + self.zl("Lg", w) + zg

    def id1_vin(self, w, Rs=50.0):
        """eq. (6), v_in the source EMF behind Rs."""
        zp = par(self.z_x(w), self.z_f2(w), self.R["Rb1"] + 1 / self.d["Mb"]["gm"])
        zs = Rs + self.zl("Lg", w) + 1 / (1j * w * self.C["Cc1"])
        return self.d["M1"]["gm"] * zp / (zp + zs)

    def vd2_vin(self, w):
        """v_d2 = −i_d1·(i_s2/i_d1)·Z_d2, with Z_d2 loaded by the feedback branches (extension)."""
        return -self.id1_vin(w) * self.is2_id1(w) * self.z_d2_loaded(w)

    def q_in(self, w, Rs=50.0):
        """eq. (9)."""
        d1, d2 = self.d["M1"], self.d["M2"]
        zf2 = self.z_f2(w)
        rp = par(np.real(zf2), self.R["RF1"] / (1 + d1["gm"] / d2["gm"]))
        return w * self.sp["Lg"].L() / (Rs + rp / ((rp * (np.imag(zf2) + w * self.cg("M1"))) ** 2 + 1))

    # ---- (10)-(33) noise of the first stage ---------------------------------------------
    def noise_params(self, w):
        """γ, α, δ, χ, |c| from the device: S_id = 4kTγg_d0 is PSP's sid; α = g_m/g_d0 with
        g_d0 taken as g_m + g_ds·(1 + V_ds/V_dsat)≈ g_m/0.8 for short channels; δ = 2γ (van der
        Ziel), |c| = 0.395 (paper, [19])."""
        d1 = self.d["M1"]
        alpha = 0.8
        gd0 = d1["gm"] / alpha
        gamma = d1["sid"] / (4 * K_B * self.T * gd0)
        delta = 2 * gamma
        chi = math.sqrt(delta / (5 * gamma))
        return {"gamma": gamma, "alpha": alpha, "delta": delta, "chi": chi, "c": 0.395, "gd0": gd0}

    def g_f(self, w):
        """G_F: the feedback conductance, 1/R_F1 + Re(1/Z_F2) (both feedback paths)."""
        return 1 / self.R["RF1"] + np.real(1 / ((self.R["RF2"] + 1 / (1j * w * self.C["CF2"]))))

    def nf_first_stage(self, w, Rs=50.0):
        """eqs. (17), (18), (21)–(25), (26)–(27), (30)–(32), (33): returns NF, NF_min (linear),
        R_opt, X_opt, G_n, R_u, Z_c."""
        n = self.noise_params(w)
        gm = self.d["M1"]["gm"]
        wt = 2 * math.pi * self.d["M1"]["fug"]
        g, a, chi, c = n["gamma"], n["alpha"], n["chi"], n["c"]
        GF = self.g_f(w)
        k2 = (1 + chi ** 2 * a ** 2 + 2 * c * a * chi)
        Sin = GF + g / a * (w / wt) ** 2 * gm * k2                      # (17), /4kT
        Sen = (1 / (a * gm)) * (a / (gm / GF) + g)                      # (18), /4kT, R_F = 1/G_F
        Rc = (GF / gm) / Sin                                            # (21)
        Xc = -((w / wt) * g / a * gm * (c * a * chi + 1)) / Sin         # (22)
        Gn = Sin                                                        # (24)
        Ru = Sen - Gn * (Rc ** 2 + Xc ** 2)                             # (23): S_en − |Z_c|²·S_in
        Ru = max(Ru, 0.0)
        Ropt = math.sqrt(Ru / Gn + Rc ** 2)                             # (26)
        Xopt = -Xc                                                      # (27)
        # source seen by the gate: Rs plus the spiral's loss, and ωLg + DC-block reactance
        zlg = self.zl("Lg", w)
        Xs = np.imag(zlg) - 1 / (w * self.C["Cc1"])
        Rs_eff = Rs + np.real(zlg)
        F = 1 + (Ru + Gn * ((Rc + Rs_eff) ** 2 + (Xc + Xs) ** 2)) / Rs          # (25)
        B1 = g / (a * gm) * (1 + (w / wt) ** 2 * k2)                    # (31)
        B2 = (w / wt) ** 2 * g ** 2 * chi ** 2 * (1 - c ** 2)            # (32)
        Fmin = 1 + 2 * math.sqrt(GF * B1 + B2)                          # (30)
        F33 = Fmin + Gn / Rs * ((Rs - Ropt) ** 2 + (Xs - Xopt) ** 2)     # (33) as printed (no extra 1)
        return {"F": F, "Fmin": Fmin, "F33": F33, "Ropt": Ropt, "Xopt": Xopt, "Gn": Gn, "Ru": Ru,
                "Zc": Rc + 1j * Xc, **n}
