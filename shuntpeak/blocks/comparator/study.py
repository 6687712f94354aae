"""`python -m shuntpeak.blocks.comparator.study [--seeds N] [--workers N] [--part ...]`: the
comparator's side studies for the design note, written to build/comparator/study.json (the
report reads them; no figure is typed into the note).

* `fingers`: the schematic's offset σ at tt with one kit instance per finger (the simulated
  form, netlist.expand_fingers) and with one instance per device (the template's ng form),
  seeds 1..N each, and the nominal rows that the form changes (decision time, kickback,
  energy at tt): what the like-for-like choice of issue 11 changes.
* `fault`: systematic offset (nominal devices, bisection) with the latch NMOS M3 drawn k times
  wider than M4 (every finger), k = 1 … 2, at tt, ss/-40 and ff/85: the sensitivity behind the
  planted fault `latch`.
* `resize`: the sizing variants of the issue-11 re-size (RESIZE), schematic and extracted:
  t_dec at tt and ss/-40, energy (clock charge included) at ff/85, decision memory at ss/-40.
* `wiring`: the last extracted run's netlist (build/comparator/extracted/*/flow/pex) with every
  wiring capacitance scaled by s = 0 … 1: decision time at tt and ss/-40 and energy at tt and
  ff/85, i.e. how much of the extracted wiring capacitance the limits leave room for.
"""
from __future__ import annotations

import argparse
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ... import pdk, spice
from . import bench as b
from . import measure as meas
from . import netlist as nl

OUT = b.BUILD / "study"
JSON = b.BUILD / "study.json"
FAULT_K = [1.0, 1.1, 1.2, 1.4, 1.7, 2.0]
WIRE_S = [0.0, 0.25, 0.5, 0.75, 1.0]


def _corners():
    return {"tt": pdk.Corner(), "ss/-40": pdk.Corner("ss", temp=-40), "ff/85": pdk.Corner("ff", temp=85),
            "sf/-40": pdk.Corner("sf", temp=-40)}


def _run(jobs, workers):
    def one(j):
        try:
            spice.run(*j)
        except spice.SimError:
            pass
    with ThreadPoolExecutor(workers) as ex:
        list(ex.map(one, jobs))


def _m(log: Path, key: str) -> float:
    try:
        return spice.read_meas(log).get(key, float("nan"))
    except FileNotFoundError:
        return float("nan")


def fingers(seeds: int, workers: int) -> dict:
    c, cm = pdk.Corner(), pdk.Corner(mismatch=True)
    forms = {"per_finger": nl.build(per_finger=True).text, "per_device": nl.build(per_finger=False).text}
    jobs = []
    for f, txt in forms.items():
        d = OUT / "fingers" / f
        jobs += [(b.offset_deck(cm, s, txt), d / f"seed{s}", "vos") for s in range(1, seeds + 1)]
        jobs += [(b.decision_deck(c, 10e-3, txt), d / "tdec", "tdec"),
                 (b.energy_deck(c, dut_text=txt), d / "energy", "energy")]
        jobs += [(deck, d / tag, "kick") for vd in (1e-3, 10e-3)
                 for deck, tag, _ in b.kickback_decks(c, vd, txt, d)]
    _run(jobs, workers)
    out = {}
    for f in forms:
        d = OUT / "fingers" / f
        v = np.array([_m(d / f"seed{s}" / "vos.log", "vos") * 1e3 for s in range(1, seeds + 1)])
        n = len(v)
        sig = float(np.std(v, ddof=1))
        out[f] = {"vos_mV": v.tolist(), "sigma_mV": sig, "mean_mV": float(np.mean(v)),
                  # standard error of a sample σ of n Gaussian draws
                  "sigma_se_mV": sig / np.sqrt(2 * (n - 1)),
                  "t_dec_ps": _m(d / "tdec" / "tdec.log", "tdec") * 1e12,
                  "energy_fJ": _m(d / "energy" / "energy.log", "edec") * 1e15,
                  "kick_diff_mV": max(meas.kick_reduce(d, (1e-3, 10e-3))[0]),
                  "instances": sum(1 for ln in forms[f].splitlines() if ln.startswith("X"))}
    a, c2 = out["per_finger"], out["per_device"]
    out["sigma_diff_mV"] = a["sigma_mV"] - c2["sigma_mV"]
    out["sigma_diff_se_mV"] = float(np.hypot(a["sigma_se_mV"], c2["sigma_se_mV"]))
    out["seeds"] = seeds
    return out


