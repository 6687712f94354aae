"""LNA sizing: derive starting sizes from the specification and the paper's equations, then
refine them in simulation (scipy differential evolution) and write sizing.yaml.

Objective (stated): at tt/27 °C, meet every spec row with margin —
  S21 ≥ 12 + 2 dB, NF ≤ 5 − 0.9 dB, S11 ≤ −9 − 2 dB, S22 ≤ −10 − 1.5 dB,
  K ≥ 1.5, current ≤ 10 − 1.5 mA, S21 ripple ≤ 2.2 dB —
and at each of the block's recorded worst corners (spec.yaml `extremes`, found from the full
135-corner matrix; or the corners given with --corners) meet the limits with the margin left
for layout (0.5 dB of S21, NF, S11 and S22; 0.5 dB of ripple; 0.4 mA): the quick sweeps used
here miss the worst frequency point by up to ≈ 0.2 dB, so the targets carry 0.6–0.7 dB;
among the sizings that do, favour higher minimum in-band S21 and lower maximum NF at tt.
Every evaluation runs tt and every corner (quick sweeps, no two-tone test);
`check lna` then measures every row with the full benches.

Every evaluation draws iref from the bias cell's netlist (measure.biased), as the check does.
The SLP (--method slp) also keeps every MOS out of triode: V_DS − V_dsat ≥ 50 mV at 0.5 of margin
(row hr_min_v from an op deck at each corner; 25 mV weighs as 1 dB in the max-min) and μ ≥ 1.
Its differences are taken over the step each variable really made (finger counts and the
inductance grid quantise it); --cont-w moves MOS widths continuously at fixed finger counts.
Besides the device sizes it moves Mb's width (the mirror ratio of M1 and M3 to the bias cell's
iref) and Rb5 (the buffer's current). The corner set should hold each row's worst corner at
1.2 V and at 1.14/1.26 V (`--corners`, e.g. ss/wcs/bcs/85/1.14,ff/bcs/typ/85/1.26): a set
without the supply corners sizes a block that misses there.

Inductances are searched on a 3 % logarithmic grid: each value is a drawn spiral whose model
(filament solve, capacitances) takes 1–4 s to compute the first time and is cached
(build/spiral_cache), so the grid lets the search reuse drawings.

Run: python -m shuntpeak size lna [--maxiter N] [--popsize N] [--workers N] [--corners SET]
     python -m shuntpeak size lna --method slp --cont-w [--start FILE] [--vars A,B,..] --corners SET
"""
from __future__ import annotations

import argparse
import copy
import math
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml
from scipy.optimize import differential_evolution

from ... import opinfo, pdk, rfbench, spice
from . import measure, netlist

F0 = 7e9                     # narrowband design centre (paper §6: 7 GHz)
F_HI = 10.6e9
TARGET = {"s21_min_db": ("min", 14.0), "nf_max_db": ("max", 4.1), "s11_max_db": ("max", -11.0),
          "s22_max_db": ("max", -11.5), "k_min": ("min", 1.5), "idd_ma": ("max", 8.5),
          "s21_flat_db": ("max", 2.2)}
# at the worst corners: the spec limits less the layout margin (0.5 dB) and the quick-sweep
# guard (≈ 0.1–0.2 dB)
CORNER_TARGET = {"s21_min_db": ("min", 12.6), "nf_max_db": ("max", 4.4), "s11_max_db": ("max", -9.6),
                 "s22_max_db": ("max", -10.6), "k_min": ("min", 1.2), "idd_ma": ("max", 9.6),
                 "s21_flat_db": ("max", 2.4)}
SCALE = {"s21_min_db": 1.0, "nf_max_db": 2.0, "s11_max_db": 1.0, "s22_max_db": 1.0,
         "k_min": 5.0, "idd_ma": 2.0, "s21_flat_db": 0.5}

