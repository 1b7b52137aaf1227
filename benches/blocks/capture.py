#!/usr/bin/env python3
"""Capture bench: the lane's clock path and data path up to txfinal's capture flip-flops."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import header as hdr  # noqa: E402
import prbs  # noqa: E402

# the crossed corners are the project's (benches/blocks/header.py, CROSSED: fast and hot at
# the low supply, slow and cold at the high supply, slow transistors with res and cap low, fast
# transistors with res and cap high); the four signoff corners as there
CROSSED = hdr.CROSSED
CORNERS = hdr.ALL
LEAVES = ["bias_mirror", "cml_buf", "idac_dcc", "fbmcml_latch", "fbmcml_mux2", "ck_swap",
          "cml2cmos", "cmos_div2", "cmos_ddrmux", "cmos2cml", "cml_dly", "ckm_buf", "txmux"]
LEVELS = ["ckbuf_dcc", "fbdiv2", "tree16to2"]
PER = 500e-12


def header(corner):
    """The corner's model header (benches/blocks/header.py)."""
    return hdr.header(corner)


def deck(corner, edge_sel, duty, dcc_code, tstop, txfinal, extra_leaves, tmax, xtrtol,
         replace=None):
    vdd = CORNERS[corner][1]
    hi, lo = vdd - 0.05, vdd - 0.55        # the lane bench's clock source levels
    tr = 30e-12
    th = duty / 100 * PER
    d = " ".join(f"d{i}" for i in range(16))
    code = " ".join(f"code{i}" for i in range(7))
    L = [f"* capture bench, corner {corner}, edge_sel {edge_sel} (benches/blocks/capture.py)",
         ".include header.spice"]
    replace = replace or {}
    L += [f".include {replace.get(c, ROOT / 'lane' / (c + '.sp'))}" for c in LEAVES]
    L += [f".include {p}" for p in extra_leaves]
    L += [f".include {ROOT / 'lane' / (lv + '.sp')}" for lv in LEVELS]
    L += [f".include {txfinal}",
          ".option num_threads=1", f".option xtrtol={xtrtol}",
          f"Vdd vdd 0 {vdd}",
          "Ibias 0 ibias 100u", "Rbias ibias 0 1meg",
          f"Vckp ckp_s 0 pulse({lo} {hi} 0 {tr} {tr} {th - tr} {PER})",
          f"Vckn ckn_s 0 pulse({hi} {lo} 0 {tr} {tr} {th - tr} {PER})",
          "Rckp ckp_s ck2g_p 50", "Rckn ckn_s ck2g_n 50"]
    L.append(prbs.xspice_source(vdd))
    for i in range(7):
        L.append(f"Vcode{i} code{i} 0 {vdd if (dcc_code & 0x7F) >> i & 1 else 0}")
    L += [f"Vedge_sel edge_sel 0 {vdd if edge_sel else 0}",
          "Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror",
          f"Xckb ck2g_p ck2g_n ck_p ck_n {code} nb_ck vdd 0 ckbuf_dcc",
          "Xsw ck_p ck_n edge_sel ckd_p ckd_n nb_div vdd 0 ck_swap",
          "Xdiv ckd_p ckd_n c1g_p c1g_n nb_div vdd 0 fbdiv2",
          "Xc2c c1g_p c1g_n ck1g ck1gb nb_c2c vdd 0 cml2cmos",
          f"Xtree {d} ck1g ck1gb ev od clk250 clk125 vdd 0 tree16to2",
          # pre_on low, the logic's state while it trains DCC (pre resets to 0)
          "Vpre_on pre_on 0 0",
          "Xtx ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on nb_tx vdd 0 "
          "txfinal",
          # the lane's wire loads on these nets (lane/caimux_lane.sp)
          "CW_ck_p ck_p 0 50f", "CW_ck_n ck_n 0 50f", "CW_ckd_p ckd_p 0 20f",
          "CW_ckd_n ckd_n 0 20f", "CW_c1g_p c1g_p 0 20f", "CW_c1g_n c1g_n 0 20f",
          "CW_ck1g ck1g 0 20f", "CW_ck1gb ck1gb 0 20f", "CW_ev ev 0 20f", "CW_od od 0 20f",
          "CW_pre_p pre_p 0 20f", "CW_pre_n pre_n 0 20f",
          "CW_main_p main_p 0 20f", "CW_main_n main_n 0 20f",
          "CW_post_p post_p 0 20f", "CW_post_n post_n 0 20f",
          # fbdiv2's start: its q ports are this level's c1g nets; m is inside it. l1 would
          # make m = not q, so the start state is one the ring holds
          f".ic v(c1g_p)={vdd} v(c1g_n)={vdd - 0.4:.2f} v(xdiv.m_p)={vdd - 0.4:.2f} "
          f"v(xdiv.m_n)={vdd}",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=7",
          f"tran 1p {tstop:.4e} 0 {tmax}",
          "rusage traniter tranpoints",
          "wrdata capture.txt v(ck2g_p) v(ck2g_n) v(ck_p) v(ck_n) v(ckd_p) v(ckd_n) "
          "v(c1g_p) v(c1g_n) v(ck1g) v(ev) v(od) v(xtx.evc_p) v(xtx.evc_n) v(xtx.odc_p) "
          "v(xtx.odc_n) v(ckm_p) v(ckm_n) v(clk250)",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def crossings(t, x, level=0.0, direction=0):
    """Linearly interpolated crossings of x through level (as benches/lane.py)."""
    s = x - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if direction > 0 else
                     (s[:-1] > 0) & (s[1:] <= 0) if direction < 0 else
                     (np.sign(s[:-1]) != np.sign(s[1:])) & (s[1:] != 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def capture(t, ckm, evc, odc, t_start):
    """Setup and hold at the capture flip-flops, as benches/lane.py's analyse()."""
    edges = crossings(t, ckm, 0.0, -1)
    edges = edges[edges > t_start]
    trans = np.sort(np.concatenate([crossings(t, evc), crossings(t, odc)]))
    trans = trans[trans > t_start - 2e-9]
    setups, holds = [], []
    for e in edges:
        before, after = trans[trans <= e], trans[trans > e]
        if len(before) and len(after):
            setups.append(e - before[-1])
            holds.append(after[0] - e)
    if not setups:
        raise RuntimeError("no capture edges or no ev/od transitions")
    return min(setups) * 1e12, min(holds) * 1e12, len(setups)


def lag(a, b, span):
    """Median time from each event of a to the first event of b after it (within span)."""
    d = []
    for x in a:
        nxt = b[(b > x) & (b < x + span)]
        if len(nxt):
            d.append(nxt[0] - x)
    return float(np.median(d)) * 1e12 if d else float("nan")


def delays(t, c, vdd, t_start):
    """Stage delays (ps), zero crossings of differential nets, vdd/2 of CMOS ones:
    stage_ckbuf     ck2g (bench clock at the pins) -> ck (ckbuf_dcc out), any edge
    stage_swap      ck -> ckd (ck_swap out), any edge
    stage_div       ckd falling -> c1g (fbdiv2 out), any edge of c1g
    stage_c2c       c1g -> ck1g (cml2cmos out)
    stage_mux       ck1g -> ev/od (the 4:2 cell's clock to output), transitions only
    stage_c2cml     ev/od -> evc/odc (cmos2cml in txfinal)
    stage_ckm       ck -> ckm (txfinal's clock path: any delay cell and ckm_buf)
    path_data       the sum ck -> ckd -> c1g -> ck1g -> ev/od -> evc/odc (unwrapped)
    """
    m = t > t_start
    tt = t[m]
    x = {k: c[k][m] for k in c}
    ev = lambda a, b=None, lvl=0.0, d=0: crossings(tt, x[a] - (x[b] if b else 0), lvl, d)
    ck2g = ev("ck2g_p", "ck2g_n")
    ck = ev("ck_p", "ck_n")
    ckd = ev("ckd_p", "ckd_n")
    ckd_f = ev("ckd_p", "ckd_n", 0.0, -1)
    c1g = ev("c1g_p", "c1g_n")
    ck1g = ev("ck1g", None, vdd / 2)
    evod = np.sort(np.concatenate([ev("ev", None, vdd / 2), ev("od", None, vdd / 2)]))
    evc = np.sort(np.concatenate([ev("evc_p", "evc_n"), ev("odc_p", "odc_n")]))
    ckm = ev("ckm_p", "ckm_n")
    d = {
        "stage_ckbuf_ps": lag(ck2g, ck, 200e-12),
        "stage_swap_ps": lag(ck, ckd, 200e-12),
        "stage_div_ps": lag(ckd_f, c1g, 400e-12),
        "stage_c2c_ps": lag(c1g, ck1g, 450e-12),
        "stage_mux_ps": lag(ck1g, evod, 450e-12),
        "stage_c2cml_ps": lag(evod, evc, 300e-12),
        "stage_ckm_ps": lag(ck, ckm, 240e-12),
    }
    d["path_data_ps"] = sum(d[k] for k in ("stage_swap_ps", "stage_div_ps", "stage_c2c_ps",
                                           "stage_mux_ps", "stage_c2cml_ps"))
    return d


def duty_pct(t, x, t_start):
    up, dn = crossings(t, x, 0.0, +1), crossings(t, x, 0.0, -1)
    up = up[up > t_start]
    hs = [dn[(dn > u)][0] - u for u in up[:-1] if np.any(dn > u)]
    per = np.diff(up)
    return 100 * float(np.mean(hs[:len(per)]) / np.mean(per))


COLS = ["ck2g_p", "ck2g_n", "ck_p", "ck_n", "ckd_p", "ckd_n", "c1g_p", "c1g_n", "ck1g", "ev",
        "od", "evc_p", "evc_n", "odc_p", "odc_n", "ckm_p", "ckm_n", "clk250"]


def check_log(log):
    """A dropped initial condition or any warning about one is no condition (known here)."""
    bad = [ln for ln in log.splitlines()
           if re.search(r"(?i)warning", ln) and re.search(r"(?i)\.ic|initial|ignored|dropped", ln)]
    bad += [ln for ln in log.splitlines() if re.search(r"(?i)timestep too small|singular", ln)]
    return bad


def run(corner, edge_sel, args, work):
    work.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[corner][1]
    tstop = args.ns * 1e-9
    (work / "header.spice").write_text(header(corner))
    absolute = lambda f: Path(f).resolve()          # the deck runs in its own folder
    replace = {k: absolute(v) for k, v in (r.split("=", 1) for r in args.replace)}
    (work / "capture.sp").write_text(deck(corner, edge_sel, args.duty, args.dcc_code, tstop,
                                          absolute(args.txfinal),
                                          [absolute(f) for f in args.leaf], args.tmax,
                                          args.xtrtol, replace))
    hdr.spiceinit(work)                             # the kit's compatibility mode (hsa)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    p = subprocess.run(["ngspice", "-b", "capture.sp"], cwd=work, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - r0
    log = p.stdout + p.stderr
    (work / "ngspice.log").write_text(log)
    if p.returncode != 0 or not (work / "capture.txt").exists() or not hdr.compat_ok(log):
        sys.stderr.write(log[-3000:])
        raise RuntimeError(f"capture {corner} e{edge_sel}: ngspice failed")
    bad = check_log(log)
    if bad:
        raise RuntimeError(f"capture {corner} e{edge_sel}: log warns: " + " | ".join(bad[:5]))
    data = np.loadtxt(work / "capture.txt", skiprows=1)
    t = data[:, 0]
    c = {k: data[:, 1 + i] for i, k in enumerate(COLS)}       # wr_singlescale: one time column
    ckm = c["ckm_p"] - c["ckm_n"]
    su, ho, n = capture(t, ckm, c["evc_p"] - c["evc_n"], c["odc_p"] - c["odc_n"], args.t_start)
    out = {"corner": corner, "edge_sel": edge_sel, "capture_setup_ps": su,
           "capture_hold_ps": ho, "capture_margin_ps": min(su, ho), "capture_edges": n,
           "duty_ckm_pct": duty_pct(t, ckm, args.t_start),
           "duty_ck_pct": duty_pct(t, c["ck_p"] - c["ck_n"], args.t_start)}
    out.update(delays(t, c, vdd, args.t_start))
    f = crossings(t, c["clk250"], vdd / 2, +1)
    f = f[f > 5e-9]
    out["f_clk250_mhz"] = (len(f) - 1) / (f[-1] - f[0]) / 1e6 if len(f) > 2 else 0.0
    out["cpu_s"] = cpu
    return out


def read_table(path):
    """The rows this script printed: {(corner, edge_sel): {key: value}}."""
    rows, keys = {}, None
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if w[:2] == ["corner", "edge_sel"]:
            keys = w[2:]
        elif keys and len(w) == len(keys) + 2 and "FAILED" not in line:
            rows[(w[0], int(w[1]))] = dict(zip(keys, map(float, w[2:])))
    return rows


def plot(out, tables, labels, edge_sel, note=""):
    """Setup and hold at each corner, one bar pair a table, for one edge_sel value."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [read_table(t) for t in tables]
    names = list(CORNERS) + sorted({c for r in rows for c, _ in r} - set(CORNERS))
    corners = [c for c in names if any((c, edge_sel) in r for r in rows)]
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    x = np.arange(len(corners))
    w = 0.8 / (2 * len(rows))
    for k, (r, lab) in enumerate(zip(rows, labels)):
        su = [r.get((c, edge_sel), {}).get("capture_setup_ps", np.nan) for c in corners]
        ho = [r.get((c, edge_sel), {}).get("capture_hold_ps", np.nan) for c in corners]
        ax.bar(x + (2 * k - len(rows) + 0.5) * w, su, w, label=f"setup, {lab}", color=f"C{2 * k}")
        ax.bar(x + (2 * k - len(rows) + 1.5) * w, ho, w, label=f"hold, {lab}", color=f"C{2 * k + 1}")
    ax.axhline(60, color="k", lw=0.8, ls="--")
    ax.set_xticks(x, corners, rotation=25, fontsize=7)
    ax.set_ylabel("ps")
    ax.set_title(f"capture at txfinal's flip-flops, edge_sel {edge_sel} (schematic, capture bench)"
                 + (f"\n{note}" if note else ""), fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="*", default=list(hdr.CORNERS) + list(CROSSED))
    ap.add_argument("--edge-sel", nargs="*", type=int, default=[0, 1])
    # 50 % and code 0 by default: the duty loop trims ckm to 50 % (+-1.5 %) before data flows;
    # --duty 45 or 55 shows the untrimmed extremes, which move the capture by (duty - 50 %) x 500 ps
    ap.add_argument("--duty", type=float, default=50.0, help="bench clock duty, %%")
    ap.add_argument("--dcc-code", type=int, default=0, help="ckbuf_dcc's code (two's complement)")
    ap.add_argument("--txfinal", default=str(ROOT / "lane" / "txfinal.sp"))
    ap.add_argument("--leaf", nargs="*", default=[], help="extra leaf files (a new cell)")
    ap.add_argument("--replace", nargs="*", default=[], metavar="LEAF=FILE",
                    help="take this leaf from FILE in place of lane/LEAF.sp (a proposed change)")
    ap.add_argument("--ns", type=float, default=20.0, help="run length, ns")
    ap.add_argument("--t-start", type=float, default=8e-9, help="start of the measure, s")
    ap.add_argument("--tmax", default="5p")
    ap.add_argument("--xtrtol", type=float, default=7)
    ap.add_argument("--tag", default="run", help="run folder under build/capture/")
    ap.add_argument("--plot", nargs="+", metavar=("PNG", "TABLE"),
                    help="plot setup and hold from tables this script printed (label=file), "
                         "for the first --edge-sel value, and exit")
    ap.add_argument("--note", default="", help="a second title line for --plot")
    args = ap.parse_args()
    if args.plot:
        labels = [t.split("=", 1)[0] for t in args.plot[1:]]
        files = [t.split("=", 1)[-1] for t in args.plot[1:]]
        plot(args.plot[0], files, labels, args.edge_sel[0], args.note)
        return
    if not os.environ.get("PDK_ROOT"):
        sys.exit("capture: PDK_ROOT is not set")
    base = ROOT / "build" / "capture" / args.tag
    failed = 0
    keys = ["capture_setup_ps", "capture_hold_ps", "capture_margin_ps", "capture_edges",
            "duty_ck_pct", "duty_ckm_pct", "stage_ckbuf_ps", "stage_swap_ps", "stage_div_ps",
            "stage_c2c_ps", "stage_mux_ps", "stage_c2cml_ps", "stage_ckm_ps", "path_data_ps",
            "f_clk250_mhz", "cpu_s"]
    print("corner edge_sel " + " ".join(keys), flush=True)
    for corner in args.corners:
        for e in args.edge_sel:
            try:
                o = run(corner, e, args, base / f"{corner}_e{e}")
            except RuntimeError as err:
                print(f"{corner} {e} FAILED: {err}", flush=True)
                failed += 1
                continue
            print(f"{corner} {e} " + " ".join(
                f"{o[k]:.1f}" if isinstance(o[k], float) else str(o[k]) for k in keys), flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
