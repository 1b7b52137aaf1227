"""Tests of the lane bench's own parts: the PRBS7 source, the checker and the eye analysis."""
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lanebench"))
sys.path.insert(0, str(ROOT / "benches"))
import prbs  # noqa: E402
import lane  # noqa: E402


def test_word_update_is_serial_prbs7():
    terms = prbs.word_terms()
    words = prbs.prbs7(16 * 20).reshape(-1, 16)
    for k in range(1, len(words)):
        assert [int(np.bitwise_xor.reduce(words[k - 1][t])) for t in terms] == list(words[k])


def test_prbs7_period_is_127():
    s = prbs.prbs7(254)
    assert (s[:127] == s[127:]).all()
    assert s[:127].sum() == 64


def test_checker_counts_errors_and_polarity():
    bits = prbs.prbs7(300)[40:240].copy()
    assert prbs.align(bits)[0] == 0 and prbs.align(bits)[2] == 1
    bits[[5, 77, 150]] ^= 1
    assert prbs.align(bits)[0] == 3 and prbs.align(bits)[2] == 1
    # an inverted sequence is no match: it reads about half its bits in error, polarity -1
    err, _, polarity, match = prbs.align(1 - prbs.prbs7(200))
    assert err >= 80 and polarity == -1 and match == 0


def test_checker_sees_swapped_bits():
    s = prbs.prbs7(16 * 20).reshape(-1, 16).copy()
    s[:, [0, 1]] = s[:, [1, 0]]
    assert prbs.align(s.reshape(-1))[0] > 0


def synthetic_lane(nbits):
    """The columns benches/lane.py records from its deck, for an ideal PRBS7 NRZ wave with
    edges at the far end: t, v(fp), v(fn), i(vdd), the mux clock, ev/od, the divided clocks
    and the predriver."""
    ui = lane.UI
    t = np.arange(0, lane.T_START + (nbits + 4) * ui, 2e-12)
    seq = prbs.prbs7(4000)
    k = np.floor(t / ui).astype(int)
    frac = t / ui - k
    level = np.where(seq[k] == 1, 0.2, -0.2)
    prev = np.where(seq[np.maximum(k - 1, 0)] == 1, 0.2, -0.2)
    ramp = np.clip(frac / 0.2, 0, 1)          # 20 % of a UI edge
    v = prev + (level - prev) * ramp
    ck = np.sin(2 * np.pi * 2e9 * t)          # capture on its falling zero crossings
    ev = np.sin(2 * np.pi * 1e9 * t + np.pi / 2)
    data = np.zeros((len(t), 16))
    data[:, 0] = t
    data[:, 1], data[:, 2] = v / 2 + 1.4, -v / 2 + 1.4
    data[:, 3] = -0.04
    data[:, 4], data[:, 5] = ck, -ck
    data[:, 6], data[:, 7] = ev, -ev
    data[:, 8], data[:, 9] = ev, -ev
    for col, f in ((10, 1e9), (11, 5e8), (12, 2.5e8), (13, 1.25e8)):
        data[:, col] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * f * t))
    data[:, 14], data[:, 15] = v, -v
    return data


def test_eye_analysis_on_a_synthetic_lane():
    """An ideal PRBS7 NRZ wave with edges: no errors, height and width as drawn."""
    ui, nbits = lane.UI, 160
    data = synthetic_lane(nbits)
    out, _ = lane.analyse(data, 1.8, nbits, data[-1, 0])
    assert out["errors"] == 0 and out["bits"] == nbits and out["polarity"] == 1
    assert abs(out["eye_height_mv"] - 400) < 5
    assert 0.95 <= out["eye_width_ui"] <= 1.0     # no jitter: open but at the crossings
    assert abs(out["f_clk250_mhz"] - 250) < 1
    assert abs(out["energy_pj_bit"] - 1.8 * 0.04 * ui * 1e12) < 0.1


def test_eye_analysis_with_the_pads_exchanged():
    """The same far-end waveform with txp and txn exchanged: an inverted lane reads errors,
    a closed eye and polarity -1, not a pass."""
    nbits = 160
    data = synthetic_lane(nbits)
    data[:, [1, 2]] = data[:, [2, 1]]
    out, _ = lane.analyse(data, 1.8, nbits, data[-1, 0])
    assert out["errors"] >= nbits // 4
    assert out["polarity"] == -1
    assert out["eye_height_mv"] == 0


