"""The block interface every block folder follows (CACE is the model).

A block `shuntpeak/blocks/<name>/` holds:

* `netlist.py`  — `build() -> Netlist`: the one source of the simulated subcircuit, and the
                  netlist LVS compares against. It holds the design and nothing else: a planted
                  fault is a patch under tests/faults/, applied to a copy of the tree.
* `measure.py`  — `measure(netlist, corners, opts[, rows]) -> {corner.name: {row id: value}}`:
                  runs the block's benches on any Netlist (schematic or extracted) at those
                  corners (with `rows`, only the benches those rows need: `check --rows`).
* `spec.yaml`   — rows (min/typ/max limits, the specification's figure, reason, conditions), pins, and
                  `extremes`: the block's worst corners found from the full matrix.
* `layout.py`   — (when it has one) `CELL`, the registry name of its layout cell, whose ports
                  and subcircuit name equal the Netlist's.
* `report.py`   — its design note, generated from measured results.

`shuntpeak.check` drives them all: `python -m shuntpeak check BLOCK --source schematic|extracted`.
"""
from __future__ import annotations

import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UsageError  # noqa: F401  (re-exported)

BLOCKS_PKG = "shuntpeak.blocks"


@dataclass
class Netlist:
    """A block's simulated netlist: `text` holds `.subckt <subckt> <ports>` and every
    subcircuit it calls that is not a kit model (spiral models included)."""
    text: str
    subckt: str
    ports: list
    sizing: dict = field(default_factory=dict)
    spirals: dict = field(default_factory=dict)
    geometry: dict = field(default_factory=dict)
    source: str = "schematic"

    def with_text(self, text: str, source: str) -> "Netlist":
        """The same block with another netlist text (the extracted one)."""
        return Netlist(text, self.subckt, list(self.ports), self.sizing, self.spirals,
                       self.geometry, source)


@dataclass
class Options:
    """How much to run: quick = the CI form, long = SHUNTPEAK_LONG form."""
    quick: bool = False
    long: bool = False
    seeds: list | None = None
    workers: int | None = None
    out: Path | None = None
    progress: bool = True

    @classmethod
    def from_env(cls, **kw):
        kw.setdefault("long", os.environ.get("SHUNTPEAK_LONG") == "1")
        return cls(**kw)

    def n_workers(self) -> int:
        from .spice import cores
        return self.workers or cores()


# Block folders in shuntpeak/blocks/ (a folder is a block when it has netlist.py and measure.py).
def blocks() -> list[str]:
    root = Path(__file__).parent / "blocks"
    return sorted(p.name for p in root.iterdir()
                  if (p / "netlist.py").is_file() and (p / "measure.py").is_file()
                  and (p / "spec.yaml").is_file())


def module(block: str, part: str):
    """Import shuntpeak.blocks.<block>.<part>; unknown block -> UsageError."""
    if block not in blocks():
        raise UsageError(f"unknown block {block!r}; blocks: {', '.join(blocks())}")
    try:
        return importlib.import_module(f"{BLOCKS_PKG}.{block}.{part}")
    except ModuleNotFoundError as e:
        if e.name == f"{BLOCKS_PKG}.{block}.{part}":
            raise UsageError(f"block {block} has no {part}.py") from None
        raise


def spec_path(block: str) -> Path:
    return Path(__file__).parent / "blocks" / block / "spec.yaml"


def has_part(block: str, part: str) -> bool:
    return (Path(__file__).parent / "blocks" / block / f"{part}.py").is_file()


def progress(msg: str, enabled: bool = True):
    if enabled:
        print(msg, flush=True)


def last_check(block: str, source: str = "schematic", corners=None) -> Path:
    """The newest `check` run folder of a block, optionally one that
    ran all of `corners` (pdk.Corner list). A report reads its figures from there, so what it
    documents is what the check measured; none -> UsageError naming the command to run."""
    from .spice import BUILD
    runs = sorted((BUILD / block / source).glob(f"nominal_*/{block}_results.json"),
                  key=lambda p: p.stat().st_mtime, reverse=True)
    import json
    for js in runs:
        if corners:
            have = {x["corner"] for x in json.loads(js.read_text())}
            if not all(c.spec in have for c in corners):
                continue
        return js.parent
    need = f" --corners {','.join(c.spec for c in corners)}" if corners else ""
    raise UsageError(f"no {source} results of {block} yet: run `python -m shuntpeak check {block}"
                     f"{need}{' --source extracted' if source == 'extracted' else ''}` first")
