"""One extraction per design per test run, shared by every test file and both CI processes.

`flow(block, netlist)` runs `verify.flow.extracted` (layout, DRC on the full deck, LVS against
the simulated netlist, geomcheck, PEX, allowance, RC corners) once per design and run, and
returns a `Flow` with the extracted netlist and each step's result (the nominal cell's DRC and
LVS reports included, so no test runs them again). The result lives in one folder shared by the
pytest-xdist workers of the run (the parent of each worker's base temp folder), under a key that
hashes its inputs: the block, the netlist text and the package's Python and YAML sources (so a
folder left by another checkout is never reused). A worker that asks for a design another worker is extracting waits on a file lock
(fcntl) and then reads the result; a flow that failed fails every test that asks for it, in
every worker, with the first failure's text.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import pickle
import threading
import traceback
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

PKG = Path(__file__).resolve().parents[1] / "shuntpeak"


@dataclass
class Flow:
    block: str
    netlist: object           # block.Netlist, source "extracted"
    steps: dict               # gds, cdl, drc, lvs, pex (verify.flow.extracted's steps)
    dir: Path                 # the flow's run folder (layout/, drc/, lvs/, pex/)

    @property
    def text(self) -> str:
        return self.netlist.text


@lru_cache(maxsize=1)
def source_hash() -> str:
    """sha256 over the package's Python and YAML sources (path and bytes)."""
    h = hashlib.sha256()
    for p in sorted(PKG.rglob("*")):
        if p.suffix in (".py", ".yaml") and "__pycache__" not in p.parts:
            h.update(str(p.relative_to(PKG)).encode())
            h.update(p.read_bytes())
    return h.hexdigest()


_BASETEMP = threading.Lock()


def root(tmp_path_factory) -> Path:
    """The folder every worker of this run shares (pytest's base temp, or its parent under
    pytest-xdist, where each worker has a base temp folder of its own). Threads of one process
    may ask at once (fixtures that run two flows side by side): pytest makes its base temp on
    the first call and is not thread-safe there, hence the lock."""
    with _BASETEMP:
        base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent
    d = base / "shared"
    d.mkdir(parents=True, exist_ok=True)
    return d


def key(*parts) -> str:
    h = hashlib.sha256(source_hash().encode())
    for p in parts:
        h.update(b"\0" + (p if isinstance(p, bytes) else str(p).encode()))
    return h.hexdigest()[:16]


def once(shared: Path, name: str, parts: tuple, build):
    """build(folder) once per (name, parts) among all workers sharing `shared`; its value is
    pickled there and read by every later caller. A failed build is recorded and raised again."""
    k = f"{name}-{key(name, *parts)}"
    d = shared / k
    with open(shared / f"{k}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            done, failed = d / "value.pickle", d / "failed.txt"
            if done.exists():
                return pickle.loads(done.read_bytes())
            if failed.exists():
                raise RuntimeError(f"shared build {name} failed earlier in this run:\n"
                                   + failed.read_text())
            d.mkdir(parents=True, exist_ok=True)
            try:
                value = build(d)
            except BaseException:
                failed.write_text(traceback.format_exc())
                raise
            done.write_bytes(pickle.dumps(value))
            return value
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def flow(tmp_path_factory, block: str, netlist, label: str = "nominal") -> Flow:
    """The extraction flow of `netlist` (a block.Netlist) for `block`, once per run."""
    from shuntpeak.verify import flow as flowmod

    def build(d):
        steps = {}
        nl = flowmod.extracted(block, netlist, d / "flow", progress=False, steps=steps)
        return Flow(block, nl, steps, d / "flow")

    return once(root(tmp_path_factory), f"flow_{block}_{label}", (block, netlist.text), build)
