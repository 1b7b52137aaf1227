"""The rtl bench's scenarios (cocotb on Icarus; benches/rtl.py runs them and counts).

Each scenario starts from a reset, judges by assertions, and leaves one line of figures in
scenarios.jsonl in the work folder. A scenario whose failure is the point (the short DCC wait)
asserts that it goes wrong. The plants are model/loops.py's named sets.
"""
import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

import harness
from harness import (DCODE, OUTPUTS, POST, SEEDH, SEEDL, TCODE, Bench, Capture, prbs_bits,
                     capture, resolved, signed7, value, words_to_bits)
from model.loops import PLANTS

WORK = Path(os.environ.get("CAIMUX_RTL_WORK", "."))
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
import prbs as lane_prbs  # noqa: E402  (the lane bench's PRBS7 reference)

POST_PRESET = 26               # the preset register value the trained runs load


def note(name, text, **fig):
    with open(WORK / "scenarios.jsonl", "a") as fh:
        fh.write(json.dumps(dict(name=name, text=text, **fig)) + "\n")


async def start(dut):
    b = Bench(dut)
    await b.init()
    await b.reset()
    return b


def within_one(r, plant, duty_in):
    it, idc = plant.ideal_tcode(), plant.ideal_dcc_code(duty_in)
    return abs(r["tcode"] - it) <= 1 and abs(r["dcc_code"] - idc) <= 1, it, idc


def summary(r, plant, duty_in):
    it, idc = plant.ideal_tcode(), plant.ideal_dcc_code(duty_in)
    return (f"tcode {r['tcode']} (ideal {it}, trips {r['term_trips']}), dcc_code {r['dcc_code']} "
            f"(ideal {idc}, trips {r['dcc_trips']}), err {r['train_err']:02b}, "
            f"{r['cycles']} cycles = {r['training_us']:.2f} us")


async def trained_ok(dut, name, plant_name, duty_in, trace_file=None):
    b = await start(dut)
    plant = PLANTS[plant_name]
    r = await harness.train(b, plant, duty_in, seed=11, post=POST_PRESET,
                            trace=trace_file is not None)
    if trace_file:
        harness.trace_csv(WORK / trace_file, r["trace"])
    ok, it, idc = within_one(r, plant, duty_in)
    pad = plant.term_ohm[r["tcode"]]
    duty = plant.duty_pct(r["dcc_code"], duty_in)
    note(name, summary(r, plant, duty_in) + f"; pad {pad:.2f} ohm, duty {duty:.2f} %",
         training_us=r["training_us"], cycles=r["cycles"], tcode=r["tcode"],
         dcc_code=r["dcc_code"])
    assert not r["hang"], "no DONE within the cycle limit"
    assert r["train_done"] == 1 and r["train_err"] == 0, f"done {r['train_done']} err {r['train_err']}"
    assert ok, f"codes off the ideal by more than one LSB: {summary(r, plant, duty_in)}"
    assert r["post"] == POST_PRESET, f"PRESET loaded post {r['post']}, not {POST_PRESET}"
    return r


# --- reset ------------------------------------------------------------------------------------
@cocotb.test()
async def reset_no_x(dut):
    """Every output is 0/1 during reset and for 400 clk250 cycles after it, at its reset value."""
    b = Bench(dut)
    await b.init()                       # rst_n low from time 0
    bad = []
    await Timer(1, unit="ns")
    await ReadOnly()
    for o in OUTPUTS:
        if not resolved(getattr(dut, o)):
            bad.append(f"{o}={getattr(dut, o).value} in reset")
    await b.after_edge()
    dut.rst_n.value = 1
    for _ in range(400):
        await RisingEdge(dut.clk250)
        await ReadOnly()
        for o in OUTPUTS:
            if not resolved(getattr(dut, o)):
                bad.append(f"{o}={getattr(dut, o).value} at {harness.get_sim_time(unit='ns')} ns")
        if len(bad) > 10:
            break
    want = dict(d16=0, tcode=16, dcc_code=0, post=0, idle=1, edge_sel=1, swap=0, rep_en=0,
                cmp_clk=0, train_done=0, train_err=0)
    got = {k: value(getattr(dut, k)) for k in want}
    note("reset_no_x", f"outputs checked on 400 clk250 edges; X/Z seen: {len(bad)}; after reset {got}")
    assert not bad, "X or Z on an output: " + "; ".join(bad[:10])
    assert got == want, f"reset values {got}, expected {want}"


