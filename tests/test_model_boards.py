"""Tests of the model on more than one board (model/__init__.py: BOARDS, board_search and
model_at_corner's boards) and of the far end's window and ISI grid on the long board, with a
made-up output stage and the block runs stood in for; no simulator."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))
import channel  # noqa: E402
import model  # noqa: E402
from model import eye, pulse  # noqa: E402

UI = pulse.UI


class FakeStage:
    """Each tap a one-UI current of 0.2 mA a unit with the CML edges, into a 50 ohm || 200 fF
    pad: the stage's Norton form with no feed-through."""
    dt = 0.5e-12
    cpu_s = 0.0

    def __init__(self, *args, **kwargs):
        t = np.arange(0, pulse.WIN, self.dt) - pulse.EDGE
        self.shape = pulse.UNIT_A * np.clip(
            np.minimum(t + pulse.EDGE / 2, UI + pulse.EDGE / 2 - t) / pulse.EDGE, 0, 1)
        self.f_ys = np.logspace(6, np.log10(2e11), 107)
        self.ys0 = 1 / 50 + 2j * np.pi * self.f_ys * 0.2e-12

    def norton(self, j, k):
        s = self.shape
        return pulse.place(-j * s, (pulse.UNITS - j - k) * s, -k * s, self.dt), self.ys0

    def proportionality(self):
        return 0.0, 0.0, 0.0


def far_end(board, t_win=None):
    class Far(pulse.FarEnd):
        T_WIN = t_win or pulse.FarEnd.T_WIN
    return Far(FakeStage(), model.board_params(board))


def test_boards_name_their_parameter_files():
    assert model.BOARDS["spec"] == ROOT / "channel" / "params.toml"
    assert model.BOARDS["long"] == ROOT / "channel" / "params_long.toml"
    spec, long_ = model.board_params("spec"), model.board_params("long")
    assert (spec["board"]["length"], long_["board"]["length"]) == (0.5, 0.8)
    long_["board"]["length"] = 0.5
    assert long_ == spec                      # the length is all that differs
    assert model.board_params(str(model.BOARDS["long"]))["board"]["length"] == 0.8


def test_a_board_without_its_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        model.board_params("nowhere")
    bad = tmp_path / "bad.toml"
    bad.write_text("[board\nlength = 0.6\n")
    with pytest.raises(ValueError):
        model.board_params(bad)


def test_the_long_board_delays_and_lowers_the_pulse():
    """On the long board the main lobe comes 0.3 m of stripline later (its group delay at
    1-2 GHz; up to 75 ps more, since the longer line also spreads the lobe, never less) and
    lower."""
    p = channel.load(model.BOARDS["spec"])
    f = np.array([1e9, 1.01e9, 2e9, 2.01e9])
    z, y = channel.rlgc(p["board"], p["dielectric"], f)
    beta = np.sqrt(z * y).imag
    tg = 0.3 * np.diff(beta)[[0, 2]] / (2 * np.pi * np.diff(f)[[0, 2]])
    peaks = {}
    for b in ("spec", "long"):
        t, v = far_end(b).pulse(0, 0)
        peaks[b] = (t[np.argmax(v)], v.max())
    shift = peaks["long"][0] - peaks["spec"][0]
    assert 2.0e-9 < tg.mean() < 2.2e-9
    assert 0 < shift - tg.mean() < 75e-12, (shift, tg)
    assert peaks["long"][1] < 0.7 * peaks["spec"][1]


@pytest.mark.parametrize("board", ["spec", "long"])
def test_the_window_holds_the_boards_pulse(board):
    """FarEnd's window holds the pulse's delay and tail: the pulse in it equals the first
    T_WIN of the pulse in a window four times as long (no tail wraps back onto it beyond a
    tenth of DV), and its last ns reads less than DV/4, below the cursors the ISI counts
    exactly."""
    t, v = far_end(board).pulse(0, 20)
    t4, v4 = far_end(board, 4 * pulse.FarEnd.T_WIN).pulse(0, 20)
    assert np.abs(v - v4[:len(v)]).max() < eye.DV / 10
    assert np.abs(v[t > t[-1] - 1e-9]).max() < eye.DV / 4


