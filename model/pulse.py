"""Output-stage pulse responses at the corner, joined to the channel: far-end pulse per post code.

The stage (per side) is a Norton source at the pad: the current i_N(t) that the lane's output
stage (the level lane/outstage.sp: predrv in two tapered stages a tap, drv_out, term_seg at
the code and pad_esd, with the lane's wire loads) delivers into the pad held at a fixed voltage, in parallel with the stage's own
admittance Y_s(f) (term_seg, pad_esd, drv_out's drains, linearised at the operating point).
Loaded by the channel's input admittance Y_in(f), the pad voltage is

    V_pad(f) = I_N(f) / (Y_s(f) + Y_in(f))

and the far-end voltage across its 50 ohm || 200 fF load Z_L is

    V_far(f) = V_pad(f) T(f),   T = Z_L / (A Z_L + B),   Y_in = (C Z_L + D) / (A Z_L + B)

with [A B; C D] the ABCD matrix of the scikit-rf channel network (channel/channel.py, one side,
uncoupled lines, so the differential response is that of one side with the differential
Norton current I_N,p - I_N,n). The Norton form is exact for the linear part of the stage and
keeps the drain's switching (Cgd feed-through, incomplete steering) in i_N; what it leaves out is
the drain current's change with the pad's own swing beyond Y_s's small-signal conductance.

Per tap and code k (drv_out: main carries 80 - k units of 0.2 mA, post k units, the post
subtracting the previous bit), the Norton pulse is a one-bit pulse on that tap's CML input
(ideal source at the final mux's output level, vdd high, 0.4 V a side, linear edges of EDGE =
45 ps 0-100 %, 27 ps 20-80 %) less the steady state. The pads are held at vdd - 0.4 V (8 mA a
side into 50 ohm below vdd, their mean level); the bias is the lane's bias_mirror from 100 uA
through 1 Mohm:

    i_N(t; k) = (80 - k) u_m(t) + k u_p(t - UI) + (feed-through of each tap)

u_m, u_p are per-unit pulses; each tap also carries a part that no unit count sets (the
predriver's swing fed through the fixed-width pairs' gate-drain capacitance), so each tap's
current is affine in k. It is measured at two codes, K_A and K_B, in one ngspice run (both taps
pulsed apart in time, the pad admittance by an AC sweep at each code), and taken linear in k
between them (Stage.taps):

    i(t; k) = i(t; K_A) + (k - K_A) / (K_B - K_A) (i(t; K_B) - i(t; K_A))

`proportionality` reports how far the per-unit pulses at the two codes differ; a third code's
run against the line between K_A and K_B checks the affine form (benches/model.py --linearity).

The termination tables come from one more ngspice run: R(pad) against tcode (an AC point at
10 MHz at each code, drv_out steady, the far end taken out) and term_rep's resistance against
REXT at each code (DC), which the logic's TERM search is answered from.
"""
import numpy as np

from . import ROOT, bits, run_ngspice

UI = 250e-12
UNITS = 80                 # drv_out: 80 units of 0.2 mA
UNIT_A = 0.2e-3
K_A, K_B = 4, 28           # the two codes the per-unit pulses are measured at
EDGE = 45e-12              # CML source edges, 0-100 % linear (27 ps 20-80 %): the final mux's
SWING = 0.4                # CML data level: vdd high, 0.4 V a side
T_MAIN = 0.4e-9            # main tap's one-bit pulse starts here
T_POST = 2.4e-9            # post tap's, after the main's current has settled
T_STOP = 4.4e-9
T_STEP = 1e-12             # tran step ceiling
REXT_M = 8                 # term_rep is a 1/8 copy: REXT = 8 x 50 ohm
C_FAR = 200e-15            # far end: 200 fF and 50 ohm a side to the common mode
R_FAR = 50.0
OUTSTAGE = ROOT / "lane" / "outstage.sp"   # the output stage, a level of the lane
RBIAS = "1meg"             # the bias source's impedance in the lane bench (the datasheet: >= 1 Mohm)


def _pwl(t0, hi, lo):
    """One-bit pulse from lo to hi at t0 for one UI (50 % points UI apart)."""
    e = EDGE
    return (f"pwl(0 {lo} {t0 - e / 2:.4e} {lo} {t0 + e / 2:.4e} {hi} "
            f"{t0 + UI - e / 2:.4e} {hi} {t0 + UI + e / 2:.4e} {lo})")


