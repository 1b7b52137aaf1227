"""The calibration blocks' part of the loops' plant, from block runs at the corner (each from
as few runs as its form needs).

    detector   dcc_rc with strongarm's input as its load (lane/dcc_rc.sp, lane/strongarm.sp):
               one transient of a 45 % -> 55 % step of the clock's mean, fitted by the two
               real poles of model/loops.py,
                   e(t) = (ts exp(-t/ts) - tf exp(-t/tf)) / (ts - tf)
               (e the share of the step still to come). dcc_rc has no DC load, so its settled
               output is the mean of its input: the run's settled step against the step put in
               (dc_ratio, 1 ideal) is printed beside the fit. The 2 GHz clock itself is left out
               of this run: the filter is linear in its input and passes ~10 uV of it, so its
               mean is what moves the poles' states, and the run takes 0.5 ns steps, not 10 ps.
    sense      the detector's gain against the duty at the mux clock pins (ckm), from the clock
               table's own waveforms (model/clock.py, ckm at each code and input duty): dcc_rc's
               settled reading of a waveform is its mean over whole periods, so
                   mean(ckm_p - ckm_n) = gain x (D - 50) + v0
               is fitted over the run's points within 8 % of 50 % (at least the three nearest;
               D from threshold crossings). v0 is what the detector reads at a 50 % duty (the
               waveform's asymmetry); the loop zeroes the reading, so it
               lands at D = 50 - v0 / gain.
    offset     strongarm's input-referred offset at the corner's nominal models (no mismatch):
               one run, a binary search of the trip point with the inputs straight and swapped
               (a single comparison each step, 12.5 MHz clock, common mode vdd - 0.45 V).
    term gain  the termination comparator's mV per ohm comes with the term table
               (model/pulse.py, term_table: the replica's sink current x M).

plant(...) joins these with the termination and duty tables into model/loops.py's Plant:

    Plant.detector_mv(c) = gain x (D_sensed(c) - 50),   D_sensed = D(c) + v0 / gain

so the plant's duty rows are the duty as dcc_rc reads it (the crossing duty plus v0 / gain, in
the Plant's notes), and the comparator's offset is the strongarm's straight-and-swapped half
difference, (trip_swapped - trip_straight) / 2 with the plant's sign (a decision is
v + V_os > 0 straight).
"""
import re
from pathlib import Path

import numpy as np

from . import run_ngspice

# --- detector: dcc_rc's step response -------------------------------------------------------
DET_T0 = 2e-9               # the step of the mean, 45 % -> 55 %
DET_TSTOP = 702e-9          # 700 ns after it: >= 7 slow poles at the slowest corner (~100 ns)
DET_STEP = 0.5e-9           # step ceiling: 1/4 of the fast pole (~2 ns)
DET_RS = 150.0              # the clock's source resistance a side (cml_buf's load)
CK_LOW_BELOW_VDD = 0.7      # cml_buf's clock level: low vdd - 0.7 V, 0.4 V a side
CK_SWING = 0.4


