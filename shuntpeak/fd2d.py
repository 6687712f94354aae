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


def capacitance(rects, x_span: float = 40.0, z_top: float = 30.0, h: float = 0.1,
                eps=None) -> np.ndarray:
    """Maxwell capacitance matrix (F/m) of conductors given as (x0, x1, z0, z1) µm
    rectangles; row/column k is conductor k, the substrate (z = 0) is the reference.
    The domain is x ∈ [min x − x_span, max x + x_span], z ∈ [0, z_top]; `eps(X, Z)` gives
    the relative permittivity (default: the ITF's planar layers, eps_of_z)."""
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
    for k in range(len(rects)):
        V = np.zeros((nx, nz))
        V[owner == k] = 1.0
        V[free] = lu.solve(rhs[:, k])
        # charge on each conductor j: faces from its nodes to non-members
        for j in range(len(rects)):
            q = 0.0
            for (di, dj) in ((1, 0), (0, 1)):
                a = (slice(0, nx - di), slice(0, nz - dj))
                b = (slice(di, nx), slice(dj, nz))
                ef = 0.5 * (eps[a] + eps[b])
                oa, ob = owner[a], owner[b]
                m1 = (oa == j) & (ob != j)
                m2 = (ob == j) & (oa != j)
                q += np.sum(ef[m1] * (V[a][m1] - V[b][m1])) + np.sum(ef[m2] * (V[b][m2] - V[a][m2]))
            C[j, k] = EPS0 * q
    return C
