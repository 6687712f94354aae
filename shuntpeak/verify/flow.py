"""From a block's netlist to its extracted netlist: layout, DRC, LVS, geomcheck, PEX.

    extracted(block, netlist) -> Netlist (source='extracted')

1. The block's layout cell (`blocks/<block>/layout.py: CELL`) is built and written.
2. DRC on the kit's full deck (main + extra rules + antenna; density off for a block).
3. LVS against the CDL of the netlist the benches simulate (`cdl.to_cdl(netlist)`), not
   against the generator's own CDL: what is compared is what is simulated.
4. geomcheck: every drawn spiral is the geometry of its model (turns, w, s, d), and the drawn
   spirals are, as a set, the spirals of the simulated netlist.
5. PEX (Magic at typical and in the kit's corner styles hrhc/lrlc, spirals black-boxed and
   their models stitched back, verify/pex.py); the capacitors of nodes only capacitors hold
   dropped (a kit resistor's body: pex.drop_floating); the block's hook (layout.prepare_extracted),
   the MOS allowance, then each wiring R and C given its own corner factors under the deck
   flags rc_h, rc_l (verify/rc_corners.py: `{110.2*(1+rc_h*(1.88-1)+rc_l*(0.544-1))}`), last.
Any failure raises CheckFailed with the reason; nothing is simulated on a layout that is
not clean and matching.
"""
from __future__ import annotations

import time
from collections import Counter
from pathlib import Path

from .. import block as blk
from ..errors import CheckFailed, UsageError
from ..spice import BUILD
from . import allowance, cdl, drc, geomcheck, lvs, pex, rc_corners


def extracted(block: str, netlist, out: Path | None = None, progress: bool = True,
              steps: dict | None = None):
    """steps: a dict that receives each step's result ("gds", "cdl", "drc", "lvs", "pex"), for
    a caller that reads them too (the tests share one flow per design and run)."""
    steps = {} if steps is None else steps
    if not blk.has_part(block, "layout"):
        raise UsageError(f"block {block} has no layout yet (blocks/{block}/layout.py): "
                         "--source extracted needs one")
    lay = blk.module(block, "layout")
    from ..layout import cells
    out = Path(out or BUILD / block / "extracted").resolve()
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    # a layout that can draw any netlist of its block (layout.cell_for) is drawn from the one
    # under check (a planted netlist fault is then in the layout too); otherwise its default
    cell = lay.cell_for(netlist) if hasattr(lay, "cell_for") else cells.build(lay.CELL)
    if cell.name != netlist.subckt:
        raise UsageError(f"layout cell {cell.name!r} is not the netlist's subcircuit {netlist.subckt!r}")
    gds, own_cdl = cell.write(out / "layout")
    steps.update(gds=gds, cdl=own_cdl)
    blk.progress(f"  layout {cell.name}: {gds}", progress)

    d = steps["drc"] = drc.run_drc(gds, out / "drc", antenna=True, density=False)
    blk.progress(f"  {d.summary()}", progress)
    if not d.clean:
        raise CheckFailed(f"{block}: DRC is not clean ({sum(d.violations.values())} violations); "
                          f"refusing to simulate the extracted netlist. Report: {d.run_dir}")

    ref = out / f"{netlist.subckt}.sim.cdl"
    ref.write_text(cdl.to_cdl(netlist))
    lv = steps["lvs"] = lvs.run_lvs(gds, ref, out / "lvs")
    blk.progress(f"  {lv.summary()}".replace("\n", "\n  "), progress)
    if not lv.match:
        raise CheckFailed(f"{block}: LVS does not match the simulated netlist; refusing to "
                          f"simulate the extracted netlist. Report: {lv.run_dir}\n"
                          + "\n".join(lv.differences))

    ok, rows = geomcheck.check_files(gds, own_cdl, geomcheck.spirals_of(cell))
    drawn = Counter((s.n, s.w, s.s, s.d) for s in geomcheck.spirals_of(cell).values())
    model = Counter((s.n, s.w, s.s, s.d) for s in netlist.spirals.values())
    if not ok or drawn != model:
        why = geomcheck.report(rows) if not ok else \
            f"drawn spirals {sorted(drawn.elements())} vs netlist spirals {sorted(model.elements())}"
        raise CheckFailed(f"{block}: geomcheck failed\n{why}")
    blk.progress(f"  geomcheck: {len(rows)} spiral(s) drawn as modelled", progress)

    px = steps["pex"] = pex.extract(lay.CELL, run_dir=out / "pex", cell=cell)
    text = px.netlist.read_text()
    # nodes only capacitors hold (a kit resistor's body, which its model already carries)
    text, _ = pex.drop_floating(text)
    # a layout may know what the extractor cannot write (e.g. which MOS are drawn as RF MOS,
    # which Magic nodes are rppd bodies held by capacitors only): it says so here
    if hasattr(lay, "prepare_extracted"):
        text = lay.prepare_extracted(text, netlist)
    # the MOS layout allowance, one rule for every block (verify/allowance.py): after the
    # hook, which says which fingers are RF MOS
    text, _ = allowance.apply(text, netlist.subckt)
    blk.progress(f"  pex: devices {px.counts['devices']}, R {px.counts['R']}, C {px.counts['C']}, "
                 f"spirals {px.counts['spirals']} ({time.time() - t0:.0f} s for layout to PEX)",
                 progress)
    # the last step: each wiring R and C of the top cell with its *rc factors (the kit's hrhc /
    # lrlc styles, pex.extract_rc) under the deck flags rc_h, rc_l (rc_corners.parametrize;
    # pdk.Corner.lib_lines sets them), after everything above has read the plain values
    text, _ = rc_corners.parametrize(text, netlist.subckt)
    return netlist.with_text(text, "extracted")
