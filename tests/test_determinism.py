"""Deterministic runs (issue 18): one thread per ngspice process, set in one place
(spice.run); worker counts from the affinity mask in one place (spice.cores)."""
import ast
import os
from pathlib import Path

import pytest

from shuntpeak import pdk, spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted(p for d in ("shuntpeak", "tests") for p in (ROOT / d).rglob("*.py"))
RUNNER = ROOT / "shuntpeak" / "spice.py"
RUN_CALLS = {"run", "Popen", "call", "check_call", "check_output", "system", "popen",
             "execv", "execvp", "execlp", "spawnlp", "spawnvp", "create_subprocess_exec",
             "create_subprocess_shell", "getoutput", "getstatusoutput"}


def _name(func) -> str:
    return func.attr if isinstance(func, ast.Attribute) else getattr(func, "id", "")


def _is_ngspice(tok: str) -> bool:
    return tok == "ngspice" or tok.endswith("/ngspice")


def _ngspice_commands(tree):
    """Line numbers where a string names the ngspice executable as a command: the first
    element of an argument list (a list, or a tuple with a flag or a computed argument), the
    first argument of a process call, or the first word of a command string (plain or
    f-string). shutil.which("ngspice") is a lookup and ("ngspice", "the simulator") data."""
    hits = []
    for node in ast.walk(tree):
        if isinstance(node, (ast.List, ast.Tuple)) and node.elts:
            e, rest = node.elts[0], node.elts[1:]
            argv = isinstance(node, ast.List) or any(
                not isinstance(x, ast.Constant) or str(x.value).startswith("-") for x in rest)
            if isinstance(e, ast.Constant) and isinstance(e.value, str) and _is_ngspice(e.value.strip()) and argv:
                hits.append(node.lineno)
        elif isinstance(node, ast.Call) and _name(node.func) in RUN_CALLS and node.args:
            a = node.args[0]
            if isinstance(a, ast.JoinedStr) and a.values and isinstance(a.values[0], ast.Constant):
                a = a.values[0]
            if isinstance(a, ast.Constant) and isinstance(a.value, str) and a.value.split() \
                    and _is_ngspice(a.value.split()[0]):
                hits.append(node.lineno)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            tok = node.value.split()
            if len(tok) > 1 and _is_ngspice(tok[0]) and tok[1].startswith("-"):
                hits.append(node.lineno)
    return sorted(set(hits))


def test_ngspice_runs_only_through_the_runner():
    """No module or test starts ngspice itself: spice.run is the one place that gives every
    deck its one thread (and the kit's .spiceinit and tool environment)."""
    bad = []
    for p in SOURCES:
        tree = ast.parse(p.read_text(), str(p))
        hits = _ngspice_commands(tree)
        if p == RUNNER:
            assert hits, "the runner's own ngspice call is not recognised: the scan is blind"
            continue
        bad += [f"{p.relative_to(ROOT)}:{n}" for n in hits]
        bad += [f"{p.relative_to(ROOT)}:{n.lineno} (libngspice)" for n in ast.walk(tree)
                if p != Path(__file__).resolve() and isinstance(n, ast.Constant) and isinstance(n.value, str) and "libngspice" in n.value]
    assert not bad, "ngspice started outside shuntpeak/spice.py: " + ", ".join(bad)


def test_scan_catches_a_direct_call():
    src = ("import subprocess, os\nsubprocess.run(['ngspice', '-b', 'x.cir'])\n"
           "os.system(f'ngspice -b {d}')\ncmd = ('/usr/local/bin/ngspice', '-b')\n"
           "import shutil\nshutil.which('ngspice')\nlabel = 'ngspice'\nneed = ('ngspice', 'the simulator')\n")
    assert _ngspice_commands(ast.parse(src)) == [2, 3, 4]


