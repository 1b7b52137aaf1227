#!/usr/bin/env python3
"""Check a tree16to2 run against the documented bit order; print its timing."""
import os
import sys

import numpy as np

T_SKIP = 10e-9          # start-up: the dividers, then the first launched word through the tree
SLOT = 500e-12          # one ev/od bit (half a ck1g period)


def crossings(t, v, level, direction=0):
    s = np.sign(v - level)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        if direction and np.sign(v[i + 1] - v[i]) != direction:
            continue
        out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def read_words(path):
    """Words of a d_state file: 'state d0 .. d15 input -> next', one line per input value."""
    words = []
    for line in open(path):
        f = line.split()
        if not f or f[0].startswith('*') or f[-2] != '->' or f[-3] != '0':
            continue
        words.append([1 if x[0] == '1' else 0 for x in f[1:17]])
    if not words:
        sys.exit(f'tree16to2_check: no words in {path}')
    return words


def main():
    print()     # ngspice's progress line ends without a newline
    if len(sys.argv) != 3:
        sys.exit('usage: tree16to2_check.py TABLE WORDS')
    table, wordfile = sys.argv[1], sys.argv[2]
    if not os.path.isfile(table):
        sys.exit(f'tree16to2_check: no table {table}: the simulation did not run')
    data = np.loadtxt(table, skiprows=1)
    t, ck, ev, od, c250, c125, vdd = data.T
    vh = vdd.max() / 2
    words = read_words(wordfile)
    ck_r = crossings(t, ck, vh, +1)
    ck_f = crossings(t, ck, vh, -1)
    edges = np.sort(np.concatenate([ck_r, ck_f]))
    edges = edges[(edges > T_SKIP) & (edges < t[-1] - 1e-9)]
    if len(edges) < 8 * len(words):
        sys.exit(f'tree16to2_check: {len(edges)} ck1g edges after start-up, too few for one '
                 f'pass of {len(words)} words (8 slots a word)')
    t_end = edges[-1] + SLOT          # crossings later than the last slot are not judged
    rising = np.array([np.min(abs(ck_r - e)) < 1e-12 for e in edges])
    # delays: every ev/od crossing belongs to the last ck1g edge before it
    res = {}
    spread50, band = [], []
    lo, hi = 0.4 * vh, 1.6 * vh
    for name, v in (('ev', ev), ('od', od)):
        for kind, ref in (('rise', ck_r), ('fall', ck_f)):
            d = []
            for x in crossings(t, v, vh):
                e = ref[ref < x]
                if len(e) and T_SKIP < x < t_end and x - e[-1] < 1e-9:
                    allp = edges[edges < x]
                    if len(allp) and allp[-1] == e[-1]:
                        d.append(x - e[-1])
            res[(name, kind)] = np.array(d)
            spread50 += d
        # 20-80 % bands of each transition, relative to its ck1g edge
        for x in crossings(t, v, vh):
            if not T_SKIP < x < t_end:
                continue
            e = edges[edges < x]
            if not len(e):
                continue
            win = (t > x - 300e-12) & (t < x + 300e-12)
            c = np.concatenate([crossings(t[win], v[win], lo), crossings(t[win], v[win], hi)])
            if len(c):
                band += [c.min() - e[-1], c.max() - e[-1]]
    if not spread50 or not band:
        sys.exit('tree16to2_check: ev/od never change after start-up')
    spread50 = np.array(spread50)
    band = np.array(band)
    # sample each slot half-way between the latest mid-supply crossing and the next edge
    off = (spread50.max() + SLOT) / 2
    obs = []
    for e in edges:
        i = np.searchsorted(t, e + off)
        obs += [int(ev[i] > vh), int(od[i] > vh)]
    obs = np.array(obs)
    exp = np.array(sum(words, []))
    n = len(exp)
    # only the word phase is searched: the dividers and the word source start in any phase
    # obs[2k], obs[2k+1] are ev, od of the slot that starts at edges[k]; with the stream
    # aligned so that obs[i] is exp[(s + i) % n], a word starts at obs index i = (-s) % 16 (mod 16):
    # the documented order needs i even (d0 on ev) and edges[i / 2] a rising edge
    best = None
    for s in range(n):
        i0 = (-s) % 16
        if i0 % 2 or not rising[i0 // 2]:
            continue
        ref = exp[(s + np.arange(len(obs))) % n]
        err = int(np.sum(ref != obs))
        if best is None or err < best[0]:
            best = (err, s)
    err, s = best
    print(f'bits = {len(obs)}')
    print(f'errors = {err}')
    # valid window: a slot less the spread of all 20-80 % bands (valid_mid_ps: mid-supply crossings)
    print(f'valid_ps = {(SLOT - (band.max() - band.min()))*1e12:.1f}')
    print(f'valid_mid_ps = {(SLOT - (spread50.max() - spread50.min()))*1e12:.1f}')
    for (name, kind), d in res.items():
        if len(d):
            print(f'dly_ck{kind}_{name}_min_ps = {d.min()*1e12:.1f}')
            print(f'dly_ck{kind}_{name}_max_ps = {d.max()*1e12:.1f}')
    # latency: the first word start in the run is at slot k0 = i0 / 2, holding word w
    k0 = ((-s) % 16) // 2
    w = ((s + 2 * k0) // 16) % len(words)
    t_slot = edges[k0]
    c250_r = crossings(t, c250, vh, +1)
    # the d_state enters state w on the w-th rising edge of clk250 (state 0 from t=0),
    # counted modulo the word count: take the latest such edge before the slot
    launch = [c250_r[j] for j in range(len(c250_r)) if (j + 1) % len(words) == w and c250_r[j] < t_slot]
    if launch:
        print(f'latency_ns = {(t_slot - launch[-1])*1e9:.3f}')
    rise = {}
    for name, v in (('clk250', c250), ('clk125', c125)):
        r = crossings(t, v, vh, +1)
        rise[name] = r[r > T_SKIP]
        print(f'period_{name}_ns = {np.mean(np.diff(rise[name]))*1e9:.3f}')
    # each clk125 rise comes from the latest clk250 rise before it (less than a clk250 period)
    dly = [x - rise['clk250'][rise['clk250'] < x][-1] for x in rise['clk125']
           if np.any(rise['clk250'] < x)]
    if not dly or max(dly) > 2e-9:
        sys.exit('tree16to2_check: no clk125 rising edge within half a clk250 period of a clk250 one')
    print(f'clk125_dly_min_ps = {min(dly)*1e12:.1f}')
    print(f'clk125_dly_max_ps = {max(dly)*1e12:.1f}')


main()
