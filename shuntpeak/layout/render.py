"""A picture of a layout for a design note (KLayout's layout view, as `klayout -zz` renders it)."""
from __future__ import annotations

from pathlib import Path

from . import tech

# colours of the design-note pictures (kit layer -> RGB)
COLOURS = {"Activ": 0x00cc00, "GatPoly": 0xcc0000, "Metal1": 0x3355ff, "Metal2": 0x9999ff,
           "Metal3": 0xff9900, "Metal4": 0x00cccc, "Metal5": 0xcc00cc, "TopMetal1": 0xffcc00,
           "TopMetal2": 0xff6666, "MIM": 0x888888, "IND": 0xaaaaaa}
STIPPLED = ("TopMetal1", "TopMetal2", "Metal5", "MIM")


def render_png(gds: Path, png: Path, width: int = 1400, layers=None, margin: float = 10.0,
               background: str | None = None, dither: int | None = None) -> Path:
    """gds's top cell drawn on `layers` (default: every layer of COLOURS), `width` pixels wide.
    dither: one stipple for every layer (default: the plates of STIPPLED open, others solid)."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(str(gds), True)
    lv.max_hier()
    want = {tech.layer(k): (COLOURS[k], k) for k in (layers or COLOURS)}
    it = lv.begin_layers()
    while not it.at_end():
        lp = it.current()
        key = (lp.source_layer, lp.source_datatype)
        lp.visible = key in want
        if key in want:
            col, name = want[key]
            lp.fill_color = lp.frame_color = col
            lp.dither_pattern = dither if dither is not None else (5 if name in STIPPLED else 1)
        lv.set_layer_properties(it, lp)
        it.next()
    bb = lv.cellview(0).layout().top_cell().dbbox().enlarged(margin, margin)
    lv.zoom_box(bb)
    lv.set_config("grid-visible", "false")
    if background:
        lv.set_config("background-color", background)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    lv.save_image(str(png), width, max(200, int(width * bb.height() / max(bb.width(), 1e-9))))
    return Path(png)
