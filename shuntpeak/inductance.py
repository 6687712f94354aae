"""Partial inductances of drawn conductors (Greenhouse), from the polygons of a GDS.

What it does, in order:

1. **Polygons → straight strips.**  The conductor polygons of each layer (read back from a
   GDS file, merged) are cut into straight strips by pairing *facing* edges: two antiparallel
   polygon edges, the second on the inner side of the first, whose projections overlap and
   between which no other edge lies, bound a strip of width = their distance.  A strip ends
   where both edges end (at a 45° or 90° corner the two ends are averaged, which puts the end
   exactly on the mitre line, so consecutive strips meet at one point) or, where only one edge
   ends (a T junction), at that end.  Ends of strips of the same polygon lying within 0.75 of
   the larger width of each other are one node (corners and T junctions).
2. **Vias and ports.**  Each cluster of vias (e.g. TopVia2) joins the strip (or node) of the
   layer below with that of the layer above at the cluster centre, through RPV/count (kit
   ITF).  Ports are points (the pin labels): the strip under a port is split there.
3. **Currents.**  A DC solve of the strip network (each strip w/(Rsh·l), vias RPV/N, port A at
   1 V, port B at 0) gives every strip's current and its direction, so signs need no
   knowledge of the drawing; branches that carry no current (stubs) drop out.  The same
   solve gives R_dc between the ports and the potential along every strip (used to weight
   inter-turn capacitance by energy).
4. **Greenhouse sum.**  L = Σᵢ Σⱼ cᵢ cⱼ Mᵢⱼ / I² over all strips, each split into filaments
   across its width (≤ `fil_w` µm wide, uniform current):
     - self partial inductance of a rectangular bar, length l, cross-section a × b
       (Greenhouse, IEEE Trans. PHP-10 (1974) eq. 2; Grover ch. 5):
       L = μ0 l/(2π) · [ln(2l/(a+b)) + 0.50049 + (a+b)/(3l)];
     - parallel filaments, any axial offset (Grover's formula for parallel filaments in its
       general form): M = μ0/(4π) [g(b1−a2) − g(a1−a2) − g(b1−b2) + g(a1−b2)],
       g(z) = z·asinh(z/d) − √(z²+d²), d the geometric mean distance of the two
       cross-sections (Greenhouse's series for side-by-side rectangles);
     - filaments at an angle (octagon sides, 45°/135°): Neumann's integral with the inner
       integral in closed form, M = μ0/(4π) cos θ ∫ [asinh((ℓ₂−a)/h) + asinh(a/h)] dx, the
       outer by Gauss–Legendre; perpendicular filaments contribute nothing.
   Mutual inductance between two conductors (e.g. two spirals, or a route and a spiral) is the
   same double sum between their strip sets, each with its own port currents.

Units: µm for geometry, H, Ω.  The layer stack (thickness, height of the bottom face,
sheet resistance, via resistance) is the kit's ITF (libs.tech/parasitics/itf/sg13g2_typ.itf):
a conductor sits at the bottom of the dielectric listed above it; heights are sums of
dielectric thicknesses below (TopMetal2 bottom 11.63 µm, TopMetal1 6.83–8.83 µm).

Limits: each polygon must be built of constant-width straight pieces (routes, spiral rings,
crossovers) – a pad wider than `wmax` is not a strip and is skipped (its inductance is
negligible, but its current path is then missing: the solve reports ports it cannot join).
Current is uniform over each filament; frequency effects are outside this module's DC
Greenhouse sum (see `shuntpeak.spiral` for the resistance model).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# GDS numbers of the conductor and via layers this module understands (kit layers_def.drc)
GDS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
       "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
       "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
       "TopVia1": (125, 0), "TopVia2": (133, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


# --- the kit's stack ---------------------------------------------------------------------
@lru_cache(maxsize=1)
def itf() -> dict:
    """The kit's ITF stack: {'conductors': {name: {t, z, rsh}}, 'dielectrics': [(name, z0,
    z1, er)] bottom-up, 'vias': {name: {from, to, rpv, area}}}, µm and Ω."""
    from . import pdk
    text = (pdk.kit_dir() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    items = []
    for m in re.finditer(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        kind, name, body = m.groups()
        get = lambda k: (float(x.group(1)) if (x := re.search(k + r"\s*=\s*([\d.]+)", body)) else None)
        items.append((kind, name, get("THICKNESS"), get("ER"), get("RPSQ")))
    # file order is top → bottom; walk bottom → top
    diel, cond = [], {}
    z = 0.0
    pending = []
    for kind, name, t, er, rsh in reversed(items):
        if kind == "DIELECTRIC":
            diel.append((name, z, z + t, er))
            for c in pending:           # a conductor sits at the bottom of the dielectric above it
                cond[c[0]] = {"t": c[1], "z": z, "rsh": c[2]}
            pending = []
            z += t
        else:
            pending.append((name, t, rsh))
    vias = {}
    for m in re.finditer(r"^\s*VIA\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        name, body = m.groups()
        vias[name] = {"from": re.search(r"FROM\s*=\s*(\w+)", body).group(1),
                      "to": re.search(r"TO\s*=\s*(\w+)", body).group(1),
                      "rpv": float(re.search(r"RPV\s*=\s*([\d.]+)", body).group(1)),
                      "area": float(re.search(r"AREA\s*=\s*([\d.]+)", body).group(1))}
    return {"conductors": cond, "dielectrics": diel, "vias": vias}


# --- geometry ------------------------------------------------------------------------------
@dataclass
class Strip:
    """A straight conductor piece: centre line p0 → p1 (µm), width w, on `layer`."""
    layer: str
    p0: np.ndarray
    p1: np.ndarray
    w: float
    poly: int = -1                 # index of the merged polygon it belongs to
    n0: int = -1                   # node ids (set by Network)
    n1: int = -1
    current: float = 0.0           # A per A of port current, positive p0 → p1
    v0: float = 0.0                # potential at p0, p1 (V per V between the ports)
    v1: float = 0.0

    @property
    def length(self) -> float:
        return float(np.hypot(*(self.p1 - self.p0)))

    @property
    def u(self) -> np.ndarray:
        d = self.p1 - self.p0
        return d / np.hypot(*d)

    def contains(self, p, slack: float = 1e-3) -> float | None:
        """Axial position of point p if it lies on this strip (within w/2), else None."""
        u = self.u
        r = np.asarray(p, float) - self.p0
        x = float(r @ u)
        y = abs(float(r[0] * u[1] - r[1] * u[0]))
        if -slack <= x <= self.length + slack and y <= self.w / 2 + slack:
            return min(max(x, 0.0), self.length)
        return None


def _signed_area(pts) -> float:
    x, y = pts[:, 0], pts[:, 1]
    return 0.5 * float(np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y))


def _seg_cross(a, b, c, d) -> bool:
    """Do open segments ab and cd properly intersect?"""
    def orient(p, q, r):
        return (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
    o1, o2, o3, o4 = orient(a, b, c), orient(a, b, d), orient(c, d, a), orient(c, d, b)
    return (o1 * o2 < -1e-12) and (o3 * o4 < -1e-12)


def polygon_strips(pts, layer: str, poly: int = -1, wmax: float = 40.0,
                   tol: float = 1e-4) -> list[Strip]:
    """Straight strips of one polygon by facing-edge pairing (see the module doc)."""
    P = np.asarray(pts, float)
    if _signed_area(P) < 0:
        P = P[::-1]
    Q = np.roll(P, -1, axis=0)
    keep = np.hypot(*(Q - P).T) > tol
    P, Q = P[keep], Q[keep]
    E = len(P)
    D = Q - P
    L = np.hypot(D[:, 0], D[:, 1])
    U = D / L[:, None]
    N = np.stack([-U[:, 1], U[:, 0]], axis=1)        # inward normal (CCW polygon)
    # slits: coincident antiparallel edges (a ring stored as one keyhole polygon)
    slit = np.zeros(E, bool)
    for i in range(E):
        for j in range(i + 1, E):
            if U[i] @ U[j] < -1 + 1e-9 and abs((P[j] - P[i]) @ N[i]) < tol:
                a1, b1 = P[i] @ U[i], Q[i] @ U[i]
                a2, b2 = Q[j] @ U[i], P[j] @ U[i]
                if min(b1, b2) - max(a1, a2) > tol:
                    slit[i] = slit[j] = True
    out = []
    for i in range(E):
        if slit[i]:
            continue
        for j in range(i + 1, E):
            if slit[j] or U[i] @ U[j] > -1 + 1e-9:
                continue
            d = float((P[j] - P[i]) @ N[i])
            if d <= tol or d > wmax:
                continue
            a1, b1 = float(P[i] @ U[i]), float(Q[i] @ U[i])
            a2, b2 = float(Q[j] @ U[i]), float(P[j] @ U[i])
            lo, hi = max(a1, a2), min(b1, b2)
            if hi - lo <= tol:
                continue
            # visibility: nothing between the two edges at the middle of the overlap
            c = 0.5 * (lo + hi)
            A = P[i] + (c - a1) * U[i]
            B = A + d * N[i]
            a_, b_ = A + 1e-6 * N[i], B - 1e-6 * N[i]
            if any(_seg_cross(a_, b_, P[k], Q[k]) for k in range(E) if k not in (i, j)):
                continue
            # ends: mitre (both edges end within one width of each other) → average
            s0 = 0.5 * (a1 + a2) if abs(a1 - a2) <= d * 1.01 + tol else lo
            s1 = 0.5 * (b1 + b2) if abs(b1 - b2) <= d * 1.01 + tol else hi
            base = P[i] - a1 * U[i] + 0.5 * d * N[i]
            out.append(Strip(layer, base + s0 * U[i], base + s1 * U[i], d, poly))
    return out


@dataclass
class Conductors:
    """Merged polygons per layer, via squares, and text labels, from a GDS."""
    polys: dict                     # layer -> [np.ndarray (k, 2)]
    vias: dict                      # via layer -> [np.ndarray (k, 2)]
    labels: list                    # [(text, layer, (x, y))]

    @classmethod
    def from_gds(cls, path, cell: str | None = None, layers=("TopMetal1", "TopMetal2"),
                 via_layers=("TopVia2",)):
        import gdstk
        lib = gdstk.read_gds(str(path))
        tops = lib.top_level()
        top = next(c for c in lib.cells if c.name == cell) if cell else tops[0]
        polys = top.get_polygons(depth=None)
        labels_raw = top.get_labels(depth=None)
        out, vias = {}, {}
        for lay in layers:
            l, dt = GDS[lay]
            sel = [p for p in polys if (p.layer, p.datatype) == (l, dt)]
            merged = gdstk.boolean(sel, [], "or", precision=1e-4) if sel else []
            out[lay] = [np.array(p.points) for p in merged]
        for lay in via_layers:
            l, dt = GDS[lay]
            vias[lay] = [np.array(p.points) for p in polys if (p.layer, p.datatype) == (l, dt)]
        labels = []
        inv = {v: k for k, v in TEXT.items()}
        for lb in labels_raw:
            key = (lb.layer, lb.texttype)
            if key in inv:
                labels.append((lb.text, inv[key], tuple(lb.origin)))
        return cls(out, vias, labels)

    def port(self, text: str, layer: str = "TopMetal2") -> tuple:
        for t, lay, xy in self.labels:
            if t == text and lay == layer:
                return (layer, xy)
        raise KeyError(f"no label {text!r} on {layer}")


class NetworkError(ValueError):
    pass


class Network:
    """The strips of a conductor between two ports, with DC currents and potentials.

    Network(conductors, port_a=(layer, (x, y)), port_b=(layer, (x, y)))."""

    def __init__(self, cond: Conductors, port_a, port_b, wmax: float = 40.0):
        st = itf()
        self.cond = cond
        self.strips: list[Strip] = []
        self.poly_of = {}
        pid = 0
        for lay, plist in cond.polys.items():
            for pts in plist:
                self.strips += polygon_strips(pts, lay, pid, wmax)
                self.poly_of[pid] = (lay, pts)
                pid += 1
        if not self.strips:
            raise NetworkError("no strips found")
        # nodes from strip ends: single-linkage clusters within 0.75·max(w) on the same polygon
        ends = [(k, e) for k in range(len(self.strips)) for e in (0, 1)]
        parent = list(range(len(ends)))

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        pos = np.array([self.strips[k].p0 if e == 0 else self.strips[k].p1 for k, e in ends])
        for a in range(len(ends)):
            sa = self.strips[ends[a][0]]
            for b in range(a + 1, len(ends)):
                sb = self.strips[ends[b][0]]
                if sa.poly != sb.poly or ends[a][0] == ends[b][0]:
                    continue
                if np.hypot(*(pos[a] - pos[b])) <= 0.75 * max(sa.w, sb.w):
                    parent[find(a)] = find(b)
        roots = {}
        self.node_xy = []
        self.node_layer = []
        for a, (k, e) in enumerate(ends):
            r = find(a)
            if r not in roots:
                roots[r] = len(self.node_xy)
                self.node_xy.append([])
                self.node_layer.append(self.strips[k].layer)
            self.node_xy[roots[r]].append(pos[a])
            if e == 0:
                self.strips[k].n0 = roots[r]
            else:
                self.strips[k].n1 = roots[r]
        self.node_xy = [np.mean(v, axis=0) for v in self.node_xy]
        self.resistors = []            # (n_a, n_b, R) for vias
        for vlay, squares in cond.vias.items():
            vinfo = st["vias"][vlay]
            for centre, count in _via_clusters(squares):
                na = self._node_at(vinfo["from"], centre)
                nb = self._node_at(vinfo["to"], centre)
                if na is not None and nb is not None:
                    self.resistors.append((na, nb, vinfo["rpv"] / count))
        self.port_nodes = []
        for lay, xy in (port_a, port_b):
            n = self._node_at(lay, xy)
            if n is None:
                raise NetworkError(f"port at {xy} on {lay} is not on a strip")
            self.port_nodes.append(n)
        self._solve()

    # -- construction helpers
    def _node_at(self, layer, xy):
        """A node at point xy on `layer`: split the strip under it, or the nearest node of
        the polygon that contains it."""
        xy = np.asarray(xy, float)
        for k, s in enumerate(self.strips):
            if s.layer != layer:
                continue
            x = s.contains(xy)
            if x is None:
                continue
            if x <= 1e-3:
                return s.n0
            if x >= s.length - 1e-3:
                return s.n1
            pm = s.p0 + x * s.u
            nid = len(self.node_xy)
            self.node_xy.append(pm)
            self.node_layer.append(layer)
            tail = Strip(layer, pm.copy(), s.p1.copy(), s.w, s.poly, nid, s.n1)
            s.p1, s.n1 = pm.copy(), nid
            self.strips.append(tail)
            return nid
        import gdstk
        for pid, (lay, pts) in self.poly_of.items():
            if lay == layer and gdstk.inside([tuple(xy)], [gdstk.Polygon(pts)])[0]:
                cand = [(np.hypot(*(self.node_xy[n] - xy)), n) for s in self.strips
                        if s.poly == pid for n in (s.n0, s.n1)]
                if cand:
                    return min(cand)[1]
        return None

    def _solve(self):
        st = itf()["conductors"]
        nn = len(self.node_xy)
        branches = []                  # (a, b, G, strip index or None)
        for k, s in enumerate(self.strips):
            if s.n0 != s.n1 and s.length > 0:
                branches.append((s.n0, s.n1, s.w / (st[s.layer]["rsh"] * s.length), k))
        for a, b, r in self.resistors:
            branches.append((a, b, 1.0 / max(r, 1e-9), None))
        # connected component of port A
        adj = {i: set() for i in range(nn)}
        for a, b, _, _ in branches:
            adj[a].add(b)
            adj[b].add(a)
        pa, pb = self.port_nodes
        seen, stack = {pa}, [pa]
        while stack:
            for m in adj[stack.pop()]:
                if m not in seen:
                    seen.add(m)
                    stack.append(m)
        if pb not in seen:
            raise NetworkError("the two ports are not connected through the strips and vias")
        idx = {n: i for i, n in enumerate(sorted(seen))}
        G = np.zeros((len(idx), len(idx)))
        for a, b, g, _ in branches:
            if a in idx and b in idx:
                i, j = idx[a], idx[b]
                G[i, i] += g
                G[j, j] += g
                G[i, j] -= g
                G[j, i] -= g
        free = [n for n in idx if n not in (pa, pb)]
        fi = [idx[n] for n in free]
        rhs = -G[np.ix_(fi, [idx[pa]])][:, 0] * 1.0
        V = np.zeros(nn)
        V[pa] = 1.0
        if fi:
            # sparse LU: a dense LAPACK solve spins up every BLAS thread of a shared machine
            from scipy.sparse import csc_matrix
            from scipy.sparse.linalg import spsolve
            V[free] = spsolve(csc_matrix(G[np.ix_(fi, fi)]), rhs)
        self.V = V
        i_port = float(G[idx[pa]] @ np.array([V[n] for n in sorted(seen)]))
        self.R_dc = 1.0 / i_port
        for a, b, g, k in branches:
            if k is None:
                continue
            s = self.strips[k]
            s.v0, s.v1 = V[a], V[b]
            s.current = g * (V[a] - V[b]) / i_port if (a in idx) else 0.0

    # -- results
    def active(self, floor: float = 1e-6) -> list[Strip]:
        return [s for s in self.strips if abs(s.current) > floor]

    def length(self, layer: str | None = None) -> float:
        """Length of current-carrying strip centre lines (µm)."""
        return sum(s.length for s in self.active() if layer in (None, s.layer))

    def inductance(self, fil_w: float = 2.0, order: int = 24) -> float:
        """Greenhouse partial-inductance sum between the ports (H, DC current distribution)."""
        f = filaments(self.active(), fil_w)
        return float(f.c @ mutual_matrix(f, f, order) @ f.c)

    def mutual(self, other: "Network", fil_w: float = 2.0, order: int = 24) -> float:
        """Mutual inductance with another network (H), both with 1 A at their ports."""
        a, b = filaments(self.active(), fil_w), filaments(other.active(), fil_w)
        return float(a.c @ mutual_matrix(a, b, order, same=False) @ b.c)


    def inductive_potentials(self, fil_w: float = 2.0, order: int = 24) -> np.ndarray:
        """Node potentials (V_A = 1, V_B = 0) when the drop across each strip is its partial
        inductive drop Σⱼ Mₖⱼ Iⱼ (the voltage distribution along a winding well below its
        self-resonance, vias and resistance neglected); sets each strip's v0, v1 to it."""
        act = [s for s in self.strips if abs(s.current) > 1e-9 and s.n0 != s.n1]
        f = filaments(act, fil_w)
        Mc = mutual_matrix(f, f, order) @ f.c
        drop = np.zeros(len(act))
        np.add.at(drop, f.owner, f.c * Mc)
        drop = drop / np.array([s.current for s in act])      # V per unit port current
        nn = len(self.node_xy)
        rows, rhs = [], []
        for k, s in enumerate(act):
            r = np.zeros(nn)
            r[s.n0], r[s.n1] = 1.0, -1.0
            rows.append(r)
            rhs.append(drop[k])
        for a, b, _ in self.resistors:
            r = np.zeros(nn)
            r[a], r[b] = 1.0, -1.0
            rows.append(r)
            rhs.append(0.0)
        pb = self.port_nodes[1]
        r = np.zeros(nn)
        r[pb] = 1.0
        rows.append(r)
        rhs.append(0.0)
        A = np.array(rows)
        used = np.where(np.abs(A).sum(axis=0) > 0)[0]
        with _one_blas_thread():
            sol = np.linalg.lstsq(A[:, used], np.array(rhs), rcond=None)[0]
        V = np.full(nn, np.nan)
        V[used] = sol
        V = V / V[self.port_nodes[0]]
        # strips off the current path (stubs) sit at the potential of the node they hang on
        for s in self.strips:
            a, b = V[s.n0], V[s.n1]
            if np.isnan(a) and np.isnan(b):
                a = b = 0.0
            s.v0, s.v1 = (b if np.isnan(a) else a), (a if np.isnan(b) else b)
        self.V_ind = V
        return V

    def impedance(self, freqs, m_w: int = 8, t_split: int = 4, order: int = 16,
                  losses: bool = False):
        """Port impedance Z(f) (Ω) by a partial-element (PEEC, FastHenry-like) solve: every
        strip split into m_w × t_split filaments, cosine-graded (thin at the faces and
        edges, where the current goes), each with
        its DC resistance and the full partial-inductance matrix, vias as resistors, and the
        filament currents left free to redistribute (skin effect across the thickness,
        crowding and proximity across the width, between turns).  No capacitance: this is the
        series impedance the lumped model's R(f) and L are checked against.
        With losses=True, also returns per frequency the dissipation of each active strip
        (W per A² of port current) and the list of those strips."""
        cond = itf()["conductors"]
        act = [s for s in self.strips if abs(s.current) > 1e-9 and s.n0 != s.n1]
        f = filaments(act, t_split=t_split, graded=True, m_w=m_w)
        owner = f.owner
        rho = np.array([cond[act[k].layer]["rsh"] * cond[act[k].layer]["t"] * 1e-6 for k in owner])
        Rf = rho * f.l / (f.a * f.b)
        M = mutual_matrix(f, f, order)
        nodes = sorted({n for s in act for n in (s.n0, s.n1)} |
                       {n for a, b, _ in self.resistors for n in (a, b)})
        pa, pb = self.port_nodes
        idx = {n: i for i, n in enumerate(n for n in nodes if n != pb)}
        nb_f = len(f.l)
        vias = [(a, b, r) for a, b, r in self.resistors if a in idx or b in idx or pb in (a, b)]
        A = np.zeros((len(idx), nb_f + len(vias)))
        for k in range(nb_f):
            s = act[owner[k]]
            if s.n0 in idx:
                A[idx[s.n0], k] += 1
            if s.n1 in idx:
                A[idx[s.n1], k] -= 1
        for m, (a, b, r) in enumerate(vias):
            if a in idx:
                A[idx[a], nb_f + m] += 1
            if b in idx:
                A[idx[b], nb_f + m] -= 1
        J = np.zeros(len(idx))
        J[idx[pa]] = 1.0
        out, loss = [], []
        with _one_blas_thread():
            for fr in np.atleast_1d(freqs):
                w = 2 * math.pi * fr
                Z = np.zeros((nb_f + len(vias),) * 2, complex)
                Z[:nb_f, :nb_f] = 1j * w * M
                Z[np.arange(nb_f), np.arange(nb_f)] += Rf
                for m, (_, _, r) in enumerate(vias):
                    Z[nb_f + m, nb_f + m] = r
                X = np.linalg.solve(Z, A.T.astype(complex))          # Z⁻¹ Aᵀ
                V = np.linalg.solve(A @ X, J.astype(complex))        # (A Z⁻¹ Aᵀ) V = J
                out.append(V[idx[pa]])
                if losses:
                    I = X @ V
                    p = Rf * np.abs(I[:nb_f]) ** 2
                    loss.append(np.bincount(owner, weights=p, minlength=len(act)))
        if losses:
            return np.array(out), np.array(loss), act
        return np.array(out)


