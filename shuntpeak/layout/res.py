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
shorted to the substrate, which the kit's LVS drops from the layout's netlist (every terminal
on one net; a reference listing it does not match: measured, issue 21), so the CDL and the
simulated netlist do not list it.
info: heads [(bottom M1, top M1)] of the real segments, taps [M1 of each tap column].

The planted faults of this generator (a Metal1 strap from A to B, a missing series link, a
link closer than M1.b to a head) are patches under tests/faults/devices/, applied by the tests
to a copy of the tree; the generator itself draws only real cells.
"""
from __future__ import annotations

from . import tech
from .common import Cell, LayoutError, Rect, contacts, tap
from .tech import rule, snap, snap_up


def _fmt(x):
    return f"{x:.6g}"


def _kind_rules(kind: str) -> dict:
    """Head and spacing rules of one resistor kind (µm)."""
    m1_end = max(tech.cut_rules("Cont")["enc_above"])
    if kind == "rppd":
        return dict(c2b=rule("Rppd_c"),                    # SalBlock edge (= body end) to contact
                    ext=max(rule("Rppd_b"), rule("Sal_c")),
                    met_over=max(tech.param("rppd_met_over_cont"), m1_end),
                    gap=snap_up(max(2 * rule("Sal_c") + rule("Sal_b"),
                                    2 * rule("Rppd_b") + rule("pSD_b"), rule("Gat_b"))))
    ext = rule("Rsil_e")
    return dict(c2b=rule("Rsil_b"), ext=ext, met_over=max(tech.param("rsil_met_over_cont"), m1_end),
                gap=snap_up(max(2 * ext + rule("EXTB_b"), rule("Gat_b"))))


# between an rppd and an rsil segment: the rppd's pSD (Rppd.b beyond its poly) kept pSD.b
# plus Rsil.e from the rsil's poly, and both EXTBlocks apart or merged
def _mixed_gap() -> float:
    return snap_up(max(rule("Rppd_b") + rule("pSD_b") + rule("Rsil_e"),
                       _kind_rules("rppd")["gap"], _kind_rules("rsil")["gap"]) + 0.2)


def resistor(kind: str = "rppd", w: float = 1.0, l: float = 5.0, s: int = 1,
             name: str | None = None, dummies: bool = False) -> Cell:
    if kind not in ("rppd", "rsil"):
        raise LayoutError("kind must be rppd or rsil")
    s = int(s)
    if s < 1:
        raise LayoutError("segments >= 1")
    name = name or f"{kind}_w{_fmt(w)}_l{_fmt(l)}_s{s}" + ("_dummies" if dummies else "")
    return chain([(kind, w, l)] * s, name=name, dummies=dummies)


def chain(segments: list, name: str | None = None, dummies: bool = False) -> Cell:
    """Segments [(kind, w, l), ...] side by side, left to right, joined in series (links
    alternately at the top and the bottom heads, the first at the top); bodies bottom-aligned
    at y = 0, so a link between two segments of different lengths is a straight one only at
    the bottom (a top link between them runs up the gap to the taller head). Each kind keeps
    its own layers (rppd: PolyRes, SalBlock, pSD, EXTBlock; rsil: PolyRes, RES, EXTBlock).
    dummies: a segment like each end one beyond it, tied to a tap column (module doc)."""
    segs = [(k, float(w), float(l)) for k, w, l in segments]
    s = len(segs)
    if s < 1:
        raise LayoutError("segments >= 1")
    for kind, w, l in segs:
        if kind not in ("rppd", "rsil"):
            raise LayoutError("kind must be rppd or rsil")
        wmin, lmin = tech.param(f"{kind}_minW"), tech.param(f"{kind}_minL")
        for v, vmin, nm in ((w, wmin, "w"), (l, lmin, "l")):
            if not tech.on_grid(v) or v < vmin - 1e-9:
                raise LayoutError(f"{kind}: {nm} = {v:g} µm must be on grid and >= {vmin:g} µm")
    name = name or "res_" + "_".join(f"{k}_w{_fmt(w)}_l{_fmt(l)}" for k, w, l in segs)
    c = Cell(name, ports=["A", "B", "sub"])
    nets = ["A"] + [f"n{k}" for k in range(1, s)] + ["B"]
    for k, (kind, w, l) in enumerate(segs):
        c.cdl_lines.append(f"R{k + 1} {nets[k]} {nets[k + 1]} sub {kind} w={_fmt(w)}u l={_fmt(l)}u")
    kind0, w0, l0 = segs[0]
    c.info.update(kind=kind0, w=w0, l=l0, s=s, dummies=dummies, segments=segs)

    cs, cd = rule("Cnt_a"), rule("Cnt_d")
    m1_end = max(tech.cut_rules("Cont")["enc_above"])
    m1_sp = rule("M1_b")
    # the drawn sequence: dummy, segments, dummy; x of each body from the gaps between kinds
    drawn = ([segs[0]] if dummies else []) + segs + ([segs[-1]] if dummies else [])
    xs, x = [], 0.0
    for i, (kind, w, l) in enumerate(drawn):
        if i:
            pk = drawn[i - 1][0]
            gap = _kind_rules(kind)["gap"] if pk == kind else _mixed_gap()
            # the heads' Metal1 lies inside the head poly, so M1.b follows from the poly gap
            x = snap(x + drawn[i - 1][1] + max(gap, snap_up(m1_sp)))
        xs.append(x)
    nd = 1 if dummies else 0
    heads_m1 = []   # (bottom M1, top M1) per drawn segment
    boxes = {"rppd": None, "rsil": None}
    for (kind, w, l), x0 in zip(drawn, xs):
        r = _kind_rules(kind)
        head = r["c2b"] + cs + cd                  # head poly length beyond the body
        body = Rect(x0, 0, x0 + w, l)
        c.rect("PolyRes", body)
        hb = Rect(x0, -head, x0 + w, 0)
        ht = Rect(x0, l, x0 + w, l + head)
        ms = []
        for h, cy in ((hb, -r["c2b"] - cs / 2), (ht, l + r["c2b"] + cs / 2)):
            c.rect("GatPoly", h)
            row = Rect(x0, cy - cs / 2 - cd, x0 + w, cy + cs / 2 + cd)
            m = contacts(c, row, cd, metal=False)
            # as wide as the head allows (as the kit draws it), met_over above/below
            m = Rect(x0 + cd - m1_end, m.y0 + m1_end - r["met_over"], x0 + w - cd + m1_end,
                     m.y1 - m1_end + r["met_over"])
            if m.w * m.h < rule("M1_d"):
                raise LayoutError(f"{kind}: head Metal1 below M1.d")
            ms.append(m)
        heads_m1.append(tuple(ms))
        if kind == "rppd":
            c.rect("SalBlock", Rect(x0 - rule("Sal_c"), 0, x0 + w + rule("Sal_c"), l))
        else:
            c.rect("RES", body)
        allp = Rect(x0, -head, x0 + w, l + head)
        boxes[kind] = allp if boxes[kind] is None else boxes[kind].union(allp)
    for kind, bx in boxes.items():
        if bx is None:
            continue
        if kind == "rppd":
            c.rect("pSD", bx.grow(rule("Rppd_b")))
        c.rect("EXTBlock", bx.grow(_kind_rules(kind)["ext"]))
    dum_m1 = [heads_m1[0], heads_m1[-1]] if dummies else []
    heads_m1 = heads_m1[nd:len(heads_m1) - nd]

    # Metal1: heads, series links, pins
    for mb, mt in heads_m1 + dum_m1:
        c.rect("Metal1", mb)
        c.rect("Metal1", mt)
    for k in range(s - 1):
        top = (k % 2 == 0)   # segment k's top joins k+1's top, then bottoms, ...
        a = heads_m1[k][1 if top else 0]
        b = heads_m1[k + 1][1 if top else 0]
        if abs(a.y0 - b.y0) < 1e-9 and abs(a.y1 - b.y1) < 1e-9:
            c.rect("Metal1", Rect(a.x0, a.y0, b.x1, a.y1))
        else:
            # heads at different heights (segments of other kinds or lengths): across at each
            # head's height to a bar filling the gap between them
            xg0, xg1 = a.x1, b.x0
            if xg1 - xg0 < tech.metal_rules("Metal1")["width"] - 1e-9:
                raise LayoutError("chain: no room for a link between heads of different heights")
            c.rect("Metal1", Rect(xg0, min(a.y0, b.y0), xg1, max(a.y1, b.y1)))
    # terminals: A at the bottom of segment 0, B at the far end of the last segment
    a_m = heads_m1[0][0]
    last_top = (s % 2 == 1)  # an odd count ends at a top head
    b_m = heads_m1[-1][1 if last_top else 0]
    c.pin("A", "Metal1", a_m)
    c.pin("B", "Metal1", b_m)

    # substrate tie, left (and right, with dummies)
    bb = c.bbox()
    tgap = snap_up(max(rule("pSD_b"), rule("Act_b"), m1_sp, rule("Sal_d"))) + 0.5
    tw = snap_up(2 * rule("Cnt_c") + cs)
    hmax = max(_kind_rules(k)["c2b"] + cs + cd for k, _, _ in drawn)
    lmax = max(l for _, _, l in drawn)
    hmin = min(_kind_rules(k)["c2b"] + cs + cd for k, _, _ in drawn)
    ty1 = max(lmax + hmax, -hmin + tech.param("ptap_minLW"))
    t = Rect(bb.x0 - tgap - tw, -hmin, bb.x0 - tgap, ty1)
    taps = [tap(c, t, "p", net="sub")]
    if dummies:
        taps.append(tap(c, Rect(bb.x1 + tgap, -hmin, bb.x1 + tgap + tw, ty1), "p"))
        # each dummy's heads joined to the tap column beside it
        for (mb, mt), tm in zip(dum_m1, taps):
            for m in (mb, mt):
                c.rect("Metal1", Rect(min(m.x0, tm.x0), m.y0, max(m.x1, tm.x1), m.y1))
    c.info.update(heads=heads_m1, taps=taps, dummy_heads=dum_m1,
                  pitch=snap(xs[1] - xs[0]) if len(xs) > 1 else 0.0)
    return c


def rppd(w=1.0, l=5.0, s=1, **kw):
    return resistor("rppd", w, l, s, **kw)


def rsil(w=1.0, l=5.0, s=1, **kw):
    return resistor("rsil", w, l, s, **kw)
