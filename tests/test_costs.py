"""The order the test files run in (longest first, from tests/costs.yaml) and the time table
every run prints (tests/costs.py): unequal inputs in both orders, so that a swapped sort or a
min taken for a max fails; every test file of tests/ has a recorded cost and a design; the
shared flow cache of tests/shared_flows.py builds once and refuses to hide a failure."""
from pathlib import Path

import pytest

import costs
import shared_flows

DATA = {"budget_s": 4800, "processes": 2, "designs": {"a": 100, "b": 300},
        "files": {"test_a.py": {"design": "a", "seconds": 10.0},
                  "test_b.py": {"design": "b", "seconds": 250.0},
                  "test_c.py": {"design": "b", "seconds": 40.0}}}


def test_order_is_longest_first_in_either_input_order():
    want = ["tests/test_b.py", "tests/test_c.py", "tests/test_a.py"]
    for given in (["tests/test_a.py", "tests/test_c.py", "tests/test_b.py"],
                  ["tests/test_b.py", "tests/test_c.py", "tests/test_a.py"],
                  ["tests/test_c.py", "tests/test_a.py", "tests/test_b.py", "tests/test_a.py"]):
        assert costs.order(given, DATA) == want, given


def test_a_file_without_a_record_runs_first():
    got = costs.order(["tests/test_a.py", "tests/test_new.py", "tests/test_b.py"], DATA)
    assert got == ["tests/test_new.py", "tests/test_b.py", "tests/test_a.py"]


def test_table_sorts_by_this_runs_seconds_and_sums_per_design():
    for times in ({"tests/test_a.py": 5.0, "tests/test_b.py": 200.0, "tests/test_c.py": 30.0},
                  {"tests/test_c.py": 30.0, "tests/test_b.py": 200.0, "tests/test_a.py": 5.0}):
        lines = costs.table(times, {"gw0": 205.0, "gw1": 30.0}, 210.0, DATA)
        files = [ln.split()[0] for ln in lines[1:4]]
        assert files == ["test_b.py", "test_c.py", "test_a.py"]
        total = next(ln for ln in lines if ln.startswith("total"))
        assert float(total.split()[1]) == pytest.approx(235.0)
        design = {ln.split()[0]: float(ln.split()[1]) for ln in lines if ln.startswith("  ")
                  and not ln.strip().startswith("process")}
        assert design == {"a": 5.0, "b": 230.0}
        b_line = next(ln for ln in lines if ln.strip().startswith("b "))
        assert "77 % of 300 s" in b_line                   # 230 / 300
        # the larger design is listed first, whatever order the files came in
        firsts = [ln.split()[0] for ln in lines if ln.startswith("  ") and not ln.strip().startswith("process")]
        assert firsts == ["b", "a"]


def test_every_test_file_has_a_cost_and_a_design():
    data = costs.load()
    here = sorted(p.name for p in Path(__file__).parent.glob("test_*.py"))
    missing = [f for f in here if f not in data["files"]]
    assert not missing, f"not in tests/costs.yaml: {missing} (python tests/costs.py update)"
    for f, rec in data["files"].items():
        assert rec["design"] in data["designs"], (f, rec)
        assert rec["seconds"] >= 0, f
    assert sum(data["designs"].values()) <= data["budget_s"]
    assert data["budget_s"] == data["processes"] * 40 * 60


def test_costs_file_without_a_section_is_refused(tmp_path):
    p = tmp_path / "costs.yaml"
    p.write_text("budget_s: 4800\nprocesses: 2\nfiles: {}\n")
    with pytest.raises(ValueError, match="designs"):
        costs.load(p)


class _Factory:
    def __init__(self, base):
        self.base = base

    def getbasetemp(self):
        return self.base


