"""Statistical eye, PRBS7 noise-free eye and vertical-opening scan from a far-end pulse response.

Signal. With p(t) the far-end differential response to a one-bit pulse (less the steady level)
and bits b_n = +-1, the far-end voltage about its mid level is

    v(t) = sum_n b_n p_n(t - t_n) / 2

where bit n starts at t_n and lasts w_n. The mux selects the even bit while its clock is high,
so with the duty D (in %) at the mux clock pins the widths alternate, w_even = 2 UI D/100 and
w_odd = 2 UI - w_even. A pulse of width w follows from the step response s:

    s(t) = sum_{m >= 0} p(t - m UI),      p_w(t) = s(t) - s(t - w)

Sampling. The receiver samples every UI; at phase phi after an even bit's start the odd bit
that follows is sampled at phi - (w_even - UI) after its own start. The cursors of a bit (n = 0)
sampled at time tau after its start are

    c_n = p_{w_n}(tau - t_n),    n = -N ... -1, 0, 1 ... PRE

An earlier bit (n < 0, t_n < 0) is read tau - t_n after its start, on the pulse's tail: every
one is counted as far as the pulse's window holds its response (N whole UIs from the sample to
the window's end, about 240 bits for the far end's 64 ns window), since the channel's dielectric
tail runs for tens of UI (at the best preset 1-5 mV a cursor over its first twenty UI, still
0.1 mV sixty UI on). A later bit (n > 0) is read before its own start, on the pulse's rise:
PRE = 4 of them, since the channel is causal and its main lobe rises within a UI of its peak
(from two to five UI before the peak the far-end pulse reads its window's floor, at most
0.012 mV at any corner and post code, at ff_cold); a pre tap's own lobe reaches a UI further
(on the long board at its best preset, (6, 28), -1.7 to -1.8 mV two UI before the peak), and
from three to eight UI before the peak either board reads its floor, at most 0.007 mV at its
best presets at any corner. Further back the window holds only its wrapped-around tail, no
signal of the later bits.

Statistics (ones; the zeros are their mirror image, since b and -b are equally likely). For a
random-jitter offset delta ~ N(0, sigma_j) of the sampling time, the value is

    v = c_0(delta) / 2 + sum_{n != 0} b_n c_n(delta) / 2 + noise,   noise ~ N(0, sigma_n)

Its distribution is built on a voltage grid (bins of DV, wide enough to hold it). The main
cursor and its two neighbours are taken exactly at each delta on a grid of DELTA_STEP sigma_j to
+-DELTA_SPAN sigma_j (weights of the normal density), over their four patterns; the other
cursors' ISI is the convolution of the two-point distributions {+-c_n/2} (each split between
neighbouring bins, so each moves mass up to ceil(|c_n| / 2 DV) bins: the ISI grid holds the sum of
those ceilings and two bins more) for those of at least DV/4, and a normal term for the smaller ones
(variance sum c_n^2/4); their jitter enters to first order (variance sigma_j^2 sum c_n'^2/4).
Splitting a cursor between two bins adds a known spread, a (1 - a) DV^2 for the fraction a of
a bin; over the tail's two hundred cursors that is 0.2-0.3 mV^2, so it is taken off the normal
term's variance. The normal terms and the noise are one Gaussian, convolved directly
(non-negative terms, so the tails at 1e-12 are not lost in rounding). The ones' distribution is
the mean of the even and the odd bits' (half of the bits each). The vertical opening at BER is

    vopen = 2 q,   P(v_one < q) = BER

(the zeros' upper quantile is -q). The eye centre (0.5 UI) is the middle of the phases at which
the opening at BER is positive; vopen is read there.
"""
import numpy as np
from scipy.special import ndtr

UI = 250e-12
DV = 0.1e-3                  # voltage bin, V
DELTA_SPAN = 8.0             # jitter grid: +-8 sigma_j ...
DELTA_STEP = 0.25            # ... in steps of 0.25 sigma_j
PRE = 4                      # later bits counted (pre-cursors)
N_SD = 9                     # the Gaussian part's kernel, +-9 sd


