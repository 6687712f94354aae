"""The one list of unmet figures (issue 18): every spec row that misses anywhere it was measured,
and every item of the specification that is not built yet.

Nothing here is typed as a state. The checklist (shuntpeak/checklist.yaml: the specification's table, the
views every block must have, the items, ideal elements, options and planted faults) is joined
with the committed records of the last measurements:

* spec.yaml `extremes` — the worst corner of each row over the full matrix (schematic);
* spec.yaml `also_missed` — further corners where a row missed in that matrix run;
* spec.yaml `supply` — the supply set (tt and the extremes at 1.14/1.26 V) with its least margins;
* spec.yaml `ber` (system) — the pulse bench's long form, judged against the system frame's
  loss budget (shuntpeak/system_spec.yaml loss_budget_db);
* tests/cases/<block>_extracted.{json,yaml} — the extracted check at tt and the worst corners;
* tests/faults/faults.yaml and build/faults/ — what each planted fault (a patch) must fail, and
  what its test measured in this tree (tests/planted.py writes it);
* spec.yaml `out_of_reach` — a row may be printed `out of reach` (not `miss`) only with a written
  analysis file and three recorded attempts, each with its figure;
* build/.failed — the checks `make` ran that missed in this checkout.

Every recorded value is judged again against the row's limit in force (Row.judge): a record's
own pass/fail or margin is not trusted. `python -m shuntpeak unmet` prints the table; exit 0
(the list is information; the tests fail on regressions), or with --strict exit 1 when the list
is not empty (the gate for a release or a "signed off" claim).
"""
from __future__ import annotations

import argparse
import glob
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import block as blk
from . import spec as specmod
from .spec import parse_evidence  # noqa: F401 (unmet.parse_evidence: the list's reader)

ROOT = Path(__file__).resolve().parents[1]
CHECKLIST = Path(__file__).with_name("checklist.yaml")
SYSTEM_SPEC = Path(__file__).with_name("system_spec.yaml")

MISS, NOT_BUILT, OUT_OF_REACH = "miss", "not built", "out of reach"
NOT_MEASURED = "not measured"       # a planted fault whose test has not run in this tree

# a corner's file-safe name (pdk.Corner.name): tt_typ_typ_27C, ss_wcs_bcs_m40C_1p14V
_CORNER_NAME = re.compile(r"^(\w\w)(?:_mm)?_(\w+)_(\w+)_(m?[\d.]+)C(?:_([\dp]+)V)?$")


@dataclass
class Item:
    item: str                 # what: "lna nf_max_db", "vga layout", "fault lna_m5_double_length"
    where: str                # corner and source, or the file that is missing
    figure: str = "—"         # the best figure that decides the state (worst over the corners)
    limit: str = "—"
    margin: float | None = None
    state: str = MISS
    note: str = ""

    def cells(self) -> list[str]:
        m = "—" if self.margin is None or math.isnan(self.margin) else f"{self.margin:+.3g}"
        return [self.item, self.where, self.figure, self.limit, m, self.state, self.note]


def load_checklist(path: Path = CHECKLIST) -> dict:
    return yaml.safe_load(Path(path).read_text())


def load_spec(block: str) -> specmod.Spec | None:
    """The block's spec, or None where the block has no spec.yaml yet."""
    path = blk.spec_path(block)
    return specmod.load(path) if path.is_file() else None


def corner_from_name(name: str) -> str:
    """tt_typ_typ_27C -> tt/typ/typ/27; ss_wcs_bcs_m40C_1p14V -> ss/wcs/bcs/-40/1.14."""
    m = _CORNER_NAME.match(name)
    if not m:
        return name
    mos, res, cap, t, v = m.groups()
    out = f"{mos}/{res}/{cap}/{t.replace('m', '-')}"
    return out + (f"/{v.replace('p', '.')}" if v else "")


# --------------------------------------------------------------------------- records

WHERE = {"extremes": "schematic, matrix", "also_missed": "schematic, matrix",
         "supply": "schematic, supply"}
# the record of the whole run each kind of figure comes from (its size and misses per row)
RUN_OF = {"schematic, matrix": "matrix", "schematic, supply": "supply"}