def detector_deck(header, netlist, vdd, d0=0.45, d1=0.55):
    """dcc_rc's step response with strongarm's input on its outputs, comparator idle."""
    vl = vdd - CK_LOW_BELOW_VDD
    p0, p1 = vl + CK_SWING * d0, vl + CK_SWING * d1
    n0, n1 = vl + CK_SWING * (1 - d0), vl + CK_SWING * (1 - d1)
    t0, t1 = DET_T0, DET_T0 + 10e-12
    L = ["* Caimux model: dcc_rc's step response with strongarm's load (model/cal.py)",
         f".include {header}", f".include {netlist}",
         ".option num_threads=1 reltol=1e-5 vntol=1e-8",
         f"Vdd vdd 0 {vdd}",
         # the clock's mean on each side, stepped from duty d0 to d1 in 10 ps
         f"Vsp sp 0 pwl(0 {p0:.6f} {t0:.4e} {p0:.6f} {t1:.4e} {p1:.6f})",
         f"Vsn sn 0 pwl(0 {n0:.6f} {t0:.4e} {n0:.6f} {t1:.4e} {n1:.6f})",
         f"Rsp sp ckp {DET_RS}", f"Rsn sn ckn {DET_RS}",
         "Xrc ckp ckn fp fn vdd 0 dcc_rc",
         # the lane's comparator on the filter, its clock held low (no kickback in this run)
         "Vclk cclk 0 0", "Vsw swap 0 0",
         "Xcmp fp fn cclk swap q qb vdd 0 strongarm",
         "Cq q 0 20f", "Cqb qb 0 20f",
         # the SR latch set apart: with no comparison it would rest at its symmetric point
         f".ic v(q)=0 v(qb)={vdd}",
         ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         "option numdgt=10",
         f"tran {DET_STEP / 5:.3e} {DET_TSTOP:.4e} 0 {DET_STEP:.3e}",
         "wrdata det.txt v(fp)-v(fn)",
         "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", (p0 - n0), (p1 - n1)


def two_pole_e(t, ts, tf):
    """Share of a step still to come at t after it, two real poles ts > tf."""
    return (ts * np.exp(-t / ts) - tf * np.exp(-t / tf)) / (ts - tf)


def fit_step(t, v, before, step):
    """Fit v(t) after a step at t = 0 from `before` by the two-pole response with its settled
    value free: v = vend - (vend - before) e(t). Returns (ts, tf, vend, rms of the misfit as a
    share of the step, %)."""
    from scipy.optimize import least_squares

    def resid(p):
        ts, tf, vend = p
        return (vend - (vend - before) * two_pole_e(t, ts, tf)) - v

    fit = least_squares(resid, x0=[80e-9, 2e-9, before + step],
                        bounds=([5e-9, 0.05e-9, -1.0], [1e-6, 40e-9, 1.0]),
                        x_scale=[1e-8, 1e-9, 1e-2])
    ts, tf, vend = fit.x
    if not (fit.success and ts > tf):
        raise RuntimeError(f"the detector's two-pole fit failed: {fit.message} ({fit.x})")
    return ts, tf, vend, float(np.sqrt(np.mean(fit.fun ** 2)) / abs(vend - before) * 100)


def detector(work, header, netlist, vdd):
    """dcc_rc's poles from one step run. Returns dict(tau_slow_ns, tau_fast_ns, fit_rms_pct,
    dc_ratio, before_mv, cpu_s)."""
    work = Path(work)
    text, u0, u1 = detector_deck(header, netlist, vdd)
    cpu, _ = run_ngspice(work, "detector", text, ["det.txt"])
    d = np.loadtxt(work / "det.txt", skiprows=1)
    t, v = d[:, 0], d[:, 1]
    if t[-1] < DET_TSTOP * 0.999:
        raise RuntimeError(f"the detector's step run stopped at {t[-1]:.3e} s")
    before = v[(t > 0.5e-9) & (t < DET_T0)].mean()
    after = t > DET_T0
    ts, tf, vend, rms = fit_step(t[after] - DET_T0, v[after], before, u1 - u0)
    return {"tau_slow_ns": ts * 1e9, "tau_fast_ns": tf * 1e9, "fit_rms_pct": rms,
            "dc_ratio": float((vend - before) / (u1 - u0)),
            "before_mv": float(before * 1e3), "cpu_s": cpu}


# --- sense: the detector's gain against the duty at ckm -------------------------------------
def whole_periods_mean(t, v, t0):
    """Mean of v over whole periods after t0 (between its first and last rising zero crossing),
    by the trapezoid rule; None when v does not toggle there."""
    m = t > t0
    t, v = t[m], v[m]
    i = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    if len(i) < 2:
        return None
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    a, b = tc[0], tc[-1]
    g = np.linspace(a, b, int((b - a) / 0.1e-12) + 1)
    return float(np.trapezoid(np.interp(g, t, v), g) / (b - a))


SENSE_WINDOW = 8.0          # % of duty either side of 50 %


def sense(work, codes, duties):
    """Fit mean(ckm_p - ckm_n) = gain (D - 50) + v0 over the clock run's waveforms (files
    ckm_d<D>_c<code & 0x7F>.txt in work, as model/clock.py writes them). Returns dict(gain_mv_pct,
    v0_mv, v0_pct = v0 / gain, residual_mv, points)."""
    from .clock import T_SETTLE, duty_of
    work = Path(work)
    pts = []
    for d in duties:
        for c in codes:
            t, v = np.loadtxt(work / f"ckm_d{int(d)}_c{c & 0x7F}.txt", skiprows=1).T[:2]
            mean = whole_periods_mean(t, v, T_SETTLE)
            if mean is None:
                continue            # a stopped clock: no duty to read the detector against
            pts.append((duty_of(t, v, T_SETTLE), mean * 1e3, d, c))
    if len(pts) < 2:
        raise RuntimeError(f"the clock toggles at only {len(pts)} points: no detector gain")
    dd = np.array([p[0] for p in pts])
    mm = np.array([p[1] for p in pts])
    if np.ptp(dd) < 1.0:
        raise RuntimeError(f"the clock run's duties span {np.ptp(dd):.2f} %: no detector gain")
    # the loop ends where the reading crosses zero: the fit takes the points within
    # SENSE_WINDOW of 50 %, or the three nearest 50 % when fewer lie there (the ends of the
    # code range bend)
    near = np.abs(dd - 50.0) <= SENSE_WINDOW
    if near.sum() < 3:
        near = np.zeros_like(near)
        near[np.argsort(np.abs(dd - 50.0))[:3]] = True
    use = near
    a = np.vstack([dd - 50.0, np.ones_like(dd)]).T
    (g, v0), *_ = np.linalg.lstsq(a[use], mm[use], rcond=None)
    return {"gain_mv_pct": float(g), "v0_mv": float(v0), "v0_pct": float(v0 / g),
            "residual_mv": float(np.abs(a[use] @ [g, v0] - mm[use]).max()),
            "n_points": int(use.sum()), "points": pts}


# --- offset: strongarm's trip point at the nominal models -----------------------------------
OS_STEPS = 12               # +-16 mV in 12 halvings: 7.8 uV
OS_SPAN = 16e-3
OS_CM_BELOW_VDD = 0.45      # dcc_rc's outputs and the replica sit 0.4-0.5 V below vdd


def offset_deck(header, netlist, vdd, steps=OS_STEPS, span=OS_SPAN):
    """One run: a binary search of strongarm's trip point dv = v(inp) - v(inn), straight and
    swapped (the swapped decision inverted, as ctrl does), one comparison a step."""
    L = ["* Caimux model: strongarm's trip point at the nominal models (model/cal.py)",
         f".include {header}", f".include {netlist}",
         # tight tolerances: at the default reltol the solver's error is about the imbalance a
         # few tens of uV make in the pair (strongarm's bench)
         ".option num_threads=1 reltol=1e-5 vntol=1e-8 abstol=1e-15",
         f"Vdd vdd 0 {vdd}",
         f"Vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 39.8n 80n)",
         f"Vcm cm 0 {vdd - OS_CM_BELOW_VDD}",
         "Vd inp cm 0", "Vn inn cm 0", "Vsw swap 0 0",
         "Xcmp inp inn clk swap q qb vdd 0 strongarm",
         "Cq q 0 20f", "Cqb qb 0 20f",
         ".control", "set num_threads=1"]
    # the search's bounds live in string variables: the vectors of each transient's plot are
    # destroyed after it is read (strongarm's offset bench does the same)
    for sw in (0, 1):
        L += [f"alter Vsw dc = {vdd * sw}", f'set slo = "{-span}"', f'set shi = "{span}"',
              'set sn = "0"', f"while $sn < {steps}",
              "  let mid = ($slo + $shi)/2", '  set smid = "$&mid"', "  alter Vd dc = $smid",
              "  tran 0.05n 50n 0 0.2n",
              "  let qv = v(q)[length(v(q)) - 1]",
              "  let dec = 0",
              f"  if qv > {vdd / 2}", "    let dec = 1", "  end"]
        if sw:
            L += ["  let dec = 1 - dec"]
        L += ["  if dec = 1", '    set shi = "$smid"', "  else", '    set slo = "$smid"', "  end",
              "  let nn = $sn + 1", '  set sn = "$&nn"', "  destroy all", "end",
              "let tr = ($slo + $shi)/2", f'echo "trip_sw{sw} = $&tr"']
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def offset(work, header, netlist, vdd):
    """strongarm's trip points at the nominal models. Returns dict(trip_straight_mv,
    trip_swapped_mv, offset_mv (the plant's V_os: (swapped - straight) / 2), residual_mv
    (their mean: what ctrl's mean of the two trip codes leaves), cpu_s)."""
    cpu, log = run_ngspice(work, "offset", offset_deck(header, netlist, vdd))
    got = dict(re.findall(r"^trip_sw([01]) = (\S+)", log, re.M))
    if set(got) != {"0", "1"}:
        raise RuntimeError(f"the offset run printed no trip points (see {work}/offset.log)")
    ts, tw = float(got["0"]), float(got["1"])
    for x in (ts, tw):
        if abs(x) > OS_SPAN * 0.999:
            raise RuntimeError(f"the offset search hit its end ({x * 1e3:.3f} mV)")
    return {"trip_straight_mv": ts * 1e3, "trip_swapped_mv": tw * 1e3,
            "offset_mv": (tw - ts) / 2 * 1e3, "residual_mv": (ts + tw) / 2 * 1e3, "cpu_s": cpu}


# --- the plant -------------------------------------------------------------------------------
def flat_duty(level=50.0):
    """A duty table flat at `level` against every code (for runs whose DCC code is not used)."""
    return [float(level)] * 128


def plant(name, term, det, os_, duty_45, duty_55, sense_=None, notes=""):
    """model/loops.py's Plant from the block runs: term (model/pulse.py's term table or None for
    the nominal set's stand-in), det (detector()), os_ (offset()), the duty rows (% against
    code -64..63 at the mux clock pins) and sense_ (sense(), or None: gain 2 x 0.4 V / 100 %
    from the step run's dc_ratio and no v0, for runs whose DCC code is not used)."""
    import dataclasses
    from .loops import PLANTS
    nominal = PLANTS["nominal"]
    if sense_ is None:
        gain, v0p = 2 * CK_SWING * 1e3 / 100 * det["dc_ratio"], 0.0
    else:
        gain, v0p = sense_["gain_mv_pct"], sense_["v0_pct"]
    kw = {}
    if term is not None:
        kw = dict(term_ohm=[float(r) for r in term["r_pad"]],
                  term_rep_ohm=[float(r) for r in term["r_rep"]], rext_ohm=50.0,
                  term_mv_per_ohm=float(term["mv_per_ohm"]))
    return dataclasses.replace(
        nominal, name=name, **kw,
        duty_45=[float(x) + v0p for x in duty_45], duty_55=[float(x) + v0p for x in duty_55],
        dcc_mv_per_pct=float(gain), tau_slow_ns=float(det["tau_slow_ns"]),
        tau_fast_ns=float(det["tau_fast_ns"]), cmp_offset_mv=float(os_["offset_mv"]),
        notes=notes + (f"; duty rows as dcc_rc reads them (crossing duty {v0p:+.3f} %)"
                       if sense_ is not None else ""))


def calibration_runs(work, header, netlist, vdd):
    """The detector's step and strongarm's trip points: (det, os_)."""
    work = Path(work)
    return detector(work, header, netlist, vdd), offset(work, header, netlist, vdd)


def summary(det, os_, sense_=None):
    """name = number lines for a bench."""
    out = {"tau_slow_ns": det["tau_slow_ns"], "tau_fast_ns": det["tau_fast_ns"],
           "det_fit_rms_pct": det["fit_rms_pct"], "det_dc_ratio": det["dc_ratio"],
           "cmp_trip_straight_mv": os_["trip_straight_mv"],
           "cmp_trip_swapped_mv": os_["trip_swapped_mv"], "cmp_offset_mv": os_["offset_mv"],
           "cmp_residual_mv": os_["residual_mv"]}
    if sense_ is not None:
        out.update({"det_gain_mv_pct": sense_["gain_mv_pct"], "det_v0_mv": sense_["v0_mv"],
                    "det_v0_pct": sense_["v0_pct"], "det_gain_residual_mv": sense_["residual_mv"]})
    return out