# the variables the optimiser moves: (section, name, kind) — kind 'w' for a MOS width
VARS = [("mos", "M1", "w"), ("mos", "M2", "w"), ("mos", "M3", "w"), ("mos", "M4", "w"),
        ("mos", "M5", "w"), ("res", "Rd1", None), ("res", "RF1", None), ("res", "RF2", None),
        ("res", "Rd2", None), ("res", "Rb1", None), ("res", "Rb2", None), ("cap", "CF2", None), ("cap", "CF1", None),
        ("cap", "Cc2", None), ("cap", "Cc1", None), ("cap", "Cc3", None), ("ind", "Lg", None), ("ind", "Lds", None), ("ind", "L1", None),
        ("ind", "L2", None), ("ind", "L3", None), ("ind", "L4", None),
        # issue 8: the mirror ratio of the first and gain stages to the bias cell's iref (Mb's one
        # finger, continuous width) and the buffer's resistor-set current (Rb5)
        ("mos", "Mb", "wf"), ("res", "Rb5", None)]
FINGER = 4.0   # µm per finger
CONT_W = False  # --cont-w: MOS widths continuous at a fixed finger count (finger counts quantise a
#                 8-finger M3 to 12.5 % steps, which a trust region of a few % never takes)
L_GRID = 0.03  # inductances on a 3 % log grid (spiral drawings are cached)
C_MAX = 8.4e-12  # one cap_cmim plate at most 5625 µm² (MIM.g)


def get(s, sec, name):
    return s[sec][name]["w"] if sec == "mos" else s[sec][name]


def put(s, sec, name, val):
    if sec == "mos" and s[sec][name].get("ng", 1) == 1 and name == "Mb":
        s[sec][name]["w"] = round(val, 2)      # one finger, continuous width (mirror ratio)
    elif sec == "mos" and CONT_W:
        # --cont-w: the finger count stays, the finger width moves (5 nm grid per finger)
        ng = s[sec][name]["ng"]
        s[sec][name]["w"] = round(ng * round(val / ng / 0.005) * 0.005, 3)
    elif sec == "mos":
        ng = max(1, int(round(val / FINGER)))
        s[sec][name]["ng"] = ng
        s[sec][name]["w"] = round(ng * FINGER, 3)
    elif sec == "ind":
        s[sec][name] = float(f"{math.exp(L_GRID * round(math.log(val) / L_GRID)):.4g}")
    elif sec == "cap":
        s[sec][name] = float(f"{min(val, C_MAX):.4g}")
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
    nl = measure.biased(netlist.build(s))
    op = opinfo.measure(nl.text, "lna", ["M1", "M2", "M3", "M4"], ["d2", "g4"], pdk.TT,
                        run_dir / "hand_op", nl.sizing["iref"])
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
    """The quick benches with iref drawn by the bias cell's netlist (measure.biased)."""
    nl0 = netlist.build(s)
    nl = measure.biased(nl0)
    r = rfbench.measure(nl.text, "lna", corner, run_dir, nl.sizing["iref"], quick=True, iip3=False)
    # cascode headroom (issue 8): the smallest V_DS − V_dsat of any MOS at this corner
    spice.run(measure.op_deck(nl0, corner), Path(run_dir) / "op", "op")
    op = measure.read_op(Path(run_dir) / "op" / "op.txt")
    r["hr_min_v"] = min(measure.headroom(op).values())
    r["idd_ma"] = op["v"]["ilna"] * 1e3        # the block's supply current plus iref (measure.py)
    return r


CORNERS: list | None = None     # --corners; None: the recorded extremes


def worst_corners() -> list:
    """The corners the sizing runs besides tt: --corners, else the LNA's recorded worst
    corners (spec.yaml `extremes`, found from the full matrix)."""
    if CORNERS is not None:
        return CORNERS
    from ... import block, spec
    return spec.load(block.spec_path("lna")).extremes()


def corner_results(s: dict, run_dir: Path) -> dict:
    out = {"tt": evaluate(s, run_dir / "tt")}
    for corner in worst_corners():
        out[corner.name] = evaluate(s, run_dir / corner.name, corner)
    return out


def corner_cost(s: dict, run_dir: Path, verbose: bool = False) -> float:
    """tt against TARGET; each worst corner of the matrix against CORNER_TARGET."""
    res = corner_results(s, run_dir)
    c = 0.0
    for name, r in res.items():
        ci = cost(r, TARGET if name == "tt" else CORNER_TARGET)
        c += ci
        if verbose:
            print(f"  {name:24s} cost {ci:7.3f}  " + "  ".join(f"{k}={r[k]:.2f}" for k in TARGET))
    return c


