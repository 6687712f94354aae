"""The bias cell's benches (block interface): run on whatever Netlist they are given.

Loads (bench only): `ilna` feeds a replica of the LNA's bias diode Mb (its W/L read from the
LNA's sizing.yaml); `isq` feeds a replica of the squarer's iref diode MB (read from the squarer's
sizing.yaml) and `iint` one of the integrator's MB (INTEGRATOR_MB below), each an NMOS diode to
gnd written as those blocks write it (one finger per instance). A 0 V source in series with each
load reads its current. The cell's supply current (idd) excludes isq and iint: the squarer's and
integrator's current budgets include their reference currents (system_spec.yaml).

Per corner:
- dc     op (currents, supply current, the replica's gm, a 1 kΩ rppd replica's resistance),
         dc sweep of the supply 1.08–1.32 V (line sensitivity), ac from the supply (PSRR at the
         LNA's iref pin), .noise of the ilna output current (a CCVS of 1 V/A reads it);
- start  supply ramps 0 → vdd in 1 µs and in 1 ms (transient), settling of every output;
- mc     one op deck per Monte Carlo seed (`.option seed=N`, mos_<corner>_mismatch);
- nf     the LNA's noise deck (blocks/bias/lna_noise.cir.j2, a copy of rf/noise.cir.j2) with this
         cell, then with an ideal iref of the current the cell gave (read in the first deck): the
         NF increase is the cell's noise alone; a third deck with the LNA's ideal 100 µA shows
         the bias point's effect (recorded, not judged here).
"""
from __future__ import annotations

import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ... import pdk, rfbench, spice
from ...block import Netlist, Options, progress
from ...fingers import FINGER

# The integrator's iref diode MB (shuntpeak/blocks/integrator/sizing.yaml: w 16 µm total over
# 2 fingers, l 0.26 µm), replicated here rather than imported (the integrator's benches will use
# this cell; tests/test_bias.py checks the copy against the integrator's sizing when it exists).
INTEGRATOR_MB = {"w": 16.0, "l": 0.26, "ng": 2}
R_REPLICA = {"w": 1.0, "l": 3.8}                # rppd replica, ≈ 1 kΩ at typ (µm)
RAMPS = {"fast": 1e-6, "slow": 1e-3}            # supply ramp times (s)
SETTLE_AFTER = {"fast": 20e-6, "slow": 50e-6}   # simulated time after the ramp (s)
SETTLE_BAND = 0.10                              # "reached": within ±10 % of final, and stays
DEFAULT_SEEDS = {"quick": list(range(1, 11)), "full": list(range(1, 21)), "long": list(range(1, 21))}
LINE = (1.08, 1.32)
BAND = rfbench.BAND
OUTS = ("ilna", "isq", "iint")
# gm·R of the LNA's bias diode at the LNA's design point (ideal 100 µA, tt): measured by
# gm_r_design(); the gm_r_lna row is judged against it (spec.yaml gives the limits)


def lna_mb() -> dict:
    from ..lna import netlist as lna_nl
    mb = lna_nl.load_sizing()["mos"]["Mb"]
    return {"w": mb["w"], "l": mb["l"], "ng": mb["ng"]}


def squarer_mb() -> dict:
    from ..squarer import netlist as sq_nl
    mb = sq_nl.load_sizing()["mos"]["MB"]
    return {"w": mb["w"], "l": mb["l"], "ng": mb["ng"]}


def _diode(name: str, node: str, d: dict) -> str:
    """An NMOS diode to ground as the consumers write it: ng instances of one finger (w = total)."""
    return (f"X{name} {node} {node} 0 0 sg13_lv_nmos w={d['w'] / d['ng']:g}u l={d['l']}u ng=1 "
            f"m={d['ng']}")


