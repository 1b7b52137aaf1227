#!/usr/bin/env python3
"""fbdiv2's start from power-up, both initial states, one corner."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import header as hdr  # noqa: E402

LEAVES = ["bias_mirror", "cml_buf", "idac_dcc", "ck_swap", "fbmcml_latch", "cml2cmos", "cmos_div2"]
LEVELS = ["ckbuf_dcc", "fbdiv2"]
T_STOP = 30e-9


def deck(vdd, state):
    hi, lo = vdd, vdd - 0.4
    a, b = (hi, lo) if state == "a" else (lo, hi)
    per, tr, th = 500e-12, 30e-12, 0.45 * 500e-12
    ckh, ckl = vdd - 0.05, vdd - 0.55
    L = ["* fbdiv2 start from power-up (benches/blocks/divstart.py)", ".include header.spice"]
    L += [f".include {ROOT / 'lane' / (c + '.sp')}" for c in LEAVES + LEVELS]
    L += [".option num_threads=1",
          f"Vdd vdd 0 {vdd}", "Ibias 0 ibias 100u", "Rbias ibias 0 1meg",
          f"Vckp ckp_s 0 pulse({ckl} {ckh} 0 {tr} {tr} {th - tr} {per})",
          f"Vckn ckn_s 0 pulse({ckh} {ckl} 0 {tr} {tr} {th - tr} {per})",
          "Rckp ckp_s ck2g_p 50", "Rckn ckn_s ck2g_n 50",
          "Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror",
          "Xckb ck2g_p ck2g_n ck_p ck_n 0 0 0 0 0 0 0 nb_ck vdd 0 ckbuf_dcc",
          "Xsw ck_p ck_n 0 ckd_p ckd_n nb_div vdd 0 ck_swap",
          "Xdiv ckd_p ckd_n c1g_p c1g_n nb_div vdd 0 fbdiv2",
          "Xc2c c1g_p c1g_n ck1g ck1gb nb_c2c vdd 0 cml2cmos",
          "Xd1 ck1g ck1gb c500 c500b 0 vdd 0 cmos_div2",
          "Xd2 c500 c500b clk250 clk250b 0 vdd 0 cmos_div2",
          "Xd3 clk250 clk250b clk125 clk125b 0 vdd 0 cmos_div2",
          # the lane's wire loads on these nets (caimux_lane, tree16to2) and txfinal's clock pins
          # stand-in: 50 fF of spine on ck_p/ck_n
          "Cw1 ck_p 0 50f", "Cw2 ck_n 0 50f", "Cw3 ckd_p 0 20f", "Cw4 ckd_n 0 20f",
          "Cw5 c1g_p 0 20f", "Cw6 c1g_n 0 20f", "Cw7 ck1g 0 20f", "Cw8 ck1gb 0 20f",
          "Cw9 c500 0 20f", "Cw10 c500b 0 20f", "Cw11 clk250 0 20f", "Cw12 clk250b 0 20f",
          "Cw13 clk125 0 20f", "Cw14 clk125b 0 20f",
          # ngspice has no noise: the two latches set apart at t = 0 on nets of this level (fbdiv2's
          # q is c1g here, m is xdiv.m); state a: c1g_p and m_p high, state b the opposite
          f".ic v(c1g_p)={a} v(c1g_n)={b} v(xdiv.m_p)={a} v(xdiv.m_n)={b}",
          ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=7",
          f"tran 1p {T_STOP} 0 10p",
          "wrdata div.txt v(c1g_p)-v(c1g_n) v(ck1g) v(c500) v(clk250) v(clk125)",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def freq_mhz(t, x, level, t0):
    s = x - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    c = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    c = c[c > t0]
    return (len(c) - 1) / (c[-1] - c[0]) / 1e6 if len(c) >= 3 else 0.0


def main():
    # divstart.py CORNER: $SIGNOFF_DIR/STATE under signoff, else build/blocks/divstart/CORNER/STATE
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    vdd = hdr.ALL[corner][1]
    if corner not in hdr.ALL:
        sys.exit(f"divstart: unknown corner {corner}")
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / "divstart" / corner)
    bad = 0
    f_c1g, f_125 = [], []
    for state in ("a", "b"):
        work = base / state
        work.mkdir(parents=True, exist_ok=True)
        (work / "header.spice").write_text(hdr.header(corner))
        hdr.spiceinit(work)
        (work / "deck.sp").write_text(deck(vdd, state))
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
        log = p.stdout + p.stderr
        (work / "run.log").write_text(log)
        if p.returncode or not (work / "div.txt").exists() or not hdr.compat_ok(log):
            sys.exit(f"divstart: ngspice failed ({work}/run.log)")
        warn = [ln for ln in log.splitlines() if "warning" in ln.lower() and
                ("ic" in ln.lower() or "node" in ln.lower())]
        for w in warn:
            print(f"# {state}: {w}")
        bad += len(warn)
        d = np.loadtxt(work / "div.txt")
        t = d[:, 0]
        f = [freq_mhz(t, d[:, 1], 0.0, 4e-9)] + \
            [freq_mhz(t, d[:, k], vdd / 2, 4e-9) for k in (2, 3, 4, 5)]
        for name, v in zip(("f_c1g", "f_ck1g", "f_ck500", "f_clk250", "f_clk125"), f):
            print(f"{name}_{state}_mhz = {v:.2f}")
        f_c1g.append(f[0])
        f_125.append(f[4])
    # 100 % when fbdiv2 stalls or follows the 2 GHz clock undivided
    print(f"f_c1g_err_pct = {max(abs(x - 1000.0) / 10.0 for x in f_c1g):.3f}")
    print(f"f_clk125_min_mhz = {min(f_125):.2f}")
    print(f"ic_warnings = {bad}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
