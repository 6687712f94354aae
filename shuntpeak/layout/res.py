"""rppd and rsil poly resistors: straight segments in series, with a substrate tie.

Each segment is a body of width w and length l between two contacted GatPoly heads, in
the way the kit's LVS deck recognises the device:

* rppd: body on PolyRes, SalBlock over the body (extension Sal.c), pSD over everything
  (enclosure Rppd.b), EXTBlock; heads of GatPoly whose contacts sit exactly Rppd.c from
  the SalBlock edge.  Deck: PolyRes ∧ EXTBlock ∧ pSD ∧ SalBlock, no nSD.
* rsil: body on PolyRes and RES, EXTBlock enclosing all poly by Rsil.e, contacts Rsil.b
  from the body, no pSD / SalBlock.

Segments stand side by side and are joined in series by Metal1 links, alternately at the
top and the bottom heads.  A ptap column on the left, labelled `sub`, names the substrate
(the third terminal).  Pins A, B (Metal1), sub.
CDL: one line per segment ``R<k> a b sub rppd w=… l=…`` (series nets n1, n2, …).

dummies=True: one more segment of the same body at each end of the array, at the same pitch
(the etch and implant surroundings of the end segments are those of the inner ones), both
heads tied by Metal1 to a ptap column beside it (a second column on the right): a device
shorted to the substrate, CDL ``RD1 sub sub sub …`` (the kit's LVS purges a device whose
terminals are all one net, on both sides).
info: heads [(bottom M1, top M1)] of the real segments, taps [M1 of each tap column].

fault: "short" Metal1 strap from A to B across the resistor -> LVS must fail;
       "open"  the first series link cut (needs segments >= 2) -> LVS must fail;
       "space" the first link drawn one grid step closer than M1.b to the next head's
               Metal1 -> DRC must report M1.b (needs segments >= 3).
"""
from __future__ import annotations

from . import tech
from .common import Cell, LayoutError, Rect, contacts, tap
from .tech import rule, snap, snap_down, snap_up

FAULTS = (None, "short", "open", "space")


def _fmt(x):
    return f"{x:.6g}"


