"""The rtl bench's scenarios (cocotb on Icarus; benches/rtl.py runs them and counts)."""
import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

import harness
from harness import (CODES, CTRL, DCODE, DTRIP, OUTPUTS, POST, PRE, SEEDH, SEEDL, STATUS,
                     TCODE, TCYC, TMO, TTRIP, WAIT, Bench, Capture, prbs_bits, capture, resolved,
                     signed7, value, words_to_bits)
from model.loops import PLANTS

WORK = Path(os.environ.get("CAIMUX_RTL_WORK", "."))
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
import prbs as lane_prbs  # noqa: E402  (the lane bench's PRBS7 reference)

POST_PRESET = 26               # the preset register value the trained runs load
POST_MAX, PRE_MAX, TAP_SUM = 28, 15, 40   # drv_out's post and pre units; pre + post <= 40
TCYC_TOL = 2                   # TCYC against the bench's count of clk125 edges, go to train_done


def note(name, text, **fig):
    with open(WORK / "scenarios.jsonl", "a") as fh:
        fh.write(json.dumps(dict(name=name, text=text, **fig)) + "\n")


async def start(dut):
    b = Bench(dut)
    await b.init()
    await b.reset()
    return b


async def train(b, plant, duty_in, **kw):
    """One training run (harness.train), its cycle counter held to the bench's own count."""
    r = await harness.train(b, plant, duty_in, **kw)
    assert not r["hang"], f"no train_done within the cycle limit ({r['bench_cycles']} edges)"
    assert abs(r["cycles"] - r["bench_cycles"]) <= TCYC_TOL, (
        f"TCYC reads {r['cycles']} cycles ({r['training_us']:.3f} us) against {r['bench_cycles']} "
        f"clk125 edges from go to train_done counted by the bench")
    return r


def within_one(r, plant, duty_in):
    it, idc = plant.ideal_tcode(), plant.ideal_dcc_code(duty_in)
    return abs(r["tcode"] - it) <= 1 and abs(r["dcc_code"] - idc) <= 1, it, idc


def summary(r, plant, duty_in):
    it, idc = plant.ideal_tcode(), plant.ideal_dcc_code(duty_in)
    return (f"tcode {r['tcode']} (ideal {it}, trips {r['term_trips']}), dcc_code {r['dcc_code']} "
            f"(ideal {idc}, trips {r['dcc_trips']}), err {r['train_err']:02b}, "
            f"{r['cycles']} cycles = {r['training_us']:.2f} us (bench count {r['bench_cycles']})")


