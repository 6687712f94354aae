"""Extracted-LNA closure study (issue 10): the back-annotated re-size.

The extracted netlist of one layout (Magic R and C of the wiring, route inductance, the
closest spirals' mutual) is kept as a fixed set of parasitics; the devices in it are swapped
for a candidate sizing's devices (`annotate`):

- MOS: each finger instance gets the candidate's finger width (finger counts fixed: the
  sizing's `--cont-w` convention); ad/as scale with the width, pd/ps move by 2·Δw;
- rppd and cap_cmim: the candidate's w and l (netlist.build's geometry);
- spirals: the candidate's lumped models replace the stitched ones (the coupled pair keeps its
  coupling coefficient k).

The wiring parasitics of the candidate's own layout differ (a bigger spiral moves the routes,
a smaller MIM has a smaller bottom plate), so a candidate found here counts only after a real
extraction of its own layout (`verify`: layout → DRC → LVS → PEX → benches).

    python -m shuntpeak.blocks.lna.study_closure extract [--sizing FILE] [--tag NAME]
        the real flow on a sizing, benches at tt (prints the rows; keeps the extracted netlist)
    python -m shuntpeak.blocks.lna.study_closure annotate --base TAG --sizing FILE
        a candidate on a base extraction's parasitics, benches at tt
    python -m shuntpeak.blocks.lna.study_closure slp --base TAG [--sizing FILE] [--iters N]
            [--corners SET] [--idd-max MA] [--held]
        sizing.slp on the back-annotated netlist (tt and --corners; --held: the extracted tt rows
        and the schematic held at its worst corners), best to build/lna_closure/slp_TAG
    python -m shuntpeak.blocks.lna.study_closure reff --base TAG [--nets g1,d1]
        the wiring's DC resistance from each net's label to each device's terminals
    python -m shuntpeak.blocks.lna.study_closure rshort --base TAG
        tt benches with the wiring R of one group of nets shorted at a time
    python -m shuntpeak.blocks.lna.study_closure scan --base TAG [--sizing FILE] [--vars A,B]
        back-annotated sensitivities: each variable x0.8 and x1.25 at tt
"""
from __future__ import annotations

import argparse
import copy
import json
import math
import re
import time
from pathlib import Path

import yaml

from ... import pdk, spice
from . import layout as L
from . import measure as M
from . import netlist as N

OUT = spice.BUILD / "lna_closure"
ROWS = ("s21_min_db", "s21_max_db", "s21_flat_db", "nf_max_db", "s11_max_db", "s22_max_db",
        "k_min", "mu_min", "idd_ma", "s21_10g_db")


# MIM bottom-plate wiring capacitance (Metal5 plate to substrate and neighbours), fit to the
# Magic extraction of Cc1 (62 fF, 74.8 µm square) and Cc3 (27 fF, 43.2 µm; CF1 and Cc2 within
# 1 fF of the fit): fF per µm² and per µm of perimeter
MIM_BP = True
MIM_BP_AREA = 0.00649
MIM_BP_PERIM = 0.0861


_base = L.net_base


def _key(model: str, nets: list):
    """A device's identity from its model and (base) nets, the same in the schematic and the
    extracted netlist: MOS by gate and the unordered drain/source pair."""
    nets = [_base(n) for n in nets]
    if model.startswith("sg13_lv_"):
        return (model, nets[1], frozenset((nets[0], nets[2])))
    if model in ("rppd", "rsil"):
        return (model, frozenset(nets[:2]))
    if model == "cap_cmim":
        return (model, frozenset(nets[:2]))
    return None


def _num(v: str) -> float:
    m = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    v = v.lower()
    return float(v[:-1]) * m[v[-1]] if v[-1] in m else float(v)


