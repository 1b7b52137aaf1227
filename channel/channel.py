#!/usr/bin/env python3
"""Caimux board channel: the model of the line and the generator of its ngspice ladder.

Both read one parameter file, so the lane's ladder and the model's network are one channel:
channel/params.toml (the specification's 50 cm board, ladder.sp) or channel/params_long.toml
(the long board, 80 cm, ladder_long.sp).

The channel is one side of the differential pair: the pair is two uncoupled 50 ohm lines, so
its SDD21 equals S21 of one line against a 50 ohm reference (ideal symmetry). The network is
therefore a 2-port per side, referenced to 50 ohm: network(p, f) gives it as a scikit-rf
Network. Pads are not in it.

Each segment (package, then board) is a TEM line with, per metre,

    Z(f) = Rdc sqrt(1 + j f/f_d) + j w L          conductor: Rdc at DC, R ~ sqrt f above f_d
    Y(f) = j w e0 g eps(f)                         dielectric: G = w e0 g eps'' ~ f
    eps(f) = eps_inf + d_eps/(m2 - m1) log10((w2 + j w)/(w1 + j w))   (Djordjevic-Sarkar)

with f_d = Rdc^2 f1 / (2 r_skin^2), so that Re Z reaches r_skin at f1 = 1 GHz; eps_inf and
d_eps give eps_r and tan_d at f_ref; the geometry factor g (C = e0 g eps, external L = mu0/g)
is set so that |Zc| = z0 at f_ref. Both Z and Y are causal, so the FFT of S21 is a causal
pulse. The segment's ABCD is [cosh gl, Zc sinh gl; sinh gl / Zc, cosh gl] with gamma =
sqrt(ZY), Zc = sqrt(Z/Y).

The ladder (`channel.py ladder [--params P --out F]` writes channel/ladder.sp, or F from P):
each segment is cut into equal cells. Lossless T lines carry all the delay, with L_T = L + L0
and C_T = the capacitance at the top of the fit band + C0 (Z0 = sqrt(L_T/C_T), delay
l sqrt(L_T C_T)); the loss of each cell is lumped at its midpoint:

    series  l_cell (Rdc + sum_k (R_k || L_k))      skin: R-L branches fitted to Z_int - Rdc
    shunt   l_cell (sum_k (R_k + C_k))             dielectric: R-C branches fitted to Y - jwC_T

The branch time constants are fitted by nonlinear least squares and the L_k, C_k (>= 0) and
L0, C0 (either sign) by bounded linear least squares, each residual weighed by its share of
the line's attenuation, over the fit band of the parameter file.
"""
import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, lsq_linear

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.toml"
LADDER = HERE / "ladder.sp"

MU0 = 4e-7 * math.pi
E0 = 8.8541878128e-12
ETA0 = math.sqrt(MU0 / E0)
F1 = 1e9            # r_skin is given at 1 GHz
ZREF = 50.0         # S-parameter reference, ohm, one side


def load(path=PARAMS):
    with open(path, "rb") as fh:
        return tomllib.load(fh)


SEGMENTS = ("package", "board")


# --- the line: RLGC(f) ------------------------------------------------------------------------

def ds_eps(seg, diel, f):
    """Djordjevic-Sarkar relative permittivity (complex, eps' - j eps'') at f."""
    w1, w2 = 10.0 ** diel["m1"], 10.0 ** diel["m2"]
    span = diel["m2"] - diel["m1"]

    def shape(ff):
        jw = 2j * np.pi * np.asarray(ff, dtype=float)
        return np.log10((w2 + jw) / (w1 + jw)) / span

    s_ref = shape(diel["f_ref"])
    d_eps = seg["eps_r"] * seg["tan_d"] / -s_ref.imag
    eps_inf = seg["eps_r"] - d_eps * s_ref.real
    return eps_inf + d_eps * shape(f)


