"""`python -m shuntpeak.blocks.comparator.study [--seeds N] [--workers N] [--part ...]`: the
comparator's side studies for the design note, written to build/comparator/study.json (the
report reads them; no figure is typed into the note).

* `fingers`: the schematic's offset σ at tt with one kit instance per finger (the simulated
  form, netlist.expand_fingers) and with one instance per device (the template's ng form),
  seeds 1..N each, and the nominal rows that the form changes (decision time, kickback,
  energy at tt): what the like-for-like choice of issue 11 changes.
* `m3_width`: systematic offset (nominal devices, bisection) with the latch NMOS M3 drawn k
  times wider than M4 (every finger; its width scaled in the rendered netlist text), k = 1 … 2,
  at tt, ss/-40 and ff/85: how far a one-sided sizing error of the latch moves the offset (the
  planted fault tests/faults/comparator/latch.patch draws M3 1.4 times wider).
* `resize`: the sizing variants of the issue-11 re-size (RESIZE), schematic and extracted:
  t_dec at tt and ss/-40, energy (clock charge included) at ff/85, decision memory at ss/-40.
* `wiring`: the last extracted run's netlist (build/comparator/extracted/*/flow/pex) with every
  wiring capacitance scaled by s = 0 … 1: decision time at tt and ss/-40 and energy at tt and
  ff/85, i.e. how much of the extracted wiring capacitance the limits leave room for.
* `candidates` (`--cand NAME`, `--schematic`, `--no-extracted`): the sizing candidates of the
  extracted-closure study (CANDIDATES), each drawn and extracted (Magic), at tt, ss/-40 and
  ff/85: offset_sys, t_dec at 10 mV with the instants of the decision (output common mode,
  outn, qb, q), v_meta (0.1/0.2/0.5 mV), hysteresis, energy (its clock part), the latch and
  input-pair drain voltages at the end of reset, and the fall time of q for the opposite
  decision (fall_deck); written to study_candidates.yaml beside this file (`--table
  extracted|schematic` prints it as Markdown). The optional template devices (each guarded by
  its sizing key; the committed sizing renders without them): `pushp` direct pull-ups M21/M22,
  `eqint` parallel dip/din equaliser M23/M24, `eqser` series dip/din equaliser M23/M24 (own
  row), `nandp`/`nandn` the NAND output stage (M11-M14 and the keepers M17-M20 re-wired),
  `nandd` balance devices M25/M26, `keepf` keeper feet M27/M28 (docs/comparator_closure.md).
* `esplit`: where the schematic's energy goes at tt and ff/85 (supply split by device group).
* `--check-cand NAME --check-args "..."`: `shuntpeak check comparator ...` on a candidate's
  sizing in this process (sizing.yaml untouched), results under build/comparator/study/check/.
"""
from __future__ import annotations

import argparse
import json
import re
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
M3_K = [1.0, 1.1, 1.2, 1.4, 1.7, 2.0]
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


def _wider(text: str, dev: str, k: float) -> str:
    """The one-line-per-device netlist text with device `dev`'s width times k."""
    out, n = [], 0
    for ln in text.splitlines():
        if ln.startswith(f"X{dev} "):
            head, w, tail = re.match(r"(.* w=)([0-9.eE+-]+)(u .*)", ln).groups()
            ln, n = f"{head}{spice.fmt(float(w) * k)}{tail}", n + 1
        out.append(ln)
    if n != 1:
        raise SystemExit(f"{dev}: {n} lines in the template's netlist, expected one")
    return "\n".join(out) + "\n"


def m3_width(workers: int) -> dict:
    cs = {k: v for k, v in _corners().items() if k != "sf/-40"}
    jobs, keys = [], []
    for k in M3_K:
        txt = nl.expand_fingers(_wider(b.core(), b.LATCH_NFET, k))
        for cn, c in cs.items():
            d = OUT / "m3_width" / f"k{k:g}_{c.name}"
            jobs.append((b.offset_deck(c, None, txt), d, "vos"))
            keys.append((k, cn, d))
    _run(jobs, workers)
    res = {}
    for k, cn, d in keys:
        res.setdefault(f"{k:g}", {})[cn] = _m(d / "vos.log", "vos") * 1e3
    return {"k": M3_K, "offset_sys_mV": res, "device": b.LATCH_NFET}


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
        else:       # a device not in sizing.yaml is added (an optional template device)
            sz["devices"].setdefault(k, {}).update(v)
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


