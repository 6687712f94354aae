"""A grid maze router for block layouts: multi-terminal nets on one or two metals, wires of
any width, via stacks where the layer changes, spacing to every other net's metal from the
kit's rules, keep-out regions (spirals) on every layer.

The routing area is a grid of `pitch` µm (coordinates are multiples of the pitch, so a wire
of a width on the 5 nm grid has its edges on the kit grid).  A wire of net N with half-width
h may have its centre line at a grid point p of layer L when no shape of another net on L
lies within (space_L + margin + h) of p (Chebyshev distance, i.e. the shape's rectangle grown
by that amount), and p is outside every keep-out grown by h.  Shapes of N itself are no
obstacle: a route may start on, end on or cross its own net's metal.  A via between two
routing layers needs its square free on both.  Each net is routed as a tree: from the first
terminal, the A* search (Manhattan heuristic, cost = length × layer cost + bends + vias)
reaches the nearest unconnected terminal; the path joins the tree; repeat.  Every connection
is kept as a list of straight segments (layer, length, width) so that its resistance and
partial inductance can be stated (route.resistance, route.bar_inductance).

    r = Router(Rect(0, 0, 400, 300))
    r.add("TopMetal2", Rect(...), net="a")          # obstacles with their nets
    r.keepout(Rect(...))                            # no metal of any net (spiral markers)
    res = r.route("a", [Term("TopMetal2", rect_a), Term("TopMetal2", rect_b)],
                  layers=("TopMetal2", "TopMetal1"), width=2.0)
    res.draw(cell)                                  # rectangles and via stacks
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from . import route as rt
from . import tech
from .common import LayoutError, Rect
from .tech import snap


WINDOW = 40.0       # search window around a connection's end points (µm), widened if needed


class RouteError(LayoutError):
    pass


@dataclass
class Term:
    """A terminal: metal `layer`, the shape `rect` a route may start or end on; `name` says
    what it is (e.g. 'M1.G', 'Lg.LB', 'pin:in'); `hold` a stricter half-width the end point
    must have free on `hold_layers` (a pin stack)."""
    layer: str
    rect: Rect
    name: str = ""
    hold: float = 0.0
    hold_layers: tuple = ()
    whole: bool = True      # False: a place to draw (a pin on an edge), not metal; only the
                            # point a route ends on becomes metal


@dataclass
class Connection:
    """One path of a net's tree: from the tree (or the first terminal) to terminal `to`."""
    to: str
    frm: str
    segments: list = field(default_factory=list)     # (layer, (x0, y0), (x1, y1), width)
    vias: list = field(default_factory=list)         # (lower, upper, (x, y), side)

    @property
    def length(self) -> float:
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for _, a, b, _ in self.segments)

    @property
    def R(self) -> float:
        return sum(rt.resistance(m, abs(b[0] - a[0]) + abs(b[1] - a[1]), w)
                   for m, a, b, w in self.segments if a != b)

    @property
    def L(self) -> float:
        """Partial self-inductance of the straight segments, summed (perpendicular segments
        have no mutual term; the rare parallel ones of one path are neglected)."""
        return sum(rt.bar_inductance(abs(b[0] - a[0]) + abs(b[1] - a[1]), w, rt.thickness(m))
                   for m, a, b, w in self.segments if a != b)


@dataclass
class NetRoute:
    net: str
    width: float
    connections: list = field(default_factory=list)
    end_points: dict = field(default_factory=dict)   # terminal name -> (layer, x, y)

    @property
    def length(self) -> float:
        return sum(c.length for c in self.connections)

    @property
    def R(self) -> float:
        return sum(c.R for c in self.connections)

    def shapes(self):
        """[(layer, Rect)] of the drawn wires (not the via cuts)."""
        out = list(getattr(self, "fills", []))
        for c in self.connections:
            for m, a, b, w in c.segments:
                h = w / 2
                out.append((m, Rect(snap(min(a[0], b[0]) - h), snap(min(a[1], b[1]) - h),
                                    snap(max(a[0], b[0]) + h), snap(max(a[1], b[1]) + h))))
            for lo, hi, (x, y), s in c.vias:
                for m in tech.METALS[tech.METALS.index(lo):tech.METALS.index(hi) + 1]:
                    out.append((m, Rect(snap(x - s / 2), snap(y - s / 2), snap(x + s / 2), snap(y + s / 2))))
        return out

    def draw(self, cell, current: float = 0.0):
        for m, r in getattr(self, "fills", []):
            cell.rect(m, r)
        for c in self.connections:
            for m, a, b, w in c.segments:
                h = w / 2
                cell.rect(m, Rect(min(a[0], b[0]) - h, min(a[1], b[1]) - h,
                                  max(a[0], b[0]) + h, max(a[1], b[1]) + h))
            for lo, hi, (x, y), s in c.vias:
                rt.stack(cell, lo, hi, Rect(snap(x - s / 2), snap(y - s / 2), snap(x + s / 2), snap(y + s / 2)),
                         current, min_area=False)


