"""Spiral generator and geomcheck.

Fast (no external tools): layer numbers against the kit's DRC deck, drawn geometry read back
from the GDS by geomcheck equals the model over the size matrix, impossible sizes refused, a
CDL that disagrees with the drawing (a wider trace) caught by geomcheck.
With the kit's KLayout decks: DRC 0 (full deck, antenna, no density) and LVS match with the
extracted inductor2 parameters equal to the model for the short list (all sizes with
SHUNTPEAK_LONG=1).
Planted fault spiral/turn (the specification's "a spiral drawn with one turn fewer fails the
geometry check"): tests/faults/spiral/turn.patch applied to a copy of the tree
(tests/planted.py), where `python -m shuntpeak geomcheck` fails on two registry spirals, `lvs`
fails with the kit extracting the drawn turn count, and `pex` refuses the cell; the same
cells pass in the checkout (the controls).
"""
from __future__ import annotations

import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import planted
from shuntpeak import pdk
from shuntpeak.layout import spiral as L
from shuntpeak.spice import cores
from shuntpeak.spiral import GeometryError, Spiral
from shuntpeak.verify import drc, geomcheck, lvs

CASES = json.loads((Path(__file__).parent / "cases" / "spirals.json").read_text())
LONG = os.environ.get("SHUNTPEAK_LONG") == "1"


def _name(n, w, s, d):
    return f"spiral_n{n}_w{w:g}_s{s:g}_d{d:g}"


def _write(out, n, w, s, d):
    from shuntpeak.layout import cells
    cell = cells.build(_name(n, w, s, d))
    gds, cdl = cell.write(out / cell.name)
    return cell, gds, cdl


def test_layers_are_the_kits():
    deck = (pdk.klayout_tech_dir() / "tech/drc/rule_decks/layers_def.drc").read_text()
    table = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in
             re.finditer(r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", deck, re.M)}
    names = {"TopMetal2": "topmetal2_drw", "TopMetal2.pin": "topmetal2_pin",
             "TopMetal2.text": "topmetal2_text", "TopMetal1": "topmetal1_drw",
             "TopVia2": "topvia2_drw", "IND": "ind_drw", "IND.pin": "ind_pin",
             "IND.text": "ind_text", "TEXT": "text_drw", "PWell.block": "pwell_block",
             "NoRCX": "norcx_drw"}
    for ours, kit in names.items():
        assert L.LAYERS[ours] == table[kit], ours
    for ours, (l, d) in L.LAYERS.items():
        if ours.endswith(".nofill"):
            assert (l, d) in table.values() and d == 23


@pytest.mark.parametrize("n,w,s,d", CASES["geometry"])
def test_drawn_geometry_is_the_model(n, w, s, d, tmp_path):
    cell, gds, cdl = _write(tmp_path, n, w, s, d)
    ok, rows = geomcheck.check_files(gds, cdl, geomcheck.spirals_of(cell))
    assert len(rows) == 1 and ok, geomcheck.report(rows)
    dr = rows[0].drawn
    assert dr.turns == n and dr.crossings == n - 1 and dr.tm2_pieces == n
    assert abs(dr.d_out - Spiral("x", n, w, s, d).d_out) < 0.02


@pytest.mark.parametrize("n,w,s,d", CASES["too_small"] + CASES["too_big"])
def test_impossible_sizes_are_refused(n, w, s, d):
    with pytest.raises(GeometryError):
        L.draw(Spiral("x", n, w, s, d))


def test_min_d_is_drawable_and_tight():
    for n, w, s in ((2, 4.0, 2.1), (3, 8.0, 5.0)):
        d = L.min_d(n, w, s)
        L.draw(Spiral("x", n, w, s, d))
        with pytest.raises(GeometryError):
            L.draw(Spiral("x", n, w, s, round(d - 0.1, 2)))


def test_geomcheck_catches_a_wrong_width(tmp_path):
    """The CDL says w=4.5 while the drawing has w=4: the width check must fire alone."""
    cell, gds, cdl = _write(tmp_path, 3, 4.0, 2.1, 60.0)
    bad = tmp_path / "bad.cdl"
    bad.write_text(cdl.read_text().replace("w=4.0u", "w=4.5u"))
    ok, rows = geomcheck.check_files(gds, bad)
    assert not ok
    probs = rows[0].problems
    assert any(p.startswith("widths") for p in probs)
    assert not any(p.startswith("turns") for p in probs)
    # and a spiral without a model line is an error too
    nomodel = tmp_path / "nomodel.cdl"
    nomodel.write_text("\n".join(l for l in cdl.read_text().splitlines() if " inductor " not in l))
    ok, rows = geomcheck.check_files(gds, nomodel)
    assert not ok


def test_geomcheck_finding_nothing_fails_where_a_spiral_was_drawn(tmp_path):
    """A check that finds no spiral passes only on a cell without one: the drawn spiral's IND
    removed from the GDS and its inductor line from the CDL, geomcheck still knows from the
    generator that a spiral was drawn and fails; a cell without spirals passes."""
    import gdstk
    cell, gds, cdl = _write(tmp_path, 3, 4.0, 2.1, 60.0)
    lib = gdstk.read_gds(str(gds))
    for c in lib.cells:
        c.filter([L.LAYERS["IND"]], remove=True)
    no_ind = tmp_path / "no_ind.gds"
    lib.write_gds(str(no_ind))
    no_line = tmp_path / "no_line.cdl"
    no_line.write_text("\n".join(l for l in cdl.read_text().splitlines() if " inductor " not in l))
    assert geomcheck.measure(no_ind) == {} and not any(geomcheck.models_from_cdl(no_line.read_text()).values())
    ok, rows = geomcheck.check_files(no_ind, no_line, geomcheck.spirals_of(cell))
    assert not ok and "no IND cell" in " ".join(rows[0].problems)
    ok, rows = geomcheck.check_files(no_ind, no_line, {})
    assert ok and rows == []


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """{(kind, n, w, s, d): result}: every size's DRC in one run (drc.run_drc_batch: each
    cell's markers its own) and its LVS, in the checkout."""
    tmp_path = tmp_path_factory.mktemp("spiral_kit")
    sizes = CASES["geometry"] if LONG else CASES["short"]
    built = {}
    for c in sizes:
        built[("lvs", *c)] = _write(tmp_path / "cells", *c)
    with ThreadPoolExecutor(max(2, min(8, cores()))) as ex:
        lv = {k: ex.submit(lvs.run_lvs, g, cd, tmp_path / "lvs" / cell.name)
              for k, (cell, g, cd) in built.items()}
        dr = drc.run_drc_batch({built[("lvs", *c)][0].name: built[("lvs", *c)][1]
                                for c in sizes}, tmp_path / "drc")
        results = {k: f.result() for k, f in lv.items()}
    for c in sizes:
        results[("drc", *c)] = dr[built[("lvs", *c)][0].name]
    return results


def test_kit_drc_lvs(kit):
    for job, res in kit.items():
        kind, n, w, s, d = job
        if kind == "drc":
            assert res.clean, res.summary()
        else:
            assert res.match, res.summary()
            ext = next(res.run_dir.glob("*_extracted.cir")).read_text()
            m = re.search(r"inductor w=([\d.]+)u s=([\d.]+)u d=([\d.]+)u nr_r=(\d+)", ext)
            assert m, ext
            ew, es, ed, en = (float(m.group(i)) for i in range(1, 5))
            assert int(en) == n
            for got, want in ((ew, w), (es, s), (ed, d)):
                assert abs(got - want) <= 0.05 * want


# --- planted fault spiral/turn: one turn fewer drawn than the model and CDL say -------------
TURN = "spiral/turn"
TURN_CELLS = {"lvs": (3, 4.0, 2.1, 60.0), "dense": (3, 8.0, 2.1, 80.0)}


@pytest.fixture(scope="module")
def turn(tmp_path_factory):
    """The patch applied to one copy of the tree and, there: geomcheck of two registry spirals,
    LVS of the first and its extraction (pex, which must refuse it), two commands at a time."""
    tree = planted.plant(tmp_path_factory.mktemp("spiral_turn"), TURN)
    cell, dense = _name(*TURN_CELLS["lvs"]), _name(*TURN_CELLS["dense"])
    cmds = {"geomcheck": ("geomcheck", cell), "geomcheck_dense": ("geomcheck", dense),
            "lvs": ("lvs", cell), "pex": ("pex", cell)}
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(planted.run, tree, *args) for k, args in cmds.items()}
        return {k: f.result() for k, f in futs.items()}