def subckt_ports(path, name):
    """The port list of .subckt name in a SPICE file (continuation lines joined)."""
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            return [x for x in w[2:] if "=" not in x]
    raise AssertionError(f"no .subckt {name} in {path}")


def test_deck_drives_every_lane_port_in_order_with_the_preset():
    """The lane's instance names caimux_lane's ports in their order (the preset's pre bits right
    after post4), and each code bit's source sits at the code's value."""
    codes = {"tcode": 17, "dcc_code": -5, "pre": 6, "post": 20, "edge_sel": 1}
    text, _ = lane.deck("tt", 1.8, "h.spice", "n.spice", codes, 16, 45.0)
    inst = next(ln for ln in text.splitlines() if ln.startswith("Xl "))
    nets = inst.split()[1:-1]
    ports = subckt_ports(ROOT / "lane" / "caimux_lane.sp", "caimux_lane")
    assert nets[:-1] == ports[:-1] and nets[-1] == "0" and ports[-1] == "vss"
    src = {w[0]: float(w[3]) for w in (ln.split() for ln in text.splitlines())
           if len(w) == 4 and w[0].startswith(("Vpre", "Vpost", "Vtcode", "Vdcc_code"))}
    for name, value, n in (("pre", 6, 4), ("post", 20, 5), ("tcode", 17, 5),
                           ("dcc_code", -5 & 0x7F, 7)):
        got = sum((src[f"V{name}{i}"] > 0.9) << i for i in range(n))
        assert got == value, (name, got, value)


def subckt_instances(paths):
    """{subcircuit: {instance (lower case): subcircuit it instantiates}} over SPICE files."""
    subs, cur = {}, None
    for path in paths:
        for line in path.read_text().replace("\n+", " ").splitlines():
            w = line.split()
            if not w:
                continue
            if w[0].lower() == ".subckt":
                cur = subs.setdefault(w[1], {})
            elif w[0].lower() == ".ends":
                cur = None
            elif cur is not None and w[0][0].lower() == "x":
                cur[w[0].lower()] = [x for x in w if "=" not in x][-1]
    return subs


def test_every_ic_names_an_inner_net():
    """Each .ic of the deck sits on a net of the subcircuit that holds it, not on one of its
    ports (ngspice drops an .ic on a port with a warning), and the tree's three CMOS dividers
    all have one on each of m, mf, s and sb."""
    files = [ROOT / "lane" / f"{c}.sp" for c in lane.LEVELS + ["cmos_div2", "fbmcml_latch"]]
    subs = subckt_instances(files)
    text, _ = lane.deck("tt", 1.8, "h.spice", "n.spice",
                        {"tcode": 16, "dcc_code": 31, "pre": 0, "post": 26, "edge_sel": 1},
                        16, 45.0)
    nodes = [n for ln in text.splitlines() if ln.startswith(".ic")
             for n in re.findall(r"v\(([^)]+)\)", ln)]
    assert nodes
    for node in nodes:
        *path, net = node.split(".")
        sub = "caimux_lane" if path else None
        for inst in path[1:]:
            sub = subs[sub][inst]
        if sub:
            assert net not in subckt_ports(next(f for f in files
                                                if f".subckt {sub} " in f.read_text()), sub), node
    divs = [i for i, s in subs["tree16to2"].items() if s == "cmos_div2"]
    assert len(divs) == 3
    for d in divs:
        for net in ("m", "mf", "s", "sb"):
            assert f"xl.xtree.{d}.{net}" in nodes


def test_board_and_solver_reach_the_deck():
    """--board long takes the long ladder and a longer start-up; the solver option reaches the
    deck only when asked for."""
    ladder, t_start = lane.BOARDS["long"]
    assert ladder.name == "ladder_long.sp" and t_start > lane.BOARDS["spec"][1]
    codes = {"tcode": 16, "dcc_code": 31, "pre": 3, "post": 20, "edge_sel": 1}
    text, tstop = lane.deck("tt", 1.8, "h", "n", codes, 16, 45.0, channel=ladder,
                            t_start=t_start, solver="klu")
    assert f".include {ladder}" in text and ".option klu" in text.splitlines()
    assert abs(tstop - (t_start + 20 * lane.UI)) < 1e-15
    text, _ = lane.deck("tt", 1.8, "h", "n", codes, 16, 45.0, solver="sparse")
    assert ".option klu" not in text and "ladder.sp" in text
