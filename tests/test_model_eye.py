"""Tests of the model's eye arithmetic (model/eye.py) and its duty measure (model/clock.py)
on made-up pulses whose answers are known in closed form; no simulator."""
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtri

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
import prbs  # noqa: E402
from model import clock, eye  # noqa: E402

UI = eye.UI
DT = 2e-12
T_BIT = 1e-9


def cursor_pulse(cur, t_len=20e-9):
    """A pulse whose value is cur[n] over the middle 60 % of UI n after the bit's start (flat
    tops, linear edges), so a sample near the middle reads the cursors exactly."""
    t = np.arange(0, t_len, DT)
    p = np.zeros_like(t)
    for n, c in cur.items():
        t0 = T_BIT + n * UI
        x = (t - t0) / UI
        shape = np.clip(np.minimum(x, 1 - x) / 0.2, 0, 1)
        p += c * shape
    return eye.Pulse(t, p, T_BIT)


def test_step_response_of_a_one_ui_pulse_is_a_step():
    t = np.arange(0, 5e-9, DT)
    p = ((t >= 1e-9) & (t < 1e-9 + UI)).astype(float)
    s = eye.step_response(p, DT)
    assert np.allclose(s[t >= 1e-9], 1.0)
    assert np.allclose(s[t < 1e-9], 0.0)


def test_vopen_matches_closed_form_without_jitter():
    # ones: c0/2 +- c1/2 +- c2/2; the lowest pattern (1 in 4) sets the 1e-12 tail
    c0, c1, c2, sn = 0.3, 0.04, -0.02, 1e-3
    p = cursor_pulse({0: c0, 1: c1, 2: c2})
    got = eye.vopen(p, 0.5 * UI, 50.0, sigma_n=sn, sigma_j=1e-16, ber=1e-12)
    q = (c0 - abs(c1) - abs(c2)) / 2 + sn * ndtri(4e-12)
    assert abs(got - 2 * q) < 0.3e-3


def test_vopen_falls_with_jitter_on_a_slope():
    p = cursor_pulse({0: 0.3, 1: 0.05})
    a = eye.vopen(p, 0.5 * UI, 50.0, sigma_j=1e-16)
    b = eye.vopen(p, 0.5 * UI, 50.0, sigma_j=2e-12)
    c = eye.vopen(p, 0.15 * UI, 50.0, sigma_j=2e-12)     # on the rising edge
    assert abs(a - b) < 0.5e-3                            # flat top: jitter costs nothing
    assert c < b - 5e-3


def test_scan_centres_on_a_symmetric_eye():
    p = cursor_pulse({0: 0.3, 1: 0.05, -1: 0.02})
    ph, v, centre, vc = eye.scan(p, 50.0, n_phase=50)
    assert abs(centre - 0.5 * UI) <= 2 * UI / 50
    assert vc == max(v) or abs(vc - max(v)) < 1e-3


def test_prbs7_eye_is_worst_case_of_the_cursors():
    # with six or fewer ISI cursors PRBS7 holds every pattern: the opening is c0 - sum |c|
    cur = {0: 0.3, 1: 0.05, 2: -0.03, 3: 0.01, -1: 0.02}
    p = cursor_pulse(cur)
    h, _ = eye.eye_height(p, np.tile(prbs.prbs7(127), 2), 50.0, n_phase=50)
    assert abs(h - (0.3 - 0.05 - 0.03 - 0.01 - 0.02)) < 1e-6


def test_duty_narrows_the_odd_bits():
    # an ISI-free pulse: at 60 % duty the odd bits last 0.8 UI, so the eye is narrower but
    # its height at the common centre stays c0
    p = cursor_pulse({0: 0.3})
    v50 = eye.scan(p, 50.0, n_phase=50)
    v60 = eye.scan(p, 60.0, n_phase=50)
    assert (v60[1] > 0).sum() < (v50[1] > 0).sum()


def test_duty_of_a_square_wave():
    t = np.arange(0, 5e-9, 0.5e-12)
    v = np.where((t % 500e-12) < 0.45 * 500e-12, 1.0, -1.0) + 1e-3
    assert abs(clock.duty_of(t, v, 1e-9) - 45.0) < 0.05