def resistor(kind: str = "rppd", w: float = 1.0, l: float = 5.0, s: int = 1,
             fault: str | None = None, name: str | None = None, dummies: bool = False) -> Cell:
    if kind not in ("rppd", "rsil"):
        raise LayoutError("kind must be rppd or rsil")
    if fault not in FAULTS:
        raise LayoutError(f"unknown fault {fault!r}")
    s = int(s)
    wmin, lmin = tech.param(f"{kind}_minW"), tech.param(f"{kind}_minL")
    for v, vmin, nm in ((w, wmin, "w"), (l, lmin, "l")):
        if not tech.on_grid(v) or v < vmin - 1e-9:
            raise LayoutError(f"{kind}: {nm} = {v:g} µm must be on grid and >= {vmin:g} µm")
    if s < 1:
        raise LayoutError("segments >= 1")
    if fault == "open" and s < 2 or fault == "space" and s < 3:
        raise LayoutError(f"fault {fault} needs more segments")
    name = name or f"{kind}_w{_fmt(w)}_l{_fmt(l)}_s{s}" + ("_dummies" if dummies else "") + \
        (f"_fault-{fault}" if fault else "")
    c = Cell(name, ports=["A", "B", "sub"])
    nets = ["A"] + [f"n{k}" for k in range(1, s)] + ["B"]
    for k in range(s):
        c.cdl_lines.append(f"R{k + 1} {nets[k]} {nets[k + 1]} sub {kind} w={_fmt(w)}u l={_fmt(l)}u")
    if dummies:
        for k in (1, 2):
            c.cdl_lines.append(f"RD{k} sub sub sub {kind} w={_fmt(w)}u l={_fmt(l)}u")
    c.info.update(kind=kind, w=w, l=l, s=s, fault=fault, dummies=dummies)

    cs, cd = rule("Cnt_a"), rule("Cnt_d")
    m1_end = max(tech.cut_rules("Cont")["enc_above"])
    if kind == "rppd":
        c2b = rule("Rppd_c")               # SalBlock edge (= body end) to contact
        ext = max(rule("Rppd_b"), rule("Sal_c"))
        met_over = max(tech.param("rppd_met_over_cont"), m1_end)
        gap = snap_up(max(2 * rule("Sal_c") + rule("Sal_b"), 2 * rule("Rppd_b") + rule("pSD_b"),
                          rule("Gat_b")))
    else:
        c2b = rule("Rsil_b")
        ext = rule("Rsil_e")
        met_over = max(tech.param("rsil_met_over_cont"), m1_end)
        gap = snap_up(max(2 * ext + rule("EXTB_b"), rule("Gat_b")))
    head = c2b + cs + cd                   # head poly length beyond the body
    m1_sp = rule("M1_b")
    # the heads' Metal1 lies inside the head poly, so M1.b follows from the poly gap
    gap = max(gap, snap_up(m1_sp))
    pitch = snap(w + gap)

    heads_m1 = []   # (bottom M1, top M1) per segment (dummies last)
    order = list(range(s)) + ([-1, s] if dummies else [])
    for k in order:
        x0 = k * pitch
        body = Rect(x0, 0, x0 + w, l)
        c.rect("PolyRes", body)
        hb = Rect(x0, -head, x0 + w, 0)
        ht = Rect(x0, l, x0 + w, l + head)
        ms = []
        for h, cy in ((hb, -c2b - cs / 2), (ht, l + c2b + cs / 2)):
            c.rect("GatPoly", h)
            row = Rect(x0, cy - cs / 2 - cd, x0 + w, cy + cs / 2 + cd)
            m = contacts(c, row, cd, metal=False)
            # as wide as the head allows (as the kit draws it), met_over above/below
            m = Rect(x0 + cd - m1_end, m.y0 + m1_end - met_over, x0 + w - cd + m1_end,
                     m.y1 - m1_end + met_over)
            if m.w * m.h < rule("M1_d"):
                raise LayoutError(f"{kind}: head Metal1 below M1.d")
            ms.append(m)
        heads_m1.append(tuple(ms))
        if kind == "rppd":
            c.rect("SalBlock", Rect(x0 - rule("Sal_c"), 0, x0 + w + rule("Sal_c"), l))
        else:
            c.rect("RES", body)
    dum_m1 = heads_m1[s:]
    heads_m1 = heads_m1[:s]
    nd = 1 if dummies else 0
    allp = Rect(-nd * pitch, -head, (s - 1 + nd) * pitch + w, l + head)
    if kind == "rppd":
        c.rect("pSD", allp.grow(rule("Rppd_b")))
        c.rect("EXTBlock", allp.grow(ext))
    else:
        c.rect("EXTBlock", allp.grow(ext))

    # Metal1: heads, series links, pins
    for mb, mt in heads_m1 + dum_m1:
        c.rect("Metal1", mb)
        c.rect("Metal1", mt)
    for k in range(s - 1):
        top = (k % 2 == 0)   # segment k's top joins k+1's top, then bottoms, ...
        a = heads_m1[k][1 if top else 0]
        b = heads_m1[k + 1][1 if top else 0]
        if fault == "open" and k == 0:
            continue
        if fault == "space" and k == 0:
            # link over a taller span on the outside so it reaches towards head k+2
            r = Rect(a.x0, a.y0, heads_m1[k + 2][1].x0 - (m1_sp - tech.grid()), a.y1)
            c.rect("Metal1", r)
            continue
        c.rect("Metal1", Rect(a.x0, a.y0, b.x1, a.y1))
    # terminals: A at the bottom of segment 0, B at the far end of the last segment
    a_m = heads_m1[0][0]
    last_top = (s % 2 == 1)  # an odd count ends at a top head
    b_m = heads_m1[-1][1 if last_top else 0]
    c.pin("A", "Metal1", a_m)
    c.pin("B", "Metal1", b_m)
    if fault == "short":
        # a Metal1 strap from A round the outside of the resistor into B
        mr = tech.metal_rules("Metal1")
        sw = snap_up(2 * mr["width"])
        sp = mr["wide_space"] if sw > mr["wide_w"] else m1_sp   # M1.e for a wide strap
        xl = snap_down(a_m.x0 - sp - sw)
        xr = snap_up(b_m.x1 + sp)
        ytop = snap_up(max(m.y1 for _, m in heads_m1) + sp)
        c.rect("Metal1", Rect(xl, a_m.y0, a_m.x1, a_m.y1))                # A westwards
        c.rect("Metal1", Rect(xl, a_m.y0, xl + sw, ytop + sw))            # up the left
        c.rect("Metal1", Rect(xl, ytop, xr + sw, ytop + sw))              # over the top
        c.rect("Metal1", Rect(xr, min(b_m.y0, ytop), xr + sw, ytop + sw))  # down the right
        c.rect("Metal1", Rect(b_m.x0, b_m.y0, xr + sw, b_m.y1))           # into B

    # substrate tie, left (and right, with dummies)
    bb = c.bbox()
    tgap = snap_up(max(rule("pSD_b"), rule("Act_b"), m1_sp, rule("Sal_d"))) + 0.5
    tw = snap_up(2 * rule("Cnt_c") + cs)
    ty1 = max(l + head, -head + tech.param("ptap_minLW"))
    t = Rect(bb.x0 - tgap - tw, -head, bb.x0 - tgap, ty1)
    taps = [tap(c, t, "p", net="sub")]
    if dummies:
        taps.append(tap(c, Rect(bb.x1 + tgap, -head, bb.x1 + tgap + tw, ty1), "p"))
        # each dummy's heads joined to the tap column beside it
        for (mb, mt), tm in zip(dum_m1, taps):
            for m in (mb, mt):
                c.rect("Metal1", Rect(min(m.x0, tm.x0), m.y0, max(m.x1, tm.x1), m.y1))
    c.info.update(heads=heads_m1, taps=taps, pitch=pitch)
    return c


def rppd(w=1.0, l=5.0, s=1, **kw):
    return resistor("rppd", w, l, s, **kw)


def rsil(w=1.0, l=5.0, s=1, **kw):
    return resistor("rsil", w, l, s, **kw)