class _one_blas_thread:
    """Run dense LAPACK with one BLAS thread (a shared machine's busy cores make threaded
    OpenBLAS solves of a few hundred unknowns take seconds)."""
    def __enter__(self):
        import ctypes
        self.fn = self.get = None
        try:
            maps = open("/proc/self/maps").read()
            libs = set(re.findall(r"\S*openblas\S*\.so\S*", maps))
            for path in libs:
                lib = ctypes.CDLL(path)
                for name in ("scipy_openblas_set_num_threads64_", "openblas_set_num_threads64_",
                             "openblas_set_num_threads"):
                    if hasattr(lib, name):
                        self.fn = getattr(lib, name)
                        g = name.replace("set", "get")
                        self.get = getattr(lib, g) if hasattr(lib, g) else None
                        break
        except OSError:
            pass
        self.before = self.get() if self.get else None
        if self.fn:
            self.fn(1)
        return self

    def __exit__(self, *exc):
        if self.fn and self.before:
            self.fn(self.before)


# --- geometry of capacitive neighbours -------------------------------------------------------
def _mean_sq(a0, a1, b0, b1):
    """Mean of (a(x) − b(x))² over an interval where a and b are linear from a0→a1, b0→b1."""
    d0, d1 = a0 - b0, a1 - b1
    return (d0 * d0 + d0 * d1 + d1 * d1) / 3.0


