"""CI's tests (tests/; the long forms are tests_long/, `make test-long`). A missing tool or kit
is an error, never a skip: the session stops at once with one line per missing piece.

Two more duties of this file (issue 36):
- order: the test files run longest first (their measured cost, tests/costs.yaml), so that the
  two CI processes (pytest-xdist --dist loadfile --no-loadscope-reorder) end close together; a
  file the table does not know yet runs before all the others;
- the time table: every run prints, per test file, its wall seconds on this run (setup, call
  and teardown of its tests; one file runs in one process), sorted, with the total, each
  process's busy time and each design's seconds beside its share of the 2-core budget. Printed,
  never asserted (limits by count, not by seconds); also written to build/test_times.json, from
  which `python tests/costs.py update` refreshes tests/costs.yaml.
"""
import json
import os
import time
from collections import defaultdict
from pathlib import Path

import pytest

from shuntpeak import pdk

import costs
import planted

_times = defaultdict(float)          # test file -> seconds (setup + call + teardown)
_workers = defaultdict(float)        # process -> busy seconds
_t0 = [time.time()]


def pytest_sessionstart(session):
    _t0[0] = time.time()
    missing = pdk.missing_tools()
    if missing:
        pytest.exit("; ".join(missing), returncode=2)


def pytest_collection_modifyitems(session, config, items):
    """Longest file first (tests/costs.yaml); within a file the written order is kept."""
    order = costs.order([it.nodeid.split("::")[0] for it in items])
    rank = {f: i for i, f in enumerate(order)}
    items.sort(key=lambda it: rank[it.nodeid.split("::")[0]])


def pytest_runtest_logreport(report):
    if os.environ.get("PYTEST_XDIST_WORKER"):
        return                         # the controller adds up what every worker reports
    _times[report.nodeid.split("::")[0]] += report.duration
    node = getattr(report, "node", None)
    _workers[getattr(getattr(node, "gateway", None), "id", "main")] += report.duration


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if os.environ.get("PYTEST_XDIST_WORKER") or not _times:
        return
    wall = time.time() - _t0[0]
    lines = costs.table(dict(_times), dict(_workers), wall)
    terminalreporter.write_sep("=", "time table (this run; printed, never asserted)")
    for ln in lines:
        terminalreporter.write_line(ln)
    faults = planted.outcome_table(since=_t0[0])
    if faults:
        terminalreporter.write_sep("=", "planted faults measured in this run (build/faults/; seconds "
                                   "of the command in its copy)")
        for ln in faults:
            terminalreporter.write_line(ln)
    out = Path(__file__).resolve().parents[1] / "build" / "test_times.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"files": {k: round(v, 1) for k, v in _times.items()},
                               "workers": {k: round(v, 1) for k, v in _workers.items()},
                               "wall_s": round(wall, 1)}, indent=1) + "\n")