# ---------------------------------------------------------------- candidates (extracted closure)
# Sizing candidates for closing the extracted rows (t_dec, energy, v_meta, hysteresis,
# offset_sys) at tt, ss/-40 and ff/85: changes to sizing.yaml's devices as in RESIZE. The
# list grows as the study goes; `--cand NAME` runs only the named ones.
PUSHP = {"type": "p", "w": 1.0, "l": 0.13, "ng": 1}
SR_SMALL = {"pdn": {"w": 1.0, "ng": 1}, "keepp": {"w": 0.5}, "bufp": {"w": 1.0}}
CANDIDATES = {
    "current": {},
    "no dip/din reset": {"rstint": None},
    "tail 8": {"tail": {"w": 8.0}},
    "latch N l 0.13": {"latn": {"l": 0.13}},
    "pair l 0.13": {"inpair": {"l": 0.13}},
    "SR small (pdn 1/1, keepp 0.5)": {"pdn": {"w": 1.0, "ng": 1}, "keepp": {"w": 0.5}},
    "SR keepP 2, pdn 3": {"keepp": {"w": 2.0}, "pdn": {"w": 3.0}},
    "latch P 4": {"latp": {"w": 4.0}},
    "buf P 1, N 0.3": {"bufp": {"w": 1.0}, "bufn": {"w": 0.3}},
    "reset M7/M8 1 um": {"rstout": {"w": 1.0, "ng": 1}},
    # direct pull-ups M21/M22 (template device `pushp`, q pulled up by outn, qb by outp)
    "pp1": {"pushp": PUSHP},
    "pp0.5, SR small": {"pushp": dict(PUSHP, w=0.5), **SR_SMALL},
    "pp1, SR small, keepn 0.6": {"pushp": PUSHP, **SR_SMALL, "keepn": {"w": 0.6}},
    "pp0.5, SR small, keepn 0.6": {"pushp": dict(PUSHP, w=0.5), **SR_SMALL, "keepn": {"w": 0.6}},
    "pp1, SR small, tail 10": {"pushp": PUSHP, **SR_SMALL, "tail": {"w": 10.0}},
    "pp1, tail 8, SR small, reset 1": {"pushp": PUSHP, "tail": {"w": 8.0}, **SR_SMALL,
                                       "rstout": {"w": 1.0, "ng": 1}},
    "pp1, tail 10, SR small, reset 1": {"pushp": PUSHP, "tail": {"w": 10.0}, **SR_SMALL,
                                        "rstout": {"w": 1.0, "ng": 1}},
    "eq1 (dip/din equaliser, no dip/din reset)": {"rstint": None, "eqint": PUSHP},
    "eq1, pp1": {"rstint": None, "eqint": PUSHP, "pushp": PUSHP},
    "eq1": {"rstint": None, "eqint": PUSHP},
    "eq1, SR fast (bufP 3, pdn 3, keepP 2)": {"rstint": None, "eqint": PUSHP, "bufp": {"w": 3.0},
                                             "pdn": {"w": 3.0}, "keepp": {"w": 2.0}},
    "eq1, pp1, SR small": {"rstint": None, "eqint": PUSHP, "pushp": PUSHP, **SR_SMALL},
    "eq1, pp1, SR small, keepn 0.6": {"rstint": None, "eqint": PUSHP, "pushp": PUSHP, **SR_SMALL,
                                      "keepn": {"w": 0.6}},
    "pp2": {"pushp": dict(PUSHP, w=2.0)},
    "pp1, tail 8": {"pushp": PUSHP, "tail": {"w": 8.0}},
    "pp1, SR small": {"pushp": PUSHP, "pdn": {"w": 1.0, "ng": 1}, "keepp": {"w": 0.5},
                      "bufp": {"w": 1.0}},
    "pp1, tail 8, SR small": {"pushp": PUSHP, "tail": {"w": 8.0}, "pdn": {"w": 1.0, "ng": 1},
                              "keepp": {"w": 0.5}, "bufp": {"w": 1.0}},
}


