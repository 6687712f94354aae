"""Size the comparison LNA (Zhao et al.): hand equations first, then simulation refinement.

    python -m shuntpeak size lna_nc [--start hand|current|PATH] [--method nm|de] [--evals N]
                                    [--corners SET] [--out PATH] [--no-refine]

1. Characterise the unit device (sg13_lv_nmos, wf = 2 um, L = 0.13 um, rfmode=1) in ngspice:
   current density, gm and Cgg per um at the bias the mirrors set (iref into Mb0).
2. Hand sizing from Zhao et al.:
   - eq. (2): CG input resistance R_M1 = (r0 + Z_L)/(1 + gm1 r0) ~ 1/gm1;
   - eqs. (3)-(4): T-match.  Ls resonates with the capacitance at the source node B at the
     band centre f0 = sqrt(3.1*10.6) GHz; Rp = Rs + (w0 Ls)^2/Rs is chosen so that
     Rp || R_M1 = 50 ohm, which frees gm1 from 20 mS (Rs from the smaller root);
     L1 (series) with C_B forms a constant-k half section: L1 = Z0^2 C_B / 2;
   - Sec. 2.2 noise cancelling: the M1 channel noise appears in anti-phase at A (drain) and
     B (source); it cancels at G when gm4 * R_B = gm2 * |Z_A|, R_B = 50 || Rp;
   - Sec. 2.3: Lg-Cg series resonant at f0; the summing node G is LL || RL resonant with C_G
     at f0 with Q = f0/BW; La shunt-peaks R1 with m = 0.4 (La = 0.4 R1^2 C_A);
   - buffer (the paper's design uses one too, 9.6 mW with it): common-source M5 with a drain load
     Ro ~ 60 ohm (|| ro5 -> 50 ohm) shunt-peaked by Lo; series-peaking Lp between the summing node
     and M5's gate, resonant with Cgs5 at 10.6 GHz.
3. Refine with scipy (Nelder-Mead or differential evolution on log-parameters) against the
   project bench (shuntpeak.rfbench, quick sp + noise, tt/27 C; --corners adds guards at the
   extreme corners): a cost that rewards S21 min and penalises S21 below 12.5 dB, NF above
   4.8 dB, S11/S22 above -10 dB, K below 1.05 and supply current above 9.5 mA.
4. Write sizing.yaml.
"""
from __future__ import annotations

import argparse
import copy
import math
import time
from pathlib import Path

import numpy as np
import yaml

from ... import pdk, rfbench, spice
from .netlist import HERE, NAME, SIZING, build, load_sizing

F0 = math.sqrt(3.1e9 * 10.6e9)
W0 = 2 * math.pi * F0
BW = 7.5e9
Z0 = 50.0
IREF = 100e-6
WF, LMIN = 2.0, 0.13

CHAR_DECK = """* unit nmos characterisation
{libs}
Vd d 0 0.4
Vg g 0 dc 0.6 ac 1
XM d g 0 0 sg13_lv_nmos w={wf}u l={l}u ng=1 m=10 rfmode=1
.control
set num_threads=1
dc Vg 0.45 0.9 0.01
let id = -i(Vd)
let gm = deriv(id)
wrdata {out}/dc.txt id gm
ac lin 1 5e9 5e9
let cgg = imag(i(Vg))/(2*pi*frequency)
wrdata {out}/ac.txt cgg
.endc
.end
"""


def characterise(run_dir: Path) -> dict:
    run_dir = Path(run_dir).resolve()
    spice.run(CHAR_DECK.format(libs=pdk.TT.lib_lines(), wf=WF, l=LMIN, out=run_dir), run_dir, "char")
    a = np.loadtxt(run_dir / "dc.txt", ndmin=2)
    vg, idd, gm = a[:, 0], a[:, 1], a[:, 3]
    cgg = abs(np.loadtxt(run_dir / "ac.txt", ndmin=2)[0, 1])
    w = WF * 10
    return {"vg": vg, "id_per_um": idd / w, "gm_per_um": gm / w, "cgg_per_um": cgg / w}


