#!/usr/bin/env python3
"""fbdiv2's highest working clock against a pair-device offset: MF, a plain load, the load alone."""
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import header as hdr  # noqa: E402

VARIANTS = ("mf", "plain", "bare")
LABEL = {"mf": "MF as built", "plain": "plain load, equal drop", "bare": "load alone (no MF)"}
FREQS_GHZ = [2, 3, 4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5, 8, 8.5, 9, 9.5, 10, 10.5, 11, 12, 14]
OFFSETS_MV = [0, 50, 100, 150, 200, 250, 300, 350, 400]
PERIODS, JUDGED = 40, 16          # clock periods simulated, and judged at the end of the run
QMIN = 0.1                        # least |q| differential between crossings, V

LOAD = re.compile(r"^(xr[pn] \S+ \S+ \S+ sky130_fd_pr__res_high_po w=\S+ l=)(\S+)(.*)$", re.M)
MF = re.compile(r"^xmf[pn] .*\n", re.M)
SUBCKT = re.compile(r"^\.subckt (\S+) (.*)$", re.M)
ENDS = re.compile(r"^\.ends\b.*$", re.M)


def load_l(text):
    """The loads' drawn length (both the same, or this study does not apply)."""
    ls = {m.group(2) for m in LOAD.finditer(text)}
    if len(LOAD.findall(text)) != 2 or len(ls) != 1:
        sys.exit("mf_study: expected two res_high_po loads (xrp, xrn) of one length")
    return float(ls.pop())


def variant(text, kind, plain_l=None, name=None, offset=None):
    """The block's subcircuit as kind "mf" (as built), "plain" (loads at plain_l, no MF) or
    "bare" (no MF), renamed to name; offset=(device, value) puts that device's gate behind a
    source lowering it by value volts (a threshold raised as much), value "port" from a port
    os (v(os) - v(vss) volts)."""
    if len(SUBCKT.findall(text)) != 1 or len(ENDS.findall(text)) != 1:
        sys.exit("mf_study: expected one subcircuit in the block file")
    if len(MF.findall(text)) != 2:
        sys.exit("mf_study: expected two feedback devices (xmfp, xmfn)")
    load_l(text)
    old = SUBCKT.search(text).group(1)
    name = name or old
    if kind in ("plain", "bare"):
        text = MF.sub("", text)
    if kind == "plain":
        text = LOAD.sub(lambda m: f"{m.group(1)}{plain_l:.2f}{m.group(3)}", text)
    elif kind not in ("mf", "bare"):
        sys.exit(f"mf_study: no variant {kind}")
    ports = SUBCKT.search(text).group(2)
    if offset:
        dev, val = offset
        m = re.search(rf"^({dev} )(\S+) (\S+)( .*)$", text, re.M)
        if not m:
            sys.exit(f"mf_study: no device {dev} in the block file")
        g = m.group(3)
        text = text.replace(m.group(0), f"{m.group(1)}{m.group(2)} {g}_os{m.group(4)}")
        src = (f"eos {g}_os {g} os vss -1" if val == "port" else f"vos {g}_os {g} dc {-val}")
        text = ENDS.sub(f"{src}\n.ends {name}", text)
        if val == "port":
            ports += " os"
    else:
        text = ENDS.sub(f".ends {name}", text)
    text = SUBCKT.sub(f".subckt {name} {ports}", text)
    return f"* {LABEL[kind]}{', offset on ' + offset[0] if offset else ''}\n" + text