def annotate(ext_text: str, cand) -> str:
    """The extracted netlist `ext_text` with its devices and spiral models replaced by those of
    the candidate netlist `cand` (block.Netlist of the same topology)."""
    _, devs = L.parse(cand.text)
    want = {}
    for d in devs:
        k = _key(d.model, d.nets)
        if k is not None:
            want[k] = d
    out, cur, extra = [], None, []
    for ln in ext_text.splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
        elif tok and tok[0].lower().startswith(".ends"):
            if cur == "lna":
                out += extra
            cur = None
        elif cur == "lna" and tok and tok[0][0] in "Xx":
            plain = [t for t in tok[1:] if "=" not in t]
            p = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            k = _key(plain[-1], plain[:-1])
            d = want.get(k)
            if d is not None:
                if plain[-1].startswith("sg13_lv_"):
                    w0, w1 = _num(p["w"]) * 1e6, d.um("w")
                    if abs(w1 - w0) > 1e-6:
                        p["w"] = f"{w1:.6g}u"
                        for a in ("ad", "as"):
                            if a in p:
                                p[a] = f"{_num(p[a]) * 1e12 * w1 / w0:.6g}p"
                        for a in ("pd", "ps"):
                            if a in p:
                                p[a] = f"{_num(p[a]) * 1e6 + 2 * (w1 - w0):.6g}u"
                else:
                    if plain[-1] == "cap_cmim" and MIM_BP:
                        # the bottom plate's own wiring C follows the plate (fit to Magic:
                        # area and perimeter terms), a delta capacitor on its node
                        w0, l0 = _num(p["w"]) * 1e6, _num(p["l"]) * 1e6
                        w1, l1 = d.um("w"), d.um("l")
                        dc = MIM_BP_AREA * (w1 * l1 - w0 * l0) + MIM_BP_PERIM * 2 * (w1 + l1 - w0 - l0)
                        if abs(dc) > 1e-3 and _base(plain[1]) != "gnd":
                            extra.append(f"Cbp_{tok[0]} {plain[1]} gnd {dc * 1e-15:.4g}")
                    p["w"], p["l"] = d.p["w"], d.p["l"]
                ln = " ".join([tok[0]] + plain + [f"{a}={b}" for a, b in p.items()])
        out.append(ln)
    text = "\n".join(out) + "\n"
    # spiral models
    for name, sp in cand.spirals.items():
        new = sp.subckt().strip()
        pat = re.compile(rf"^\.subckt {re.escape(sp.subckt_name)} .*?^\.ends[^\n]*$", re.M | re.S)
        if pat.search(text):
            text = pat.sub(lambda _m: _strip_comments(new), text, count=1)
    # the coupled pair: rebuild from the candidate's two models with the same k
    m = re.search(r"^\.subckt (spiral_pair_(\w+?)_(\w+)) .*?^\.ends[^\n]*$", text, re.M | re.S)
    if m:
        a, b = m.group(2), m.group(3)
        k = float(re.search(r"^K_L0a_L0a \S+ \S+ (\S+)", m.group(0), re.M).group(1))
        ba, bb = (_body(cand.spirals[n]) for n in (a, b))
        text = text.replace(m.group(0), "\n".join(L.pair_subckt(m.group(1), ba, bb, k)))
    return text


def _strip_comments(sub: str) -> str:
    return "\n".join(ln for ln in sub.splitlines() if not ln.startswith("*"))


