"""Tests of the model's preset search (model/__init__.py, search; design review R41) and its
ranking figure (model/eye.py, pd_opening) on made-up far-end pulses whose cursors follow the
codes in closed form; no simulator."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import eye, pulse  # noqa: E402

UI = pulse.UI
DT = 2e-12


def flat_pulse(cur, t_bit=pulse.T_BIT, t_len=10e-9):
    """cur[n] over the middle of UI n after the bit's start (flat tops, 0.2 UI edges)."""
    t = np.arange(0, t_len, DT)
    p = np.zeros_like(t)
    for n, c in cur.items():
        x = (t - t_bit - n * UI) / UI
        p += c * np.clip(0.5 + np.minimum(x, 1 - x) / 0.2, 0, 1)
    return t, p


def cursors_of(j, k):
    """Main 0.3 V less 2 mV a unit steered; the post-cursor 60 mV less 3 mV a post code (zero
    at 20); the pre-cursor 30 mV less 3 mV a pre code (zero at 10); a small far tail."""
    return {0: 0.3 - 0.002 * (j + k), 1: 0.06 - 0.003 * k, -1: 0.03 - 0.003 * j, 2: 0.004,
            5: -0.002}


class FakeFar:
    def pulse(self, j, k):
        return flat_pulse(cursors_of(j, k))


def codes_of(p):
    """(pre, post) of a FakeFar pulse, read back from its pre- and post-cursor."""
    pre = np.interp(p.t_bit - 0.5 * UI, p.t, p.p)
    post = np.interp(p.t_bit + 1.5 * UI, p.t, p.p)
    return int(round((0.03 - pre) / 0.003)), int(round((0.06 - post) / 0.003))


def test_pd_opening_is_the_worst_pattern():
    t, p = flat_pulse(cursors_of(3, 12))
    c = cursors_of(3, 12)
    want = c[0] - sum(abs(v) for n, v in c.items() if n)
    assert abs(eye.pd_opening(eye.Pulse(t, p, pulse.T_BIT), 50.0) - want) < 1e-9


def test_search_ranks_every_pair_and_scans_the_best_five():
    called = []

    def scan(p):
        jk = codes_of(p)
        called.append(jk)
        # the statistics rank the ranking's first pair lower: the best of the five is kept
        v = eye.pd_opening(p, 50.0) - (0.01 if jk == (10, 20) else 0.0)
        return None, None, None, v

    found = model.search(FakeFar(), 50.0, scan=scan)
    assert len(found["pd"]) == 458
    top = found["order"][:5]
    assert top[0] == (10, 20)                    # zero pre- and post-cursor
    two_tap = [(0, k) for k in range(29)]
    assert sorted(called) == sorted(set(top) | set(two_tap))      # each once
    assert found["best_ranked"] in top[1:]
    assert found["best"] == found["best_ranked"]
    assert found["best_two_tap"] == (0, 20)
    best = found["scans"][found["best"]][4]
    assert all(found["scans"][jk][4] <= best for jk in found["scans"])


def test_a_two_tap_preset_that_scans_better_is_kept():
    def scan(p):
        v = eye.pd_opening(p, 50.0) + (0.1 if codes_of(p) == (0, 5) else 0.0)
        return None, None, None, v

    found = model.search(FakeFar(), 50.0, scan=scan)
    assert found["best"] == (0, 5) == found["best_two_tap"]
    assert found["best_ranked"] != (0, 5)
