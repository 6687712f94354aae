"""python -m shuntpeak check BLOCK [--corners SET] [--source schematic|extracted] [--quick]
                                [--rows ID,...] [--seeds N] [--workers N]

One check for every block: build its netlist (blocks/BLOCK/netlist.py), or lay it out and
extract it (--source extracted: DRC, LVS against the simulated netlist, geomcheck, PEX), run
its benches (blocks/BLOCK/measure.py) at every corner of SET, judge each row of its
spec.yaml, print the table, write JSON and the Markdown datasheet under build/BLOCK/, and
exit 0 when every row passes at every corner, 1 when any misses, 2 on a refusal.
`--rows` judges only those rows and runs only the benches they need (blocks whose measure.py
takes `rows`; the others refuse it).

Corner sets: tt, extremes (the block's recorded worst corners), pvt (the 135-corner matrix),
vdd (tt and each extreme at 1.14 and 1.26 V), or single corners mos/res/cap/temp[/vdd].
`--corners pvt` also prints the worst corner of each row: the evidence for `extremes`.
"""
from __future__ import annotations

import argparse
import hashlib
import inspect
import sys
import time
from pathlib import Path

from . import block as blk
from . import pdk, spec
from .errors import CheckFailed, UsageError
from .spice import BUILD


def parser(block: str | None = None) -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak check", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("block", help="one of: " + ", ".join(blk.blocks()))
    ap.add_argument("--corners", default="tt", help=pdk.CORNER_HELP + " (default tt)")
    ap.add_argument("--source", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--quick", action="store_true", help="the CI form of every bench")
    ap.add_argument("--rows", default=None,
                    help="comma list of spec row ids: judge only these, run only their benches")
    ap.add_argument("--seeds", type=int, default=None,
                    help="Monte Carlo seeds 1..N where the block runs mismatch")
    ap.add_argument("--workers", type=int, default=None, help="parallel simulator processes")
    ap.add_argument("--out", default=None, help="result folder (default build/BLOCK/SOURCE/RUN)")
    return ap


def reduce_corners(sp, nl, corners) -> list:
    """A block whose spec declares `corner_axes` (e.g. [mos, temp]) holds no device of the other
    model sections: corners that differ only there are the same simulation, run once (typ).
    The claim is checked on the netlist: a kit resistor or MIM in it refuses the reduction."""
    axes = sp.meta.get("corner_axes")
    if not axes:
        return corners
    from .verify.cdl import CAP_MODELS, RES_MODELS, parse_netlist
    models = {d[0] for sub in parse_netlist(nl.text).values() for d in sub["devices"]}
    if "res" not in axes and models & set(RES_MODELS) or "cap" not in axes and models & set(CAP_MODELS):
        raise UsageError(f"{sp.block}: spec corner_axes {axes} omit a model section its netlist uses "
                         f"({sorted(models & set(RES_MODELS + CAP_MODELS))})")
    out = []
    for c in corners:
        r = pdk.replace(c, res=c.res if "res" in axes else "typ", cap=c.cap if "cap" in axes else "typ")
        if r not in out:
            out.append(r)
    if len(out) < len(corners):
        print(f"{sp.block}: no {', '.join(x for x in ('res', 'cap') if x not in axes)} devices: "
              f"{len(corners)} corners are {len(out)} distinct simulations", flush=True)
    return out


def run_label(a) -> str:
    # a run of some rows only is not a `nominal_*` run: the reports and datasheets, which read
    # the newest nominal_* run of a block, never take it for the whole table
    parts = ["rows-" + a.rows.replace(",", "+") if a.rows else "nominal",
             a.corners.replace("/", "-").replace(",", "+")]
    if a.quick:
        parts.append("quick")
    if a.seeds:
        parts.append(f"{a.seeds}seeds")
    label = "_".join(parts)
    # a long label keeps its first 60 characters and a digest of the whole (not hash(): str
    # hashes are salted per process, so one check would land in another folder each run)
    return label if len(label) < 80 else label[:60] + "_" + hashlib.sha1(label.encode()).hexdigest()[:8]


def main(argv=None) -> int:
    a = parser().parse_args(argv)
    if a.block not in blk.blocks():
        raise UsageError(f"unknown block {a.block!r}; blocks: {', '.join(blk.blocks())}")
    sp = spec.load(blk.spec_path(a.block))
    corners = pdk.corner_set(a.corners, sp.extremes())
    nl_mod = blk.module(a.block, "netlist")
    meas = blk.module(a.block, "measure")
    rows = None
    if a.rows is not None:
        rows = [r.strip() for r in a.rows.split(",") if r.strip()]
        known = [r.id for r in sp.rows]
        bad = [r for r in rows if r not in known]
        if bad or not rows:
            raise UsageError(f"unknown row(s) {bad or a.rows!r} for {a.block}; rows: {', '.join(known)}")
        if "rows" not in inspect.signature(meas.measure).parameters:
            raise UsageError(f"{a.block}'s benches run all rows together (its measure.py takes "
                             "no `rows`): drop --rows")
    pdk.pdk_root()
    nl = nl_mod.build()
    corners = reduce_corners(sp, nl, corners)
    out = Path(a.out or BUILD / a.block / a.source / run_label(a)).resolve()
    t0 = time.time()
    if a.source == "extracted":
        from .verify import flow, rc_corners
        # each corner with the interconnect corner its MOS corner pairs with (spec.yaml
        # rc_corners): each extracted wiring R and C takes its factor of the kit's style
        # (rc_h, rc_l); a block without a layout is refused by the flow
        if blk.has_part(a.block, "layout"):
            corners = rc_corners.paired(corners, sp)
            print(f"{a.block}: interconnect corner by MOS corner (spec.yaml rc_corners): " + ", ".join(
                f"{m} {rc} ({rc_corners.STYLE_OF[rc]}, per element)"
                for m, rc in dict.fromkeys((c.mos, c.rc) for c in corners)), flush=True)
        print(f"{a.block}: layout, DRC, LVS, geomcheck, PEX ...", flush=True)
        nl = flow.extracted(a.block, nl, out / "flow")
    opts = blk.Options.from_env(quick=a.quick, workers=a.workers, out=out,
                                seeds=list(range(1, a.seeds + 1)) if a.seeds else None)
    print(f"{a.block} ({a.source}): {len(corners)} corner(s), "
          f"{'quick' if a.quick else 'long' if opts.long else 'full'} form, "
          f"{opts.n_workers()} processes", flush=True)
    results = meas.measure(nl, corners, opts, **({"rows": rows} if rows else {}))
    verdicts = spec.evaluate(sp, {c.name: results.get(c.name, {}) for c in corners})
    if rows:
        verdicts = [v for v in verdicts if v.row.id in rows]
    names = {c.name: c.spec for c in corners}
    for v in verdicts:
        v.corner = names.get(v.corner, v.corner)
    print(spec.table(verdicts))
    if len(corners) > 1:
        print("\nworst corner per row:")
        for rid, w in spec.worst_corners(verdicts).items():
            print(f"  {rid:<16} {w.value:10.4g} {w.row.unit:<4} at {w.corner:<22} margin {w.margin:+.3g}"
                  f"{'' if w.passed else '  FAIL'}")
        ext = spec.extremes(verdicts)
        (out / "extremes.yaml").parent.mkdir(parents=True, exist_ok=True)
        import yaml
        (out / "extremes.yaml").write_text(yaml.safe_dump({"extremes": ext}, sort_keys=False,
                                                          allow_unicode=True, width=100))
        # the same run as a spec.yaml record of a corner set (`matrix` or `supply`: what
        # shuntpeak.unmet reads): its size, the misses per row, the corners bounding each row
        misses = {}
        for v in verdicts:
            if not v.passed:
                misses[v.row.id] = misses.get(v.row.id, 0) + 1
        (out / "record.yaml").write_text(yaml.safe_dump({
            "command": "python -m shuntpeak check " + " ".join(argv if argv is not None else sys.argv[1:]),
            "date": time.strftime("%Y-%m-%d", time.gmtime()), "source": a.source,
            "corners": len(corners), "verdicts": len(verdicts),
            "failed": sum(misses.values()), "misses": misses, "evidence": ext,
            **({"rc_corners": {c.mos: c.rc for c in corners}} if a.source == "extracted" else {})},
            sort_keys=False, allow_unicode=True, width=100))
        print(f"  (the corners bounding each row, as a spec.yaml `extremes` record: "
              f"{out / 'extremes.yaml'}; the run as a `matrix`/`supply` record: {out / 'record.yaml'})")
    js, md = spec.write_results(sp, verdicts, out, source=a.source)
    nmiss = sum(not v.passed for v in verdicts)
    ok = nmiss == 0
    print(f"\n{'PASS' if ok else 'FAIL'}: {nmiss} miss(es) over {len(corners)} corner(s) "
          f"in {time.time() - t0:.1f} s; results {js}; datasheet {md}")
    if ok:
        return 0
    raise CheckFailed(f"{a.block}: {nmiss} row(s) × corner(s) miss their limits (table above)")