def NAND(p=2.0, n=1.0, kn=0.5, kp=0.5, d=0.65, q=None, **kw) -> dict:
    """The NAND output stage (template key `nandp`: q = NAND(outn, qb), qb = NAND(outp, q),
    driven directly by the StrongARM outputs; no buffers, so bufn/bufp/pdn go): pull-up M12/M14
    p µm, outn/outp-gated foot M11/M13 n µm, keepers kn/kp µm, balance devices M25/M26 d µm
    (None: without them); kw: further changes to the core."""
    ch = {"nandp": {"type": "p", "w": p, "l": 0.13, "ng": 1},
          "nandn": {"type": "n", "w": n, "l": 0.13, "ng": 1},
          "keepn": {"w": kn}, "keepp": {"w": kp}, "bufn": None, "bufp": None, "pdn": None}
    if d:
        ch["nandd"] = {"type": "p", "w": d, "l": 0.13, "ng": 1}
    if q:       # PMOS pull-downs M29/M30 (template key nandq), q µm
        ch["nandq"] = {"type": "p", "w": q, "l": 0.13, "ng": 1}
    ch.update(kw)
    return ch


def FEET(pp=2.0, d=0.65, kf=1.0, kn=0.5, kp=0.5, bp=1.0, bn=0.3, pd=1.0, **kw) -> dict:
    """The buffered SR stage with direct pull-ups M21/M22 (pushp, pp µm), keeper feet M27/M28
    (keepf: NMOS gated by outn/outp under the keeper NMOS, kf µm) and balance devices M25/M26
    (nandd, d µm); buffers bp/bn, pull-downs pd (one finger); kw: further changes."""
    ch = {"pushp": {"type": "p", "w": pp, "l": 0.13, "ng": 1},
          "keepf": {"type": "n", "w": kf, "l": 0.13, "ng": 1}, "keepn": {"w": kn},
          "keepp": {"w": kp}, "bufp": {"w": bp}, "bufn": {"w": bn}, "pdn": {"w": pd, "ng": 1}}
    if d:
        ch["nandd"] = {"type": "p", "w": d, "l": 0.13, "ng": 1}
    ch.update(kw)
    return ch


# series dip/din equaliser (template key `eqser`: M23 dip-eqm, M24 din-eqm, gate clk), drawn as
# one island centred on the axis in a row of its own; replaces the dip/din reset (rstint None)
EQSER = {"type": "p", "w": 2.0, "l": 0.13, "ng": 1}

