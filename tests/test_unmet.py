"""The one list of unmet figures (issue 18, shuntpeak/unmet.py): computed from the specification's
checklist and the committed records, never typed. A planted record with a miss makes its item
appear; `out of reach` needs the analysis file and three attempts; a view without its file stays
listed; the list is empty only when every item passes; the specification's table holds the spec limits."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from shuntpeak import block, spec, unmet

ROOT = Path(__file__).resolve().parents[1]
CHECKLIST = unmet.load_checklist()


def _spec(rows, **meta):
    """A spec of one or two rows (the LNA's S21 and the comparator's t_dec limits)."""
    rr = [spec.Row(id=r, figure=r, unit=u, limit=lim, specification=lim) for r, u, lim in rows]
    return spec.Spec(block="t", rows=rr, meta=meta)


S21 = ("s21_min_db", "dB", {"min": 12})
TDEC = ("t_dec", "ps", {"max": 300})


def test_evidence_parser_reads_what_check_writes():
    ev = "s21_min_db 12.24 dB (margin +0.24); s22_max_db -12.26 dB (margin +2.26); offset_sys -5e-09 mV (margin +1)"
    assert unmet.parse_evidence(ev) == [("s21_min_db", 12.24), ("s22_max_db", -12.26), ("offset_sys", -5e-09)]
    assert unmet.parse_evidence("predicted sensitivity -74.46 dBm") == []
    # check's own writer (spec.extremes) and the parser agree, through YAML as committed
    sp = _spec([S21, TDEC])
    v = spec.evaluate(sp, {"ss/wcs/bcs/85": {"s21_min_db": 11.5, "t_dec": 301.0}})
    ext = yaml.safe_load(yaml.safe_dump({"e": spec.extremes(v)}, width=60))["e"]
    assert sorted(x for e in ext for x in unmet.parse_evidence(e["evidence"])) == [
        ("s21_min_db", 11.5), ("t_dec", 301.0)]


def test_corner_names_read_back():
    assert unmet.corner_from_name("tt_typ_typ_27C") == "tt/typ/typ/27"
    assert unmet.corner_from_name("ss_wcs_bcs_m40C_1p14V") == "ss/wcs/bcs/-40/1.14"


@pytest.mark.parametrize("value,listed", [(12.0, False), (11.99, True), (12.01, False)])
def test_a_recorded_miss_appears_and_a_pass_does_not(value, listed):
    """Each recorded value is judged again against the limit in force, one step each side."""
    sp = _spec([S21], extremes=[{"corner": "ss/wcs/bcs/85", "rows": ["s21_min_db"],
                                 "evidence": f"s21_min_db {value} dB (margin +9)"}])   # a wrong margin is not trusted
    items = unmet.row_misses("t", sp, unmet.spec_records(sp))
    assert bool(items) == listed
    if listed:
        (it,) = items
        assert it.state == unmet.MISS and "ss/wcs/bcs/85" in it.where and it.margin == pytest.approx(-0.01)


def test_max_row_and_worst_corner_of_several():
    sp = _spec([TDEC], supply={"corners": 22, "misses": {"t_dec": 2}, "evidence": [
        {"corner": "tt/typ/typ/27/1.14", "evidence": "t_dec 310 ps (margin -10)"},
        {"corner": "ss/typ/typ/-40/1.14", "evidence": "t_dec 350 ps (margin -50)"},
        {"corner": "ff/typ/typ/-40/1.26", "evidence": "t_dec 200 ps (margin +100)"}]})
    (it,) = unmet.row_misses("t", sp, unmet.spec_records(sp))
    assert it.where.startswith("ss/typ/typ/-40/1.14") and "supply" in it.where
    assert it.figure == "350 ps" and it.margin == pytest.approx(-50)
    assert "2/22" in it.note and "tt/typ/typ/27/1.14" in it.note


def test_extracted_records_are_judged(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "t_extracted.json").write_text(
        '{"nominal": {"tt_typ_typ_27C": {"s21_min_db": 8.43}, "ss_wcs_bcs_85C": {"s21_min_db": 12.5}}}')
    sp = _spec([S21])
    (it,) = unmet.row_misses("t", sp, unmet.extracted_records("t"))
    assert it.where == "tt/typ/typ/27 (extracted)" and it.figure == "8.43 dB"


@pytest.mark.parametrize("value,listed", [(11.99, True), (12.01, False)])
def test_a_miss_among_the_run_rows_of_a_record_is_listed(tmp_path, monkeypatch, value, listed):
    """A yaml record's `run_rows` (every row its run measured, not only those CI re-measures)
    count: a miss there, just past the limit, is listed; just inside, it is not."""
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "t_extracted.yaml").write_text(
        "corners:\n  tt/typ/typ/27:\n    rows:\n      s21_min_db: {value: 13.0}\n"
        f"run_rows:\n  ss/typ/typ/-40:\n    s21_min_db: {value}\n")
    items = unmet.row_misses("t", _spec([S21]), unmet.extracted_records("t"))
    assert [(i.where, i.figure) for i in items] == (
        [("ss/typ/typ/-40 (extracted)", f"{value:.4g} dB")] if listed else [])


def _reach(tmp_path, monkeypatch, attempts, analysis=True):
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    if analysis:
        (tmp_path / "docs").mkdir(exist_ok=True)
        (tmp_path / "docs" / "why.md").write_text("analysis")
    sp = _spec([S21], extremes=[{"corner": "tt/typ/typ/27", "evidence": "s21_min_db 11 dB"}],
               out_of_reach=[{"row": "s21_min_db", "analysis": "docs/why.md",
                              "attempts": [{"what": f"try {i}", "figure": f"{11 + i / 10} dB"}
                                           for i in range(attempts)]}])
    (it,) = unmet.row_misses("t", sp, unmet.spec_records(sp))
    return it


def test_out_of_reach_needs_analysis_and_three_attempts(tmp_path, monkeypatch):
    assert _reach(tmp_path, monkeypatch, 3).state == unmet.OUT_OF_REACH
    it = _reach(tmp_path, monkeypatch, 2)
    assert it.state == unmet.MISS and "2 attempt(s)" in it.note
    it = _reach(tmp_path / "none", monkeypatch, 3, analysis=False)
    assert it.state == unmet.MISS and "analysis file" in it.note
    # out of reach still prints the row with its figure
    assert _reach(tmp_path, monkeypatch, 4).figure == "11 dB"


def _mini(tmp_path, monkeypatch, value=12.5, empty=()):
    """A checklist of one block whose every view is proved, in a tree of its own."""
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    paths = {k: f"v/{k}_{{block}}.txt" for k in ("netlist", "spec", "layout", "datasheet", "lef", "veriloga")}
    paths["extracted"] = "tests/cases/{block}_extracted.*"
    for k in paths:
        if k == "extracted":
            continue
        p = tmp_path / paths[k].format(block="t")
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("" if k in empty else "x")
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "t_extracted.json").write_text(
        '{"nominal": {"tt_typ_typ_27C": {"s21_min_db": %g}}}' % value)
    sp = _spec([S21], extremes=[{"corner": "ss/wcs/bcs/85", "rows": ["s21_min_db"],
                                 "evidence": "s21_min_db 12.2 dB (margin +0.2)"}],
               supply={"corners": 22, "evidence": [{"corner": "tt/typ/typ/27/1.14",
                                                    "evidence": "s21_min_db 12.4 dB"}]})
    monkeypatch.setattr(unmet, "load_spec", lambda b: sp if b == "t" else None)
    return {"table": [], "views": CHECKLIST["views"], "paths": paths,
            "blocks": {"t": {"role": "block", "mc": ["s21_min_db"]}}, "faults": []}


def test_the_list_is_empty_only_when_every_item_passes(tmp_path, monkeypatch):
    checklist = _mini(tmp_path, monkeypatch)
    assert unmet.collect(checklist) == []
    assert "none" in unmet.render([])


def test_one_extracted_miss_fills_the_list(tmp_path, monkeypatch):
    checklist = _mini(tmp_path, monkeypatch, value=11.9)
    (it,) = unmet.collect(checklist)
    assert it.item == "t s21_min_db" and "extracted" in it.where


@pytest.mark.parametrize("view", ["lef", "veriloga", "layout", "datasheet"])
def test_a_view_without_its_file_stays_listed(tmp_path, monkeypatch, view):
    """An empty file is no view: the item stays `not built`; with a layout gone, DRC, LVS and
    the extracted check go with it."""
    checklist = _mini(tmp_path, monkeypatch, empty=(view,))
    items = unmet.collect(checklist)
    assert f"t {view}" in {i.item for i in items}
    assert all(i.state == unmet.NOT_BUILT for i in items)
    if view == "layout":
        assert {"t drc", "t lvs", "t extracted"} <= {i.item for i in items}


def test_missing_records_are_not_built(tmp_path, monkeypatch):
    checklist = _mini(tmp_path, monkeypatch)
    sp = unmet.load_spec("t")
    sp.meta.pop("supply")
    sp.meta["extremes"][0]["evidence"] = "predicted -74 dBm"     # the MC row has no figure now
    got = {i.item: i for i in unmet.collect(checklist)}
    assert set(got) == {"t supply", "t mc"} and got["t mc"].state == unmet.NOT_BUILT


def test_make_failed_checks_merge_into_the_list(tmp_path, monkeypatch):
    checklist = _mini(tmp_path, monkeypatch)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / ".failed").write_text("lna --corners tt,extremes\n")
    (it,) = unmet.collect(checklist)
    assert it.item == "make: check lna --corners tt,extremes" and it.state == unmet.MISS


def _faults(tmp_path, reg: dict, outcomes: dict, patches=("d/f",)):
    lst = tmp_path / "faults" / "faults.yaml"
    lst.parent.mkdir(parents=True, exist_ok=True)
    lst.write_text(yaml.safe_dump(reg))
    for p in patches:
        (lst.parent / f"{p}.patch").parent.mkdir(parents=True, exist_ok=True)
        (lst.parent / f"{p}.patch").write_text("# Deliberate test bug: x\n")
    done = tmp_path / "outcomes"
    for (name, kind), r in outcomes.items():
        (done / name).mkdir(parents=True, exist_ok=True)
        (done / name / f"{kind}.json").write_text(json.dumps(r))
    return lst, done


def test_a_fault_that_fails_less_than_it_must_is_listed(tmp_path):
    """From the outcome its test wrote: a fault that fails all it must is not listed; one that
    fails one row less is a miss with its figures; one kind not measured is one line; a named
    fault without a patch is not built."""
    reg = {"d/f": {"why": "w", "must_fail": {"schematic": ["s22_max_db", "s21_min_db"], "lvs": ["mismatch"]}}}
    checklist = {"faults": [{"id": "x", "what": "w", "must_fail": ["s22_max_db"], "patches": ["d/f"]},
                        {"id": "y", "what": "v", "must_fail": ["lvs"], "patches": ["d/none"]}]}
    full = {"failed": ["nf_max_db", "s21_min_db", "s22_max_db"], "command": "c"}
    lst, done = _faults(tmp_path, reg, {("d/f", "schematic"): full, ("d/f", "lvs"): {"failed": ["mismatch"]}})
    (it,) = unmet.fault_items(checklist, lst, done)
    assert it.item == "fault y" and it.state == unmet.NOT_BUILT
    checklist["faults"].pop()
    assert unmet.fault_items(checklist, lst, done) == []
    short = {"failed": ["s22_max_db"], "command": "c", "figures": {"s21_min_db": {"value": 14.7}}}
    lst, done = _faults(tmp_path, reg, {("d/f", "schematic"): short})
    (it,) = unmet.fault_items(checklist, lst, done)
    assert it.state == unmet.MISS and it.item == "fault d/f (schematic)" and "s21_min_db 14.7" in it.figure
    assert "fails s22_max_db" in it.note
    (done / "d/f/lvs.json").unlink()
    items = unmet.fault_items(checklist, lst, done)
    assert [i.state for i in items] == [unmet.MISS, unmet.NOT_MEASURED] and "d/f (lvs)" in items[1].note
    # the other order of the same rows: the same verdict (a set, not a sequence)
    lst, done = _faults(tmp_path, reg, {("d/f", "schematic"): {**full, "failed": full["failed"][::-1]},
                                        ("d/f", "lvs"): {"failed": []}})
    (it,) = unmet.fault_items(checklist, lst, done)
    assert it.item == "fault d/f (lvs)" and it.state == unmet.MISS and "fails nothing" in it.note


def test_ideal_stand_in_is_listed_while_it_is_in_the_chain(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    (tmp_path / "bench.py").write_text('deck = "Evga sq_in 0 lna_out 0 12"\n')
    checklist = {"ideal_elements": [{"name": "Evga", "stands_for": "vga", "file": "bench.py", "pattern": r"Evga\s"}],
             "options": [{"id": "o", "what": "w", "needs_absent": "Evga"}]}
    assert [i.item for i in unmet.ideal_items(checklist)] == ["ideal Evga"]
    assert [i.item for i in unmet.option_items(checklist)] == ["option o"]
    (tmp_path / "bench.py").write_text('deck = "Xvga sq_in 0 lna_out vctl vga"\n')
    assert unmet.ideal_items(checklist) == [] and unmet.option_items(checklist) == []


def test_specification_table_holds_the_spec_limits():
    """Every row of the specification's table is a spec row with the specification's limit in force and as its
    `specification` figure (no limit eased); an eased limit would be listed as a miss."""
    assert len(CHECKLIST["table"]) == 8
    for t in CHECKLIST["table"]:
        row = spec.load(block.spec_path(t["block"])).row(t["row"])
        key = "min" if t["sense"] in (">=", ">") else "max"
        assert row.limit[key] == t["limit"] and row.specification[key] == t["limit"], t
    assert unmet.table_items(CHECKLIST) == []
    eased = {**CHECKLIST, "table": [{**CHECKLIST["table"][0], "limit": 12.5}]}
    (it,) = unmet.table_items(eased)
    assert it.state == unmet.MISS and "not the specification's" in it.note


def test_the_repository_list_holds_the_known_gaps():
    """On this checkout: the LNA's matrix misses, the VGA not built, the Evga stand-in; the
    planted faults either measured (build/faults/) or listed as not measured; and `unmet`
    prints the table, exit 0, or 1 with --strict."""
    items = {i.item: i for i in unmet.collect()}
    assert items["lna nf_max_db"].state == unmet.MISS
    assert items["vga netlist"].state == unmet.NOT_BUILT
    assert "ideal Evga" in items
    planted = [i for i in items if i.startswith("planted faults:") or i.startswith("fault ")]
    assert planted, "neither a fault outcome nor the not-measured line"
    r = subprocess.run([sys.executable, "-m", "shuntpeak", "unmet"], capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.startswith("Unmet figures:") and "lna nf_max_db" in r.stdout
    r = subprocess.run([sys.executable, "-m", "shuntpeak", "unmet", "--strict"], capture_output=True, text=True)
    assert r.returncode == 1
