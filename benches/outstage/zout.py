#!/usr/bin/env python3
"""R(pad) against the termination code: the model's table for calibration and the termcal row."""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
STAGE = ROOT / "lane" / "outstage.sp"
LEAVES = ("bias_mirror", "predrv", "drv_out", "term_seg", "pad_esd")
# test current (A): about 2.5 mV at a pad; the table moved by under 0.005 ohm against 10 uA
# (tt), so the secant is the slope
DI = 100e-6
R_FAR = 50.0         # far-end resistance a side (ohm), taken out: R_pad = 1/(1/R_meas - 1/R_FAR)
N_CODES = 32


class SimulationError(RuntimeError):
    pass


def code_bit(b):
    """A B-source expression for bit b of the swept code (rounded, so a sweep value of
    2.9999999 is code 3)."""
    c = "floor(v(xc)+0.5)"
    return f"(floor({c}/{2**b}) - 2*floor({c}/{2**(b + 1)}))"


def deck(header, netlist, vdd, post=0, pre=0):
    """The deck of one run: the nested DC sweep of code and test current."""
    pbits = [(post >> b) & 1 for b in range(5)]
    ebits = [(pre >> b) & 1 for b in range(4)]
    L = ["* zout: R(pad) against tcode, both output states (benches/outstage/zout.py)",
         f".include {header}", f".include {netlist}", f".include {STAGE}",
         ".option num_threads=1",
         f"Vdd vdd 0 {vdd}",
         "Ibias 0 ibias 100u", "Rbias ibias 0 1meg",
         "Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror",
         # a steady one on the three taps: _p at vdd, _n 0.4 V below (ideal CML)
         f"Vmp main_p 0 {vdd}", f"Vmn main_n 0 {vdd - 0.4}",
         f"Vpp post_p 0 {vdd}", f"Vpn post_n 0 {vdd - 0.4}",
         f"Vep pre_p 0 {vdd}", f"Ven pre_n 0 {vdd - 0.4}",
         "Vidle idle 0 0"]
    L += [f"Vk{b} k{b} 0 {vdd if pbits[b] else 0}" for b in range(5)]
    L += [f"Ve{b} e{b} 0 {vdd if ebits[b] else 0}" for b in range(4)]
    # the swept code xc and selector xs; code bits and test currents follow them
    L += ["Vxc xc 0 0", "Vxs xs 0 0"]
    L += [f"Bt{b} t{b} 0 V = {vdd}*{code_bit(b)}" for b in range(5)]
    L += [f"Bip 0 txp I = {DI}*v(xs)*(2-v(xs))",
          f"Bin 0 txn I = {DI}*v(xs)*(v(xs)-1)/2",
          "Xos pre_p pre_n main_p main_n post_p post_n idle e0 e1 e2 e3 k0 k1 k2 k3 k4 t0 t1 t2 t3",
          "+ t4 txp txn pre_on nb_prm nb_prp nb_drv vdd 0 outstage",
          f"Vcm vcm 0 {vdd - 0.4}", f"RFP txp vcm {R_FAR}", f"RFN txn vcm {R_FAR}",
          ".control", "set num_threads=1",
          f"dc vxc 0 {N_CODES - 1} 1 vxs 0 2 1",
          "wrdata zout.txt v(xc) v(xs) v(txp) v(txn)",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def spiceinit(work):
    """The kit's ngspice start-up file as work/.spiceinit (ngbehavior=hsa, the mode signoff's
    own deck runs use), so that a run here reads the models as a signoff deck does."""
    root = os.environ.get("PDK_ROOT")
    src = Path(root or "") / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not root or not src.is_file():
        raise SimulationError(f"no sky130A ngspice start-up file under PDK_ROOT={root}")
    (Path(work) / ".spiceinit").write_text(src.read_text())


def run(work, text):
    """Run ngspice on `text` in `work`; returns (log, CPU seconds)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    (work / "zout.sp").write_text(text)
    out = work / "zout.txt"
    out.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = subprocess.run(["ngspice", "-b", "zout.sp"], cwd=work, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = p.stdout + p.stderr
    (work / "zout.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bad = [ln for ln in log.splitlines() if "error" in ln.lower() or "no convergence" in ln.lower()]
    if "Compatibility modes selected: hs a" not in log:
        bad.append("ngspice did not take the kit's compatibility mode (hsa)")
    if p.returncode != 0 or bad or not out.is_file():
        raise SimulationError(f"zout: ngspice failed in {work} (see zout.log): {bad[:3]}")
    return log, cpu


def table(work, header, netlist, vdd, post=0):
    """R(pad) against tcode 0..31 for both output states, from one ngspice run.

    Returns dict(tcode, r_sink, r_nosink, r_mean, cpu_s, post): r_sink is the pad whose side
    sinks the main current, r_nosink the other (ohm)."""
    _, cpu = run(work, deck(header, netlist, vdd, post))
    d = np.loadtxt(Path(work) / "zout.txt")
    # wrdata writes (scale, value) pairs for each vector
    code = np.rint(d[:, 1]).astype(int)
    sel = np.rint(d[:, 3]).astype(int)
    vp, vn = d[:, 5], d[:, 7]
    v = {}
    for c, s, a, b in zip(code, sel, vp, vn):
        v[(c, s)] = (a, b)
    if len(v) != 3 * N_CODES:
        raise SimulationError(f"zout: {len(v)} sweep points read, {3 * N_CODES} expected")
    r_nosink, r_sink = [], []
    for c in range(N_CODES):
        rp = (v[(c, 1)][0] - v[(c, 0)][0]) / DI      # txp: not sinking the main current
        rn = (v[(c, 2)][1] - v[(c, 0)][1]) / DI      # txn: sinking it
        r_nosink.append(1.0 / (1.0 / rp - 1.0 / R_FAR))
        r_sink.append(1.0 / (1.0 / rn - 1.0 / R_FAR))
    r_mean = [(a + b) / 2 for a, b in zip(r_sink, r_nosink)]
    return dict(tcode=list(range(N_CODES)), r_sink=r_sink, r_nosink=r_nosink, r_mean=r_mean,
                cpu_s=cpu, post=post)


def zout_at(tab, tcode):
    """Both states' R(pad) at one code (ohm): (sinking, not sinking)."""
    return tab["r_sink"][tcode], tab["r_nosink"][tcode]


def nearest_50(tab):
    """The code whose mean R(pad) over the two states is nearest 50 ohm (ideal calibration)."""
    return min(tab["tcode"], key=lambda c: abs(tab["r_mean"][c] - 50.0))


def hand_files(corner, work):
    """Header and leaves for a run by hand (signoff supplies both otherwise)."""
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import header as hdr  # noqa: E402
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    h = work / "header.spice"
    h.write_text(hdr.header(corner))
    n = work / "leaves.spice"
    n.write_text("".join(f".include {ROOT / 'lane' / (c + '.sp')}\n" for c in LEAVES))
    return h, n, hdr.CORNERS[corner][1]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--post", type=int, default=0)
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "zout"
        h, n = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        work = ROOT / "build" / "outstage" / "zout" / a.corner
        h, n, vdd = hand_files(a.corner, work)
    try:
        t = table(work, h, n, vdd, a.post)
    except SimulationError as e:
        sys.exit(str(e))
    print(f"# R(pad) against tcode, corner {a.corner}, post code {a.post}, schematic "
          "(benches/outstage/zout.py)")
    print("# tcode  r_sink_ohm  r_nosink_ohm")
    for c in t["tcode"]:
        print(f"# {c:5d}  {t['r_sink'][c]:10.2f}  {t['r_nosink'][c]:12.2f}")
    c = nearest_50(t)
    print(f"# code nearest 50 ohm: {c} ({t['r_sink'][c]:.2f} / {t['r_nosink'][c]:.2f} ohm)")
    print(f"# ngspice CPU seconds: {t['cpu_s']:.2f}")


if __name__ == "__main__":
    main()