CANDIDATES.update({
    "nand p2 d0.65": NAND(),
    "nand p2 d0.65, tail 8": NAND(tail={"w": 8.0}),
    "nand p1.5 d0.5, tail 8": NAND(p=1.5, d=0.5, tail={"w": 8.0}),
    "nand p2, no balance": NAND(d=None),
    "nand p1 d0.33": NAND(p=1.0, d=0.33),
    "nand p1 d0.33, latch P 4": NAND(p=1.0, d=0.33, latp={"w": 4.0}),
    # after the q/qb lane balance of the NAND rows (layout.py _logic_nand)
    "nand2 p2 d0.65": NAND(),
    "nand2 p2 d0.5": NAND(d=0.5),
    "nand2 p2 d0.4": NAND(d=0.4),
    "nand p3 d0.5": NAND(p=3.0, d=0.5),
    "nand p3 d0.5, tail 8, latch P 2, eqser 2": NAND(p=3.0, d=0.5, tail={"w": 8.0}, latp={"w": 2.0},
                                                      rstint=None, eqser=EQSER),
    "nand p3 d0.5 kn1 n1.5, tail 8, latch P 2, eqser 2": NAND(
        p=3.0, d=0.5, kn=1.0, n=1.5, tail={"w": 8.0}, latp={"w": 2.0}, rstint=None, eqser=EQSER),
    "nand p3 d0.65 kn1 n1.5, tail 8, latch P 2, eqser 2": NAND(
        p=3.0, d=0.65, kn=1.0, n=1.5, tail={"w": 8.0}, latp={"w": 2.0}, rstint=None, eqser=EQSER),
    "nand p3 d0.4 kn1 n1.5, tail 8, latch P 2, eqser 3": NAND(
        p=3.0, d=0.4, kn=1.0, n=1.5, tail={"w": 8.0}, latp={"w": 2.0}, rstint=None,
        eqser=dict(EQSER, w=3.0)),
    # NAND stage with PMOS pull-downs (both edges of q one stage from outp/outn)
    "nandq p3 q1.5": NAND(p=3.0, d=None, q=1.5),
    "nandq p3 q1": NAND(p=3.0, d=None, q=1.0),
    "nandq p3 q1.5, tail 8, latch P 2, eqser 2": NAND(p=3.0, d=None, q=1.5, tail={"w": 8.0},
                                                      latp={"w": 2.0}, rstint=None, eqser=EQSER),
    "nandq p3 q1.5, latch P 2, eqser 2": NAND(p=3.0, d=None, q=1.5, latp={"w": 2.0}, rstint=None,
                                              eqser=EQSER),
    "nandq p3 q1.5, tail 8, latch P 2, eqser 4": NAND(p=3.0, d=None, q=1.5, tail={"w": 8.0},
                                                      latp={"w": 2.0}, rstint=None,
                                                      eqser=dict(EQSER, w=4.0)),
    "nandq p3 q1.5, tail 8, latch P 2": NAND(p=3.0, d=None, q=1.5, tail={"w": 8.0},
                                             latp={"w": 2.0}),
    "feet pp3 d1 bp2 bn0.5 pd2": FEET(pp=3.0, d=1.0, bp=2.0, bn=0.5, pd=2.0),
    "feet pp3 d1 bp2 bn0.5 pd2, latch P 2, eqser 2": FEET(pp=3.0, d=1.0, bp=2.0, bn=0.5, pd=2.0,
                                                          latp={"w": 2.0}, rstint=None, eqser=EQSER),
    "feet pp2 d0.65, tail 8, latch P 2, eqser 2": FEET(tail={"w": 8.0}, latp={"w": 2.0},
                                                        rstint=None, eqser=EQSER),
})
CAND_CORNERS = ("tt", "ss/-40", "ff/85")
META_VOD = [0.1e-3, 0.2e-3, 0.5e-3]
CAND_YAML = b.HERE / "study_candidates.yaml"


def _drain_nets(text: str) -> list:
    """The nets the dip/din reset PMOS (gate on clk) pull up, other than outp/outn: dip and din
    (named by the extraction), as `xc.<node>` probes; [] when there is no such device."""
    import re
    nets = []
    for ln in text.splitlines():
        t = ln.split()
        if len(t) > 5 and t[0][:1] in "Xx" and t[5] == "sg13_lv_pmos" and t[2].split(".")[0] == "clk":
            for n in (t[1], t[3]):
                base = n.split(".")[0]
                if base not in ("outp", "outn", "vdd") and n not in nets and not any(
                        m.split(".")[0] == base for m in nets):
                    nets.append(n)
    return [f"xc.{re.sub(r'[^A-Za-z0-9_.]', '_', n)}" for n in nets]


def reset_deck(corner: pdk.Corner, dut_text: str) -> str:
    """Reset completeness: the input alternates ±10 mV (q toggles); outp/outn and the
    input-pair drains (dip, din: the nets the clk-gated PMOS other than M7/M8 pull up) 5 ps
    before the third clock edge, i.e. at the end of a reset phase that follows a decision."""
    vdd = corner.vdd
    probes = ["outp", "outn"] + _drain_nets(dut_text)
    meas = "\n".join(f"meas tran r{i}_end find v({n}) at=2.495n" for i, n in enumerate(probes))
    return (b.header(corner, dut_text, title="reset") + b.clock(vdd=vdd)
            + b.ideal_inputs("Vd vd 0 pulse(-10m 10m 1.05n 20p 20p 0.98n 2n)")
            + b.dut() + f".ic v(q)=0 v(qb)={vdd:g}\n.control\nset num_threads=1\ntran 1p 2.6n\n"
            + meas + "\n.endc\n.end\n")


def timeline_deck(corner: pdk.Corner, dut_text: str, center: float) -> str:
    """The 10 mV decision deck with the intermediate instants (ps after the clock edge): the
    output common mode 0.3 V below VDD (end of integration), outn at VDD/2 (regeneration),
    qb at VDD/2 falling (SR set) and q at VDD/2 (t_dec)."""
    v = corner.vdd
    extra = (f"let ocm = (v(outp) + v(outn)) / 2\n"
             f"meas tran t_cm when ocm={v - 0.3:g} fall=1\n"
             f"meas tran t_on when v(outn)={v / 2:g} fall=1\n"
             f"let tl_cm = t_cm - tclk\nlet tl_outn = t_on - tclk\n"
             f"print tl_cm tl_outn\n")
    return b.decision_deck(corner, 10e-3, dut_text, center).replace("let tdec = tq - tclk\n",
                                                                     extra + "let tdec = tq - tclk\n")