def hand(ch: dict) -> dict:
    """Sizes from the paper's equations (see module docstring); returns a sizing dict."""
    def at_density(j):          # gm/um at current density j (A/um)
        return float(np.interp(j, ch["id_per_um"], ch["gm_per_um"]))
    cg = ch["cgg_per_um"]
    # mirror reference: iref into one 2 um finger -> 50 uA/um, the density of M4 and M6
    j_ref = IREF / WF
    # M1: 1.5 mA at the same density set by its replica; M2 shares it (current reuse)
    I1 = 1.5e-3
    W1 = I1 / j_ref
    gm1 = at_density(j_ref) * W1
    r0 = 10 / gm1                      # paper: gm r0 rarely above 10 in deep submicron
    R1 = 120.0
    R_M1 = (r0 + R1) / (1 + gm1 * r0)  # eq. (2)
    W4 = 4.0e-3 / j_ref                # M4: 4 mA (its noise sets the floor: F > 1 + gamma/(gm4 Rs))
    C_B = cg * W1 * 0.7 + cg * W4      # Cgs1 (+ Csb) and Cgs4 through Cc4
    Ls = 1 / (W0 ** 2 * C_B)           # eq. (3) -> (4): Ls resonates with C_gs at f0
    Rp = 1 / max(1 / Z0 - 1 / R_M1, 1e-4) if R_M1 > Z0 else 1e4
    X = W0 * Ls
    if Rp < 2 * X:     # no real root of Rp = Rs + X^2/Rs: take the limit Rs = X = Rp/2 (smaller Ls)
        X = Rp / 2
        Ls = X / W0
    Rs = (Rp - math.sqrt(max(Rp ** 2 - 4 * X * X, 0.0))) / 2
    L1 = Z0 ** 2 * C_B / 2
    # noise cancelling: gm2 = gm4 R_B / |Z_A|
    gm4 = at_density(j_ref) * W4
    R_B = 1 / (1 / Z0 + 1 / Rp)
    gm2 = gm4 * R_B / R1
    W2 = max(gm2 / at_density(I1 / 60.0), 20.0)    # M2 carries I1
    C_A = cg * W2 + 0.5 * cg * W1
    La = 0.4 * R1 ** 2 * C_A
    Cg = 4 * cg * W2
    Lg = 1 / (W0 ** 2 * Cg)
    # buffer: common source M5 at 4 mA (mirror of Mb0) with drain load Ro + Lo to vdd;
    # Ro ~ 60 ohm (|| ro5) matches 50 ohm, Lo shunt-peaks Ro with the drain capacitance.
    # (A source follower loses ~6 dB into 50 ohm; this stage gains gm5*(Ro || 50).)
    W5 = 4.0e-3 / j_ref
    Ro = 60.0
    Lo = 0.4 * Ro ** 2 * (0.5 * cg * W5)
    Cc5 = 5 * cg * W5
    # series peaking Lp (pi section): M5's gate capacitance behind Lp resonates at the top band edge
    Lp = 1 / ((2 * math.pi * 10.6e9) ** 2 * (cg * W5))
    C_G = cg * (0.4 * W2 + 0.4 * W4) + 50e-15      # drains of M2, M3 and the spiral LL

    LL = 1 / (W0 ** 2 * C_G)
    RL = F0 / (BW * W0 * C_G)
    n = lambda W: max(1, int(round(W / WF)))
    m1 = n(W1)
    mr1 = 2
    return {
        "iref": IREF,
        "mos": {
            "Mb0": {"wf": WF, "l": LMIN, "m": 1}, "Mn1": {"wf": WF, "l": LMIN, "m": 1},
            "Mp0": {"wf": WF, "l": LMIN, "m": 4},
            "Mp1": {"wf": WF, "l": LMIN, "m": int(round(4 * (I1 * mr1 / m1) / IREF))},
            "Mr1": {"wf": WF, "l": LMIN, "m": mr1},
            "M1": {"wf": WF, "l": LMIN, "m": m1}, "M2": {"wf": WF, "l": LMIN, "m": n(W2)},
            "M3": {"wf": WF, "l": LMIN, "m": n(W4)}, "M4": {"wf": WF, "l": LMIN, "m": n(W4)},
            "M5": {"wf": WF, "l": LMIN, "m": n(W5)}},
        "buffer": "cs",
        "res": {"Rs": round(Rs, 2), "Rr1": round(Rs * m1 / mr1, 1), "R1": R1, "RL": round(RL, 1),
                "Rf2": 10e3, "Rb1": 5e3, "Rb4": 5e3, "Ro": Ro, "Rb5": 5e3},
        "cap": {"Cbr": 1e-12, "Cb1": 4e-12, "Cin": 2e-12, "Cd": 8e-12, "Cg": float(f"{Cg:.3g}"),
                "Cc4": 1.5e-12, "Co": 3e-12, "Cc5": float(f"{Cc5:.3g}")},
        "ind": {"L1": float(f"{L1:.3g}"), "Ls": float(f"{Ls:.3g}"), "La": float(f"{La:.3g}"),
                "Lg": float(f"{Lg:.3g}"), "LL": float(f"{LL:.3g}"), "Lo": float(f"{Lo:.3g}"),
                "Lp": float(f"{Lp:.3g}")},
        "hand": {"gm1_mS": gm1 * 1e3, "R_M1": R_M1, "Rp": Rp, "C_B_fF": C_B * 1e15,
                 "gm2_mS": gm2 * 1e3, "gm4_mS": gm4 * 1e3, "C_G_fF": C_G * 1e15, "R_B": R_B},
    }


