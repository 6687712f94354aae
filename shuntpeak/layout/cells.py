"""Cell registry: a CELL name -> a generator call -> build/layout/CELL.gds and CELL.cdl.

Two kinds of names:

* parametric families, ``<family>_<token>_<token>...`` where a token is
  ``<key><number>`` (w10, l0.13, ng4) or a bare flag word (guard); a token the family's
  generator takes no parameter for is refused (UnknownCell).  Examples:
  ``nmos_w10_l0.13_ng4``, ``pmos_w0.15_l0.13_ng1_guard``, ``rppd_w1_l10_s3``,
  ``rsil_w0.5_l2_s1``, ``cmim_w10_l10``.
* fixed names registered with ``register(name, fn)`` (e.g. ``composite``).

API for other generators::

    from shuntpeak.layout import cells
    cells.register_family("spiral", my_spiral_fn)   # my_spiral_fn(**params) -> Cell
    cells.register("composite", build_composite)    # build_composite() -> Cell
    cell = cells.build("spiral_n3_w6_s2.1_d60")     # my_spiral_fn(n=3, w=6, s=2.1, d=60)
    gds, cdl = cells.write("spiral_n3_w6_s2.1_d60") # build/layout/<name>.gds/.cdl

A module that registers cells on import can be listed in PROVIDERS so that the CLI finds
them (``python -m shuntpeak drc composite``).
"""
from __future__ import annotations

import importlib
import re
from pathlib import Path
from typing import Callable

from ..errors import UsageError
from ..spice import BUILD

LAYOUT_DIR = BUILD / "layout"

_FIXED: dict[str, Callable] = {}
_FAMILIES: dict[str, Callable] = {}
# Modules imported (if present) before a name is looked up; each may call register*.
PROVIDERS = ["shuntpeak.layout.devices_registry", "shuntpeak.layout.spiral",
             "shuntpeak.layout.composite", "shuntpeak.blocks.comparator.layout",
             "shuntpeak.blocks.lna.layout", "shuntpeak.blocks.bias.layout"]


class UnknownCell(UsageError, KeyError):
    pass


def register(name: str, fn: Callable | None = None):
    """Register a fixed cell name; usable as a decorator."""
    def deco(f):
        _FIXED[name] = f
        return f
    return deco(fn) if fn is not None else deco


def register_family(prefix: str, fn: Callable | None = None):
    """Register a parametric family: names prefix_<tokens> call fn(**params)."""
    if "_" in prefix:
        raise ValueError("family prefix must not contain '_'")

    def deco(f):
        _FAMILIES[prefix] = f
        return f
    return deco(fn) if fn is not None else deco


_NUM = re.compile(r"^([a-zA-Z]+)(-?\d+(?:\.\d+)?(?:e-?\d+)?)$")


def parse_name(name: str) -> tuple[str, dict]:
    parts = name.split("_")
    prefix, params = parts[0], {}
    for tok in parts[1:]:
        m = _NUM.match(tok)
        if m:
            v = float(m.group(2))
            params[m.group(1)] = int(v) if re.fullmatch(r"-?\d+", m.group(2)) else v
        elif tok:
            params[tok] = True
    return prefix, params


PROVIDER_ERRORS: dict[str, str] = {}


def _load_providers():
    """Import the provider modules; one that is missing is skipped, one that fails to
    import is recorded (PROVIDER_ERRORS) so that the other cells still build."""
    for mod in PROVIDERS:
        try:
            importlib.import_module(mod)
        except ModuleNotFoundError as e:
            if e.name != mod:
                PROVIDER_ERRORS[mod] = f"{type(e).__name__}: {e}"
        except Exception as e:  # noqa: BLE001 - another engineer's module, report it
            PROVIDER_ERRORS[mod] = f"{type(e).__name__}: {e}"


def names() -> list[str]:
    _load_providers()
    return sorted(_FIXED) + [f"{p}_*" for p in sorted(_FAMILIES)]


def build(name: str):
    _load_providers()
    if name in _FIXED:
        cell = _FIXED[name]()
    else:
        prefix, params = parse_name(name)
        if prefix not in _FAMILIES:
            errs = "".join(f"\n  provider {m} failed: {e}" for m, e in PROVIDER_ERRORS.items())
            raise UnknownCell(f"unknown cell {name!r}; known: {', '.join(names())}{errs}")
        try:
            cell = _FAMILIES[prefix](**params)
        except TypeError as e:      # a token the family's generator takes no parameter for
            if "unexpected keyword argument" not in str(e):
                raise
            raise UnknownCell(f"cell {name!r}: {e}") from None
    cell.rename(name)
    return cell


def write(name: str, out_dir: Path | None = None) -> tuple[Path, Path]:
    """Build the cell and write out_dir/<cell>.gds and .cdl (default build/layout);
    <cell> is the name with '.' -> 'p' and other odd characters -> '_'."""
    return build(name).write(Path(out_dir or LAYOUT_DIR))
