"""The calibration loops' plant, and the logic's training run on it.

The logic (rtl/, ctrl_top) closes two loops through StrongARM decisions; this is what it sees.

Termination. term_rep, a 1/M copy of term_seg, carries 1/M of the pad's current against
REXT = M x 50 ohm. Referred to the pad (divided by M), the comparator's input at code t is

    v_term(t) = term_mv_per_ohm * (R_rep(t) - R_ext)            [mV]

(term_mv_per_ohm is the pad current per side, about 8 mA: 8 mV per ohm). term_hi = 1 when
v_term + V_os > 0 with swap = 0, i.e. the replica's resistance is above REXT's, and tcode must
rise (more legs in parallel). The pad then sits at term_ohm[t] at the code found.

Duty cycle. The duty at the mux clock pins, D(c; D_in), against dcc_code c = -64..63 is a table
for a 45 % and a 55 % input clock, taken linear in D_in between (and beyond) them. dcc_rc turns
it into a differential voltage, gain dcc_mv_per_pct (2 x 0.4 V x 1 % = 8 mV per 1 % at 0.4 V a
side), through two real poles in cascade:

    tau_s x1' = u - x1,   tau_f x2' = x1 - x2,   u = dcc_mv_per_pct * (D(c) - 50)

and the StrongARM compares x2: dcc_hi = 1 when x2 + V_os > 0 with swap = 0 (duty above 50 %).
u is piecewise constant (the code changes on clk125 edges), so the filter is stepped exactly:
with e1 = x1 - u, e2 = x2 - u, a = exp(-dt/tau_s), b = exp(-dt/tau_f), K = e1 tau_s/(tau_s - tau_f),

    e1(dt) = e1 a,    e2(dt) = K a + (e2 - K) b.

A comparison made before the slow pole has settled reads the old side.

Comparator. swap = 1 exchanges the StrongARM's inputs, so its offset V_os enters with the other
sign against the signal; the logic inverts that run's decision. Each decision also carries a
Gaussian input noise of cmp_noise_mv RMS, drawn from a seeded generator.

Named parameter sets (PLANTS): nominal, slow_like and fast_like (resistances and duty slopes moved
by -15..+20 %), offset_plus and offset_minus (the StrongARM's offset at +-3 sigma, 6 mV until the
comparator's own figure exists), rext_high and rext_low (REXT above and below every code's
replica resistance). The model bench fills a Plant from block runs at its corner instead.

train(plant, duty_in, seed=..., work=..., post=26, pre=0) runs ctrl_top on Icarus through
cocotb, its comparators answered by this plant, with the preset (POST, PRE) in its registers, and
returns the codes it found, the preset PRESET loaded and its training time.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLK125_NS = 8.0                 # the logic's clock: one cycle of the sequencer
N_TCODE = 32
DCC_CODES = range(-64, 64)


@dataclass
class Plant:
    """What the logic's two loops see, as plain data (ohm, %, mV, ns)."""
    name: str
    term_ohm: list                  # pad resistance against tcode 0..31 (ohm)
    term_rep_ohm: list              # replica's resistance against tcode, referred to the pad (R_rep/M)
    rext_ohm: float                 # REXT / M (50 ideal)
    term_mv_per_ohm: float          # comparator input per ohm of replica error (mV/ohm)
    duty_45: list                   # duty at the mux clock pins (%) against dcc_code -64..63, 45 % in
    duty_55: list                   # the same from a 55 % input clock
    dcc_mv_per_pct: float           # detector gain (mV per 1 % of duty)
    tau_slow_ns: float              # dcc_rc's slow pole
    tau_fast_ns: float              # dcc_rc's fast pole (>= 5x faster)
    cmp_offset_mv: float = 0.0      # StrongARM input offset (both comparators)
    cmp_noise_mv: float = 0.3       # StrongARM input noise, RMS
    notes: str = ""

    # --- the equations -------------------------------------------------------------------
    def duty_pct(self, code, duty_in):
        """Duty at the mux clock pins (%) at dcc_code `code` from an input duty `duty_in` (%)."""
        i = int(code) + 64
        d45, d55 = self.duty_45[i], self.duty_55[i]
        return d45 + (duty_in - 45.0) / 10.0 * (d55 - d45)

    def detector_mv(self, code, duty_in):
        """dcc_rc's settled differential output at a code (mV)."""
        return self.dcc_mv_per_pct * (self.duty_pct(code, duty_in) - 50.0)

    def term_mv(self, tcode):
        """The termination comparator's input at a code (mV): replica above REXT is positive."""
        return self.term_mv_per_ohm * (self.term_rep_ohm[int(tcode)] - self.rext_ohm)

    def decide(self, v_mv, swap, noise_mv=0.0):
        """A StrongARM decision: inputs exchanged when swap, offset and noise at its input."""
        return int(((-v_mv) if swap else v_mv) + self.cmp_offset_mv + noise_mv > 0.0)

    # --- what a perfect search would find -------------------------------------------------
    def ideal_tcode(self):
        """The code whose replica resistance is nearest REXT (what the loop aims at)."""
        return min(range(N_TCODE), key=lambda t: abs(self.term_rep_ohm[t] - self.rext_ohm))

    def term_reachable(self):
        """REXT lies between the replica's highest and lowest resistance."""
        r = self.term_rep_ohm
        return min(r) <= self.rext_ohm <= max(r)

    def ideal_dcc_code(self, duty_in):
        """The code whose duty at the mux clock pins is nearest 50 %."""
        return min(DCC_CODES, key=lambda c: abs(self.duty_pct(c, duty_in) - 50.0))

    def dcc_reachable(self, duty_in):
        d = [self.duty_pct(c, duty_in) for c in DCC_CODES]
        return min(d) <= 50.0 <= max(d)

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, d):
        return cls(**d)


