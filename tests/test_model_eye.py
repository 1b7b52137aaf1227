"""Tests of the model's eye arithmetic (model/eye.py) and its duty measure (model/clock.py)
on made-up pulses whose answers are known in closed form; no simulator."""
import itertools
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
import prbs  # noqa: E402
from model import clock, eye  # noqa: E402

UI = eye.UI
DT = 2e-12
T_BIT = 1e-9


def cursor_pulse(cur, t_len=20e-9):
    """A pulse whose value is cur[n] over the middle 80 % of UI n after the bit's start (flat
    tops, linear edges 0.2 UI wide centred on the UI's bounds, so that the shifted pulses of a
    bit train add up to a step, as a real one-UI pulse's do), so a sample near the middle reads
    the cursors exactly."""
    t = np.arange(0, t_len, DT)
    p = np.zeros_like(t)
    for n, c in cur.items():
        t0 = T_BIT + n * UI
        x = (t - t0) / UI
        shape = np.clip(0.5 + np.minimum(x, 1 - x) / 0.2, 0, 1)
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


def test_jitter_costs_nothing_on_a_flat_top():
    p = cursor_pulse({0: 0.3, 1: 0.05})
    a = eye.vopen(p, 0.5 * UI, 50.0, sigma_j=1e-16)
    b = eye.vopen(p, 0.5 * UI, 50.0, sigma_j=2e-12)
    assert abs(a - b) < 0.05e-3


def enumerated_q(c0, others, sigma_n, ber):
    """q with P(v_one < q) = ber, v_one = (c0 + sum_k b_k c_k) / 2 + N(0, sigma_n), by
    enumerating every pattern of the bits b_k = +-1 (each 2^-K) and bisecting on q."""
    mus = np.array([(c0 + np.dot(b, others)) / 2
                    for b in itertools.product((-1, 1), repeat=len(others))])
    lo, hi = mus.min() - 20 * sigma_n, mus.max()
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if ndtr((mid - mus) / sigma_n).mean() < ber:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def test_tail_past_four_ui_matches_enumeration():
    # post-cursors 6, 9 and 14 UI after the main one (bits 6, 9 and 14 before the sampled one)
    # and a pre-cursor; sampled mid-UI on the flat tops, so jitter adds nothing and the ones
    # are the 16 patterns of the four other bits with 1 mV of noise
    cur = {0: 0.3, -1: 0.03, 6: 0.025, 9: -0.02, 14: 0.015}
    p = cursor_pulse(cur)
    q = enumerated_q(0.3, [0.03, 0.025, -0.02, 0.015], 1e-3, 1e-12)
    got = eye.vopen(p, 0.5 * UI, 50.0, sigma_n=1e-3, sigma_j=2e-12, ber=1e-12)
    assert abs(got - 2 * q) < 0.1e-3, (got, 2 * q)


def test_long_tail_matches_its_exact_distribution():
    # 58 post-cursors falling from 2.5 mV (a dielectric tail) and four near ones, every value
    # a whole number of 10 uV: the ISI sum_k b_k c_k / 2 lies on a 5 uV lattice, whose exact
    # distribution is the convolution of the bits' two-point ones; P(v_one < q) is that
    # distribution against the noise's normal, bisected on q. The model's 0.1 mV bins spread
    # each cursor (taken off its Gaussian term); without that the opening reads 0.3 mV low.
    tail = {n: round(2.5e-3 * 0.94 ** (n - 3) / 1e-5) * 1e-5 for n in range(3, 61)}
    cur = {0: 0.3, -1: 0.03, 1: 0.06, 2: 0.02, **tail}
    sn, quantum = 1e-3, 5e-6
    k = np.abs(np.rint([c / 2 / quantum for n, c in cur.items() if n != 0]).astype(int))
    pmf = np.ones(1)
    for kk in k:
        nxt = np.zeros(len(pmf) + 2 * kk)
        nxt[:len(pmf)] += 0.5 * pmf
        nxt[2 * kk:] += 0.5 * pmf
        pmf = nxt
    x = 0.3 / 2 + (np.arange(len(pmf)) - k.sum()) * quantum
    lo, hi = x[0] - 20 * sn, 0.3 / 2
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if (pmf * ndtr((mid - x) / sn)).sum() < 1e-12:
            lo = mid
        else:
            hi = mid
    p = cursor_pulse(cur, t_len=25e-9)
    got = eye.vopen(p, 0.5 * UI, 50.0, sigma_n=sn, sigma_j=2e-12, ber=1e-12)
    assert abs(got - (lo + hi)) < 0.1e-3, (got, lo + hi)