def ngspice(work, deck):
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    p = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (work / (Path(deck).stem + ".log")).write_text(log)
    bad = [ln for ln in log.splitlines() if re.search(
        r"error|timestep too small|singular|warning.*(\.ic\b|initial)|fail", ln, re.I)]
    if p.returncode or bad or not hdr.compat_ok(log):
        sys.exit(f"mf_study: {work / deck} failed (exit {p.returncode}): "
                 + ("; ".join(bad[:3]) or "no compatibility mode in the log"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - r0
    return log, cpu


def prepare(work, corner):
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(hdr.header(corner))
    hdr.spiceinit(work)


def values(log):
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


BIAS = """vdd vdd 0 {vdd}
vss vss 0 0
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""
# a latch held transparent (ck_p at the clock level's high), its input dv differential at the
# data level: dv = 0.4 V is fully switched (d_p at vdd), q_n the low side
STATIC = """vckh ckh 0 {vdd-0.3}
vckl ckl 0 {vdd-0.7}
vdv dv 0 0.4
bdp d_p 0 v={vdd}-0.2+v(dv)/2
bdn d_n 0 v={vdd}-0.2-v(dv)/2
"""


def match_l(text, corner, work):
    """The plain load's length whose drop equals MF as built's in the latch held transparent and
    fully switched, at one corner (a 0.01 um grid)."""
    l0 = load_l(text)
    grid = [round(x, 2) for x in np.arange(0.30, l0 + 0.001, 0.01)]
    prepare(work, corner)
    L = [f"* mf_study: the plain load's length of equal drop, at {corner}", ".include header.spice",
         ".option num_threads=1", variant(text, "mf", name="lat_mf")]
    L += [variant(text, "plain", l, name=f"lat_l{i}") for i, l in enumerate(grid)]
    L += [BIAS + STATIC, "xmf d_p d_n ckh ckl qmf_p qmf_n nb vdd vss lat_mf"]
    L += [f"xl{i} d_p d_n ckh ckl q{i}_p q{i}_n nb vdd vss lat_l{i}" for i in range(len(grid))]
    L += [".control", "set num_threads=1", "op", "let d_mf = v(vdd)-v(qmf_n)",
          "print d_mf"]
    L += [f"let d{i} = v(vdd)-v(q{i}_n)\nprint d{i}" for i in range(len(grid))]
    L += [".endc", ".end"]
    (work / "match.sp").write_text("\n".join(L) + "\n")
    v = values(ngspice(work, "match.sp")[0])
    d = np.array([v[f"d{i}"] for i in range(len(grid))])
    if not d.min() <= v["d_mf"] <= d.max():
        sys.exit(f"mf_study: no length in {grid[0]}-{grid[-1]} um gives MF's drop {v['d_mf']:.3f} V")
    i = int(np.argmin(abs(d - v["d_mf"])))
    return grid[i], v["d_mf"], d[i]


def levels(text, plain_l, corner, work):
    """Each variant's drop (fully switched) and DC gain (transparent, at dv = 0) at a corner."""
    prepare(work, corner)
    L = [f"* mf_study: the latch's levels at {corner}, three variants", ".include header.spice",
         ".option num_threads=1"]
    L += [variant(text, k, plain_l, name=f"lat_{k}") for k in VARIANTS]
    L += [BIAS + STATIC]
    L += [f"x{k} d_p d_n ckh ckl q{k}_p q{k}_n nb vdd vss lat_{k}" for k in VARIANTS]
    L += [".control", "set num_threads=1", "dc vdv -0.41 0.41 0.002"]
    for k in VARIANTS:
        L += [f"let g{k} = deriv(v(q{k}_p)-v(q{k}_n))", f"meas dc gain_{k} find g{k} when v(dv)=0",
              f"let dr{k} = v(vdd)-v(q{k}_n)", f"meas dc drop_{k} find dr{k} at=0.4"]
    L += [".endc", ".end"]
    (work / "levels.sp").write_text("\n".join(L) + "\n")
    v = values(re.sub(r"\s+at=.*", "", ngspice(work, "levels.sp")[0]))
    try:
        return {k: (v[f"drop_{k}"], v[f"gain_{k}"]) for k in VARIANTS}
    except KeyError as e:
        sys.exit(f"mf_study: no figure {e} in {work / 'levels.log'}")


def sweep(text, plain_l, corner, work):
    """The three dividers under one ideal sine clock at the clock level, over the frequency and
    offset lists; one data file a point."""
    prepare(work, corner)
    L = [f"* mf_study: fbdiv2 three ways at {corner}, ideal sine clock, offset on l1's xmd1",
         ".include header.spice", ".option num_threads=1"]
    for k in VARIANTS:
        L.append(variant(text, k, plain_l, name=f"lat_{k}"))
        L.append(variant(text, k, plain_l, name=f"lat_{k}_os", offset=("xmd1", "port")))
        L += [f".subckt div_{k} ck_p ck_n q_p q_n nb vdd vss os",
              f"xl1 q_n q_p ck_p ck_n m_p m_n nb vdd vss os lat_{k}_os",
              f"xl2 m_p m_n ck_n ck_p q_p q_n nb vdd vss lat_{k}",
              "* fbdiv2's wire loads",
              "CW_m_p m_p vss 5f", "CW_m_n m_n vss 5f", "CW_q_p q_p vss 5f", "CW_q_n q_n vss 5f",
              f".ends div_{k}"]
    L += [BIAS,
          "* clock: vdd-0.5 V common mode, 0.2 V a side, frequency v(fck) in Hz",
          "vfck fck 0 2e9", "vos os 0 0",
          "bckp ck_p 0 v={vdd}-0.5+0.2*sin(6.283185307*v(fck)*time)",
          "bckn ck_n 0 v={vdd}-0.5-0.2*sin(6.283185307*v(fck)*time)"]
    for k in VARIANTS:
        L += [f"x{k} ck_p ck_n q{k}_p q{k}_n nb vdd vss os div_{k}",
              "* q: a cml2cmos input and wire, as fbdiv2_tb",
              f"cq{k}p q{k}_p 0 30f", f"cq{k}n q{k}_n 0 30f",
              f".ic v(q{k}_p)={{vdd}} v(q{k}_n)={{vdd-0.4}} v(x{k}.m_p)={{vdd}} v(x{k}.m_n)={{vdd-0.4}}"]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for f in FREQS_GHZ:
        T = 1e-9 / f
        for o in OFFSETS_MV:
            L += [f"alter vfck dc={f}e9", f"alter vos dc={o}m",
                  f"tran {T / 100:.4g} {PERIODS * T:.4g} 0 {T / 50:.4g}"]
            L += [f"let d{k} = v(q{k}_p)-v(q{k}_n)" for k in VARIANTS]
            L += [f"wrdata f{f}_o{o}.txt " + " ".join(f"d{k}" for k in VARIANTS), "destroy all"]
    L += [".endc", ".end"]
    (work / "sweep.sp").write_text("\n".join(L) + "\n")
    _, cpu = ngspice(work, "sweep.sp")
    ok = {}
    for f in FREQS_GHZ:
        for o in OFFSETS_MV:
            fn = work / f"f{f}_o{o}.txt"
            if not fn.exists():
                sys.exit(f"mf_study: ngspice wrote no {fn}")
            d = np.loadtxt(fn, skiprows=1)
            for i, k in enumerate(VARIANTS):
                ok[(k, f, o)] = divides(d[:, 0], d[:, 1 + i], 1e-9 / f)
    return ok, cpu


def divides(t, q, T):
    """True when q, over the last JUDGED clock periods, crosses zero once a period (0.5-1.5 T
    apart, none missing at the window's ends) and reaches QMIN between crossings."""
    t0, t1 = t[-1] - JUDGED * T, t[-1]
    s = (t >= t0)
    t, q = t[s], q[s]
    i = np.nonzero(np.sign(q[1:]) != np.sign(q[:-1]))[0]
    if len(i) < JUDGED - 1:
        return False
    tc = t[i] - q[i] * (t[i + 1] - t[i]) / (q[i + 1] - q[i])
    gaps = np.diff(np.concatenate(([t0], tc, [t1])))
    if gaps[1:-1].min() < 0.5 * T or gaps.max() > 1.5 * T:
        return False
    return all(abs(q[a + 1:b + 1]).max() >= QMIN for a, b in zip(i[:-1], i[1:]))


def fmax(ok, k, o):
    """The highest listed clock at which the divider works, and all below it too (0: none)."""
    best = 0
    for f in FREQS_GHZ:
        if not ok[(k, f, o)]:
            break
        best = f
    return best


def plot(res, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, len(res), figsize=(3.4 * len(res), 3.0), sharey=True)
    axs = np.atleast_1d(axs)
    for ax, (corner, (ok, plain_l, lv)) in zip(axs, res.items()):
        for k, mk in zip(VARIANTS, ("o-", "s--", "^:")):
            ax.plot(OFFSETS_MV, [fmax(ok, k, o) for o in OFFSETS_MV], mk,
                    label=f"{LABEL[k]} (gain {lv[k][1]:.2f})")
        ax.set_title(f"fbdiv2, {corner}", fontsize=9)
        ax.set_xlabel("offset on one track-pair device, mV", fontsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6.5)
        ax.tick_params(labelsize=7)
    axs[0].set_ylabel("highest working clock, GHz", fontsize=8)
    fig.text(0.01, 0.01, "benches/blocks/mf_study.py (make mf-study): fbdiv2 from the schematic "
             "lane/fbmcml_latch.sp, ngspice;\nideal sine clock, 0.2 V a side; "
             f"{PERIODS} periods a point, the last {JUDGED} judged", fontsize=6)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(png, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corners", nargs="*", default=["tt", "ss_hot"], choices=list(hdr.ALL))
    ap.add_argument("--match-corner", default="tt", choices=list(hdr.ALL),
                    help="the corner at which the plain load's drop is made equal (default tt)")
    ap.add_argument("--work", default=str(ROOT / "build" / "mf_study"))
    ap.add_argument("--png", default=str(ROOT / "docs" / "mf_study.png"))
    ap.add_argument("--block", default=str(ROOT / "lane" / "fbmcml_latch.sp"))
    a = ap.parse_args()
    work = Path(a.work).resolve()
    text = Path(a.block).read_text()
    plain_l, d_mf, d_pl = match_l(text, a.match_corner, work / "match")
    print(f"plain load: l = {plain_l:.2f} um (as built {load_l(text):.2f}); drop at "
          f"{a.match_corner}: MF as built {d_mf * 1e3:.1f} mV, plain {d_pl * 1e3:.1f} mV")
    res, total = {}, 0.0
    for c in a.corners:
        lv = levels(text, plain_l, c, work / c)
        ok, cpu = sweep(text, plain_l, c, work / c)
        total += cpu
        # the lowest clock with no offset divides in every variant, or the bench is wrong
        bad = [k for k in VARIANTS if not ok[(k, FREQS_GHZ[0], 0)]]
        if bad:
            sys.exit(f"mf_study: {', '.join(bad)} does not divide at {FREQS_GHZ[0]} GHz with no "
                     f"offset at {c} (runs in {work / c})")
        res[c] = (ok, plain_l, lv)
        print(f"\n{c}: drop (fully switched) and DC gain (transparent)")
        for k in VARIANTS:
            print(f"  {LABEL[k]:24s} {lv[k][0] * 1e3:6.1f} mV  gain {lv[k][1]:.2f}")
        print(f"{c}: highest working clock, GHz (of {', '.join(map(str, FREQS_GHZ))}), "
              f"against the offset on l1's xmd1")
        print("  offset mV " + "".join(f"{LABEL[k]:>26s}" for k in VARIANTS))
        for o in OFFSETS_MV:
            print(f"  {o:9d} " + "".join(f"{fmax(ok, k, o):26g}" for k in VARIANTS))
        print(f"{c}: every point (x works, . does not), rows offset, columns clock, GHz")
        print("        " + " ".join(f"{f:>4g}" for f in FREQS_GHZ))
        for k in VARIANTS:
            print(f"  {LABEL[k]}")
            for o in OFFSETS_MV:
                print(f"  {o:5d} " + " ".join("   x" if ok[(k, f, o)] else "   ." for f in FREQS_GHZ))
        print(f"{c}: sweep {cpu:.0f} CPU s")
    plot(res, a.png)
    print(f"\nwrote {a.png}; runs in {work}")


if __name__ == "__main__":
    main()