def spec_records(spec: specmod.Spec) -> list[tuple[str, str, str, float]]:
    """(where, corner, row, value) of every figure a spec.yaml records: the matrix's worst
    corners (`extremes`), further misses of that run (`also_missed`), rows the matrix run
    recorded at no corner because they read the same everywhere (`matrix: everywhere`), the
    supply set (`supply`, a record written by check as record.yaml)."""
    out = []
    for key, where in WHERE.items():
        rec = spec.meta.get(key) or []
        entries = rec.get("evidence", []) if isinstance(rec, dict) else rec
        for e in entries:
            for rid, val in parse_evidence(e.get("evidence")):
                out.append((where, str(e["corner"]), rid, val))
    for rid, val in ((spec.meta.get("matrix") or {}).get("everywhere") or {}).items():
        out.append((WHERE["extremes"], "every corner", rid, float(val)))
    return out


def run_counts(spec: specmod.Spec, where: str) -> tuple[dict, int | None]:
    """({row: corners missed}, corners run) of the run a record comes from, where recorded."""
    rec = spec.meta.get(RUN_OF.get(where, ""))
    if not isinstance(rec, dict):
        return {}, None
    return rec.get("misses") or {}, rec.get("corners")


def extracted_records(block: str) -> list[tuple[str, str, str, float]]:
    """(where, corner, row, value) of a block's committed extracted record, or [] if none."""
    out = []
    for path in sorted(glob.glob(str(ROOT / "tests" / "cases" / f"{block}_extracted.*"))):
        p = Path(path)
        if p.suffix == ".json":
            d = json.loads(p.read_text())
            for cname, rows in (d.get("nominal") or {}).items():
                for rid, val in rows.items():
                    if val is not None:
                        out.append(("extracted", corner_from_name(cname), rid, float(val)))
        elif p.suffix in (".yaml", ".yml"):
            d = yaml.safe_load(p.read_text())
            for corner, c in (d.get("corners") or {}).items():
                for rid, r in (c.get("rows") or {}).items():
                    val = r.get("value") if isinstance(r, dict) else r
                    out.append(("extracted", str(corner), rid,
                                float("nan") if val is None else float(val)))
            # every row the run measured elsewhere (comparator record's run_rows)
            for corner, rows in (d.get("run_rows") or {}).items():
                for rid, val in rows.items():
                    out.append(("extracted", str(corner), rid,
                                float("nan") if val is None else float(val)))
    return out


def _fmt(v: float, unit: str) -> str:
    return "NaN" if v is None or (isinstance(v, float) and math.isnan(v)) else f"{v:.4g} {unit}".strip()


def row_misses(block: str, spec: specmod.Spec, records) -> list[Item]:
    """One item per (row, where) that misses at some corner: its worst figure, corner, margin;
    how many of the recorded corners missed."""
    by = {}
    for where, corner, rid, val in records:
        try:
            row = spec.row(rid)
        except KeyError:
            continue            # a figure recorded beside the rows (e.g. s21_max_db)
        ok, m = row.judge(val)
        by.setdefault((rid, where), []).append((m if not math.isnan(m) else -math.inf, ok, corner, val))
    out = []
    reach = out_of_reach(spec)
    for (rid, where), vals in by.items():
        bad = [v for v in vals if not v[1]]
        if not bad:
            continue
        m, _, corner, val = min(vals, key=lambda v: v[0])
        row = spec.row(rid)
        others = sorted({c for _, _, c, _ in bad} - {corner})
        counts, ncorners = run_counts(spec, where)
        if rid in counts and ncorners:
            note = f"misses at {counts[rid]}/{ncorners} corners of the run"
        else:
            note = f"misses at {len({c for _, _, c, _ in bad})} recorded corner(s)"
        if others:
            note += ": also " + ", ".join(others[:3]) + (f" and {len(others) - 3} more" if len(others) > 3 else "")
        state, why = reach.get(rid, (MISS, ""))
        out.append(Item(f"{block} {rid}", f"{corner} ({where})", _fmt(val, row.unit),
                        row.limit_text(row.limit), None if math.isinf(m) else m, state,
                        note + (f"; {why}" if why else "")))
    return out


