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
    feed-through, at the two codes the model measures."""
    dt = 0.5e-12

    def __init__(self):
        t = np.arange(0, 2e-9, self.dt)
        shape = np.exp(-((t - 200e-12) / 60e-12) ** 2)
        ft = 1e-4 * np.gradient(shape)
        self.i_main = {k: (pulse.UNITS - k) * 0.4e-3 * shape + ft for k in (pulse.K_A, pulse.K_B)}
        self.i_post = {k: -k * 0.4e-3 * shape + ft for k in (pulse.K_A, pulse.K_B)}
        self.ys = {k: np.full(3, 0.02 + 0j) for k in (pulse.K_A, pulse.K_B)}
        self.shape, self.ft = shape, ft

    taps = pulse.Stage.taps
    norton = pulse.Stage.norton


def test_taps_are_affine_in_the_code():
    st = _Stage()
    for k in (0, 13, 28):
        im, ip, ys = st.taps(k)
        assert np.allclose(im, (pulse.UNITS - k) * 0.4e-3 * st.shape + st.ft, atol=1e-12)
        assert np.allclose(ip, -k * 0.4e-3 * st.shape + st.ft, atol=1e-12)
    i_n, _ = st.norton(20)
    n = int(round(pulse.UI / st.dt))
    im, ip, _ = st.taps(20)
    assert np.allclose(i_n[n:], im[n:] + ip[:-n])       # post = main one UI later
