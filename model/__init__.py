"""Caimux statistical model: the lane's output stage, channel and clock path as equations whose
parameters come from block runs at the corner.

    model.pulse    output-stage Norton pulse per tap and pad admittance (ngspice), joined to the
                   channel's scikit-rf network: far-end pulse response at each post code
    model.eye      statistical eye (ISI, noise, random jitter, duty residual) and the PRBS7
                   noise-free eye
    model.clock    duty at the mux clock pins against dcc_code (ngspice, fitted)
    model.loops    the calibration loops' plant and the logic's training run on it (its own file)
    model.cal      the plant's detector, comparator and sense figures from block runs

Every table is rebuilt by the bench that uses it, from as few runs as its form needs: nothing
here caches.
This file holds the one way the model runs ngspice, and model_at_corner: the block runs, the
logic's training on the plant, the statistical eye at every preset and the best one (the model
bench prints it; the lane bench imports it: `from model import model_at_corner`).
"""
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose log shows a result that cannot be trusted."""


# log lines that void a run: an error, a dropped initial condition, a failed measure
_BAD = ("error", "fatal", "aborted", "timestep too small", "failed")


def run_ngspice(work, name, text, outputs=()):
    """Write work/name.sp, run `ngspice -b` on it in work, check its log and outputs.

    Returns (cpu_s, log): cpu_s is ngspice's user + system CPU time (children of this
    process). Raises SimulationError on a non-zero exit, a missing output, or a log line that
    says error, fatal, aborted, failed (a measure; not a gmin or source stepping that hands
    over) or 'timestep too small', a warning about an initial condition, or a log without the
    kit's compatibility mode (the kit's spinit is put in work as .spiceinit)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import header as hdr
    hdr.spiceinit(work)          # the kit's compatibility mode (hsa), as signoff's decks take
    deck = work / f"{name}.sp"
    deck.write_text(text)
    for o in outputs:
        (work / o).unlink(missing_ok=True)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                           text=True)
    except OSError as e:
        raise SimulationError(f"cannot run ngspice: {e}") from e
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    log = p.stdout + p.stderr
    (work / f"{name}.log").write_text(log)
    # (a gmin or source stepping that fails hands over to the next method; if all fail the
    # log says error)
    bad = [ln for ln in log.splitlines()
           if any(b in ln.lower() for b in _BAD) and "stepping" not in ln.lower()
           or ("warning" in ln.lower() and (".ic" in ln.lower() or "initial" in ln.lower()))]
    if not hdr.compat_ok(log):
        bad.append("ngspice did not take the kit's compatibility mode (.spiceinit)")
    missing = [o for o in outputs if not (work / o).is_file()]
    if p.returncode != 0 or bad or missing:
        tail = "\n".join((bad or log.splitlines())[-12:])
        raise SimulationError(f"ngspice run {work / name}.sp failed (exit {p.returncode}, "
                              f"missing {missing}):\n{tail}")
    return cpu, log


def corner_files(work, corner=None):
    """The corner's model header and the leaves' netlist: $SIGNOFF_HEADER and $SIGNOFF_NETLIST
    when signoff runs the bench; by hand, benches/blocks/header.py writes the corner's header
    into work and the leaves are lane/*.sp. Returns (header, netlist, vdd)."""
    work = Path(work)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if header and netlist and vdd:
        return header, netlist, float(vdd)
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import header as hdr
    corner = corner or os.environ.get("SIGNOFF_CORNER") or "tt"
    work.mkdir(parents=True, exist_ok=True)
    h = work / "header.spice"
    h.write_text(hdr.header(corner))
    n = work / "leaves.spice"
    n.write_text("".join(p.read_text() for p in sorted((ROOT / "lane").glob("*.sp"))
                         if p.stem not in LEVELS))
    return str(h), str(n), hdr.CORNERS[corner][1]


# the levels under lane/ (.included by the decks that use them; every other file is a leaf)
LEVELS = ("caimux_lane", "ckbuf_dcc", "fbdiv2", "outstage", "tree16to2", "txfinal")


def bits(value, n):
    """The n bits of value, LSB first (the lane's buses: post0..post4, tcode0..4, code0..6)."""
    return [(int(value) >> i) & 1 for i in range(n)]


# --- the model at a corner: what the model bench prints and the lane bench imports ----------
DUTY_IN = 45.0                 # the bench clock's duty (benches/lane.py's default)
SIGMA_N = 1e-3                 # 1 mV RMS Gaussian noise
SIGMA_J = 2e-12                # 2 ps RMS random jitter
BER = 1e-12
POSTS = range(0, 29)
CLOCK_LEVELS = ("ckbuf_dcc", "fbdiv2", "txfinal")   # the levels the clock run .includes


