"""LNA sizing: derive starting sizes from the specification and the paper's equations, then
refine them in simulation (scipy differential evolution) and write sizing.yaml.

Objective (stated): at tt/27 °C, meet every spec row with margin —
  S21 ≥ 12 + 2 dB, NF ≤ 5 − 0.7 dB, S11 ≤ −9 − 1.5 dB, S22 ≤ −10 − 1.5 dB,
  K ≥ 1.5, current ≤ 10 − 1.5 mA, S21 ripple ≤ 2.4 dB —
and at the slow-hot (ss/wcs/wcs/85 °C), fast-cold (ff/bcs/bcs/−40 °C), sf and fs corners meet the
limits themselves with a guard band (0.5 dB of gain, 0.8 dB of S11, 0.6 dB of S22, 0.4 dB of NF and of ripple, 0.4 mA: the
quick sweeps used here miss the worst frequency point by up to ≈ 0.2 dB);
among the sizings that do, favour higher minimum in-band S21 and lower maximum NF.
Every evaluation runs the five corners (quick sweeps, no two-tone test);
`check lna` then measures every row with the full benches.

Run: python -m shuntpeak size lna [--quick] [--maxiter N]
"""
from __future__ import annotations

import argparse
import copy
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml
from scipy.optimize import differential_evolution

from ... import opinfo, pdk, rfbench, spice
from . import netlist

F0 = 7e9                     # narrowband design centre (paper §6: 7 GHz)
F_HI = 10.6e9
TARGET = {"s21_min_db": ("min", 14.0), "nf_max_db": ("max", 4.3), "s11_max_db": ("max", -10.5),
          "s22_max_db": ("max", -11.5), "k_min": ("min", 1.5), "idd_ma": ("max", 8.5),
          "s21_flat_db": ("max", 2.4)}
# at the extreme corners: the spec limits themselves, less a small guard band
CORNER_TARGET = {"s21_min_db": ("min", 12.6), "nf_max_db": ("max", 4.6), "s11_max_db": ("max", -9.8),
                 "s22_max_db": ("max", -10.6), "k_min": ("min", 1.2), "idd_ma": ("max", 9.6),
                 "s21_flat_db": ("max", 2.5)}
SCALE = {"s21_min_db": 1.0, "nf_max_db": 2.0, "s11_max_db": 1.0, "s22_max_db": 1.0,
         "k_min": 5.0, "idd_ma": 2.0, "s21_flat_db": 0.5}

# the variables the optimiser moves: (section, name, kind) — kind 'w' for a MOS width
VARS = [("mos", "M1", "w"), ("mos", "M2", "w"), ("mos", "M3", "w"), ("mos", "M4", "w"),
        ("mos", "M5", "w"), ("res", "Rd1", None), ("res", "RF1", None), ("res", "RF2", None),
        ("res", "Rd2", None), ("res", "Rb1", None), ("res", "Rb2", None), ("res", "Rb3", None), ("cap", "CF2", None),
        ("cap", "Cc2", None), ("ind", "Lg", None), ("ind", "Lds", None), ("ind", "L1", None),
        ("ind", "L2", None), ("ind", "L3", None), ("ind", "L4", None)]
FINGER = 4.0   # µm per finger


def get(s, sec, name):
    return s[sec][name]["w"] if sec == "mos" else s[sec][name]


def put(s, sec, name, val):
    if sec == "mos":
        ng = max(1, int(round(val / FINGER)))
        s[sec][name]["ng"] = ng
        s[sec][name]["w"] = round(ng * FINGER, 3)
    elif sec == "ind":
        s[sec][name] = float(f"{val:.4g}")
    elif sec == "cap":
        s[sec][name] = float(f"{val:.4g}")
    else:
        s[sec][name] = float(f"{val:.4g}")