def test_shared_build_runs_once_and_a_failure_is_raised_again(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTEST_XDIST_WORKER", raising=False)
    root = shared_flows.root(_Factory(tmp_path))
    calls = []

    def build(d):
        calls.append(d)
        (d / "x").write_text("1")
        return {"value": 42}
    assert shared_flows.once(root, "x", ("a",), build) == {"value": 42}
    assert shared_flows.once(root, "x", ("a",), build) == {"value": 42}
    assert len(calls) == 1
    # another input, another key: built again
    assert shared_flows.once(root, "x", ("b",), build) == {"value": 42}
    assert len(calls) == 2

    def bad(d):
        raise RuntimeError("planted failure")
    with pytest.raises(RuntimeError, match="planted failure"):
        shared_flows.once(root, "y", ("a",), bad)
    with pytest.raises(RuntimeError, match="failed earlier in this run"):
        shared_flows.once(root, "y", ("a",), build)
    assert len(calls) == 2


def test_shared_root_is_the_parent_of_each_workers_folder(tmp_path, monkeypatch):
    w = tmp_path / "popen-gw1"
    w.mkdir()
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw1")
    assert shared_flows.root(_Factory(w)) == tmp_path / "shared"
    monkeypatch.delenv("PYTEST_XDIST_WORKER")
    assert shared_flows.root(_Factory(w)) == w / "shared"


def test_seed_count_separates_the_recorded_sigma_from_the_limit_on_either_side():
    """spec.seeds_to_separate: a recorded pass needs its upper chi-square bound below the limit,
    a recorded miss its lower bound above it; closer to the limit needs more seeds; a σ on the
    limit cannot be separated."""
    import math
    from scipy.stats import chi2
    from shuntpeak.spec import seeds_to_separate
    n_far, n_near = seeds_to_separate(3.0, 8.0), seeds_to_separate(6.0, 8.0)
    assert n_far < n_near
    for s, lim in ((3.0, 8.0), (6.0, 8.0)):
        n = seeds_to_separate(s, lim)
        assert s * math.sqrt((n - 1) / chi2.ppf(0.05, n - 1)) < lim <= s * math.sqrt((n - 2) / chi2.ppf(0.05, n - 2))
    for s, lim in ((12.0, 8.0), (9.0, 8.0)):          # recorded misses: the lower bound above
        n = seeds_to_separate(s, lim)
        assert s * math.sqrt((n - 1) / chi2.ppf(0.95, n - 1)) > lim
    assert seeds_to_separate(12.0, 8.0) < seeds_to_separate(9.0, 8.0)
    # a larger confidence needs more seeds
    assert seeds_to_separate(6.0, 8.0, conf=0.99) > n_near
    with pytest.raises(ValueError):
        seeds_to_separate(8.0, 8.0)


def test_update_takes_a_runs_seconds_and_keeps_designs_and_budgets(tmp_path):
    import json
    src = tmp_path / "costs.yaml"
    src.write_text("# head\nbudget_s: 4800\nprocesses: 2\ndesigns:\n  a: 100\n  b: 300\nfiles:\n"
                   "  test_a.py: {design: a, seconds: 10.0}\n  test_b.py: {design: b, seconds: 250.0}\n")
    times = tmp_path / "t.json"
    times.write_text(json.dumps({"files": {"tests/test_b.py": 12.34, "tests/test_n.py": 1.0},
                                 "workers": {}, "wall_s": 13.0}))
    costs.update(times, src)
    d = costs.load(src)
    assert src.read_text().startswith("# head\n")
    assert d["designs"] == {"a": 100, "b": 300} and d["budget_s"] == 4800
    assert d["files"]["test_a.py"] == {"design": "a", "seconds": 10.0}        # not in the run: kept
    assert d["files"]["test_b.py"] == {"design": "b", "seconds": 12.3}
    assert d["files"]["test_n.py"]["design"] == costs.UNKNOWN and d["files"]["test_n.py"]["seconds"] == 1.0


def test_seeds_for_takes_the_row_that_needs_the_most_seeds_in_either_order():
    from shuntpeak import block, spec as specmod
    sp = specmod.load(block.spec_path("bias"))     # sigma_ilna_pct max 3, sigma_isq_pct max 5
    near, far = {"sigma_ilna_pct": 2.0}, {"sigma_isq_pct": 1.5}
    want = specmod.seeds_to_separate(2.0, 3.0)
    assert want > specmod.seeds_to_separate(1.5, 5.0)
    assert specmod.seeds_for(sp, {**near, **far}) == want
    assert specmod.seeds_for(sp, {**far, **near}) == want
