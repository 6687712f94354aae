"""Spec files (one YAML per block, CACE-like) and the check against measured results.

A row has an id, a figure, a unit, the brief's limit (`brief`), the limit in force
(`limit`, min and/or max), the reason for any revision, and conditions. A measured
value passes when min <= value <= max. Margin is the distance to the nearest limit,
positive when passing.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml


@dataclass
class Row:
    id: str
    figure: str
    unit: str
    limit: dict
    brief: dict | None = None
    reason: str = ""
    conditions: str = ""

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


def load(path: Path) -> Spec:
    d = yaml.safe_load(Path(path).read_text())
    rows = [Row(id=r["id"], figure=r["figure"], unit=r.get("unit", ""), limit=r["limit"],
                brief=r.get("brief"), reason=r.get("reason", ""),
                conditions=r.get("conditions", "")) for r in d["rows"]]
    ids = [r.id for r in rows]
    if len(set(ids)) != len(ids):
        raise ValueError(f"{path}: duplicate row ids")
    for r in rows:
        if not r.limit or not set(r.limit) <= {"min", "max"}:
            raise ValueError(f"{path}: row {r.id} needs a min and/or max limit")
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
    """The spec table: figure, brief's limit, limit in force, value, margin, pass/fail."""
    hdr = ["corner", "figure", "brief", "limit", "measured", "margin", ""]
    lines = []
    for v in verdicts:
        r = v.row
        lines.append([v.corner, r.figure, r.limit_text(r.brief), r.limit_text(r.limit),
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
    """The revised spec table with the brief's figure beside each limit and the reason."""
    out = ["| id | figure | brief | limit in force | conditions | reason |", "|---|---|---|---|---|---|"]
    for r in spec.rows:
        out.append(f"| {r.id} | {r.figure} | {r.limit_text(r.brief)} | {r.limit_text(r.limit)} | "
                   f"{r.conditions} | {r.reason} |")
    return "\n".join(out)


def write_results(spec: Spec, verdicts, out_dir: Path, extra_md: str = "") -> tuple[Path, Path]:
    """JSON of every verdict and a Markdown datasheet, into out_dir."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    js = out_dir / f"{spec.block}_results.json"
    js.write_text(json.dumps([
        {"corner": v.corner, "id": v.row.id, "figure": v.row.figure, "unit": v.row.unit,
         "value": None if math.isnan(v.value) else v.value, "limit": v.row.limit,
         "brief": v.row.brief, "margin": None if math.isnan(v.margin) else v.margin,
         "pass": v.passed} for v in verdicts], indent=1))
    md = out_dir / f"{spec.block}_datasheet.md"
    md.write_text(f"# {spec.block} datasheet (generated from measured results)\n\n"
                  f"## Limits\n\n{limits_table_md(spec)}\n\n## Measured\n\n{table(verdicts, 'md')}\n\n"
                  f"{extra_md}\n")
    return js, md