# refinement variables: (section, name, field, lo, hi)
VARS = [("mos", "Mb0", "m", 1, 4), ("mos", "M1", "m", 8, 80), ("mos", "Mp1", "m", 1, 12), ("mos", "M2", "m", 4, 60),
        ("mos", "M4", "m", 10, 160), ("mos", "M5", "m", 10, 140),
        ("res", "Rs", None, 3, 60), ("res", "R1", None, 40, 300), ("res", "RL", None, 80, 600),
        ("ind", "L1", None, 0.2e-9, 2e-9), ("ind", "Ls", None, 0.5e-9, 5e-9),
        ("ind", "La", None, 0.3e-9, 4e-9), ("ind", "Lg", None, 0.3e-9, 4e-9),
        ("ind", "LL", None, 0.5e-9, 8e-9), ("cap", "Cg", None, 0.2e-12, 3e-12),
        ("cap", "Cc4", None, 0.3e-12, 3e-12)]
VARS_SF = [("mos", "M6", "m", 10, 120)]
VARS_CS = [("res", "Ro", None, 30, 200), ("ind", "Lo", None, 0.3e-9, 4e-9), ("ind", "Lp", None, 0.3e-9, 5e-9),
           ("cap", "Cc5", None, 0.3e-12, 3e-12)]


def vars_for(s: dict) -> list:
    return VARS + (VARS_CS if s.get("buffer", "sf") == "cs" else VARS_SF)


def get(s, v):
    sec, name, fld = v[:3]
    return s[sec][name][fld] if fld else s[sec][name]


def put(s, v, x):
    sec, name, fld = v[:3]
    x = min(max(x, v[3]), v[4])
    if fld:
        s[sec][name][fld] = int(round(x))
    else:
        s[sec][name] = float(f"{x:.4g}")


def consistent(s):
    """Derived values: Rr1 = Rs * (M1/Mr1) (M1 replica); M3 = M4 (cascode); Mn1 = Mb0 (PMOS mirror gets iref)."""
    s["mos"]["M3"]["m"] = s["mos"]["M4"]["m"]
    s["mos"]["Mn1"]["m"] = s["mos"]["Mb0"]["m"]
    s["res"]["Rr1"] = round(s["res"]["Rs"] * s["mos"]["M1"]["m"] / s["mos"]["Mr1"]["m"], 1)
    return s


def cost(r: dict) -> float:
    h = lambda x: max(0.0, x)
    return (4 * h(12.5 - r["s21_min_db"]) + 3 * h(r["nf_max_db"] - 4.8)
            + 2 * h(r["s11_max_db"] + 10) + 2 * h(r["s22_max_db"] + 10)
            + 10 * h(1.05 - r["k_min"]) + 5 * h(r["idd_ma"] - 9.5)
            + 0.3 * r["nf_max_db"] - 0.2 * r["s21_min_db"] + 0.3 * r["s21_flat_db"]
            + 0.1 * r["idd_ma"])


def evaluate(s: dict, run_dir: Path, corner=pdk.TT, quick=True) -> dict:
    nl = build(s)
    return rfbench.measure(nl.text, NAME, corner, run_dir, s["iref"], quick=quick, iip3=False)


WORST = {"s21_min_db": min, "s21_max_db": max, "nf_max_db": max, "s11_max_db": max,
         "s22_max_db": max, "k_min": min, "idd_ma": max}


def worst_case(rs: list) -> dict:
    """Worst figure of each kind over corners (flatness: the widest spread)."""
    w = {k: fn(r[k] for r in rs) for k, fn in WORST.items()}
    w["s21_flat_db"] = max(r["s21_flat_db"] for r in rs)
    return w


def _objective(s0, run_dir, corners=(pdk.TT,)):
    import threading
    from concurrent.futures import ThreadPoolExecutor

    def f(x):
        s = copy.deepcopy(s0)
        for v, xi in zip(vars_for(s0), x):
            put(s, v, math.exp(xi))
        consistent(s)
        d = run_dir / f"t{threading.get_ident()}"
        try:
            if len(corners) == 1:
                r = evaluate(s, d, corners[0])
                return cost(r), s, r
            with ThreadPoolExecutor(len(corners)) as ex:
                rs = list(ex.map(lambda c: evaluate(s, d / c.name, c), corners))
        except Exception:            # a geometry or simulation failure scores as very bad
            return 1e3, s, None
        return cost_corners(rs[0], worst_case(rs)), s, rs[0]
    return f