class DetectorFilter:
    """dcc_rc's two cascaded poles, stepped exactly over piecewise-constant input (mV)."""

    def __init__(self, tau_slow_ns, tau_fast_ns, x0_mv=0.0):
        if not tau_slow_ns > tau_fast_ns > 0:
            raise ValueError("dcc_rc wants tau_slow > tau_fast > 0")
        self.ts, self.tf = float(tau_slow_ns), float(tau_fast_ns)
        self.x1 = self.x2 = float(x0_mv)

    def advance(self, dt_ns, u_mv):
        a, b = math.exp(-dt_ns / self.ts), math.exp(-dt_ns / self.tf)
        e1, e2 = self.x1 - u_mv, self.x2 - u_mv
        k = e1 * self.ts / (self.ts - self.tf)
        self.x1 = u_mv + e1 * a
        self.x2 = u_mv + k * a + (e2 - k) * b
        return self.x2

    @property
    def out_mv(self):
        return self.x2


# --- named parameter sets -------------------------------------------------------------------
# term_seg (lane/term_seg.sp): 58 base legs plus tcode legs of one unit, ~3.7 kohm a leg at tt,
# so R(pad) = R_leg / (58 + t); the replica reads 0.6 % high (head and switch mismatch left
# after the 1/M copy). Duty: idac_dcc through ckbuf_dcc and txfinal's buffer,
# about 0.18 % a code at tt, a fixed 0.3 % of distortion of its own at
# the mux clock pins, and 8 % compression of the slope at the ends of the code range.
# dcc_rc's poles as its own file states them: slow about 79 ns at tt, about 100 ns at the slow
# corners, >= 60 ns at ff_cold; the fast one some 35 times faster. These are stand-ins until
# the model bench fills a Plant from block runs.

R_LEG_TT = 3700.0
DUTY_STEP_TT = 0.178
REP_ERR = 0.006


def _term(r_leg, rep_err=REP_ERR):
    pad = [r_leg / (58 + t) for t in range(N_TCODE)]
    return pad, [r * (1.0 + rep_err) for r in pad]


def _duty(duty_in, step, skew=0.3, comp=0.08):
    return [duty_in + skew + step * c * (1.0 - comp * (c / 64.0) ** 2) for c in DCC_CODES]


def make_plant(name, r_scale=1.0, duty_scale=1.0, rext=50.0, offset_mv=0.0, gain_mv=8.0,
               tau_slow=79.0, tau_fast=2.3, notes=""):
    pad, rep = _term(R_LEG_TT * r_scale)
    step = DUTY_STEP_TT * duty_scale
    return Plant(name=name, term_ohm=pad, term_rep_ohm=rep, rext_ohm=rext,
                 term_mv_per_ohm=8.0, duty_45=_duty(45.0, step), duty_55=_duty(55.0, step * 0.97),
                 dcc_mv_per_pct=gain_mv, tau_slow_ns=tau_slow, tau_fast_ns=tau_fast,
                 cmp_offset_mv=offset_mv, notes=notes)


PLANTS = {
    "nominal": make_plant("nominal", notes="tt-like: R_leg 3.7 kohm, 0.178 %/code, tau 79/2.3 ns"),
    "slow_like": make_plant("slow_like", r_scale=1.17, duty_scale=1.20, gain_mv=7.5,
                            tau_slow=100.0, tau_fast=3.0,
                            notes="resistance +17 %, duty step +20 %, gain 7.5 mV/%, tau 100/3 ns"),
    "fast_like": make_plant("fast_like", r_scale=0.85, duty_scale=0.80, gain_mv=8.5,
                            tau_slow=62.0, tau_fast=1.8,
                            notes="resistance -15 %, duty step -20 %, gain 8.5 mV/%, tau 62/1.8 ns"),
    "offset_plus": make_plant("offset_plus", offset_mv=+6.0, notes="StrongARM offset +3 sigma (6 mV)"),
    "offset_minus": make_plant("offset_minus", offset_mv=-6.0, notes="StrongARM offset -3 sigma (6 mV)"),
    "rext_high": make_plant("rext_high", rext=70.0,
                            notes="REXT/M 70 ohm: above the replica at every code (64.2 ohm at 0)"),
    "rext_low": make_plant("rext_low", rext=38.0,
                           notes="REXT/M 38 ohm: below the replica at every code (41.8 ohm at 31)"),
}