def geometry(seg, diel):
    """g (dimensionless, C = e0 g eps) and external L = mu0/g (H/m), with g set so that the
    line's |Zc| (internal inductance included) is z0 at f_ref."""
    from scipy.optimize import brentq
    f = diel["f_ref"]
    w = 2 * math.pi * f
    zi = complex(z_int(seg, f))
    eps = complex(ds_eps(seg, diel, f))

    def err(g):
        return abs(np.sqrt((zi + 1j * w * MU0 / g) / (1j * w * E0 * g * eps))) - seg["z0"]

    g0 = ETA0 / (seg["z0"] * math.sqrt(seg["eps_r"]))
    g = brentq(err, 0.5 * g0, 2 * g0, xtol=1e-12)
    return g, MU0 / g


def f_skin(seg):
    """Corner of Rdc sqrt(1 + j f/f_d): Re Z = r_skin at 1 GHz."""
    return seg["r_dc"] ** 2 * F1 / (2.0 * seg["r_skin"] ** 2)


def z_int(seg, f):
    """Conductor's internal impedance per metre (resistance and internal inductance)."""
    return seg["r_dc"] * np.sqrt(1 + 1j * np.asarray(f, dtype=float) / f_skin(seg))


def rlgc(seg, diel, f):
    """Series Z and shunt Y per metre at f (arrays)."""
    f = np.asarray(f, dtype=float)
    g, ind = geometry(seg, diel)
    w = 2 * np.pi * f
    z = z_int(seg, f) + 1j * w * ind
    y = 1j * w * E0 * g * ds_eps(seg, diel, f)
    return z, y


def line_abcd(z, y, length):
    """ABCD (n, 2, 2) of a uniform line of per-metre z, y."""
    gam = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    gl = gam * length
    ch, sh = np.cosh(gl), np.sinh(gl)
    return np.stack([np.stack([ch, zc * sh], -1), np.stack([sh / zc, ch], -1)], -2)


def network_abcd(p, f):
    """ABCD of the channel (package then board) at f; f = 0 is taken at 1 Hz."""
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    a = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2))
    for name in SEGMENTS:
        z, y = rlgc(p[name], p["dielectric"], f)
        a = a @ line_abcd(z, y, p[name]["length"])
    return a


def network(p, f):
    """The channel as a scikit-rf 2-port (one side, 50 ohm reference)."""
    import skrf
    f = np.asarray(f, dtype=float)
    s = skrf.network.a2s(network_abcd(p, f), ZREF)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=ZREF,
                        name="caimux_channel")


def s21(p, f):
    """S21 of the network (numpy, no scikit-rf), as a2s gives it for equal 50 ohm ports."""
    a = network_abcd(p, f)
    return 2.0 / (a[:, 0, 0] + a[:, 0, 1] / ZREF + a[:, 1, 0] * ZREF + a[:, 1, 1])


# --- the ladder: fitted branches, lossless T lines ----------------------------------------------

def fit_grid(lad):
    return np.logspace(math.log10(lad["f_fit_lo"]), math.log10(lad["f_fit_hi"]), 300)


def _fit_branches(f, target, weight, n):
    """Fit target(f) ~ j w x0 + sum_k j w x_k / (1 + j w tau_k): x0 free, x_k >= 0.

    The time constants are found by nonlinear least squares (log tau, starting from a log
    grid over the fit band); for each trial set the coefficients are the bounded linear
    least-squares solution. weight turns a residual into its share of the line's loss."""
    w = 2 * np.pi * f

    def coeffs(log_tau):
        tau = np.exp(log_tau)
        basis = np.column_stack([1j * w] + [1j * w / (1 + 1j * w * t) for t in tau])
        a = basis * weight[:, None]
        a = np.vstack([a.real, a.imag])
        b = target * weight
        b = np.r_[b.real, b.imag]
        scale = np.linalg.norm(a, axis=0)
        lo = np.r_[-np.inf, np.zeros(n)]
        sol = lsq_linear(a / scale, b, bounds=(lo, np.inf), method="bvls", tol=1e-14)
        x = sol.x / scale
        return x, a @ x - b

    start = np.log(1 / (2 * np.pi * np.logspace(math.log10(f[0]), math.log10(f[-1]), n)))
    best = least_squares(lambda lt: coeffs(lt)[1], start)
    x, _ = coeffs(best.x)
    return x[0], [(float(t), float(v)) for t, v in zip(np.exp(best.x), x[1:]) if v > 0]


