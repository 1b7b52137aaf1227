#!/usr/bin/env python3
"""Channel bench: each board's ngspice ladder against its scikit-rf network (loss, pulse)."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
import channel  # noqa: E402  (channel/channel.py, the model)

UI = 250e-12
TR = 10e-12            # source edges
PW = 240e-12           # flat top: 250 ps between the 50 % points
TD = 100e-12           # source delay
F_AC = (10e6, 6e9, 600)  # AC: 10 MHz steps, 2 GHz is a point
# prefix of the figures, parameters, ladder, pulse transient's stop (the line's delay and its
# tail down to under 0.1 % of the peak: 3.6 ns and 20 ns; 5.5 ns and 30 ns)
BOARDS = (("", "params.toml", "ladder.sp", 20e-9),
          ("long_", "params_long.toml", "ladder_long.sp", 30e-9))


def fail(msg):
    sys.stderr.write(f"channel bench: {msg}\n")
    sys.exit(1)


def run_ngspice(work, name, body, outputs=()):
    """Run one deck in work; return the CPU seconds ngspice took."""
    deck = work / f"{name}.sp"
    deck.write_text(body)
    for o in outputs:
        (work / o).unlink(missing_ok=True)
    log = work / f"{name}.log"
    r0 = os.times()
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=fh,
                                  stderr=subprocess.STDOUT)
    except OSError as e:
        fail(f"cannot run ngspice: {e}")
    r1 = os.times()
    cpu = (r1.children_user - r0.children_user) + (r1.children_system - r0.children_system)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if ln.lstrip().lower().startswith(("error", "fatal")) or "aborted" in ln.lower()]
    missing = [o for o in outputs if not (work / o).is_file()]
    if proc.returncode != 0 or bad or missing:
        tail = "\n".join((bad or text.splitlines())[-15:])
        fail(f"ngspice failed on {deck} (exit {proc.returncode}, missing {missing}; "
             f"see {log}):\n{tail}")
    return cpu


def deck_pulse(ladder, sfx, t_stop):
    return f"""* channel bench: ladder AC and pulse (50 ohm source, 50 ohm load)
.include {ladder}
.option num_threads=1
Vs src 0 PULSE(0 1 {TD:g} {TR:g} {TR:g} {PW:g} 1) AC 1
Rs src in 50
Xch in out chan_se
Rl out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin {F_AC[2]} {F_AC[0]:g} {F_AC[1]:g}
wrdata ac{sfx}.txt v(out)
tran 1p {t_stop:g} 0 1p
wrdata tran{sfx}.txt v(out)
quit
.endc
.end
"""


def prbs7(n):
    s, out = 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def deck_cost(ladder):
    bits = prbs7(int(120e-9 / UI))
    pts = ["0 0"]
    for i, b in enumerate(bits):
        v = 1.0 if b else 0.0
        pts.append(f"{i * UI + TR:.4g} {v}")
        pts.append(f"{(i + 1) * UI:.4g} {v}")
    pwl = " ".join(pts)
    return f"""* channel bench: CPU cost of the ladder, 120 ns of PRBS7 at 4 Gb/s, 1 ps max step
.include {ladder}
.option num_threads=1
Vs src 0 PWL({pwl})
Rs src in 50
Xch in out chan_se
Rl out 0 50
.control
set num_threads=1
tran 1p 120n 0 1p
quit
.endc
.end
"""


def read_cols(path, ncol):
    try:
        a = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        fail(f"cannot read {path}: {e}")
    if a.ndim != 2 or a.shape[1] < ncol or len(a) < 10:
        fail(f"{path}: unexpected shape {a.shape}")
    return a


def trapezoid_spectrum(f):
    """Spectrum of the source pulse: 250 ps rectangle convolved with a 10 ps one (edges)."""
    w50 = PW + TR
    return w50 * np.sinc(f * w50) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * (TD + TR + PW / 2))


def fft_pulse(p):
    """The network's pulse at the 50 ohm load: IFFT of S21/2 times the source spectrum."""
    t_win, f_max = 100e-9, 100e9
    df = 1.0 / t_win
    f = np.arange(0.0, f_max + df / 2, df)
    ntw = channel.network(p, np.maximum(f, 1.0))
    h = ntw.s[:, 1, 0]
    y = h / 2 * trapezoid_spectrum(f)
    n = 2 * (len(f) - 1)
    v = np.fft.irfft(y, n) * n / t_win
    t = np.arange(n) * t_win / n
    return t, v


