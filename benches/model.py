#!/usr/bin/env python3
"""Model bench: the statistical model of the Caimux lane at one corner (command bench `model`).

signoff runs it at each corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD and
$SIGNOFF_DIR set; by hand, `python3 benches/model.py --corner tt` writes the corner's header
(benches/blocks/header.py) and takes the leaves from lane/. It makes its own block runs
(nothing is cached, design review R19):

  term    R(pad) and term_rep against tcode 0-31 (one ngspice run of AC and  model/pulse.py
          DC points)
  clock   duty at the mux clock pins against dcc_code, 45 % and 55 % input    model/clock.py
          (one ngspice run, a few transients, fitted)
  stage   the output stage's Norton pulses of the three taps at four presets  model/pulse.py
          (pre, post) and its pad admittance, at the logic's tcode (one run)
  cal     dcc_rc's step response and gain with strongarm as its load, and    model/cal.py
          strongarm's trip points straight and swapped (one run each)

then runs the logic on that plant (model/loops.py; a logic that cannot run fails the bench),
joins the stage to the channel's scikit-rf network and searches the presets (model/__init__.py,
search; design review R41): every legal (pre, post) (pre 0-15, post 0-28, pre + post <= 40: 458
pairs) ranked by its noise-free peak-distortion opening at the pulse's peak phase, the
statistical eye (model/eye.py, with the duty residual at the logic's dcc_code) scanned on the
best five and on the 29 two-tap presets (pre 0); the best preset is the scanned one with the
largest vertical opening, and the logic is trained again with it loaded. It prints
`name = number`:

  vopen_mv          vertical opening at BER 1e-12 at the eye centre, best preset (row model_vopen)
  training_us       the logic's training time on the plant, the best preset loaded
  tcode dcc_code pre post edge_sel   the codes the logic found and the preset it read back
  vopen_two_tap_mv, post_two_tap     the best two-tap preset (pre 0) and its opening
  pre_ranked, post_ranked, vopen_ranked_mv   the best of the five ranked presets
  pd_mv, search_rank the best preset's peak-distortion opening and its place in the ranking
  presets_ranked, presets_scanned    pairs ranked, pairs scanned statistically
  prbs7_eye_mv      the model's noise-free eye height of 127-bit PRBS7 at that preset
  hopen_ui          phases with an eye open at 1e-12, in UI
  duty_pct          duty at the mux clock pins at dcc_code from the 45 % bench clock (the model's)
  rpad_ohm          R(pad) at tcode; rrep_ohm term_rep's resistance referred to the pad there
  train_err         the logic's error bits at the end of training
  duty_fit_residual_pct_in45/55   the duty fit's largest residual (when a point is left over)
  duty_stopped_codes_in45/55      codes at which the clock at ckm stopped (kept out of the fit)
  per_unit_spread_main/post/pre_pct   how far each tap is from strictly proportional to its units
  tau_*, det_*, cmp_*              the plant's detector poles and gain, and the comparator's
                    trips, from model/cal.py's runs
  cpu_term_s cpu_clock_s cpu_stage_s cpu_cal_s cpu_train_s cpu_search_s cpu_s   CPU seconds of
                    each run (ngspice; the two Icarus trainings), of the search and of the
                    whole bench
and the vertical opening at each two-tap preset (vopen_mv_postK) and at each ranked one
(vopen_mv_preJ_postK).

Outside CI, once at tt (`make model-check`):
  --linearity    the stage run directly at (0, 0), (6, 20) and (15, 25), one bit on all three
                 taps as the muxes give it, against the combination of the four presets:
                 direct_pulse_error_pct_preJ_postK (far-end pulse, largest difference in % of
                 its peak), direct_norton_error_pct_preJ_postK, direct_vopen_mv_preJ_postK
                 beside model_vopen_mv_preJ_postK
  --full-search  the statistical scan of all 458 presets: full_pre, full_post, full_vopen_mv
                 (its best), full_vopen_mv_at_search (the search's choice, scanned the same way),
                 full_rank_of_best (where the ranking put the full search's best)

Plots (PNG in the work folder): model_scan.png (vertical opening at 1e-12 and the BER at the
mid threshold against phase), model_pulse.png (far-end pulse at the best preset) and
model_presets.png (the ranking's peak-distortion opening over (pre, post)).
Exits non-zero when a simulation fails or a figure cannot be computed.
"""
import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
from model import (LEVELS, SimulationError, blocks_source, corner_files,  # noqa: E402
                   model_at_corner, DUTY_IN)