def test_one_thread_goes_into_every_control_block():
    deck = ("* t\n.control\nop\n.endc\n.control\n  set   num_threads=1\ntran 1n 2n\n.endc\n"
            ".CONTROL\nac dec 1 1 10\n.ENDC\n.end\n")
    lines = spice.one_thread(deck).splitlines()
    assert lines == ["* t", ".control", "set num_threads=1", "op", ".endc",
                     ".control", "  set   num_threads=1", "tran 1n 2n", ".endc",
                     ".CONTROL", "set num_threads=1", "ac dec 1 1 10", ".ENDC", ".end"]
    assert spice.one_thread("* no control\nR1 a 0 1\n.op\n.end\n") == "* no control\nR1 a 0 1\n.op\n.end\n"


def test_tool_env_has_one_openmp_thread(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    env = pdk.tool_env()
    assert env["OMP_NUM_THREADS"] == "1" and env["PDK"] == "ihp-sg13g2"


def test_a_deck_run_through_the_runner_has_one_thread(tmp_path):
    """The deck as run carries num_threads=1 (so does the folder's .spiceinit, for a deck
    without .control), and ngspice itself sees num_threads=1 and OMP_NUM_THREADS=1."""
    deck = ("* one thread\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho nthr = $num_threads\n"
            "shell echo omp = $OMP_NUM_THREADS\n.endc\n.end\n")
    spice.run(deck, tmp_path, "t")
    assert "set num_threads=1" in (tmp_path / "t.cir").read_text().splitlines()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()
    m = spice.read_meas(tmp_path / "t.log")
    assert m["nthr"] == 1 and m["omp"] == 1, m



def test_worker_counts_come_from_the_affinity_mask():
    """One function (spice.cores, the affinity mask) gives every default worker count: no
    os.cpu_count() elsewhere (it counts the machine's cores, not those this run may use)."""
    assert spice.cores() == len(os.sched_getaffinity(0))
    bad = []
    for p in SOURCES:
        if p in (RUNNER, Path(__file__).resolve()):
            continue
        for n in ast.walk(ast.parse(p.read_text(), str(p))):
            if isinstance(n, ast.Call) and _name(n.func) in ("cpu_count", "sched_getaffinity"):
                bad.append(f"{p.relative_to(ROOT)}:{n.lineno}")
    assert not bad, "worker count not from spice.cores(): " + ", ".join(bad)


def test_kit_drc_runs_in_one_process(monkeypatch, tmp_path):
    """The kit's DRC gets --mp=1 and one KLayout thread (--density_thr, default every core)."""
    from shuntpeak.verify import drc
    seen = []

    def fake_run(cmd, **kw):
        seen.append(cmd)
        raise RuntimeError("stop")
    monkeypatch.setattr(drc.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="stop"):
        drc.run_drc(tmp_path / "x.gds", tmp_path / "drc")
    assert "--mp=1" in seen[0] and "--density_thr=1" in seen[0]


# --- fixed seeds, names and caches the same in every process ---------------------------------
def test_unseeded_random_draws_are_refused(tmp_path):
    """A deck with the kit's mismatch or statistical sections, or a trrandom source, runs only
    with a fixed seed; trnoise (seeded from the process id) not at all. Refused before ngspice."""
    mm = pdk.TT.with_mismatch().lib_lines()
    for deck in (mm, "V1 a 0 trrandom(2 1n 0 1m 0)", f".lib '{pdk.models_dir()}/cornerRES.lib' res_typ_stat",
                 "V1 a 0 trnoise(1m 1n 0 0)\n.option seed=1"):
        with pytest.raises(spice.SimError):
            spice.run(deck, tmp_path / "r", "x")
    assert not (tmp_path / "r").exists()
    for deck in (mm + "\n.option seed=7", mm + "\n.control\nsetseed 7\nreset\nop\n.endc", pdk.TT.lib_lines()):
        spice.check_seeded(deck)


def test_a_seeded_mismatch_deck_draws_the_same_devices(tmp_path):
    deck = (f"* one mismatch device\n{pdk.TT.with_mismatch().lib_lines()}\n.option seed=11\n"
            "Vd d 0 0.6\nVg g 0 0.6\nX1 d g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            ".control\nop\nlet id = -i(Vd)\nprint id\n.endc\n.end\n")
    ids = [spice.read_meas(spice.run(deck, tmp_path / f"r{k}", "m") / "m.log")["id"] for k in (0, 1)]
    assert ids[0] > 0 and ids[1] == ids[0]


def test_no_unseeded_generator_in_the_package():
    """Random numbers in the package come from generators given a seed (np.random.default_rng(seed),
    differential_evolution(seed=)), never from the global numpy or random-module state."""
    bad = []
    for p in sorted((ROOT / "shuntpeak").rglob("*.py")):
        for n in ast.walk(ast.parse(p.read_text(), str(p))):
            if not isinstance(n, ast.Call) or not isinstance(n.func, ast.Attribute):
                continue
            owner = ast.unparse(n.func.value)
            seeded = n.func.attr in ("default_rng", "RandomState", "Random") and (n.args or n.keywords)
            if owner in ("np.random", "numpy.random", "random") and not seeded:
                bad.append(f"{p.relative_to(ROOT)}:{n.lineno} {ast.unparse(n.func)}")
    assert not bad, "unseeded random numbers: " + ", ".join(bad)


def test_no_builtin_hash_in_the_package():
    """hash() of a str is salted per process (PYTHONHASHSEED): no folder or cache name from it."""
    bad = [f"{p.relative_to(ROOT)}:{n.lineno}" for p in sorted((ROOT / "shuntpeak").rglob("*.py"))
           for n in ast.walk(ast.parse(p.read_text(), str(p)))
           if isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id == "hash"]
    assert not bad, "builtin hash() used: " + ", ".join(bad)


def test_a_long_check_label_is_the_same_in_every_process():
    import subprocess
    import sys
    code = ("import argparse; from shuntpeak import check; print(check.run_label(argparse.Namespace("
            "rows=None, corners=','.join(['ss/wcs/bcs/85/1.14'] * 6), quick=True, seeds=None)))")
    out = [subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONHASHSEED": h}, check=True).stdout for h in ("1", "2")]
    assert out[0] == out[1] and len(out[0].strip()) < 80


def test_a_run_of_some_rows_is_never_read_as_the_whole_table():
    """`check --rows` writes to a rows-* folder: the reports and datasheets read nominal_* runs."""
    import argparse
    from shuntpeak import check
    ns = lambda rows: argparse.Namespace(rows=rows, corners="tt", quick=True, seeds=None)
    assert check.run_label(ns(None)) == "nominal_tt_quick"
    assert check.run_label(ns("offset_sys,t_dec")) == "rows-offset_sys+t_dec_tt_quick"


def test_write_atomic_replaces_the_whole_file(tmp_path):
    p = tmp_path / "c" / "x.json"
    spice.write_atomic(p, "old")
    spice.write_atomic(p, "new")
    assert p.read_text() == "new" and [q.name for q in p.parent.iterdir()] == ["x.json"]


def test_tests_write_under_their_own_folders():
    """Tests run in parallel (xdist workers, and sessions side by side in one tree): each writes
    under pytest's tmp_path (or tmp_path_factory), never a fixed path built from build/."""
    bad = []
    for d in ("tests", "tests_long"):
        for p in sorted((ROOT / d).glob("*.py")):
            for n in ast.walk(ast.parse(p.read_text(), str(p))):
                if isinstance(n, ast.BinOp) and isinstance(n.op, ast.Div):
                    left = n.left
                    name = left.attr if isinstance(left, ast.Attribute) else getattr(left, "id", "")
                    if name in ("BUILD", "LAYOUT_DIR"):
                        bad.append(f"{p.relative_to(ROOT)}:{n.lineno}")
    assert not bad, "fixed build/ paths in tests: " + ", ".join(bad)
