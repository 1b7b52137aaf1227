"""The rtl bench's harness: drives ctrl_top from cocotb, answers its comparators from the plant."""
import random

from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loops import CLK125_NS, DetectorFilter

# register map (rtl/regs.sv)
CTRL, TCODE, DCODE, POST, WAIT, TMO, SEEDL, SEEDH = range(8)
STATUS, CODES, TTRIP, DTRIP, TCYC, PRE = 0x8, 0x9, 0xA, 0xB, 0xC, 0xD
STATE_NAMES = {0: "RESET", 1: "TERM", 2: "DCC", 3: "PRESET", 4: "DONE", 5: "REG"}
DCC_WAIT_RESET, TERM_WAIT_RESET, TMO_RESET = 64, 6, 255

OUTPUTS = ("rdata", "d16", "tcode", "dcc_code", "post", "pre", "idle", "edge_sel", "swap",
           "rep_en", "cmp_clk", "train_done", "train_err")


def value(sig):
    """The integer on a signal, or None while any bit is X or Z."""
    try:
        return int(sig.value)
    except ValueError:
        return None


def resolved(sig):
    s = str(sig.value).lower()
    return not any(ch in s for ch in "xzuw-")


def signed7(v):
    return v - 128 if v >= 64 else v


def code7(c):
    return int(c) & 0x7F