def fall_deck(corner: pdk.Corner, dut_text: str, center: float, vod: float = 10e-3) -> str:
    """The decision deck mirrored: q starts at 1 (.ic), the input is center - vod, and the time
    from the clock edge to q falling through VDD/2 (tfall; tdec of the opposite decision).
    With a direct-drive output stage q rises one stage after outn falls but falls only after
    qb has risen: the bisections read q 470 ps after the edge, so a late fall biases the
    threshold measured from q = 1."""
    v = corner.vdd
    return (b.decision_deck(corner, -vod, dut_text, center)
            .replace(f".ic v(q)=0 v(qb)={v:g}", f".ic v(q)={v:g} v(qb)=0")
            .replace(f"meas tran tq when v(q)={v / 2:g} rise=1", f"meas tran tq when v(q)={v / 2:g} fall=1")
            .replace(f"meas tran tqb when v(qb)={v / 2:g} fall=1", f"meas tran tqb when v(qb)={v / 2:g} rise=1")
            .replace("let tdec = tq - tclk\nprint tdec\n", "let tfall = tq - tclk\nprint tfall\n"))


# template devices of the optional sizing keys: a candidate that names one is refused when the
# template does not draw it (it would silently be the base netlist)
OPTIONAL = {"pushp": ("M21", "M22"), "eqint": ("M23", "M24"), "nandp": ("M12", "M14"),
            "nandd": ("M25", "M26"), "eqser": ("M23", "M24"), "keepf": ("M27", "M28"),
            "nandq": ("M29", "M30")}


def _cand_texts(ch: dict, tag: str, extract: bool = True) -> dict:
    from ...verify import pex
    from . import layout as lay
    orig = b.sizing
    sz = _variant(ch)
    txt = nl.build(sizing=sz, per_finger=False).text
    for key, devs in OPTIONAL.items():
        if key in ch and not all(f"\nX{d} " in txt for d in devs):
            raise SystemExit(f"candidate key {key!r} needs the template devices {devs}, which "
                             "the template did not render for this sizing")
    t0 = time.time()
    try:
        b.sizing = lambda path=None, sz=sz: __import__("copy").deepcopy(sz)
        sch = nl.build(sizing=sz).text
        ext = pex.extract("sacomp", run_dir=OUT / "cand" / tag / "pex",
                          cell=lay.build()).netlist.read_text() if extract else None
    finally:
        b.sizing = orig
    return {"schematic": sch, "extracted": ext, "pex_s": round(time.time() - t0, 1)}


def _cand_tag(name: str) -> str:
    return "c_" + "".join(c if c.isalnum() else "_" for c in name)[:48]


