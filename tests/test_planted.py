"""Planted faults as patches (tests/planted.py): the product holds no fault switch, every patch
is listed with what it must fail, a copy imports its own package, and a damaged, stale or
unlabelled patch fails its test.

How the scan works (`switches`): every Python file under shuntpeak/ is parsed (ast) and these
are reported: a function or lambda parameter, a call keyword, a module- or class-level name
(tables, dataclass fields) or an attribute whose identifier holds "fault" (not "default") or
one of the former switch names (SWITCH_NAMES: parameters that existed only to plant a
fault); a string constant that is a fault option or
cell token ("--fault...", "fault", "..._fault-...", "fault-..."). Every template and netlist
source (*.j2, *.cir, *.sp, *.spice) is read as text: the word "fault" may not appear. The scan
itself is shown to find each kind on a planted source (test_the_scan_finds_each_kind_of_switch).
"""
from __future__ import annotations

import ast
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import planted

ROOT = planted.ROOT
PKG = ROOT / "shuntpeak"
FAULT = re.compile(r"(?<![dD][eE])fault", re.I)
SWITCH_NAMES = ("clk_shift", "finger_scale", "turns_drawn", "slit_check")
TEXT_SUFFIXES = (".j2", ".cir", ".sp", ".spice")


def _bad_name(name: str | None) -> bool:
    return bool(name) and (bool(FAULT.search(name)) or any(s in name for s in SWITCH_NAMES))


def switches(source: str, path: str = "<src>") -> list[str]:
    """Each fault switch in a Python source: 'path:line: what'."""
    tree = ast.parse(source, path)
    out = []

    def hit(node, what):
        out.append(f"{path}:{getattr(node, 'lineno', 0)}: {what}")

    def targets(node):
        ts = node.targets if isinstance(node, ast.Assign) else [node.target]
        for t in ts:
            for n in ast.walk(t):
                if isinstance(n, ast.Name) and _bad_name(n.id):
                    yield n.id

    def top_level(body, where):
        for st in body:
            if isinstance(st, (ast.Assign, ast.AnnAssign, ast.AugAssign)):
                for name in targets(st):
                    hit(st, f"{where}-level name {name!r} (a table or field)")

    top_level(tree.body, "module")
    for node in ast.walk(tree):
        if isinstance(node, ast.ClassDef):
            top_level(node.body, "class")
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            a = node.args
            for arg in a.posonlyargs + a.args + a.kwonlyargs + [x for x in (a.vararg, a.kwarg) if x]:
                if _bad_name(arg.arg):
                    hit(node, f"parameter {arg.arg!r}")
        elif isinstance(node, ast.Call):
            for kw in node.keywords:
                if _bad_name(kw.arg):
                    hit(node, f"call keyword {kw.arg!r}=")
        elif isinstance(node, ast.Attribute) and _bad_name(node.attr):
            hit(node, f"attribute .{node.attr}")
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            v = node.value
            if v.lower() == "fault" or re.search(r"^--\w*fault|_fault-|(?:^|_)fault-", v, re.I) \
                    or v in SWITCH_NAMES:
                hit(node, f"string {v!r} (an option, choice or cell token)")
    return out


def product_switches() -> list[str]:
    out = []
    for p in sorted(PKG.rglob("*")):
        if "__pycache__" in p.parts or not p.is_file():
            continue
        rel = str(p.relative_to(ROOT))
        if p.suffix == ".py":
            out += switches(p.read_text(), rel)
        elif p.suffix in TEXT_SUFFIXES:
            for k, ln in enumerate(p.read_text().splitlines(), 1):
                if FAULT.search(ln) or any(s in ln for s in SWITCH_NAMES):
                    out.append(f"{rel}:{k}: template text {ln.strip()[:60]!r}")
    return out


def test_no_fault_switch_in_the_product():
    found = product_switches()
    assert not found, "fault switches left in the product:\n" + "\n".join(found)


PLANTED_SOURCE = '''
FAULTS = {"a": 1}
_FAULT_FN = {}
class Options:
    fault: str = None
def build(sizing=None, fault=None):
    return sizing
def draw(finger_scale=None):
    pass
f = lambda clk_shift=0.0: clk_shift
x = build(fault="m1")
y = opts.fault
ap.add_argument("--fault")
ap.add_argument("--part", choices=("fingers", "fault"))
name = "nmos_w1_l1_ng1_fault-open"
'''
KINDS = ["module-level name 'FAULTS'", "module-level name '_FAULT_FN'", "class-level name 'fault'",
         "parameter 'fault'", "parameter 'finger_scale'", "parameter 'clk_shift'",
         "call keyword 'fault'=", "attribute .fault", "string '--fault'", "string 'fault'",
         "string 'nmos_w1_l1_ng1_fault-open'"]


