"""2-D finite-difference capacitance of line cross-sections in the kit's ITF stack.

An independent check of the closed forms in shuntpeak.spiral (turn-to-turn, line to
substrate, line over a metal plate): Laplace's equation ∇·(ε∇V) = 0 on a uniform grid
(spacing h) over a cross-section, ε per ITF layer (planar, as the ITF describes it), the
substrate surface z = 0 at 0 V, Neumann (no flux) on the far sides and the top, conductors as
fixed-potential rectangles.  The charge per unit length on conductor k is
Q'ₖ = ε0 Σ ε_face (Vₖ − V_neighbour) over the grid faces leaving it (5-point scheme, face
permittivity the mean of the two nodes), which gives the Maxwell capacitance matrix column
by column (one factorisation, one solve per conductor).

Units: µm in, F/m out.
"""
from __future__ import annotations

import numpy as np


def eps_of_z(z: np.ndarray) -> np.ndarray:
    """Relative permittivity at height z (µm) from the kit's ITF dielectrics."""
    from .inductance import itf
    diel = itf()["dielectrics"]
    out = np.full(z.shape, diel[-1][3] if diel else 1.0)
    for _, z0, z1, er in diel:
        out[(z >= z0) & (z < z1)] = er
    out[z >= diel[-1][2]] = 1.0
    return out


def conformal_eps(rects, z_base: float, ox: tuple, nit: tuple, er_ox: float = 4.1,
                  er_nit: float = 6.6):
    """A permittivity function eps(X, Z) for lines (rects, µm) whose passivation is
    conformal, as klayout-pex's stack and the process spec's cross-section describe it:
    below z_base the ITF's planar layers; above it an oxide and then a nitride layer, each
    given as (thickness over metal, thickness where there is no metal, thickness on the
    sidewall) in µm, air beyond.  Corners are square (a line's coating is its rectangle
    grown by the sidewall thickness sideways and by the top thickness upwards)."""
    def eps(X, Z):
        out = np.where(Z < z_base, eps_of_z(Z), 1.0)
        layers = ((nit, er_nit, ox), (ox, er_ox, None))   # nitride first, oxide over it
        for (top, flat, side), er, inner in layers:
            off_t = top + (inner[0] if inner else 0.0)
            off_f = flat + (inner[1] if inner else 0.0)
            off_s = side + (inner[2] if inner else 0.0)
            m = (Z >= z_base) & (Z < z_base + off_f)
            for x0, x1, z0, z1 in rects:
                m |= (X >= x0 - off_s) & (X <= x1 + off_s) & (Z >= z0) & (Z < z1 + off_t)
            out = np.where(m, er, out)
        return out
    return eps


def layer_z(layer: str) -> tuple:
    """(z0, z1) µm of a layer of the kit's ITF stack: a conductor's bottom and top; a via or
    contact (Via1, TopVia2, Cont, ContIntActiv) from the top of its FROM conductor to the
    bottom of its TO conductor.  `Cont` is the kit's ITF name of the contact on GatPoly;
    the contact on Activ (S/D) is `ContIntActiv`."""
    from .inductance import itf
    t = itf()
    cond = t["conductors"]
    if layer in cond:
        return cond[layer]["z"], cond[layer]["z"] + cond[layer]["t"]
    if layer in t["vias"]:
        v = t["vias"][layer]
        lo, hi = cond[v["from"]], cond[v["to"]]
        return lo["z"] + lo["t"], hi["z"]
    raise KeyError(f"{layer!r} is neither a conductor nor a via of the ITF stack "
                   f"({', '.join(list(cond) + list(t['vias']))})")