def candidates(workers: int, names=None, sources=("extracted",)) -> dict:
    """Each candidate extracted (layout.py draws it, Magic extracts it; no DRC/LVS here: the
    check does those on the one kept) at tt, ss/-40, ff/85 with the check's benches: offset_sys
    (mean of the bisections from both held decisions), t_dec at 10 mV about it, v_meta from
    0.1/0.2/0.5 mV (t = t0 - τ ln V at 500 ps), hysteresis (threshold after ±50 mV), energy per
    decision (clock included; its clock part beside it) and the reset deck."""
    cs = _corners()
    names = names or list(CANDIDATES)
    res = {}
    for name in names:
        ch = CANDIDATES[name]
        tag = _cand_tag(name)
        t0 = time.time()
        texts = _cand_texts(ch, tag, "extracted" in sources)
        out = {"changes": ch, "pex_s": texts["pex_s"]}
        for src in sources:
            t = texts[src]
            crn = CAND_CORNERS
            jobs = []
            for cn in crn:
                d = OUT / "cand" / tag / src / cs[cn].name
                for q0 in (0, 1):
                    jobs.append((b.offset_deck(cs[cn], None, t, q0=q0), d / f"vos_q{q0}", "vos"))
                for pv in (-50e-3, 50e-3):
                    jobs.append((b.memory_deck(cs[cn], pv, t), d / f"mem{pv:+g}", "mem"))
                jobs.append((b.energy_deck(cs[cn], dut_text=t), d / "energy", "energy"))
                jobs.append((reset_deck(cs[cn], t), d / "reset", "reset"))
            _run(jobs, workers)
            r, jobs = {}, []
            for cn in crn:
                d = OUT / "cand" / tag / src / cs[cn].name
                v0, v1 = (_m(d / f"vos_q{q0}" / "vos.log", "vos") * 1e3 for q0 in (0, 1))
                a, c2 = (_m(d / f"mem{pv:+g}" / "mem.log", "vth") * 1e3 for pv in (-50e-3, 50e-3))
                lg, rl = d / "energy" / "energy.log", d / "reset" / "reset.log"
                r[cn] = {"offset_sys_mV": (v0 + v1) / 2, "offset_q0_q1_mV": [v0, v1],
                         "hysteresis_mV": abs(a - c2) / 2,
                         "energy_fJ": _m(lg, "edec") * 1e15, "energy_clk_fJ": _m(lg, "eclk") * 1e15,
                         "reset_end_V": [_m(rl, f"r{i}_end") for i in range(4)]}
                vs = r[cn]["offset_sys_mV"] * 1e-3 if np.isfinite(r[cn]["offset_sys_mV"]) else 0.0
                jobs.append((timeline_deck(cs[cn], t, vs), d / "tdec", "tdec"))
                jobs.append((fall_deck(cs[cn], t, vs), d / "tfall", "tdec"))
                for v in META_VOD:
                    jobs.append((b.decision_deck(cs[cn], v, t, vs), d / "vod" / f"{v:g}", "tdec"))
            _run(jobs, workers)
            for cn in crn:
                d = OUT / "cand" / tag / src / cs[cn].name
                r[cn]["t_dec_ps"] = _m(d / "tdec" / "tdec.log", "tdec") * 1e12
                r[cn]["timeline_ps"] = {k: _m(d / "tdec" / "tdec.log", k) * 1e12
                                        for k in ("tl_cm", "tl_outn", "tdecb", "tdec")}
                r[cn]["t_fall_ps"] = _m(d / "tfall" / "tdec.log", "tfall") * 1e12
                tv = [_m(d / "vod" / f"{v:g}" / "tdec.log", "tdec") * 1e12 for v in META_VOD]
                r[cn]["t_small_ps"] = tv
                if all(np.isfinite(tv)):
                    slope, icpt = np.polyfit(np.log(META_VOD), tv, 1)
                    r[cn]["tau_ps"] = -slope
                    r[cn]["v_meta_uV"] = float(np.exp((b.TCLK / 2 * 1e12 - icpt) / slope)) * 1e6
                else:
                    r[cn]["tau_ps"], r[cn]["v_meta_uV"] = float("nan"), float("nan")
            out[src] = r
        out["seconds"] = round(time.time() - t0, 1)
        res[name] = out
        _cand_save(name, out, workers)
        for src in sources:
            print(f"  {name} [{src}] {out['seconds']:.0f} s  " + "  ".join(
                f"{cn}: t {v['t_dec_ps']:.0f} E {v['energy_fJ']:.0f} vm {v['v_meta_uV']:.3g} "
                f"h {v['hysteresis_mV']:.3g} os {v['offset_sys_mV']:.3g}" for cn, v in out[src].items()),
                flush=True)
    return {"rows": res, "corners": list(CAND_CORNERS)}


def _rnd(x):
    if isinstance(x, dict):
        return {k: _rnd(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_rnd(v) for v in x]
    if isinstance(x, float):
        return float(f"{x:.4g}") if np.isfinite(x) else None
    return x


def _cand_save(name: str, out: dict, workers: int) -> None:
    """Write (or replace) one candidate in the study record study_candidates.yaml."""
    import yaml
    data = yaml.safe_load(CAND_YAML.read_text()) if CAND_YAML.is_file() else None
    data = data or {"command": "python -m shuntpeak.blocks.comparator.study --part candidates "
                               "[--cand NAME] [--schematic] --workers 2", "candidates": {}}
    rec = _rnd(out)
    rec["workers"] = workers
    rec["date_utc"] = time.strftime("%Y-%m-%d %H:%M", time.gmtime())
    data["candidates"].setdefault(name, {}).update(rec)
    CAND_YAML.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True, width=100))


