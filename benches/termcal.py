#!/usr/bin/env python3
"""Termination calibration bench (command bench `termcal`): the logic's TERM through the replica,
then the pad measured at the code it found (design review R4; rows zout_low and zout_high).

  1. term_rep and term_seg against tcode 0-31 (one ngspice run, model/pulse.py's term table)
     and strongarm's trip points at the corner's nominal models (one run, model/cal.py): the
     plant of the logic's TERM loop (model/loops.py). The logic (rtl/, ctrl_top on Icarus)
     trains on it: tcode is the mean of its straight and swapped trip codes.
  2. R(pad) on the transistor output stage at that tcode, each pad in both output states
     (benches/outstage/zout.py, one DC run: the pad sinking the main current and the one not).
  3. The same plant with the comparator's 3 sigma offset inserted, straight, +-OS_3SIGMA_MV
     (strongarm's offset bench over 50 mismatch samples: about 4 mV for one decision; the
     second review's case 4): the logic's mean code must stay within one LSB of step 1's.

Prints `name = number`:
  zout_ohm            each of the two states' R(pad) at tcode, one line each (rows zout_low,
                      zout_high: every value printed under the name is judged)
  zout_sink_ohm zout_nosink_ohm   the same, named by state
  tcode               the logic's code; ideal_tcode: the code whose replica is nearest REXT
  code_nearest_50     the code whose mean R(pad) over the two states is nearest 50 ohm
  trip_straight trip_swapped      the logic's two trip codes (swap = 0, 1)
  term_err            the logic's TERM error bit (1: the search ended at an end code)
  rep_err_pct         (R_rep / M - R(pad)) / R(pad) at tcode, R(pad) the two states' mean
  rpad_ohm rrep_ohm   the term table's R(pad) (10 MHz, pads at the common mode) and R_rep / M
  cmp_offset_mv       strongarm's offset at the nominal models (the plant's); cmp_residual_mv
  tcode_os_plus tcode_os_minus   the logic's code with +-OS_3SIGMA_MV in the plant, their
                      trip codes, and os_code_shift (the larger distance from tcode, LSB)
  zout_os_worst_ohm   the R(pad) farthest from 50 ohm over both states at those codes
  cpu_s               CPU seconds of the whole bench (ngspice and Icarus)
Exits non-zero when a run fails or a figure cannot be had.

signoff runs it with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_DIR set. By hand:
python3 benches/termcal.py --corner tt (writes the corner's header, takes the leaves from lane/;
run folder build/termcal/CORNER).
"""
import argparse
import dataclasses
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "outstage"))
import model  # noqa: E402
from model import loops  # noqa: E402
import zout  # noqa: E402

# strongarm's offset for one decision, |mean| + 3 sigma: 4.03 mV (its offset bench, tt, 50
# mismatch samples, sigma 1.33 mV), taken as 4 mV either way
OS_3SIGMA_MV = 4.0


def plot(path, tab, term, tcode, tag):
    """R(pad) in both output states and the replica (referred to the pad) against tcode."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c = tab["tcode"]
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.plot(c, tab["r_sink"], "C0.-", lw=0.8, label="R(pad), sinking main")
    ax.plot(c, tab["r_nosink"], "C1.-", lw=0.8, label="R(pad), not sinking")
    ax.plot(c, term["r_rep"], "C2--", lw=0.8, label="term_rep / M")
    ax.axhline(50, color="k", ls=":", lw=0.8)
    for y in (45, 55):
        ax.axhline(y, color="C3", ls=":", lw=0.8)
    ax.axvline(tcode, color="C3", lw=0.8, label=f"logic's tcode {tcode}")
    ax.set_xlabel("tcode")
    ax.set_ylabel("ohm")
    ax.legend(fontsize=7)
    ax.set_title(tag, fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--work", help="run folder by hand (default build/termcal/CORNER)")
    a = ap.parse_args()
    t0 = time.process_time()
    if os.environ.get("SIGNOFF_HEADER"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        work = Path(a.work or ROOT / "build" / "termcal" / a.corner).resolve()
    try:
        header, netlist, vdd = model.corner_files(work, a.corner)
        r = model.term_code(work / "term", header, netlist, vdd)
        tr, term, plant = r["trained"], r["term"], r["plant"]
        tcode = r["tcode"]
        tab = zout.table(work / "zout", header, netlist, vdd)
        r_sink, r_nosink = zout.zout_at(tab, tcode)
        r_mean = (r_sink + r_nosink) / 2
        cases = {}
        for tag, os_mv in (("plus", OS_3SIGMA_MV), ("minus", -OS_3SIGMA_MV)):
            p = dataclasses.replace(plant, cmp_offset_mv=os_mv, name=f"termcal_os_{tag}")
            cases[tag] = loops.train(p, model.DUTY_IN, seed=1, work=work / f"train_os_{tag}")
    except (model.SimulationError, zout.SimulationError, RuntimeError, OSError, ValueError,
            ImportError) as e:
        sys.exit(f"termcal: {e}")
    shift = max(abs(int(c["tcode"]) - tcode) for c in cases.values())
    worst = max((x for c in cases.values() for x in zout.zout_at(tab, int(c["tcode"]))),
                key=lambda x: abs(x - 50.0))
    plot(work / "termcal.png", tab, term, tcode,
         f"termcal bench, {a.corner}: schematic outstage and term_rep, the logic (rtl/) "
         f"trained on them; tcode {tcode}")
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - t0 + ch.ru_utime + ch.ru_stime
    print(f"# termcal at corner {a.corner}: schematic (lane/term_rep.sp, term_seg.sp, "
          "outstage.sp, strongarm.sp), the logic (rtl/) trained on the plant of these runs")
    print(f"zout_ohm = {r_sink:.4f}")
    print(f"zout_ohm = {r_nosink:.4f}")
    vals = {
        "zout_sink_ohm": r_sink, "zout_nosink_ohm": r_nosink,
        "tcode": tcode, "ideal_tcode": int(tr["ideal_tcode"]),
        "code_nearest_50": int(zout.nearest_50(tab)),
        "trip_straight": int(tr["term_trips"][0]), "trip_swapped": int(tr["term_trips"][1]),
        "term_err": int(tr["train_err"]) & 1,
        "rep_err_pct": (float(term["r_rep"][tcode]) - r_mean) / r_mean * 100,
        "rpad_ohm": float(term["r_pad"][tcode]), "rrep_ohm": float(term["r_rep"][tcode]),
        "term_mv_per_ohm": float(term["mv_per_ohm"]),
        "cmp_offset_mv": r["os"]["offset_mv"], "cmp_residual_mv": r["os"]["residual_mv"],
        "tcode_os_plus": int(cases["plus"]["tcode"]),
        "trip_straight_os_plus": int(cases["plus"]["term_trips"][0]),
        "trip_swapped_os_plus": int(cases["plus"]["term_trips"][1]),
        "tcode_os_minus": int(cases["minus"]["tcode"]),
        "trip_straight_os_minus": int(cases["minus"]["term_trips"][0]),
        "trip_swapped_os_minus": int(cases["minus"]["term_trips"][1]),
        "os_code_shift": shift, "zout_os_worst_ohm": worst,
        "cpu_s": cpu,
    }
    for k, v in vals.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
