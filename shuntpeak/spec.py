"""Spec files (one YAML per block, CACE-like) and the check against measured results.

A row has an id, a figure, a unit, the specification's limit (`specification`), the limit in force
(`limit`, min and/or max), the reason for any revision, and conditions. A measured
value passes when min <= value <= max. Margin is the distance to the nearest limit,
positive when passing.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml


@dataclass
class Row:
    id: str
    figure: str
    unit: str
    limit: dict
    specification: dict | None = None
    reason: str = ""
    conditions: str = ""
    typ: float | None = None

    def limit_text(self, lim: dict | None) -> str:
        if not lim:
            return "(none)"
        parts = []
        if "min" in lim:
            parts.append(f"≥ {lim['min']:g}")
        if "max" in lim:
            parts.append(f"≤ {lim['max']:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def judge(self, value: float):
        """Return (passed, margin) for a measured value."""
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return False, float("nan")
        margins = []
        if "min" in self.limit:
            margins.append(value - self.limit["min"])
        if "max" in self.limit:
            margins.append(self.limit["max"] - value)
        m = min(margins)
        return m >= 0, m


@dataclass
class Spec:
    block: str
    rows: list[Row]
    notes: str = ""
    meta: dict = field(default_factory=dict)

    def row(self, rid: str) -> Row:
        for r in self.rows:
            if r.id == rid:
                return r
        raise KeyError(rid)

    def extremes(self) -> list:
        """The recorded worst corners (spec key `extremes`), as pdk.Corner, in order."""
        from . import pdk
        out = []
        for e in self.meta.get("extremes") or []:
            c = pdk.parse_corner(str(e["corner"]))
            if c not in out:
                out.append(c)
        return out

    def recorded(self, rid: str) -> list:
        """The values of row rid in the worst-corner evidence (`extremes`), as recorded."""
        return [v for e in self.meta.get("extremes") or []
                for r, v in parse_evidence(e.get("evidence")) if r == rid]


# one piece of an evidence string: "row value unit (margin +x)"
_EVIDENCE = re.compile(r"^\s*([A-Za-z_][\w]*)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def parse_evidence(text: str) -> list[tuple[str, float]]:
    """[(row id, value)] from an evidence string "a 1.2 dB (margin +0.3); b -4 (margin -1)"."""
    out = []
    for part in str(text or "").split(";"):
        m = _EVIDENCE.match(part)
        if m:
            out.append((m.group(1), float(m.group(2))))
    return out


def load(path: Path) -> Spec:
    d = yaml.safe_load(Path(path).read_text())
    if "rows_from" in d:
        # a comparison design judged against another block's table (same rows, same reasons)
        other = yaml.safe_load((Path(path).parent.parent / d["rows_from"] / "spec.yaml").read_text())
        d["rows"] = other["rows"] + d.get("rows", [])
    rows = [Row(id=r["id"], figure=r["figure"], unit=r.get("unit", ""), limit=r["limit"],
                specification=r.get("specification"), reason=r.get("reason", ""),
                conditions=r.get("conditions", ""), typ=r.get("typ")) for r in d["rows"]]
    ids = [r.id for r in rows]
    if len(set(ids)) != len(ids):
        raise ValueError(f"{path}: duplicate row ids")
    for r in rows:
        if not r.limit or not set(r.limit) <= {"min", "max"}:
            raise ValueError(f"{path}: row {r.id} needs a min and/or max limit")
    if "rc_corners" in d:
        # the interconnect corner paired with each MOS corner for extracted runs
        from .verify import rc_corners
        rc_corners.check_pairs(d["rc_corners"], str(path))
    return Spec(block=d["block"], rows=rows, notes=d.get("notes", ""),
                meta={k: v for k, v in d.items() if k not in ("block", "rows", "notes")})


@dataclass
class Verdict:
    corner: str
    row: Row
    value: float
    passed: bool
    margin: float


def evaluate(spec: Spec, results: dict[str, dict[str, float]]) -> list[Verdict]:
    """results: {corner_name: {row_id: value}}. A row missing from a corner fails."""
    out = []
    for corner, vals in results.items():
        for r in spec.rows:
            v = vals.get(r.id, float("nan"))
            ok, m = r.judge(v)
            out.append(Verdict(corner, r, v, ok, m))
    return out


def all_pass(verdicts) -> bool:
    return all(v.passed for v in verdicts)


def table(verdicts, fmt: str = "text") -> str:
    """The spec table: figure, specification's limit, limit in force, value, margin, pass/fail."""
    hdr = ["corner", "figure", "specification", "limit", "measured", "margin", ""]
    lines = []
    for v in verdicts:
        r = v.row
        lines.append([v.corner, r.figure, r.limit_text(r.specification), r.limit_text(r.limit),
                      f"{v.value:.4g} {r.unit}".strip(), f"{v.margin:+.3g}",
                      "pass" if v.passed else "FAIL"])
    if fmt == "md":
        out = ["| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
        out += ["| " + " | ".join(l) + " |" for l in lines]
        return "\n".join(out)
    widths = [max(len(str(x)) for x in col) for col in zip(hdr, *lines)]
    rowfmt = "  ".join(f"{{:<{w}}}" for w in widths)
    return "\n".join([rowfmt.format(*hdr)] + [rowfmt.format(*l) for l in lines])


def limits_table_md(spec: Spec) -> str:
    """The revised spec table with the specification's figure beside each limit and the reason."""
    out = ["| id | figure | specification | limit in force | conditions | reason |", "|---|---|---|---|---|---|"]
    for r in spec.rows:
        out.append(f"| {r.id} | {r.figure} | {r.limit_text(r.specification)} | {r.limit_text(r.limit)} | "
                   f"{r.conditions.strip()} | {r.reason.strip()} |")
    return "\n".join(out)


def write_results(spec: Spec, verdicts, out_dir: Path, extra_md: str = "",
                  source: str = "schematic") -> tuple[Path, Path]:
    """JSON of every verdict and a Markdown datasheet of this run into out_dir; then the
    block's datasheet (build/<block>/<block>_datasheet.md/.json), which puts the latest
    schematic and extracted runs side by side, is regenerated."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    js = out_dir / f"{spec.block}_results.json"
    js.write_text(json.dumps([
        {"corner": v.corner, "id": v.row.id, "figure": v.row.figure, "unit": v.row.unit,
         "value": None if math.isnan(v.value) else v.value, "limit": v.row.limit,
         "specification": v.row.specification, "margin": None if math.isnan(v.margin) else v.margin,
         "pass": v.passed, "source": source} for v in verdicts], indent=1))
    md = out_dir / f"{spec.block}_datasheet.md"
    md.write_text(f"# {spec.block} — {source} run (generated from measured results)\n\n"
                  f"## Worst corner per row\n\n{summary_md(verdicts)}\n\n"
                  f"## Every corner\n\n{table(verdicts, 'md')}\n\n{extra_md}\n")
    if out_dir.parent.name == source:       # build/<block>/<source>/<run>
        datasheet(spec, out_dir.parent.parent)
    return js, md


def _latest(block_dir: Path, source: str, block: str):
    """The newest `check` result file (a nominal_* run folder) of a source, or None."""
    runs = [p for p in (block_dir / source).glob(f"nominal_*/{block}_results.json")]
    return max(runs, key=lambda p: p.stat().st_mtime) if runs else None


def datasheet(spec: Spec, block_dir: Path) -> Path | None:
    """build/<block>/<block>_datasheet.md/.json: limits with the specification's figure, then per row
    the worst value over the latest schematic and extracted runs side by side, with the
    difference (extracted − schematic) where both ran at the same corners."""
    runs = {src: _latest(block_dir, src, spec.block) for src in ("schematic", "extracted")}
    runs = {k: v for k, v in runs.items() if v}
    if not runs:
        return None
    data = {k: json.loads(v.read_text()) for k, v in runs.items()}
    rows = []
    for r in spec.rows:
        row = {"id": r.id, "figure": r.figure, "unit": r.unit, "specification": r.specification,
               "limit": r.limit, "typ": r.typ}
        for src, recs in data.items():
            rr = [x for x in recs if x["id"] == r.id]
            corners = sorted({x["corner"] for x in rr})
            vals = [x for x in rr if x["margin"] is not None]
            w = min(vals, key=lambda x: x["margin"]) if vals else None
            row[src] = {"worst": w and w["value"], "corner": w and w["corner"],
                        "margin": w and w["margin"], "corners": corners,
                        "passed": all(x["pass"] for x in rr) and bool(rr), "run": str(runs[src])}
        rows.append(row)
    fmt = lambda v: "—" if v is None else f"{v:.4g}"
    hdr = "| row | specification | limit | " + " | ".join(
        f"{src}: worst (corner) | margin" for src in data) +         (" | Δ extracted − schematic |" if len(data) == 2 else " |")
    out = [f"# {spec.block} datasheet (generated from measured results)", "",
           spec.meta.get("conditions", "").strip(), "",
           "Worst value of each row over the corners of the latest run of each source "
           "(runs: " + ", ".join(f"{k} `{v.parent.name}`" for k, v in runs.items()) + ").", "",
           hdr, "|" + "---|" * (hdr.count("|") - 1)]
    for row in rows:
        r = spec.row(row["id"])
        cells = [r.figure, r.limit_text(r.specification), r.limit_text(r.limit)]
        for src in data:
            x = row[src]
            flag = "" if x["passed"] else " **FAIL**"
            cells += [f"{fmt(x['worst'])} {r.unit} ({x['corner']}){flag}", "—" if x['margin'] is None else f"{x['margin']:+.3g}"]
        if len(data) == 2:
            # worst of each source over the corners both ran, and their difference
            common = set(row["schematic"]["corners"]) & set(row["extracted"]["corners"])
            ws = {}
            for src in data:
                vals = [x for x in data[src] if x["id"] == r.id and x["corner"] in common
                        and x["margin"] is not None]
                ws[src] = min(vals, key=lambda x: x["margin"])["value"] if vals else None
            row["delta_common_corners"] = (None if None in ws.values()
                                           else ws["extracted"] - ws["schematic"])
            cells.append("(no common corner)" if row["delta_common_corners"] is None else
                         f"{row['delta_common_corners']:+.3g} over {len(common)} corner(s)")
        out.append("| " + " | ".join(cells) + " |")
    pins = spec.meta.get("pins") or []
    if pins:
        out += ["", "## Pins", "", "| pin | direction | range | description |", "|---|---|---|---|"]
        out += [f"| {p['name']} | {p.get('direction', '')} | {p.get('range', '')} | "
                f"{p.get('description', '')} |" for p in pins]
    out += ["", "## Limits and reasons", "", limits_table_md(spec), ""]
    (block_dir / f"{spec.block}_datasheet.json").write_text(json.dumps(rows, indent=1))
    path = block_dir / f"{spec.block}_datasheet.md"
    path.write_text("\n".join(out))
    return path


def worst_corners(verdicts) -> dict:
    """{row id: Verdict at the corner of least margin} (a NaN margin counts as the worst)."""
    out = {}
    for v in verdicts:
        cur = out.get(v.row.id)
        m = -math.inf if math.isnan(v.margin) else v.margin
        if cur is None or m < (-math.inf if math.isnan(cur.margin) else cur.margin):
            out[v.row.id] = v
    return out


def extremes(verdicts) -> list:
    """The corners that bound each row: the corner of least margin, and for a row with both a
    min and a max limit also the corner at the other end of its range. Returns
    [{'corner', 'rows', 'evidence'}] merged by corner — the `extremes` record of a spec.yaml."""
    by_row = {}
    for v in verdicts:
        by_row.setdefault(v.row.id, []).append(v)
    found = {}
    for rid, vs in by_row.items():
        w = worst_corners(vs)[rid]
        picks = [w]
        ok = [x for x in vs if not math.isnan(x.value)]
        if {"min", "max"} <= set(w.row.limit) and ok:
            lo, hi = min(ok, key=lambda x: x.value), max(ok, key=lambda x: x.value)
            picks.append(hi if abs(w.value - lo.value) < abs(w.value - hi.value) else lo)
        for x in picks:
            e = found.setdefault(x.corner, {"corner": x.corner, "rows": [], "evidence": []})
            if rid not in e["rows"]:
                e["rows"].append(rid)
                e["evidence"].append(f"{rid} {x.value:.4g} {x.row.unit} (margin {x.margin:+.3g})".replace("  ", " "))
    return [dict(e, evidence="; ".join(e["evidence"])) for e in found.values()]


def summary_md(verdicts, names: dict | None = None) -> str:
    """One line per row over all corners: worst value, its corner, margin, passes/corners.
    names maps corner file names to the command-line form."""
    names = names or {}
    by_row = {}
    for v in verdicts:
        by_row.setdefault(v.row.id, []).append(v)
    out = ["| row | specification | limit | worst | at corner | margin | pass |", "|---|---|---|---|---|---|---|"]
    for rid, vs in by_row.items():
        w = worst_corners(vs)[rid]
        r = w.row
        npass = sum(x.passed for x in vs)
        out.append(f"| {r.figure} | {r.limit_text(r.specification)} | {r.limit_text(r.limit)} | "
                   f"{w.value:.4g} {r.unit} | {names.get(w.corner, w.corner)} | {w.margin:+.3g} | "
                   f"{npass}/{len(vs)} |")
    return "\n".join(out)


def load_verdicts(spec: Spec, path: Path) -> list:
    """The verdicts of a results JSON written by write_results (rows of this spec only)."""
    ids = {r.id for r in spec.rows}
    nan = float("nan")
    return [Verdict(x["corner"], spec.row(x["id"]), nan if x["value"] is None else x["value"],
                    x["pass"], nan if x["margin"] is None else x["margin"])
            for x in json.loads(Path(path).read_text()) if x["id"] in ids]


# --- Monte Carlo in the short form ------------------------------------------------------------
SEED_CONFIDENCE = 0.95


def seeds_for(sp: Spec, values: dict, conf: float = SEED_CONFIDENCE) -> int:
    """The seed count of a short form: the largest seeds_to_separate over the σ rows of
    `values` ({row id: the worst σ recorded}), each against its row's max limit."""
    return max(seeds_to_separate(v, sp.row(rid).limit["max"], conf) for rid, v in values.items())


def seeds_to_separate(sigma: float, limit: float, conf: float = SEED_CONFIDENCE,
                      n_max: int = 1000) -> int:
    """The fewest Monte Carlo samples n whose σ estimate, at the recorded σ `sigma`, still
    lies on the recorded side of `limit` with confidence `conf` (chi-square bound on the
    sample variance, (n-1)·s²/σ² ~ χ²(n-1)): for a recorded pass (sigma < limit) the one-sided
    upper bound sigma·sqrt((n-1)/χ²_{1-conf}(n-1)) lies below the limit; for a recorded miss
    (sigma > limit) the lower bound sigma·sqrt((n-1)/χ²_{conf}(n-1)) lies above it."""
    from scipy.stats import chi2
    if not (sigma > 0 and limit > 0 and 0 < conf < 1) or sigma == limit:
        raise ValueError(f"no seed count separates σ = {sigma} from the limit {limit} (conf {conf})")
    for n in range(2, n_max + 1):
        df = n - 1
        if sigma < limit and sigma * math.sqrt(df / chi2.ppf(1 - conf, df)) < limit:
            return n
        if sigma > limit and sigma * math.sqrt(df / chi2.ppf(conf, df)) > limit:
            return n
    raise ValueError(f"σ = {sigma} and the limit {limit} need more than {n_max} seeds")