def esplit(workers: int) -> dict:
    """Where the energy goes (schematic, tt and ff/85): the energy deck with the PMOS sources
    split over separate supplies: output stage (buffer and SR PMOS M12/M14/M18/M20), reset
    (M7-M10, i.e. the recharge of outp/outn and dip/din), latch PMOS M5/M6; the clock part as
    in the check (charge into the clk pin). The NMOS-only rest draws nothing from VDD."""
    import re
    grp = {12: "vddo", 14: "vddo", 18: "vddo", 20: "vddo", 21: "vddo", 22: "vddo",
           7: "vddr", 8: "vddr", 9: "vddr", 10: "vddr", 23: "vddr", 24: "vddr", 5: "vddl", 6: "vddl"}
    out = []
    for ln in nl.build().text.splitlines():
        m = re.match(r"^(XM(\d+)_f\d+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_pmos.*)$", ln)
        if m:
            ln = f"{m.group(1)} {m.group(3)} {m.group(4)} {grp[int(m.group(2))]} vdd {m.group(7)}"
        out.append(ln)
    hdr = ".subckt sacomp inp inn clk q qb outp outn vdd vss"
    t2 = "\n".join(out).replace(hdr, hdr + " vddo vddr vddl") + "\n"
    cs, jobs = _corners(), []
    for cn in ("tt", "ff/85"):
        c = cs[cn]
        deck = b.energy_deck(c, dut_text=t2).replace(
            "Xc inp inn clk q qb outp outn vdd 0 sacomp",
            f"Xc inp inn clk q qb outp outn vdd 0 vddo vddr vddl sacomp\n"
            f"Vo vddo 0 {c.vdd:g}\nVr vddr 0 {c.vdd:g}\nVl vddl 0 {c.vdd:g}")
        deck = deck.replace("let ecore", "".join(
            f"meas tran q{k} integ i(v{k}) from=1n to=9n\nlet e{k} = -q{k}*{c.vdd:g}/8\n" for k in "orl")
            + "print eo er el\nlet ecore")
        jobs.append((deck, OUT / "esplit" / c.name, "e"))
    _run(jobs, workers)
    res = {}
    for cn in ("tt", "ff/85"):
        r = spice.read_meas(OUT / "esplit" / cs[cn].name / "e.log")
        res[cn] = {"clock_fJ": r["eclk"] * 1e15, "reset_fJ": r["er"] * 1e15,
                   "latch_pmos_fJ": r["el"] * 1e15, "output_stage_fJ": r["eo"] * 1e15,
                   "total_fJ": r["edec"] * 1e15 + (r["eo"] + r["er"] + r["el"]) * 1e15}
    return {"rows": res}


def cand_table(src: str = "extracted") -> str:
    """Markdown table of study_candidates.yaml: per candidate and corner t_dec, energy (clock
    part), v_meta, hysteresis and offset_sys of `src`."""
    import yaml
    data = yaml.safe_load(CAND_YAML.read_text())["candidates"]
    f = lambda v, fmt: "n/a" if v is None else format(v, fmt)
    rows = ["| candidate | corner | t_dec ps | energy fJ (clock) | v_meta µV | hysteresis mV | offset_sys mV |",
            "|---|---|---|---|---|---|---|"]
    for name, rec in data.items():
        for cn, v in (rec.get(src) or {}).items():
            rows.append(f"| {name} | {cn} | {f(v['t_dec_ps'], '.0f')} | {f(v['energy_fJ'], '.0f')} "
                        f"({f(v['energy_clk_fJ'], '.0f')}) | {f(v['v_meta_uV'], '.3g')} | "
                        f"{f(v['hysteresis_mV'], '.3g')} | {f(v['offset_sys_mV'], '.3g')} |")
    return "\n".join(rows)