def plant_at_corner(term, duty, det, os_, sense_):
    """The calibration loops' plant (model/loops.py) with this corner's tables and block runs
    (model/cal.py): R(pad) and term_rep's resistance (referred to the pad) against tcode with
    the comparator's mV per ohm; the duty at the mux clock pins against dcc_code at 45 % and
    55 % (the fit), as dcc_rc reads it; dcc_rc's gain against that duty and its two poles from
    its step run with strongarm's load; strongarm's offset at the corner's nominal models."""
    from . import cal
    codes = np.arange(-64, 64)
    return cal.plant("model_bench", term, det, os_,
                     duty.duty(codes, 45.0), duty.duty(codes, 55.0), sense_,
                     notes="model bench: every table and figure from block runs at the corner")


def train_on_plant(work, plant, duty_in, post=None, seed=1):
    """The logic's training on the plant (model/loops.py, the calibration loops' own file):
    the RTL on Icarus, its post register loaded with `post` (the logic's default when None);
    edge_sel is the logic's own (its register's reset value). A missing logic or simulator
    fails (ImportError, loops.RTLError): no code is ever picked from the tables instead."""
    from model import loops
    kw = {} if post is None else {"post": int(post)}
    return loops.train(plant, duty_in, seed=seed, work=Path(work) / "train", **kw)


# --- light paths: one code each, for the benches that need only that code --------------------
def term_code(work, header, netlist, vdd, duty_in=DUTY_IN, seed=1, rbias=None):
    """The logic's termination code at this corner, from only the runs TERM needs: the
    termination table (model/pulse.py) and strongarm's trip points (model/cal.py), then the
    logic's training on that plant. The DCC phase of the same training runs against a flat
    50 % duty table and the nominal set's detector poles (model/loops.py): its code is not
    used. A training that did not finish (train_done 0, a hang) or whose TERM phase ended in
    error (an end code or the time-out) gives no code: RuntimeError. rbias: the bias source's
    impedance in the termination table's run (default the lane bench's, pulse.RBIAS).
    Returns dict(tcode, trained, term, plant, os, cpu_s)."""
    from . import cal, pulse
    from .loops import PLANTS
    work = Path(work)
    term, cpu_t = pulse.term_table(work, header, netlist, vdd, rbias or pulse.RBIAS)
    os_ = cal.offset(work, header, netlist, vdd)
    det = {"tau_slow_ns": PLANTS["nominal"].tau_slow_ns,
           "tau_fast_ns": PLANTS["nominal"].tau_fast_ns, "dc_ratio": 1.0}
    plant = cal.plant("term_code", term, det, os_, cal.flat_duty(), cal.flat_duty(), None,
                      notes="termination from block runs at the corner; DCC phase against a "
                            "flat 50 % duty table (its code unused)")
    trained = train_on_plant(work, plant, duty_in, seed=seed)
    if trained.get("hang") or int(trained["train_done"]) != 1 or int(trained["train_err"]) & 1:
        raise RuntimeError(f"the logic's training gave no termination code (train_done "
                           f"{trained['train_done']}, train_err {trained['train_err']}, hang "
                           f"{trained.get('hang')}, tcode {trained['tcode']}; see {work}/train)")
    if not 0 <= int(trained["tcode"]) <= 31:
        raise RuntimeError(f"the logic's tcode {trained['tcode']} is outside 0-31")
    return {"tcode": int(trained["tcode"]), "trained": trained, "term": term, "plant": plant,
            "os": os_, "cpu_s": cpu_t + os_["cpu_s"]}


def duty_code(work, header, netlist, vdd, duty_in, levels=None, seed=1):
    """The logic's duty code at this corner and input duty, from only the runs DCC needs: the
    clock table (model/clock.py; at the input duty alone when it is 45 or 55 %, the plant's two
    rows), dcc_rc's step and gain (model/cal.py) and strongarm's trip points, then the logic's
    training on that plant. The TERM phase of the same training runs against the nominal set's
    termination stand-in (model/loops.py): its code is not used.
    Returns dict(dcc_code, trained, duty, plant, det, os, sense, cpu_s)."""
    from . import cal, clock
    work = Path(work)
    levels = levels or [ROOT / "lane" / f"{lv}.sp" for lv in CLOCK_LEVELS]
    duties = (float(duty_in),) if float(duty_in) in clock.DUTIES else clock.DUTIES
    duty = clock.DutyTable(work, header, netlist, vdd, levels, duties=duties)
    det, os_ = cal.calibration_runs(work, header, netlist, vdd)
    sense_ = cal.sense(work, clock.CODES, duties)
    codes = np.arange(-64, 64)
    rows = [duty.duty(codes, d) for d in duties]
    plant = cal.plant("duty_code", None, det, os_, rows[0], rows[-1], sense_,
                      notes="duty, detector and comparator from block runs at the corner; "
                            "TERM phase against the nominal set's stand-in (its code unused)"
                            + ("; one input duty's row in both rows" if len(rows) == 1 else ""))
    trained = train_on_plant(work, plant, duty_in, seed=seed)
    return {"dcc_code": int(trained["dcc_code"]), "trained": trained, "duty": duty,
            "plant": plant, "det": det, "os": os_, "sense": sense_,
            "cpu_s": duty.cpu_s + det["cpu_s"] + os_["cpu_s"]}


