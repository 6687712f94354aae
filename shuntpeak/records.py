"""Records of a block's measured runs, committed beside the tests that hold them.

    python -m shuntpeak.records extracted BLOCK RUN [--ci RUN_CI]
    python -m shuntpeak.records ci BLOCK RUN_CI     # `corners` anew from a CI-form run

writes tests/cases/<block>_extracted.yaml from `check <block> --source extracted` run folders
(their <block>_results.json, record.yaml): `corners` holds every row at tt and at each worst
corner spec.yaml records (the CI form re-measures these and holds them against the record),
`run_rows` every row at every corner of the run (the full matrix in the long form), which
`python -m shuntpeak unmet` reads. `ci` writes `corners` anew from a run in the CI form (the
form the tests re-measure, so that they hold it against a record of the same form) and keeps
the record's `run_rows` and the header line naming their run. Nothing is typed: every value
is the runs'.

`side_by_side_md(spec, schematic, extracted)` puts a schematic and an extracted run row by row
and corner by corner with the difference (the datasheet's per-corner table).
"""
from __future__ import annotations

import argparse
import json
import math
import time
from pathlib import Path

import yaml

from . import block as blk
from . import pdk, spec as specmod, spice


def results(run: Path, block: str) -> dict:
    """{corner spec: {row: value}} of a check run folder (None where not measured)."""
    data = json.loads((Path(run) / f"{block}_results.json").read_text())
    out = {}
    for x in data:
        out.setdefault(x["corner"], {})[x["id"]] = x["value"]
    return out


def ci_corners(sp: specmod.Spec) -> dict:
    """{corner spec: [rows]}: every row at tt, the recorded rows at each worst corner."""
    tt = pdk.parse_corner("tt")
    want = {tt.spec: [r.id for r in sp.rows]}
    for e in sp.meta.get("extremes") or []:
        c = pdk.parse_corner(str(e["corner"]))
        want.setdefault(c.spec, [])
        want[c.spec] = list(dict.fromkeys(want[c.spec] + list(e["rows"])))
    return want


def write_extracted(block: str, run: Path, ci_run: Path | None = None, out: Path | None = None) -> Path:
    sp = specmod.load(blk.spec_path(block))
    full = results(run, block)
    ci = results(ci_run, block) if ci_run else full
    corners = _ci_rows(sp, ci, str(ci_run or run))
    run_rows = {cs: {rid: (None if v is None else float(f"{v:.4g}")) for rid, v in rows.items()}
                for cs, rows in full.items()}
    rec = yaml.safe_load((Path(run) / "record.yaml").read_text()) if (Path(run) / "record.yaml").is_file() else {}
    out = Path(out or spice.REPO / "tests" / "cases" / f"{block}_extracted.yaml")
    head = (f"# Extracted {block}: `corners` = tt and the recorded worst corners (the CI form holds them,\n"
            f"# tests/test_{block}_layout.py), `run_rows` = every row at every corner of the run\n"
            f"# (read by `python -m shuntpeak unmet`). Written by `python -m shuntpeak.records extracted\n"
            f"# {block} {run}{' --ci ' + str(ci_run) if ci_run else ''}` on "
            f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}.\n"
            f"# run: {rec.get('command', '?')} ({rec.get('corners', len(full))} corners, "
            f"{rec.get('failed', '?')} verdicts missed)\n")
    out.write_text(head + yaml.safe_dump({"corners": corners}, sort_keys=False, allow_unicode=True)
                   + "run_rows:\n" + "".join(
                       f"  {cs}: {json.dumps(rows, separators=(', ', ': '))}\n"
                       for cs, rows in sorted(run_rows.items())))
    return out


