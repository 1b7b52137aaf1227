#!/usr/bin/env python3
"""The closed calibration run: the logic's TERM and DCC searches on transistors, in one run."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import clock  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = ROOT / "benches" / "blocks" / "dccloop_top.sv"
T_MAX_US = 14.0      # a bound, not the stop: the logic's time-outs end a phase well before it
T_TAIL = 10e-9       # duty window after the codes settle (train_done + 2 ns .. + 12 ns)


def deck(header, netlist, vdd, levels, duty_in, vvp, ns=None):
    bits_t = [f"t{i}" for i in range(5)]
    bits_d = [f"d{i}" for i in range(7)]
    L = ["* Caimux: the logic's TERM and DCC searches closed on transistors "
         "(benches/blocks/dccloop.py)",
         f".include {header}", f".include {netlist}"]
    L += [f".include {lv}" for lv in levels]
    L += [".option num_threads=1",
          # XSPICE devices cut trtol to 1; the lane's setting gives it back (docs/failures.md)
          ".option xtrtol=7",
          f".param th={duty_in / 100 * clock.PERIOD:.6e}"]
    L += clock.clock_path(vdd, sel=None)
    L += ["* calibration, as caimux_lane wires it",
          "Rext rext vdd 400", "CW_rext rext 0 20f",
          "Xrep rext tcode0 tcode1 tcode2 tcode3 tcode4 rep_en swap vrep nb_drv vdd 0 term_rep",
          "Xcmt rext vrep cmp_clk swap term_hi term_hib vdd 0 strongarm",
          "Xdrc ckm_p ckm_n fdc_p fdc_n vdd 0 dcc_rc",
          "Xcmd fdc_p fdc_n cmp_clk swap dcc_hi dcc_hib vdd 0 strongarm",
          "CW_ckm_p ckm_p 0 5f", "CW_ckm_n ckm_n 0 5f",
          "* the logic (d_cosim on Icarus) and its bridges",
          f".model dut d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
          f".model tohi adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
          f".model toan dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
          "ain [term_hi dcc_hi] [term_q dcc_q] tohi",
          "adut [term_q dcc_q] [" + " ".join(b + "q" for b in bits_t[::-1] + bits_d[::-1])
          + " swap_q rep_en_q cmp_clk_q sel_q done_q err1_q err0_q end_q] dut",
          "aout [" + " ".join(b + "q" for b in bits_t + bits_d)
          + " swap_q rep_en_q cmp_clk_q sel_q done_q end_q] ["
          + " ".join(f"tcode{i}" for i in range(5)) + " " + " ".join(f"c{i}" for i in range(7))
          + " swap rep_en cmp_clk sel done end] toan",
          ".save v(ckm_p) v(ckm_n) v(fdc_p) v(fdc_n) v(done) v(end)",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=10"]
    # no initial condition anywhere: dcc_rc settles from the operating point during TERM and the
    # first DCC wait, as at power-up; the run stops at end, 12 ns after train_done
    if ns is None:
        L += [f"stop when v(end) > {vdd / 2}"]
        tstop = T_MAX_US * 1e-6
    else:
        tstop = ns * 1e-9
    L += [f"tran 1p {tstop:.4e} 0 10p",
          "rusage time",
          "print length(time)",
          "wrdata loop.txt v(ckm_p)-v(ckm_n) v(fdc_p)-v(fdc_n) v(done)",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def plot(work, out, title):
    """The closed run: dcc_code and tcode at each comparison, and dcc_rc's output, against time
    (from the run's result.txt and loop.txt)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    steps = [ln.split() for ln in (work / "result.txt").read_text().splitlines()
             if ln.startswith("# step")]
    ts = np.array([float(x[4]) for x in steps]) / 1e3
    code = [int(x[12]) for x in steps]
    sw = np.array([int(x[8]) for x in steps])
    st = np.array([int(x[6]) for x in steps])
    t, f = np.loadtxt(work / "loop" / "loop.txt", skiprows=1, usecols=(0, 2)).T
    fig, ax = plt.subplots(figsize=(5.6, 3.2), dpi=100)
    dcc = st == 2
    for run, colour, label in ((0, "C0", "dcc_code, straight"), (1, "C2", "dcc_code, swapped")):
        x, y = ts[dcc & (sw == run)], np.array(code)[dcc & (sw == run)]
        # each code is held over the wait that ends at its comparison
        x = np.concatenate([[x[0] - (x[1] - x[0])], x])
        y = np.concatenate([[y[0]], y])
        ax.step(x, y, colour, where="pre", label=label)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("dcc_code (held until its comparison)")
    ax.legend(fontsize=6, loc="upper left")
    ax2 = ax.twinx()
    k = max(1, len(t) // 20000)
    ax2.plot(t[::k] * 1e6, f[::k] * 1e3, "C3", lw=0.6)
    ax2.axhline(0, color="C3", ls=":", lw=0.8)
    ax2.set_ylabel("dcc_rc output f_p - f_n (mV)", color="C3")
    ax2.set_ylim(-60, 60)
    ax.set_title(title, fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def compile_logic(work):
    work.mkdir(parents=True, exist_ok=True)
    out = work / "dccloop"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(TOP), *map(str, RTL)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{p.stdout}{p.stderr}")
    return out.name


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--duty-in", type=float, default=45.0)
    ap.add_argument("--ns", type=float, help="cost run: stop after this many ns")
    ap.add_argument("--no-static", action="store_true", help="skip the static search")
    ap.add_argument("--plot", metavar="PNG", help="only plot an earlier run of this corner and "
                    "duty (its result.txt and loop.txt) to PNG")
    a = ap.parse_args()
    work = (ROOT / "build" / "dccloop" / f"{a.corner}_d{a.duty_in:g}").resolve()
    if a.plot:
        plot(work, a.plot, f"DCC search closed on transistors, {a.corner}, input duty "
                           f"{a.duty_in:g} % (benches/blocks/dccloop.py, schematic)")
        return
    levels = [ROOT / "lane" / f"{lv}.sp" for lv in model.CLOCK_LEVELS]
    header, netlist, vdd = model.corner_files(work, a.corner)
    res = {}
    if not (a.no_static or a.ns):
        r = model.duty_code(work / "plant", header, netlist, vdd, a.duty_in, levels)
        tr = r["trained"]
        ts, tw = tr["dcc_trips"]
        res.update(static_dcc_code=r["dcc_code"], static_trip_straight=ts,
                   static_trip_swapped=tw, ideal_dcc_code=tr["ideal_dcc_code"],
                   static_training_us=tr["training_us"], cpu_s_static=r["cpu_s"])
    loop = work / "loop"
    vvp = compile_logic(loop)
    cpu, log = model.run_ngspice(loop, "loop", deck(header, netlist, vdd, levels, a.duty_in,
                                                     vvp, a.ns), ["loop.txt"])
    res["cpu_s_loop"] = cpu
    steps = re.findall(r"^dccloop step (\d+) t_ns ([\d.]+) state (\d) swap (\d) tcode (\d+) "
                       r"dcc_code (-?\d+)", log, re.M)
    res["steps"] = len(steps)
    pts = re.search(r"length\(time\)\s*=\s*([\d.e+]+)", log)
    res["tran_points"] = float(pts.group(1)) if pts else float("nan")
    if a.ns:
        t = np.loadtxt(loop / "loop.txt", skiprows=1, usecols=0)
        res["sim_ns"] = t[-1] * 1e9
        res["cpu_s_per_ns"] = cpu / (t[-1] * 1e9)
    else:
        done = re.search(r"^dccloop done t_ns ([\d.]+) tcode (\d+) dcc_code (-?\d+) "
                         r"trip_straight (-?\d+) trip_swapped (-?\d+) flags (\d+)", log, re.M)
        if not done:
            raise RuntimeError("the logic did not finish training within the run")
        t_done = float(done.group(1)) * 1e-9
        res.update(loop_done_us=t_done * 1e6, loop_tcode=int(done.group(2)),
                   loop_dcc_code=int(done.group(3)), loop_trip_straight=int(done.group(4)),
                   loop_trip_swapped=int(done.group(5)), loop_err=int(done.group(6)))
        t, v = np.loadtxt(loop / "loop.txt", skiprows=1, usecols=(0, 1)).T
        if t[-1] < t_done + T_TAIL:
            raise RuntimeError("the run ended before the duty window after training")
        res["duty_end_pct"] = clock.duty_of(t, v, t[-1] - T_TAIL)
        # the closed run against the static search on the same corner's plant: within one code
        if "static_dcc_code" in res:
            res["code_diff"] = res["loop_dcc_code"] - res["static_dcc_code"]
    lines = [f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}" for k, v in res.items()]
    lines += [f"# step {s[0]} t_ns {s[1]} state {s[2]} swap {s[3]} tcode {s[4]} dcc_code {s[5]}"
              for s in steps]
    (work / "result.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (model.SimulationError, RuntimeError, OSError, ValueError) as e:
        sys.exit(f"dccloop: {e}")
