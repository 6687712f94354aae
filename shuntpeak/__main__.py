"""Command line: python -m shuntpeak COMMAND TARGET [options].

  check BLOCK [--corners tt,slow,fast] [--quick]   spec table; non-zero exit on any miss
  size BLOCK                                      run the block's sizing script
  report BLOCK                                    hand-vs-simulation plots and design note
  drc CELL | lvs CELL | geomcheck CELL | pex CELL physical verification of a layout cell

Each command is a module `main(argv)` in the block's package or in shuntpeak.verify.
"""
from __future__ import annotations

import importlib
import sys

from .pdk import PDKError

BLOCK_COMMANDS = {"check": "check", "size": "sizing", "report": "report"}
VERIFY_COMMANDS = {"drc": "drc", "lvs": "lvs", "geomcheck": "geomcheck", "pex": "pex"}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 2 or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0 if argv and argv[0] in ("-h", "--help") else 2
    cmd, target, rest = argv[0], argv[1], argv[2:]
    if cmd in BLOCK_COMMANDS:
        modname = f"shuntpeak.blocks.{target}.{BLOCK_COMMANDS[cmd]}"
    elif cmd in VERIFY_COMMANDS:
        modname = f"shuntpeak.verify.{VERIFY_COMMANDS[cmd]}"
        rest = [target] + rest
    else:
        print(f"unknown command {cmd!r}\n{__doc__}", file=sys.stderr)
        return 2
    try:
        mod = importlib.import_module(modname)
    except ModuleNotFoundError as e:
        if e.name and e.name.startswith("shuntpeak"):
            print(f"no such block or command: {cmd} {target}", file=sys.stderr)
            return 2
        raise
    try:
        return int(mod.main(rest) or 0)
    except PDKError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