def step_response(p, dt, ui=UI):
    """s(t) = sum_{m >= 0} p(t - m UI) on p's grid (UI a whole number of dt)."""
    n = int(round(ui / dt))
    if abs(n * dt - ui) > 1e-3 * dt:
        raise ValueError("UI must be a whole number of time steps")
    s = p.copy()
    for i in range(n, len(s), n):
        s[i:i + n] += s[i - n:i][:len(s[i:i + n])]
    return s


class Pulse:
    """A far-end pulse response p(t) on a uniform grid (step dt), whose bit starts at t_bit (the
    input's 50 % point), and its step response. A pulse that cannot be one raises ValueError:
    empty, not finite, times not uniform and increasing, lengths that differ, t_bit off the
    grid (or less than a UI before its end), or no positive value after t_bit."""

    def __init__(self, t, p, t_bit, ui=UI):
        t, p = np.asarray(t, float), np.asarray(p, float)
        if t.ndim != 1 or p.ndim != 1:
            raise ValueError("pulse: t and p must be one-dimensional")
        if len(t) != len(p):
            raise ValueError(f"pulse: {len(t)} times but {len(p)} values")
        if len(t) < 2:
            raise ValueError(f"pulse: empty ({len(t)} samples)")
        if not (np.isfinite(t).all() and np.isfinite(p).all()):
            raise ValueError("pulse: NaN or inf in its times or values")
        if not (np.isfinite(ui) and ui > 0):
            raise ValueError(f"pulse: UI {ui} is not a positive time")
        dt = t[1] - t[0]
        steps = np.diff(t)
        if (steps <= 0).any():
            raise ValueError("pulse: the times do not increase")
        if np.abs(steps - dt).max() > 1e-6 * dt:
            raise ValueError(f"pulse: the time grid is not uniform (steps "
                             f"{steps.min():.4g} to {steps.max():.4g} s)")
        if not (np.isfinite(t_bit) and t[0] <= t_bit <= t[-1] - ui):
            raise ValueError(f"pulse: t_bit {t_bit:.4g} s is not on the grid "
                             f"({t[0]:.4g} to {t[-1]:.4g} s, less one UI)")
        if not (p[t >= t_bit] > 0).any():
            raise ValueError("pulse: no positive value after t_bit (no main lobe)")
        self.dt = dt
        self.t, self.p, self.t_bit, self.ui = t, p, t_bit, ui
        self.s = step_response(p, self.dt, ui)

    def _s(self, tt):
        """s at times tt (interpolated; 0 before the grid; past it, the last UI repeated: the
        response has ended, so s is periodic in UI there)."""
        tt = np.asarray(tt, float)
        late = np.maximum(np.ceil((tt - self.t[-1]) / self.ui), 0)
        return np.interp(tt - late * self.ui, self.t, self.s, left=0.0)

    def width(self, tt, w):
        """p_w(tt) = s(tt) - s(tt - w): a bit of width w starting at t_bit."""
        return self._s(tt) - self._s(tt - w)

    def peak_time(self):
        """The middle of the main lobe: of the run of samples around the largest that stay
        at or above half of it."""
        i = int(np.argmax(self.p))
        half = self.p[i] / 2
        lo, hi = i, i
        while lo > 0 and self.p[lo - 1] >= half:
            lo -= 1
        while hi < len(self.p) - 1 and self.p[hi + 1] >= half:
            hi += 1
        return 0.5 * (self.t[lo] + self.t[hi])

    def tail_bits(self, tau):
        """N: the earlier bits whose response the window still holds at a sample tau after
        the bit's start (the whole UIs from the sample to the window's end)."""
        return max(int(np.floor((self.t[-1] - self.t_bit - tau) / self.ui)), 1)

    def cursors(self, tau, w0, w1, pre=PRE, n_tail=None):
        """Cursors of a bit of width w0 sampled tau after its start, its neighbours' widths
        alternating w1, w0, ...: (c, n) with c_n = p_{w_n}(tau - t_n) for n = -N ... pre, N =
        n_tail or tail_bits(tau)."""
        n_tail = self.tail_bits(tau) if n_tail is None else n_tail
        n = np.arange(-n_tail, pre + 1)
        w = np.where(n % 2 == 0, w0, w1)
        # starts: t_{2m} = 2m UI, t_{2m+1} = 2m UI + w0 (m < 0 for the earlier bits)
        start = (n - n % 2) * self.ui + np.where(n % 2 == 1, w0, 0.0)
        c = self.width(self.t_bit + tau - start, w)
        return c, n