class Router:
    def __init__(self, area: Rect, pitch: float = 1.0, margin: float = 0.1):
        self.pitch = pitch
        self.x0 = math.floor(area.x0 / pitch) * pitch
        self.y0 = math.floor(area.y0 / pitch) * pitch
        self.nx = int(math.ceil((area.x1 - self.x0) / pitch)) + 1
        self.ny = int(math.ceil((area.y1 - self.y0) / pitch)) + 1
        self.area = area
        self.margin = margin
        self.obst: dict = {}            # layer -> list[(Rect, net)]
        self.keepouts: list = []        # [(Rect, set of nets allowed to touch its edge)]
        self.greed = 1.3                # heuristic weight (> 1: faster, paths within ~that of optimal)

    # --- obstacles --------------------------------------------------------------------
    def add(self, layer: str, rect: Rect, net: str | None = None):
        self.obst.setdefault(layer, []).append((rect, net))

    def keepout(self, rect: Rect, own: tuple = ()):
        """No metal within rect on any layer; nets in `own` may put their centre line up to
        its edge (a spiral's own leads leave through it)."""
        self.keepouts.append((rect, set(own)))

    def gap_fill(self, nr: NetRoute, layers) -> list:
        """Bridges between the net's own shapes that face each other closer than the metal's
        space without touching (a route beside its own pad, two branches side by side): the
        kit checks space and notch within a net too.  A bridge spans only the common
        projection of the two shapes, so it stays as far from other nets as they are.
        Returns [(layer, Rect)] (drawn by the caller, added to the route's shapes)."""
        out = []
        nr.fills = []
        for _ in range(4):              # a bridge may leave a narrower gap to a third shape
            new = []
            for m in layers:
                sp = tech.metal_rules(m)["space"]
                own = [r for r, n in self.obst.get(m, []) if n == nr.net] + \
                    [r for mm, r in nr.shapes() if mm == m]
                for k, a in enumerate(own):
                    for b in own[k + 1:]:
                        ox = min(a.x1, b.x1) - max(a.x0, b.x0)
                        oy = min(a.y1, b.y1) - max(a.y0, b.y0)
                        if ox > 0 and oy < 0 and -oy < sp - 1e-6:
                            lo, hi = (a, b) if a.y1 <= b.y0 else (b, a)
                            new.append((m, Rect(max(a.x0, b.x0), lo.y1, min(a.x1, b.x1), hi.y0)))
                        elif oy > 0 and ox < 0 and -ox < sp - 1e-6:
                            lo, hi = (a, b) if a.x1 <= b.x0 else (b, a)
                            new.append((m, Rect(lo.x1, max(a.y0, b.y0), hi.x0, min(a.y1, b.y1))))
            new = [f for f in new if f not in out]
            if not new:
                break
            out += new
            nr.fills = out
        nr.fills = out
        return out

    def add_route(self, nr: NetRoute):
        for m, r in nr.shapes():
            self.add(m, r, nr.net)
        for c in nr.connections:
            for lo, hi, (x, y), s in c.vias:
                for cut in self._cuts(lo, hi):
                    self.add(cut, Rect(x - s / 2, y - s / 2, x + s / 2, y + s / 2), nr.net)

    @staticmethod
    def _cuts(lo: str, hi: str) -> list:
        a, b = sorted((tech.METALS.index(lo), tech.METALS.index(hi)))
        return [tech.CUTS[k] for k in range(a, b)]

    def space(self, layer: str) -> float:
        mr = tech.metal_rules(layer)
        return max(mr["space"], mr["wide_space"]) + self.margin

    def _idx(self, x0, x1, y0, y1):
        """Index ranges of grid points strictly inside (x0, x1) × (y0, y1)."""
        p = self.pitch
        i0 = max(0, int(math.floor((x0 - self.x0) / p + 1e-9)) + 1)
        i1 = min(self.nx, int(math.ceil((x1 - self.x0) / p - 1e-9)))
        j0 = max(0, int(math.floor((y0 - self.y0) / p + 1e-9)) + 1)
        j1 = min(self.ny, int(math.ceil((y1 - self.y0) / p - 1e-9)))
        return i0, i1, j0, j1

    def blocked(self, layer: str, h: float, net: str, border: bool = True,
                own_blocks: bool = False) -> np.ndarray:
        b = np.zeros((self.nx, self.ny), dtype=bool)
        d = self.space(layer) + h
        for r, n in self.obst.get(layer, []):
            if n is not None and n == net and not own_blocks:
                continue
            i0, i1, j0, j1 = self._idx(r.x0 - d, r.x1 + d, r.y0 - d, r.y1 + d)
            if i0 < i1 and j0 < j1:
                b[i0:i1, j0:j1] = True
        for r, own in self.keepouts:
            g = 0.0 if net in own else h
            i0, i1, j0, j1 = self._idx(r.x0 - g, r.x1 + g, r.y0 - g, r.y1 + g)
            if i0 < i1 and j0 < j1:
                b[i0:i1, j0:j1] = True
        # the wire stays inside the routing area
        k = int(math.ceil(h / self.pitch - 1e-9))
        if k > 0 and border:
            b[:k, :] = b[-k:, :] = True
            b[:, :k] = b[:, -k:] = True
        return b

    def point(self, i, j):
        return (round(self.x0 + i * self.pitch, 6), round(self.y0 + j * self.pitch, 6))

    def term_points(self, t: Term, grow: float = 0.0):
        r = t.rect.grow(grow)
        i0, i1, j0, j1 = self._idx(r.x0 - 1e-6, r.x1 + 1e-6, r.y0 - 1e-6, r.y1 + 1e-6)
        return [(i, j) for i in range(i0, i1) for j in range(j0, j1)]

    # --- search -----------------------------------------------------------------------
    def route(self, net: str, terms: list, layers, width: float, layer_cost=None,
              via_cost: float = 6.0, bend_cost: float = 2.0, via_side: float | None = None,
              region_cost=None, isolate: tuple = ()) -> NetRoute:
        """isolate: layers on which the net's own existing metal is an obstacle too (a gate
        net kept off TopMetal1 plates below TopMetal2: antenna)."""
        layers = list(layers)
        L = len(layers)
        h = width / 2
        vs = max(width, via_side or 0.0)
        lc = [(layer_cost or {}).get(m, 1.0) for m in layers]
        blk = [self.blocked(m, h, net, own_blocks=m in isolate) for m in layers]
        vblk = np.ones((self.nx, self.ny), dtype=bool)
        if L > 1:
            vb = [self.blocked(m, vs / 2, net, own_blocks=m in isolate) for m in layers]
            for lo, hi in zip(vb, vb[1:]):
                pass
            vblk = np.logical_or.reduce(vb)
            # cuts: a new via's cuts keep the cut space from every existing cut (any net)
            for lo, hi in zip(layers, layers[1:]):
                for cut in self._cuts(lo, hi):
                    cr = tech.cut_rules(cut)
                    d = cr["space"] + self.margin + max(0.0, vs / 2 - max(cr["enc_above"] + cr["enc_below"]) / 1)
                    d = cr["space"] + self.margin + vs / 2
                    for r, n in self.obst.get(cut, []):
                        i0, i1, j0, j1 = self._idx(r.x0 - d, r.x1 + d, r.y0 - d, r.y1 + d)
                        if i0 < i1 and j0 < j1:
                            vblk[i0:i1, j0:j1] = True
        extra = np.zeros((L, self.nx, self.ny), dtype=np.float32)
        for li, m in enumerate(layers):
            for r, c in (region_cost or {}).get(m, []):
                i0, i1, j0, j1 = self._idx(r.x0, r.x1, r.y0, r.y1)
                if i0 < i1 and j0 < j1:
                    extra[li, i0:i1, j0:j1] += c
        # terminal point sets
        tsets = []
        for t in terms:
            if t.layer not in layers:
                raise RouteError(f"{net}: terminal {t.name} on {t.layer}, not a routing layer {layers}")
            li = layers.index(t.layer)
            pts = [(li, i, j) for i, j in self.term_points(t) if not blk[li][i, j]]
            if t.hold:
                hb = [self.blocked(m, t.hold, net, border=False) for m in t.hold_layers]
                pts = [p for p in pts if not any(b[p[1], p[2]] for b in hb)]
            if not pts:
                raise RouteError(f"{net}: terminal {t.name} ({t.layer} {t.rect}) has no free grid "
                                 "point (blocked by other metal or a keep-out)")
            tsets.append(pts)
        res = NetRoute(net, width)
        tree = set(tsets[0])
        tree_names = [terms[0].name]
        res.end_points[terms[0].name] = tsets[0][0]
        left = list(range(1, len(terms)))
        while left:
            targets = {p: k for k in left for p in tsets[k]}
            path = None
            for grow in (WINDOW, 4 * WINDOW, None):
                path = self._search(tree, targets, blk, vblk, extra, lc, via_cost, grow)
                if path is not None:
                    break
            if path is None:
                raise RouteError(f"{net}: no path from {tree_names} to "
                                 f"{[terms[k].name for k in left]} (congested or enclosed)")
            path = self._straighten(path, blk)
            k = targets[path[-1]]
            conn = self._connection(path, layers, width, vs)
            conn.to, conn.frm = terms[k].name, "+".join(tree_names)
            res.connections.append(conn)
            res.end_points[terms[k].name] = path[-1]
            if len(res.connections) == 1:
                res.end_points[terms[0].name] = path[0]
                if not terms[0].whole:
                    tree = set()
            tree.update(path)
            if terms[k].whole:
                tree.update(tsets[k])
            tree_names.append(terms[k].name)
            left.remove(k)
        for name, (li, i, j) in list(res.end_points.items()):
            res.end_points[name] = (layers[li], *self.point(i, j))
        return res

    def _search(self, tree, targets, blk, vblk, extra, lc, via_cost, grow):
        """Cheapest path (scipy Dijkstra on the grid graph of a window around the tree and
        the targets, `grow` grid steps wider; None = the whole area) from any tree point to
        any target point; None if there is none in the window."""
        from scipy.sparse import coo_matrix
        from scipy.sparse.csgraph import dijkstra
        L = len(blk)
        pts = list(tree) + list(targets)
        if grow is None:
            i0, i1, j0, j1 = 0, self.nx, 0, self.ny
        else:
            g = int(grow / self.pitch)
            i0 = max(0, min(p[1] for p in pts) - g)
            i1 = min(self.nx, max(p[1] for p in pts) + g + 1)
            j0 = max(0, min(p[2] for p in pts) - g)
            j1 = min(self.ny, max(p[2] for p in pts) + g + 1)
        W, H = i1 - i0, j1 - j0
        free = np.stack([~b[i0:i1, j0:j1] for b in blk])
        ex = extra[:, i0:i1, j0:j1]
        idx = np.arange(L * W * H).reshape(L, W, H)
        rows, cols, wts = [], [], []
        for li in range(L):
            f, e, x = free[li], ex[li], idx[li]
            m = f[:-1, :] & f[1:, :]
            rows.append(x[:-1, :][m]); cols.append(x[1:, :][m])
            wts.append(lc[li] + (e[:-1, :][m] + e[1:, :][m]) / 2)
            m = f[:, :-1] & f[:, 1:]
            rows.append(x[:, :-1][m]); cols.append(x[:, 1:][m])
            wts.append(lc[li] + (e[:, :-1][m] + e[:, 1:][m]) / 2)
        if L > 1:
            vf = ~vblk[i0:i1, j0:j1]
            for li in range(L - 1):
                m = vf & free[li] & free[li + 1]
                rows.append(idx[li][m]); cols.append(idx[li + 1][m])
                wts.append(np.full(int(m.sum()), float(via_cost)))
        r = np.concatenate(rows); c = np.concatenate(cols); w = np.concatenate(wts)
        n = L * W * H
        G = coo_matrix((w, (r, c)), shape=(n, n)).tocsr()

        def loc(p):
            li, i, j = p
            if i0 <= i < i1 and j0 <= j < j1:
                return li * W * H + (i - i0) * H + (j - j0)
            return None
        src = [q for q in (loc(p) for p in tree) if q is not None]
        tgt = {q: p for p in targets if (q := loc(p)) is not None and p not in tree}
        if not src or not tgt:
            return None
        dist, pred, _ = dijkstra(G, directed=False, indices=np.array(sorted(set(src))),
                                 min_only=True, return_predecessors=True)
        tq = np.array(list(tgt))
        best = tq[np.argmin(dist[tq])]
        if not np.isfinite(dist[best]):
            return None
        path = []
        q = int(best)
        srcset = set(src)
        while True:
            li, rem = divmod(q, W * H)
            i, j = divmod(rem, H)
            path.append((li, i + i0, j + j0))
            if q in srcset:
                break
            q = int(pred[q])
            if q < 0:
                break
        path.reverse()
        return path

    def _straighten(self, path, blk):
        """Replace staircases by L-shapes where the L is free (same layer, no longer)."""
        out = [path[0]]
        k, n = 0, len(path)
        while k < n - 1:
            li = path[k][0]
            m_best, corner = k + 1, None
            m = k + 1
            while m < n and path[m][0] == li:
                m += 1
            for m2 in range(m - 1, k + 1, -1):
                a, b = path[k], path[m2]
                for cx, cy in ((b[1], a[2]), (a[1], b[2])):
                    if self._free_line(blk[li], a[1], a[2], cx, cy) and \
                            self._free_line(blk[li], cx, cy, b[1], b[2]):
                        m_best, corner = m2, (li, cx, cy)
                        break
                if corner is not None:
                    break
            if corner is not None and corner != path[k] and corner != path[m_best]:
                out.extend(self._line(path[k], corner)[1:])
                out.extend(self._line(corner, path[m_best])[1:])
            elif corner is not None:
                out.extend(self._line(path[k], path[m_best])[1:])
            else:
                out.append(path[k + 1])
            k = m_best
        return out

    @staticmethod
    def _free_line(b, i0, j0, i1, j1) -> bool:
        if i0 == i1:
            return not b[i0, min(j0, j1):max(j0, j1) + 1].any()
        if j0 == j1:
            return not b[min(i0, i1):max(i0, i1) + 1, j0].any()
        return False

    @staticmethod
    def _line(a, b):
        li, i0, j0 = a
        _, i1, j1 = b
        if i0 == i1:
            s = 1 if j1 >= j0 else -1
            return [(li, i0, j) for j in range(j0, j1 + s, s)]
        s = 1 if i1 >= i0 else -1
        return [(li, i, j0) for i in range(i0, i1 + s, s)]

    def _connection(self, path, layers, width, vs) -> Connection:
        c = Connection("", "")
        if len(path) == 1:
            li, i, j = path[0]
            p = self.point(i, j)
            c.segments.append((layers[li], p, p, width))
            return c
        start = path[0]
        prev = path[0]
        direction = None
        for cur in path[1:]:
            if cur[0] != prev[0]:
                # layer change: close the run, add a via stack
                c.segments.append((layers[start[0]], self.point(*start[1:]), self.point(*prev[1:]), width))
                lo, hi = sorted((layers[prev[0]], layers[cur[0]]), key=tech.METALS.index)
                c.vias.append((lo, hi, self.point(*cur[1:]), vs))
                start, direction = cur, None
            else:
                d = (cur[1] - prev[1], cur[2] - prev[2])
                if direction is not None and d != direction:
                    c.segments.append((layers[start[0]], self.point(*start[1:]), self.point(*prev[1:]), width))
                    start = prev
                direction = d
            prev = cur
        c.segments.append((layers[start[0]], self.point(*start[1:]), self.point(*prev[1:]), width))
        return c