def test_cursors_count_every_earlier_bit_the_window_holds():
    p = cursor_pulse({0: 0.3, 40: 0.002}, t_len=20e-9)
    c, n = p.cursors(0.5 * UI, UI, UI)
    assert n.max() == eye.PRE
    assert n.min() == -int((p.t[-1] - p.t_bit - 0.5 * UI) / UI)
    assert abs(c[n == -40][0] - 0.002) < 1e-9 and abs(c[n == 0][0] - 0.3) < 1e-9


def test_edge_sample_matches_its_closed_form():
    """A lone main lobe rising linearly from t_bit over 0.4 UI (slope S = A / 0.4 UI) and
    falling over the next 0.4 UI, sampled half-way up its edge (tau = 0.2 UI, 50 % duty).
    Within +-8 sigma_j of tau no other bit reads anything (the earlier bit's response has
    ended 0.2 UI before tau + UI; the later bit's starts after tau), so

        v_one = c_0(tau + delta) / 2 + n = A / 4 + S delta / 2 + n,
        delta ~ N(0, sigma_j), n ~ N(0, sigma_n),

    a normal variable of mean A / 4 and sd = sqrt(sigma_n^2 + (S sigma_j / 2)^2). Then
    P(v_one < q) = BER gives q = A / 4 + ndtri(BER) sd, and vopen = 2 q. The model is held to
    it within 0.5 mV at 2 ps; the closed form at 1 ps and at 4 ps lies more than 0.5 mV from
    the model's figure, so a jitter term lost or mis-scaled fails."""
    a_pk, rise = 0.2, 0.4 * UI
    t = np.arange(0, 10e-9, DT)
    x = t - T_BIT
    p = eye.Pulse(t, a_pk * np.clip(np.minimum(x, UI - x) / rise, 0, 1), T_BIT)
    tau, slope, sn, ber = rise / 2, a_pk / rise, 1e-3, 1e-12
    for d in (-16e-12, 0.0, 16e-12):                    # +-8 sigma_j: only c_0 is there
        c, n = p.cursors(tau + d, UI, UI)
        assert np.abs(c[n != 0]).max() < 1e-12
        assert abs(c[n == 0][0] - a_pk * (tau + d) / rise) < 1e-12

    def closed(sj):
        return 2 * (a_pk / 4 + ndtri(ber) * np.hypot(sn, slope * sj / 2))

    got = eye.vopen(p, tau, 50.0, sigma_n=sn, sigma_j=2e-12, ber=ber)
    assert abs(got - closed(2e-12)) < 0.5e-3, (got, closed(2e-12))
    for sj in (1e-12, 4e-12):
        assert abs(got - closed(sj)) > 0.5e-3