OBJECTIVE = "cost"   # --objective: cost (TARGET/CORNER_TARGET) or margin (SLP_ROWS, worst first)


def margin_objective(m: np.ndarray) -> float:
    """The worst margin first, then the sum of the misses (smooth enough for DE)."""
    return -float(m.min()) - 0.3 * float(np.minimum(m, 0).sum()) / len(m) ** 0.5


def optimise(s0: dict, run_dir: Path, maxiter: int, popsize: int, seed: int = 1, workers: int = 1,
             span: float = 2.5):
    """workers evaluations at a time; each runs two ngspice processes (sp and noise)."""
    x0 = np.array([math.log(get(s0, sec, n)) for sec, n, _ in VARS])
    bounds = [(x - math.log(span), x + math.log(span)) for x in x0]
    counter = {"n": 0}
    lock = threading.Lock()     # evaluations run in threads: one folder number each

    t0, best = time.time(), [math.inf]
    npop = popsize * len(VARS)

    def f(x):
        s = copy.deepcopy(s0)
        for (sec, n, _), xv in zip(VARS, x):
            put(s, sec, n, math.exp(xv))
        with lock:
            counter["n"] += 1
            k = counter["n"]
        rd = run_dir / f"eval_{os.getpid()}_{k}"
        try:
            c = corner_cost(s, rd) if OBJECTIVE == "cost" else margin_objective(margins(s, rd)[0])
        except Exception:
            c = 1e4
        best[0] = min(best[0], c)
        if counter["n"] % npop == 0:
            print(f"  generation {counter['n'] // npop}: {counter['n']} evaluations, best cost "
                  f"{best[0]:.3f} ({time.time() - t0:.0f} s)", flush=True)
        if c <= best[0]:
            print(f"    new best {c:.3f} at evaluation {counter['n']}", flush=True)
            write_sizing(s, path=run_dir / "best_sizing.yaml", note=f"best so far: cost {c:.3f}")
        return c

    with ThreadPoolExecutor(workers) as ex:
        r = differential_evolution(f, bounds, x0=x0, maxiter=maxiter, popsize=popsize, seed=seed,
                                   polish=False, tol=1e-3, updating="deferred", workers=ex.map,
                                   init="latinhypercube")
    s = copy.deepcopy(s0)
    for (sec, n, _), xv in zip(VARS, r.x):
        put(s, sec, n, math.exp(xv))
    return s, r, counter["n"]


# Sequential linear programming on the worst margin (--method slp): the rows the sizing can
# move, each against its limit less the layout margin (0.5 dB; 0.4 mA; 0.5 dB of ripple).
SLP_LIMITS = {"s21_min_db": ("min", 12.0), "nf_max_db": ("max", 5.0), "s11_max_db": ("max", -9.0),
              "s22_max_db": ("max", -10.0), "s21_flat_db": ("max", 3.0), "idd_ma": ("max", 10.0),
              "k_min": ("min", 1.0), "mu_min": ("min", 1.0), "hr_min_v": ("min", 0.0)}
SLP_MARGIN = 0.5     # --margin: dB on the dB rows, × 0.8 mA on the current, none on K, × 0.1 V
#                      on the headroom (every MOS at least 50 mV out of triode at 0.5)


def slp_rows(margin: float = SLP_MARGIN) -> dict:
    scale = {"idd_ma": 0.8, "k_min": 0.0, "mu_min": 0.0, "hr_min_v": 0.1}
    return {k: (kind, lim + (1 if kind == "min" else -1) * margin * scale.get(k, 1.0))
            for k, (kind, lim) in SLP_LIMITS.items()}


SLP_ROWS = slp_rows()
SLP_UNIT = {"hr_min_v": 0.025}  # margins in comparable units: 25 mV of headroom weighs as 1 dB


def margins(s: dict, run_dir: Path) -> tuple[np.ndarray, list]:
    """Margin of every (corner, row) of SLP_ROWS at tt and the worst corners (positive =
    passes with the layout margin to spare)."""
    res = corner_results(s, run_dir)
    m, names = [], []
    for c, r in res.items():
        for k, (kind, lim) in SLP_ROWS.items():
            m.append((r[k] - lim if kind == "min" else lim - r[k]) / SLP_UNIT.get(k, 1.0))
            names.append((c, k))
    return np.array(m), names