def isi_bins(c):
    """The bins that hold sum_n b_n c_n / 2 whole: 2 H + 1, centred, with

        H = sum_n ceil(|c_n| / (2 DV)) + 2.

    A cursor of h = c_n / (2 DV) bins is split between bins floor(h) and floor(h) + 1, so it
    moves mass up to ceil(|h|) bins either way, not |h|: half the sum of the cursors (the grid
    before this form) falls short by up to a bin a cursor, and a pulse with many far cursors
    of a fraction of a bin lost mass off its bins (design review R37)."""
    h = np.abs(np.asarray(c, float)) / 2 / DV
    return 2 * (int(np.ceil(h[h >= 1e-6]).sum()) + 2) + 1


def isi_pmf(c, nbins=None):
    """Distribution of sum_n b_n c_n / 2 (b_n = +-1 equally likely, independent) on bins of DV
    centred on index nbins // 2 (nbins None: isi_bins(c), which holds it whole), and the
    variance (V^2) that the bins added: each cursor's linear split between two bins adds
    a (1 - a) DV^2, a its fraction of a bin, a known zero-mean spread that the caller takes off
    its Gaussian term. Raises ValueError if the bins do not hold the whole distribution."""
    nbins = isi_bins(c) if nbins is None else nbins
    pmf = np.zeros(nbins)
    pmf[nbins // 2] = 1.0
    var_bins = 0.0
    lo, hi = nbins // 2, nbins // 2 + 1          # the bins that hold mass so far
    for ck in c:
        h = ck / 2 / DV
        if abs(h) < 1e-6:
            continue
        new = np.zeros(nbins)
        # pmf placed at +-h, each split between bins floor(x) and floor(x) + 1 by the
        # fraction a, on the support alone (the rest would add zeros)
        for x in (h, -h):
            i0 = int(np.floor(x))
            a = x - i0
            for j, wt in ((i0, 0.5 * (1 - a)), (i0 + 1, 0.5 * a)):
                if wt == 0:
                    continue
                l2, h2 = max(0, lo + j), min(nbins, hi + j)
                if l2 < h2:
                    new[l2:h2] += wt * pmf[l2 - j:h2 - j]
            var_bins += a * (1 - a) / 2
        m = int(np.ceil(abs(h)))
        lo, hi = max(0, lo - m), min(nbins, hi + m)
        pmf = new
    if abs(pmf.sum() - 1) > 1e-12:
        raise ValueError(f"ISI distribution lost {1 - pmf.sum():.3g} of its mass off its bins")
    return pmf, var_bins * DV ** 2


def _bit_terms(pulse, tau, w0, w1, sigma_j, dgrid):
    """A bit of width w0 sampled tau after its start, its neighbours alternating w1, w0:
    (near, far, var). near: c_-1, c_0, c_1 at tau + delta for each jitter offset of dgrid
    (sigma_j); far: the other cursors of at least DV/4, counted exactly; var: the normal part's
    variance, the smaller cursors' ISI (sum c_n^2 / 4) and the far cursors' jitter to first
    order (sigma_j^2 sum c_n'^2 / 4)."""
    nt = pulse.tail_bits(tau)
    c, n = pulse.cursors(tau, w0, w1, n_tail=nt)
    h = 0.1e-12
    slope = (pulse.cursors(tau + h, w0, w1, n_tail=nt)[0]
             - pulse.cursors(tau - h, w0, w1, n_tail=nt)[0]) / (2 * h)
    near = np.abs(n) <= 1
    big = ~near & (np.abs(c) >= DV / 4)
    small = ~near & ~big
    var = (c[small] ** 2).sum() / 4 + sigma_j ** 2 * (slope[~near] ** 2).sum() / 4
    # bits -1, 0, +1 start at -w1, 0, w0 and last w1, w0, w1
    tt = pulse.t_bit + tau + dgrid[:, None] * sigma_j - np.array([-w1, 0.0, w0])[None, :]
    cn = pulse.width(tt, np.array([w1, w0, w1])[None, :])
    return cn, c[big], var


def ones_pdf(pulse, tau_even, duty_pct, sigma_n, sigma_j, v_half=None):
    """Distribution of the ones (bins of DV over +-v_half, centre index at 0 V), the even and the
    odd bits' mean, sampled tau_even after an even bit's start. v_half None: the half-width
    that holds the distribution (the near cursors' largest sum, the far ones' and 9 sd of the
    normal part); one given that is too narrow raises ValueError."""
    we = 2 * pulse.ui * duty_pct / 100
    wo = 2 * pulse.ui - we
    dgrid = np.arange(-DELTA_SPAN, DELTA_SPAN + 1e-9, DELTA_STEP)
    wts = np.exp(-0.5 * dgrid ** 2)
    wts /= wts.sum()
    bits, need = [], 0.0
    for tau, w0, w1 in ((tau_even, we, wo), (tau_even - (we - pulse.ui), wo, we)):
        cn, far_c, var = _bit_terms(pulse, tau, w0, w1, sigma_j, dgrid)
        far, var_bins = isi_pmf(far_c)
        nf = len(far)
        # the bins' own spread comes off the Gaussian term (not below zero)
        sd = np.sqrt(max(sigma_n ** 2 + var - var_bins, 0.0))
        bits.append((cn, far, sd))
        need = max(need, 0.5 * np.abs(cn).sum(axis=1).max() + nf // 2 * DV
                   + (N_SD * sd + 3 * DV))
    if v_half is None:
        v_half = need
    elif v_half < need:
        raise ValueError(f"voltage grid +-{v_half * 1e3:.1f} mV cannot hold the ones' "
                         f"distribution (+-{need * 1e3:.1f} mV)")
    nb = 2 * int(v_half / DV) + 1
    pdf = np.zeros(nb)
    for cn, far, sd in bits:
        part = np.zeros(nb)
        nf = len(far)
        # main and first neighbours: exactly at each jitter offset, over the four patterns;
        # far placed at each mean (linear split) is far convolved with the means' weights
        pos = np.concatenate([(cn[:, 1] + bm * cn[:, 0] + bp * cn[:, 2]) / 2 / DV
                              + nb // 2 - nf // 2 for bm in (-1, 1) for bp in (-1, 1)])
        wt4 = np.tile(0.25 * wts, 4)
        i0 = np.floor(pos).astype(int)
        a = pos - i0
        k0 = i0.min()
        kern = np.zeros(i0.max() - k0 + 2)
        np.add.at(kern, i0 - k0, wt4 * (1 - a))
        np.add.at(kern, i0 + 1 - k0, wt4 * a)
        full = np.convolve(kern, far)
        lo, hi = max(0, k0), min(nb, k0 + len(full))
        part[lo:hi] = full[lo - k0:hi - k0]
        # the normal part: direct convolution (non-negative terms, exact far into the tails)
        if sd < DV / 10:
            g = np.ones(1)
        else:
            kk = np.arange(-int(N_SD * sd / DV) - 1, int(N_SD * sd / DV) + 2) * DV
            g = ndtr((kk + DV / 2) / sd) - ndtr((kk - DV / 2) / sd)
        pdf += 0.5 * np.convolve(part, g / g.sum(), mode="same")
    return pdf


def quantile_low(pdf, ber, v_half):
    """q with P(v < q) = ber for a pdf on bins of DV over +-v_half (linear within a bin).
    Raises ValueError when the quantile is not inside the grid."""
    cdf = np.cumsum(pdf)
    v = (np.arange(len(pdf)) - len(pdf) // 2) * DV + DV / 2     # upper edge of each bin
    i = int(np.searchsorted(cdf, ber))
    if i == 0 or i >= len(cdf):
        raise ValueError(f"the {ber:.3g} quantile is off the voltage grid")
    c0, c1 = cdf[i - 1], cdf[i]
    return v[i - 1] + DV * (ber - c0) / (c1 - c0)


def vopen(pulse, tau_even, duty_pct, sigma_n=1e-3, sigma_j=2e-12, ber=1e-12):
    """Vertical opening at BER (V) at phase tau_even after an even bit's start."""
    pdf = ones_pdf(pulse, tau_even, duty_pct, sigma_n, sigma_j)
    return 2 * quantile_low(pdf, ber, (len(pdf) // 2) * DV)


def scan(pulse, duty_pct, sigma_n=1e-3, sigma_j=2e-12, ber=1e-12, n_phase=50):
    """Vertical opening at BER over one UI of phase about the pulse's peak.

    Returns (phases (s after an even bit's start), vopen (V), centre phase, vopen at the
    centre): the centre is the middle of the phases with an open eye at BER, or the phase of
    the largest opening when none is open."""
    tau0 = pulse.peak_time() - pulse.t_bit
    ph = tau0 + (np.arange(n_phase) / n_phase - 0.5) * pulse.ui
    v = np.array([vopen(pulse, tp, duty_pct, sigma_n, sigma_j, ber) for tp in ph])
    open_ = np.nonzero(v > 0)[0]
    if len(open_):
        # the longest run of open phases
        runs = np.split(open_, np.nonzero(np.diff(open_) != 1)[0] + 1)
        run = max(runs, key=len)
        centre = 0.5 * (ph[run[0]] + ph[run[-1]])
        return ph, v, centre, vopen(pulse, centre, duty_pct, sigma_n, sigma_j, ber)
    i = int(np.argmax(v))
    return ph, v, ph[i], v[i]


def pd_opening(pulse, duty_pct):
    """Noise-free peak-distortion opening at the pulse's peak phase (V): with the cursors c_n of
    a bit sampled at tau0 = peak_time - t_bit (the even bit; the odd bit at tau0 - (w_even -
    UI), as the statistical eye samples it), the worst pattern's eye height

        h = c_0 - sum_{n != 0} |c_n|,

    the smaller of the even and the odd bits'. It ranks the presets before the statistical scan
    (design review R41): one cursor set a preset in place of a scan's hundred statistical
    sums."""
    we = 2 * pulse.ui * duty_pct / 100
    wo = 2 * pulse.ui - we
    tau0 = pulse.peak_time() - pulse.t_bit
    h = np.inf
    for tau, w0, w1 in ((tau0, we, wo), (tau0 - (we - pulse.ui), wo, we)):
        c, n = pulse.cursors(tau, w0, w1)
        h = min(h, c[n == 0][0] - np.abs(c[n != 0]).sum())
    return float(h)


def waveform(pulse, b, duty_pct):
    """Noise-free periodic waveform of the bit pattern b (0/1, an even number of bits, the
    first even) about its mid level: v(t) = sum_n b_n p_{w_n}(t - t_n) / 2, b_n = +-1, on the
    pulse's grid over one period. Returns (t from the first bit's start, v, bit starts)."""
    nbits = len(b)
    if nbits % 2:
        raise ValueError("an even number of bits (even and odd UIs alternate)")
    we = 2 * pulse.ui * duty_pct / 100
    period = nbits * pulse.ui
    dt = pulse.dt
    t = np.arange(0, period, dt)
    n = np.arange(nbits)
    start = (n - n % 2) * pulse.ui + np.where(n % 2 == 1, we, 0.0)
    w = np.where(n % 2 == 0, we, 2 * pulse.ui - we)
    sym = 2 * np.asarray(b, float) - 1
    v = np.zeros_like(t)
    # each bit's pulse, folded onto the period (the response outlasts it; the next period's
    # bits reach back through the pre-cursors)
    span = pulse.t[-1] - pulse.t_bit
    for k in range(nbits):
        for m in range(-1, int(np.ceil(span / period)) + 1):
            v += sym[k] * pulse.width(pulse.t_bit + t + m * period - start[k], w[k]) / 2
    return t, v, start


def eye_height(pulse, b, duty_pct, n_phase=125):
    """The lane bench's eye height on the model's waveform: at each sampling phase (every UI,
    uniformly spaced) the ones' lowest less the zeros' highest; the largest over the phases.
    Returns (height V, best phase s after the first bit's start)."""
    t, v, start = waveform(pulse, b, duty_pct)
    b = np.asarray(b)
    best = (-np.inf, 0.0)
    for ph in np.arange(n_phase) / n_phase * pulse.ui:
        ts = ph + np.arange(len(b)) * pulse.ui
        # the waveform's own delay: bits arrive one channel delay later
        x = np.interp(ts + pulse.peak_time() - pulse.t_bit - pulse.ui / 2, t, v,
                      period=len(b) * pulse.ui)
        h = x[b == 1].min() - x[b == 0].max()
        best = max(best, (h, ph))
    return best