def fault(workers: int) -> dict:
    cs = {k: v for k, v in _corners().items() if k != "sf/-40"}
    jobs, keys = [], []
    for k in FAULT_K:
        txt = nl.expand_fingers(b.core(fault_scale={b.LATCH_NFET: k}))
        for cn, c in cs.items():
            d = OUT / "fault" / f"k{k:g}_{c.name}"
            jobs.append((b.offset_deck(c, None, txt), d, "vos"))
            keys.append((k, cn, d))
    _run(jobs, workers)
    res = {}
    for k, cn, d in keys:
        res.setdefault(f"{k:g}", {})[cn] = _m(d / "vos.log", "vos") * 1e3
    return {"k": FAULT_K, "offset_sys_mV": res, "device": b.LATCH_NFET}


def _scaled(text: str, s: float) -> str:
    out = []
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) >= 4 and tok[0][:1] in "Cc" and tok[3].endswith("f"):
            tok[3] = f"{float(tok[3][:-1]) * s:.6g}f"
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n"


def wiring(workers: int) -> dict:
    runs = sorted((b.BUILD / "extracted").glob("nominal_*/flow/pex/sacomp.pex.spice"),
                  key=lambda p: p.stat().st_mtime)
    if not runs:
        raise SystemExit("no extracted run: `python -m shuntpeak check comparator --source extracted` first")
    src = runs[-1]
    text = src.read_text()
    cs = _corners()
    jobs, keys = [], []
    for s in WIRE_S:
        t = _scaled(text, s)
        for cn in ("tt", "ss/-40"):
            d = OUT / "wiring" / f"s{s:g}" / cs[cn].name
            jobs.append((b.decision_deck(cs[cn], 10e-3, t), d / "tdec", "tdec"))
            keys.append((s, "t_dec_ps", cn, d / "tdec" / "tdec.log", "tdec", 1e12))
        for cn in ("tt", "ff/85"):
            d = OUT / "wiring" / f"s{s:g}" / cs[cn].name
            jobs.append((b.energy_deck(cs[cn], dut_text=t), d / "energy", "energy"))
            keys.append((s, "energy_fJ", cn, d / "energy" / "energy.log", "edec", 1e15))
    _run(jobs, workers)
    res = {}
    for s, row, cn, log, key, k in keys:
        res.setdefault(f"{s:g}", {}).setdefault(row, {})[cn] = _m(log, key) * k
    return {"netlist": str(src), "scale": WIRE_S, "rows": res}


# sizing variants of the issue-11 re-size, as changes to sizing.yaml's devices (None removes
# the device); "current" is sizing.yaml itself. Each is drawn by layout.py and extracted.
RESIZE = {
    "current": {},
    "milestone-2": {"tail": {"w": 20.0, "ng": 4}, "inpair": {"w": 16.0}, "latn": {"w": 4.0},
                    "rstint": {"w": 2.0, "ng": 2}},
    "tail 20 µm": {"tail": {"w": 20.0, "ng": 4}},
    "tail 8 µm": {"tail": {"w": 8.0, "ng": 2}},
    "pair 16 µm, latch N 4 µm": {"inpair": {"w": 16.0}, "latn": {"w": 4.0}},
    "no dip/din reset": {"rstint": None},
    "SR keeper P 2 µm, pull-down 3 µm": {"keepp": {"w": 2.0}, "pdn": {"w": 3.0}},
    "latch P 4 µm": {"latp": {"w": 4.0}},
    "small core (tail 8, pair 8, latch 2/2)": {"tail": {"w": 8.0, "ng": 2}, "inpair": {"w": 8.0},
                                               "latn": {"w": 2.0}, "latp": {"w": 2.0}},
}