def slp(s0: dict, run_dir: Path, iters: int, span: float, step: float = 0.1, h: float = 0.08):
    """Maximise the smallest margin: at each iterate the margins' Jacobian in log(variable)
    (one-sided differences of h), then the step within a trust region |Δ| ≤ step that
    maximises the smallest linearised margin (linprog), kept if the simulated worst margin
    improves (the region grows ×1.5), else the region halves."""
    from scipy.optimize import linprog
    x0 = np.array([math.log(get(s0, sec, n)) for sec, n, _ in VARS])
    lo, hi = x0 - math.log(span), x0 + math.log(span)
    counter = {"n": 0}

    def sized(x):
        s = copy.deepcopy(s0)
        for (sec, n, _), xv in zip(VARS, x):
            put(s, sec, n, math.exp(xv))
        return s

    def snapped(x):
        s = sized(x)
        return np.array([math.log(get(s, sec, n)) for sec, n, _ in VARS])

    def marg(x):
        counter["n"] += 1
        try:
            return margins(sized(x), run_dir / f"slp_{counter['n']}")[0]
        except Exception as e:          # a spiral that cannot be drawn, a failed run
            print(f"    evaluation failed: {str(e).splitlines()[0]}", flush=True)
            return None

    t0 = time.time()
    x = snapped(x0.copy())
    m, names = margins(sized(x), run_dir / "slp_0")
    print(f"  start: worst margin {m.min():+.2f} ({names[int(m.argmin())]})", flush=True)
    hs = [h, h / 2, 1.5 * h]           # a stalled iterate retries with another difference step
    stalled = 0
    for it in range(iters):
        hh = hs[stalled % len(hs)]
        J = np.zeros((len(m), len(x)))
        for j in range(len(x)):
            # the difference is taken over the step the variable really made: finger counts and
            # the inductance grid quantise it (M3's 8 fingers move 12.5 % for a 8 % step)
            d = hh if x[j] + hh <= hi[j] else -hh
            xj = x.copy()
            xj[j] += d
            xj = snapped(xj)
            if abs(xj[j] - x[j]) < 1e-9:
                xj = x.copy()
                xj[j] += 2 * d
                xj = snapped(xj)
            dj = xj[j] - x[j]
            if abs(dj) < 1e-9:
                continue
            mj = marg(xj)
            J[:, j] = 0.0 if mj is None else (mj - m) / dj
        region, accepted = max(step, 0.05), False
        while region > 0.005:
            # variables: Δ (n), t; maximise t subject to m + JΔ ≥ t
            n = len(x)
            c = np.zeros(n + 1)
            c[-1] = -1.0
            A = np.hstack([-J, np.ones((len(m), 1))])
            bounds = [(max(-region, lo[j] - x[j]), min(region, hi[j] - x[j])) for j in range(n)] + [(None, None)]
            r = linprog(c, A_ub=A, b_ub=m, bounds=bounds, method="highs")
            if not r.success:
                break
            xn = snapped(x + r.x[:n])
            mn = marg(xn)
            if mn is not None and mn.min() > m.min():
                x, m, accepted = xn, mn, True
                step = min(0.4, region * 1.5)
                write_sizing(sized(x), path=run_dir / "best_sizing.yaml",
                             note=f"slp iteration {it + 1}: worst margin {m.min():+.3f}")
                break
            region *= 0.5
            print(f"    step rejected (predicted {r.x[-1]:+.2f}, got "
                  f"{'failed' if mn is None else f'{mn.min():+.2f}'}); trust region {region:.3f}", flush=True)
        stalled = 0 if accepted else stalled + 1
        worst = sorted(zip(m, names))[:4]
        print(f"  iteration {it + 1} (h {hh:.3f}): worst margin {m.min():+.2f}; "
              + ", ".join(f"{c}/{k} {v:+.2f}" for v, (c, k) in worst)
              + f" ({counter['n']} evaluations, {time.time() - t0:.0f} s)", flush=True)
        if stalled >= len(hs):
            break
    return sized(x), m, counter["n"]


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
    ap.add_argument("--popsize", type=int, default=4)
    ap.add_argument("--workers", type=int, default=1,
                    help="evaluations at a time (each runs 2 ngspice processes); default 1")
    ap.add_argument("--span", type=float, default=2.5,
                    help="each variable searched within ×/÷ SPAN of the start (default 2.5)")
    ap.add_argument("--method", choices=("de", "slp"), default="de",
                    help="de: differential evolution on the cost; slp: sequential linear "
                         "programming on the worst margin (SLP_ROWS) from the committed sizing")
    ap.add_argument("--objective", choices=("cost", "margin"), default="cost",
                    help="de: cost (TARGET at tt, CORNER_TARGET at the corners) or margin (the "
                         "worst margin of SLP_ROWS over tt and the corners, then the misses)")
    ap.add_argument("--vars", default=None,
                    help="comma list of the variables to move (names of VARS); default all")
    ap.add_argument("--margin", type=float, default=SLP_MARGIN,
                    help="slp: margin asked of every row beyond its limit (dB; × 0.8 mA on the "
                         f"current); default {SLP_MARGIN}")
    ap.add_argument("--corners", default=None,
                    help="corners besides tt (a corner set as for check, e.g. "
                         "ss/bcs/bcs/85,ff/wcs/bcs/85); default: the recorded extremes")
    ap.add_argument("--cont-w", action="store_true",
                    help="MOS widths continuous at the sizing's finger counts (finger width moves)")
    ap.add_argument("--start", default=None, help="start from this sizing file instead of sizing.yaml")
    ap.add_argument("--from-hand", action="store_true",
                    help="start from the hand-derived sizes instead of the committed sizing")
    ap.add_argument("--dry", action="store_true", help="evaluate the committed sizing only")
    a = ap.parse_args(argv)
    pdk.pdk_root()
    global CORNERS, SLP_ROWS, OBJECTIVE, VARS, CONT_W
    CONT_W = a.cont_w
    SLP_ROWS = slp_rows(a.margin)
    OBJECTIVE = a.objective
    if a.vars:
        want = a.vars.split(",")
        VARS = [v for v in VARS if v[1] in want]
    if a.corners:
        CORNERS = [c for c in pdk.corner_set(a.corners, worst_corners()) if c != pdk.TT]
    run_dir = spice.BUILD / "lna" / "sizing"
    t0 = time.time()
    s0 = hand_start(run_dir) if a.from_hand else netlist.load_sizing(a.start or netlist.SIZING)
    before = evaluate(s0, run_dir / "start")
    c_before = corner_cost(s0, run_dir / "start_c", verbose=True)
    print(f"start: cost {c_before:.3f}  " + "  ".join(f"{k}={before[k]:.2f}" for k in TARGET))
    if a.dry:
        return 0
    m0 = margins(s0, run_dir / "start_m")[0].min()
    print(f"start: worst margin {m0:+.3f} (SLP_ROWS, margin {a.margin})")
    if a.method == "slp":
        s, m, n = slp(s0, run_dir, a.maxiter, a.span)
        better, how = m.min() > m0, f"worst margin {m0:+.3f} -> {m.min():+.3f} (SLP_ROWS)"
    else:
        s, r, n = optimise(s0, run_dir, a.maxiter, a.popsize, workers=a.workers, span=a.span)
    after = evaluate(s, run_dir / "final")
    c_after = corner_cost(s, run_dir / "final_c", verbose=True)
    print(f"final: cost {c_after:.3f}  " + "  ".join(f"{k}={after[k]:.2f}" for k in TARGET))
    if a.method == "de" and OBJECTIVE == "cost":
        better, how = c_after < c_before, f"cost {c_after:.3f}"
    elif a.method == "de":
        m1 = margins(s, run_dir / "final_m")[0].min()
        better, how = m1 > m0, f"worst margin {m0:+.3f} -> {m1:+.3f} (SLP_ROWS, margin {a.margin})"
    if better:
        write_sizing(s, note=f"optimised ({a.method}): {n} evaluations ({1 + len(worst_corners())} corners "
                             f"each), {time.time()-t0:.0f} s, {how}")
        print(f"wrote {netlist.SIZING}")
    else:
        print("no improvement; sizing left as it was")
    return 0