def test_planted_turn_fails_geomcheck(turn, tmp_path):
    """Both spirals drawn with 2 turns fail against the model's 3; the same cells pass in the
    checkout."""
    runs = [turn["geomcheck"], turn["geomcheck_dense"]]
    verdicts = [planted.geomcheck_failed(r) for r in runs]
    failed = ["fail"] if all(f == ["fail"] for f, _ in verdicts) else []
    missing = planted.judge(TURN, "geomcheck", failed, command="; ".join(r.command for r in runs),
                            seconds=sum(r.seconds for r in runs),
                            figures={r.command: figs for r, (_, figs) in zip(runs, verdicts)})
    assert not missing, "\n".join(r.stdout for r in runs)
    for r in runs:
        assert "turns drawn 2 != model 3" in r.stdout, r.stdout
    assert "outer diameter" in turn["geomcheck"].stdout, turn["geomcheck"].stdout
    for key in TURN_CELLS.values():                         # the controls, in the checkout
        cell, gds, cdl = _write(tmp_path, *key)
        ok, rows = geomcheck.check_files(gds, cdl, geomcheck.spirals_of(cell))
        assert ok and len(rows) == 1, geomcheck.report(rows)


def test_planted_turn_fails_lvs(turn, kit):
    """The kit LVS of the one-turn-fewer spiral fails and its extractor counts the 2 drawn
    turns; the same cell matches in the checkout's kit run."""
    assert kit[("lvs", *TURN_CELLS["lvs"])].match             # the control
    r = turn["lvs"]
    failed, figs = planted.lvs_failed(r)
    missing = planted.judge(TURN, "lvs", failed, command=r.command, seconds=r.seconds, figures=figs)
    assert not missing, r.stdout
    ext = next(planted.report_dir(r).glob("*_extracted.cir")).read_text()
    assert "nr_r=2" in ext                  # the kit counts the drawn turns


def test_planted_turn_refused_by_pex(turn):
    """pex runs geomcheck first and refuses a spiral whose drawing is not its model."""
    r = turn["pex"]
    assert r.returncode == 1 and "geomcheck failed" in r.stderr, r.stdout + r.stderr
    assert "turns drawn 2 != model 3" in r.stderr, r.stderr
