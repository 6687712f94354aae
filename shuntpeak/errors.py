"""One exception family for the whole package.

* `UsageError` (and its subclasses): a refusal — unknown block, cell, corner or row, an
  impossible spiral, a missing kit, `report` before `check`. The CLI prints one line and exits 2.
* `CheckFailed`: the design was checked and missed (DRC, LVS, geomcheck or a spec row);
  the CLI prints one line and exits 1.
"""
from __future__ import annotations


class ShuntpeakError(Exception):
    """Base of every error the package raises on purpose."""
    exit_code = 2


class UsageError(ShuntpeakError):
    """A request that cannot be carried out as asked (exit 2)."""
    exit_code = 2


class CheckFailed(ShuntpeakError):
    """The design was checked and did not pass (exit 1)."""
    exit_code = 1