@cocotb.test()
async def reset_mid_training(dut):
    """rst_n in TERM and again in DCC: outputs return to their reset values at once, no X, and a
    new go trains to the same codes as an uninterrupted run."""
    b = await start(dut)
    plant = PLANTS["nominal"]
    whole = await harness.train(b, plant, 45.0, seed=11, post=POST_PRESET)
    seen = []
    for cut_at in (20, 400):                   # cycles after go: in TERM, in DCC
        b.loop.attach(plant, 45.0, seed=3)
        await b.set_ctrl(go=1)
        await ClockCycles(dut.clk125, cut_at)
        st = harness.STATE_NAMES[value(dut.dut.u_train.state)]
        await b.after_edge()
        dut.rst_n.value = 0
        await Timer(2, unit="ns")
        await ReadOnly()
        after = {k: value(getattr(dut, k)) for k in ("tcode", "dcc_code", "post", "swap", "rep_en",
                                                     "cmp_clk", "train_done", "train_err")}
        xs = [o for o in OUTPUTS if o != "rdata" and not resolved(getattr(dut, o))]
        seen.append(f"reset in {st}: {after}")
        assert st in ("TERM", "DCC"), f"the reset came in {st}, not mid-training"
        assert not xs, f"X/Z after reset: {xs}"
        assert after == dict(tcode=16, dcc_code=0, post=0, swap=0, rep_en=0, cmp_clk=0,
                             train_done=0, train_err=0), f"not at reset values: {after}"
        await ClockCycles(dut.clk125, 3)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        b.ctrl = 0x04
        await ClockCycles(dut.clk125, 4)
    r = await harness.train(b, plant, 45.0, seed=11, post=POST_PRESET)
    same = (r["tcode"], r["dcc_code"], r["cycles"]) == (whole["tcode"], whole["dcc_code"],
                                                         whole["cycles"])
    note("reset_mid_training", "; ".join(seen) + f"; retrained: {summary(r, plant, 45.0)}; "
         f"same codes and cycles as the run before the resets: {same}")
    assert r["train_done"] == 1 and r["train_err"] == 0, summary(r, plant, 45.0)
    assert same, f"retrained to {summary(r, plant, 45.0)}, not as {summary(whole, plant, 45.0)}"


# --- data path --------------------------------------------------------------------------------
@cocotb.test()
async def gearbox_order(dut):
    """Mission words out as word[15:0] then word[31:16], bit 0 first, every word in turn."""
    b = await start(dut)
    rng = random.Random(5)
    words = [rng.getrandbits(32) for _ in range(64)]

    async def drive():
        for w in words:
            await b.after_edge()
            dut.word.value = w
    await b.set_ctrl(idle=0, src=0)
    cocotb.start_soon(drive())
    got = await capture(dut, 2 * len(words) + 16)
    want = [h for w in words for h in (w & 0xFFFF, w >> 16)]
    lat = next((i for i in range(16) if got[i:i + 4] == want[:4]), None)
    note("gearbox_order", f"first word's low half on the line {lat} clk250 cycles into the capture"
         f"; {len(words)} words compared")
    assert lat is not None, f"word 0's halves not found in order: {got[:12]}"
    assert got[lat:lat + 2 * len(words) - 2] == want[:2 * len(words) - 2], "a word out of order"
    # the swapped order must not match anywhere (word[31:16] first would be the tree's fault)
    swapped = [h for w in words for h in (w >> 16, w & 0xFFFF)]
    assert not any(got[i:i + 4] == swapped[:4] for i in range(16))