def test_the_long_boards_opening_holds_with_a_doubled_window():
    """The opening at 1e-12, from every cursor the window holds, is the same to 0.05 mV with
    the window doubled (twice the cursors; it reads 0.017 mV more there)."""
    got = []
    for t_win in (pulse.FarEnd.T_WIN, 2 * pulse.FarEnd.T_WIN):
        p = eye.Pulse(*far_end("long", t_win).pulse(6, 28), pulse.T_BIT)
        got.append(eye.vopen(p, p.peak_time() - p.t_bit, 50.0))
    assert got[0] > 0.01
    assert abs(got[0] - got[1]) < 0.05e-3, got


def test_the_isi_grid_holds_the_long_boards_cursors():
    """The long board's pulse gives more far cursors of at least DV/4 than the specification's
    board; the ISI grid (design review R37's sizing) holds their distribution whole, with
    room to spare at both ends."""
    counts = {}
    for b in ("spec", "long"):
        p = eye.Pulse(*far_end(b).pulse(6, 28), pulse.T_BIT)
        c, n = p.cursors(p.peak_time() - p.t_bit, UI, UI)
        far = c[np.abs(n) > 1]
        big = far[np.abs(far) >= eye.DV / 4]
        counts[b] = len(big)
        pmf, _ = eye.isi_pmf(big)
        nz = np.nonzero(pmf)[0]
        assert abs(pmf.sum() - 1) < 1e-12
        assert nz[0] >= 2 and nz[-1] <= len(pmf) - 3
    assert counts["long"] > counts["spec"] > 50


# --- model_at_corner's boards, with every block run stood in for ---------------------------
class FakeDuty:
    cpu_s = 0.0
    residual = {45.0: 0.0, 55.0: 0.0}
    stopped = {45.0: [], 55.0: []}

    def __init__(self, *args, **kwargs):
        pass

    def duty(self, codes, d):
        return np.full(np.shape(codes), 50.0) if np.ndim(codes) else 50.0


SEARCH = model.search


def cheap_search(far, duty_pct):
    """The search with a stand-in scan (the peak-distortion opening at one phase)."""
    def scan(p):
        tau = p.peak_time() - p.t_bit
        ph = tau + (np.arange(4) / 4 - 0.5) * UI
        v = eye.pd_opening(p, duty_pct)
        return ph, np.full(4, v), tau, v

    return SEARCH(far, duty_pct, scan=scan)


@pytest.fixture
def stood_in(monkeypatch):
    """model_at_corner with its block runs, trainings and scans stood in for; returns the
    calls it made."""
    calls = {"term": 0, "duty": 0, "stage": 0, "train": [], "boards": []}

    def term_table(*a, **k):
        calls["term"] += 1
        return {"r_pad": np.full(32, 50.0), "r_rep": np.full(32, 50.0), "mv_per_ohm": 1.0}, 0.0

    def duty_table(*a, **k):
        calls["duty"] += 1
        return FakeDuty()

    def stage(*a, **k):
        calls["stage"] += 1
        return FakeStage()

    def train(work, plant, duty_in, post=None, seed=1, pre=None):
        calls["train"].append((pre, post))
        return {"tcode": 16, "dcc_code": 3, "pre": pre or 0, "post": post or 0,
                "train_err": 0, "train_done": 1, "training_us": 8.0, "edge_sel": 1,
                "trace": []}

    real_board_search = model.board_search

    def board_search(stage_, params, duty_pct, full=False):
        calls["boards"].append(params["board"]["length"])
        return real_board_search(stage_, params, duty_pct, full)

    from model import cal, clock
    monkeypatch.setattr(pulse, "term_table", term_table)
    monkeypatch.setattr(clock, "DutyTable", duty_table)
    monkeypatch.setattr(cal, "calibration_runs", lambda *a, **k: ({"cpu_s": 0.0},
                                                                   {"cpu_s": 0.0}))
    monkeypatch.setattr(cal, "sense", lambda *a, **k: None)
    monkeypatch.setattr(cal, "summary", lambda *a, **k: {"det_gain": 1.0})
    monkeypatch.setattr(model, "plant_at_corner", lambda *a, **k: None)
    monkeypatch.setattr(model, "train_on_plant", train)
    monkeypatch.setattr(pulse, "Stage", stage)
    monkeypatch.setattr(model, "search", cheap_search)
    monkeypatch.setattr(model, "board_search", board_search)
    return calls