def _alpha(seg, diel, f):
    """Attenuation per metre, low-loss form: Re Z_int / (2 z0) + Re Y z0 / 2."""
    z, y = rlgc(seg, diel, f)
    return z.real / (2 * seg["z0"]) + y.real * seg["z0"] / 2


def fit_skin(seg, diel, lad):
    """L0 and (R_k, L_k) per metre, j w L0 + sum (R_k || L_k) ~ Z_int - Rdc over the fit band,
    each residual weighed by its share of the line's attenuation."""
    f = fit_grid(lad)
    target = z_int(seg, f) - seg["r_dc"]
    weight = 1.0 / (2 * seg["z0"] * _alpha(seg, diel, f))
    l0, br = _fit_branches(f, target, weight, lad["n_skin"])
    return l0, [(lk / tau, lk) for tau, lk in br]


def fit_diel(seg, diel, lad):
    """C_top + C0 and (R_k, C_k) per metre, j w C0 + sum (R_k + C_k) ~ Y - j w C_top over the
    fit band, C_top being the capacitance at f_fit_hi (it goes to the T lines)."""
    f = fit_grid(lad)
    w = 2 * np.pi * f
    g, _ = geometry(seg, diel)
    c_top = E0 * g * ds_eps(seg, diel, lad["f_fit_hi"]).real
    target = 1j * w * E0 * g * ds_eps(seg, diel, f) - 1j * w * c_top
    weight = seg["z0"] / (2 * _alpha(seg, diel, f))
    c0, br = _fit_branches(f, target, weight, lad["n_diel"])
    return c_top + c0, [(tau / ck, ck) for tau, ck in br]


def segment_ladder(name, p):
    """Everything a segment's ladder needs: T-line Z0 and cell delay, and per-cell lumps."""
    seg, diel, lad = p[name], p["dielectric"], p["ladder"]
    _, ind = geometry(seg, diel)
    l0, skin = fit_skin(seg, diel, lad)
    c_t, die = fit_diel(seg, diel, lad)
    l_t = ind + l0
    td = seg["length"] * math.sqrt(l_t * c_t)
    cells = max(1, int(math.ceil(td / lad["cell_delay_max"])))
    lc = seg["length"] / cells
    return {
        "name": name, "cells": cells, "z0": math.sqrt(l_t / c_t), "td_cell": td / cells,
        "rdc": seg["r_dc"] * lc,
        "skin": [(r * lc, l * lc) for r, l in skin],       # parallel R-L, in series
        "diel": [(r / lc, c * lc) for r, c in die],        # series R-C, in shunt
    }