async def prbs_case(dut, name, order, seed, nbits):
    b = await start(dut)
    await b.write(SEEDL, seed & 0xFFFF)
    await b.write(SEEDH, (seed >> 16) & 0x7FFF)
    dut.chk_mode31.value = int(order == 31)
    cap = Capture(dut)
    cap.start()
    await b.set_ctrl(idle=0, src=1 if order == 7 else 2)
    # the checker starts once the PRBS is on the line (a few cycles of the gearbox later)
    await ClockCycles(dut.clk250, 10)
    dut.chk_rst_n.value = 1
    dut.chk_en.value = 1
    await ClockCycles(dut.clk250, nbits // 16 + 8)
    await ReadOnly()
    chk = value(dut.chk_errors)
    locked = value(dut.chk_locked)
    words = cap.stop()
    bits = words_to_bits(words)
    ref = prbs_bits(nbits + 512, seed, order)
    if order == 7:   # the lane bench's own PRBS7 reference agrees with this one
        assert list(lane_prbs.prbs7(200, seed & 0x7F)) == ref[:200], "two PRBS7 references differ"
    start_at = next((16 * j for j in range(24) if bits[16 * j:16 * j + 64] == ref[:64]), None)
    assert start_at is not None, f"the seeded sequence does not start at a word: {words[:12]}"
    n = len(bits) - start_at
    errs = sum(a != c for a, c in zip(bits[start_at:], ref[:n]))
    note(name, f"seed {seed:#x}: {n} bits against the Python reference from the first word, "
         f"{errs} differ; checker locked {locked}, {chk} errors")
    assert n >= nbits, f"only {n} bits compared"
    assert errs == 0, f"{errs} of {n} bits differ from the reference"
    assert locked == 1 and chk == 0, f"checker: locked {locked}, errors {chk}"


@cocotb.test()
async def prbs7_reference(dut):
    await prbs_case(dut, "prbs7_reference", 7, 0x5A, 4064)


@cocotb.test()
async def prbs31_reference(dut):
    await prbs_case(dut, "prbs31_reference", 31, 0x1234_5678 & 0x7FFF_FFFF, 8192)


@cocotb.test()
async def prbs_checker_counts(dut):
    """The checker sees a wrong bit: mission words of PRBS7 with one bit flipped count 3."""
    b = await start(dut)
    seq = prbs_bits(32 * 40, 0x33, 7)
    seq[32 * 20 + 9] ^= 1
    words = [sum(bit << i for i, bit in enumerate(seq[32 * k:32 * k + 32])) for k in range(40)]

    async def drive():
        for w in words:
            await b.after_edge()
            dut.word.value = w
    await b.set_ctrl(idle=0, src=0)
    dut.chk_mode31.value = 0
    cocotb.start_soon(drive())
    await ClockCycles(dut.clk250, 6)
    dut.chk_rst_n.value = 1
    dut.chk_en.value = 1
    await ClockCycles(dut.clk250, 2 * 40 - 10)
    await ReadOnly()
    chk = value(dut.chk_errors)
    note("prbs_checker_counts", f"one flipped bit in 1280: checker counted {chk} (3 expected: the "
         f"bit and the two taps that read it)")
    assert chk == 3, f"checker counted {chk}"


@cocotb.test()
async def idle_on_off(dut):
    """Idle: the output follows CTRL.idle, the line holds the last bit sent, and PRBS7 resumes
    where it stopped."""
    b = await start(dut)
    await b.write(SEEDL, 0x7F)
    assert value(dut.idle) == 1, "idle is not set after reset"
    cap = Capture(dut)
    cap.start()
    await b.set_ctrl(idle=0, src=1)
    await ClockCycles(dut.clk125, 2)
    assert value(dut.idle) == 0
    await ClockCycles(dut.clk250, 100)
    n_before = len(cap.words)
    await b.set_ctrl(idle=1)
    idle_out = value(dut.idle)
    await ClockCycles(dut.clk250, 60)
    n_during = len(cap.words)
    await b.set_ctrl(idle=0)
    await ClockCycles(dut.clk250, 100)
    words = cap.stop()
    before, during, after = words[:n_before], words[n_before:n_during], words[n_during:]
    steady = during[8:]
    held = len(set(steady)) == 1 and steady[0] in (0, 0xFFFF)
    # the words outside idle, in order, are one unbroken PRBS7 (no run of 16 equal bits in PRBS7)
    live = [w for w in before + during + after if w not in (0, 0xFFFF)]
    bits = words_to_bits(live)
    ref = prbs_bits(len(bits) + 200, 0x7F, 7)
    off = next((s for s in range(127) if bits[:64] == ref[s:s + 64]), None)
    errs = None if off is None else sum(a != c for a, c in zip(bits, ref[off:]))
    last_bit = None
    idle_words = [i for i, w in enumerate(before + during) if w in (0, 0xFFFF)]
    if idle_words:
        first_idle = idle_words[0]
        last_bit = ((before + during)[first_idle - 1] >> 15) & 1
    note("idle_on_off", f"idle output {idle_out}; line held at {steady[0]:#06x} for "
         f"{len(steady)} words (last bit sent {last_bit}); PRBS7 across idle: "
         f"{len(bits)} bits, {errs} differ")
    assert idle_out == 1 and value(dut.idle) == 0
    assert held, f"the line moved during idle: {[hex(w) for w in steady[:6]]}"
    assert last_bit is not None and steady[0] == (0xFFFF if last_bit else 0), "not the last bit"
    assert errs == 0, f"PRBS7 did not resume where it stopped ({errs} bits differ)"


# --- registers --------------------------------------------------------------------------------
@cocotb.test()
async def post_saturates(dut):
    """POST stores 0-28; a write of 29-31 (or more) reads back 28."""
    b = await start(dut)
    got = {}
    for w in (0, 27, 28, 29, 30, 31, 0xFFFF, 5):
        await b.write(POST, w)
        got[w] = await b.read(POST)
    want = {0: 0, 27: 27, 28: 28, 29: 28, 30: 28, 31: 28, 0xFFFF: 28, 5: 5}
    await b.write(POST, 31)
    await b.set_ctrl(reg_mode=1)
    await ClockCycles(dut.clk125, 3)
    out = value(dut.post)
    note("post_saturates", f"written -> read: {got}; post output in register mode after 31: {out}")
    assert got == want, f"{got}"
    assert out == 28


@cocotb.test()
async def register_mode(dut):
    """Register mode drives tcode, dcc_code, post and edge_sel from the registers, with no
    training: no cmp_clk, no rep_en, train_done at once."""
    b = await start(dut)
    await b.write(TCODE, 7)
    await b.write(DCODE, (-20) & 0x7F)
    await b.write(POST, 12)
    await b.set_ctrl(reg_mode=1, edge_sel=1)
    pulses = rep = 0
    for _ in range(200):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        pulses += value(dut.cmp_clk)
        rep += value(dut.rep_en)
    got = dict(tcode=value(dut.tcode), dcc_code=signed7(value(dut.dcc_code)), post=value(dut.post),
               edge_sel=value(dut.edge_sel), train_done=value(dut.train_done))
    await b.write(TCODE, 30)
    await ClockCycles(dut.clk125, 3)
    live = value(dut.tcode)
    st = await b.status()
    note("register_mode", f"outputs {got}; cmp_clk pulses {pulses}, rep_en cycles {rep}; TCODE 30 "
         f"written -> tcode {live}; state {st['state']}")
    assert got == dict(tcode=7, dcc_code=-20, post=12, edge_sel=1, train_done=1), f"{got}"
    assert pulses == 0 and rep == 0 and live == 30 and st["state"] == "REG"


# --- training on the plant ----------------------------------------------------------------------
@cocotb.test()
async def train_nominal_45(dut):
    await trained_ok(dut, "train_nominal_45", "nominal", 45.0, trace_file="train_trace_nominal.csv")


@cocotb.test()
async def train_nominal_55(dut):
    await trained_ok(dut, "train_nominal_55", "nominal", 55.0)


@cocotb.test()
async def train_slow_like(dut):
    await trained_ok(dut, "train_slow_like", "slow_like", 45.0)


@cocotb.test()
async def train_fast_like(dut):
    await trained_ok(dut, "train_fast_like", "fast_like", 55.0)


@cocotb.test()
async def offset_plus_3sigma(dut):
    """+6 mV at the StrongARMs: straight and swapped trips differ, their mean lands on the code."""
    r = await trained_ok(dut, "offset_plus_3sigma", "offset_plus", 45.0)
    assert abs(r["dcc_trips"][0] - r["dcc_trips"][1]) >= 4, f"offset not seen: {r['dcc_trips']}"


@cocotb.test()
async def offset_minus_3sigma(dut):
    r = await trained_ok(dut, "offset_minus_3sigma", "offset_minus", 55.0)
    assert abs(r["dcc_trips"][0] - r["dcc_trips"][1]) >= 4, f"offset not seen: {r['dcc_trips']}"


async def rext_case(dut, name, plant_name, end_code):
    b = await start(dut)
    plant = PLANTS[plant_name]
    r = await harness.train(b, plant, 45.0, seed=11, post=POST_PRESET, limit=20000)
    n_term = r["comparisons"]["term"]
    note(name, summary(r, plant, 45.0) + f"; TERM end code {r['term_end']}, time-out "
         f"{r['term_tmo']}, {n_term} TERM comparisons", cycles=r["cycles"])
    assert not r["hang"], "no DONE within the cycle limit"
    assert r["train_err"] & 1, "TERM reported success against an unreachable REXT"
    assert r["term_end"] == 1 and r["term_tmo"] == 0, "TERM did not stop at its end code"
    assert r["tcode"] == end_code, f"tcode {r['tcode']}, not the end code {end_code}"
    assert n_term <= 17, f"{n_term} TERM comparisons: more than the 16 codes to an end"
    idc = plant.ideal_dcc_code(45.0)
    assert abs(r["dcc_code"] - idc) <= 1 and not r["train_err"] & 2, "DCC did not go on"


@cocotb.test()
async def rext_unreachable_high(dut):
    """REXT above every code: tcode falls to 0, TERM's error bit, DCC still runs."""
    await rext_case(dut, "rext_unreachable_high", "rext_high", 0)


@cocotb.test()
async def rext_unreachable_low(dut):
    await rext_case(dut, "rext_unreachable_low", "rext_low", 31)


@cocotb.test()
async def dcc_unreachable(dut):
    """A 37 % input lies beyond the DAC's range: DCC's error bit, dcc_code kept at 63."""
    b = await start(dut)
    plant = PLANTS["nominal"]
    r = await harness.train(b, plant, 37.0, seed=11, post=POST_PRESET)
    note("dcc_unreachable", summary(r, plant, 37.0) + f"; DCC end code {r['dcc_end']}")
    assert not r["hang"] and r["train_done"] == 1
    assert r["train_err"] == 0b10 and r["dcc_end"] == 1 and r["dcc_code"] == 63, summary(r, plant, 37.0)


@cocotb.test()
async def dcc_wait_short_goes_wrong(dut):
    """With the DCC wait at 10 cycles (88 ns to the comparison, 1.1 slow tau, against 5 tau) the
    comparator reads dcc_rc before it settles and the search ends more than a code off
    (design review R16). This case is expected to go wrong; it asserts that it does."""
    b = await start(dut)
    plant = PLANTS["nominal"]
    r = await harness.train(b, plant, 45.0, seed=11, post=POST_PRESET, dcc_wait=10)
    idc = plant.ideal_dcc_code(45.0)
    note("dcc_wait_short_goes_wrong", f"wait 10 cycles: dcc_code {r['dcc_code']} against ideal "
         f"{idc} (off {r['dcc_code'] - idc:+d}; expected off by more than 1)")
    assert r["train_done"] == 1
    assert abs(r["dcc_code"] - idc) > 1, "a short wait found the code: the filter's lag is not modelled"


@cocotb.test()
async def phase_timeout(dut):
    """TMO = 2 (32 cycles a phase): both phases time out, set their error bits, keep their last
    codes and go on to DONE within a bounded count (the slow-like plant, whose TERM is long)."""
    b = await start(dut)
    plant = PLANTS["slow_like"]          # TERM needs 13 steps here: it cannot finish in 32 cycles
    r = await harness.train(b, plant, 45.0, seed=11, post=POST_PRESET, tmo=2, limit=2000)
    note("phase_timeout", summary(r, plant, 45.0) + f"; time-outs TERM {r['term_tmo']} DCC "
         f"{r['dcc_tmo']}; post {r['post']}", cycles=r["cycles"])
    assert not r["hang"] and r["train_done"] == 1
    assert r["train_err"] == 0b11 and r["term_tmo"] == 1 and r["dcc_tmo"] == 1
    assert r["cycles"] <= 2 * 34 + 2, f"{r['cycles']} cycles"
    assert 17 <= r["tcode"] <= 21, f"TERM's last code {r['tcode']} is not where it was searching"
    assert r["dcc_code"] == 0, f"DCC's last code {r['dcc_code']} is not its first trial"
    assert r["post"] == POST_PRESET, "PRESET did not run after the time-outs"