async def trained_ok(dut, name, plant_name, duty_in, trace_file=None):
    b = await start(dut)
    plant = PLANTS[plant_name]
    r = await train(b, plant, duty_in, seed=11, post=POST_PRESET, trace=trace_file is not None)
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
    assert r["pre"] == 0, f"PRESET loaded pre {r['pre']}, not 0"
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
    want = dict(d16=0, tcode=16, dcc_code=0, post=0, pre=0, idle=1, edge_sel=1, swap=0, rep_en=0,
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
    whole = await train(b, plant, 45.0, seed=11, post=POST_PRESET)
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
        after = {k: value(getattr(dut, k)) for k in ("tcode", "dcc_code", "post", "pre", "swap",
                                                     "rep_en", "cmp_clk", "train_done",
                                                     "train_err")}
        xs = [o for o in OUTPUTS if o != "rdata" and not resolved(getattr(dut, o))]
        seen.append(f"reset in {st}: {after}")
        assert st in ("TERM", "DCC"), f"the reset came in {st}, not mid-training"
        assert not xs, f"X/Z after reset: {xs}"
        assert after == dict(tcode=16, dcc_code=0, post=0, pre=0, swap=0, rep_en=0, cmp_clk=0,
                             train_done=0, train_err=0), f"not at reset values: {after}"
        await ClockCycles(dut.clk125, 3)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        b.ctrl = 0x04
        await ClockCycles(dut.clk125, 4)
    r = await train(b, plant, 45.0, seed=11, post=POST_PRESET)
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


def tap_store(w, cap, other):
    """What a write of w stores to POST (cap 28) or PRE (cap 15) beside the other tap's code."""
    return min(w, cap, TAP_SUM - other)


@cocotb.test()
async def pre_reset_readback(dut):
    """PRE reads 0 after reset and the pre output is 0; with post 0 each code 0-15 written reads
    back as written; a PRE write leaves POST as it was, and a POST write PRE."""
    b = await start(dut)
    at_reset, pin_reset = await b.read(PRE), value(dut.pre)
    got = {}
    for w in (0, 1, 2, 4, 8, 15, 7, 9, 3, 12, 5, 10, 6, 11, 13, 14):
        await b.write(PRE, w)
        got[w] = await b.read(PRE)
    await b.write(POST, 17)
    await b.write(PRE, 9)
    post_after_pre = await b.read(POST)
    await b.write(POST, 3)
    pre_after_post = await b.read(PRE)
    bad = {w: r for w, r in got.items() if r != w}
    note("pre_reset_readback", f"PRE at reset {at_reset}, pre output {pin_reset}; 16 codes written "
         f"and read back, {16 - len(bad)} as written; POST 17 after a PRE write reads "
         f"{post_after_pre}, PRE 9 after a POST write reads {pre_after_post}")
    assert at_reset == 0 and pin_reset == 0, f"reset: PRE {at_reset}, pre output {pin_reset}"
    assert not bad, f"written: read {bad}"
    assert (post_after_pre, pre_after_post) == (17, 9), (post_after_pre, pre_after_post)


@cocotb.test()
async def pre_saturates(dut):
    """PRE stores 0-15 (post 0); a write of 16 or more (to 0xFFFF) reads back 15, never its low
    four bits; the pre output in register mode after 0xFFFF is 15."""
    b = await start(dut)
    got = {}
    for w in (0, 14, 15, 16, 17, 0x1F, 0x20, 0x8003, 0xFFFF, 4):
        await b.write(PRE, w)
        got[w] = await b.read(PRE)
    want = {w: min(w, PRE_MAX) for w in got}
    await b.write(PRE, 0xFFFF)
    await b.set_ctrl(reg_mode=1)
    await ClockCycles(dut.clk125, 3)
    out = value(dut.pre)
    note("pre_saturates", f"written -> read: {got}; pre output in register mode after 0xffff: {out}")
    assert got == want, f"{got}, expected {want}"
    assert out == PRE_MAX, f"pre output {out}"


@cocotb.test()
async def pre_post_sum_clamp(dut):
    """pre + post <= 40 from either side: POST 28 then PRE 15 reads 12; PRE 15 then POST 28 reads
    25. Then 400 seeded writes to one tap or the other (0-45, or any 16-bit word), each read back
    beside the other tap against min(w, 28 or 15, 40 - the other); the sum never above 40, the
    pins in register mode equal to the registers."""
    b = await start(dut)
    await b.write(POST, 28)
    await b.write(PRE, 15)
    post_first = (await b.read(POST), await b.read(PRE))
    await b.write(POST, 0)
    await b.write(PRE, 15)
    await b.write(POST, 28)
    pre_first = (await b.read(POST), await b.read(PRE))
    rng = random.Random(13)
    post, pre = pre_first                       # the reference's state (checked just below)
    bad, at_sum, clamped = [], 0, 0
    for i in range(400):
        tgt = rng.choice((POST, PRE))
        w = rng.choice((rng.randrange(46), rng.randrange(46), rng.getrandbits(16)))
        await b.write(tgt, w)
        if tgt == POST:
            post = tap_store(w, POST_MAX, pre)
            clamped += TAP_SUM - pre < min(w, POST_MAX)
        else:
            pre = tap_store(w, PRE_MAX, post)
            clamped += TAP_SUM - post < min(w, PRE_MAX)
        got = (await b.read(POST), await b.read(PRE))
        at_sum += sum(got) == TAP_SUM
        if got != (post, pre) or sum(got) > TAP_SUM:
            bad.append(f"write {i} {'POST' if tgt == POST else 'PRE'} {w}: read (post, pre) "
                       f"{got}, expected {(post, pre)}")
    await b.set_ctrl(reg_mode=1)
    await ClockCycles(dut.clk125, 3)
    pins = (value(dut.post), value(dut.pre))
    note("pre_post_sum_clamp", f"POST 28 then PRE 15 reads (post, pre) {post_first}; PRE 15 then "
         f"POST 28 reads {pre_first}; 400 random writes: {400 - len(bad)} read back as the "
         f"reference, {clamped} clamped against the other tap, {at_sum} at a sum of 40; pins in "
         f"register mode {pins} against the reference {(post, pre)}")
    assert post_first == (28, 12), f"POST 28 then PRE 15: (post, pre) {post_first}"
    assert pre_first == (25, 15), f"PRE 15 then POST 28: (post, pre) {pre_first}"
    assert not bad, "; ".join(bad[:5])
    assert clamped >= 20 and at_sum >= 20, f"too few writes at the bound: {clamped}, {at_sum}"
    assert pins == (post, pre), f"pins {pins}, reference {(post, pre)}"


@cocotb.test()
async def preset_loads_pre(dut):
    """PRESET loads pre with post: the pre output holds its code through training and takes PRE
    on the edge that raises train_done, post with it; a PRE written after DONE waits for the
    next PRESET. The second preset, post 28 and pre 9, goes in over PRE 15 (the harness writes
    PRE 0 first, or POST would store 25)."""
    b = await start(dut)
    plant = PLANTS["nominal"]
    seen = []

    async def watch():
        while True:
            await RisingEdge(dut.clk125)
            await ReadOnly()
            seen.append((value(dut.train_done), value(dut.pre), value(dut.post)))

    def load_edge(rows):
        """(pins through training, pins on the edge where train_done rises) of the last run."""
        i = max(k for k in range(1, len(rows)) if rows[k][0] == 1 and rows[k - 1][0] == 0)
        j = max(k for k in range(i) if rows[k][0] == 1) + 1 if any(
            r[0] == 1 for r in rows[:i]) else 0
        return sorted(set(r[1:] for r in rows[j:i])), rows[i][1:]

    task = cocotb.start_soon(watch())
    r1 = await train(b, plant, 45.0, seed=11, post=22, pre=6)
    during1, at1 = load_edge(seen)
    await b.write(PRE, 15)
    await ClockCycles(dut.clk125, 20)
    held = value(dut.pre)
    reg = await b.read(PRE)
    seen.clear()
    r2 = await train(b, plant, 45.0, seed=11, post=28, pre=9)
    during2, at2 = load_edge(seen)
    task.cancel()
    note("preset_loads_pre", f"first run (post 22, pre 6): (pre, post) through training "
         f"{during1}, at train_done {at1}; PRE 15 written after DONE: register {reg}, pre "
         f"output {held} 20 cycles on; second run (post 28, pre 9): through training "
         f"{during2}, at train_done {at2}; " + summary(r2, plant, 45.0))
    assert r1["train_done"] == 1 and r1["train_err"] == 0, summary(r1, plant, 45.0)
    assert during1 == [(0, 0)], f"pins moved before PRESET: {during1}"
    assert at1 == (6, 22) and (r1["pre"], r1["post"]) == (6, 22), f"PRESET loaded {at1}"
    assert reg == 15 and held == 6, f"PRE {reg}, pre output {held}: the pin followed PRE"
    assert during2 == [(6, 22)], f"pins moved before the second PRESET: {during2}"
    assert at2 == (9, 28) and (r2["pre"], r2["post"]) == (9, 28), f"second PRESET loaded {at2}"


@cocotb.test()
async def register_mode(dut):
    """Register mode drives tcode, dcc_code, post and pre from the registers (edge_sel stays 1),
    with no training: no cmp_clk, no rep_en, train_done at once."""
    b = await start(dut)
    await b.write(TCODE, 7)
    await b.write(DCODE, (-20) & 0x7F)
    await b.write(POST, 12)
    await b.write(PRE, 5)
    await b.set_ctrl(reg_mode=1)
    pulses = rep = 0
    for _ in range(200):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        pulses += value(dut.cmp_clk)
        rep += value(dut.rep_en)
    got = dict(tcode=value(dut.tcode), dcc_code=signed7(value(dut.dcc_code)), post=value(dut.post),
               pre=value(dut.pre), edge_sel=value(dut.edge_sel),
               train_done=value(dut.train_done))
    await b.write(TCODE, 30)
    await ClockCycles(dut.clk125, 3)
    live = value(dut.tcode)
    st = await b.status()
    note("register_mode", f"outputs {got}; cmp_clk pulses {pulses}, rep_en cycles {rep}; TCODE 30 "
         f"written -> tcode {live}; state {st['state']}")
    assert got == dict(tcode=7, dcc_code=-20, post=12, pre=5, edge_sel=1, train_done=1), f"{got}"
    assert pulses == 0 and rep == 0 and live == 30 and st["state"] == "REG"


@cocotb.test()
async def read_one_cycle(dut):
    """rdata is registered: a new addr leaves rdata at the register read before until the next
    rising clk125 edge, which brings the addressed register; a write reads back one edge after
    it lands; one read an edge, every address in turn, each one edge after its addr."""
    b = await start(dut)
    vals = {TCODE: 5, DCODE: 0x55, POST: 19, WAIT: 0x0A33, TMO: 0x77, SEEDL: 0xBEEF,
            SEEDH: 0x1234, PRE: 11}
    for a, v in vals.items():
        await b.write(a, v)
    # addr TCODE through an edge, then POST between edges
    await b.after_edge()
    dut.addr.value = TCODE
    await b.after_edge()
    dut.addr.value = POST
    held = []
    for dt in (0.5, 2.0, 2.5, 1.5, 0.45):            # to 7.95 ns after the edge, past clk250's
        await Timer(dt, unit="ns")
        await ReadOnly()
        held.append(value(dut.rdata))
    await RisingEdge(dut.clk125)
    await ReadOnly()
    new = value(dut.rdata)
    # a write to the addressed register: the edge that writes it reads the old value
    await Timer(1, unit="ns")
    dut.addr.value = TCODE
    dut.wdata.value = 9
    dut.we.value = 1
    await RisingEdge(dut.clk125)
    await ReadOnly()
    at_write = value(dut.rdata)
    await Timer(1, unit="ns")
    dut.we.value = 0
    await RisingEdge(dut.clk125)
    await ReadOnly()
    after_write = value(dut.rdata)
    # back-to-back reads of all 16 addresses, from reset's read-only words
    want = {a: 0 for a in range(16)}
    want.update(vals)
    want.update({CTRL: 0x24, TCODE: 9, STATUS: 0, CODES: 16, TTRIP: 0, DTRIP: 0, TCYC: 0})
    got = {}
    await Timer(1, unit="ns")
    dut.addr.value = 0
    for a in range(16):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        got[a] = value(dut.rdata)
        await Timer(1, unit="ns")
        dut.addr.value = (a + 1) % 16
    bad = {f"{a:#x}": (got[a], want[a]) for a in range(16) if got[a] != want[a]}
    note("read_one_cycle", f"addr TCODE -> POST between edges: rdata {held} until the edge, then "
         f"{new}; TCODE written 9 over 5: {at_write} on the writing edge, {after_write} one edge "
         f"later; 16 back-to-back reads, {16 - len(bad)} as expected")
    assert held == [5] * len(held), f"rdata moved before the edge: {held}"
    assert new == 19, f"rdata {new} after the edge, not POST's 19"
    assert (at_write, after_write) == (5, 9), f"read around a write: {at_write}, {after_write}"
    assert not bad, f"address: (read, expected) {bad}"


@cocotb.test()
async def outputs_registered(dut):
    """No output moves between clock edges: 1 ns after each clk125 edge and 1 ns after the clk250
    edge between, every input but the clocks and the asynchronous reset changes at random, and
    every output is compared just before the change and 1 ns after it, over 600 cycles. The
    writes go to random addresses (short waits and time-outs, so that training runs through its
    phases; go, register mode, idle and the PRBS from CTRL), so every output but edge_sel also
    moves at the edges."""
    b = await start(dut)
    rng = random.Random(7)

    def wdata(addr):
        if addr == CTRL:        # go often, register mode seldom, idle and src at random
            return (int(rng.random() < 0.5) | int(rng.random() < 0.1) << 1
                    | rng.getrandbits(3) << 2 | rng.getrandbits(1) << 5)
        if addr == WAIT:
            return rng.randrange(4) << 8 | rng.randrange(8)
        if addr == TMO:
            return rng.randrange(1, 6)
        return rng.getrandbits(16)
    moved, at_edges = [], {o: 0 for o in OUTPUTS}
    last = None
    for cyc in range(600):
        for half in (0, 1):
            await RisingEdge(dut.clk250)
            await Timer(1, unit="ns")
            before = {o: str(getattr(dut, o).value) for o in OUTPUTS}
            if last is not None:
                for o in OUTPUTS:
                    at_edges[o] += before[o] != last[o]
            dut.word.value = rng.getrandbits(32)
            addr = rng.getrandbits(4)
            dut.addr.value = addr
            dut.wdata.value = wdata(addr)
            dut.we.value = int(rng.random() < 0.2)
            dut.term_hi.value = rng.getrandbits(1)
            dut.dcc_hi.value = rng.getrandbits(1)
            await Timer(1, unit="ns")
            await ReadOnly()
            last = {o: str(getattr(dut, o).value) for o in OUTPUTS}
            diff = [o for o in OUTPUTS if last[o] != before[o]]
            if diff:
                moved.append(f"cycle {cyc}.{half}: {diff}")
    await Timer(1, unit="ns")
    dut.we.value = 0
    note("outputs_registered", f"1200 input changes between edges: outputs moved with them "
         f"{len(moved)} times; changes at the edges {at_edges}")
    assert not moved, "an output follows an input between edges: " + "; ".join(moved[:6])
    assert all(at_edges[o] for o in OUTPUTS if o != "edge_sel"), (
        f"an output never moved, too little activity to judge it: {at_edges}")


@cocotb.test()
async def edge_sel_fixed(dut):
    """edge_sel is fixed at 1: CTRL's bit 5 reads 1 after writes of 0, in training and in register
    mode, and the edge_sel output is 1 on every clk250 edge throughout."""
    b = await start(dut)
    seen = []

    async def watch():
        while True:
            await RisingEdge(dut.clk250)
            await ReadOnly()
            seen.append(value(dut.edge_sel))
    task = cocotb.start_soon(watch())
    reads = {"reset": await b.read(CTRL)}
    await b.write(CTRL, 0x0000)
    reads["0x0000 written"] = await b.read(CTRL)
    plant = PLANTS["nominal"]
    r = await train(b, plant, 45.0, seed=11, post=POST_PRESET, edge_sel=0)
    reads["trained after go with edge_sel 0"] = await b.read(CTRL)
    await b.set_ctrl(reg_mode=1, edge_sel=0)
    await ClockCycles(dut.clk125, 50)
    reads["register mode, edge_sel 0 written"] = await b.read(CTRL)
    task.cancel()
    ones = sum(v == 1 for v in seen)
    note("edge_sel_fixed", "CTRL read: " + ", ".join(f"{k} {v:#06x}" for k, v in reads.items())
         + f"; edge_sel output 1 on {ones} of {len(seen)} clk250 edges; " + summary(r, plant, 45.0))
    assert all((v >> 5) & 1 for v in reads.values()), f"edge_sel read 0: {reads}"
    assert (reads["register mode, edge_sel 0 written"] >> 1) & 1, "the register-mode write did not land"
    assert seen and ones == len(seen), f"edge_sel output not 1 on {len(seen) - ones} edges"
    assert r["train_done"] == 1 and r["train_err"] == 0 and r["edge_sel"] == 1, summary(r, plant, 45.0)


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
    r = await train(b, plant, 45.0, seed=11, post=POST_PRESET, limit=20000)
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
    r = await train(b, plant, 37.0, seed=11, post=POST_PRESET)
    note("dcc_unreachable", summary(r, plant, 37.0) + f"; DCC end code {r['dcc_end']}")
    assert not r["hang"] and r["train_done"] == 1
    assert r["train_err"] == 0b10 and r["dcc_end"] == 1 and r["dcc_code"] == 63, summary(r, plant, 37.0)


@cocotb.test()
async def dcc_wait_short_goes_wrong(dut):
    """With the DCC wait at 10 cycles (88 ns to the comparison, 1.1 slow tau, against 5 tau) the
    comparator reads dcc_rc before it settles and the search ends more than a code off. This
    case is expected to go wrong; it asserts that it does."""
    b = await start(dut)
    plant = PLANTS["nominal"]
    r = await train(b, plant, 45.0, seed=11, post=POST_PRESET, dcc_wait=10)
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
    r = await train(b, plant, 45.0, seed=11, post=POST_PRESET, tmo=2, limit=2000)
    note("phase_timeout", summary(r, plant, 45.0) + f"; time-outs TERM {r['term_tmo']} DCC "
         f"{r['dcc_tmo']}; post {r['post']}", cycles=r["cycles"])
    assert not r["hang"] and r["train_done"] == 1
    assert r["train_err"] == 0b11 and r["term_tmo"] == 1 and r["dcc_tmo"] == 1
    assert r["cycles"] <= 2 * 34 + 2, f"{r['cycles']} cycles"
    assert 17 <= r["tcode"] <= 21, f"TERM's last code {r['tcode']} is not where it was searching"
    assert r["dcc_code"] == 0, f"DCC's last code {r['dcc_code']} is not its first trial"
    assert r["post"] == POST_PRESET, "PRESET did not run after the time-outs"