def _variant(ch: dict) -> dict:
    import copy
    sz = copy.deepcopy(b.sizing())
    for k, v in ch.items():
        if v is None:
            sz["devices"].pop(k)
        else:
            sz["devices"][k].update(v)
    return sz


def resize(workers: int) -> dict:
    """Each RESIZE variant, schematic and extracted (layout.py draws it, Magic extracts it):
    t_dec at 10 mV at tt and ss/-40 °C, energy per decision (clock charge included) at ff/85 °C
    and the decision memory at ss/-40 °C (threshold after ±50 mV)."""
    from ...verify import pex
    orig = b.sizing
    cs = _corners()
    jobs, keys, texts = [], [], {}
    try:
        for name, ch in RESIZE.items():
            sz = _variant(ch)
            b.sizing = lambda path=None, sz=sz: __import__("copy").deepcopy(sz)
            tag = f"v{list(RESIZE).index(name)}"
            texts[(name, "schematic")] = nl.build(sizing=sz).text
            texts[(name, "extracted")] = pex.extract("sacomp", run_dir=OUT / "resize" / tag / "pex").netlist.read_text()
    finally:
        b.sizing = orig
    for (name, src), t in texts.items():
        d = OUT / "resize" / f"v{list(RESIZE).index(name)}" / src
        for cn in ("tt", "ss/-40"):
            jobs.append((b.decision_deck(cs[cn], 10e-3, t), d / cs[cn].name, "tdec"))
            keys.append((name, src, f"t_dec {cn}", d / cs[cn].name / "tdec.log", "tdec", 1e12))
        jobs.append((b.energy_deck(cs["ff/85"], dut_text=t), d / "energy", "energy"))
        keys.append((name, src, "energy ff/85", d / "energy" / "energy.log", "edec", 1e15))
        for pv in (-50e-3, 50e-3):
            jobs.append((b.memory_deck(cs["ss/-40"], pv, t), d / f"mem{pv:+g}", "mem"))
    _run(jobs, workers)
    res = {}
    for name, src, row, log, key, k in keys:
        res.setdefault(name, {}).setdefault(src, {})[row] = _m(log, key) * k
    for (name, src) in texts:
        d = OUT / "resize" / f"v{list(RESIZE).index(name)}" / src
        a, c = (_m(d / f"mem{pv:+g}" / "mem.log", "vth") * 1e3 for pv in (-50e-3, 50e-3))
        res[name][src]["memory ss/-40"] = abs(a - c) / 2
    return {"variants": {k: {kk: vv for kk, vv in v.items()} for k, v in RESIZE.items()}, "rows": res}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.comparator.study", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--part", action="append", choices=("fingers", "fault", "wiring", "resize"),
                    help="run only these parts (default all)")
    ap.add_argument("--seeds", type=int, default=60, help="seeds per form in `fingers` (default 60)")
    ap.add_argument("--workers", type=int, default=2)
    a = ap.parse_args(argv)
    data = json.loads(JSON.read_text()) if JSON.is_file() else {}
    for part in a.part or ["fingers", "fault", "wiring", "resize"]:
        t0 = time.time()
        r = {"fingers": lambda: fingers(a.seeds, a.workers), "fault": lambda: fault(a.workers),
             "wiring": lambda: wiring(a.workers), "resize": lambda: resize(a.workers)}[part]()
        r["seconds"], r["workers"] = round(time.time() - t0, 1), a.workers
        r["sizing"] = b.sizing()["devices"]
        data[part] = r
        JSON.parent.mkdir(parents=True, exist_ok=True)
        JSON.write_text(json.dumps(data, indent=1))
        print(f"{part}: {r['seconds']:.0f} s on {a.workers} processes -> {JSON}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
