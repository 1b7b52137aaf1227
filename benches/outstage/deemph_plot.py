#!/usr/bin/env python3
"""De-emphasis against post code: the deemph bench's table beside the ideal current steering.

As the deemph bench's post script (signoff runs it after the deck, in $SIGNOFF_DIR, where the
deck's output is run.log) it writes deemph.png there; by hand:
    python3 benches/outstage/deemph_plot.py RUN.LOG OUT.PNG [TITLE]
The ideal is 20 log10(16 / (16 - 0.4 k)) dB: k of drv_out's 80 units of 0.2 mA moved to the
post tap, which subtracts the previous bit (architecture, "Data path and its timing"). It
prints the largest departure from the ideal as a line without a figure, and exits non-zero
when the table is missing or incomplete.
"""
import math
import os
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = range(29)


def read_table(log):
    """{code: (de-emphasis dB, transition mVpp, steady mVpp)} from the deck's table lines."""
    t = {}
    for m in re.finditer(r"^table: code (\d+) deemph_db (\S+) transition_mvpp (\S+) steady_mvpp (\S+)",
                         Path(log).read_text(), re.M):
        t[int(m.group(1))] = tuple(float(m.group(i)) for i in (2, 3, 4))
    return t


def ideal(k):
    return 20 * math.log10(16 / (16 - 0.4 * k))


def plot(t, png, title):
    k = list(CODES)
    de = [t[i][0] for i in k]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(k, [ideal(i) for i in k], "k--", lw=1, label="ideal steering")
    a1.plot(k, de, "o-", ms=3, label="transistors (mid-bit)")
    a1.axhline(9, color="r", lw=0.8, ls=":")
    a1.set_ylabel("de-emphasis (dB)")
    a1.legend(loc="upper left", fontsize=8)
    a1.set_title(title, fontsize=9)
    steps = [de[i] - de[i - 1] for i in k[1:]]
    a2.bar(k[1:], steps, width=0.7)
    a2.axhline(1.0, color="r", lw=0.8, ls=":")
    a2.axhline(0.1, color="r", lw=0.8, ls=":")
    a2.set_ylabel("step (dB)")
    a2.set_xlabel("post code k")
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def main():
    if len(sys.argv) >= 3:
        log, png = sys.argv[1], sys.argv[2]
        title = sys.argv[3] if len(sys.argv) > 3 else "deemph"
    else:
        d = Path(os.environ.get("SIGNOFF_DIR", "."))
        log, png = d / "run.log", d / "deemph.png"
        title = (f"deemph, {os.environ.get('SIGNOFF_CORNER', '')}, schematic "
                 "(benches/deemph.sp)")
    t = read_table(log)
    if sorted(t) != list(CODES):
        sys.exit(f"deemph_plot: {len(t)} of 29 codes in {log}")
    plot(t, png, title)
    worst = max(CODES, key=lambda i: abs(t[i][0] - ideal(i)))
    print(f"# largest departure from ideal steering: {t[worst][0] - ideal(worst):+.3f} dB "
          f"at code {worst}; plot {png}")


if __name__ == "__main__":
    main()
