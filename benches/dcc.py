#!/usr/bin/env python3
"""Duty-cycle bench `dcc`: the logic's DCC code on the corner's plant, then the duty at ckm."""
import argparse
import dataclasses
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import cal, clock, loops  # noqa: E402

# strongarm's offset for one decision, |mean| + 3 sigma: 4.03 mV (its offset bench, tt, 50
# mismatch samples), taken as 4 mV either way
OS_3SIGMA_MV = 4.0


def check_deck(header, netlist, vdd, levels, code, duty_in):
    """model/clock.py's clock run at one code and input duty, with dcc_rc on ckm as in the lane
    (caimux_lane: Xdrc on ckm_p/ckm_n and 5 fF of wire a side)."""
    text = clock.clock_deck(header, netlist, vdd, levels, codes=(code,), duties=(duty_in,))
    extra = ["* dcc_rc on the mux clock pins, as caimux_lane places it",
             "Xdrc ckm_p ckm_n fdc_p fdc_n vdd 0 dcc_rc",
             "CW_ckm_p ckm_p 0 5f", "CW_ckm_n ckm_n 0 5f",
             # the filter starts at the clock's mean at 50 % (vdd - 0.5 V a side), where the
             # loop leaves it: from the operating point's static clock levels it would carry
             # +-9 uA into ckm for the whole run (its slow pole is ~80 ns)
             f".ic v(xdrc.m_p)={vdd - 0.5:.4f} v(xdrc.m_n)={vdd - 0.5:.4f} "
             f"v(fdc_p)={vdd - 0.5:.4f} v(fdc_n)={vdd - 0.5:.4f}"]
    head, tail = text.split("\n.control\n", 1)
    return head + "\n" + "\n".join(extra) + "\n.control\n" + tail


def plot(path, trace, tag):
    """The logic's DCC search on the plant: dcc_code and dcc_rc's output against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [r for r in trace if r["state"].startswith("DCC")] or trace
    t = np.array([r["t_ns"] for r in rows]) / 1e3
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.step(t, [r["dcc_code"] for r in rows], "C0", where="post")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("dcc_code", color="C0")
    ax2 = ax.twinx()
    ax2.plot(t, [r["det_mv"] for r in rows], "C3", lw=0.8)
    ax2.axhline(0, color="C3", ls=":", lw=0.8)
    ax2.set_ylabel("dcc_rc output (mV)", color="C3")
    ax.set_title(tag, fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--duty-in", type=float, default=None,
                    help="input duty in %% (default $SIGNOFF_DUTY_IN)")
    ap.add_argument("--work", help="run folder by hand (default build/dcc/CORNER_dDUTY)")
    a = ap.parse_args()
    env = os.environ.get("SIGNOFF_DUTY_IN")
    if a.duty_in is None and env is None:
        sys.exit("dcc: no input duty ($SIGNOFF_DUTY_IN or --duty-in)")
    duty_in = float(a.duty_in if a.duty_in is not None else env)
    t0 = time.process_time()
    if os.environ.get("SIGNOFF_HEADER"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        work = Path(a.work or ROOT / "build" / "dcc" / f"{a.corner}_d{duty_in:g}").resolve()
    levels = [ROOT / "lane" / f"{lv}.sp" for lv in model.CLOCK_LEVELS]
    try:
        header, netlist, vdd = model.corner_files(work, a.corner)
        r = model.duty_code(work / "plant", header, netlist, vdd, duty_in, levels)
        tr, s = r["trained"], r["sense"]
        code = r["dcc_code"]
        chk = work / "check"
        model.run_ngspice(chk, "check", check_deck(header, netlist, vdd, levels, code, duty_in),
                          [f"ckm_d{int(duty_in)}_c{code & 0x7F}.txt"])
        # the same plant with the comparator's 3 sigma offset: the mean of the straight and
        # swapped trip codes must stay put (the fitted duty at those codes, no more runs)
        cases = {}
        for tag, os_mv in (("plus", OS_3SIGMA_MV), ("minus", -OS_3SIGMA_MV)):
            p = dataclasses.replace(r["plant"], cmp_offset_mv=os_mv, name=f"dcc_os_{tag}")
            cases[tag] = loops.train(p, duty_in, seed=1, work=work / f"train_os_{tag}")
        t, v = np.loadtxt(chk / f"ckm_d{int(duty_in)}_c{code & 0x7F}.txt", skiprows=1).T[:2]
        # a clock stopped high or low at ckm is a measured duty of 100 or 0 % (clock.duty_of:
        # every sample after the settling time on one side), and the row judges it
        d = clock.duty_of(t, v, clock.T_SETTLE)
        stopped = not 0.0 < d < 100.0
        mean = None if stopped else cal.whole_periods_mean(t, v, clock.T_SETTLE)
        if mean is None and not stopped:
            raise RuntimeError("no whole period at ckm to read the detector from")
    except (model.SimulationError, RuntimeError, OSError, ValueError, ImportError) as e:
        sys.exit(f"dcc: {e}")
    plot(work / "dcc_trace.png", tr["trace"],
         f"dcc bench, {a.corner}, duty_in {duty_in:g} %: the logic (rtl/) on the plant of "
         f"block runs ({model.blocks_source(netlist)});\ndcc_code {code}, D {d:.2f} % at ckm")
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - t0 + ch.ru_utime + ch.ru_stime
    print(f"# dcc at corner {a.corner}, duty_in {duty_in:g} %: {model.blocks_source(netlist)} "
          "(lane/ckbuf_dcc.sp, idac_dcc.sp, txfinal.sp, dcc_rc.sp, strongarm.sp), the logic "
          "(rtl/) trained on the plant of these runs")
    if stopped:
        print(f"# the clock at ckm has stopped at dcc_code {code}: duty {d:g} %")
    vals = {
        "duty_error_pct": abs(d - 50.0), "duty_pct": d,
        "sense_duty_pct": d if stopped else 50.0 + mean * 1e3 / s["gain_mv_pct"],
        "ckm_stopped": int(stopped),
        "model_duty_pct": float(r["plant"].duty_pct(code, duty_in)) - s["v0_pct"],
        "dcc_code": code, "codes_to_low": code + 64, "codes_to_high": 63 - code,
        "ideal_dcc_code": int(tr["ideal_dcc_code"]),
        "trip_straight": int(tr["dcc_trips"][0]), "trip_swapped": int(tr["dcc_trips"][1]),
        "dcc_end": int(tr["dcc_end"]), "dcc_tmo": int(tr["dcc_tmo"]),
        "dcc_err": (int(tr["train_err"]) >> 1) & 1,
        "training_us": float(tr["training_us"]),
    }
    for tag, c in cases.items():
        vals[f"dcc_code_os_{tag}"] = int(c["dcc_code"])
        vals[f"trip_straight_os_{tag}"] = int(c["dcc_trips"][0])
        vals[f"trip_swapped_os_{tag}"] = int(c["dcc_trips"][1])
    vals["os_code_shift"] = max(abs(int(c["dcc_code"]) - code) for c in cases.values())
    vals["model_duty_error_os_pct"] = max(
        abs(r["plant"].duty_pct(int(c["dcc_code"]), duty_in) - s["v0_pct"] - 50.0)
        for c in cases.values())
    vals.update(cal.summary(r["det"], r["os"], s))
    vals["cpu_plant_s"] = r["cpu_s"]
    vals["cpu_s"] = cpu
    for k, x in vals.items():
        print(f"{k} = {x}" if isinstance(x, int) else f"{k} = {x:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
