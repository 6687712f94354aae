"""sg13_lv_nmos / sg13_lv_pmos: multi-finger MOS with taps, guard ring, RF strapping.

Fingers are vertical gates side by side; source/drain contact columns alternate
S, D, S, ... between them.  Gates meet a contacted GatPoly bar above the Activ (and one
below too when gate_both: wide fingers contacted on both sides, the two Metal1 gate
straps joined left and right).  Drains: Via1 at each drain strip, Metal2 stubs up to a
Metal2 drain bus above the gate strap.  Sources: a Metal1 bus below the Activ, or, with
gate_both, Metal2 stubs down to a Metal2 source bus.  Body: a tap column at the left
(ptap for nmos; ntap in the NWell for pmos) or a closed guard ring.

Pins D G S B; CDL line ``M1 D G S B sg13_lv_nmos W=… L=… ng=… m=1``.

The planted faults of this generator (a spacing below M1.b, a finger drawn wider than the
CDL, a cut drain bus) are patches under tests/faults/devices/, applied by the tests to a copy
of the tree; the generator itself draws only real cells.
"""
from __future__ import annotations

from . import tech
from .common import Cell, LayoutError, Rect, contacts, cut_array, tap, via
from .tech import rule, snap, snap_down, snap_up


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def mos(kind: str = "n", w: float = 1.0, l: float = 0.13, ng: int = 1, guard: bool = False,
        gate_both: bool | None = None, bus_w: float | None = None,
        name: str | None = None, taps: bool = True, strap: float = 0.0) -> Cell:
    """taps=False draws no body tie at all (no tap column, no ring, no B pin): the caller
    ties the body, e.g. with its own guard ring around several devices (RF MOS).
    strap=f (0 < f <= 1): every drain strip (and, with gate_both, every source strip) carries a
    Via1 column under a Metal2 stub over the fraction f of its length next to its bus, instead
    of one Via1 at its end (one Via1 is ~9 ohm in the kit's extraction: an RF device's drain
    and source resistance; the stubs add drain-source sidewall capacitance as f grows)."""
    if kind not in ("n", "p"):
        raise LayoutError("kind must be 'n' or 'p'")
    ng = int(ng)
    model = f"sg13_lv_{kind}mos"
    pre = "nmos" if kind == "n" else "pmos"
    wmin, lmin = tech.param(f"{pre}_minW"), tech.param(f"{pre}_minL")
    wf = w / ng
    if ng < 1 or not tech.on_grid(wf) or wf < wmin - 1e-9:
        raise LayoutError(f"finger width W/ng = {wf:g} µm must be on the {tech.grid()} µm grid "
                          f"and >= {wmin:g} µm")
    if not tech.on_grid(l) or l < lmin - 1e-9:
        raise LayoutError(f"L = {l:g} µm must be on grid and >= {lmin:g} µm")
    if gate_both is None:
        gate_both = wf >= 5.0  # wide fingers: halve the gate poly resistance
    name = name or f"{pre}_w{_fmt(w)}_l{_fmt(l)}_ng{ng}" + ("_guard" if guard else "")
    c = Cell(name, ports=["D", "G", "S", "B"])
    c.cdl_lines.append(f"M1 D G S B {model} W={_fmt(w)}u L={_fmt(l)}u ng={ng} m=1")
    c.info.update(kind=kind, w=w, l=l, ng=ng)

    wf_draw = snap(wf)

    cs, cc, cf = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_f")
    m1_end = max(tech.cut_rules("Cont")["enc_above"])
    m1_sp = rule("M1_b")
    act_min = 2 * cc + cs                     # Activ around one contact
    small = wf_draw < act_min - 1e-9          # dog-bone S/D pads
    g2c = cf if not small else cc + rule("Gat_d")
    pitch = cs + 2 * g2c + l
    xc = [cc + cs / 2 + j * pitch for j in range(ng + 1)]       # contact column centres
    gx = [xc[i] + cs / 2 + g2c for i in range(ng)]             # gate left edges

    # --- Activ ------------------------------------------------------------------------------
    ch = Rect(0, 0, snap(xc[-1] + cs / 2 + cc), wf_draw)
    c.rect("Activ", ch)
    pad_y0, pad_y1 = 0.0, wf_draw
    if small:
        ym = snap(wf_draw / 2)
        pad_y0, pad_y1 = snap(ym - act_min / 2), snap(ym - act_min / 2) + act_min
        for x in xc:
            c.rect("Activ", Rect(x - cs / 2 - cc, pad_y0, x + cs / 2 + cc, pad_y1))
    A0, A1 = min(0.0, pad_y0), max(wf_draw, pad_y1)

    # --- gates and gate bars ------------------------------------------------------------
    gc = rule("Gat_c")
    bar_h = cs + 2 * rule("Cnt_d")
    top_bar = Rect(gx[0], A1 + gc, gx[-1] + l, A1 + gc + bar_h)
    bot_bar = Rect(gx[0], A0 - gc - bar_h, gx[-1] + l, A0 - gc) if gate_both else None
    for x in gx:
        y0 = bot_bar.y0 if gate_both else A0 - gc
        c.rect("GatPoly", Rect(x, y0, x + l, top_bar.y1))

    def gate_strap(bar: Rect) -> Rect:
        if bar.w < bar_h:  # widen the bar to hold one contact
            g = snap_up((bar_h - bar.w) / 2)
            bar = bar.grow(g, 0)
        c.rect("GatPoly", bar)
        return contacts(c, bar, rule("Cnt_d"))

    g_top = gate_strap(top_bar)
    g_bot = gate_strap(bot_bar) if gate_both else None

    # --- S/D contact columns and Metal1 strips -------------------------------------------
    strips = []
    for j, x in enumerate(xc):
        col = Rect(x - cs / 2 - cc, pad_y0, x + cs / 2 + cc, pad_y1)
        m = contacts(c, col, cc, metal=False)
        y0, y1 = m.y0, m.y1
        v_h = tech.cut_rules("Via1")["size"] + 2 * max(tech.cut_rules("Via1")["enc_below"])
        # room for a Via1 at the strip end and the Metal1 minimum area: grow downwards
        # (the gate strap is above)
        h_min = max(v_h, rule("M1_d") / (cs + 2 * m1_end))
        if y1 - y0 < h_min:
            y0 = snap_down(y1 - h_min - 1e-9)
        strips.append(Rect(x - cs / 2 - m1_end, y0, x + cs / 2 + m1_end, y1).snapped())
    if max(s.y1 for s in strips) > g_top.y0 - m1_sp + 1e-9:
        raise LayoutError(f"{name}: S/D strips too close to the gate strap")

    # --- drain: Via1 + Metal2 stubs to a Metal2 bus above ---------------------------------
    bus_w = bus_w or snap(max(tech.metal_rules("Metal2")["width"], 0.5))
    m2_sp = tech.metal_rules("Metal2")["wide_space"]
    v1 = tech.cut_rules("Via1")
    v_h = v1["size"] + 2 * max(v1["enc_below"])
    d_bus_y0 = snap_up(g_top.y1 + m2_sp)
    d_bus = Rect(min(s.x0 for s in strips) - 0.0, d_bus_y0, max(s.x1 for s in strips), d_bus_y0 + bus_w)
    drains = [s for j, s in enumerate(strips) if j % 2]
    sources = [s for j, s in enumerate(strips) if not j % 2]
    for s in drains:
        y0 = snap_down(min(s.y1 - v_h, s.y1 - strap * (s.y1 - s.y0))) if strap else s.y1 - v_h
        vr = via(c, "Metal1", "Metal2", Rect(s.x0, y0, s.x1, s.y1), min_area=False)
        c.rect("Metal2", Rect(vr.x0, vr.y0, vr.x1, d_bus.y1))
    c.rect("Metal2", d_bus)
    c.pin("D", "Metal2", d_bus)

    # --- source ------------------------------------------------------------------------------
    if not gate_both:
        d_low = min(s.y0 for s in drains)
        s_bus_y1 = snap_down(min(d_low - m1_sp, A0 - gc))
        s_bus = Rect(strips[0].x0, s_bus_y1 - bus_w, strips[-1].x1, s_bus_y1)
        for s in sources:
            c.rect("Metal1", Rect(s.x0, s_bus.y0, s.x1, s.y1))
        c.rect("Metal1", s_bus)
        c.pin("S", "Metal1", s_bus)
    else:
        for s in sources:
            c.rect("Metal1", s)
        s_bus_y1 = snap_down(g_bot.y0 - m2_sp)
        s_bus = Rect(strips[0].x0, s_bus_y1 - bus_w, strips[-1].x1, s_bus_y1)
        for s in sources:
            y1 = snap_up(max(s.y0 + v_h, s.y0 + strap * (s.y1 - s.y0))) if strap else s.y0 + v_h
            vr = via(c, "Metal1", "Metal2", Rect(s.x0, s.y0, s.x1, y1), min_area=False)
            c.rect("Metal2", Rect(vr.x0, s_bus.y0, vr.x1, vr.y1))
        c.rect("Metal2", s_bus)
        c.pin("S", "Metal2", s_bus)
    for s in drains:
        c.rect("Metal1", s)

    # --- gate pin / joining the two gate straps -----------------------------------------
    if gate_both:
        lw = tech.metal_rules("Metal1")["width"] + 2 * m1_end
        jog = snap_up(max(0.0, (v_h - strips[0].w) / 2))   # Via1 pads are wider than strips
        # the side bars run parallel to the S/D strips over their length: M1.e, not M1.b
        bar_sp = max(m1_sp, rule("M1_e"))
        xl1 = snap_down(min(strips[0].x0 - jog, g_top.x0) - bar_sp)
        xr0 = snap_up(max(strips[-1].x1 + jog, g_top.x1) + bar_sp)
        for x0, x1 in ((xl1 - lw, xl1), (xr0, xr0 + lw)):
            c.rect("Metal1", Rect(x0, g_bot.y0, x1, g_top.y1))
        c.rect("Metal1", Rect(xl1 - lw, g_top.y0, xr0 + lw, g_top.y1))
        c.rect("Metal1", Rect(xl1 - lw, g_bot.y0, xr0 + lw, g_bot.y1))
    c.pin("G", "Metal1", g_top)

    # --- p-type implant, well, body tie ------------------------------------------------
    act_bb = Rect(0, A0, ch.x1, A1)
    if kind == "p":
        c.rect("pSD", act_bb.grow(max(rule("pSD_c"), rule("pSD_i"))))
    dev = c.bbox()
    gap = snap_up(max(rule("Act_b"), rule("pSD_c1") + rule("pSD_j"),
                      rule("pSD_c1") + rule("pSD_d"), rule("Cnt_g1") + cc, m1_sp,
                      tech.metal_rules("Metal2")["space"]))
    tw = snap_up(act_min)                     # tap Activ width
    tkind = "p" if kind == "n" else "n"
    tap_len_min = tech.param(f"{'ptap' if kind == 'n' else 'ntap'}_minLW")
    # latch-up: every diffusion within LU.a (P+ in NWell to ntap) / LU.b (N+ to ptap)
    lu = rule("LU_a") if kind == "p" else rule("LU_b")
    span = dev.w + gap
    if not taps:
        guard = False
    if taps and not guard and span > 2 * lu:
        guard = True              # too wide for side taps: a ring keeps LU
        c.info["guard_forced_by_LU"] = True
    if not taps:
        taps = []
    elif not guard:
        y0, y1 = dev.y0, max(dev.y1, dev.y0 + tap_len_min)
        t = Rect(dev.x0 - gap - tw, y0, dev.x0 - gap, y1)
        tap(c, t, tkind, net="B")
        taps = [t]
        if span > lu:             # a second column on the right (joined by well/substrate)
            t2 = Rect(dev.x1 + gap, y0, dev.x1 + gap + tw, y1)
            tap(c, t2, tkind)
            taps.append(t2)
    else:
        ox0, oy0 = dev.x0 - gap - tw, dev.y0 - gap - tw
        ox1, oy1 = dev.x1 + gap + tw, dev.y1 + gap + tw
        sides = [Rect(ox0, oy0, ox1, oy0 + tw), Rect(ox0, oy1 - tw, ox1, oy1),
                 Rect(ox0, oy0 + tw, ox0 + tw, oy1 - tw), Rect(ox1 - tw, oy0 + tw, ox1, oy1 - tw)]
        ms = []
        for k, t in enumerate(sides):
            # side columns: contacts only where they do not meet the rows' contacts
            r = t if k < 2 else Rect(t.x0, t.y0 + cc, t.x1, t.y1 - cc)
            c.rect("Activ", t)
            if tkind == "p":
                c.rect("pSD", t.grow(rule("pSD_c1")))
            cut_array(c, "Cont", r, (cc, cc))
            ms.append(t.grow(-(cc - m1_end)))
        for m in ms:
            c.rect("Metal1", m)
        c.rect("Metal1", Rect(ms[2].x0, ms[0].y0, ms[2].x1, ms[1].y1))
        c.rect("Metal1", Rect(ms[3].x0, ms[0].y0, ms[3].x1, ms[1].y1))
        c.pin("B", "Metal1", ms[2])
        taps = sides
    if kind == "p":
        bb = act_bb.grow(rule("NW_c"))
        for t in taps:
            bb = bb.union(t.grow(rule("NW_e")))
        c.rect("NWell", bb)
    return c


def nmos(w=1.0, l=0.13, ng=1, **kw) -> Cell:
    return mos("n", w, l, ng, **kw)


def pmos(w=1.0, l=0.13, ng=1, **kw) -> Cell:
    return mos("p", w, l, ng, **kw)