def out_of_reach(spec: specmod.Spec) -> dict:
    """{row id: (state, note)} from spec.yaml `out_of_reach`: a row is `out of reach` only with an
    analysis file that exists and three recorded attempts, each with its figure; an incomplete
    claim leaves the row a `miss` and says what is missing."""
    out = {}
    for e in spec.meta.get("out_of_reach") or []:
        rid = e.get("row")
        problems = []
        analysis = e.get("analysis")
        if not analysis or not (ROOT / str(analysis).split("#")[0]).is_file():
            problems.append(f"analysis file {analysis!r} not found")
        attempts = e.get("attempts") or []
        with_figure = [a for a in attempts if isinstance(a, dict) and a.get("figure") not in (None, "")]
        if len(with_figure) < 3:
            problems.append(f"{len(with_figure)} attempt(s) with a figure, 3 needed")
        if problems:
            out[rid] = (MISS, "out-of-reach claim incomplete: " + "; ".join(problems))
        else:
            out[rid] = (OUT_OF_REACH, f"analysis {analysis}; attempts: "
                        + ", ".join(str(a["figure"]) for a in with_figure))
    return out


# --------------------------------------------------------------------------- views

def _path(checklist: dict, view: str, block: str) -> str:
    return checklist["paths"][view].format(block=block)


def _exists(pattern: str) -> bool:
    return any(Path(p).is_file() and Path(p).stat().st_size > 0
               for p in glob.glob(str(ROOT / pattern)))


def view_items(checklist: dict, block: str, info: dict, spec: specmod.Spec | None) -> list[Item]:
    """The views of one block that are not built, each proved by a file or a record."""
    views = info.get("views") or checklist["views"]
    out = []

    def missing(view, where, note=""):
        out.append(Item(f"{block} {view}", where, state=NOT_BUILT, note=note))

    rows = [r.id for r in spec.rows] if spec else []
    for view in views:
        if view in ("netlist", "spec", "layout", "datasheet", "lef", "veriloga"):
            p = _path(checklist, view, block)
            if not _exists(p):
                missing(view, p)
            continue
        if spec is None:
            missing(view, _path(checklist, "spec", block), "no spec")
            continue
        if view == "matrix":
            seen = {rid for e in spec.meta.get("extremes") or [] for rid in e.get("rows", [])}
            seen |= set(((spec.meta.get("matrix") or {}).get("everywhere") or {}))
            lost = [r for r in rows if r not in seen]
            if not spec.meta.get("extremes"):
                missing(view, "spec.yaml extremes", "no full-matrix record")
            elif lost:
                missing(view, "spec.yaml extremes", "rows without a full-matrix worst corner: " + ", ".join(lost))
        elif view == "supply":
            rec = spec.meta.get("supply")
            if not rec:
                missing(view, "spec.yaml supply", "tt and the worst corners at 1.14/1.26 V not recorded")
        elif view == "mc":
            mc = info.get("mc") or []
            seen = {rid for _, _, rid, _ in spec_records(spec)}
            lost = [r for r in mc if r not in seen]
            if lost:
                missing(view, "spec.yaml extremes", "Monte Carlo rows without a record: " + ", ".join(lost))
        elif view in ("drc", "lvs", "extracted"):
            # the extraction flow refuses a layout that is not DRC clean and LVS matched
            # (verify/flow.py), so a committed extracted record proves all three
            if not _exists(_path(checklist, "layout", block)):
                missing(view, _path(checklist, "layout", block), "no layout")
            elif not _exists(_path(checklist, "extracted", block)):
                missing(view, _path(checklist, "extracted", block), "no extracted record")
            elif view == "extracted":
                got = {rid for _, _, rid, _ in extracted_records(block)}
                lost = [r for r in rows if r not in got]
                if lost:
                    missing("extracted", _path(checklist, "extracted", block),
                            "rows not measured after extraction: " + ", ".join(lost))
    return out


# --------------------------------------------------------------------------- the rest