def board(work, tag, params, ladder, t_stop):
    """One board's figures (names prefixed by tag), its AC and its network for the plot."""
    p = channel.load(ROOT / "channel" / params)
    ladder = ROOT / "channel" / ladder
    if not ladder.is_file():
        fail(f"{ladder} missing (channel/channel.py ladder generates it)")
    sfx = f"_{tag.rstrip('_')}" if tag else ""
    name = "pulse" + sfx
    cpu = run_ngspice(work, name, deck_pulse(ladder, sfx, t_stop),
                      (f"ac{sfx}.txt", f"tran{sfx}.txt"))
    ac = read_cols(work / f"ac{sfx}.txt", 3)
    f_ac, s21_lad = ac[:, 0], 2 * (ac[:, 1] + 1j * ac[:, 2])
    tr = read_cols(work / f"tran{sfx}.txt", 2)
    t_lad, v_lad = tr[:, 0], tr[:, 1]
    if t_lad[-1] < t_stop * (1 - 1e-6):
        fail(f"{name}: the transient stopped at {t_lad[-1]:g} s, before {t_stop:g} s")

    s21_net = channel.network(p, f_ac).s[:, 1, 0]
    i2 = int(np.argmin(abs(f_ac - 2e9)))
    if abs(f_ac[i2] - 2e9) > 1e3:
        fail("2 GHz is not an AC point")
    loss_db = -20 * math.log10(abs(s21_lad[i2]))
    loss_net_db = -20 * math.log10(abs(s21_net[i2]))
    dev_db = np.max(np.abs(20 * np.log10(np.abs(s21_lad) / np.abs(s21_net))))

    # largest error over the transient, in % of the FFT pulse's peak
    t_fft, v_fft = fft_pulse(p)
    keep = t_fft <= t_lad[-1]
    v_on = np.interp(t_fft[keep], t_lad, v_lad)
    peak_fft = v_fft[keep].max()
    err_pct = 100 * np.max(np.abs(v_on - v_fft[keep])) / peak_fft

    # peak, delay (against the source pulse's centre), cursors (of the launched 0.5 V)
    t_fine = np.arange(0, t_lad[-1], 1e-12)
    v_fine = np.interp(t_fine, t_lad, v_lad)
    ipk = int(np.argmax(v_fine))
    t_pk, v_pk = t_fine[ipk], v_fine[ipk]
    launched = 0.5
    figs = {
        "loss_db": loss_db,
        "pulse_error_pct": err_pct,
        "loss_net_db": loss_net_db,
        "loss_dev_max_db": dev_db,
        "pulse_peak_mv": 1e3 * v_pk,
        "pulse_peak_fft_mv": 1e3 * peak_fft,
        "pulse_delay_ns": 1e9 * (t_pk - (TD + TR + PW / 2)),
    }
    for k in (-1, 0, 1, 2, 3, 4):
        cur = "cursor_main" if k == 0 else (f"cursor_pre{-k}" if k < 0 else f"cursor_post{k}")
        figs[cur] = float(np.interp(t_pk + k * UI, t_lad, v_lad)) / launched
    figs["pulse_cpu_s"] = cpu
    return {tag + k: v for k, v in figs.items()}, (p, f_ac, s21_lad, loss_db, loss_net_db)


def plot(curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    f_net = np.linspace(10e6, 6e9, 600)
    for (label, colour), (p, f_ac, s21_lad, loss_db, loss_net_db) in curves:
        ax.plot(f_net / 1e9, 20 * np.log10(np.abs(channel.network(p, f_net).s[:, 1, 0])),
                color=colour, lw=2, label=f"{label}: network (scikit-rf), {-loss_net_db:.2f} dB")
        ax.plot(f_ac / 1e9, 20 * np.log10(np.abs(s21_lad)), "--", color="k", lw=1,
                label=f"{label}: ladder (ngspice AC), {-loss_db:.2f} dB")
        ax.plot([2], [-loss_db], "o", color="k", ms=4)
    ax.set_xlim(0, 6)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_title("Caimux channel, pads excluded (legend: SDD21 at 2 GHz)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "channel_loss.png")


def main(argv):
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel")
    work.mkdir(parents=True, exist_ok=True)
    figs, curves = {}, []
    for tag, params, ladder, t_stop in BOARDS:
        f, c = board(work, tag, params, ladder, t_stop)
        figs.update(f)
        curves.append(c)

    if "--cost" in argv:
        figs["ladder_cpu_120ns_s"] = run_ngspice(work, "cost",
                                                 deck_cost(ROOT / "channel" / "ladder.sp"))
    t = os.times()
    figs["cpu_s"] = t.user + t.system + t.children_user + t.children_system

    for k, v in figs.items():
        if not np.isfinite(v):
            fail(f"{k} is not a number")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")

    if "--plot" in argv:
        plot(zip((("50 cm", "tab:blue"), ("80 cm", "tab:orange")), curves))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
