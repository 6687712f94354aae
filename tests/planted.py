"""Planted faults: each is a patch, tests/faults/<design>/<fault>.patch, applied to a copy of
the tree; the real command then runs in that copy. The product holds no fault switch
(tests/test_planted.py scans it).

* A patch is a unified diff against the tree (`git diff` output). Before its first `diff --git`
  line it holds comment lines, the first of which starts with HEADER: it says that the patch is
  a deliberate test bug and what it breaks. `git apply` skips those lines.
* `plant(tmp, name)` copies the tree (every file git tracks or would track: the working-tree
  text, so an edit not yet committed is tested too) to tmp/tree, runs `git apply --check` and
  then `git apply` there. A patch that no longer applies, or that lacks its header, fails the
  calling test with the patch's name.
* `run(tree, *args)` runs `python -m shuntpeak ARGS` with the copy as working directory and
  first on PYTHONPATH, so the copy imports its own package, not the checkout's editable install
  (tests/test_planted.py shows it with a patch that changes the output).
* tests/faults/faults.yaml holds, for every patch, what it must fail in each kind of check
  (`must_fail`: {schematic|extracted: spec row ids, drc: rule names, lvs: [mismatch],
  geomcheck: [fail]}) and why; never a measured result. `judge(name, kind, failed, ...)`
  writes the measured outcome to build/faults/<design>/<fault>/<kind>.json (read by `python -m
  shuntpeak unmet`, which lists a fault that fails less than it must) and returns what it
  failed to fail.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
LIST = FAULTS / "faults.yaml"
OUTCOMES = ROOT / "build" / "faults"
HEADER = "# Deliberate test bug"


def registry() -> dict:
    """tests/faults/faults.yaml: {'<design>/<fault>': {'must_fail': [...], 'why': str}}."""
    return yaml.safe_load(LIST.read_text()) or {}


def patches() -> list[str]:
    """Every patch under tests/faults/, as '<design>/<fault>'."""
    return sorted(str(p.relative_to(FAULTS).with_suffix("")) for p in FAULTS.glob("*/*.patch"))


def patch_path(name: str) -> Path:
    return FAULTS / f"{name}.patch"


def tracked_files(root: Path = ROOT) -> list[str]:
    """The files of the tree: tracked ones and untracked ones git would track (not ignored)."""
    r = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                       cwd=root, capture_output=True)
    if r.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {root}: {r.stderr.decode(errors='replace')}")
    return [f for f in r.stdout.decode().split("\0") if f]


def copy_tree(dest: Path, root: Path = ROOT) -> Path:
    """A copy of the tree at dest (no build/, no venvs, no .git: git ignores the first two,
    and the copy is made a repository of its own so that `git apply` there never reaches the
    checkout). The kit-extraction venv is linked, not copied (pdk.KPEX is found beside the package)."""
    dest.mkdir(parents=True, exist_ok=True)
    for f in tracked_files(root):
        src = root / f
        if not src.is_file():          # deleted in the work tree, still in the index
            continue
        d = dest / f
        d.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, d)
    for venv in (".venv-kpex",):
        if (root / venv).exists() and not (dest / venv).exists():
            (dest / venv).symlink_to(root / venv)
    subprocess.run(["git", "init", "-q", str(dest)], check=True, capture_output=True)
    return dest


def check_header(name: str, text: str) -> None:
    first = text.splitlines()[0] if text.strip() else ""
    if not first.startswith(HEADER):
        pytest.fail(f"{name}.patch: its first line must start with {HEADER!r} (says it is a "
                    f"deliberate test bug and what it breaks); it is {first!r}", pytrace=False)
    if "\ndiff --git " not in text:
        pytest.fail(f"{name}.patch: no `diff --git` section: not a patch", pytrace=False)


def apply(tree: Path, name: str, patch: Path | None = None) -> None:
    """`git apply --check` then `git apply` of the patch in tree; a failure fails the test."""
    patch = Path(patch or patch_path(name))
    if not patch.is_file():
        pytest.fail(f"{name}: no patch {patch}", pytrace=False)
    check_header(name, patch.read_text())
    for args in (["--check"], []):
        r = subprocess.run(["git", "apply", *args, str(patch.resolve())], cwd=tree,
                           capture_output=True, text=True)
        if r.returncode != 0:
            pytest.fail(f"{name}.patch does not apply to the tree (stale or damaged): "
                        f"git apply {' '.join(args)}: {r.stderr.strip()}", pytrace=False)


def plant(tmp_path: Path, name: str, patch: Path | None = None) -> Path:
    """A copy of the tree under tmp_path with the patch `name` applied; returns the copy."""
    tree = copy_tree(Path(tmp_path) / "tree")
    apply(tree, name, patch)
    return tree


def run(tree: Path, *args: str, env: dict | None = None, verdicts=(0, 1)) -> subprocess.CompletedProcess:
    """`python -m shuntpeak ARGS` in the copy (cwd and PYTHONPATH: the copy's package). An exit
    status outside `verdicts` (0 pass, 1 a check ran and failed; a test that expects the
    command to refuse, exit 2, says so) fails the test."""
    e = dict(os.environ)
    e["PYTHONPATH"] = str(tree) + (os.pathsep + e["PYTHONPATH"] if e.get("PYTHONPATH") else "")
    e["SHUNTPEAK_BUILD"] = str(Path(tree) / "build")    # the copy's own (a set one is shared)
    e.update(env or {})
    t0 = time.time()
    r = subprocess.run([sys.executable, "-m", "shuntpeak", *map(str, args)], cwd=tree,
                       capture_output=True, text=True, env=e)
    r.seconds = time.time() - t0
    r.command = "python -m shuntpeak " + " ".join(map(str, args))
    if "Traceback (most recent call last)" in r.stderr:
        # an uncaught exception exits 1 like a failed check: it is a crash, never a verdict
        pytest.fail(f"`{r.command}` in the planted copy crashed (exit {r.returncode}):\n"
                    f"{r.stderr[-3000:]}", pytrace=False)
    if r.returncode not in verdicts:
        # 2: a refusal; anything else: a crash. Neither is a verdict on the fault unless asked.
        pytest.fail(f"`{r.command}` in the planted copy did not run to a verdict (exit "
                    f"{r.returncode}):\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}", pytrace=False)
    return r


def check(tmp: Path, name: str, block: str, *args) -> tuple:
    """The patch `name` planted in a copy under tmp and `python -m shuntpeak check BLOCK ARGS
    --out tmp/run` run there: (tree, out, command result, rows failed, figures)."""
    tree = plant(tmp, name)
    out = Path(tmp) / "run"
    r = run(tree, "check", block, *args, "--out", out)
    failed, figs = check_failed_rows(tree, block, out)
    return tree, out, r, failed, figs


def size_changes(base_text: str, copy_text: str, subckt: str) -> list[tuple[str, str]]:
    """The lines of `.subckt SUBCKT` .. `.ends` that differ between the checkout's netlist and a
    deck the copy simulated, each (checkout line, copy line). Fails the test unless the two hold
    the same number of lines and each changed line keeps its instance, nets and model (only
    `key=value` size parameters differ)."""
    def body(text):
        lines = text.splitlines()
        a = next(i for i, ln in enumerate(lines) if ln.startswith(f".subckt {subckt} "))
        b = next(i for i, ln in enumerate(lines) if ln.startswith(f".ends {subckt}"))
        return lines[a:b + 1]
    base, got = body(base_text), body(copy_text)
    if len(base) != len(got):
        pytest.fail(f"{subckt}: {len(base)} lines in the checkout, {len(got)} in the copy", pytrace=False)
    diff = [(a, c) for a, c in zip(base, got) if a != c]
    for a, c in diff:
        if [x for x in a.split() if "=" not in x] != [x for x in c.split() if "=" not in x]:
            pytest.fail(f"{subckt}: more than a size changed:\n  {a}\n  {c}", pytrace=False)
    return diff


def check_failed_rows(tree: Path, block: str, out: Path) -> tuple[list[str], dict]:
    """The rows a `check BLOCK --out OUT` run in the copy failed (any corner) and each row's
    worst value, read from its results JSON (missing or unparsed: the test fails)."""
    js = Path(out) / f"{block}_results.json"
    if not js.is_file():
        pytest.fail(f"no results {js} from the check in the copy", pytrace=False)
    rows = json.loads(js.read_text())
    if not rows:
        pytest.fail(f"{js}: no verdicts", pytrace=False)
    failed = sorted({r["id"] for r in rows if not r["pass"]})
    worst = {}
    for r in rows:
        m = r["margin"]
        if r["id"] not in worst or (m is not None and (worst[r["id"]][1] is None or m < worst[r["id"]][1])):
            worst[r["id"]] = (r["value"], m, r["corner"])
    return failed, {k: {"value": v, "margin": m, "corner": c} for k, (v, m, c) in worst.items()}


KINDS = ("schematic", "extracted", "drc", "lvs", "geomcheck")


def must_fail(name: str, kind: str) -> list[str]:
    """What the fault must fail in one kind of check (tests/faults/faults.yaml)."""
    reg = registry()
    if name not in reg:
        pytest.fail(f"{name}: not in {LIST.relative_to(ROOT)}", pytrace=False)
    mf = reg[name].get("must_fail") or {}
    if kind not in mf:
        pytest.fail(f"{name}: {LIST.relative_to(ROOT)} names no must_fail for {kind!r} "
                    f"(it has {sorted(mf)})", pytrace=False)
    return list(mf[kind])


def judge(name: str, kind: str, failed, *, command: str, seconds: float,
          figures: dict | None = None) -> list[str]:
    """Write the measured outcome of one check of a planted copy to
    build/faults/<design>/<fault>/<kind>.json and return the items of its must_fail
    (tests/faults/faults.yaml) that it did not fail. kind: schematic or extracted (spec row ids
    failed at any corner), drc (rule names), lvs (['mismatch']), geomcheck (['fail'])."""
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r} is not one of {KINDS}")
    must = must_fail(name, kind)
    failed = sorted(set(failed))
    missing = [m for m in must if m not in failed]
    out = OUTCOMES / name / f"{kind}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"fault": name, "kind": kind, "must_fail": must, "failed": failed,
                               "missing": missing, "command": command,
                               "seconds": round(seconds, 1), "figures": figures or {},
                               "date": time.strftime("%Y-%m-%d", time.gmtime())},
                              indent=1, default=float))
    return missing


def listed(name: str, kind: str):
    """The line the list of unmet figures (`shuntpeak unmet`) prints for this fault's outcome
    (a fault that fails less than it must), or None when it prints none."""
    from shuntpeak import unmet
    items = unmet.fault_items(unmet.load_checklist(), LIST, OUTCOMES)
    return next((i for i in items if i.item == f"fault {name} ({kind})"), None)


def report_dir(r: subprocess.CompletedProcess) -> Path:
    """The `report: DIR` line a drc or lvs command prints (missing: the test fails)."""
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("report: ")]
    if len(lines) != 1:
        pytest.fail(f"`{r.command}` printed {len(lines)} `report:` lines:\n{r.stdout[-2000:]}",
                    pytrace=False)
    return Path(lines[0].split("report: ", 1)[1].strip())


def drc_failed(r: subprocess.CompletedProcess) -> tuple[list[str], dict]:
    """What a `drc CELL` run in the copy failed: the rule names marked in the deck's
    report databases in its report folder (read with the project's parser), held against the
    command's exit status (exit 1 and no marker, or exit 0 and markers: the test fails)."""
    from shuntpeak.verify import drc
    d = report_dir(r)
    dbs = drc.reports(d)
    if not dbs:
        pytest.fail(f"no DRC report database in {d}", pytrace=False)
    rules = {}
    for db in dbs:
        for k, n in drc.parse_lyrdb(db)[0].items():
            rules[k] = rules.get(k, 0) + n
    if bool(rules) != (r.returncode == 1):
        pytest.fail(f"`{r.command}` exit {r.returncode} but {len(rules)} rules marked in {d}",
                    pytrace=False)
    return sorted(rules), {"rules": rules}


def lvs_failed(r: subprocess.CompletedProcess) -> tuple[list[str], dict]:
    """['mismatch'] when an `lvs CELL` run in the copy did not match (exit 1 and a summary that
    says so), [] when it matched; the printed summary lines as the figures."""
    report_dir(r)
    first = next((ln for ln in r.stdout.splitlines() if ln.startswith("LVS ")), "")
    if not first:
        pytest.fail(f"`{r.command}`: no `LVS` summary line:\n{r.stdout[-2000:]}", pytrace=False)
    match = r.returncode == 0
    said = "MISMATCH" if ": MISMATCH" in first else "MATCH" if ": MATCH" in first else None
    if said is None or match != (said == "MATCH"):
        pytest.fail(f"`{r.command}`: exit {r.returncode} disagrees with {first!r}", pytrace=False)
    return ([] if match else ["mismatch"]), {"summary": r.stdout.strip().splitlines()[:12]}


def geomcheck_failed(r: subprocess.CompletedProcess) -> tuple[list[str], dict]:
    """['fail'] when a `geomcheck CELL` run in the copy printed FAIL (exit 1)."""
    last = r.stdout.strip().splitlines()[-1] if r.stdout.strip() else ""
    if (r.returncode == 1) != (last == "FAIL") or last not in ("FAIL", "PASS", "PASS (a cell without spirals)"):
        pytest.fail(f"`{r.command}`: exit {r.returncode}, last line {last!r}", pytrace=False)
    return (["fail"] if r.returncode == 1 else []), {"report": r.stdout.strip().splitlines()[-12:]}


def outcome_table(since: float = 0.0, root: Path | None = None) -> list[str]:
    """The outcomes written at or after `since` (build/faults/), one line each: fault, kind,
    what it failed, what it must fail, the command's seconds in its copy. Printed by
    tests/conftest.py after every run (never asserted: the tests assert)."""
    base = Path(root or OUTCOMES)
    rows = []
    for js in sorted(base.glob("*/*/*.json")):
        if js.stat().st_mtime < since:
            continue
        r = json.loads(js.read_text())
        state = "fails less" if r["missing"] else "caught"
        rows.append((f"{r['fault']} ({r['kind']})", ", ".join(r["failed"]) or "nothing",
                     ", ".join(r["must_fail"]), f"{r['seconds']:.1f}", state))
    if not rows:
        return []
    w = [max(len(x[k]) for x in rows + [("fault (kind)", "failed", "must fail", "s", "")]) for k in range(4)]
    fmt = f"{{:<{w[0]}}}  {{:<{w[1]}}}  {{:<{w[2]}}}  {{:>{w[3]}}}  {{}}"
    return [fmt.format("fault (kind)", "failed", "must fail", "s", "")] + [fmt.format(*x) for x in rows]