def hand_start(run_dir: Path) -> dict:
    """Starting sizes from the spec and the paper's equations, using ngspice operating points.

    - Currents: 10 mA budget less 15 % → M1/M2 3.5 mA, M3 2 mA, buffer 2.5 mA (eq. 1 wants
      gm4 ≈ 1/50 Ω for S22, which with gm/Id ≈ 8 at 1.2 V is ≈ 2.5 mA).
    - W1 ≈ 1/(3·ω0·Cox·L·Rs), the classic noise-optimum width at 7 GHz, trimmed to the current.
    - Lg resonates Cgs1 (plus Miller) at 7 GHz, eq. (8).
    - L2 resonates Cd2 at 10.6 GHz; L3 with Cg3 and L1 set the second peaking, eq. (4).
    - L4 resonates (Cgs4+Cgb4)/(1+gm4·ZL) in series with Cc2 near 10 GHz, eq. (3).
    - Lds resonates C_d1‖C_s2 above the band, eq. (5).
    - DC blocks Cc1 and Co: reactance ≤ 0.2·50 Ω at 3.1 GHz, so C ≥ 5.1 pF (5.2 pF).
    """
    s = netlist.load_sizing()
    # W1 ≈ 1/(3·ω0·Cox·L·Rs) is ≈ 200 µm here (Cox ≈ 5.6 fF/µm²); at 3.5 mA that is deep in
    # moderate inversion with too little gm/C for 10 GHz, so take 128 µm (32 × 4 µm fingers).
    put(s, "mos", "M1", 128.0)
    s["res"]["Rd1"] = 150.0
    s["cap"]["Cc1"] = s["cap"]["Co"] = 5.2e-12   # 0.45 V drop at 3 mA keeps M2 in saturation at 1.2 V
    nl = netlist.build(s)
    op = opinfo.measure(nl.text, "lna", ["M1", "M2", "M3", "M4"], ["d2", "g4"], pdk.TT,
                        run_dir / "hand_op", s["iref"])
    d = op["dev"]
    w0, whi = 2 * math.pi * F0, 2 * math.pi * F_HI
    cg1 = d["M1"]["cgg"] + d["M1"]["cgsol"] + d["M1"]["cgdol"]
    # eq. (9): for 3.1–10.6 GHz the input Q must stay below f0/BW ≈ 0.93, so
    # ωLg ≤ 0.93·2Rs; resonance with Cg1 (eq. 8) is used only if it asks for less.
    put(s, "ind", "Lg", min(1 / (w0 ** 2 * cg1), 0.93 * 2 * 50 / w0))
    cd2 = d["M2"]["cgdol"] + d["M2"]["cjd"] + d["M2"]["cdd"]
    put(s, "ind", "L2", min(2e-9, max(0.3e-9, 1 / (whi ** 2 * (cd2 + 30e-15)))))
    cd1 = d["M1"]["cjd"] + d["M1"]["cgdol"]
    cs2 = d["M2"]["cgsol"] + d["M2"]["cjs"] + d["M2"]["cgs"]
    put(s, "ind", "Lds", min(1.5e-9, 1 / ((2 * math.pi * 14e9) ** 2 * (cd1 * cs2 / (cd1 + cs2)))))
    cg4 = (d["M4"]["cgs"] + d["M4"]["cgb"] + d["M4"]["cgsol"]) / (1 + d["M4"]["gm"] * 50)
    ceff = cg4 * s["cap"]["Cc2"] / (cg4 + s["cap"]["Cc2"])
    put(s, "ind", "L4", min(2e-9, 1 / ((2 * math.pi * 12e9) ** 2 * ceff)))
    return s


def cost(res: dict, target=TARGET) -> float:
    c = 0.0
    for k, (kind, lim) in target.items():
        v = res[k]
        short = (lim - v) if kind == "min" else (v - lim)
        c += (max(0.0, short) * SCALE[k]) ** 2 * 10
    return c - 0.3 * min(res["s21_min_db"], 17.0) + 0.5 * res["nf_max_db"]


def evaluate(s: dict, run_dir: Path, corner=pdk.TT) -> dict:
    nl = netlist.build(s)
    return rfbench.measure(nl.text, "lna", corner, run_dir, s["iref"], quick=True, iip3=False)


def worst_corners() -> list:
    """The LNA's recorded worst corners (spec.yaml `extremes`, found from the full matrix)."""
    from ... import block, spec
    return spec.load(block.spec_path("lna")).extremes()


