"""A block's abstract views, committed under views/: the LEF of its layout and its Verilog-A model.

    python -m shuntpeak.views lef BLOCK         # views/BLOCK.lef from the layout cell
    python -m shuntpeak.views veriloga BLOCK    # views/BLOCK.va, compiled by OpenVAF to build/

LEF (5.8): the macro's SIZE is the layout's routing area (its pins lie on its edge), ORIGIN at
its lower left; each pin its drawn pin shape on its metal (DIRECTION and USE from spec.yaml's
pins: vdd POWER, gnd GROUND); OBS: every drawn metal of the kit's routing layers, merged, less
the pin shapes, as polygons (a router keeps off what is drawn, and reaches each pin). Layer
names are the kit's tech LEF's (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef).

Verilog-A: a block's `veriloga()` (in its report or views hook) writes the model text; here it
is written and compiled (`openvaf`), so a model that does not compile is an error.
"""
from __future__ import annotations

import argparse
import subprocess
from pathlib import Path

from . import block as blk
from . import spec as specmod
from . import spice
from .layout import tech

VIEWS = spice.REPO / "views"
LEF_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
USE = {"vdd": "POWER", "gnd": "GROUND", "vss": "GROUND"}
DIRECTION = {"output": "OUTPUT", "input": "INPUT", "inout": "INOUT"}


def _um(x: float) -> str:
    return f"{x:.3f}"


def lef(cell, sp: specmod.Spec | None = None) -> str:
    """LEF text of a built layout cell (cell.info['area'] the routing area)."""
    import klayout.db as kdb
    area = cell.info.get("area") or cell.bbox()
    ox, oy = area.x0, area.y0
    pins = sp.meta.get("pins") if sp else []
    pin_info = {p["name"]: p for p in pins or []}
    dbu = 0.001
    regions = {m: kdb.Region() for m in LEF_LAYERS}
    for p in cell.gds.polygons:
        for m in LEF_LAYERS:
            if (p.layer, p.datatype) == tech.layer(m):
                regions[m].insert(kdb.Polygon([kdb.Point(round((x - ox) / dbu), round((y - oy) / dbu))
                                               for x, y in p.points]))
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
           f"  SIZE {_um(area.w)} BY {_um(area.h)} ;"]
    pin_regions = {m: kdb.Region() for m in LEF_LAYERS}
    for name in cell.ports:
        p = cell.pins[name]
        r = p.rect.shift(-ox, -oy)
        pin_regions[p.metal].insert(kdb.Box(round(r.x0 / dbu), round(r.y0 / dbu),
                                            round(r.x1 / dbu), round(r.y1 / dbu)))
        d = DIRECTION.get((pin_info.get(name) or {}).get("direction", "inout"), "INOUT")
        out += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {USE.get(name, 'SIGNAL')} ;",
                "    PORT", f"      LAYER {p.metal} ;",
                f"        RECT {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)} ;", "    END",
                f"  END {name}"]
    out.append("  OBS")
    for m in LEF_LAYERS:
        reg = (regions[m].merged() - pin_regions[m]).merged()
        if reg.is_empty():
            continue
        out.append(f"    LAYER {m} ;")
        for poly in reg.each():
            pts = " ".join(f"{_um(q.x * dbu)} {_um(q.y * dbu)}" for q in poly.each_point_hull())
            if poly.is_box():
                b = poly.bbox()
                out.append(f"      RECT {_um(b.left * dbu)} {_um(b.bottom * dbu)} "
                           f"{_um(b.right * dbu)} {_um(b.top * dbu)} ;")
            else:
                out.append(f"      POLYGON {pts} ;")
    out += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write_lef(block: str, out: Path | None = None) -> Path:
    lay = blk.module(block, "layout")
    from .layout import cells
    cell = cells.build(lay.CELL)
    sp = specmod.load(blk.spec_path(block))
    out = Path(out or VIEWS / f"{block}.lef")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef(cell, sp))
    return out


def compile_va(va: Path, out_dir: Path | None = None) -> Path:
    """openvaf va -> .osdi in out_dir (build/views); raises with the compiler's output."""
    out_dir = Path(out_dir or spice.BUILD / "views")
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = out_dir / (Path(va).stem + ".osdi")
    p = subprocess.run(["openvaf", str(Path(va).resolve()), "-o", str(osdi.resolve())],
                       capture_output=True, text=True, timeout=600)
    if p.returncode != 0 or not osdi.is_file():
        raise blk.UsageError(f"openvaf failed on {va}:\n{p.stdout}\n{p.stderr}")
    return osdi


def write_va(block: str, out: Path | None = None) -> Path:
    mod = blk.module(block, "report")
    if not hasattr(mod, "veriloga"):
        raise blk.UsageError(f"block {block} has no Verilog-A model writer (report.veriloga)")
    out = Path(out or VIEWS / f"{block}.va")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(mod.veriloga())
    compile_va(out)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m shuntpeak.views", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("view", choices=("lef", "veriloga"))
    ap.add_argument("block")
    a = ap.parse_args(argv)
    print(write_lef(a.block) if a.view == "lef" else write_va(a.block))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
