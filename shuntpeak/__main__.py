"""shuntpeak — IR-UWB receive front end on IHP SG13G2.

usage: python -m shuntpeak COMMAND TARGET [options]      (COMMAND --help for its options)

  check BLOCK [--corners SET] [--source schematic|extracted] [--quick] [--rows ID,...]
              [--seeds N] [--workers N]
                       run the block's benches, judge its spec table; exit 1 on any miss
  report BLOCK         design note docs/BLOCK.md and plots from the last `check` results
  size BLOCK           re-derive the block's sizing (writes its sizing.yaml)
  drc CELL | lvs CELL | geomcheck CELL | pex CELL
                       physical verification of a layout cell of the registry
  tools                one line for each missing tool or kit file (exit 2), else exit 0
  unmet [--strict]     the one list of unmet figures: every row that misses where it was
                       measured, every item of the specification not built (shuntpeak/checklist.yaml)

Exit status: 0 pass, 1 a check ran and failed (spec, DRC, LVS, geomcheck), 2 a refusal
(unknown block, cell, corner or row, impossible geometry, missing kit, missing results).
"""
from __future__ import annotations

import importlib
import sys

from . import block as blk
from .errors import ShuntpeakError

VERIFY = {"drc": "drc", "lvs": "lvs", "geomcheck": "geomcheck", "pex": "pex"}
BLOCK_PARTS = {"report": "report", "size": "sizing"}


def blocks_help() -> str:
    lines = ["blocks and the commands each supports:"]
    for b in blk.blocks():
        cmds = ["check"] + [c for c, part in BLOCK_PARTS.items() if blk.has_part(b, part)]
        if blk.has_part(b, "layout"):
            cmds.append("check --source extracted")
        lines.append(f"  {b:<12} {', '.join(cmds)}")
    return "\n".join(lines)


def usage() -> str:
    return __doc__ + "\n" + blocks_help() + "\n"


def dispatch(argv) -> int:
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0 if argv else 2
    cmd, rest = argv[0], argv[1:]
    if cmd == "check":
        from . import check
        return int(check.main(rest) or 0)
    if cmd in BLOCK_PARTS:
        if not rest or rest[0].startswith("-"):
            print(f"usage: python -m shuntpeak {cmd} BLOCK [options]\n\n{blocks_help()}")
            return 0 if rest and rest[0] in ("-h", "--help") else 2
        b = rest[0]
        if b not in blk.blocks():
            raise blk.UsageError(f"unknown block {b!r}; blocks: {', '.join(blk.blocks())}")
        if not blk.has_part(b, BLOCK_PARTS[cmd]):
            raise blk.UsageError(f"block {b} has no `{cmd}` (no {BLOCK_PARTS[cmd]}.py)")
        return int(blk.module(b, BLOCK_PARTS[cmd]).main(rest[1:]) or 0)
    if cmd == "tools":
        from . import pdk
        missing = pdk.missing_tools()
        for line in missing:
            print(f"error: {line}", file=sys.stderr)
        if not missing:
            print("tools: " + ", ".join([t for t, _ in pdk.TOOLS] + [pdk.klayout_python(),
                                                                      str(pdk.KPEX), str(pdk.kit_dir())]))
        return 2 if missing else 0
    if cmd == "unmet":
        from . import unmet
        return int(unmet.main(rest) or 0)
    if cmd in VERIFY:
        mod = importlib.import_module(f"shuntpeak.verify.{VERIFY[cmd]}")
        return int(mod.main(rest) or 0)
    raise blk.UsageError(f"unknown command {cmd!r}; commands: check, report, size, tools, unmet, "
                         f"{', '.join(VERIFY)} (python -m shuntpeak --help)")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return dispatch(argv)
    except ShuntpeakError as e:
        msg = str(e).strip()
        first, _, more = msg.partition("\n")
        print(f"error: {first}", file=sys.stderr)
        if more and e.exit_code == 1:
            print(more, file=sys.stderr)
        return e.exit_code
    except SystemExit as e:          # argparse: --help (0) and bad options (2)
        return int(e.code or 0)


if __name__ == "__main__":
    sys.exit(main())
