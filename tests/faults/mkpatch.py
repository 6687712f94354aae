"""Write a planted-fault patch: python tests/faults/mkpatch.py DESIGN/FAULT "HEADER" PATH=EDITED ...

PATH is a file of the tree (relative to the repository root), EDITED a copy of it holding the
deliberate bug. The patch (tests/faults/DESIGN/FAULT.patch) is the unified diff of each PATH
against its EDITED copy, in git's format, after the comment lines: the first says
"# Deliberate test bug: HEADER", the others (optional --note lines) add what it breaks. The
tree is not touched. Check the result with `git apply --check` (tests/planted.py does).
"""
from __future__ import annotations

import argparse
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = "# Deliberate test bug"


def make(name: str, header: str, pairs: list[tuple[str, Path]], notes=()) -> str:
    out = [f"{HEADER}: {header}"] + [f"# {n}" for n in notes]
    for rel, edited in pairs:
        a = (ROOT / rel).read_text().splitlines(keepends=True)
        b = Path(edited).read_text().splitlines(keepends=True)
        if a == b:
            raise SystemExit(f"{rel}: the edited copy is the same as the tree's")
        if any(t and not t[-1].endswith("\n") for t in (a, b)):
            raise SystemExit(f"{rel}: a file without a final newline (not handled here)")
        out.append(f"diff --git a/{rel} b/{rel}")
        out.append("".join(difflib.unified_diff(a, b, f"a/{rel}", f"b/{rel}", n=3)).rstrip("\n"))
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("name", help="DESIGN/FAULT")
    ap.add_argument("header", help="what the bug is and what it breaks (one line)")
    ap.add_argument("pairs", nargs="+", help="PATH=EDITED")
    ap.add_argument("--note", action="append", default=[], help="a further comment line")
    a = ap.parse_args(argv)
    pairs = []
    for p in a.pairs:
        rel, _, edited = p.partition("=")
        if not edited:
            ap.error(f"{p}: expected PATH=EDITED")
        pairs.append((rel, Path(edited)))
    text = make(a.name, a.header, pairs, a.note)
    dest = Path(__file__).parent / f"{a.name}.patch"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    print(dest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