def for_lna(netlist: Netlist) -> tuple[str, str]:
    """This cell as a subcircuit `bias_lna vdd gnd iref` that drives the LNA's iref pin.

    The squarer's and integrator's outputs are loaded by replicas of their consumers' iref
    diodes (kit devices), so that the cell runs at the operating point it has on the chip.
    Returns (text, subckt name)."""
    name = f"{netlist.subckt}_lna"
    text = (netlist.text + f"\n.subckt {name} vdd gnd iref\n"
            f"X0 vdd gnd iref isq iint {netlist.subckt}\n"
            + _diode("Dsq", "isq", squarer_mb()).replace(" 0 0 ", " gnd gnd ") + "\n"
            + _diode("Dint", "iint", INTEGRATOR_MB).replace(" 0 0 ", " gnd gnd ") + "\n"
            f".ends {name}\n")
    return text, name


def for_consumers(netlist: Netlist, pins=("isq",)) -> tuple[str, str]:
    """This cell as a subcircuit `bias_<pins> vdd gnd <pins...>` for a consumer's bench (the
    squarer's and the integrator's, issue 12): the named outputs are its pins, every other output
    drives a replica of its own consumer's iref diode (kit devices, as for_lna does), so the cell
    runs at its on-chip operating point. Returns (text, subckt name)."""
    loads = {"ilna": lna_mb(), "isq": squarer_mb(), "iint": INTEGRATOR_MB}
    unknown = set(pins) - set(OUTS)
    if unknown:
        raise ValueError(f"bias outputs are {OUTS}, not {sorted(unknown)}")
    name = f"{netlist.subckt}_" + "_".join(pins)
    nodes = " ".join(o if o in pins else f"ld_{o}" for o in OUTS)
    lines = [netlist.text, f".subckt {name} vdd gnd {' '.join(pins)}",
             f"X0 vdd gnd {nodes} {netlist.subckt}"]
    for o in OUTS:
        if o not in pins:
            lines.append(_diode(f"D{o}", f"ld_{o}", loads[o]).replace(" 0 0 ", " gnd gnd "))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", name


def _loads(mb: dict) -> str:
    return "\n".join([
        "Vxl ol nl 0",
        f"XLb nl nl 0 0 sg13_lv_nmos w={mb['w']}u l={mb['l']}u ng={mb['ng']}",
        "Vxs os ns 0",
        _diode("Ls", "ns", squarer_mb()),
        "Vxi oi ni 0",
        _diode("Li", "ni", INTEGRATOR_MB),
    ])