def side_neighbours(strips, layer: str, gmax: float):
    """Facing pairs of parallel strips on `layer`: for each strip and each side, the nearest
    parallel strips (edge gap 0 < g ≤ gmax) whose projections overlap.  Returns a list of
    dicts {i, j, gap, overlap (µm), msq (mean of (vᵢ − vⱼ)² over the overlap), both_i,
    both_j (True when that strip has a neighbour on its other side as well)}, each pair once."""
    idx = [k for k, s in enumerate(strips) if s.layer == layer and s.length > 1e-6]
    found = {}
    sides = {k: set() for k in idx}
    for i in idx:
        a = strips[i]
        u = a.u
        nrm = np.array([-u[1], u[0]])
        best = {+1: [], -1: []}
        for j in idx:
            if j == i:
                continue
            b = strips[j]
            if abs(abs(float(u @ b.u)) - 1) > 1e-6:
                continue
            off = float((b.p0 - a.p0) @ nrm)
            gap = abs(off) - 0.5 * (a.w + b.w)
            if gap <= 1e-6 or gap > gmax:
                continue
            x0, x1 = sorted((float((b.p0 - a.p0) @ u), float((b.p1 - a.p0) @ u)))
            lo, hi = max(0.0, x0), min(a.length, x1)
            if hi - lo <= 1e-6:
                continue
            side = 1 if off > 0 else -1
            best[side].append((gap, j, lo, hi))
        for side, cand in best.items():
            if not cand:
                continue
            g0 = min(c[0] for c in cand)
            for gap, j, lo, hi in cand:
                if gap > g0 + 1e-3:
                    continue
                sides[i].add(side)
                key = (min(i, j), max(i, j))
                if key in found:
                    continue
                b = strips[j]
                # potentials of both strips at the overlap ends (linear along each strip)
                def v_at(st, x_abs):
                    t = float((x_abs - st.p0) @ st.u) / st.length
                    return st.v0 + (st.v1 - st.v0) * min(max(t, 0.0), 1.0)
                pa0, pa1 = a.p0 + lo * u, a.p0 + hi * u
                msq = _mean_sq(v_at(a, pa0), v_at(a, pa1), v_at(b, pa0), v_at(b, pa1))
                found[key] = {"i": i, "j": j, "gap": gap, "overlap": hi - lo, "msq": msq}
    for d in found.values():
        d["both_i"] = len(sides[d["i"]]) == 2
        d["both_j"] = len(sides[d["j"]]) == 2
    return list(found.values())