# --- the logic's training on a plant ---------------------------------------------------------
class RTLError(RuntimeError):
    """The RTL simulation could not be built or run, or gave no result."""


def sources():
    """ctrl_top's sources and the bench top (benches/rtl/tb_top.sv)."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RTLError(f"no SystemVerilog sources under {ROOT / 'rtl'}")
    return rtl + [ROOT / "benches" / "rtl" / "tb_top.sv"]


def _runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RTLError(f"{tool} (Icarus Verilog) is not on PATH: the RTL cannot be simulated")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise RTLError("cocotb is not installed (pip install cocotb): the RTL bench needs it") from e
    for p in (ROOT / "benches" / "rtl", ROOT):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    return get_runner("icarus")


def build(work):
    """Compile ctrl_top and the bench top with Icarus into work/sim_build (always afresh)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=[str(s) for s in sources()], hdl_toplevel="tb_top",
                     build_dir=str(work / "sim_build"), build_args=["-g2012"],
                     timescale=("1ns", "1ps"), always=True, log_file=str(work / "build.log"))
    except (RuntimeError, SystemExit) as e:
        raise RTLError(f"Icarus build failed ({e}); see {work / 'build.log'}") from e
    return runner


def run_tests(runner, work, module, env=None, testcase=None):
    """Run a cocotb test module on the built sim. Returns [(name, passed, message)]."""
    work = Path(work).resolve()
    xml = work / f"results_{module}.xml"
    xml.unlink(missing_ok=True)
    log = work / f"{module}.log"
    try:
        runner.test(test_module=module, hdl_toplevel="tb_top", build_dir=str(work / "sim_build"),
                    test_dir=str(work), results_xml=str(xml), extra_env=dict(env or {}),
                    testcase=testcase, log_file=str(log), seed=1)
    except (RuntimeError, SystemExit) as e:
        if not xml.is_file():
            raise RTLError(f"the simulation of {module} failed ({e}); see {log}") from e
    if not xml.is_file():
        raise RTLError(f"the simulation of {module} wrote no results; see {log}")
    out = []
    for tc in ET.parse(xml).getroot().iter("testcase"):
        bad = tc.find("failure")
        if bad is None:
            bad = tc.find("error")
        skipped = tc.find("skipped")
        msg = ""
        if bad is not None:
            msg = (bad.get("message") or bad.text or "failed").strip()
        elif skipped is not None:
            msg = "skipped (counted as a failure)"
        out.append((tc.get("name"), bad is None and skipped is None, msg))
    return out


def train(plant, duty_in, seed=1, work=None, post=26, pre=0, edge_sel=None, dcc_wait=None,
          term_wait=None, tmo=None, runner=None):
    """Train ctrl_top on `plant` with input duty `duty_in` (%): the RTL on Icarus through cocotb.

    post, pre: the preset written to POST and PRE before go. The logic keeps pre + post <= 40
    (and post <= 28, pre <= 15): post and pre come back as ctrl_top's pins hold them after
    PRESET, so a pair beyond those bounds returns as the logic clamped it.
    work: a folder for the build and the run (default: a new temporary folder). Returns
    dict(tcode, dcc_code, post, pre, edge_sel, train_done, train_err, term_trips, dcc_trips,
    cycles, training_us, trace, ideal_tcode, ideal_dcc_code); cycles are clk125 cycles from go
    to DONE (the TCYC register), training_us = cycles x 8 ns. Raises RTLError when it cannot
    run."""
    work = Path(work).resolve() if work else Path(tempfile.mkdtemp(prefix="caimux-rtl-"))
    work.mkdir(parents=True, exist_ok=True)
    runner = runner or build(work)
    job = work / "job.json"
    res = work / "job_result.json"
    res.unlink(missing_ok=True)
    job.write_text(json.dumps(dict(plant=plant.to_dict(), duty_in=duty_in, seed=seed, post=post,
                                   pre=pre, edge_sel=edge_sel, dcc_wait=dcc_wait,
                                   term_wait=term_wait, tmo=tmo, out=str(res))))
    results = run_tests(runner, work, "job_train", env={"CAIMUX_RTL_JOB": str(job)})
    if not results or not res.is_file():
        raise RTLError(f"the training run wrote no result; see {work / 'job_train.log'}")
    if not all(ok for _, ok, _ in results):
        raise RTLError(f"the training run failed: {results}")
    out = json.loads(res.read_text())
    out["ideal_tcode"] = plant.ideal_tcode()
    out["ideal_dcc_code"] = plant.ideal_dcc_code(duty_in)
    return out


if __name__ == "__main__":
    # python3 model/loops.py [PLANT] [DUTY_IN]: train the RTL on a named plant, print the codes
    name = sys.argv[1] if len(sys.argv) > 1 else "nominal"
    duty = float(sys.argv[2]) if len(sys.argv) > 2 else 45.0
    r = train(PLANTS[name], duty, work=os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "train")
    for k in ("tcode", "ideal_tcode", "dcc_code", "ideal_dcc_code", "post", "pre", "train_err",
              "cycles", "training_us"):
        print(f"{k} = {r[k]}")