from model import pulse  # noqa: E402


def plots(work, res, corner, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    a = res["arrays"]
    tag = (f"model bench, {corner}: {source}, channel network\npre={res['pre']}, "
           f"post={res['post']}, tcode={res['tcode']}, dcc_code={res['dcc_code']}")
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    x, vo = a["scan"]
    ax.plot(x / pulse.UI, vo * 1e3, "C0", label="vertical opening at 1e-12")
    ax.set_xlabel("sampling phase from the eye centre (UI)")
    ax.set_ylabel("opening (mV)", color="C0")
    ax.axhline(50, color="C0", ls=":", lw=0.8)
    ax2 = ax.twinx()
    ax2.semilogy(a["phase"] / pulse.UI, np.maximum(a["ber"], 1e-21), "C3", label="BER at 0 V")
    ax2.set_ylabel("BER at the mid threshold", color="C3")
    ax2.set_ylim(1e-20, 1)
    ax.set_title(tag, fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(work / "model_scan.png")
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    t, v = a["pulse"]
    tc = a["centre"] + a["t_bit"]
    m = (t > tc - 3 * pulse.UI) & (t < tc + 12 * pulse.UI)
    ax.plot((t[m] - tc) / pulse.UI, v[m] * 1e3, "C0")
    n = np.arange(-3, 12)
    ax.plot(n, np.interp(tc + n * pulse.UI, t, v) * 1e3, "o", color="C1", ms=3)
    ax.set_xlabel("time from the eye centre (UI)")
    ax.set_ylabel("far-end differential pulse (mV)")
    ax.set_title(tag, fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(work / "model_pulse.png")
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    grid = np.full((pulse.PRE_MAX + 1, pulse.POST_MAX + 1), np.nan)
    for (j, k), h in a["pd"].items():
        grid[j, k] = h * 1e3
    im = ax.imshow(grid, origin="lower", aspect="auto", cmap="viridis")
    fig.colorbar(im, ax=ax, label="peak-distortion opening (mV)")
    ax.plot(res["post"], res["pre"], "r*", ms=9, label="best preset")
    ax.set_xlabel("post code")
    ax.set_ylabel("pre code")
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(tag + "\nthe ranking over every legal preset (pre + post <= 40)", fontsize=7)
    fig.tight_layout()
    fig.savefig(work / "model_presets.png")
    plt.close(fig)


def trace_plot(work, res, corner, source):
    """The logic's training on this corner's plant: codes against time (training_trace.csv and
    .png in the work folder), drawn by the rtl bench's own plot (benches/rtl.py)."""
    import importlib.util
    trace = res["arrays"].get("trace") or []
    if not trace:
        raise RuntimeError("the logic's training returned no trace")
    cols = ["t_ns", "state", "tcode", "dcc_code", "swap", "rep_en", "det_mv", "cmp", "term_hi",
            "dcc_hi"]
    path = work / "training_trace.csv"
    with open(path, "w") as fh:
        fh.write(",".join(cols) + "\n")
        for r in trace:
            fh.write(",".join("" if r.get(c) is None else str(r[c]) for c in cols) + "\n")
    spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
    rtl_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rtl_bench)
    rtl_bench.plot_trace(path, work / "training_trace.png",
                         title=f"ctrl_top training on the model's plant at {corner}\n"
                               f"(model bench: RTL on Icarus, plant from block runs: {source})")


LINEARITY_PRESETS = ((0, 0), (6, 20), (15, 25))


def linearity_check(work, header, netlist, vdd, res, presets=LINEARITY_PRESETS):
    """Once, not in CI: the output stage run directly at each preset, one bit on all three taps
    as the muxes give it, against the model's combination of its four presets (the same tcode,
    channel and far end). Per preset: the Norton pulse's and the far-end pulse's largest
    difference in % of the direct run's peak, and the vertical opening of both at 1e-12."""
    from model import eye
    a = res["arrays"]
    stage, far, duty_pct = a["stage"], a["far"], res["duty_pct"]
    d = pulse.Direct(work, header, netlist, vdd, res["tcode"], presets)
    fd = pulse.FarEnd(d)
    out = {"cpu_linearity_s": d.cpu_s}
    worst = 0.0
    for j, k in presets:
        tag = f"pre{j}_post{k}"
        i_mod, _ = stage.norton(j, k)
        i_dir, ys_dir = d.norton(j, k)
        out[f"direct_norton_error_pct_{tag}"] = (100 * np.abs(i_mod - i_dir).max()
                                                 / np.abs(i_dir).max())
        t, v_mod = far.pulse(j, k)
        _, v_dir = fd.response(i_dir, ys_dir)
        err = 100 * np.abs(v_mod - v_dir).max() / np.abs(v_dir).max()
        out[f"direct_pulse_error_pct_{tag}"] = err
        worst = max(worst, err)
        for name, v in (("model", v_mod), ("direct", v_dir)):
            p = eye.Pulse(t, v, pulse.T_BIT)
            out[f"{name}_vopen_mv_{tag}"] = eye.scan(p, duty_pct)[3] * 1e3
    out["direct_pulse_error_pct"] = worst
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--work", help="run folder (default: $SIGNOFF_DIR or build/model/CORNER)")
    ap.add_argument("--duty-in", type=float, default=DUTY_IN)
    ap.add_argument("--linearity", action="store_true",
                    help="also run the output stage directly at three presets against the "
                         "model's combination (one more run; outside CI)")
    ap.add_argument("--txmux", help="the drawn block's extracted netlist in place of "
                    "lane/txmux.sp, by hand (`make model-check` gives build/extracted/txmux.spice)")
    ap.add_argument("--full-search", action="store_true",
                    help="also scan every legal preset statistically, against the search's "
                         "choice (458 scans; outside CI)")
    args = ap.parse_args()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR")
                or ROOT / "build" / "model" / args.corner).resolve()
    t0 = time.process_time()
    try:
        header, netlist, vdd = corner_files(work, args.corner)
        if args.txmux:
            if os.environ.get("SIGNOFF_NETLIST"):
                raise RuntimeError("--txmux is for runs by hand: signoff gives the netlist")
            leaves = [q for q in sorted((ROOT / "lane").glob("*.sp"))
                      if q.stem not in LEVELS and q.stem != "txmux"]
            Path(netlist).write_text("".join(q.read_text() for q in leaves)
                                     + Path(args.txmux).read_text())
        source = blocks_source(netlist)
        res = model_at_corner(work, header, netlist, vdd, args.duty_in, full=args.full_search)
        if args.linearity:
            res.update(linearity_check(work / "linearity", header, netlist, vdd, res))
    except (SimulationError, RuntimeError, OSError, ValueError) as e:
        sys.stderr.write(f"model bench: {e}\n")
        return 1
    plots(work, res, args.corner, source)
    trace_plot(work, res, args.corner, source)
    if args.full_search:
        every = res["arrays"]["full"]
        with open(work / "full_search.csv", "w") as fh:
            fh.write("pre,post,pd_mv,vopen_mv\n")
            for (j, k), v in sorted(every.items()):
                fh.write(f"{j},{k},{res['arrays']['pd'][j, k] * 1e3:.4f},{v * 1e3:.4f}\n")
    res["cpu_model_s"] = time.process_time() - t0
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    res["cpu_s"] = res["cpu_model_s"] + ch.ru_utime + ch.ru_stime
    for k, v in res.items():
        if k == "arrays" or v is None:
            continue
        if isinstance(v, (int, np.integer)):
            print(f"{k} = {int(v)}")
        elif not np.isfinite(v):
            sys.stderr.write(f"model bench: {k} is not a number\n")
            return 1
        else:
            print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