def shown(path):
    """A path as the repository names it (relative to its root when inside it)."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(HERE.parent))
    except ValueError:
        return str(path)


def ladder_text(p, params=PARAMS, ladder=LADDER):
    """The ngspice subcircuit chan_se (in out, reference node 0); params and ladder name the
    files it comes from and goes to, for its first lines."""
    segs = [segment_ladder(n, p) for n in SEGMENTS]
    lad = p["ladder"]
    cmd = "python3 channel/channel.py ladder"
    if (Path(params).resolve(), Path(ladder).resolve()) != (PARAMS, LADDER):
        cmd += f" --params {shown(params)} --out {shown(ladder)}"
    how = [f"* ({cmd}); do not edit: edit {Path(params).name} and rerun."]
    if len(how[0]) > 96:
        how = [f"* ({cmd});", f"* do not edit: edit {Path(params).name} and rerun."]
    out = [
        f"* {shown(ladder)}: GENERATED by channel/channel.py from {shown(params)}",
        *how,
        "*",
        "* One side of the Caimux board channel (package, then FR4 stripline), pads excluded,",
        "* 50 ohm; the differential channel is two instances (SDD21 = S21 of one side).",
        "* Each segment is cut into equal cells; lossless T lines carry all the delay and the",
        "* loss of each cell sits at its midpoint: series Rdc and skin branches (parallel R-L,",
        "* fitted to R ~ sqrt f), then shunt dielectric branches (series R-C, fitted to G ~ f),",
        f"* fitted from {lad['f_fit_lo']:.3g} to {lad['f_fit_hi']:.3g} Hz.",
    ]
    for s in segs:
        out.append(f"*   {s['name']}: cells {s['cells']} of {s['td_cell'] * 1e12:.2f} ps, "
                   f"Z0 {s['z0']:.3f} ohm, {len(s['skin'])} skin and {len(s['diel'])} "
                   "dielectric branches a cell")
    out += [
        f"* Use: .include {shown(ladder)}, then one instance a side, e.g.",
        "*   Xchp txp_pad rxp_pad chan_se   and   Xchn txn_pad rxn_pad chan_se",
        "* with the pads (200 fF each end) and the far-end 50 ohm outside the subcircuit.",
        "", ".subckt chan_se in out"]
    rel = lad["t_rel"]
    node, n_t = "in", 0

    def tline(a, b, z0, td):
        nonlocal n_t
        out.append(f"T{n_t} {a} 0 {b} 0 Z0={z0:.6g} TD={td:.6g} rel={rel:g}")
        n_t += 1

    for i, s in enumerate(segs):
        tag = s["name"][0]
        for c in range(s["cells"]):
            at = f"{tag}{c}"
            out.append(f"* {s['name']} cell {c}: line up to the cell's midpoint, then its loss")
            tline(node, f"{at}_0", s["z0"], s["td_cell"] / 2 if c == 0 else s["td_cell"])
            out.append(f"R{at}dc {at}_0 {at}_s0 {s['rdc']:.6g}")
            prev = f"{at}_s0"
            for k, (r, l) in enumerate(s["skin"]):
                nxt = f"{at}_s{k + 1}"
                out.append(f"R{at}s{k} {prev} {nxt} {r:.6g}")
                out.append(f"L{at}s{k} {prev} {nxt} {l:.6g}")
                prev = nxt
            for k, (r, cap) in enumerate(s["diel"]):
                out.append(f"R{at}d{k} {prev} {at}_d{k} {r:.6g}")
                out.append(f"C{at}d{k} {at}_d{k} 0 {cap:.6g}")
            node = prev
        last = i == len(segs) - 1
        tline(node, "out" if last else f"{tag}_end", s["z0"], s["td_cell"] / 2)
        node = "out" if last else f"{tag}_end"
    out += [".ends chan_se", ""]
    return "\n".join(out)


def main(argv):
    ap = argparse.ArgumentParser(prog="channel.py", description="the channel's ladder or loss")
    ap.add_argument("what", choices=("ladder", "loss"))
    ap.add_argument("--params", type=Path, help="parameter file (default channel/params.toml)")
    ap.add_argument("--out", type=Path, help="ladder to write (default channel/ladder.sp); "
                    "required with --params, so a second board never overwrites ladder.sp")
    a = ap.parse_args(argv[1:])
    if a.what == "ladder" and (a.params is None) != (a.out is None):
        ap.error("ladder: give --params and --out together, or neither")
    params = a.params or PARAMS
    p = load(params)
    if a.what == "ladder":
        ladder = a.out or LADDER
        ladder.write_text(ladder_text(p, params, ladder))
        print(f"wrote {ladder}")
        return 0
    f = np.array([1e9, 2e9, 4e9])
    for fi, v in zip(f, s21(p, f)):
        print(f"loss_{fi / 1e9:g}ghz_db = {-20 * math.log10(abs(v)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