def _head(nl: Netlist, corner: pdk.Corner, title: str, seed: int | None = None) -> str:
    lines = [f"* bias cell: {title} at {corner.name}" + (f" seed {seed}" if seed else ""),
             corner.lib_lines()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [nl.text, f"XB vdd 0 ol os oi {nl.subckt}", _loads(lna_mb())]
    return "\n".join(lines) + "\n"


def _op_lines() -> str:
    return ("op\nlet ilna = i(vxl)\nlet isq = i(vxs)\nlet iint = i(vxi)\nlet idd = -i(vdd) - isq - iint\n"
            "let gmb = @n.xlb.nsg13_lv_nmos[gm]\nlet vref = v(nl)\nlet vsq = v(ns)\nlet vint = v(ni)\n"
            "print ilna isq iint idd gmb vref vsq vint\n")


def mos_devices(nl: Netlist) -> list[tuple[str, str]]:
    """(instance, n|p) of one instance per MOS of the cell's own subcircuit (its first finger,
    `XMN1_f1`, when it is written per finger), for the headroom print; an extracted netlist
    with other names simply prints nothing."""
    body = nl.text.split(f".subckt {nl.subckt} ")[-1].split(f".ends {nl.subckt}")[0]
    return [(d, t) for d, f, t in re.findall(rf"^X(\w+?({FINGER}\d+)?) .*\bsg13_lv_(n|p)mos\b", body, re.M)
            if not f or f == f"{FINGER}1"]


def device_name(inst: str) -> str:
    """The schematic device of an instance name (MN1_f1 -> MN1)."""
    return re.sub(rf"{FINGER}\d+$", "", inst)


def _headroom_print(nl: Netlist, tag: str) -> str:
    out = []
    for d, t in mos_devices(nl):
        dev = f"@n.xb.x{d.lower()}.nsg13_lv_{t}mos"
        out.append(f"let hr_{tag}_{d.lower()} = abs({dev}[vds]) - abs({dev}[vdss])")
    names = " ".join(f"hr_{tag}_{d.lower()}" for d, _ in mos_devices(nl))
    return "\n".join(out) + (f"\nprint {names}\n" if names else "\n")


def dc_deck(nl: Netlist, corner: pdk.Corner, out: Path) -> str:
    r = R_REPLICA
    return (_head(nl, corner, "dc, line, ac, noise")
            + f"Vdd vdd 0 dc {corner.vdd} ac 1\n"
            + f"Vr rr 0 1\nXRr rr 0 0 rppd w={r['w']}u l={r['l']}u\n"
            + "Hn nout 0 Vxl 1\nRn nout 0 1e6\n"
            + ".control\nset num_threads=1\n" + _op_lines()
            + "let rrep = 1/abs(i(vr))\nprint rrep\n" + _headroom_print(nl, "nom")
            + f"dc Vdd {LINE[0]} {LINE[0]} 1\n" + _headroom_print(nl, "low")
            + f"dc Vdd {LINE[0]} {LINE[1]} 0.12\n"
            + f"wrdata {out}/line.txt i(vxl) i(vxs) i(vxi)\n"
            + "ac dec 10 1e5 1e10\n"
            + f"wrdata {out}/ac.txt v(nl) i(vxl)\n"
            + "noise v(nout) Vdd dec 50 1e5 2e10\nsetplot previous\n"
            + f"wrdata {out}/noise.txt onoise_spectrum\n"
            + ".endc\n.end\n")


def start_deck(nl: Netlist, corner: pdk.Corner, ramp: str, out: Path) -> str:
    tr = RAMPS[ramp]
    stop = tr + SETTLE_AFTER[ramp]
    return (_head(nl, corner, f"start-up, supply ramp {tr:g} s")
            + f"Vdd vdd 0 pwl(0 0 {tr:g} {corner.vdd})\n"
            # gear and reltol 1e-4: with the defaults the integration stopped ("timestep too
            # small" at n1) as the core latched at some corners (tt, 1 ms ramp to 1.26 V;
            # tt/bcs/wcs/-40): a smooth ~1 µs snap, no oscillation (waveform checked)
            + ".option method=gear reltol=1e-4\n"
            + ".control\nset num_threads=1\n"
            + f"tran {spice.fmt(stop / 4000)} {spice.fmt(stop)} 0 {spice.fmt(stop / 2000)}\n"
            + f"wrdata {out}/start.txt i(vxl) i(vxs) i(vxi) v(vdd)\n"
            + ".endc\n.end\n")


def mc_deck(nl: Netlist, corner: pdk.Corner, seed: int) -> str:
    return (_head(nl, corner.with_mismatch(), "mismatch op", seed=seed)
            + f"Vdd vdd 0 {corner.vdd}\n"
            + ".control\nset num_threads=1\n" + _op_lines() + ".endc\n.end\n")


_LNA = {}


def _lna():
    if "nl" not in _LNA:
        from ..lna import netlist as lna_nl
        _LNA["nl"] = lna_nl.build()
    return _LNA["nl"]


def nf_deck(nl: Netlist | None, corner: pdk.Corner, out: Path, nf_pts: int,
            iref: float | None = None) -> str:
    """The LNA's noise deck; nl None = an ideal iref as in shuntpeak/rf/noise.cir.j2 (of the
    LNA's design value, or `iref`)."""
    lna = _lna()
    bias, bias_name = for_lna(nl) if nl is not None else ("", "")
    return spice.render("blocks/bias/lna_noise.cir.j2", corner=corner, libs=corner.lib_lines(),
                        dut=lna.text, dut_name=lna.subckt, bias=bias, bias_name=bias_name,
                        iref=iref or lna.sizing["iref"], vdd=corner.vdd, nf_pts=nf_pts, out=out)


def _run(jobs, workers, errors):
    def one(j):
        try:
            spice.run(*j)
        except spice.SimError as e:
            errors.append(str(e).splitlines()[0])
    with ThreadPoolExecutor(max(1, workers)) as ex:
        list(ex.map(one, jobs))


def _meas(log: Path) -> dict:
    try:
        return spice.read_meas(log)
    except FileNotFoundError:
        return {}


def _load(path: Path):
    try:
        return np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        return None


def settle_time(t, i, t_ramp):
    """Time after the end of the ramp at which the current last leaves ±SETTLE_BAND of its final
    value (negative: settled while the supply was still rising), and the final value."""
    fin = float(np.mean(i[t >= t[-1] - 0.02 * (t[-1] - t[0])]))
    if not math.isfinite(fin) or abs(fin) < 1e-9:
        return float("nan"), fin
    out = np.abs(i - fin) > SETTLE_BAND * abs(fin)
    t_last = t[np.nonzero(out)[0][-1]] if out.any() else t[0]
    return float(t_last - t_ramp), fin


def _at(f, y, f0):
    return float(np.interp(math.log10(f0), np.log10(f), y))


def gm_r_design(out: Path | None = None) -> float:
    """gm·R of the LNA's bias diode at the LNA's design point: the ideal iref of the LNA's
    sizing into the Mb replica at tt, times the 1 kΩ rppd replica (the row's reference)."""
    out = Path(out or spice.BUILD / "bias" / "gm_r_design").resolve()
    from ..lna import netlist as lna_nl
    mb, r = lna_mb(), R_REPLICA
    deck = (f"* gm·R of the LNA's bias diode at its design current (ideal source)\n{pdk.TT.lib_lines()}\n"
            f"Vdd vdd 0 1.2\nIl vdd nl {lna_nl.load_sizing()['iref']}\n"
            f"XLb nl nl 0 0 sg13_lv_nmos w={mb['w']}u l={mb['l']}u ng={mb['ng']}\n"
            f"Vr rr 0 1\nXRr rr 0 0 rppd w={r['w']}u l={r['l']}u\n"
            ".control\nop\nlet gmr = @n.xlb.nsg13_lv_nmos[gm]/abs(i(vr))\nprint gmr\n.endc\n.end\n")
    spice.run(deck, out, "gmr")
    return spice.read_meas(out / "gmr.log")["gmr"]


def measure(netlist: Netlist, corners, opts: Options, rows=None) -> dict:
    """{corner.name: {row id: value}}; writes measured.json (rows, per-corner extras) to opts.out.
    With `rows` (ids, or {corner name: ids or None}, as squarer.measure takes them) only the
    benches those rows need run, and only those rows are in the result (the CI form at the
    recorded worst corners, the planted faults)."""
    t0 = time.time()
    out = Path(opts.out or spice.BUILD / "bias" / "measure").resolve()
    workers = opts.n_workers()
    seeds = opts.seeds or DEFAULT_SEEDS["quick" if opts.quick else "long" if opts.long else "full"]
    nf_pts = 16 if opts.quick else 31
    errors: list = []
    jobs = []
    want = rows              # (`rows` is the result's name below)
    rows_of = (lambda c: want.get(c.name)) if isinstance(want, dict) else (lambda c: want)

    def need(c, *ids):
        rs = rows_of(c)
        return not rs or bool(set(ids) & set(rs))
    for c in corners:
        d = out / c.name
        jobs.append((dc_deck(netlist, c, d / "dc"), d / "dc", "dc"))
        for ramp in RAMPS:
            if need(c, f"startup_{ramp}_us"):
                jobs.append((start_deck(netlist, c, ramp, d / f"start_{ramp}"), d / f"start_{ramp}", "start"))
        if need(c, *(f"sigma_{o}_pct" for o in OUTS)):
            for s in seeds:
                jobs.append((mc_deck(netlist, c, s), d / "mc" / f"seed{s}", "mc"))
        if need(c, "nf_delta_db"):
            jobs.append((nf_deck(None, c, d / "nf_ideal100", nf_pts), d / "nf_ideal100", "nf"))
            jobs.append((nf_deck(netlist, c, d / "nf_cell", nf_pts), d / "nf_cell", "nf"))
    progress(f"bias: {len(jobs)} decks over {len(corners)} corner(s), {len(seeds)} seeds, "
             f"{workers} processes", opts.progress)
    # every corner's decks in one pool, the long ones (start-up transients) first
    jobs.sort(key=lambda j: j[2] != "start")
    _run(jobs, workers, errors)
    # the noise reference: an ideal source of the current the cell gives the LNA at each
    # corner, so that the NF difference is the cell's noise, not its bias point
    ideal = []
    for c in corners:
        d = out / c.name
        i_cell = _meas(d / "nf_cell" / "nf.log").get("i(vib)", float("nan"))
        if need(c, "nf_delta_db") and math.isfinite(i_cell) and i_cell > 0:
            ideal.append((nf_deck(None, c, d / "nf_ideal", nf_pts, iref=i_cell), d / "nf_ideal", "nf"))
    _run(ideal, workers, errors)
    progress(f"  {len(corners)} corner(s) ({time.time() - t0:.0f} s)", opts.progress)
    gmr0 = gm_r_design(out / "gm_r_design")

    rows, extra = {}, {}
    for c in corners:
        d = out / c.name
        r, x = {}, {}
        m = _meas(d / "dc" / "dc.log")
        nan = float("nan")
        cur = {o: m.get(o, nan) for o in OUTS}
        r["ilna_ua"] = cur["ilna"] * 1e6
        r["isq_ua"] = cur["isq"] * 1e6
        r["iint_ua"] = cur["iint"] * 1e6
        r["idd_ua"] = m.get("idd", nan) * 1e6
        r["gm_r_lna"] = m.get("gmb", nan) * m.get("rrep", nan) / gmr0
        for tag in ("nom", "low"):
            x[f"headroom_{tag}_v"] = {device_name(d): m.get(f"hr_{tag}_{d.lower()}", nan) for d, _ in mos_devices(netlist)}
        x["vref_v"], x["gmb_ms"], x["rrep_ohm"] = m.get("vref", nan), m.get("gmb", nan) * 1e3, m.get("rrep", nan)
        x["vsq_v"], x["vint_v"] = m.get("vsq", nan), m.get("vint", nan)
        ln = _load(d / "dc" / "line.txt")
        if ln is not None and ln.shape[0] >= 3:
            v = ln[:, 0]
            sens = []
            for k, o in enumerate(OUTS):
                i = ln[:, 1 + 2 * k]
                sens.append(100 * (i[-1] - i[0]) / (v[-1] - v[0]) / cur[o])
            r["line_ilna_pct_v"] = abs(sens[0])
            r["line_isink_pct_v"] = max(abs(sens[1]), abs(sens[2]))
            x["line_v"], x["line_i"] = v.tolist(), ln[:, 1::2].tolist()
        ac = _load(d / "dc" / "ac.txt")
        if ac is not None:
            f = ac[:, 0]
            h = 20 * np.log10(np.hypot(ac[:, 1], ac[:, 2]))          # v(nl)/v(vdd)
            r["psrr_1meg_db"] = -_at(f, h, 1e6)
            r["psrr_1g_db"] = -_at(f, h, 1e9)
            x["ac_f"], x["ac_vref_db"] = f.tolist(), h.tolist()
        nz = _load(d / "dc" / "noise.txt")
        if nz is not None:
            f, s = nz[:, 0], nz[:, 1]
            r["inoise_1g_pa"] = _at(f, s, 1e9) * 1e12
            fb = np.linspace(*BAND, 301)
            sb = np.exp(np.interp(np.log(fb), np.log(f), np.log(s)))
            r["inoise_band_na"] = math.sqrt(np.trapezoid(sb ** 2, fb)) * 1e9
            x["noise_f"], x["noise_a"] = f.tolist(), s.tolist()
        for ramp in RAMPS:
            w = _load(d / f"start_{ramp}" / "start.txt")
            key = f"startup_{ramp}_us"
            if w is None:
                r[key] = nan
                continue
            t = w[:, 0]
            times = []
            for k, o in enumerate(OUTS):
                ts, fin = settle_time(t, w[:, 1 + 2 * k], RAMPS[ramp])
                # the transient must end in the operating point that op finds, not another state
                if not (math.isfinite(fin) and abs(fin / cur[o] - 1) < 0.02):
                    ts = nan
                x[f"{key}_{o}_final_ua"] = fin * 1e6
                times.append(ts)
            r[key] = max(times) * 1e6 if all(math.isfinite(v) for v in times) else nan
            x[f"{key}_{'_'.join(OUTS)}"] = [v * 1e6 for v in times]
            if c == pdk.TT:
                step = max(1, len(t) // 400)
                x[f"{key}_wave"] = w[::step][:, [0, 1, 3, 5, 7]].tolist()
        mc = {o: [] for o in OUTS}
        for s in seeds:
            mm = _meas(d / "mc" / f"seed{s}" / "mc.log")
            for o in OUTS:
                mc[o].append(mm.get(o, nan))
        for o in OUTS:
            a = np.array(mc[o])
            r[f"sigma_{o}_pct"] = float(100 * np.std(a, ddof=1) / np.mean(a)) if len(a) > 1 else nan
        x["mc_seeds"], x["mc_ua"] = list(seeds), {o: [v * 1e6 for v in mc[o]] for o in OUTS}
        nfs = {}
        for kind in ("ideal", "cell", "ideal100"):
            nz = _load(d / f"nf_{kind}" / "inoise.txt")
            nfs[kind] = None if nz is None else (nz[:, 0], rfbench.nf_ieee(nz[:, 1] ** 2, c.temp))
        if nfs["ideal"] is not None and nfs["cell"] is not None:
            r["nf_delta_db"] = float(np.max(nfs["cell"][1] - nfs["ideal"][1]))
            x["nf_max_ideal_db"] = float(nfs["ideal"][1].max())
            x["nf_max_cell_db"] = float(nfs["cell"][1].max())
            x["nf_f"] = nfs["ideal"][0].tolist()
            x["nf_ideal_db"], x["nf_cell_db"] = nfs["ideal"][1].tolist(), nfs["cell"][1].tolist()
        if nfs["ideal100"] is not None and nfs["cell"] is not None:
            # the LNA as its own benches see it (ideal 100 µA) against the LNA on the cell: the
            # bias point's effect, not a row of this cell (the LNA's table judges it)
            x["nf_max_ideal100_db"] = float(nfs["ideal100"][1].max())
            x["nf_ideal100_db"] = nfs["ideal100"][1].tolist()
        x["lna_iref_v_cell"] = _meas(d / "nf_cell" / "nf.log").get("v(iref)", nan)
        x["lna_iref_a_cell"] = _meas(d / "nf_cell" / "nf.log").get("i(vib)", nan)
        rows[c.name] = {k: float(v) for k, v in r.items() if need(c, k)}
        extra[c.name] = x
    data = {"rows": rows, "extra": extra, "errors": errors, "seeds": list(seeds),
            "corners": [c.spec for c in corners], "gm_r_design": gmr0,
            "runtime_s": time.time() - t0, "workers": workers, "source": netlist.source,
            "quick": opts.quick, "long": opts.long}
    out.mkdir(parents=True, exist_ok=True)
    (out / "measured.json").write_text(json.dumps(data, indent=0))
    if errors:
        progress(f"bias: {len(errors)} deck(s) failed (their rows are NaN): {errors[0]}", opts.progress)
    return rows
