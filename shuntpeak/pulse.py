"""Gaussian-monocycle pulses for the pulse-detection bench (issue 13).

A Gaussian monocycle of order n is the n-th time derivative of g(t) = exp(-t²/(2τ²)):

    p_n(t) = dⁿg/dtⁿ = (-1/(τ√2))ⁿ · Hₙ(t/(τ√2)) · g(t)        (Hₙ physicists' Hermite)
    |Pₙ(f)|² ∝ f^(2n) · exp(-(2πfτ)²),  peak at f_p = √n / (2πτ)

The FCC indoor mask (EIRP, dBm/MHz): -41.3 below 0.96 GHz, -75.3 to 1.61, -53.3 to 1.99,
-51.3 to 3.1, -41.3 over 3.1-10.6, -51.3 above. The *shape* check puts the pulse train's PSD
peak on -41.3 dBm/MHz and asks that it stays under the mask at every frequency: a PSD rising
as f^(2n) below the band fits the 34 dB notch at 0.96-1.61 GHz only for n ≥ 5 (`fit()`;
the first derivative, 20 dB/decade, would have to be backed off by `backoff_db(1)` dB, so it
cannot fill the band). The bench uses the smallest order that fits, at the τ that puts the
most energy inside 3.1-10.6 GHz.

Everything the bench sends is from here: the pulse (`Monocycle`), on-off keying of a PRBS from
a fixed seed (`prbs`), the PWL text of the 50 Ω source (`pwl_lines`), the OOK train's average
PSD in dBm/MHz at 50 Ω (`Monocycle.psd_dbm_mhz`) and the largest amplitude the mask allows at a
data rate (`Monocycle.max_amplitude`). The bench's noise is written by
shuntpeak/blocks/system/bench.py (seeded PWL samples).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from numpy.polynomial import hermite

BAND = (3.1e9, 10.6e9)
# FCC part 15.517 indoor UWB mask, EIRP dBm/MHz: (upper edge in Hz, level)
FCC_INDOOR = [(0.96e9, -41.3), (1.61e9, -75.3), (1.99e9, -53.3), (3.1e9, -51.3),
              (10.6e9, -41.3), (math.inf, -51.3)]


def fcc_mask(f) -> np.ndarray:
    f = np.asarray(f, dtype=float)
    out = np.empty_like(f)
    lo = -math.inf
    for hi, lvl in FCC_INDOOR:
        out[(f >= lo) & (f < hi)] = lvl
        lo = hi
    out[f == BAND[1]] = -41.3
    return out


def _fgrid():
    return np.linspace(5e6, 25e9, 5000)      # 5 MHz steps


@dataclass(frozen=True)
class Monocycle:
    """n-th derivative Gaussian monocycle, scaled to a peak |v| of `amp` volts (incident
    wave at 50 Ω)."""
    order: int
    tau: float              # s
    amp: float = 1.0        # V, peak of |v(t)|

    # --- time domain ---------------------------------------------------------------------
    def _shape(self, t):
        x = np.asarray(t, dtype=float) / (self.tau * math.sqrt(2))
        c = np.zeros(self.order + 1)
        c[-1] = 1.0
        return (-1) ** self.order * hermite.hermval(x, c) * np.exp(-x * x)

    @property
    def _norm(self) -> float:
        t = np.linspace(-6 * self.tau, 6 * self.tau, 4001)
        return float(np.max(np.abs(self._shape(t))))

    def v(self, t) -> np.ndarray:
        """Waveform centred on t = 0 (V)."""
        return self.amp * self._shape(t) / self._norm

    @property
    def half_width(self) -> float:
        """Half the span holding all but 1e-6 of the energy (s)."""
        t = np.linspace(-8 * self.tau, 8 * self.tau, 8001)
        e = np.cumsum(self._shape(t) ** 2)          # independent of amp (0 for a zero pulse)
        e /= e[-1]
        return float(max(-t[np.searchsorted(e, 0.5e-6)], t[np.searchsorted(e, 1 - 0.5e-6)]))

    def energy(self, r0: float = 50.0) -> float:
        """Energy of the incident wave into r0 (J)."""
        t = np.linspace(-8 * self.tau, 8 * self.tau, 16001)
        return float(np.trapezoid(self.v(t) ** 2, t) / r0)

    # --- spectrum --------------------------------------------------------------------------
    @property
    def f_peak(self) -> float:
        return math.sqrt(self.order) / (2 * math.pi * self.tau)

    def esd(self, f) -> np.ndarray:
        """Energy spectral density |V(f)|² (V²·s²), from the analytic transform."""
        f = np.asarray(f, dtype=float)
        tau = self.tau
        g = tau * math.sqrt(2 * math.pi) * np.exp(-2 * (math.pi * f * tau) ** 2)
        # _shape(t) = Hₙ(x)·exp(-x²) = (-τ√2)ⁿ · dⁿg/dtⁿ, so its transform is (τ√2·2πf)ⁿ·G(f)
        # in magnitude; the waveform is _shape scaled by amp/_norm
        s = (2 * math.pi * f * tau * math.sqrt(2)) ** self.order * g
        return (self.amp / self._norm) ** 2 * s ** 2

    def psd_dbm_mhz(self, f, rb: float, p_one: float = 0.5, r0: float = 50.0) -> np.ndarray:
        """Average one-sided PSD of an OOK train (random bits, P(1) = p_one) at rb, in dBm per
        MHz into r0: continuous part 2·p(1-p)·rb·|V|²/r0 plus the discrete lines at k·rb
        (weight p²·rb²·|V|²/r0 each), which a 1 MHz measurement bandwidth sees whole when
        rb ≥ 1 MHz. The mask is checked against the sum."""
        e = self.esd(f) / r0
        cont = 2 * p_one * (1 - p_one) * rb * e * 1e6           # W per MHz
        # lines at k·rb carry 2·p²·rb²·|V(k·rb)|²/r0 W each; in 1 MHz there are 1e6/rb of them
        # on average (< 1 for rb > 1 MHz: the worst 1 MHz holds one whole line)
        lines = 2 * p_one ** 2 * rb ** 2 * e * max(1.0, 1e6 / rb)
        return 10 * np.log10((cont + lines) * 1e3 + 1e-300)

    def mask_margin_db(self, rb: float) -> float:
        """min over f of (mask - PSD): ≥ 0 complies."""
        f = _fgrid()
        return float(np.min(fcc_mask(f) - self.psd_dbm_mhz(f, rb)))

    def max_amplitude(self, rb: float) -> float:
        """Largest peak amplitude (V, incident at 50 Ω) that keeps the OOK train at rb under
        the mask."""
        return self.amp * 10 ** (self.mask_margin_db(rb) / 20)

    def inband_fraction(self) -> float:
        f = _fgrid()
        s = self.esd(f)
        m = (f >= BAND[0]) & (f <= BAND[1])
        return float(np.trapezoid(s[m], f[m]) / np.trapezoid(s, f))

    def band_10db(self) -> tuple:
        """(f_lo, f_hi) where the energy spectral density is 10 dB below its peak."""
        f = _fgrid()
        s = self.esd(f)
        m = np.where(s >= s.max() / 10)[0]
        return float(f[m[0]]), float(f[m[-1]])


def _shape_margin(order: int, tau: float) -> float:
    """Mask shape check: PSD peak placed on -41.3 dBm/MHz; min over f of mask - PSD."""
    f = _fgrid()
    m = Monocycle(order, tau)
    e = m.esd(f)
    psd = -41.3 + 10 * np.log10(e / e.max() + 1e-300)
    return float(np.min(fcc_mask(f) - psd))


def backoff_db(order: int) -> float:
    """How far below -41.3 dBm/MHz the PSD peak of the best monocycle of this order must sit
    to stay under the mask (0 if it fits)."""
    taus = np.sqrt(order) / (2 * math.pi * np.linspace(3.5e9, 9.5e9, 241))
    return float(max(0.0, -max(_shape_margin(order, t) for t in taus)))


@lru_cache(maxsize=None)
def fit(max_order: int = 10) -> Monocycle:
    """The smallest order whose PSD shape fits under the mask with its peak at -41.3 dBm/MHz,
    at the τ (scanned in 25 MHz steps of f_p) that maximises the energy in 3.1-10.6 GHz."""
    for n in range(1, max_order + 1):
        best = None
        for fp in np.arange(3.5e9, 9.5e9 + 1, 25e6):
            tau = math.sqrt(n) / (2 * math.pi * fp)
            if _shape_margin(n, tau) < -1e-9:
                continue
            m = Monocycle(n, float(tau))
            fr = m.inband_fraction()
            if best is None or fr > best[0]:
                best = (fr, m)
        if best:
            return best[1]
    raise ValueError(f"no monocycle of order ≤ {max_order} fits the FCC mask shape")


# --- bit stream --------------------------------------------------------------------------
def prbs(n_bits: int, seed: int = 1, order: int = 7) -> np.ndarray:
    """PRBS of the given LFSR order (7: x⁷+x⁶+1, 9: x⁹+x⁵+1, 15: x¹⁵+x¹⁴+1) started from the
    state `seed` (non-zero, < 2^order); bits 0/1."""
    taps = {7: (7, 6), 9: (9, 5), 15: (15, 14)}[order]
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise ValueError("a PRBS seed must be non-zero")
    out = np.empty(n_bits, dtype=int)
    for i in range(n_bits):
        b = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | b) & ((1 << order) - 1)
        out[i] = b
    return out


def train(t, bits, pulse: Monocycle, tb: float, t_first: float) -> np.ndarray:
    """The on-off-keyed train at the times t: bit k's pulse centred at t_first + k·tb."""
    t = np.asarray(t, dtype=float)
    v = np.zeros_like(t)
    hw = pulse.half_width
    for k in np.nonzero(np.asarray(bits))[0]:
        tc = t_first + k * tb
        m = np.abs(t - tc) < hw
        v[m] += pulse.v(t[m] - tc)
    return v


def ook(bits, pulse: Monocycle, tb: float, t_first: float, dt: float) -> tuple:
    """(t, v) of the on-off-keyed train on a uniform grid of step dt."""
    t = np.arange(0.0, t_first + len(bits) * tb + dt / 2, dt)
    return t, train(t, bits, pulse, tb, t_first)


def pwl_lines(name: str, n_pos: str, n_neg: str, t, v, scale: float = 1.0) -> str:
    """An ngspice PWL voltage source with continuation lines; runs of zeros are collapsed to
    their end points."""
    keep = np.ones(len(t), dtype=bool)
    z = np.asarray(v) == 0
    keep[1:-1] = ~(z[1:-1] & z[:-2] & z[2:])
    pts = [f"{tt:.6e} {vv * scale:.6e}" for tt, vv in zip(np.asarray(t)[keep], np.asarray(v)[keep])]
    body = "\n".join("+ " + " ".join(pts[i:i + 6]) for i in range(0, len(pts), 6))
    return f"{name} {n_pos} {n_neg} pwl(\n{body} )\n"