def cost_corners(r_first: dict, w: dict) -> float:
    """The aims hold at the first corner (tt); at the other corners, guard the limits that must
    not break: S21 >= 12 dB, S11 and S22 <= -9.5 dB (0.5 dB margin to the -9 dB aim), K > 1."""
    h = lambda x: max(0.0, x)
    return (cost(r_first) + 3 * h(12.0 - w["s21_min_db"]) + 2 * h(w["s11_max_db"] + 9.5)
            + 2 * h(w["s22_max_db"] + 9.5) + 10 * h(1.05 - w["k_min"]) + 1.0 * h(w["nf_max_db"] - 5.5))


def refine(s0: dict, run_dir: Path, evals: int = 300, log=print, method: str = "de",
           workers: int = 4, seed: int = 1, corners=(pdk.TT,), checkpoint: Path | None = None) -> dict:
    """Refine the sizing with scipy: differential evolution (global, parallel) or Nelder-Mead."""
    from concurrent.futures import ThreadPoolExecutor
    from scipy.optimize import differential_evolution, minimize
    run_dir = Path(run_dir).resolve()
    f = _objective(s0, run_dir, corners)
    best = {"c": float("inf"), "s": s0, "n": 0}

    def scalar(x):
        c, s, r = f(x)
        best["n"] += 1
        if c < best["c"]:
            best.update(c=c, s=s, r=r)
            if checkpoint and r:
                write(s, checkpoint)
            log(f"[{best['n']:5d}] cost {c:7.3f}  S21 {r['s21_min_db']:.2f}..{r['s21_max_db']:.2f}  "
                f"NF {r['nf_max_db']:.2f}  S11 {r['s11_max_db']:.1f}  S22 {r['s22_max_db']:.1f}  "
                f"K {r['k_min']:.2f}  Idd {r['idd_ma']:.2f}", flush=True) if r else None
        return c

    V = vars_for(s0)
    x0 = np.array([math.log(min(max(get(s0, v), v[3]), v[4])) for v in V])
    if method == "de":
        bounds = [(math.log(v[3]), math.log(v[4])) for v in V]
        pop = 8
        x0 = np.clip(x0, [b[0] + 1e-9 for b in bounds], [b[1] - 1e-9 for b in bounds])
        with ThreadPoolExecutor(workers) as ex:
            differential_evolution(scalar, bounds, x0=x0, popsize=pop, seed=seed, polish=False,
                                   maxiter=max(1, evals // (pop * len(V))), tol=1e-4,
                                   mutation=(0.5, 0.9), recombination=0.7,
                                   workers=ex.map, updating="deferred")
    else:
        minimize(scalar, x0, method="Nelder-Mead",
                 options={"maxfev": evals, "xatol": 1e-3, "fatol": 1e-3, "adaptive": True})
    return best["s"]


def plain(x):
    """numpy scalars -> python numbers (for YAML)."""
    if isinstance(x, dict):
        return {k: plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [plain(v) for v in x]
    if isinstance(x, np.generic):
        return x.item()
    return x


def write(s: dict, path: Path = SIZING):
    s = plain({k: v for k, v in s.items() if k != "hand"})
    head = ("# lna_nc sizing: electrical values. Written by `python -m shuntpeak size lna_nc`\n"
            "# (shuntpeak/blocks/lna_nc/sizing.py: hand equations of Zhao et al., then scipy refinement\n"
            "# against shuntpeak.rfbench). Units: wf, l in um (m = parallel fingers); R ohm; C F; L H; iref A.\n")
    Path(path).write_text(head + yaml.safe_dump(s, sort_keys=False))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak size lna_nc",
                                 description="Re-derive the comparison LNA's sizing (hand start, "
                                             "then optimiser); writes its sizing.yaml.")
    ap.add_argument("--evals", type=int, default=300)
    ap.add_argument("--no-refine", action="store_true")
    ap.add_argument("--start", default="hand", help="hand | current | PATH of a sizing YAML")
    ap.add_argument("--method", choices=["de", "nm"], default="de")
    ap.add_argument("--out", default=str(SIZING))
    ap.add_argument("--corners", default="tt", help=pdk.CORNER_HELP + ": refine the worst case")
    ap.add_argument("--workers", type=int, default=4)
    a = ap.parse_args(argv)
    run = spice.BUILD / "lna_nc" / "sizing"
    t0 = time.time()
    ch = characterise(run / "char")
    s = hand(ch)
    print("hand sizing:", yaml.safe_dump(plain(s), sort_keys=False))
    if a.start == "current":
        s = load_sizing()
    elif a.start != "hand":
        s = load_sizing(Path(a.start))
    if not a.no_refine:
        s = refine(consistent(s), run / f"opt_{a.method}", a.evals, method=a.method, workers=a.workers,
                   corners=tuple(pdk.corner_set(a.corners)),
                   checkpoint=Path(a.out + ".best"))
    write(s, Path(a.out))
    print(f"wrote {a.out} in {time.time() - t0:.0f} s")
    return 0