def test_the_scan_finds_each_kind_of_switch():
    found = switches(PLANTED_SOURCE, "planted.py")
    for k in KINDS:
        assert any(k in f for f in found), (k, found)
    # and passes what is no switch: a default, a docstring, a comment, a local word
    clean = '"""planted faults live in tests/faults."""\ndef f(default=None):\n    # a fault\n' \
            '    defaults = {"default": 1}\n    return defaults\n'
    assert switches(clean) == []


def test_the_scan_reads_templates(tmp_path, monkeypatch):
    """A template that names a fault is reported (the comparator's former `fault_scale`)."""
    pkg = tmp_path / "shuntpeak"
    pkg.mkdir()
    (pkg / "x.spice.j2").write_text("X1 a b c d nmos w={{ w * fault_scale }}\n")
    (pkg / "ok.spice.j2").write_text("* default sizes\n")
    monkeypatch.setattr(sys.modules[__name__], "PKG", pkg)
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    assert [f.split(":")[0] for f in product_switches()] == ["shuntpeak/x.spice.j2"]


# --- the list of faults ----------------------------------------------------------------------
def test_every_patch_is_listed_and_labelled():
    reg = planted.registry()
    names = planted.patches()
    assert names, "no patch under tests/faults/"
    assert sorted(reg) == names, (sorted(set(reg) ^ set(names)))
    for n in names:
        e = reg[n]
        assert set(e) == {"why", "must_fail"}, (n, sorted(e))
        assert isinstance(e["why"], str) and len(e["why"]) > 20, n
        assert e["must_fail"] and set(e["must_fail"]) <= set(planted.KINDS), (n, e["must_fail"])
        assert all(isinstance(v, list) and v for v in e["must_fail"].values()), n
        for k in ("lvs", "geomcheck"):
            assert e["must_fail"].get(k, [{"lvs": "mismatch", "geomcheck": "fail"}[k]]) == \
                [{"lvs": "mismatch", "geomcheck": "fail"}[k]], n
        text = planted.patch_path(n).read_text()
        assert text.startswith(planted.HEADER), n
        assert "\ndiff --git a/" in text, n


def test_every_fault_has_a_test():
    """Each listed fault is planted by a test file (its name appears in one, with plant())."""
    texts = {p.name: p.read_text() for p in (ROOT / "tests").glob("test_*.py") if p.name != Path(__file__).name}
    for n in planted.registry():
        users = [f for f, t in texts.items() if n in t and "planted." in t]
        assert users, f"{n}: no test file plants it"


def test_the_specifications_faults_are_patches():
    """Each planted fault the specification names (shuntpeak/checklist.yaml) is realised by listed
    patches whose must_fail holds the specification's."""
    checklist = yaml.safe_load((PKG / "checklist.yaml").read_text())
    reg = planted.registry()
    for f in checklist["faults"]:
        assert f["patches"], f["id"]
        for p in f["patches"]:
            assert p in reg, (f["id"], p)
            mf = reg[p]["must_fail"]
            for x in f["must_fail"]:
                if x in ("drc", "lvs", "geomcheck"):
                    assert x in mf, (f["id"], p, x)
                else:
                    assert any(x in mf.get(k, []) for k in ("schematic", "extracted")), (f["id"], p, x)


# --- the copy ----------------------------------------------------------------------------------
COPY_PATCH = ROOT / "tests" / "cases" / "planted_copy.patch"


def test_the_copy_imports_its_own_package(tmp_path):
    """A patch that changes the usage line: the copy's `python -m shuntpeak --help` prints the
    patched line, the checkout's does not (the editable install would import the checkout)."""
    tree = planted.plant(tmp_path, "core/planted_copy", COPY_PATCH)
    r = planted.run(tree, "--help")
    assert r.returncode == 0 and "shuntpeak (a planted copy)" in r.stdout.splitlines()[0]
    here = subprocess.run([sys.executable, "-m", "shuntpeak", "--help"], cwd=ROOT,
                          capture_output=True, text=True)
    assert here.returncode == 0 and "(a planted copy)" not in here.stdout
    assert not (ROOT / "build" / "faults" / "core").exists()


