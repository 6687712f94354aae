"""python -m shuntpeak geomcheck CELL — drawn spiral geometry against the lumped model.

The kit's LVS measures an inductor2 by counting TopMetal2 pieces and taking the extent of
the winding, which is right only for the kit's own way of drawing. This check reads the
drawn geometry independently, from the GDS, for every cell that holds an IND (27/0)
marker, and compares it with the parameters of the model the netlist uses:

- centre: x from the extent of TopMetal2∧IND, y = top of the winding − half its width
  (the octagon is as tall as it is wide; the leads leave at the bottom);
- rays from the centre along +x and −x cross each ring on its vertical flat side:
  rings per ray (turns), each crossing's length (width), the gaps between them
  (spacing), the first inner edges (inner diameter d, flat to flat) and the last outer
  edges (outer diameter);
- crossings: TopMetal1 shapes under IND that TopVia2 joins to TopMetal2 (a symmetric
  winding of n turns has n−1), and the number of separate TopMetal2 pieces (what the kit
  counts). Turns are taken as rings-on-the-ray and must agree with crossings+1 and with the
  piece count, else the drawing is not a symmetric spiral and the check fails.

Model parameters come from the CDL line of the same subcircuit (`L… LA LB sub inductor
w= s= d= nr_r=`, the line LVS compares and from which the SPICE model is made) and, when the
cell carries them (Cell.info['spiral']), from the Spiral objects; both must agree.

Tolerances (stated, fixed): turns exact; w and s within 10 nm; d and d_out within 20 nm
(the drawing snaps 45° sides outward to the 5 nm grid but never the flat sides measured
here). Anything beyond fails with a non-zero exit.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOL_WS = 0.010      # µm
TOL_D = 0.020       # µm

from ..layout.tech import layer
from .cdl import parse_netlist

# layer numbers from the kit's DRC deck (shuntpeak.layout.tech), none typed here
L_IND, L_TM2, L_TM1, L_TV2 = (layer(n) for n in ("IND", "TopMetal2", "TopMetal1", "TopVia2"))


@dataclass
class Drawn:
    cell: str
    rings_right: int
    rings_left: int
    crossings: int
    tm2_pieces: int
    widths: list
    spaces: list
    d_in: float
    d_out: float

    @property
    def turns(self) -> int:
        return self.rings_right

    @property
    def w(self) -> float:
        return min(self.widths) if self.widths else 0.0

    @property
    def s(self) -> float:
        return min(self.spaces) if self.spaces else float("nan")


@dataclass
class Row:
    cell: str
    inst: str
    drawn: Drawn | None
    model: dict
    problems: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def _db():
    import klayout.db as db
    return db


def measure_cell(layout, cell) -> Drawn | None:
    """Measure the spiral drawn in `cell` (its own shapes and below), or None without IND."""
    db = _db()
    dbu = layout.dbu

    def region(ld):
        li = layout.find_layer(*ld)
        if li is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(li)).merged()

    ind = region(L_IND)
    if ind.is_empty():
        return None
    tm2 = (region(L_TM2) & ind).merged()
    tm1 = (region(L_TM1) & ind).merged()
    tv2 = region(L_TV2) & ind
    if tm2.is_empty():
        return Drawn(cell.name, 0, 0, 0, 0, [], [], 0.0, 0.0)
    bb = tm2.bbox()
    xc = (bb.left + bb.right) // 2
    yc = bb.top - (bb.right - bb.left) // 2

    def ray(sign):
        x_end = bb.right + 10 if sign > 0 else bb.left - 10
        strip = db.Region(db.Box(min(xc, x_end), yc - 1, max(xc, x_end), yc + 1))
        segs = [(p.bbox().left, p.bbox().right) for p in (tm2 & strip).merged().each()]
        segs.sort(key=lambda t: sign * (t[0] + t[1]))
        return segs

    right, left = ray(+1), ray(-1)
    widths = [(r - l) * dbu for l, r in right + left]
    spaces = []
    for segs, sign in ((right, +1), (left, -1)):
        for (l0, r0), (l1, r1) in zip(segs, segs[1:]):
            spaces.append((l1 - r0) * dbu if sign > 0 else (l0 - r1) * dbu)
    d_in = (right[0][0] - left[0][1]) * dbu if right and left else 0.0
    d_out = (right[-1][1] - left[-1][0]) * dbu if right and left else 0.0
    crossings = sum(1 for p in tm1.each() if not (tv2 & db.Region(p)).is_empty()
                    and not (tm2 & db.Region(p)).is_empty())
    return Drawn(cell.name, len(right), len(left), crossings, tm2.count(), widths, spaces,
                 round(d_in, 4), round(d_out, 4))


def measure(gds: Path) -> dict:
    """{cell name: Drawn} for every cell of the GDS whose own shapes include IND."""
    db = _db()
    layout = db.Layout()
    layout.read(str(gds))
    li = layout.find_layer(*L_IND)
    out = {}
    if li is None:
        return out
    for cell in layout.each_cell():
        if not cell.shapes(li).is_empty():
            out[cell.name] = measure_cell(layout, cell)
    return out


def models_from_cdl(text: str) -> dict:
    """{subckt: [(inst, {n, w, s, d})]} of every `inductor` line in a CDL (µm)."""
    out = {}
    for sub, d in parse_netlist(text).items():
        out[sub] = [(name, {"n": int(p["nr_r"]), "w": round(p["w"] * 1e6, 6),
                            "s": round(p["s"] * 1e6, 6), "d": round(p["d"] * 1e6, 6)})
                    for model, p, _, name in d["devices"] if model.lower() == "inductor"]
    return out


def compare(drawn: dict, models: dict, spirals: dict | None = None) -> list:
    """Rows of drawn vs model; a spiral without a model or a model without a drawing fails."""
    rows = []
    for cell, dr in sorted(drawn.items()):
        lines = models.get(cell, [])
        if len(lines) != 1:
            rows.append(Row(cell, "?", dr, {}, [f"{len(lines)} inductor lines in the CDL subcircuit "
                                                 f"{cell} (expected 1)"]))
            continue
        inst, m = lines[0]
        row = Row(cell, inst, dr, m)
        n, w, s, d = m["n"], m["w"], m["s"], m["d"]
        d_out = d + 2 * n * w + 2 * (n - 1) * s
        m["d_out"] = d_out
        if spirals and cell in spirals:
            sp = spirals[cell]
            if (sp.n, sp.w, sp.s, sp.d) != (n, w, s, d):
                row.problems.append(f"Spiral object {sp} differs from the CDL line")
        if dr.rings_right != dr.rings_left:
            row.problems.append(f"rings differ left/right: {dr.rings_left} vs {dr.rings_right}")
        if dr.turns != n:
            row.problems.append(f"turns drawn {dr.turns} != model {n}")
        if dr.crossings + 1 != dr.turns:
            row.problems.append(f"{dr.crossings} underpass crossings for {dr.turns} rings "
                                f"(expected {dr.turns - 1})")
        if dr.tm2_pieces != dr.turns:
            row.problems.append(f"{dr.tm2_pieces} TopMetal2 pieces for {dr.turns} rings")
        if any(abs(x - w) > TOL_WS for x in dr.widths):
            row.problems.append(f"widths {sorted(set(round(x, 3) for x in dr.widths))} vs model {w}")
        if n > 1 and any(abs(x - s) > TOL_WS for x in dr.spaces):
            row.problems.append(f"spacings {sorted(set(round(x, 3) for x in dr.spaces))} vs model {s}")
        if abs(dr.d_in - d) > TOL_D:
            row.problems.append(f"inner diameter {dr.d_in} vs model {d}")
        if abs(dr.d_out - d_out) > TOL_D:
            row.problems.append(f"outer diameter {dr.d_out} vs model {d_out:.3f}")
        rows.append(row)
    drawn_cells = set(drawn)
    for cell, lines in models.items():
        if lines and cell not in drawn_cells:
            for inst, m in lines:
                rows.append(Row(cell, inst, None, m, [f"model {inst} in {cell} has no drawn spiral "
                                                      f"(no IND in that cell)"]))
    return rows


def report(rows) -> str:
    out = [f"{'cell':28s} {'':6s} {'turns':>5s} {'w':>7s} {'s':>7s} {'d':>8s} {'d_out':>8s}  "
           f"{'cross':>5s} {'pieces':>6s}"]
    for r in rows:
        m, dr = r.model, r.drawn
        if m:
            out.append(f"{r.cell:28s} {'model':6s} {m['n']:5d} {m['w']:7.3f} {m['s']:7.3f} "
                       f"{m['d']:8.3f} {m.get('d_out', float('nan')):8.3f}")
        if dr:
            out.append(f"{'':28s} {'drawn':6s} {dr.turns:5d} {dr.w:7.3f} {dr.s:7.3f} "
                       f"{dr.d_in:8.3f} {dr.d_out:8.3f}  {dr.crossings:5d} {dr.tm2_pieces:6d}")
        out.append(f"{'':28s} {'OK' if r.ok else 'FAIL: ' + '; '.join(r.problems)}")
    out.append(f"tolerances: turns exact, w/s ±{TOL_WS*1e3:.0f} nm, d/d_out ±{TOL_D*1e3:.0f} nm")
    return "\n".join(out)


def check_files(gds: Path, cdl: Path, spirals: dict | None = None):
    """(ok, rows). Every spiral the generator drew (`spirals`, by cell name) must be found and
    compared: one it drew that neither the GDS's IND cells nor the CDL's inductor lines hold
    fails, so a check that found nothing can pass only on a cell that has no spiral."""
    rows = compare(measure(gds), models_from_cdl(Path(cdl).read_text()), spirals)
    seen = {r.cell for r in rows}
    for name in sorted(set(spirals or {}) - seen):
        rows.append(Row(name, "?", None, {}, [f"the generator drew spiral {name}, but the GDS "
                                              f"holds no IND cell and the CDL no inductor line for it"]))
    return all(r.ok for r in rows), rows


def spirals_of(cell) -> dict:
    """{subcircuit name: Spiral} of every Cell in the hierarchy that carries info['spiral']."""
    return {c.name: c.info["spiral"] for c in cell.all_cells() if "spiral" in c.info}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak geomcheck")
    ap.add_argument("cell", help="cell name from the registry, or a .gds path (with --cdl)")
    ap.add_argument("--cdl", help="CDL with the inductor lines (default: the cell's own)")
    a = ap.parse_args(argv)
    spirals = None
    if a.cell.endswith(".gds"):
        gds, cdl = Path(a.cell), Path(a.cdl or Path(a.cell).with_suffix(".cdl"))
    else:
        from ..layout import cells
        cell = cells.build(a.cell)
        gds, cdl = cell.write(cells.LAYOUT_DIR)
        spirals = spirals_of(cell)
        if a.cdl:
            cdl = Path(a.cdl)
    ok, rows = check_files(gds, cdl, spirals)
    print(f"geomcheck {a.cell}: {gds}")
    print(report(rows) if rows else "no spiral: the generator drew none, the GDS holds no IND and "
          "the CDL no inductor line")
    print(("PASS" if rows else "PASS (a cell without spirals)") if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