def corner_cost(s: dict, run_dir: Path) -> float:
    """tt against TARGET; each recorded worst corner of the matrix against CORNER_TARGET."""
    c = cost(evaluate(s, run_dir / "tt"))
    for corner in worst_corners():
        r = evaluate(s, run_dir / corner.name, corner)
        c += cost(r, CORNER_TARGET)
    return c


def optimise(s0: dict, run_dir: Path, maxiter: int, popsize: int, seed: int = 1):
    x0 = np.array([math.log(get(s0, sec, n)) for sec, n, _ in VARS])
    bounds = [(x - math.log(2.5), x + math.log(2.5)) for x in x0]
    counter = {"n": 0}

    t0, best = time.time(), [math.inf]
    npop = popsize * len(VARS)

    def f(x):
        s = copy.deepcopy(s0)
        for (sec, n, _), xv in zip(VARS, x):
            put(s, sec, n, math.exp(xv))
        counter["n"] += 1
        rd = run_dir / f"eval_{os.getpid()}_{counter['n']}_{np.random.randint(1 << 30)}"
        try:
            c = corner_cost(s, rd)
        except Exception:
            c = 1e4
        best[0] = min(best[0], c)
        if counter["n"] % npop == 0:
            print(f"  generation {counter['n'] // npop}: {counter['n']} evaluations, best cost "
                  f"{best[0]:.3f} ({time.time() - t0:.0f} s)", flush=True)
        return c

    workers = max(1, (os.cpu_count() or 2))
    with ThreadPoolExecutor(workers) as ex:
        r = differential_evolution(f, bounds, x0=x0, maxiter=maxiter, popsize=popsize, seed=seed,
                                   polish=False, tol=1e-3, updating="deferred", workers=ex.map,
                                   init="latinhypercube")
    s = copy.deepcopy(s0)
    for (sec, n, _), xv in zip(VARS, r.x):
        put(s, sec, n, math.exp(xv))
    return s, r, counter["n"]


def write_sizing(s: dict, path: Path = netlist.SIZING, note: str = ""):
    head = ("# LNA sizing: electrical values. Written by `python -m shuntpeak size lna`\n"
            "# (shuntpeak/blocks/lna/sizing.py); the netlist generator turns them into layout sizes.\n"
            "# Units: W, L in µm; R in ohm; C in F; L in H; iref in A.\n")
    if note:
        head += "".join(f"# {ln}\n" for ln in note.splitlines())
    Path(path).write_text(head + yaml.safe_dump(s, sort_keys=False))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m shuntpeak size lna",
        description="Differential evolution of the LNA sizing over tt and the recorded worst "
                    "corners (spec.yaml extremes); rewrites sizing.yaml when the cost improves.")
    ap.add_argument("--maxiter", type=int, default=12)
    ap.add_argument("--popsize", type=int, default=6)
    ap.add_argument("--from-hand", action="store_true",
                    help="start from the hand-derived sizes instead of the committed sizing")
    ap.add_argument("--dry", action="store_true", help="evaluate the committed sizing only")
    a = ap.parse_args(argv)
    pdk.pdk_root()
    run_dir = spice.BUILD / "lna" / "sizing"
    t0 = time.time()
    s0 = hand_start(run_dir) if a.from_hand else netlist.load_sizing()
    before = evaluate(s0, run_dir / "start")
    c_before = corner_cost(s0, run_dir / "start_c")
    print(f"start: cost {c_before:.3f}  " + "  ".join(f"{k}={before[k]:.2f}" for k in TARGET))
    if a.dry:
        return 0
    s, r, n = optimise(s0, run_dir, a.maxiter, a.popsize)
    after = evaluate(s, run_dir / "final")
    c_after = corner_cost(s, run_dir / "final_c")
    print(f"final: cost {c_after:.3f}  " + "  ".join(f"{k}={after[k]:.2f}" for k in TARGET))
    if c_after < c_before:
        write_sizing(s, note=f"optimised: {n} evaluations ({1 + len(worst_corners())} corners each), {time.time()-t0:.0f} s, "
                             f"cost {c_after:.3f}")
        print(f"wrote {netlist.SIZING}")
    else:
        print("no improvement; sizing left as it was")
    return 0
