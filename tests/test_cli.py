"""What a user sees: every refusal is one line and exit 2, distinct from a check that ran and
failed (exit 1); `--help` of every command prints help and runs nothing."""
import os
import subprocess
import sys

import pytest

from shuntpeak import block, spice

import planted

REPO = spice.REPO


def cli(*args, env=None, cwd=REPO):
    e = {**os.environ, "PDK": "ihp-sg13g2", **(env or {})}
    return subprocess.run([sys.executable, "-m", "shuntpeak", *args], capture_output=True,
                          text=True, env=e, cwd=str(cwd), timeout=300)


def refused(r, *words):
    """Exit 2, one line on stderr naming the problem, no traceback."""
    assert r.returncode == 2, (r.returncode, r.stdout[-2000:], r.stderr[-2000:])
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    assert "Traceback" not in r.stderr
    for w in words:
        assert w in lines[0], (w, lines[0])


def test_top_help_lists_blocks_and_their_commands():
    r = cli("--help")
    assert r.returncode == 0
    for b in block.blocks():
        assert b in r.stdout
    assert "check --source extracted" in r.stdout          # composite has a layout
    assert {"lna", "comparator", "lna_nc", "composite"} <= set(block.blocks())


@pytest.mark.parametrize("args,words", [
    (("frobnicate", "lna"), ("unknown command",)),
    (("check", "nosuch"), ("unknown block", "lna")),
    (("report", "nosuch"), ("unknown block",)),
    (("size", "comparator"), ("has no `size`",)),
    (("check", "lna", "--corners", "xx/typ/typ/27"), ("unknown MOS corner",)),
    (("check", "lna", "--corners", "hot"), ("unknown corner",)),
    (("check", "lna", "--corners", "tt/typ/typ/27/5"), ("supply",)),
    (("check", "lna", "--rows", "nosuch"), ("unknown row", "s21_min_db", "s11_max_db")),
    (("check", "comparator", "--rows", "nosuch"), ("unknown row", "offset_sys")),
    (("check", "lna_nc", "--source", "extracted", "--corners", "tt"), ("no layout",)),
    (("drc", "nosuchcell"), ("unknown cell",)),
    (("lvs", "spiral_n3_w4_s2.1_d5"), ("inner diameter",)),  # impossible spiral
])
def test_refusals_are_one_line_exit_2(args, words):
    refused(cli(*args), *words)


def test_missing_pdk_is_refused(tmp_path):
    for args in (("check", "lna", "--quick"), ("check", "comparator", "--quick"),
                 ("drc", "composite")):
        refused(cli(*args, env={"PDK_ROOT": str(tmp_path)}), "IHP SG13G2 not found")


def test_another_kit_is_refused(tmp_path):
    """A kit other than the one the blocks are drawn on (the made-up name `nokit`) is one line
    and exit 2, before anything runs; so is a PDK_ROOT holding no kit, for `tools` as well."""
    for args in (("check", "lna", "--quick"), ("drc", "composite"), ("tools",)):
        refused(cli(*args, env={"SHUNTPEAK_PDK": "nokit"}, cwd=tmp_path), "'nokit' is not supported")
    r = cli("tools", env={"PDK_ROOT": str(tmp_path)})
    assert r.returncode == 2 and "IHP SG13G2 not found" in r.stderr and "Traceback" not in r.stderr


def test_report_before_check_is_refused(tmp_path):
    """With an empty build folder there is nothing to report: the report says which check to run."""
    for b in ("lna", "lna_nc", "comparator"):
        r = cli("report", b, env={"SHUNTPEAK_BUILD": str(tmp_path)})
        refused(r, "run `python -m shuntpeak check " + b)


def _tracked_mtimes():
    out = subprocess.run(["git", "ls-files"], capture_output=True, text=True, cwd=REPO).stdout.split()
    return {p: os.stat(REPO / p).st_mtime_ns for p in out if (REPO / p).exists()}


# The CLI run under an audit hook that logs every process it starts (ngspice, KLayout, Magic,
# git, ...) to the file $SHUNTPEAK_AUDIT_LOG: a count of runs instead of a stopwatch.
_AUDITED = """import os, runpy, sys
EVENTS = ("subprocess.Popen", "os.system", "os.exec", "os.posix_spawn", "os.spawn", "os.fork",
          "os.forkpty", "os.startfile")
def hook(event, args):
    if event in EVENTS:
        with open(os.environ["SHUNTPEAK_AUDIT_LOG"], "a") as fh:
            fh.write(f"{event} {args!r}\\n")
sys.addaudithook(hook)
runpy.run_module("shuntpeak", run_name="__main__", alter_sys=True)
"""


@pytest.mark.parametrize("args", [
    ("check", "--help"), ("check", "lna", "--help"), ("report", "lna", "--help"),
    ("report", "lna_nc", "--help"), ("report", "comparator", "--help"), ("size", "lna", "--help"),
    ("size", "lna_nc", "--help"), ("drc", "--help"), ("lvs", "--help"), ("geomcheck", "--help"),
    ("pex", "--help"), ("report", "--help"),
])
def test_help_of_every_command_runs_nothing(args, tmp_path):
    before = _tracked_mtimes()
    log = tmp_path.parent / f"{tmp_path.name}_processes.log"
    e = {**os.environ, "PDK": "ihp-sg13g2", "SHUNTPEAK_BUILD": str(tmp_path),
         "SHUNTPEAK_AUDIT_LOG": str(log)}
    r = subprocess.run([sys.executable, "-c", _AUDITED, *args], capture_output=True, text=True,
                       env=e, cwd=str(REPO), timeout=300)
    assert r.returncode == 0, r.stderr
    assert "usage" in r.stdout.lower()
    started = log.read_text().splitlines() if log.exists() else []
    assert started == [], started                            # no simulator or tool started
    assert _tracked_mtimes() == before                      # no tracked file rewritten
    assert not any(tmp_path.iterdir())                       # nothing built


def test_failed_check_exits_1_not_2(tmp_path):
    """A planted fault is a design that fails its table: exit 1, the table printed. The fault
    lna/m5_quarter_width (tests/faults/lna/m5_quarter_width.patch: the buffer's current source
    at a quarter of its width in sizing.yaml) is applied to a copy of the tree, where the check
    runs."""
    name = "lna/m5_quarter_width"
    tree, out, r, failed, figs = planted.check(tmp_path, name, "lna", "--corners", "tt", "--quick")
    missing = planted.judge(name, "schematic", failed, command=r.command, seconds=r.seconds, figures=figs)
    assert not missing, f"{name} fails {failed}, must fail {planted.must_fail(name, 'schematic')}"
    assert r.returncode == 1
    assert "FAIL" in r.stdout and "S22" in r.stdout
