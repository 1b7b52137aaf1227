"""Duty at the mux clock pins (ckm) against dcc_code, from the bench clock at 45 % and 55 %.

The clock path is the lane's: the bench clock (2 GHz, 50 ohm a side, each side between
vdd - 0.55 V and vdd - 0.05 V, 30 ps edges, as benches/lane.py makes it) into ckbuf_dcc (its
first cml_buf, idac_dcc at the code, the limiting second cml_buf), the clock spine (50 fF a
side) loaded by ck_swap and fbdiv2 and by txfinal, whose local ckm_buf drives the clock pins of
its nine fbMCML latches and three muxes (ckm, 50 fF of spine a side). ev and od are held still
(the pins' load is that of the cells at rest). The duty D is the share of the period for which
ckm_p is above ckm_n, from the zero crossings of the differential over the last N_PERIODS.

A few transients in one ngspice run (the codes CODES at each input duty) are fitted, per input
duty, by the cubic

    D(code) = d0 + d1 code + d2 code^2 + d3 code^3

(the DAC is linear in code; the offset's shift of the crossing grows towards the ends of the
range, the cubic term, and not equally on both sides, the square term). Five codes: the two
ends, zero and +-21, about where the 45 % and 55 % clocks trip, so the fit is closest where the
logic's search ends; the fit's residual is reported. `DutyTable.duty(code, duty_in)` answers the
logic's DCC search from it.
"""
import numpy as np

from . import bits, run_ngspice

PERIOD = 500e-12
CODES = (-64, -21, 0, 21, 63)     # five codes: four coefficients and a residual
DUTIES = (45.0, 55.0)
N_PERIODS = 4
T_SETTLE = 2.0e-9
# step ceiling: against 2 ps (the model bench's clock run at tt, ten transients) 4 ps moved every
# duty by at most 0.003 % and every detector mean by at most 0.026 mV, for 55 % of the CPU
T_STEP = 4e-12


def clock_path(vdd, sel="0"):
    """The clock path's elements as the lane has them, from the bench clock to ckm: bias_mirror
    from 100 uA through 1 Mohm, the bench clock (duty set by .param th, the high time) through
    50 ohm a side, ckbuf_dcc at the code on nets c0..c6, ck_swap with its select on net sel
    (held at `sel` unless None: then the deck drives it), fbdiv2 (started from one state),
    txfinal with ev and od held and pre_on low, and caimux_lane's wire loads on these nets."""
    hi, lo, tr = vdd - 0.05, vdd - 0.55, 30e-12
    L = [f"Vdd vdd 0 {vdd}",
         "Ibias 0 ibias 100u", "Rbias ibias 0 1meg",
         "Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror",
         f"Vckp ckp_s 0 pulse({lo} {hi} 0 {tr} {tr} {{th - {tr}}} {PERIOD})",
         f"Vckn ckn_s 0 pulse({hi} {lo} 0 {tr} {tr} {{th - {tr}}} {PERIOD})",
         "Rckp ckp_s ck2g_p 50", "Rckn ckn_s ck2g_n 50",
         "Xckb ck2g_p ck2g_n ck_p ck_n c0 c1 c2 c3 c4 c5 c6 nb_ck vdd 0 ckbuf_dcc"]
    L += [f"Vsel sel 0 {sel}"] if sel is not None else []
    L += ["Xsw ck_p ck_n sel ckd_p ckd_n nb_div vdd 0 ck_swap",
          "Xdiv ckd_p ckd_n c1g_p c1g_n nb_div vdd 0 fbdiv2",
          f"Vev ev 0 {vdd}", "Vod od 0 0",
          # pre_on low: the logic's state while it trains DCC (pre resets to 0; PRESET loads
          # it after DCC)
          "Vpre_on pre_on 0 0",
          "Xtx ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on nb_tx "
          "vdd 0 txfinal",
          # caimux_lane's wire loads on these nets
          "CW_ck_p ck_p 0 50f", "CW_ck_n ck_n 0 50f", "CW_ckd_p ckd_p 0 20f",
          "CW_ckd_n ckd_n 0 20f", "CW_c1g_p c1g_p 0 20f", "CW_c1g_n c1g_n 0 20f",
          "CW_pre_p pre_p 0 20f", "CW_pre_n pre_n 0 20f",
          "CW_main_p main_p 0 20f", "CW_main_n main_n 0 20f", "CW_post_p post_p 0 20f",
          "CW_post_n post_n 0 20f",
          # ngspice has no noise: fbdiv2's ring would sit at its symmetric operating point, so
          # its two latches start apart, as noise starts them on silicon (its outputs are the
          # nets c1g_p/c1g_n here; an .ic on a subcircuit's port is dropped)
          f".ic v(c1g_p)={vdd} v(c1g_n)={vdd - 0.4:.2f} v(xdiv.m_p)={vdd} "
          f"v(xdiv.m_n)={vdd - 0.4:.2f}"]
    return L


