"""Tests of the loops' plant (model/loops.py) and of train(), the logic's run on it."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loops  # noqa: E402
from model.loops import PLANTS, DetectorFilter  # noqa: E402


def test_filter_step_is_exact():
    """The closed-form step of dcc_rc's two poles against a fine Euler integration."""
    f = DetectorFilter(70.0, 12.0, x0_mv=-30.0)
    x1 = x2 = -30.0
    dt = 0.001
    for _ in range(int(96.0 / dt)):
        x1 += dt * (10.0 - x1) / 70.0
        x2 += dt * (x1 - x2) / 12.0
    for _ in range(12):
        f.advance(8.0, 10.0)
    assert f.out_mv == pytest.approx(x2, abs=0.02)


def test_default_wait_settles_a_32_code_step():
    """The WAIT register's reset value (64: the comparison 65 cycles after the code) leaves
    under 0.3 code of a 32-code step at every named plant (design review R16)."""
    for p in PLANTS.values():
        step = 32.0
        f = DetectorFilter(p.tau_slow_ns, p.tau_fast_ns, x0_mv=0.0)
        f.advance(65 * loops.CLK125_NS, step)
        assert step - f.out_mv < 0.3, p.name


def test_swap_moves_the_offset_against_the_signal():
    p = PLANTS["offset_plus"]
    # straight: trips where v = -offset; swapped and inverted: where v = +offset
    assert p.decide(-5.0, swap=0) == 1
    assert 1 - p.decide(-5.0, swap=1) == 0
    assert 1 - p.decide(+5.0, swap=1) == 0
    assert 1 - p.decide(+7.0, swap=1) == 1


def test_named_sets():
    for name in ("nominal", "slow_like", "fast_like", "offset_plus", "offset_minus"):
        p = PLANTS[name]
        assert p.term_reachable() and p.dcc_reachable(45.0) and p.dcc_reachable(55.0), name
        assert p.tau_slow_ns >= 60.0 and p.tau_slow_ns >= 5 * p.tau_fast_ns, name
    assert not PLANTS["rext_high"].term_reachable()
    assert PLANTS["rext_high"].rext_ohm > max(PLANTS["rext_high"].term_rep_ohm)
    assert PLANTS["rext_low"].rext_ohm < min(PLANTS["rext_low"].term_rep_ohm)
    assert PLANTS["offset_plus"].cmp_offset_mv == -PLANTS["offset_minus"].cmp_offset_mv == 6.0
    # the duty tables rise with the code (a positive code raises the duty)
    d = PLANTS["nominal"].duty_45
    assert all(b > a for a, b in zip(d, d[1:]))
    assert math.isclose(PLANTS["nominal"].duty_pct(0, 50.0), 50.3, abs_tol=1e-9)


def test_plant_round_trips_as_plain_data():
    p = PLANTS["slow_like"]
    assert loops.Plant.from_dict(p.to_dict()) == p


def test_train_runs_from_any_folder(tmp_path, monkeypatch):
    """train() builds into the folder it is given and finds the codes (Icarus and cocotb); its
    training time is the bench's own count of clk125 edges (within 2), and edge_sel stays 1
    though the go write asks for 0."""
    monkeypatch.chdir(tmp_path)
    r = loops.train(PLANTS["fast_like"], 45.0, seed=2, work=tmp_path / "w", edge_sel=0)
    assert r["train_done"] == 1 and r["train_err"] == 0
    assert abs(r["cycles"] - r["bench_cycles"]) <= 2, (r["cycles"], r["bench_cycles"])
    assert r["edge_sel"] == 1
    assert (r["post"], r["pre"]) == (26, 0), "the default preset: post 26, pre 0"
    assert abs(r["tcode"] - r["ideal_tcode"]) <= 1
    assert abs(r["dcc_code"] - r["ideal_dcc_code"]) <= 1
    assert r["training_us"] == pytest.approx(r["cycles"] * 8e-3)
    assert r["trace"] and (tmp_path / "w" / "sim_build").is_dir()


def test_train_loads_pre(tmp_path):
    """train(pre=...) writes PRE beside POST and returns both as PRESET loaded them on the pins:
    a pair within pre + post <= 40 as given; a pair above 40 as the logic clamped it (POST is
    written first: post 28, pre 15 -> 28, 12)."""
    work = tmp_path / "w"
    runner = loops.build(work)
    got = {}
    for post, pre in ((22, 6), (28, 12), (25, 15), (28, 15), (0, 15)):
        r = loops.train(PLANTS["nominal"], 45.0, seed=2, work=work, post=post, pre=pre,
                        runner=runner)
        assert r["train_done"] == 1 and r["train_err"] == 0, (post, pre)
        got[(post, pre)] = (r["post"], r["pre"])
    assert got == {(22, 6): (22, 6), (28, 12): (28, 12), (25, 15): (25, 15),
                   (28, 15): (28, 12), (0, 15): (0, 15)}, got