def _ci_rows(sp: specmod.Spec, ci: dict, where: str) -> dict:
    corners = {}
    for cs, ids in ci_corners(sp).items():
        rows = ci.get(cs)
        if rows is None:
            raise SystemExit(f"{where}: corner {cs} not in the run")
        corners[cs] = {"rows": {}}
        for rid in ids:
            v = rows.get(rid)
            v = math.nan if v is None else v
            ok, margin = sp.row(rid).judge(v)
            corners[cs]["rows"][rid] = {"value": float(f"{v:.4g}"), "margin": float(f"{margin:.3g}"),
                                        "pass": bool(ok)}
    return corners


def write_ci(block: str, ci_run: Path, out: Path | None = None) -> Path:
    """Replace the record's `corners` by a CI-form run's (tt and the recorded worst corners),
    keeping its run_rows and the line that names their run."""
    sp = specmod.load(blk.spec_path(block))
    out = Path(out or spice.REPO / "tests" / "cases" / f"{block}_extracted.yaml")
    text = out.read_text()
    old = yaml.safe_load(text)
    if "run_rows" not in old:
        raise SystemExit(f"{out}: no run_rows to keep")
    corners = _ci_rows(sp, results(ci_run, block), str(ci_run))
    rec = yaml.safe_load((Path(ci_run) / "record.yaml").read_text()) if (Path(ci_run) / "record.yaml").is_file() else {}
    run_line = next((ln for ln in text.splitlines() if ln.startswith("# run: ")), "# run: ?")
    head = (f"# Extracted {block}: `corners` = tt and the recorded worst corners in the CI form (the\n"
            f"# form tests/test_{block}_layout.py re-measures), written by `python -m shuntpeak.records ci\n"
            f"# {block} {ci_run}` on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} from that run:\n"
            f"# ci: {rec.get('command', '?')}\n"
            f"# `run_rows` = every row at every corner of the run below (read by `python -m shuntpeak unmet`):\n"
            f"{run_line}\n")
    start = text.index("run_rows:")
    m = Path(ci_run) / "measured.json"
    seeds = json.loads(m.read_text()).get("seeds") if m.is_file() else None
    body = {"seeds": seeds} if seeds else {}
    body["corners"] = corners
    out.write_text(head + yaml.safe_dump(body, sort_keys=False, allow_unicode=True) + text[start:])
    return out


def side_by_side_md(sp: specmod.Spec, sch: dict, ext: dict, pairs: dict | None = None) -> str:
    """Markdown: per row and per corner both runs measured, the schematic and the extracted
    value, their difference and the extracted margin (✗ where the extracted value misses).
    pairs: {corner: [rows]} to show only those (e.g. ci_corners: each corner's own rows)."""
    common = [c for c in ext if c in sch]
    out = ["| row | corner | schematic | extracted | Δ ext − sch | extracted margin |",
           "|---|---|---|---|---|---|"]
    fmt = lambda v: "—" if v is None or (isinstance(v, float) and math.isnan(v)) else f"{v:.4g}"  # noqa: E731
    for r in sp.rows:
        for c in common:
            if pairs is not None and r.id not in pairs.get(c, []):
                continue
            a, b = sch[c].get(r.id), ext[c].get(r.id)
            if a is None and b is None:
                continue
            ok, m = r.judge(math.nan if b is None else b)
            d = None if a is None or b is None else b - a
            out.append(f"| {r.id} ({r.limit_text(r.limit)}) | {c} | {fmt(a)} | {fmt(b)} | "
                       f"{'—' if d is None else f'{d:+.3g}'} | {fmt(m)}{'' if ok else ' ✗'} |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.records", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="what", required=True)
    e = sub.add_parser("extracted")
    e.add_argument("block")
    e.add_argument("run", help="check --source extracted run folder (its run_rows)")
    e.add_argument("--ci", default=None, help="run folder of the CI corners (default: run)")
    c = sub.add_parser("ci")
    c.add_argument("block")
    c.add_argument("run", help="check --source extracted --corners tt,extremes run folder, CI form")
    a = ap.parse_args(argv)
    if a.what == "ci":
        print(write_ci(a.block, Path(a.run)))
    else:
        print(write_extracted(a.block, Path(a.run), Path(a.ci) if a.ci else None))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