def capacitance(rects, x_span: float = 40.0, z_top: float = 30.0, h: float = 0.1,
                eps=None, drive=None) -> np.ndarray:
    """Maxwell capacitance matrix (F/m) of conductors given as (x0, x1, z0, z1) µm
    rectangles; row/column k is conductor k, the substrate (z = 0) is the reference.
    The domain is x ∈ [min x − x_span, max x + x_span], z ∈ [0, z_top]; `eps(X, Z)` gives
    the relative permittivity (default: the ITF's planar layers, eps_of_z).
    drive: the conductors whose columns are solved (default all; the other columns are
    left 0).  A conductor's edges lie on grid nodes (x0 … x1 inclusive), so the gap between
    two conductors is exact when their edges are multiples of h from the domain's left end
    (min x − x_span) and from z = 0.  Touching or overlapping rectangles are allowed (a
    later one owns the shared nodes); the charge one receives is then still its own, so
    pieces of one net (a contact under its wire) can be told apart."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import splu
    EPS0 = 8.8541878128e-12
    xs = [r[0] for r in rects] + [r[1] for r in rects]
    x = np.arange(min(xs) - x_span, max(xs) + x_span + h / 2, h)
    z = np.arange(0.0, z_top + h / 2, h)
    nx, nz = len(x), len(z)
    X, Z = np.meshgrid(x, z, indexing="ij")
    eps = eps(X, Z) if eps is not None else eps_of_z(Z)
    owner = np.full((nx, nz), -1)
    for k, (x0, x1, z0, z1) in enumerate(rects):
        owner[(X >= x0 - 1e-9) & (X <= x1 + 1e-9) & (Z >= z0 - 1e-9) & (Z <= z1 + 1e-9)] = k
    fixed = (owner >= 0) | (Z <= 1e-12)          # conductors and the substrate surface
    idx = -np.ones((nx, nz), int)
    free = ~fixed
    idx[free] = np.arange(free.sum())
    nf = int(free.sum())
    rows, cols, vals = [], [], []
    diag = np.zeros(nf)
    rhs = np.zeros((nf, len(rects)))
    # faces in x and z
    for (di, dj) in ((1, 0), (0, 1)):
        a = (slice(0, nx - di), slice(0, nz - dj))
        b = (slice(di, nx), slice(dj, nz))
        ef = 0.5 * (eps[a] + eps[b])
        ia, ib = idx[a], idx[b]
        oa, ob = owner[a], owner[b]
        fa, fb = fixed[a], fixed[b]
        # free–free
        m = (ia >= 0) & (ib >= 0)
        rows += [ia[m], ib[m]]
        cols += [ib[m], ia[m]]
        vals += [-ef[m], -ef[m]]
        np.add.at(diag, ia[m], ef[m])
        np.add.at(diag, ib[m], ef[m])
        # free–fixed
        for fr, fx, ofx, efm in ((ia, fb, ob, ef), (ib, fa, oa, ef)):
            m = (fr >= 0) & fx
            np.add.at(diag, fr[m], efm[m])
            for k in range(len(rects)):
                mk = m & (ofx == k)
                np.add.at(rhs[:, k], fr[mk], efm[mk])
    A = coo_matrix((np.concatenate(vals + [diag]),
                    (np.concatenate(rows + [np.arange(nf)]), np.concatenate(cols + [np.arange(nf)]))),
                   shape=(nf, nf)).tocsc()
    lu = splu(A)
    C = np.zeros((len(rects), len(rects)))
    # faces leaving a conductor: (its side, the other side, face permittivity, its index)
    faces = []
    for (di, dj) in ((1, 0), (0, 1)):
        a = (slice(0, nx - di), slice(0, nz - dj))
        b = (slice(di, nx), slice(dj, nz))
        ef = 0.5 * (eps[a] + eps[b])
        oa, ob = owner[a], owner[b]
        ia, ib = np.nonzero(oa != ob)
        pa = (ia, ib)
        pb = (ia + di, ib + dj)
        for own, here, there in ((oa[pa], pa, pb), (ob[pa], pb, pa)):
            m = own >= 0
            faces.append(((here[0][m], here[1][m]), (there[0][m], there[1][m]),
                          ef[pa][m], own[m]))
    for k in (range(len(rects)) if drive is None else drive):
        V = np.zeros((nx, nz))
        V[owner == k] = 1.0
        V[free] = lu.solve(rhs[:, k])
        # charge on each conductor j: faces from its nodes to non-members
        for here, there, ef, own in faces:
            C[:, k] += EPS0 * np.bincount(own, ef * (V[here] - V[there]), len(rects))
    return C