def table_items(checklist: dict) -> list[Item]:
    """A spec limit that differs from the specification's (or its sense) is a miss: no limit is eased."""
    out = []
    for t in checklist["table"]:
        try:
            row = load_spec(t["block"]).row(t["row"])
        except (KeyError, AttributeError):
            out.append(Item(f"{t['block']} {t['row']}", "spec.yaml", state=NOT_BUILT,
                            note=f"the specification's row ({t['figure']} {t['sense']} {t['limit']}) has no spec row"))
            continue
        key = "min" if t["sense"] in (">=", ">") else "max"
        if row.limit.get(key) != t["limit"] or (row.specification or {}).get(key) != t["limit"]:
            out.append(Item(f"{t['block']} {t['row']}", "spec.yaml", row.limit_text(row.limit),
                            f"{t['sense']} {t['limit']} {t['unit']}".strip(), None, MISS,
                            "the limit in force is not the specification's"))
    return out


def planted(listing: Path | None = None, outcomes: Path | None = None) -> list[dict]:
    """Every planted fault of tests/faults/faults.yaml and each kind of check it must fail:
    {'name', 'why', 'kind', 'must', 'outcome'}. outcome: what its test measured in this tree
    (build/faults/<name>/<kind>.json, written by tests/planted.py; its command without the
    test's own --out folder), None where that test has not run here. The list of unmet figures
    and the block reports read the faults through this one reader."""
    listing = Path(listing or ROOT / "tests" / "faults" / "faults.yaml")
    done = Path(outcomes or ROOT / "build" / "faults")
    reg = (yaml.safe_load(listing.read_text()) if listing.is_file() else None) or {}
    out = []
    for name, entry in reg.items():
        for kind, must in (entry.get("must_fail") or {}).items():
            js = done / name / f"{kind}.json"
            o = json.loads(js.read_text()) if js.is_file() else None
            if o is not None:
                o["command"] = re.sub(r"\s--out\s+\S+", "", o.get("command", ""))
            out.append({"name": name, "why": entry.get("why", ""), "kind": kind,
                        "must": list(must), "outcome": o})
    return out


def fault_items(checklist: dict, listing: Path | None = None, outcomes: Path | None = None) -> list[Item]:
    """The planted faults (tests/faults/<design>/<fault>.patch; what each must fail:
    tests/faults/faults.yaml) against what their tests measured in this tree (`planted`).
    Listed: a fault the specification names without a patch (not built); a fault whose test
    shows it failing less than it must (miss, with what it failed); the faults whose tests have
    not run in this tree (one line: not measured)."""
    listing = Path(listing or ROOT / "tests" / "faults" / "faults.yaml")
    faults = planted(listing, outcomes)
    listed = {f["name"] for f in faults}
    out = []
    for f in checklist["faults"]:
        have = [p for p in f.get("patches", []) if (listing.parent / f"{p}.patch").is_file() and p in listed]
        if not have:
            out.append(Item(f"fault {f['id']}", "tests/faults/", state=NOT_BUILT,
                            note=f"{f['what']}: no patch"))
    unmeasured = []
    for f in faults:
        name, kind, must, r = f["name"], f["kind"], f["must"], f["outcome"]
        if r is None:
            unmeasured.append(f"{name} ({kind})")
            continue
        failed = set(r.get("failed") or [])
        lost = [x for x in must if x not in failed]
        if lost:
            figs = r.get("figures") or {}
            fig = ", ".join(f"{k} {v['value']:.4g}" for k, v in figs.items()
                            if k in must and isinstance(v, dict) and v.get("value") is not None) or "—"
            out.append(Item(f"fault {name} ({kind})", r["command"], fig,
                            "fails " + ", ".join(must), None, MISS,
                            f"{f['why']}: fails {', '.join(sorted(failed)) or 'nothing'}"))
    if unmeasured:
        out.append(Item(f"planted faults: {len(unmeasured)} check(s) not measured in this tree",
                        "build/faults/", state=NOT_MEASURED,
                        note="their tests (make test) write the outcome: " + ", ".join(unmeasured)))
    return out


def ideal_items(checklist: dict) -> list[Item]:
    out = []
    for e in checklist.get("ideal_elements") or []:
        p = ROOT / e["file"]
        if p.is_file() and re.search(e["pattern"], p.read_text()):
            out.append(Item(f"ideal {e['name']}", e["file"], state=NOT_BUILT,
                            note=f"an ideal element stands for block {e['stands_for']}"))
    return out