def check_candidate(name: str, args: list) -> int:
    """`shuntpeak check comparator ARGS` on candidate NAME's sizing, in this process (sizing.yaml
    untouched: bench.sizing is replaced here only); results under build/comparator/study/check/."""
    import copy
    from ... import check
    sz = _variant(CANDIDATES[name])
    b.sizing = lambda path=None, sz=sz: copy.deepcopy(sz)
    if "--replay" in args:
        # re-reduce a finished run's decks (same sizing, same decks; nothing is simulated):
        # for a run whose reduction stopped after its simulations
        from . import measure
        args = [x for x in args if x != "--replay"]
        measure._run = lambda jobs, workers, label="", progress=False: 0.0
    src = "extracted" if "extracted" in args else "schematic"
    out = OUT / "check" / _cand_tag(name) / src
    return check.main(["comparator", *args, "--out", str(out)])


def kick(workers: int) -> dict:
    """The kickback rows alone at every corner of the comparator's matrix (5 MOS x 3
    temperatures): they run on the integrator's transistor-level output, so an integrator
    re-size moves them without a change here. Prints the worst corner of each row as a
    spec.yaml evidence line (the rest of the recorded extremes are unaffected)."""
    from ... import spec as specmod
    corners = [pdk.Corner(m, "typ", "typ", t) for m in pdk.MOS_CORNERS for t in pdk.TEMPS]
    plan = meas.Plan.make(corners, quick=True, seeds=[1, 2], dut_text=nl.build().text)
    plan.rows = {c.name: {"kick_diff", "kick_cm"} for c in corners}
    plan.pvt, plan.workers = False, workers
    meas._run.errors.clear()
    got = meas.run_plan(plan, OUT / "kick")["rows"]
    if meas._run.errors:
        raise SystemExit(f"bench errors: {meas._run.errors[-1]}")
    sp = specmod.load(Path(nl.__file__).with_name("spec.yaml"))
    res = {"rows": {c.spec: got[c.name] for c in corners}, "worst": {}}
    for rid in ("kick_diff", "kick_cm"):
        c = max(corners, key=lambda c: got[c.name][rid])
        v = got[c.name][rid]
        margin = sp.row(rid).judge(v)[1]
        res["worst"][rid] = {"corner": c.spec, "value": v, "margin": margin}
        print(f"  {rid}: worst {v:.4g} mV at {c.spec} (margin {margin:+.3g})", flush=True)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.comparator.study", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--part", action="append", choices=("fingers", "m3_width", "wiring", "resize", "candidates", "esplit", "kick"),
                    help="run only these parts (default all)")
    ap.add_argument("--seeds", type=int, default=60, help="seeds per form in `fingers` (default 60)")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--cand", action="append", help="`candidates`: only these (default all)")
    ap.add_argument("--schematic", action="store_true", help="`candidates`: also the schematic")
    ap.add_argument("--no-extracted", action="store_true", help="`candidates`: the schematic only")
    ap.add_argument("--check-cand", metavar="NAME",
                    help="run `shuntpeak check comparator CHECK_ARGS` on candidate NAME's sizing")
    ap.add_argument("--check-args", default="--corners tt --quick",
                    help="arguments of that check (one string; `--replay` re-reduces a finished "
                         "run's decks without simulating)")
    ap.add_argument("--table", choices=("extracted", "schematic"),
                    help="print the candidates' Markdown table from study_candidates.yaml")
    a = ap.parse_args(argv)
    if a.table:
        print(cand_table(a.table))
        return 0
    if a.check_cand:
        return check_candidate(a.check_cand, a.check_args.split())
    data = json.loads(JSON.read_text()) if JSON.is_file() else {}
    for part in a.part or ["fingers", "m3_width", "wiring", "resize"]:
        t0 = time.time()
        r = {"fingers": lambda: fingers(a.seeds, a.workers), "m3_width": lambda: m3_width(a.workers),
             "wiring": lambda: wiring(a.workers), "resize": lambda: resize(a.workers),
             "esplit": lambda: esplit(a.workers), "kick": lambda: kick(a.workers),
             "candidates": lambda: candidates(a.workers, a.cand,
                                              ("schematic",) if a.no_extracted else
                                              ("extracted", "schematic") if a.schematic else ("extracted",))}[part]()
        r["seconds"], r["workers"] = round(time.time() - t0, 1), a.workers
        r["sizing"] = b.sizing()["devices"]
        data[part] = r
        JSON.parent.mkdir(parents=True, exist_ok=True)
        JSON.write_text(json.dumps(data, indent=1))
        print(f"{part}: {r['seconds']:.0f} s on {a.workers} processes -> {JSON}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
