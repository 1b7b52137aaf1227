"""The plant from the calibration blocks (model/cal.py): its fits recover known figures from
synthetic waveforms, its signs match model/loops.py's Plant, and a missing logic fails rather
than letting a table pick the codes (model/__init__.py, train_on_plant)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import cal  # noqa: E402
from model.loops import PLANTS  # noqa: E402


def square(duty, n=8, period=500e-12, amp=0.4, edge=30e-12, v0=0.0, dt=1e-12):
    """A differential clock of `duty` (%) with linear edges, +-amp, plus v0, from t = 0."""
    t = np.arange(0, n * period, dt)
    ph = (t % period) / period
    d = duty / 100
    e = edge / period
    up = np.clip(ph / e + 0.5, 0, 1)                 # rising edge centred on phase 0
    down = np.clip((d - ph) / e + 0.5, 0, 1)         # falling edge centred on phase d
    x = np.minimum(up, down) * 2 - 1
    x = np.where(ph > 1 - e / 2, np.clip((ph - 1) / e + 0.5, 0, 1) * 2 - 1, x)
    return t, amp * x + v0


def test_two_pole_fit_recovers_its_poles():
    t = np.linspace(0, 700e-9, 3000)
    before, step = -0.040, 0.080
    v = before + step * (1 - cal.two_pole_e(t, 90e-9, 2.2e-9))
    ts, tf, vend, rms = cal.fit_step(t, v, before, step)
    assert ts == pytest.approx(90e-9, rel=1e-3)
    assert tf == pytest.approx(2.2e-9, rel=1e-2)
    assert vend == pytest.approx(before + step, abs=1e-6)
    assert rms < 0.01


def test_two_pole_response_starts_flat_and_ends_settled():
    assert cal.two_pole_e(np.array(0.0), 80e-9, 2e-9) == pytest.approx(1.0)
    assert cal.two_pole_e(np.array(800e-9), 80e-9, 2e-9) < 1e-4


def test_whole_periods_mean_is_the_detector_reading():
    t, v = square(45.0)
    m = cal.whole_periods_mean(t, v, 1e-9)
    assert m == pytest.approx(0.4 * (2 * 0.45 - 1), abs=2e-4)


def test_whole_periods_mean_of_a_stopped_clock_is_none():
    t = np.linspace(0, 4e-9, 4000)
    assert cal.whole_periods_mean(t, np.full_like(t, 0.3), 1e-9) is None


def test_sense_recovers_gain_and_offset(tmp_path):
    codes, v0 = (-21, 0, 21), 0.002
    for c, d in zip(codes, (46.0, 50.0, 54.0)):
        t, v = square(d, v0=v0)
        np.savetxt(tmp_path / f"ckm_d45_c{c & 0x7F}.txt", np.c_[t, v], header="time v",
                   comments="")
    s = cal.sense(tmp_path, codes, (45.0,))
    assert s["gain_mv_pct"] == pytest.approx(8.0, rel=0.01)
    # v0 also moves the crossings: each edge (0.8 V in 30 ps) by v0 / slope, the high time
    # by twice that, so the reading at a crossing duty of 50 % is v0 less gain x that shift
    shift_pct = 2 * v0 / (0.8 / 30e-12) / 500e-12 * 100
    assert s["v0_mv"] == pytest.approx(2.0 - 8.0 * shift_pct, abs=0.02)
    assert s["v0_pct"] == pytest.approx(s["v0_mv"] / s["gain_mv_pct"], rel=1e-9)


def test_plant_signs_and_rows():
    det = {"tau_slow_ns": 77.0, "tau_fast_ns": 1.8, "dc_ratio": 1.0}
    # a comparator that trips 1 mV high straight and 1 mV low swapped: V_os = -1 mV
    os_ = {"offset_mv": (-1.0 - 1.0) / 2}
    sense = {"gain_mv_pct": 8.8, "v0_pct": 0.1}
    rows = [45.0 + 0.2 * c for c in range(-64, 64)]
    p = cal.plant("t", None, det, os_, rows, rows, sense)
    assert p.decide(1.1, swap=0) == 1 and p.decide(0.9, swap=0) == 0
    # swapped, the logic inverts q: its decision trips at -1 mV
    assert 1 - p.decide(-0.9, swap=1) == 1 and 1 - p.decide(-1.1, swap=1) == 0
    assert p.duty_45[64] == pytest.approx(45.1)          # code 0, read by dcc_rc
    assert p.dcc_mv_per_pct == 8.8 and p.tau_slow_ns == 77.0
    assert p.term_ohm == PLANTS["nominal"].term_ohm      # no term table: the stand-in


def test_flat_duty_plant_reads_zero():
    det = {"tau_slow_ns": 79.0, "tau_fast_ns": 2.3, "dc_ratio": 1.0}
    p = cal.plant("t", None, det, {"offset_mv": 0.0}, cal.flat_duty(), cal.flat_duty())
    assert all(p.detector_mv(c, 45.0) == 0.0 for c in range(-64, 64))


def test_a_missing_logic_fails(monkeypatch, tmp_path):
    monkeypatch.delattr(model, "loops", raising=False)
    monkeypatch.setitem(sys.modules, "model.loops", None)
    with pytest.raises(ImportError):
        model.train_on_plant(tmp_path, PLANTS["nominal"], 45.0)


def test_offset_deck_searches_both_ways():
    text = cal.offset_deck("h.spice", "n.spice", 1.8)
    assert text.count("while $sn < 12") == 2
    assert "let dec = 1 - dec" in text and "alter Vsw dc = 1.8" in text