# the top-level keys model_at_corner gave before boards (less the plant's summary)
TODAY = ({"cpu_term_s", "cpu_clock_s", "duty_fit_residual_pct_in45", "duty_stopped_codes_in45",
          "duty_fit_residual_pct_in55", "duty_stopped_codes_in55", "cpu_cal_s", "det_gain",
          "cpu_stage_s", "cpu_search_s", "cpu_train_s", "training_us", "train_err",
          "vopen_mv", "prbs7_eye_mv", "hopen_ui", "tcode", "dcc_code", "pre", "post",
          "edge_sel", "post_two_tap", "vopen_two_tap_mv", "pre_ranked", "post_ranked",
          "vopen_ranked_mv", "pd_mv", "search_rank", "presets_ranked", "presets_scanned",
          "duty_pct", "rpad_ohm", "rrep_ohm", "per_unit_spread_main_pct",
          "per_unit_spread_post_pct", "per_unit_spread_pre_pct", "arrays"}
         | {f"vopen_mv_post{k}" for k in range(29)})
BOARD_KEYS = {"pre", "post", "vopen_mv", "vopen_two_tap_mv", "post_two_tap", "prbs7_eye_mv",
              "hopen_ui", "cpu_search_s", "pre_ranked", "post_ranked", "vopen_ranked_mv",
              "search_rank", "arrays"}


def test_one_board_gives_todays_keys(stood_in, tmp_path):
    out = model.model_at_corner(tmp_path, "h", "n", 1.8, boards=("spec",))
    ranked = {k for k in out if k.startswith("vopen_mv_pre")}
    assert len(ranked) == model.N_RANKED
    assert set(out) - ranked == TODAY
    assert stood_in["boards"] == [0.5]
    assert stood_in["train"] == [(None, None), (out["pre"], out["post"])]


def test_each_board_once_on_one_set_of_block_runs(stood_in, tmp_path):
    out = model.model_at_corner(tmp_path, "h", "n", 1.8, boards=("long", "spec"))
    assert (stood_in["term"], stood_in["duty"], stood_in["stage"]) == (1, 1, 1)
    assert stood_in["boards"] == [0.8, 0.5]
    # the first board is the lane's: its preset is loaded and its figures are the top level
    assert stood_in["train"] == [(None, None), (out["pre"], out["post"])]
    assert "long" not in out and BOARD_KEYS <= set(out["spec"])
    assert out["spec"]["vopen_mv"] > out["vopen_mv"] > 0
    t, v = out["arrays"]["pulse"]
    ts, vs = out["spec"]["arrays"]["pulse"]
    assert t[np.argmax(v)] > ts[np.argmax(vs)] + 2e-9       # the long board's lobe, later
    again = model.model_at_corner(tmp_path, "h", "n", 1.8, boards=("spec", "long"))
    assert again["long"]["vopen_mv"] == out["vopen_mv"]
    assert (again["long"]["pre"], again["long"]["post"]) == (out["pre"], out["post"])


def test_a_missing_board_fails_before_the_block_runs(stood_in, tmp_path):
    with pytest.raises(OSError):
        model.model_at_corner(tmp_path, "h", "n", 1.8, boards=("spec", "nowhere"))
    assert stood_in["term"] == 0
    with pytest.raises(ValueError):
        model.model_at_corner(tmp_path, "h", "n", 1.8, boards=("spec", "spec"))
