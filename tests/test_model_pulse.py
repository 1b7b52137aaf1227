"""Tests of the model's join of the output stage to the channel (model/pulse.py): the Norton
form against the network's own S21, and the affine combination of the taps; no simulator."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))
import channel  # noqa: E402
from model import pulse  # noqa: E402


def test_norton_join_equals_s21_between_50_ohm_ports(monkeypatch):
    # a Norton current I into 50 ohm, the line, a 50 ohm far end: V_far = 25 ohm x S21 x I
    monkeypatch.setattr(pulse, "C_FAR", 0.0)
    f = np.linspace(10e6, 6e9, 200)
    T, y_in = pulse.channel_terms(f)
    v_per_a = T / (1 / 50.0 + y_in)
    s21 = channel.network(channel.load(), f).s[:, 1, 0]
    assert np.allclose(v_per_a, 25.0 * s21, rtol=1e-9, atol=1e-12)


def test_far_end_capacitance_lowers_the_top_of_the_band():
    f = np.array([100e6, 4e9])
    t_c, _ = pulse.channel_terms(f)
    with_c = abs(t_c)
    pulse_c = pulse.C_FAR
    try:
        pulse.C_FAR = 0.0
        t0, _ = pulse.channel_terms(f)
    finally:
        pulse.C_FAR = pulse_c
    assert abs(with_c[0] / abs(t0[0]) - 1) < 5e-3
    assert with_c[1] < abs(t0[1])


class _Stage:
    """A made-up stage: each tap's current a fixed shape, units x 0.4 mA plus a fixed
    feed-through, at the four presets the model measures (post at pre 0, pre at post K_A); the
    pre tap carries nothing at pre 0 (its chain is off there), so pre 0 is off its line."""
    dt = 0.5e-12

    def __init__(self):
        t = np.arange(0, 2e-9, self.dt)
        shape = np.exp(-((t - 200e-12) / 60e-12) ** 2)
        ft = 1e-4 * np.gradient(shape)
        self.k_a, self.k_b, self.j_a, self.j_b = pulse.K_A, pulse.K_B, pulse.J_A, pulse.J_B
        pts = pulse.POINTS
        self.i_main = {(j, k): (pulse.UNITS - j - k) * 0.4e-3 * shape + ft for j, k in pts}
        self.i_post = {(j, k): -k * 0.4e-3 * shape + ft for j, k in pts if j == 0}
        self.i_pre = {(j, k): -j * 0.4e-3 * shape + ft for j, k in pts if j}
        self.ys = {(j, k): np.full(3, 0.02 + 1e-4 * k + 2e-4 * j + 0j) for j, k in pts}
        self.shape, self.ft = shape, ft

    combine = pulse.Stage.combine
    taps = pulse.Stage.taps
    norton = pulse.Stage.norton


def test_taps_are_affine_in_the_codes():
    st = _Stage()
    for j, k in ((0, 0), (0, 13), (0, 28), (1, 4), (6, 20), (15, 25), (12, 28)):
        ie, im, ip, ys = st.taps(j, k)
        assert np.allclose(im, (pulse.UNITS - j - k) * 0.4e-3 * st.shape + st.ft, atol=1e-12)
        assert np.allclose(ip, -k * 0.4e-3 * st.shape + st.ft, atol=1e-12)
        assert np.allclose(ie, (-j * 0.4e-3 * st.shape + st.ft) if j else 0, atol=1e-12)
        assert np.allclose(ys, 0.02 + 1e-4 * k + 2e-4 * j)


def test_one_bit_on_three_taps_pre_early_post_late():
    st = _Stage()
    i_n, _ = st.norton(6, 20)
    n = int(round(pulse.UI / st.dt))
    ie, im, ip, _ = st.taps(6, 20)
    w = len(im)
    assert len(i_n) == w + 2 * n
    # pre one UI before main, post one UI after: i_N(t) = e(t + UI) + m(t) + p(t - UI)
    assert np.allclose(i_n[:n], ie[:n])
    assert np.allclose(i_n[n:2 * n], ie[n:2 * n] + im[:n])
    assert np.allclose(i_n[2 * n:w], ie[2 * n:] + im[n:w - n] + ip[:w - 2 * n])
    # the main tap's 50 % point, as the eye takes it
    assert abs(pulse.T_BIT - (pulse.UI + pulse.EDGE)) < 1e-18


def test_the_legal_presets():
    pr = pulse.presets()
    assert len(pr) == len(set(pr)) == 458
    assert all(0 <= j <= 15 and 0 <= k <= 28 and j + k <= 40 for j, k in pr)
    assert (12, 28) in pr and (15, 25) in pr and (13, 28) not in pr and (15, 26) not in pr
