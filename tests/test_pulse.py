"""The pulse generator of the pulse-detection bench (shuntpeak/pulse.py): monocycle waveform
and spectrum, the FCC mask shape, the PRBS, the PWL text. Fast (numpy only)."""
import dataclasses

import numpy as np
import pytest

from shuntpeak import pulse as P


def test_spectrum_is_the_transform_of_the_waveform():
    for n, tau in ((1, 40e-12), (5, 57e-12)):
        m = P.Monocycle(n, tau, amp=0.2)
        dt = 0.1e-12
        t = np.arange(-2e-9, 2e-9, dt)
        V = np.fft.rfft(m.v(t)) * dt
        f = np.fft.rfftfreq(len(t), dt)
        sel = (f > 1e9) & (f < 15e9)
        assert np.allclose(np.abs(V[sel]) ** 2, m.esd(f[sel]), rtol=1e-6)
        # Parseval: the energy from the spectrum equals the energy from the waveform
        e_f = 2 * np.trapezoid(m.esd(f), f) / 50
        assert e_f == pytest.approx(m.energy(), rel=1e-3)
        assert np.max(np.abs(m.v(t))) == pytest.approx(0.2, rel=1e-3)


def test_the_smallest_order_that_fits_the_mask_is_five():
    m = P.fit()
    assert m.order == 5
    # orders 1-4 must be backed off below -41.3 dBm/MHz; the first derivative by > 20 dB
    assert P.backoff_db(1) > 20 and all(P.backoff_db(n) > 0.1 for n in (1, 2, 3, 4))
    assert P.backoff_db(5) == 0.0
    lo, hi = m.band_10db()
    assert 3.0e9 < lo < 4.0e9 and 9.0e9 < hi < 10.7e9
    assert m.inband_fraction() > 0.99
    assert 2 * m.half_width < 1e-9 - 2 * 0.2e-9   # fits the 1 ns window with ±0.2 ns to spare


def test_max_amplitude_puts_the_train_on_the_mask():
    m = dataclasses.replace(P.fit(), amp=0.05)
    a = m.max_amplitude(1e8)
    on = dataclasses.replace(m, amp=a)
    assert on.mask_margin_db(1e8) == pytest.approx(0.0, abs=1e-6)
    assert dataclasses.replace(m, amp=1.1 * a).mask_margin_db(1e8) < -0.8
    # the continuous part scales with the rate, the lines with its square: a tenth of the
    # rate allows more amplitude
    assert m.max_amplitude(1e7) > a


def test_prbs_is_maximal_length_and_reproducible():
    b = P.prbs(254, seed=1)
    assert np.array_equal(b[:127], b[127:])            # period 2^7 - 1
    assert b[:127].sum() == 64                         # 2^(n-1) ones per period
    assert np.array_equal(P.prbs(50, seed=5), P.prbs(50, seed=5))
    assert not np.array_equal(P.prbs(50, seed=5), P.prbs(50, seed=6))
    with pytest.raises(ValueError):
        P.prbs(10, seed=0)


def test_ook_pwl_round_trip():
    m = dataclasses.replace(P.fit(), amp=0.01)
    bits = [1, 0, 1, 1]
    t, v = P.ook(bits, m, tb=10e-9, t_first=2e-9, dt=2e-12)
    text = P.pwl_lines("Vs", "a", "0", t, v)
    nums = np.array([float(x) for ln in text.splitlines()[1:]
                     for x in ln.lstrip("+").replace(")", "").split()]).reshape(-1, 2)
    back = np.interp(t, nums[:, 0], nums[:, 1])
    assert np.max(np.abs(back - v)) < 1e-9
    assert len(nums) < len(t) / 5                      # zero runs collapsed
    # a pulse where a bit is one, none where it is zero
    for k, bit in enumerate(bits):
        sel = np.abs(t - (2e-9 + k * 10e-9)) < 0.5e-9
        assert (np.max(np.abs(v[sel])) > 0.009) == bool(bit)