def model_at_corner(work, header, netlist, vdd, duty_in=DUTY_IN, levels=None, log=print):
    """The model at one corner: the block runs, the logic's codes, the statistical eye at every
    post code and the best preset. Returns a dict: tcode, dcc_code, post, edge_sel,
    training_us, the plant's detector and comparator figures (model/cal.py), vopen_mv,
    prbs7_eye_mv, the figures below, and the run's arrays (key 'arrays') for plots."""
    from . import cal, clock, eye, pulse
    sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
    import prbs
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    levels = levels or [ROOT / "lane" / f"{lv}.sp" for lv in CLOCK_LEVELS]
    out = {}
    term, out["cpu_term_s"] = pulse.term_table(work, header, netlist, vdd)
    r_pad = term["r_pad"]
    duty = clock.DutyTable(work, header, netlist, vdd, levels)
    out["cpu_clock_s"] = duty.cpu_s
    for d in clock.DUTIES:
        out[f"duty_fit_residual_pct_in{int(d)}"] = duty.residual[d]
        out[f"duty_stopped_codes_in{int(d)}"] = len(duty.stopped[d])

    det, os_ = cal.calibration_runs(work, header, netlist, vdd)
    sense_ = cal.sense(work, clock.CODES, clock.DUTIES)
    out["cpu_cal_s"] = det["cpu_s"] + os_["cpu_s"]
    out.update(cal.summary(det, os_, sense_))
    plant = plant_at_corner(term, duty, det, os_, sense_)

    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    trained = train_on_plant(work, plant, duty_in)
    tcode, dcc_code = int(trained["tcode"]), int(trained["dcc_code"])
    duty_pct = float(duty.duty(dcc_code, duty_in))

    stage = pulse.Stage(work, header, netlist, vdd, tcode)
    out["cpu_stage_s"] = stage.cpu_s
    pm, pp = stage.proportionality()
    far = pulse.FarEnd(stage)
    best, scans = None, {}
    for k in POSTS:
        t, v = far.pulse(k)
        p = eye.Pulse(t, v, pulse.EDGE)
        ph, vo, centre, vc = eye.scan(p, duty_pct, SIGMA_N, SIGMA_J, BER)
        scans[k] = (p, ph, vo, centre, vc)
        out[f"vopen_mv_post{k}"] = vc * 1e3
        if best is None or vc > scans[best][4]:
            best = k
    # the logic again, its post register loaded with the best preset: the codes it reports
    again = train_on_plant(work, plant, duty_in, post=best)
    if (again["tcode"], again["dcc_code"]) != (tcode, dcc_code):
        raise RuntimeError(f"the logic's codes moved with the preset: {tcode}, {dcc_code} "
                           f"then {again['tcode']}, {again['dcc_code']}")
    if int(again["post"]) != best:
        raise RuntimeError(f"the logic read back post {again['post']}, loaded {best}")
    if int(again["train_err"]):
        log(f"the logic's training ended with error bits {again['train_err']}")
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_train_s"] = (c1.ru_utime - c0.ru_utime + c1.ru_stime - c0.ru_stime
                          - out["cpu_stage_s"])
    out["training_us"] = float(again["training_us"])
    out["train_err"] = int(again["train_err"])
    edge_sel = int(again["edge_sel"])
    p, ph, vo, centre, vc = scans[best]
    step = ph[1] - ph[0]
    b = np.tile(prbs.prbs7(127), 2)           # 254 bits: each bit once even, once odd
    h, _ = eye.eye_height(p, b, duty_pct)
    out.update({
        "vopen_mv": vc * 1e3, "prbs7_eye_mv": h * 1e3,
        "hopen_ui": float((vo > 0).sum() * step / pulse.UI),
        "tcode": tcode, "dcc_code": dcc_code, "post": best, "edge_sel": edge_sel,
        "duty_pct": duty_pct, "rpad_ohm": float(r_pad[tcode]),
        "rrep_ohm": float(term["r_rep"][tcode]),
        "per_unit_spread_main_pct": pm, "per_unit_spread_post_pct": pp,
        "arrays": {"trace": again.get("trace", []),
                   "r_pad": r_pad, "scan": (ph - centre, vo), "pulse": (p.t, p.p),
                   "centre": centre, "t_bit": p.t_bit, "duty": duty,
                   "ber": [ber_mid(p, x, duty_pct) for x in ph], "phase": ph - centre},
    })
    return out


def ber_mid(p, tau, duty_pct):
    """BER at the mid threshold (0 V) at phase tau: P(v_one < 0)."""
    from . import eye
    c, _ = p.cursors(p.peak_time() - p.t_bit, p.ui, p.ui)
    v_half = 0.6 * np.abs(c).sum() + 12 * SIGMA_N + 0.02
    pdf = eye.ones_pdf(p, tau, duty_pct, SIGMA_N, SIGMA_J, v_half)
    return float(pdf[:len(pdf) // 2].sum() + 0.5 * pdf[len(pdf) // 2])
