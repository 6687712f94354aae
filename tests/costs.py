"""The measured cost of each test file (tests/costs.yaml) and the time table every run prints.

    python tests/costs.py update [build/test_times.json]   # the last run's seconds into costs.yaml
    python tests/costs.py show [build/test_times.json]     # the table again

costs.yaml holds, per test file, the design it belongs to and the seconds it took in the run
named at its head; per design, its share of the CI budget: 2 processes x 40 min = 4800
process-seconds, less what is kept free for the designs still to come. The order (longest
first) balances the two CI processes; the budget is printed beside each design's seconds,
never asserted (CI limits by count, not by seconds).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
COSTS = HERE / "costs.yaml"
TIMES = HERE.parent / "build" / "test_times.json"
UNKNOWN = "(not in tests/costs.yaml)"


def load(path: Path = COSTS) -> dict:
    data = yaml.safe_load(path.read_text())
    for key in ("budget_s", "processes", "designs", "files"):
        if key not in data:
            raise ValueError(f"{path}: no '{key}'")
    return data


def _name(f: str) -> str:
    return Path(f.split("::")[0]).name


def order(files: list, data: dict | None = None) -> list:
    """The distinct files of `files`, longest first by their recorded seconds; a file without a
    record first of all (its cost is unknown), ties in the order given."""
    data = data or load()
    known = data["files"]
    seen = list(dict.fromkeys(files))
    cost = lambda f: known[_name(f)]["seconds"] if _name(f) in known else float("inf")
    return sorted(seen, key=lambda f: -cost(f))


def table(times: dict, workers: dict, wall: float, data: dict | None = None) -> list:
    """Lines of the time table: per file (sorted, longest first) its seconds on this run, its
    design and its recorded seconds; the total and each process's busy seconds; per design its
    seconds beside its budget."""
    data = data or load()
    files = data["files"]
    rows = sorted(times.items(), key=lambda kv: -kv[1])
    w = max([len(_name(f)) for f, _ in rows] + [10])
    out = [f"{'test file':{w}s}  {'s (this run)':>12s}  {'s (recorded)':>12s}  design"]
    for f, s in rows:
        rec = files.get(_name(f), {})
        out.append(f"{_name(f):{w}s}  {s:12.1f}  {rec.get('seconds', float('nan')):12.1f}  "
                   f"{rec.get('design', UNKNOWN)}")
    total = sum(times.values())
    out.append(f"{'total':{w}s}  {total:12.1f}  process-seconds; wall {wall:.1f} s "
               f"({wall / 60:.1f} min) on {len(workers)} process(es)")
    for k, v in sorted(workers.items()):
        out.append(f"  process {k}: busy {v:.1f} s")
    by_design = {}
    for f, s in times.items():
        d = files.get(_name(f), {}).get("design", UNKNOWN)
        by_design[d] = by_design.get(d, 0.0) + s
    budget = data["designs"]
    out.append(f"per design (budget: {data['budget_s']} process-seconds = {data['processes']} "
               f"processes x {data['budget_s'] / data['processes'] / 60:.0f} min, "
               f"{data['budget_s'] - sum(budget.values())} s of it kept for designs to come)")
    for d in sorted(set(by_design) | set(budget), key=lambda d: -by_design.get(d, 0.0)):
        s, b = by_design.get(d, 0.0), budget.get(d)
        use = f"{100 * s / b:5.0f} % of {b} s" if b else "no budget"
        out.append(f"  {d:22s} {s:8.1f} s  {use}")
    return out


def update(times_path: Path = TIMES, path: Path = COSTS) -> None:
    """Write this run's seconds per file into costs.yaml (designs and budgets kept)."""
    times = json.loads(Path(times_path).read_text())["files"]
    text = path.read_text()
    data = load(path)
    head = [ln for ln in text.splitlines() if ln.startswith("#")]
    for f, s in times.items():
        data["files"].setdefault(_name(f), {"design": UNKNOWN})["seconds"] = round(s, 1)
    body = [f"budget_s: {data['budget_s']}", f"processes: {data['processes']}", "designs:"]
    body += [f"  {d}: {v}" for d, v in data["designs"].items()]
    body += ["files:"] + [f"  {f}: {{design: {r['design']}, seconds: {r['seconds']}}}"
                          for f, r in sorted(data["files"].items())]
    path.write_text("\n".join(head + body) + "\n")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in ("update", "show"):
        print(__doc__)
        return 2
    times_path = Path(argv[1]) if len(argv) > 1 else TIMES
    if argv[0] == "update":
        update(times_path)
    else:
        t = json.loads(times_path.read_text())
        print("\n".join(table(t["files"], t["workers"], t["wall_s"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