def garbled(kind):
    """The arguments of eye.Pulse for a good pulse, garbled one way."""
    t = np.arange(0, 5e-9, DT)
    p = 0.3 * np.clip(0.5 + np.minimum((t - T_BIT) / UI, 1 - (t - T_BIT) / UI) / 0.2, 0, 1)
    t_bit = T_BIT
    if kind == "empty":
        t, p = t[:0], p[:0]
    elif kind == "nan":
        p = p.copy()
        p[300] = np.nan
    elif kind == "inf":
        t = t.copy()
        t[-1] = np.inf
    elif kind == "not uniform":
        t = t.copy()
        t[200:] += 0.5 * DT
    elif kind == "not increasing":
        t = t[::-1].copy()
    elif kind == "lengths":
        p = p[:-1]
    elif kind == "t_bit before":
        t_bit = -1e-9
    elif kind == "t_bit after":
        t_bit = 6e-9
    elif kind == "zero":
        p = np.zeros_like(p)
    return t, p, t_bit


@pytest.mark.parametrize("kind, why", [
    ("empty", "empty"), ("nan", "NaN or inf"), ("inf", "NaN or inf"),
    ("not uniform", "not uniform"), ("not increasing", "do not increase"),
    ("lengths", "times but"), ("t_bit before", "t_bit"), ("t_bit after", "t_bit"),
    ("zero", "no positive value")])
def test_a_garbled_pulse_is_refused(kind, why):
    with pytest.raises(ValueError, match=f"pulse: .*{why}"):
        eye.Pulse(*garbled(kind))


def test_the_good_pulse_is_taken():
    p = eye.Pulse(*garbled("none"))
    assert eye.vopen(p, 0.5 * UI, 50.0) > 0.25


def test_a_grid_too_narrow_for_the_ones_is_refused():
    p = cursor_pulse({0: 0.3, 1: 0.05})
    with pytest.raises(ValueError, match="grid"):
        eye.ones_pdf(p, 0.5 * UI, 50.0, 1e-3, 2e-12, v_half=0.1)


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


def lattice_q(cur, sigma_n, ber, quantum=5e-6):
    """q with P(v_one < q) = ber for v_one = c_0 / 2 + sum_{n != 0} b_n c_n / 2 + N(0, sigma_n),
    every cursor a whole number of 2 quantum: the ISI's exact distribution on the quantum's
    lattice (the bits' two-point distributions convolved), against the noise's normal,
    bisected on q."""
    k = np.abs(np.rint([c / 2 / quantum for n, c in cur.items() if n != 0]).astype(int))
    pmf = np.ones(1)
    for kk in k:
        nxt = np.zeros(len(pmf) + 2 * kk)
        nxt[:len(pmf)] += 0.5 * pmf
        nxt[2 * kk:] += 0.5 * pmf
        pmf = nxt
    x = cur[0] / 2 + (np.arange(len(pmf)) - k.sum()) * quantum
    lo, hi = x[0] - 20 * sigma_n, cur[0] / 2
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if (pmf * ndtr((mid - x) / sigma_n)).sum() < ber:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def test_many_far_cursors_of_a_fraction_of_a_bin():
    """Design review R37: forty far cursors of 60 uV (each 0.3 of a bin at c_n / 2) move mass a
    whole bin each way when split, so half their sum (12 bins) plus two cannot hold their
    distribution (it reaches 40 bins). The grid holds it whole, and the opening matches the
    exact lattice distribution."""
    cur = {0: 0.3, 1: 0.05, **{n: 0.06e-3 for n in range(3, 43)}}
    p = cursor_pulse(cur)
    got = eye.vopen(p, 0.5 * UI, 50.0, sigma_n=1e-3, sigma_j=2e-12, ber=1e-12)
    want = 2 * lattice_q(cur, 1e-3, 1e-12)
    assert abs(got - want) < 0.1e-3, (got, want)
    far = np.array([cur[n] for n in range(3, 43)])
    assert eye.isi_bins(far) >= 2 * (len(far) + 2) + 1
    pmf, _ = eye.isi_pmf(far)
    assert abs(pmf.sum() - 1) < 1e-12
    # the check stays: the grid before R37's fix loses mass and says so
    with pytest.raises(ValueError, match="lost"):
        eye.isi_pmf(far, 2 * int((0.5 * far.sum() + 2 * eye.DV) / eye.DV) + 1)