def _common(header, netlist, vdd, tcode, vpad, level=None, rbias=RBIAS):
    """Deck lines shared by the runs: supplies, the lane's bias_mirror (100 uA with rbias of
    source impedance), the output stage (the level lane/outstage.sp, as caimux_lane
    instantiates it), the pads held at vpad by sources Vpp and Vpn, and the code sources."""
    L = [f".include {header}", f".include {netlist}", f".include {level or OUTSTAGE}",
         ".option num_threads=1",
         f"Vdd vdd 0 {vdd}",
         # bias: 100 uA into bias_mirror with rbias of source impedance
         "Ibias 0 ibias 100u", f"Rbias ibias 0 {rbias}",
         "Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror",
         "Vidle idle 0 0",
         "Xout mi_p mi_n pi_p pi_n idle k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 txp txn "
         "nb_prm nb_prp nb_drv vdd 0 outstage",
         f"Vpp txp 0 dc {vpad:.4f} ac 0", f"Vpn txn 0 dc {vpad:.4f} ac 0"]
    for i, b in enumerate(bits(tcode, 5)):
        L.append(f"Vt{i} t{i} 0 {vdd * b}")
    for i in range(5):
        L.append(f"Vk{i} k{i} 0 0")
    return L


def _set_code(k, vdd):
    return [f"alter vk{i} dc = {vdd * b}" for i, b in enumerate(bits(k, 5))]


