"""The LNA's benches (block interface): S-parameters, stability, .noise NF, supply current,
two-tone IIP3 and group delay at each corner, on whatever netlist it is given.

The LNA's `iref` is drawn by the shared bias cell's transistor-level netlist (blocks/bias,
`bias_lna vdd gnd iref`, issue 8), placed in the bench beside the block on the same supply: the
benches' ideal reference source (rfbench's `Iref`) is set to 0 A, an open circuit. No ideal
source feeds the block.

The supply current row keeps its definition (the block's supply current plus the iref it
sinks, which with the ideal source was the bench's whole supply current): with the cell on the
bench supply, the benches' -i(Vdd) also holds the cell's core and its squarer/integrator
outputs, which belong to the bias block's own row (idd_ua). So an op deck at each corner reads
the block's vdd pin and iref pin through 0 V sources and replaces idd_ma/pdc_mw; the bench
total is kept beside them as idd_bench_ma."""
from __future__ import annotations

import copy

from ... import rfbench
from ...block import Netlist


def bias_cell() -> tuple[str, str]:
    """(text, subckt name) of the bias cell as `bias_lna vdd gnd iref`."""
    from ..bias import measure as bm, netlist as bn
    return bm.for_lna(bn.build(per_finger=False))


def biased_text(text: str) -> str:
    """An LNA netlist text plus the bias cell instance feeding the bench's iref node."""
    btext, bname = bias_cell()
    return text + "\n" + btext + f"\nXBIAS vdd 0 iref {bname}\n"


IREF_BENCH = 0.0     # the benches' ideal reference source: 0 A (open); the bias cell feeds iref


def biased(netlist: Netlist) -> Netlist:
    s = copy.deepcopy(netlist.sizing)
    s["iref"] = IREF_BENCH
    return Netlist(biased_text(netlist.text), netlist.subckt, list(netlist.ports), s,
                   netlist.spirals, netlist.geometry, netlist.source)


TWO_TONE_ROWS = ("iip3_dbm",)     # the rows only the two-tone bench measures


def measure(netlist, corners, opts, rows=None) -> dict:
    """Every row at each corner; `rows` (check --rows): the rows asked for, and without any of
    TWO_TONE_ROWS among them the two-tone bench (≈ 3 min a corner on the extracted netlist) is
    not run: its rows are then missing from the result, which the check does not judge."""
    import json
    from pathlib import Path
    from ... import spice
    out = Path(opts.out or spice.BUILD / netlist.subckt / "check").resolve()
    res = rfbench.measure_corners(biased(netlist), corners, opts,
                                  iip3=rows is None or bool(set(rows) & set(TWO_TONE_ROWS)))
    jobs = [(op_deck(netlist, c), out / c.name / "op", "op") for c in corners]
    spice.run_many(jobs, workers=min(3, len(jobs)))
    for c in corners:
        op = read_op(out / c.name / "op" / "op.txt")
        r = res[c.name]
        r["idd_bench_ma"] = r["idd_ma"]
        r["idd_ma"] = op["v"]["ilna"] * 1e3
        same_state(c.name, r["idd_bench_ma"], r["idd_ma"])
        r["pdc_mw"] = r["idd_ma"] * c.vdd
        r["hr_min_v"] = min(headroom(op).values())
        js = out / c.name / "rows.json"
        if js.exists():
            js.write_text(json.dumps(r, indent=1))
    return res


# The S-parameter/noise benches and the op deck solve the same circuit separately. The bench's
# supply also carries the bias cell's own core and its squarer/integrator outputs: 0.13-0.23 mA
# over tt and the recorded extremes (2026-12-16). A bench that lands in another DC state (seen in
# the issue-10 study: 14.2 mA against 7.8 mA, its `op` in a second equilibrium of the block and
# cell) would give RF rows of another circuit: refuse to report them.
CELL_OVERHEAD_MA = (0.0, 1.0)


def same_state(corner: str, idd_bench_ma: float, idd_block_ma: float) -> None:
    """Raise CheckFailed unless the bench's supply current is the op deck's block current plus
    the bias cell's overhead (CELL_OVERHEAD_MA): both must be the same DC state."""
    from ...errors import CheckFailed
    extra = idd_bench_ma - idd_block_ma
    lo, hi = CELL_OVERHEAD_MA
    if not lo <= extra <= hi:
        raise CheckFailed(f"{corner}: the RF benches' operating point is not the op deck's (bench supply "
                          f"{idd_bench_ma:.2f} mA, block {idd_block_ma:.2f} mA, the bias cell adds "
                          f"{lo:g}-{hi:g} mA): a second DC state of the circuit; its RF rows are not reported")


def mos_devices(text: str) -> list:
    """(instance name without X, 'n'|'p') of every MOS of the LNA subcircuit."""
    import re
    body = text.split(".subckt lna ")[1].split(".ends lna")[0]
    return re.findall(r"^X(\w+) .*\bsg13_lv_(n|p)mos\b", body, re.M)


def op_deck(netlist: Netlist, corner, extra_nodes=("d2", "g1")) -> str:
    """Operating point of the LNA on the RF benches' supply with iref from the bias cell:
    V_DS and the PSP saturation voltage V_dsat (vdss) of every MOS, the DC nodes in
    extra_nodes, and the block's own supply current plus its iref (v_ilna, A; read through
    0 V sources in its vdd and iref pins), printed to op.txt in the run directory."""
    nb = biased(netlist)
    devs = mos_devices(netlist.text)
    lines = [f"* LNA operating point at {corner.name} (iref from the bias cell)", corner.lib_lines(),
             nb.text, f"Vdd vdd 0 {corner.vdd}", f"Iref vdd iref {nb.sizing['iref']:g}",
             "Vmdd vdd vdd_l 0", "Vmref iref iref_l 0",
             "XDUT in out vdd_l 0 iref_l lna", "Rsrc in 0 50", "Rl out 0 50",
             ".control", "set num_threads=1", "op",
             "let v_ilna = i(Vmdd) + i(Vmref)"]
    names = ["v_ilna"]
    for d, k in devs:
        dev = f"@n.xdut.x{d.lower()}.nsg13_lv_{k}mos"
        lines += [f"let vds_{d.lower()} = abs({dev}[vds])", f"let vdss_{d.lower()} = abs({dev}[vdss])",
                  f"let ids_{d.lower()} = abs({dev}[ids])"]
        names += [f"vds_{d.lower()}", f"vdss_{d.lower()}", f"ids_{d.lower()}"]
    for n in extra_nodes:
        lines.append(f"let v_{n} = v(xdut.{n})")
        names.append(f"v_{n}")
    lines += [f"print {' '.join(names)} > op.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(path) -> dict:
    """{'vds': {dev: V}, 'vdss': {...}, 'ids': {...}, 'v': {node: V}} from an op_deck run."""
    import re
    from pathlib import Path
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", Path(path).read_text(), re.M)}
    rec = {"vds": {}, "vdss": {}, "ids": {}, "v": {}}
    for k, v in vals.items():
        kind, name = k.split("_", 1)
        rec[kind if kind in rec else "v"][name] = v
    return rec


def headroom(op: dict) -> dict:
    """V_DS − V_dsat of every MOS (V)."""
    return {d: op["vds"][d] - op["vdss"][d] for d in op["vds"]}
