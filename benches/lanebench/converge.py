#!/usr/bin/env python3
"""Compare two lane runs of the same deck at different step settings.

Usage: python3 benches/lanebench/converge.py REF_DIR RUN_DIR [BITS]
Each folder holds a lane.txt written by benches/lane.py. Prints the far-end differential
zero crossings of the compared bits matched one to one (largest and RMS difference, ps),
and the difference of the eye height and of the capture setup and hold as lane.py computes
them. A crossing with no partner within 50 ps (a run grazing zero between bits) is counted
and printed as unmatched.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lane  # noqa: E402


def load(d):
    data = np.loadtxt(Path(d) / "lane.txt", skiprows=1)
    return data


def main():
    ref, run = sys.argv[1], sys.argv[2]
    nbits = int(sys.argv[3]) if len(sys.argv) > 3 else 120
    a, b = load(ref), load(run)
    tstop = min(a[-1, 0], b[-1, 0])
    t0 = tstop - nbits * lane.UI - 2 * lane.UI
    ca = lane.crossings(a[:, 0], a[:, 1] - a[:, 2])
    cb = lane.crossings(b[:, 0], b[:, 1] - b[:, 2])
    ca = ca[(ca > t0) & (ca < tstop - lane.UI)]
    d, lone = [], []
    for c in ca:
        k = np.argmin(np.abs(cb - c))
        if abs(cb[k] - c) > 50e-12:
            lone.append(c)
            continue
        d.append(cb[k] - c)
    d = np.array(d) * 1e12
    print(f"crossings = {len(d)}")
    print(f"unmatched = {len(lone)}" + "".join(f" {c * 1e9:.3f}ns" for c in lone))
    print(f"crossing_max_ps = {np.abs(d).max():.3f}")
    print(f"crossing_rms_ps = {np.sqrt((d ** 2).mean()):.3f}")
    vdd = 1.8
    ra, _ = lane.analyse(a, vdd, nbits, a[-1, 0])
    rb, _ = lane.analyse(b, vdd, nbits, b[-1, 0])
    for k in ("eye_height_mv", "capture_setup_ps", "capture_hold_ps"):
        print(f"{k}: {ra[k]:.3f} -> {rb[k]:.3f} ({rb[k] - ra[k]:+.3f}"
              + (f", {100 * (rb[k] / ra[k] - 1):+.2f} %)" if k == "eye_height_mv" else ")"))


if __name__ == "__main__":
    main()