class PlantLoop:
    """The analog side of the two loops, as the logic sees it."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.trace = None

    def attach(self, plant, duty_in, seed=1, trace=False):
        """Answer from `plant` from now on; dcc_rc starts settled at the code now driven."""
        self.plant, self.duty_in = plant, float(duty_in)
        self.rng = random.Random(seed)
        code = value(self.dut.dcc_code)
        code = signed7(code) if code is not None else 0
        self.u = plant.detector_mv(code, self.duty_in)
        self.filter = DetectorFilter(plant.tau_slow_ns, plant.tau_fast_ns, self.u)
        self.t_last = get_sim_time(unit="ns")
        self.n_cmp = {1: 0, 2: 0}
        self.trace = [] if trace else None
        self._last_row = None

    def detach(self):
        self.plant = None

    async def run(self):
        dut = self.dut
        prev_cc = 0
        while True:
            await RisingEdge(dut.clk125)
            await ReadOnly()
            if self.plant is None:
                prev_cc = value(dut.cmp_clk) or 0
                continue
            t = get_sim_time(unit="ns")
            self.filter.advance(t - self.t_last, self.u)
            self.t_last = t
            cc, tc, dc = value(dut.cmp_clk), value(dut.tcode), value(dut.dcc_code)
            sw, rep = value(dut.swap), value(dut.rep_en)
            st = value(dut.dut.u_train.state)
            if None in (cc, tc, dc, sw, rep):
                prev_cc = 0
                continue
            code = signed7(dc)
            fire = cc == 1 and prev_cc == 0
            prev_cc = cc
            th = dh = None
            if fire:
                p = self.plant
                v_term = p.term_mv(tc) if rep else 0.0      # no replica current: no signal
                th = p.decide(v_term, sw, self.rng.gauss(0.0, p.cmp_noise_mv))
                dh = p.decide(self.filter.out_mv, sw, self.rng.gauss(0.0, p.cmp_noise_mv))
                if st in self.n_cmp:
                    self.n_cmp[st] += 1
            if self.trace is not None:
                row = (st, tc, code, sw, rep)
                if fire or row != self._last_row or st in (1, 2):   # every cycle of TERM, DCC
                    self.trace.append(dict(t_ns=t, state=STATE_NAMES.get(st, st), tcode=tc,
                                           dcc_code=code, swap=sw, rep_en=rep,
                                           det_mv=round(self.filter.out_mv, 4),
                                           cmp=int(fire), term_hi=th, dcc_hi=dh))
                    self._last_row = row
            self.u = self.plant.detector_mv(code, self.duty_in)
            if fire:
                await Timer(1, unit="ns")
                dut.term_hi.value = th
                dut.dcc_hi.value = dh


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.ctrl = 0x24             # CTRL's reset value: idle, edge_sel = 1
        self.loop = PlantLoop(dut)
        self._task = None

    async def init(self):
        """Drive every input, hold reset, start the plant loop."""
        import cocotb
        d = self.dut
        d.rst_n.value = 0
        d.word.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.we.value = 0
        d.term_hi.value = 0
        d.dcc_hi.value = 0
        d.chk_rst_n.value = 0
        d.chk_en.value = 0
        d.chk_mode31.value = 0
        self._task = cocotb.start_soon(self.loop.run())
        await ClockCycles(d.clk125, 3)

    async def after_edge(self):
        await RisingEdge(self.dut.clk125)
        await Timer(1, unit="ns")

    async def reset(self, cycles=4):
        await self.after_edge()
        self.dut.rst_n.value = 0
        await ClockCycles(self.dut.clk125, cycles)
        await Timer(1, unit="ns")
        self.dut.rst_n.value = 1
        self.ctrl = 0x24
        await ClockCycles(self.dut.clk125, 4)     # the reset synchronisers' release

    async def write(self, addr, data):
        d = self.dut
        await self.after_edge()
        d.addr.value = addr
        d.wdata.value = int(data) & 0xFFFF
        d.we.value = 1
        await self.after_edge()
        d.we.value = 0

    async def read(self, addr):
        """rdata is registered: addr set after one edge, the register read after the next."""
        d = self.dut
        await self.after_edge()
        d.we.value = 0
        d.addr.value = addr
        await self.after_edge()
        await ReadOnly()
        v = value(d.rdata)
        if v is None:
            raise AssertionError(f"rdata is X/Z at address {addr:#x}: {d.rdata.value}")
        return v

    async def set_ctrl(self, go=None, reg_mode=None, idle=None, src=None, edge_sel=None):
        c = self.ctrl
        for bit, width, v in ((1, 1, reg_mode), (2, 1, idle), (3, 2, src), (5, 1, edge_sel)):
            if v is not None:
                mask = ((1 << width) - 1) << bit
                c = (c & ~mask) | ((int(v) << bit) & mask)
        self.ctrl = c
        await self.write(CTRL, c | (1 if go else 0))

    async def status(self):
        s = await self.read(STATUS)
        return dict(train_done=s & 1, train_err=(s >> 1) & 3, state=STATE_NAMES[(s >> 3) & 7],
                    term_end=(s >> 6) & 1, term_tmo=(s >> 7) & 1, dcc_end=(s >> 8) & 1,
                    dcc_tmo=(s >> 9) & 1)

    async def cycles(self, n):
        await ClockCycles(self.dut.clk125, n)


async def train(b, plant, duty_in, seed=1, post=26, pre=0, edge_sel=None, dcc_wait=None,
                term_wait=None, tmo=None, limit=20000, trace=False):
    """One training run of ctrl_top on `plant`; returns what the logic found, read back.

    The preset goes in as PRE 0, POST, PRE, so that a pre left from before does not clamp the
    post written (pre + post <= 40); a pair above 40 comes back as the logic stored it."""
    dut = b.dut
    b.loop.attach(plant, duty_in, seed, trace)
    if dcc_wait is not None or term_wait is not None:
        dw = DCC_WAIT_RESET if dcc_wait is None else dcc_wait
        tw = TERM_WAIT_RESET if term_wait is None else term_wait
        await b.write(WAIT, (tw << 8) | dw)
    if tmo is not None:
        await b.write(TMO, tmo)
    await b.write(PRE, 0)
    await b.write(POST, post)
    await b.write(PRE, pre)
    await b.set_ctrl(go=1, reg_mode=0, edge_sel=edge_sel)
    # n: clk125 rising edges after the edge that took the go write, up to and including the
    # edge at which train_done rises (it falls when the sequencer takes go)
    n, hang, low = 0, True, False
    while n < limit:
        await RisingEdge(dut.clk125)
        await ReadOnly()
        n += 1
        done = value(dut.train_done)
        low = low or done == 0
        if low and done == 1:
            hang = False
            break
    st = await b.status()
    codes = await b.read(CODES)
    tt = await b.read(TTRIP)
    dt = await b.read(DTRIP)
    tcyc = await b.read(TCYC)
    out = dict(plant=plant.name, duty_in=duty_in, hang=hang, bench_cycles=n,
               tcode=codes & 0x1F, dcc_code=signed7((codes >> 8) & 0x7F),
               post=value(dut.post), pre=value(dut.pre), edge_sel=value(dut.edge_sel),
               train_done=st["train_done"], train_err=st["train_err"], state=st["state"],
               term_end=st["term_end"], term_tmo=st["term_tmo"], dcc_end=st["dcc_end"],
               dcc_tmo=st["dcc_tmo"],
               term_trips=[tt & 0x1F, (tt >> 8) & 0x1F],
               dcc_trips=[signed7(dt & 0x7F), signed7((dt >> 8) & 0x7F)],
               comparisons=dict(term=b.loop.n_cmp[1], dcc=b.loop.n_cmp[2]),
               cycles=tcyc, training_us=tcyc * CLK125_NS / 1000.0,
               trace=b.loop.trace or [])
    b.loop.detach()
    return out


def trace_csv(path, trace):
    """The training trace as CSV: time, state, codes, swap, rep_en, detector, decisions."""
    cols = ["t_ns", "state", "tcode", "dcc_code", "swap", "rep_en", "det_mv", "cmp", "term_hi",
            "dcc_hi"]
    with open(path, "w") as fh:
        fh.write(",".join(cols) + "\n")
        for r in trace:
            fh.write(",".join("" if r[c] is None else str(r[c]) for c in cols) + "\n")


# --- PRBS reference (the recurrences of rtl/prbs.sv, seed bit 0 the oldest) --------------------
def prbs_bits(n, seed, order):
    """n bits of PRBS7 (order 7: b[n] = b[n-6] ^ b[n-7]) or PRBS31 (order 31: b[n-28] ^ b[n-31])."""
    taps = {7: (6, 7), 31: (28, 31)}[order]
    seed &= (1 << order) - 1
    if seed == 0:
        seed = (1 << order) - 1
    hist = [(seed >> i) & 1 for i in range(order)]
    out = []
    for _ in range(n):
        b = hist[-taps[0]] ^ hist[-taps[1]]
        out.append(b)
        hist.append(b)
    return out


def words_to_bits(words16):
    """Line order: each 16-bit word's bit 0 first."""
    return [(w >> i) & 1 for w in words16 for i in range(16)]


class Capture:
    """Every line word d16 from start() to stop(), one a rising clk250 edge, with no gap."""

    def __init__(self, dut):
        self.dut, self.words, self._task = dut, [], None

    def start(self):
        import cocotb
        self._task = cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await RisingEdge(self.dut.clk250)
            await ReadOnly()
            self.words.append(value(self.dut.d16))

    def stop(self):
        self._task.cancel()
        return self.words


async def capture(dut, n):
    """The next n line words d16, one a rising clk250 edge."""
    out = []
    for _ in range(n):
        await RisingEdge(dut.clk250)
        await ReadOnly()
        out.append(value(dut.d16))
    return out
