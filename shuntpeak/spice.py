"""Render ngspice decks from jinja2 templates, run them in build/, read results.

Results are written by the decks themselves with `wrdata` (plain ASCII columns), so
reading them needs nothing but numpy.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import pdk
from .errors import ShuntpeakError

REPO = Path(__file__).resolve().parent.parent
# everything generated goes here (git-ignored); SHUNTPEAK_BUILD moves it (tests use a scratch one)
BUILD = Path(os.environ.get("SHUNTPEAK_BUILD") or REPO / "build")

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent)),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)


class SimError(ShuntpeakError):
    pass


def render(template: str, **ctx) -> str:
    """Render a template given by its path relative to the package."""
    return _env.get_template(template).render(**ctx)


def fmt(x: float) -> str:
    """A number as ngspice reads it (plain exponent form)."""
    return f"{x:.6g}"


_env.filters["sp"] = fmt


# One OpenMP thread per ngspice process: ngspice 45 reads the variable num_threads when an
# analysis sets the circuit up (default 2 threads; OMP_NUM_THREADS does not override it), and
# parallel decks run as parallel processes instead. Measured: max 2 threads without it, 1 with
# it in .control or in .spiceinit.
ONE_THREAD = "set num_threads=1"


def cores() -> int:
    """The CPUs this process may run on (its affinity mask, not the machine's core count):
    the one source of every default worker count and pool size."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no affinity call on this platform
        return max(1, os.cpu_count() or 1)


def one_thread(deck: str) -> str:
    """deck with `set num_threads=1` first in every .control block that does not set it."""
    lines = deck.splitlines(keepends=True)
    out, i = [], 0
    while i < len(lines):
        out.append(lines[i])
        if lines[i].strip().lower() == ".control":
            j = i + 1
            while j < len(lines) and lines[j].strip().lower() != ".endc":
                j += 1
            block = [" ".join(ln.lower().split()) for ln in lines[i + 1:j]]
            if ONE_THREAD not in block:
                out.append(ONE_THREAD + "\n")
        i += 1
    return "".join(out)


# Random draws in a deck: the kit's mismatch and statistical sections (agauss per instance)
# and trrandom sources. Unseeded, ngspice draws differently in every process (measured: the
# drain current of one mos_tt_mismatch device was 19.5, 16.7, 23.6 uA in three runs).
_DRAWS = re.compile(r"^\s*\.lib\s.*\s\w+_(mismatch|stat)\s*$|\btrrandom\s*\(", re.I | re.M)
_SEED = re.compile(r"^\s*(\.options?\b.*\bseed\s*=\s*\d|setseed\s+\d)", re.I | re.M)
_TRNOISE = re.compile(r"\btrnoise\s*\(", re.I)


def check_seeded(deck: str) -> None:
    """Refuse a deck whose random draws have no fixed seed (`.option seed=N` or `setseed N`),
    and trnoise sources (seeded from the process id whatever the seed; trrandom follows it)."""
    if _TRNOISE.search(deck):
        raise SimError("deck uses trnoise(), which ngspice seeds from the process id: "
                       "use trrandom() with `.option seed=N`")
    if _DRAWS.search(deck) and not _SEED.search(deck):
        raise SimError("deck draws random values (mismatch/stat section or trrandom) without a "
                       "fixed seed: add `.option seed=N` (or `setseed N` before the analysis)")


def run(deck: str, run_dir: Path, name: str = "deck", timeout: float = 600) -> Path:
    """Write deck to run_dir/name.cir and run ngspice in batch mode there.

    Every ngspice run of the package goes through here: the deck gets `set num_threads=1`
    in each .control block (and the run folder's .spiceinit, for a deck without one) and
    the process OMP_NUM_THREADS=1 (pdk.tool_env).
    A deck with random draws must fix its seed (check_seeded).
    Returns run_dir. Raises SimError with the log tail on a failed run.
    """
    check_seeded(deck)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = pdk.lay_spiceinit(run_dir)
    with open(init, "a") as fh:
        fh.write(f"\n{ONE_THREAD}\n")
    cir = run_dir / f"{name}.cir"
    cir.write_text(one_thread(deck))
    log = run_dir / f"{name}.log"
    t0 = time.time()
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=run_dir, env=pdk.tool_env(),
                              stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "no such vector" in ln.lower() or "cannot open" in ln.lower()]
    if proc.returncode != 0 or bad:
        tail = "\n".join(text.splitlines()[-25:])
        raise SimError(f"ngspice failed in {run_dir} ({name}, rc={proc.returncode}):\n{tail}")
    (run_dir / f"{name}.time").write_text(f"{time.time() - t0:.3f}\n")
    return run_dir


def write_atomic(path: Path, text: str) -> Path:
    """Write text to path through a temporary file in the same folder and os.replace, so a
    reader in another process sees the old file or the whole new one (caches)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def run_many(jobs, workers: int | None = None):
    """Run (deck, run_dir, name) jobs in parallel ngspice processes (one thread each)."""
    workers = workers or max(1, min(len(jobs), cores()))
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda j: run(*j), jobs))


def read_wrdata(path: Path) -> np.ndarray:
    """Read a `wrdata` file: pairs of (x, y) columns; return [x, y1, y2, ...].

    Complex vectors written by wrdata come as (x, re, im) triples; use read_wrdata_complex.
    """
    a = np.loadtxt(path, ndmin=2)
    x = a[:, 0]
    ys = a[:, 1::2]
    return np.column_stack([x, ys])


def read_wrdata_complex(path: Path) -> np.ndarray:
    """wrdata of complex vectors writes x, re, im per vector; return x and complex columns."""
    a = np.loadtxt(path, ndmin=2)
    x = a[:, 0]
    n = a.shape[1] // 3
    cols = [a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2] for k in range(n)]
    return x, np.column_stack(cols)


def read_meas(log: Path) -> dict:
    """Pick `name = value` lines that `meas`/`print` leave in a batch log."""
    out = {}
    for ln in Path(log).read_text(errors="replace").splitlines():
        if "=" in ln and not ln.startswith(("*", "Note", "Warning")):
            k, _, v = ln.partition("=")
            k = k.strip()
            tok = v.split()
            if not tok or " " in k:
                continue
            try:
                out[k] = float(tok[0])
            except ValueError:
                pass
    return out