def _clip(p0, p1, poly):
    """Length of segment p0p1 inside convex polygon poly (CCW)."""
    t0, t1 = 0.0, 1.0
    d = p1 - p0
    n = len(poly)
    for k in range(n):
        a, b = poly[k], poly[(k + 1) % n]
        e = b - a
        nin = np.array([-e[1], e[0]])            # inward normal for CCW
        num = float((p0 - a) @ nin)
        den = float(d @ nin)
        if abs(den) < 1e-15:
            if num < 0:
                return 0.0
            continue
        t = -num / den
        if den > 0:
            t0 = max(t0, t)
        else:
            t1 = min(t1, t)
        if t0 >= t1:
            return 0.0
    return (t1 - t0) * float(np.hypot(*d))


def _rect(st):
    u = st.u
    n = np.array([-u[1], u[0]]) * st.w / 2
    return np.array([st.p0 - n, st.p1 - n, st.p1 + n, st.p0 + n])


def crossings(strips, lower: str, upper: str):
    """Overlaps of strips on layer `lower` with strips on layer `upper` (plan view): area
    (µm²), the length of the upper strip's long edges over the lower strip (p_up), of the
    lower strip's long edges under the upper one (p_low), and the mean square potential
    difference at the overlap centre."""
    import gdstk
    lo_idx = [k for k, s in enumerate(strips) if s.layer == lower and s.length > 1e-6]
    up_idx = [k for k, s in enumerate(strips) if s.layer == upper and s.length > 1e-6]
    out = []
    for i in lo_idx:
        ri = _rect(strips[i])
        for j in up_idx:
            rj = _rect(strips[j])
            if (ri[:, 0].max() <= rj[:, 0].min() or rj[:, 0].max() <= ri[:, 0].min() or
                    ri[:, 1].max() <= rj[:, 1].min() or rj[:, 1].max() <= ri[:, 1].min()):
                continue
            inter = gdstk.boolean(gdstk.Polygon(ri), gdstk.Polygon(rj), "and", precision=1e-5)
            area = sum(p.area() for p in inter)
            if area <= 1e-6:
                continue
            c = np.mean(np.vstack([p.points for p in inter]), axis=0)

            def v_at(st):
                t = float((c - st.p0) @ st.u) / st.length
                return st.v0 + (st.v1 - st.v0) * min(max(t, 0.0), 1.0)
            p_up = _clip(rj[0], rj[1], ri) + _clip(rj[2], rj[3], ri)
            p_low = _clip(ri[0], ri[1], rj) + _clip(ri[2], ri[3], rj)
            out.append({"i": i, "j": j, "area": area, "p_up": p_up, "p_low": p_low,
                        "msq": (v_at(strips[i]) - v_at(strips[j])) ** 2})
    return out


