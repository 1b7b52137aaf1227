#!/usr/bin/env python3
"""Preshoot against pre code: the preshoot bench's table beside the ideal current steering.

The preshoot bench (benches/outstage/atcode.py preshoot) calls summary() on its deck's log and
writes preshoot.png in its run folder; by hand, on such a log:
    python3 benches/outstage/preshoot_plot.py PRESHOOT.LOG OUT.PNG [TITLE]
The ideal is 20 log10(80 / (80 - 2 j)) dB: j of drv_out's 80 units of 0.2 mA moved to the pre
tap, which subtracts the next bit (architecture, "Three-tap FFE"), the post tap off.
summary() returns the largest departure from the ideal as a line without a figure, and raises
ValueError (by hand: exits non-zero) when the table is missing or incomplete.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = range(16)


def read_table(log):
    """{code: (preshoot dB, pre-bit mVpp, steady mVpp)} from the deck's table lines."""
    t = {}
    for m in re.finditer(r"^table: code (\d+) preshoot_db (\S+) pre_mvpp (\S+) steady_mvpp (\S+)",
                         Path(log).read_text(), re.M):
        t[int(m.group(1))] = tuple(float(m.group(i)) for i in (2, 3, 4))
    return t


def ideal(j):
    return 20 * math.log10(80 / (80 - 2 * j))


def plot(t, png, title):
    k = list(CODES)
    ps = [t[i][0] for i in k]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(k, [ideal(i) for i in k], "k--", lw=1, label="ideal steering")
    a1.plot(k, ps, "o-", ms=3, label="transistors (mid-bit)")
    a1.axhline(3.5, color="r", lw=0.8, ls=":")
    a1.set_ylabel("preshoot (dB)")
    a1.legend(loc="upper left", fontsize=8)
    a1.set_title(title, fontsize=9)
    steps = [ps[i] - ps[i - 1] for i in k[1:]]
    a2.bar(k[1:], steps, width=0.7)
    a2.axhline(1.0, color="r", lw=0.8, ls=":")
    a2.axhline(0.1, color="r", lw=0.8, ls=":")
    a2.set_ylabel("step (dB)")
    a2.set_xlabel("pre code j (post 0)")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def summary(log, png, title):
    """Plot the log's table into png; the largest departure from ideal steering, as a line."""
    t = read_table(log)
    if sorted(t) != list(CODES):
        raise ValueError(f"preshoot_plot: {len(t)} of {len(CODES)} codes in {log}")
    plot(t, png, title)
    worst = max(CODES, key=lambda i: abs(t[i][0] - ideal(i)))
    return (f"largest departure from ideal steering: {t[worst][0] - ideal(worst):+.3f} dB "
            f"at code {worst}; plot {png}")


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    log, png = sys.argv[1], sys.argv[2]
    title = sys.argv[3] if len(sys.argv) > 3 else "preshoot"
    try:
        print(f"# {summary(log, png, title)}")
    except (ValueError, OSError) as e:
        sys.exit(str(e))


if __name__ == "__main__":
    main()