def clock_deck(header, netlist, vdd, levels, codes=CODES, duties=DUTIES):
    """One ngspice run: at each input duty and code, a transient of the clock path."""
    tstop = T_SETTLE + N_PERIODS * PERIOD + 20e-12
    L = ["* Caimux model: duty at the mux clock pins against dcc_code (model/clock.py)",
         f".include {header}", f".include {netlist}"]
    L += [f".include {lv}" for lv in levels]
    L += [".option num_threads=1",
          f".param th={duties[0] / 100 * PERIOD:.6e}"]
    L += clock_path(vdd)
    L += [f"Vc{i} c{i} 0 0" for i in range(7)]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=10"]
    for d in duties:
        # alterparam takes effect at reset, which also undoes earlier alters: codes after it
        L += [f"alterparam th = {d / 100 * PERIOD:.6e}", "reset"]
        for code in codes:
            L += [f"alter vc{i} dc = {vdd * b}" for i, b in enumerate(bits(code & 0x7F, 7))]
            L += [f"tran 0.5p {tstop:.4e} 0 {T_STEP:.3e}",
                  f"wrdata ckm_d{int(d)}_c{code & 0x7F}.txt v(ckm_p)-v(ckm_n)"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def duty_of(t, v, t0):
    """Share (%) of the time after t0 for which v > 0, over whole periods between the first and
    the last rising zero crossing; 0 or 100 when the clock has stopped low or high (a code
    whose offset exceeds the first stage's swing)."""
    m = t > t0
    s = np.sign(v)
    i = np.nonzero(s[:-1] != s[1:])[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    rising = v[i + 1] > v[i]
    tr_, tf_ = tc[rising & (tc > t0)], tc[~rising & (tc > t0)]
    if len(tr_) < 2:
        if np.all(v[m] > 0):
            return 100.0
        if np.all(v[m] < 0):
            return 0.0
        raise RuntimeError("the clock at ckm neither toggles nor rests")
    a, b = tr_[0], tr_[-1]
    high = sum(min(f, b) - r for r in tr_[:-1] for f in tf_[(tf_ > r)][:1])
    return 100 * high / (b - a)


class DutyTable:
    """Duty at ckm against dcc_code at each input duty, from one ngspice run, fitted."""

    def __init__(self, work, header, netlist, vdd, levels, codes=CODES, duties=DUTIES):
        outs = [f"ckm_d{int(d)}_c{c & 0x7F}.txt" for d in duties for c in codes]
        self.cpu_s, _ = run_ngspice(work, "clock",
                                    clock_deck(header, netlist, vdd, levels, codes, duties), outs)
        self.codes = np.array(codes, float)
        self.measured, self.coef, self.residual, self.stopped = {}, {}, {}, {}
        for d in duties:
            m = np.array([duty_of(*np.loadtxt(work / f"ckm_d{int(d)}_c{c & 0x7F}.txt",
                                              skiprows=1).T[:2], T_SETTLE) for c in codes])
            # a stopped clock (0 or 100 %) lies outside the cubic: fitted from the others,
            # and the table holds it from that code to the end of the range
            run = (m > 0) & (m < 100)
            if run.sum() < 4:
                raise RuntimeError(f"the clock at ckm toggles at only {run.sum()} of the codes "
                                   f"{codes} from {d} %: no duty fit")
            a = np.vander(self.codes, 4, increasing=True)
            coef, *_ = np.linalg.lstsq(a[run], m[run], rcond=None)
            self.measured[d] = m
            self.coef[d] = coef
            self.residual[d] = float(np.abs(a[run] @ coef - m[run]).max()) \
                if run.sum() > 4 else None
            self.stopped[d] = [(c, x) for c, x, r in zip(codes, m, run) if not r]

    def duty(self, code, duty_in):
        """D(code) = d0 + d1 code + d2 code^2 + d3 code^3 at the input duty (45 or 55 %), in %,
        within 0-100 %; from a code at which the clock was seen stopped to the end of the range
        beyond it, that stopped level."""
        d0, d1, d2, d3 = self.coef[float(duty_in)]
        code = np.asarray(code, float)
        out = np.clip(d0 + d1 * code + d2 * code ** 2 + d3 * code ** 3, 0.0, 100.0)
        for c, level in self.stopped[float(duty_in)]:
            beyond = code <= c if c < 0 else code >= c
            out = np.where(beyond, level, out)
        return out

    def code_for(self, target, duty_in):
        """The code whose fitted duty is nearest target (%): the ideal result of the DCC search,
        for use only where the logic has not run."""
        c = np.arange(-64, 64)
        return int(c[np.argmin(np.abs(self.duty(c, duty_in) - target))])