def option_items(checklist: dict) -> list[Item]:
    ideal = {i.item.split()[1] for i in ideal_items(checklist)}
    out = []
    for o in checklist.get("options") or []:
        if "needs_absent" in o and o["needs_absent"] in ideal:
            out.append(Item(f"option {o['id']}", f"{o['needs_absent']} still in the chain",
                            state=NOT_BUILT, note=o["what"]))
        elif "path" in o and not _exists(o["path"]):
            out.append(Item(f"option {o['id']}", o["path"], state=NOT_BUILT, note=o["what"]))
    return out


def ber_items() -> list[Item]:
    """The pulse bench's long form (system spec `ber`) against the loss budget."""
    sysd = yaml.safe_load(SYSTEM_SPEC.read_text())
    budget = sum(sysd["loss_budget_db"].values())
    sp = load_spec("system")
    runs = (sp.meta.get("ber") if sp else None) or []
    if not runs:
        return [Item("pulse_bench_ber", "system spec.yaml ber", state=NOT_BUILT,
                     note="no BER long-form record")]
    worst = max(runs, key=lambda r: r["loss_db"])
    margin = budget - worst["loss_db"]
    if margin >= 0:
        return []
    return [Item("system implementation loss", f"{worst['corner']} (transistor-level chain, "
                 f"{worst['bits']} bits a point)", f"{worst['loss_db']:.2f} dB",
                 f"≤ {budget:g} dB", margin, MISS,
                 f"sensitivity {worst['sensitivity_dbm']:.1f} dBm at BER 1e-3; budget: system_spec.yaml loss_budget_db")]


def item_items(checklist: dict) -> list[Item]:
    out = []
    for it in checklist.get("items") or []:
        if it.get("record") == "ber":
            out += ber_items()
        elif "path" in it and not _exists(it["path"]):
            out.append(Item(it["id"], it["path"], state=NOT_BUILT, note=it["what"]))
    return out


def make_failed() -> list[Item]:
    p = ROOT / "build" / ".failed"
    if not p.is_file():
        return []
    return [Item(f"make: check {ln.strip()}", "this checkout's `make` run", state=MISS,
                 note="build/<block>/*_datasheet.md has the rows")
            for ln in p.read_text().splitlines() if ln.strip()]


def collect(checklist: dict | None = None) -> list[Item]:
    checklist = checklist or load_checklist()
    items = table_items(checklist)
    for b, info in checklist["blocks"].items():
        sp = load_spec(b)
        if sp is not None:
            items += row_misses(b, sp, spec_records(sp))
            items += row_misses(b, sp, extracted_records(b))
        items += view_items(checklist, b, info, sp)
    for b in blk.blocks():              # a spec the checklist does not list (the flow's test cell)
        sp = load_spec(b) if b not in checklist["blocks"] else None
        if sp is not None:
            items += row_misses(b, sp, spec_records(sp)) + row_misses(b, sp, extracted_records(b))
    items += item_items(checklist)
    items += fault_items(checklist)
    items += ideal_items(checklist)
    items += option_items(checklist)
    items += make_failed()
    return items


def render(items: list[Item]) -> str:
    hdr = ["item", "where measured", "figure", "limit", "margin", "state", "note"]
    if not items:
        return "Unmet figures: none (every row passes wherever it was measured; every item is built)."
    lines = [hdr] + [i.cells() for i in items]
    widths = [min(max(len(str(r[k])) for r in lines), 48) for k in range(len(hdr) - 1)]
    fmt = "  ".join(f"{{:<{w}}}" for w in widths) + "  {}"
    counts = {s: sum(i.state == s for i in items) for s in (MISS, NOT_BUILT, OUT_OF_REACH, NOT_MEASURED)}
    out = [f"Unmet figures: {len(items)} item(s) — " + ", ".join(f"{n} {s}" for s, n in counts.items())]
    out += [fmt.format(*r) for r in lines]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak unmet",
                                 description="the one list of unmet figures (issue 18)")
    ap.add_argument("--strict", action="store_true", help="exit 1 when the list is not empty")
    ap.add_argument("--json", action="store_true", help="the items as JSON")
    a = ap.parse_args(argv)
    items = collect()
    if a.json:
        print(json.dumps([i.__dict__ for i in items], indent=1))
    else:
        print(render(items))
    return 1 if (a.strict and items) else 0


if __name__ == "__main__":
    raise SystemExit(main())