def term_deck(header, netlist, vdd, rbias=RBIAS):
    """R(pad) against tcode 0-31: the pad's admittance at 10 MHz, drv_out steady (main = 1,
    post = 0, code 0), both pads, the mean of the two. In the same run, term_rep at each code
    against REXT = 8 x 50 ohm from its rext pin to vdd (rep_en high, swap low, its sinks biased
    from nb_drv as in the lane): the DC drops below vdd of the replica and of REXT."""
    vpad = vdd - 0.4
    L = ["* Caimux model: termination tables R(pad) and term_rep against tcode (model/pulse.py)"]
    L += _common(header, netlist, vdd, 0, vpad, rbias=rbias)
    L += [f"Vmp mi_p 0 {vdd}", f"Vmn mi_n 0 {vdd - SWING}",
          f"Vpsp pi_p 0 {vdd - SWING}", f"Vpsn pi_n 0 {vdd}",
          f"Ven ren 0 {vdd}", "Vswap rswap 0 0", f"Rext rext vdd {REXT_M * 50}",
          "Xrep rext t0 t1 t2 t3 t4 ren rswap vrep nb_drv vdd 0 term_rep",
          ".control", "set num_threads=1", "option numdgt=8"]
    for c in range(32):
        L += [f"alter vt{i} dc = {vdd * b}" for i, b in enumerate(bits(c, 5))]
        L += ["op", "let drep = v(vdd) - v(vrep)", "let dext = v(vdd) - v(rext)",
              f'echo "rep_drop_tcode{c} = $&drep"', f'echo "rext_drop_tcode{c} = $&dext"',
              "alter vpp ac = 1", "alter vpn ac = 0", "ac lin 1 1e7 1e7",
              "let gp = -real(i(vpp))", 'set gp = "$&gp"',
              "alter vpp ac = 0", "alter vpn ac = 1", "ac lin 1 1e7 1e7",
              "let rr = 2/($gp - real(i(vpn)))",
              f'echo "rpad_tcode{c} = $&rr"', "alter vpn ac = 0"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def term_table(work, header, netlist, vdd, rbias=RBIAS):
    """Termination tables against tcode 0-31 from one ngspice run: R(pad) (ohm, array of 32),
    term_rep's resistance referred to the pad, R_rep / M = 50 ohm x drop(rep) / drop(REXT)
    (the two sinks equal), and the comparator's input per ohm of that difference, the sink's
    current x M (mV/ohm); and ngspice's CPU seconds."""
    cpu, log = run_ngspice(work, "term", term_deck(header, netlist, vdd, rbias))
    got = dict(ln.split(" = ") for ln in log.splitlines()
               if ln.startswith(("rpad_tcode", "rep_drop_tcode", "rext_drop_tcode")))
    r = np.array([float(got.get(f"rpad_tcode{c}", "nan")) for c in range(32)])
    rep = np.array([float(got.get(f"rep_drop_tcode{c}", "nan")) for c in range(32)])
    ext = np.array([float(got.get(f"rext_drop_tcode{c}", "nan")) for c in range(32)])
    if not (np.all(np.isfinite(r)) and np.all(r > 0) and np.all(np.isfinite(rep))
            and np.all(ext > 0)):
        raise RuntimeError(f"termination tables unreadable: {r} {rep} {ext}")
    r_rep = 50.0 * rep / ext
    mv_per_ohm = float(np.mean(ext)) / (REXT_M * 50) * REXT_M * 1e3
    return {"r_pad": r, "r_rep": r_rep, "mv_per_ohm": mv_per_ohm}, cpu


def stage_deck(header, netlist, vdd, tcode, codes=(K_A, K_B)):
    """One run: at each code, an AC sweep of the pad admittance and a transient with a one-bit
    pulse on main (at T_MAIN) and on post (at T_POST); the pads held at the common mode."""
    vpad = vdd - 0.4          # 8 mA a side into 50 ohm below vdd: the pads' mean level
    hi, lo = vdd, vdd - SWING
    L = ["* Caimux model: output-stage Norton pulses and pad admittance (model/pulse.py)"]
    L += _common(header, netlist, vdd, tcode, vpad)
    L += [f"Vmp mi_p 0 {_pwl(T_MAIN, hi, lo)}", f"Vmn mi_n 0 {_pwl(T_MAIN, lo, hi)}",
          f"Vpsp pi_p 0 {_pwl(T_POST, hi, lo)}", f"Vpsn pi_n 0 {_pwl(T_POST, lo, hi)}",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=10"]
    for k in codes:
        L += _set_code(k, vdd)
        L += ["alter vpp ac = 1", "ac dec 20 1e6 2e11", f"wrdata ys_p_k{k}.txt -i(vpp)",
              "alter vpp ac = 0", "alter vpn ac = 1", "ac dec 20 1e6 2e11",
              f"wrdata ys_n_k{k}.txt -i(vpn)", "alter vpn ac = 0",
              f"tran 0.5p {T_STOP:.4e} 0 {T_STEP:.3e}",
              f"linearize i(vpp) i(vpn)",
              f"wrdata in_k{k}.txt i(vpp) i(vpn)"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _read_ac(path):
    d = np.loadtxt(path, skiprows=1)
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


class Stage:
    """The output stage at a corner and a tcode, from one ngspice run: each tap's Norton pulse
    and the pad admittance Y_s(f) at the codes given (K_A and K_B for the model)."""

    def __init__(self, work, header, netlist, vdd, tcode, codes=(K_A, K_B)):
        self.tcode = tcode
        self.codes = tuple(codes)
        self.cpu_s, _ = run_ngspice(
            work, "stage", stage_deck(header, netlist, vdd, tcode, self.codes),
            [f"{n}_k{k}.txt" for k in self.codes for n in ("ys_p", "ys_n", "in")])
        self.i_main, self.i_post, self.ys = {}, {}, {}
        self.dt = 0.5e-12
        grid = np.arange(0, T_STOP, self.dt)
        s0 = int(round((T_MAIN - EDGE) / self.dt))     # each window starts EDGE before its
        s1 = int(round((T_POST - EDGE) / self.dt))     # tap's pulse: t = 0 there
        w = s1 - s0
        for k in self.codes:
            f, yp = _read_ac(work / f"ys_p_k{k}.txt")
            _, yn = _read_ac(work / f"ys_n_k{k}.txt")
            self.f_ys = f
            self.ys[k] = 0.5 * (yp + yn)          # the two sides' mean (one of each state)
            d = np.loadtxt(work / f"in_k{k}.txt", skiprows=1)
            i_d = np.interp(grid, d[:, 0], d[:, 1] - d[:, 2])   # differential, p less n
            base = i_d[:s0].mean()
            self.i_main[k] = i_d[s0:s1] - base
            self.i_post[k] = i_d[s1:s1 + w] - base
            # each tap's pulse must have settled before its window ends
            for name, u in (("main", self.i_main[k]), ("post", self.i_post[k])):
                if k and abs(u[-1]) > 0.01 * np.abs(u).max():
                    raise RuntimeError(f"{name} tap pulse at code {k} has not settled "
                                       f"({u[-1]:.3g} A at its window's end)")

    def taps(self, k, a_code=K_A, b_code=K_B):
        """Each tap's Norton pulse and Y_s at code k, affine in k between the two codes:

            i(t; k) = i(t; K_A) + (k - K_A) / (K_B - K_A) (i(t; K_B) - i(t; K_A))

        (a tap's current is units x a per-unit pulse plus a part no unit count sets: the
        predriver's swing fed through the fixed pairs' gate-drain capacitance)."""
        a = (k - a_code) / (b_code - a_code)
        im = self.i_main[a_code] + a * (self.i_main[b_code] - self.i_main[a_code])
        ip = self.i_post[a_code] + a * (self.i_post[b_code] - self.i_post[a_code])
        ys = self.ys[a_code] + a * (self.ys[b_code] - self.ys[a_code])
        return im, ip, ys

    def proportionality(self):
        """How far each tap is from a current strictly proportional to its units: the largest
        difference of the per-unit pulses at the first and last code, in % of the first's
        peak: (main_pct, post_pct)."""
        ka, kb = self.codes[0], self.codes[-1]
        out = []
        for i, units in ((self.i_main, lambda k: UNITS - k), (self.i_post, lambda k: k)):
            ua, ub = i[ka] / units(ka), i[kb] / units(kb)
            out.append(100 * np.abs(ua - ub).max() / np.abs(ua).max())
        return tuple(out)

    def norton(self, k, a_code=K_A, b_code=K_B):
        """Differential Norton pulse at post code k (A, dt grid, t = 0 one EDGE before the main
        tap's pulse; the post tap's pulse one UI later: post = main delayed 1 UI) and Y_s."""
        im, ip, ys = self.taps(k, a_code, b_code)
        n = int(round(UI / self.dt))
        return im + np.concatenate([np.zeros(n), ip[:-n]]), ys


def channel_terms(f, ntw_params=None):
    """T(f) = V_far / V_pad and Y_in(f) of the channel network loaded by the far end."""
    import sys
    sys.path.insert(0, str(ROOT / "channel"))
    import channel
    p = ntw_params or channel.load()
    ntw = channel.network(p, np.maximum(f, 1.0))
    abcd = ntw.a
    A, B, C, D = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    zl = 1.0 / (1.0 / R_FAR + 2j * np.pi * f * C_FAR)
    T = zl / (A * zl + B)
    y_in = (C * zl + D) / (A * zl + B)
    return T, y_in


class FarEnd:
    """Far-end differential pulse response of each post code: V_far = I_N Z_pad T by FFT over a
    window of T_WIN (the channel's delay and tail fit within it)."""

    T_WIN = 64e-9
    DT = 2e-12

    def __init__(self, stage, params=None):
        self.stage = stage
        n = int(round(self.T_WIN / self.DT))
        self.n = n
        self.f = np.fft.rfftfreq(n, self.DT)
        self.T, self.y_in = channel_terms(self.f, params)

    def pulse(self, k):
        """(t, v): far-end differential pulse (V) at post code k on the DT grid."""
        return self.response(*self.stage.norton(k))

    def response(self, i_n, ys):
        """(t, v): far-end differential voltage for the Norton current i_n (on the stage's
        grid) and pad admittance ys (on the stage's AC points)."""
        step = int(round(self.DT / self.stage.dt))
        i_n = i_n[::step]
        x = np.zeros(self.n)
        x[:len(i_n)] = i_n
        # Y_s between the AC points: conductance and capacitance interpolated in f, held at
        # the top point's above the sweep
        fy = self.stage.f_ys
        g = np.interp(self.f, fy, ys.real)
        c = np.interp(self.f, fy, ys.imag / (2 * np.pi * fy))
        y_s = g + 2j * np.pi * self.f * c
        spec = np.fft.rfft(x) * self.T / (y_s + self.y_in)
        v = np.fft.irfft(spec, self.n)
        return np.arange(self.n) * self.DT, v
