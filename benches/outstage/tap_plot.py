#!/usr/bin/env python3
"""Tap level against code beside ideal steering: tap_plot.py deemph|preshoot LOG OUT.PNG [TITLE]"""
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# bench: its codes, the table line's names (level in dB, the changed bit's and the steady
# level's mVpp), the row's least range (dB), the axis labels
TAPS = {
    "deemph": {"codes": range(29), "names": ("deemph_db", "transition_mvpp", "steady_mvpp"),
               "least": 9.0, "ylabel": "de-emphasis (dB)", "xlabel": "post code k"},
    "preshoot": {"codes": range(16), "names": ("preshoot_db", "pre_mvpp", "steady_mvpp"),
                 "least": 3.5, "ylabel": "preshoot (dB)", "xlabel": "pre code j (post 0)"},
}


def read_table(tap, log):
    """{code: (level dB, changed bit mVpp, steady mVpp)} from the deck's table lines."""
    a, b, c = TAPS[tap]["names"]
    t = {}
    for m in re.finditer(rf"^table: code (\d+) {a} (\S+) {b} (\S+) {c} (\S+)",
                         Path(log).read_text(), re.M):
        t[int(m.group(1))] = tuple(float(m.group(i)) for i in (2, 3, 4))
    return t


def ideal(units):
    return 20 * math.log10(80 / (80 - 2 * units))


def plot(tap, t, png, title):
    d = TAPS[tap]
    k = list(d["codes"])
    lv = [t[i][0] for i in k]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(k, [ideal(i) for i in k], "k--", lw=1, label="ideal steering")
    a1.plot(k, lv, "o-", ms=3, label="transistors (mid-bit)")
    a1.axhline(d["least"], color="r", lw=0.8, ls=":")
    a1.set_ylabel(d["ylabel"])
    a1.legend(loc="upper left", fontsize=8)
    a1.set_title(title, fontsize=9)
    a2.bar(k[1:], [lv[i] - lv[i - 1] for i in k[1:]], width=0.7)
    a2.axhline(1.0, color="r", lw=0.8, ls=":")
    a2.axhline(0.1, color="r", lw=0.8, ls=":")
    a2.set_ylabel("step (dB)")
    a2.set_xlabel(d["xlabel"])
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def summary(tap, log, png, title):
    """Plot the log's table into png; the largest departure from ideal steering, as a line."""
    codes = TAPS[tap]["codes"]
    t = read_table(tap, log)
    if sorted(t) != list(codes):
        raise ValueError(f"tap_plot: {len(t)} of {len(codes)} {tap} codes in {log}")
    plot(tap, t, png, title)
    worst = max(codes, key=lambda i: abs(t[i][0] - ideal(i)))
    return (f"largest departure from ideal steering: {t[worst][0] - ideal(worst):+.3f} dB "
            f"at code {worst}; plot {png}")


def main():
    if len(sys.argv) < 4 or sys.argv[1] not in TAPS:
        sys.exit(__doc__)
    tap, log, png = sys.argv[1:4]
    title = sys.argv[4] if len(sys.argv) > 4 else tap
    try:
        print(f"# {summary(tap, log, png, title)}")
    except (ValueError, OSError) as e:
        sys.exit(str(e))


if __name__ == "__main__":
    main()