def _body(sp) -> list:
    lines = [ln for ln in sp.subckt().splitlines() if ln.strip() and not ln.startswith("*")]
    i = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    j = next(j for j, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    return lines[i + 1:j]


def rows_tt(netlist, out: Path, corners=None) -> dict:
    corners = corners or [pdk.TT]
    return L.ext_rows(netlist, corners, out)


def extract(sizing: dict | None, tag: str, drc: bool = True) -> tuple:
    """The real flow on `sizing` (layout → DRC → LVS → geomcheck → PEX), the extracted
    netlist kept as OUT/TAG/ext.cir; (netlist, extracted netlist, seconds)."""
    from ...verify import flow
    t0 = time.time()
    nl = N.build(sizing=sizing)
    ext = flow.extracted("lna", nl, OUT / tag / "flow", False)
    (OUT / tag).mkdir(parents=True, exist_ok=True)
    (OUT / tag / "ext.cir").write_text(ext.text)
    (OUT / tag / "sizing.yaml").write_text(yaml.safe_dump(nl.sizing, sort_keys=False))
    return nl, ext, time.time() - t0


def fmt(r: dict) -> str:
    return (f"S21 min {r['s21_min_db']:.2f} max {r['s21_max_db']:.2f} flat {r['s21_flat_db']:.2f} "
            f"NF {r['nf_max_db']:.2f} S11 {r['s11_max_db']:.2f} S22 {r['s22_max_db']:.2f} "
            f"K {r['k_min']:.2f} mu {r['mu_min']:.3f} I {r['idd_ma']:.2f} S21@10G {r['s21_10g_db']:.2f}")


# --- back-annotated SLP --------------------------------------------------------------------
BASE_TEXT: dict = {}


def _evaluate_annotated(s: dict, run_dir: Path, corner=pdk.TT) -> dict:
    """sizing.evaluate on the back-annotated netlist: the quick benches of the candidate's
    devices inside the base layout's parasitics; headroom and supply current from the
    candidate's schematic op (the wiring moves them by a few mV / µA)."""
    from ... import rfbench
    nl0 = N.build(s)
    text = annotate(BASE_TEXT["text"], nl0)
    r = rfbench.measure(M.biased_text(text), "lna", corner, run_dir, M.IREF_BENCH, quick=True, iip3=False)
    spice.run(M.op_deck(nl0, corner), Path(run_dir) / "op", "op")
    op = M.read_op(Path(run_dir) / "op" / "op.txt")
    r["hr_min_v"] = min(M.headroom(op).values())
    if abs(r["idd_ma"] - op["v"]["ilna"] * 1e3) > 1.0:
        # the bench's operating point landed elsewhere (seen: 14.2 mA for a 7.8 mA block after a
        # spiral-model-only change; the same text's plain op deck finds 7.8 mA): not a result
        raise RuntimeError(f"bench op {r['idd_ma']:.2f} mA vs op deck {op['v']['ilna'] * 1e3:.2f} mA")
    r["idd_ma"] = op["v"]["ilna"] * 1e3
    return r


# --- resistance analyses of an extracted netlist ----------------------------------------------
def _lna_elements(text: str) -> list:
    return [tok for _, tok, inside in L.cell_elements(text) if inside]


def reff(text: str, net: str) -> dict:
    """{device key: ohm}: the DC resistance of the wiring of `net` (Magic's resistors, route
    inductors as shorts) from the node named `net` (its label) to all terminals of each device
    group on that net, the other groups' terminals left open."""
    import numpy as np
    import scipy.sparse as sps
    import scipy.sparse.linalg as spl
    els = _lna_elements(text)
    R = [(t[1], t[2], _num(t[3])) for t in els if t[0][0] in "Rr" and len(t) == 4]
    R += [(t[1], t[2], 1e-6) for t in els if t[0].startswith("Lr")]
    groups = {}
    for t in els:
        if t[0][0] not in "Xx":
            continue
        plain = [x for x in t[1:] if "=" not in x]
        nodes, model = plain[:-1], plain[-1]
        key = f"{model}:{','.join(_base(n) for n in nodes)}"
        for k, n in enumerate(nodes):
            if _base(n) == net and n != net:
                groups.setdefault(f"{key} #{k}", set()).add(n)
    out = {}
    for key, sinks in sorted(groups.items()):
        nodes = sorted({n for a, b, _ in R for n in (a, b) if _base(a) == net or _base(b) == net} | {net} | sinks)
        idx = {n: i for i, n in enumerate(nodes)}
        G = sps.lil_matrix((len(nodes), len(nodes)))
        for a, b, r in R:
            if a in idx and b in idx:
                g, i, j = 1 / r, idx[a], idx[b]
                G[i, i] += g; G[j, j] += g; G[i, j] -= g; G[j, i] -= g
        keep = [i for n, i in idx.items() if n not in sinks]
        I = np.zeros(len(keep))
        I[keep.index(idx[net])] = 1.0
        try:
            v = spl.spsolve(G.tocsr()[keep][:, keep].tocsc(), I)
            val = float(v[keep.index(idx[net])])
            out[key] = val if val < 1e6 else float("inf")     # not joined by wiring R
        except Exception:
            out[key] = float("inf")
    return out


RSHORT_GROUPS = [("g1",), ("d1", "s2"), ("d2",), ("n_l1",), ("t1", "n_c3"), ("g3",), ("d3",), ("n_l4",),
                 ("g4",), ("s4", "out"), ("n_f1", "n_f2"), ("in", "n_cc"), ("vdd",), ("gnd",)]


def short_r(text: str, nets) -> str:
    """The netlist with the wiring resistors of `nets` shorted (100 µΩ)."""
    return L.without(text, "R", nets)


# --held: the extracted rows at tt against their limits, the schematic at the rows' worst
# corners held at the committed sizing's values (quick benches; "not worse than now"): a
# candidate found so can be applied without re-opening issue 8's corners
HELD = {  # corner: {row: (kind, limit)}; schematic, quick benches, committed a1c4a41 values
    "ss/wcs/wcs/85": {"s21_min_db": ("min", 12.29), "nf_max_db": ("max", 5.34), "s11_max_db": ("max", -8.56)},
    "ff/wcs/wcs/-40": {"s11_max_db": ("max", -8.62), "s21_flat_db": ("max", 1.57)},
    "ff/bcs/typ/85": {"idd_ma": ("max", 10.19), "s21_min_db": ("min", 12.29)},
    "ff/bcs/bcs/-40": {"mu_min": ("min", 1.046), "s11_max_db": ("max", -8.56)},
}
HELD_TT = {"s21_min_db": ("min", 12.0), "nf_max_db": ("max", 5.0), "s11_max_db": ("max", -9.0),
           "s21_flat_db": ("max", 3.0), "s22_max_db": ("max", -10.0), "k_min": ("min", 1.0),
           "mu_min": ("min", 1.0), "hr_min_v": ("min", 0.05), "idd_ma": ("max", 7.8)}
HELD_UNIT = {"hr_min_v": 0.025, "idd_ma": 0.1, "mu_min": 0.01}


def _held_margins(s: dict, run_dir: Path, margin: float = 0.0):
    import numpy as np
    from . import sizing as S
    m, names = [], []
    r = _evaluate_annotated(s, run_dir / "tt")
    for k, (kind, lim) in HELD_TT.items():
        lim_m = lim + (margin if kind == "min" else -margin) * (0 if k in HELD_UNIT else 1)
        m.append((r[k] - lim_m if kind == "min" else lim_m - r[k]) / HELD_UNIT.get(k, 1.0))
        names.append(("tt extracted", k))
    for spec_, rows in HELD.items():
        c = pdk.corner_set(spec_, [])[0]
        rc = S._schematic_evaluate(s, run_dir / c.name, c)
        for k, (kind, lim) in rows.items():
            m.append((rc[k] - lim if kind == "min" else lim - rc[k]) / HELD_UNIT.get(k, 1.0))
            names.append((c.name + " schematic", k))
    return np.array(m), names


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.blocks.lna.study_closure")
    ap.add_argument("what", choices=("extract", "annotate", "slp", "reff", "rshort", "scan"))
    ap.add_argument("--nets", default=None, help="reff: comma list of nets")
    ap.add_argument("--sizing", help="sizing.yaml of the candidate (default: the block's)")
    ap.add_argument("--tag", default="cand")
    ap.add_argument("--base", default="base", help="tag of the extraction whose parasitics are kept")
    ap.add_argument("--iters", type=int, default=8)
    ap.add_argument("--margin", type=float, default=0.5)
    ap.add_argument("--vars", default=None)
    ap.add_argument("--corners", default=None, help="corners besides tt for slp (default none)")
    ap.add_argument("--step", type=float, default=0.1)
    ap.add_argument("--idd-max", type=float, default=None, help="slp: tt supply current at most (mA)")
    ap.add_argument("--held", action="store_true",
                    help="slp: extracted tt rows + the schematic held at its worst corners (HELD)")
    ap.add_argument("--rd1-w", type=float, default=None, help="study Rd1 as an rppd this wide (µm)")
    ap.add_argument("--no-bench", action="store_true", help="extract: the flow only")
    a = ap.parse_args(argv)
    pdk.pdk_root()
    if a.rd1_w:
        # a study of the netlist with Rd1 drawn wider (netlist.RES_KIND): lower Rd1 than the
        # 6 µm rppd's 34 ohm floor at the kit's 0.5 µm minimum length
        N.RES_KIND["Rd1"] = ("rppd", a.rd1_w)
    sizing = yaml.safe_load(Path(a.sizing).read_text()) if a.sizing else None
    t0 = time.time()
    if a.what == "extract":
        nl, ext, sec = extract(sizing, a.tag)
        if a.no_bench:
            print(f"{a.tag}: extracted in {sec:.0f} s: {OUT / a.tag / 'ext.cir'}")
            return 0
        r = rows_tt(ext, OUT / a.tag / "rows")[pdk.TT.name]
        (OUT / a.tag / "rows_tt.json").write_text(json.dumps(r, indent=1))
        print(f"{a.tag} extracted tt: {fmt(r)}  (flow {sec:.0f} s, total {time.time() - t0:.0f} s)")
        return 0
    base = (OUT / a.base / "ext.cir").read_text()
    if a.what == "reff":
        for net in (a.nets or "g1,d1,s2,d2,d3,s4,gnd,in,out,n_c3").split(","):
            for k, v in reff(base, net).items():
                print(f"{net:5s} {k:50s} {v:8.3f} ohm")
        return 0
    if a.what == "rshort":
        nl = N.build(sizing=sizing)
        for g in RSHORT_GROUPS:
            r = rows_tt(nl.with_text(short_r(base, set(g)), "extracted"), OUT / a.tag / "rshort" / "_".join(g))[pdk.TT.name]
            print(f"R shorted on {','.join(g):10s} {fmt(r)}", flush=True)
        return 0
    if a.what == "scan":
        from . import sizing as S
        S.CONT_W = True
        s0 = sizing or N.load_sizing()

        def ev(s, tag):
            nl = N.build(s)
            return rows_tt(nl.with_text(annotate(base, nl), "extracted"), OUT / a.tag / "scan" / tag)[pdk.TT.name]
        r0 = ev(s0, "start")
        print(f"start {fmt(r0)}", flush=True)
        for sec, n, _ in S.VARS:
            if a.vars and n not in a.vars.split(","):
                continue
            for f in (0.8, 1.25):
                s1 = copy.deepcopy(s0)
                S.put(s1, sec, n, S.get(s1, sec, n) * f)
                try:
                    r = ev(s1, f"{n}_{f}")
                except Exception as e:
                    print(f"{n} x{f}: failed ({str(e).splitlines()[0]})")
                    continue
                print(f"{n + ' x' + str(f):12s} " + " ".join(
                    f"d{k.split('_')[0]}{'' if k != 's21_flat_db' else 'flat'} {r[k] - r0[k]:+.2f}"
                    for k in ("s21_min_db", "nf_max_db", "s11_max_db", "s21_flat_db", "idd_ma")), flush=True)
        return 0
    if a.what == "annotate":
        nl = N.build(sizing=sizing)
        text = annotate(base, nl)
        (OUT / a.tag).mkdir(parents=True, exist_ok=True)
        (OUT / a.tag / "annotated.cir").write_text(text)
        r = rows_tt(nl.with_text(text, "extracted"), OUT / a.tag / "ann_rows")[pdk.TT.name]
        print(f"{a.tag} annotated on {a.base} tt: {fmt(r)}  ({time.time() - t0:.0f} s)")
        return 0
    # slp on the annotated netlist
    from . import sizing as S
    BASE_TEXT["text"] = base
    S._schematic_evaluate = S.evaluate
    S.evaluate = _evaluate_annotated
    if a.held:
        S.margins = lambda s, run_dir: _held_margins(s, run_dir, a.margin)
    S.CONT_W = True
    if a.idd_max:
        # tt's supply current capped: the current's worst corner (ff/bcs/typ/85) draws ~1.33x
        # tt's, and the schematic is already at 10.19 mA there (limit 10)
        S.SLP_LIMITS = dict(S.SLP_LIMITS, idd_ma=("max", a.idd_max + a.margin * 0.8))
        S.SLP_UNIT = dict(S.SLP_UNIT, idd_ma=0.1)     # 0.1 mA over the cap weighs as 1 dB
    S.SLP_ROWS = S.slp_rows(a.margin)
    S.CORNERS = [] if not a.corners else [c for c in pdk.corner_set(a.corners, S.worst_corners()) if c != pdk.TT]
    if a.vars:
        want = a.vars.split(",")
        S.VARS = [v for v in S.VARS if v[1] in want]
    s0 = sizing or N.load_sizing()
    run = OUT / f"slp_{a.tag}"
    s, m, n = S.slp(s0, run, a.iters, 2.5, step=a.step)
    S.write_sizing(s, path=run / "final_sizing.yaml",
                   note=f"back-annotated slp on {a.base}: {n} evaluations, worst margin {m.min():+.3f}, "
                        f"{time.time() - t0:.0f} s")
    print(f"final worst margin {m.min():+.3f}; {run / 'final_sizing.yaml'}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
