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
  stage   the output stage's Norton pulses of both taps at two post codes    model/pulse.py
          and its pad admittance, at the logic's tcode (one ngspice run)
  cal     dcc_rc's step response and gain with strongarm as its load, and    model/cal.py
          strongarm's trip points straight and swapped (one run each)

then runs the logic on that plant (model/loops.py; a logic that cannot run fails the bench),
joins the stage to the
channel's scikit-rf network, and computes the statistical eye at every post code with the
duty residual at the logic's dcc_code (model/eye.py). The best preset is the post code with the
largest vertical opening. It prints `name = number`:

  vopen_mv          vertical opening at BER 1e-12 at the eye centre, best preset (row model_vopen)
  training_us       the logic's training time on the plant
  tcode dcc_code post edge_sel   the codes the logic found
  prbs7_eye_mv      the model's noise-free eye height of 127-bit PRBS7 at that preset
  hopen_ui          phases with an eye open at 1e-12, in UI
  duty_pct          duty at the mux clock pins at dcc_code from the 45 % bench clock (the model's)
  rpad_ohm          R(pad) at tcode; rrep_ohm term_rep's resistance referred to the pad there
  train_err         the logic's error bits at the end of training
  duty_fit_residual_pct_in45/55   the duty fit's largest residual (when a point is left over)
  duty_stopped_codes_in45/55      codes at which the clock at ckm stopped (kept out of the fit)
  per_unit_spread_main/post_pct   how far each tap is from strictly proportional to its units
  tau_*, det_*, cmp_*              the plant's detector poles and gain, and the comparator's
                    trips, from model/cal.py's runs
  cpu_term_s cpu_clock_s cpu_stage_s cpu_cal_s cpu_train_s cpu_s   CPU seconds of each run
                    (ngspice; the two Icarus trainings) and of the whole bench
and the vertical opening at each post code (vopen_mv_postK).

Plots (PNG in the work folder): model_scan.png (vertical opening at 1e-12 and the BER at the
mid threshold against phase) and model_pulse.png (far-end pulse at the best preset).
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
from model import SimulationError, corner_files, model_at_corner, DUTY_IN  # noqa: E402
from model import pulse  # noqa: E402


def plots(work, res, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    a = res["arrays"]
    tag = (f"model bench, {corner}, schematic blocks + channel network, post={res['post']}, "
           f"tcode={res['tcode']}, dcc_code={res['dcc_code']}")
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


def trace_plot(work, res, corner):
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
                         title=f"ctrl_top training on the model's plant at {corner} "
                               f"(model bench: RTL on Icarus, schematic block runs)")


def linearity_check(work, header, netlist, vdd, tcode, k_mid=16):
    """Once, not in CI: a third code's run against the affine form between K_A and K_B.
    Prints the far-end pulse's largest difference in % of its peak."""
    st = pulse.Stage(work, header, netlist, vdd, tcode, codes=(pulse.K_A, k_mid, pulse.K_B))
    fe = pulse.FarEnd(st)
    pred = fe.pulse(k_mid)[1]                       # the line between K_A and K_B
    meas = fe.response(*st.norton(k_mid, k_mid, pulse.K_B))[1]   # k_mid's own run
    err = 100 * np.abs(pred - meas).max() / np.abs(meas).max()
    pm, pp = st.proportionality()
    return {"pulse_affine_error_pct": err, "per_unit_spread_main_pct": pm,
            "per_unit_spread_post_pct": pp, "cpu_linearity_s": st.cpu_s}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--work", help="run folder (default: $SIGNOFF_DIR or build/model/CORNER)")
    ap.add_argument("--duty-in", type=float, default=DUTY_IN)
    ap.add_argument("--linearity", action="store_true",
                    help="also check the affine form at a third post code (one more run)")
    args = ap.parse_args()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR")
                or ROOT / "build" / "model" / args.corner).resolve()
    t0 = time.process_time()
    try:
        header, netlist, vdd = corner_files(work, args.corner)
        res = model_at_corner(work, header, netlist, vdd, args.duty_in)
        if args.linearity:
            res.update(linearity_check(work / "linearity", header, netlist, vdd, res["tcode"]))
    except (SimulationError, RuntimeError, OSError, ValueError) as e:
        sys.stderr.write(f"model bench: {e}\n")
        return 1
    plots(work, res, args.corner)
    trace_plot(work, res, args.corner)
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