def _via_clusters(squares, reach: float = 2.5):
    """Group via squares whose centres are within `reach` µm; (centre, count) per group."""
    if not squares:
        return []
    c = np.array([np.mean(s, axis=0) for s in squares])
    parent = list(range(len(c)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for i in range(len(c)):
        for j in range(i + 1, len(c)):
            if np.hypot(*(c[i] - c[j])) <= reach:
                parent[find(i)] = find(j)
    groups = {}
    for i in range(len(c)):
        groups.setdefault(find(i), []).append(c[i])
    return [(np.mean(g, axis=0), len(g)) for g in groups.values()]


# --- filaments and the partial-inductance matrix ------------------------------------------
@dataclass
class Filaments:
    S: np.ndarray        # (N, 3) start points, m
    U: np.ndarray        # (N, 3) unit directions
    l: np.ndarray        # (N,) lengths, m
    a: np.ndarray        # (N,) widths (in plane), m
    b: np.ndarray        # (N,) thicknesses, m
    c: np.ndarray        # (N,) current of each filament per A of port current (along U)
    n_perp: np.ndarray = field(default=None)   # (N, 3) in-plane normal


def _cuts(size: float, m: int, graded: bool) -> np.ndarray:
    """m+1 boundaries across [-size/2, size/2]; graded: cosine spacing (thin at the faces,
    where skin and crowding put the current)."""
    if not graded or m == 1:
        return np.linspace(-size / 2, size / 2, m + 1)
    return -size / 2 * np.cos(np.pi * np.arange(m + 1) / m)


def filaments(strips, fil_w: float = 2.0, t_split: int = 1, graded: bool = False,
              m_w: int | None = None) -> Filaments:
    """Each strip as side-by-side filaments (ceil(w/fil_w), or m_w) × t_split stacked, each
    carrying its share of the strip's current in proportion to its cross-section."""
    cond = itf()["conductors"]
    S, U, Lf, A, B, C, NP, OW = [], [], [], [], [], [], [], []
    for k, s in enumerate(strips):
        m = m_w or max(1, math.ceil(s.w / fil_w - 1e-9))
        t, z0 = cond[s.layer]["t"], cond[s.layer]["z"]
        u = np.array([*s.u, 0.0])
        nrm = np.array([-u[1], u[0], 0.0])
        cw, ct = _cuts(s.w, m, graded), _cuts(t, t_split, graded)
        for i in range(m):
            off, ai = 0.5 * (cw[i] + cw[i + 1]), cw[i + 1] - cw[i]
            for j in range(t_split):
                z, bj = z0 + t / 2 + 0.5 * (ct[j] + ct[j + 1]), ct[j + 1] - ct[j]
                p = np.array([*s.p0, z]) + off * nrm
                S.append(p * 1e-6)
                U.append(u)
                Lf.append(s.length * 1e-6)
                A.append(ai * 1e-6)
                B.append(bj * 1e-6)
                C.append(s.current * ai * bj / (s.w * t))
                NP.append(nrm)
                OW.append(k)
    f = Filaments(np.array(S), np.array(U), np.array(Lf), np.array(A), np.array(B),
                  np.array(C), np.array(NP))
    f.owner = np.array(OW)
    return f


def self_L(l, a, b):
    """Greenhouse/Grover partial self inductance of a rectangular bar (SI)."""
    l = np.asarray(l, float)
    ab = np.asarray(a, float) + np.asarray(b, float)
    return MU0 * l / (2 * math.pi) * (np.log(2 * l / ab) + 0.50049 + ab / (3 * l))


_GMD_CACHE: dict = {}


def gmd_rect(a1, b1, a2, b2, dx, dz, order: int = 10):
    """Geometric mean distance between two parallel rectangular cross-sections a1×b1 and
    a2×b2 (width along x, thickness along z) whose centres are (dx, dz) apart:
    ln GMD = (1/A1A2) ∬ ln|r1 − r2|, by Gauss–Legendre (order² points per rectangle; for
    coincident rectangles the known 0.2235(a+b) of a rectangle with itself)."""
    keys = np.round(np.stack([a1, b1, a2, b2, dx, dz], axis=1) * 1e10).astype(np.int64)
    out = np.empty(len(keys))
    x, w = np.polynomial.legendre.leggauss(order)
    x, w = 0.5 * x, 0.5 * w
    W = np.outer(w, w).ravel()
    for k, key in enumerate(map(tuple, keys)):
        g = _GMD_CACHE.get(key)
        if g is None:
            A1, B1, A2, B2, DX, DZ = (v * 1e-10 for v in key)
            if abs(DX) < 1e-12 and abs(DZ) < 1e-12 and abs(A1 - A2) < 1e-12 and abs(B1 - B2) < 1e-12:
                g = 0.22313 * (A1 + B1)
            else:
                X1, Z1 = np.meshgrid(x * A1, x * B1, indexing="ij")
                X2, Z2 = np.meshgrid(DX + x * A2, DZ + x * B2, indexing="ij")
                r = np.hypot(X1.ravel()[:, None] - X2.ravel()[None, :],
                             Z1.ravel()[:, None] - Z2.ravel()[None, :])
                r = np.maximum(r, 1e-3 * min(A1, B1, A2, B2))
                g = float(np.exp(W @ np.log(r) @ W))
            _GMD_CACHE[key] = g
        out[k] = g
    return out


def _g(z, d):
    return z * np.arcsinh(z / d) - np.sqrt(z * z + d * d)


def mutual_parallel(l1, l2, p, d):
    """Mutual inductance (SI) of two parallel filaments on lines a distance d apart: the first
    on [0, l1], the second on [p, p + l2] (same direction)."""
    a1, b1, a2, b2 = 0.0, l1, p, p + l2
    return MU0 / (4 * math.pi) * (_g(b1 - a2, d) - _g(a1 - a2, d) - _g(b1 - b2, d) + _g(a1 - b2, d))


def mutual_matrix(f1: Filaments, f2: Filaments, order: int = 24, same: bool = True) -> np.ndarray:
    """Partial inductance matrix M[i, j] between filaments of f1 and f2 (H), signs from the
    filament directions (current of each filament along its U)."""
    n1, n2 = len(f1.l), len(f2.l)
    M = np.zeros((n1, n2))
    I, J = np.meshgrid(np.arange(n1), np.arange(n2), indexing="ij")
    I, J = I.ravel(), J.ravel()
    if same:
        sel = I < J
        I, J = I[sel], J[sel]
    cos = np.einsum("ij,ij->i", f1.U[I], f2.U[J])
    par = np.abs(cos) > 1 - 1e-9
    inc = (~par) & (np.abs(cos) > 1e-9)
    # parallel pairs
    if par.any():
        i, j, cs = I[par], J[par], np.sign(cos[par])
        u = f1.U[i]
        r = f2.S[j] - f1.S[i]
        p = np.einsum("ij,ij->i", r, u)
        perp = r - p[:, None] * u
        d = np.linalg.norm(perp, axis=1)
        # second filament's interval along u
        a2 = np.where(cs > 0, p, p - f2.l[j])
        # geometric mean distance of the two cross-sections (exact, by quadrature, when
        # they are within three sizes of each other; the centre distance beyond)
        d_eff = d.copy()
        near = d < 3 * np.maximum(np.maximum(f1.a[i], f1.b[i]), np.maximum(f2.a[j], f2.b[j]))
        if near.any():
            nrm = f1.n_perp[i[near]]
            dxy = np.einsum("ij,ij->i", perp[near], nrm)
            d_eff[near] = gmd_rect(f1.a[i[near]], f1.b[i[near]], f2.a[j[near]], f2.b[j[near]],
                                   dxy, perp[near][:, 2])
        M[i, j] = cs * mutual_parallel(f1.l[i], f2.l[j], a2, d_eff)
    # inclined pairs: Neumann integral, inner in closed form, outer Gauss–Legendre
    if inc.any():
        i, j = I[inc], J[inc]
        x, wq = np.polynomial.legendre.leggauss(order)
        x = 0.5 * (x + 1)
        wq = 0.5 * wq
        floor = 0.2235 * 0.5 * (f1.a[i] + f1.b[i] + f2.a[j] + f2.b[j])
        acc = np.zeros(len(i))
        for xk, wk in zip(x, wq):
            P = f1.S[i] + (xk * f1.l[i])[:, None] * f1.U[i]
            r = P - f2.S[j]
            a = np.einsum("ij,ij->i", r, f2.U[j])
            h = np.linalg.norm(r - a[:, None] * f2.U[j], axis=1)
            h = np.maximum(h, floor)
            acc += wk * (np.arcsinh((f2.l[j] - a) / h) + np.arcsinh(a / h))
        M[i, j] = MU0 / (4 * math.pi) * cos[inc] * acc * f1.l[i]
    if same:
        M = M + M.T
        M[np.diag_indices(n1)] = self_L(f1.l, f1.a, f1.b)
    return M


# --- convenience ---------------------------------------------------------------------------
def network_from_gds(path, port_a: str, port_b: str, cell: str | None = None,
                     layers=("TopMetal1", "TopMetal2"), via_layers=("TopVia2",),
                     port_layer: str = "TopMetal2", wmax: float = 40.0) -> Network:
    """The conductor between two labelled ports of a GDS cell (labels on <layer>.text)."""
    c = Conductors.from_gds(path, cell, layers, via_layers)
    return Network(c, c.port(port_a, port_layer), c.port(port_b, port_layer), wmax)


def spiral_network(sp, out_dir=None, wmax: float | None = None) -> Network:
    """Draw spiral `sp` with our generator, write its GDS, read the polygons back and build
    the LA–LB network."""
    from .layout import spiral as SL
    from .spice import BUILD
    out_dir = Path(out_dir or BUILD / "inductance")
    out_dir.mkdir(parents=True, exist_ok=True)
    sl = SL.draw(sp)
    name = f"sp_n{sp.n}_w{sp.w:g}_s{sp.s:g}_d{sp.d:g}".replace(".", "p")
    gds = out_dir / f"{name}.gds"
    SL.library(sl.cell).write_gds(str(gds))
    net = network_from_gds(gds, "LA", "LB", wmax=wmax or (sp.w * 1.5 + 1.0))
    # the strips must cover the winding (a ring whose hole is not much wider than its width
    # is a blob, not a strip: its inner sides are too short to pair with the outer ones)
    if net.length() < 0.93 * sp.length:
        raise NetworkError(f"{sp.name}: strips cover {net.length():.0f} µm of the "
                           f"{sp.length:.0f} µm winding (inner diameter {sp.d} µm too small "
                           f"for strips {sp.w} µm wide; needs about d ≥ 2w)")
    return net