def test_a_stale_patch_fails_with_its_name(tmp_path):
    """A context line that no longer matches the tree: `git apply --check` refuses, and the
    test fails naming the patch."""
    bad = tmp_path / "stale.patch"
    bad.write_text(COPY_PATCH.read_text().replace(" usage: python -m shuntpeak COMMAND",
                                                  " usage: python -m shuntpeak VERB"))
    with pytest.raises(pytest.fail.Exception, match=r"core/stale\.patch does not apply"):
        planted.plant(tmp_path / "a", "core/stale", bad)


def test_a_damaged_or_unlabelled_patch_fails(tmp_path):
    text = COPY_PATCH.read_text()
    cut = tmp_path / "cut.patch"                       # a hunk cut short: its counts disagree
    cut.write_text("\n".join(text.splitlines()[:-2]) + "\n")
    with pytest.raises(pytest.fail.Exception, match=r"core/cut\.patch does not apply"):
        planted.plant(tmp_path / "a", "core/cut", cut)
    bare = tmp_path / "bare.patch"                     # no deliberate-test-bug header
    bare.write_text(text.split("\n", 1)[1])
    with pytest.raises(pytest.fail.Exception, match="first line must start with"):
        planted.plant(tmp_path / "b", "core/bare", bare)
    with pytest.raises(pytest.fail.Exception, match="no patch"):
        planted.plant(tmp_path / "c", "core/none", tmp_path / "none.patch")


def test_a_command_that_does_not_reach_a_verdict_fails(tmp_path):
    """Exit 2 (a refusal) or a crash in the copy is never taken as the fault being caught."""
    tree = planted.copy_tree(tmp_path / "tree")
    with pytest.raises(pytest.fail.Exception, match="did not run to a verdict"):
        planted.run(tree, "check", "nosuchblock")


def test_a_crash_that_exits_1_is_no_verdict(tmp_path):
    """An uncaught exception in the copy exits 1, as a failed check does: run() tells them
    apart by the traceback and fails the test (a patch that breaks the import here)."""
    tree = planted.copy_tree(tmp_path / "tree")
    (tree / "shuntpeak" / "verify" / "lvs.py").write_text("raise RuntimeError('broken copy')\n")
    with pytest.raises(pytest.fail.Exception, match="crashed"):
        planted.run(tree, "lvs", "nmos_w1_l0.13_ng1")


def test_judge_writes_the_outcome_and_returns_what_was_not_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(planted, "OUTCOMES", tmp_path)
    monkeypatch.setattr(planted, "registry", lambda: {"x/y": {"why": "w" * 30, "must_fail": {
        "schematic": ["a", "b"], "lvs": ["mismatch"]}}})
    assert planted.judge("x/y", "schematic", ["b", "a", "c"], command="c", seconds=1) == []
    assert planted.judge("x/y", "schematic", ["a"], command="c", seconds=1) == ["b"]
    assert planted.judge("x/y", "lvs", [], command="c", seconds=1) == ["mismatch"]
    import json
    r = json.loads((tmp_path / "x/y/schematic.json").read_text())
    assert r["failed"] == ["a"] and r["missing"] == ["b"] and r["must_fail"] == ["a", "b"]
    with pytest.raises(pytest.fail.Exception, match="no must_fail for 'drc'"):
        planted.judge("x/y", "drc", [], command="c", seconds=1)
    with pytest.raises(pytest.fail.Exception, match="not in"):
        planted.judge("x/z", "lvs", [], command="c", seconds=1)


def test_the_printed_table_holds_this_runs_outcomes(tmp_path, monkeypatch):
    import json
    import os
    monkeypatch.setattr(planted, "OUTCOMES", tmp_path)
    monkeypatch.setattr(planted, "registry", lambda: {"x/y": {"why": "w" * 30, "must_fail": {
        "schematic": ["a", "b"], "lvs": ["mismatch"]}}, "x/old": {"why": "w" * 30, "must_fail": {"drc": ["M1.b"]}}})
    planted.judge("x/old", "drc", ["M1.b"], command="c", seconds=3)
    os.utime(tmp_path / "x/old/drc.json", (1000, 1000))          # an earlier run's outcome
    planted.judge("x/y", "schematic", ["a"], command="c", seconds=12.34)
    planted.judge("x/y", "lvs", ["mismatch"], command="c", seconds=4)
    lines = planted.outcome_table(since=2000)
    assert len(lines) == 3 and lines[0].startswith("fault (kind)")
    by = {ln.split()[0] + " " + ln.split()[1]: ln for ln in lines[1:]}
    assert by["x/y (schematic)"].endswith("12.3  fails less") and by["x/y (lvs)"].endswith("caught")
    assert json.loads((tmp_path / "x/y/lvs.json").read_text())["missing"] == []
    assert len(planted.outcome_table(since=0)) == 4
