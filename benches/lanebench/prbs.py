"""PRBS7 (x^7 + x^6 + 1): the sequence, and a 16-bit parallel source for the lane bench.

b[n] = b[n-6] ^ b[n-7]. The lane sends each 16-bit word d0..d15 with d0 first, so a word
holds the next 16 bits of the sequence. The bench's source is XSPICE digital logic clocked
by the lane's own clk250: 16 flip-flops hold the word; each next bit is the XOR of the bits of
the previous word that the recurrence reaches back to (it spans 7 bits, so every new bit is a
function of the previous word's last 7 bits, d9..d15).
"""
import os
from pathlib import Path

import numpy as np

TAPS = (6, 7)      # b[n] = b[n-6] ^ b[n-7]
WORD = 16


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 from a non-zero 7-bit seed (b[-7..-1] = seed bits, LSB oldest)."""
    hist = [(seed >> i) & 1 for i in range(7)]
    out = []
    for _ in range(n):
        b = hist[-6] ^ hist[-7]
        out.append(b)
        hist.append(b)
    return np.array(out, dtype=np.int8)


def word_terms():
    """For each bit i of a new word, the set of previous-word bits whose XOR it is."""
    # express b[n+i] over the previous word's bits p[j] = b[n-16+j], j = 0..15
    terms = []
    for i in range(WORD):
        acc = set()
        for t in TAPS:
            k = i - t
            # k < 0: bit 16+k of the previous word; else a bit of this word, already expanded
            acc ^= {WORD + k} if k < 0 else set(terms[k])
        terms.append(sorted(acc))
    return terms


def xspice_source(vdd, t_launch_ps=200, t_edge_ps=80, clk="clk250", prefix="d", driver=None,
                  supply="vdd", inverts=False, t_init_ns=2.0):
    """XSPICE netlist lines: 16 flip-flops on the rising edge of `clk` driving d0..d15.

    With driver (a kit cell's subcircuit name, one input and one output, ports A VGND VNB VPB
    VPWR and X or Y, powered from `supply`), each flop's output goes through a dac_bridge with
    real edges into that cell, which drives d with its own impedance: the flop's true output
    into a buffer, its complement into an inverter (inverts=True), so d keeps its polarity.
    Without it the dac_bridges drive d directly, with no source impedance. The start pulse
    (t_init_ns long) must end before clk's first rising edge: the first word clocked after it
    is the sequence's."""
    L = ["* PRBS7 source, 16 bits a word, clocked by the lane's clk250 (benches/lanebench/prbs.py)",
         f".model prbs_adc adc_bridge(in_low={0.3*vdd:.3f} in_high={0.7*vdd:.3f} rise_delay=1e-12 fall_delay=1e-12)",
         f".model prbs_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={t_edge_ps}p t_fall={t_edge_ps}p)",
         f".model prbs_ff d_dff(clk_delay={t_launch_ps}p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)",
         ".model prbs_xor d_xor(rise_delay=1p fall_delay=1p)",
         ".model prbs_buf d_buffer(rise_delay=1p fall_delay=1p)",
         f"Aprbs_clk [{clk}] [prbs_dclk] prbs_adc",
         # a start pulse sets the word's last bit so the register leaves the all-zero state
         f"Vprbs_init prbs_init 0 pwl(0 {vdd} {t_init_ns:g}n {vdd} {t_init_ns + 0.05:g}n 0)",
         "Aprbs_init [prbs_init] [prbs_dinit] prbs_adc"]
    for i, t in enumerate(word_terms()):
        ins = " ".join(f"prbs_q{j}" for j in t)
        if len(t) == 1:
            L.append(f"Aprbs_x{i} prbs_q{t[0]} prbs_n{i} prbs_buf")
        else:
            L.append(f"Aprbs_x{i} [{ins}] prbs_n{i} prbs_xor")
        setpin = "prbs_dinit" if i == WORD - 1 else "NULL"
        L.append(f"Aprbs_ff{i} prbs_n{i} prbs_dclk {setpin} NULL prbs_q{i} prbs_qb{i} prbs_ff")
        if driver:
            L.append(f"Aprbs_d{i} [prbs_q{'b' if inverts else ''}{i}] [{prefix}{i}_b] prbs_dac")
            L.append(f"Xprbs_o{i} {prefix}{i}_b 0 0 {supply} {supply} {prefix}{i} {driver}")
        else:
            L.append(f"Aprbs_d{i} [prbs_q{i}] [{prefix}{i}] prbs_dac")
    return "\n".join(L) + "\n"


def kit_cell(name, lib="sky130_fd_sc_hd"):
    """One standard cell's subcircuit from the kit's SPICE netlist under $PDK_ROOT (the whole
    library is some 900 kB of subcircuits; the deck takes only the cell it uses). Its devices
    take their models from the corner's header."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set (the kit's standard cells lie under it)")
    path = Path(root) / "sky130A" / "libs.ref" / lib / "spice" / f"{lib}.spice"
    if not path.is_file():
        raise RuntimeError(f"no standard-cell netlist at {path}")
    out, keep = [], False
    for line in path.read_text().splitlines():
        w = line.split()
        if w[:2] == [".subckt", name]:
            keep = True
        if keep:
            out.append(line)
            if w and w[0].lower() == ".ends":
                break
    if not out or out[-1].split()[0].lower() != ".ends":
        raise RuntimeError(f"{path} has no subcircuit {name}")
    return "\n".join(out) + "\n"


def align(bits, period=127):
    """Best alignment of received bits to PRBS7 in its true polarity:
    (errors, shift, polarity, match).

    errors are the bits that differ from the sequence at its best shift. Only the true polarity
    is a match: an inverted stream (pads exchanged, or an inverting stage) agrees with no shift
    of the sequence and reads about half its bits or more in error. polarity is +1 when the
    sequence matches at least as well as its complement, -1 when the complement matches better;
    match is the fewest differing bits in either polarity, to pick the phase at which the
    polarity is read."""
    bits = np.asarray(bits)
    n = len(bits)
    ref = prbs7(period + n)
    errs = np.array([np.count_nonzero(ref[s:s + n] != bits) for s in range(period)])
    s = int(np.argmin(errs))
    inv = n - int(errs.max())          # the complement's fewest differing bits
    return int(errs[s]), s, (1 if errs[s] <= inv else -1), min(int(errs[s]), inv)


if __name__ == "__main__":
    # self-check: a word-by-word run of the parallel update equals the serial sequence
    terms = word_terms()
    seq = prbs7(16 * 40)
    words = seq.reshape(-1, 16)
    for k in range(1, len(words)):
        nxt = [np.bitwise_xor.reduce(words[k - 1][t]) for t in terms]
        assert list(nxt) == list(words[k]), k
    print("prbs word update = serial PRBS7: ok")
