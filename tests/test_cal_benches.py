"""The dcc bench's transistor check is model/clock.py's clock run with dcc_rc on the mux clock
pins as the lane places it, its filter started at the clock's mean on nets that are no
subcircuit's port (ngspice drops an initial condition on a port), and the input duty comes
from signoff's `at` parameter or fails."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_check_deck_puts_dcc_rc_on_ckm():
    dcc = load("dcc")
    text = dcc.check_deck("h.spice", "n.spice", 1.8, [ROOT / "lane" / "txfinal.sp"], 23, 45.0)
    head, tail = text.split("\n.control\n", 1)
    assert "Xdrc ckm_p ckm_n fdc_p fdc_n vdd 0 dcc_rc" in head
    ic = [ln for ln in head.splitlines() if ln.startswith(".ic") and "xdrc" in ln]
    assert len(ic) == 1
    # internal nodes of dcc_rc by path, its output ports by the parent's nets
    assert "v(xdrc.m_p)=1.3000" in ic[0] and "v(fdc_n)=1.3000" in ic[0]
    assert "xdrc.f_p" not in ic[0]
    # fbdiv2 started from one state, on the parent's nets (its q ports are c1g_p/c1g_n)
    div = [ln for ln in head.splitlines() if ln.startswith(".ic") and "c1g_p" in ln]
    assert len(div) == 1 and "v(xdiv.m_p)=1.8" in div[0] and "xdiv.q_p" not in div[0]
    # one code at one duty: a single transient
    assert tail.count("tran ") == 1 and "ckm_d45_c23.txt" in tail
    # txfinal by its port list, pre_on tied low: the logic's state while it trains DCC (pre
    # resets to 0; PRESET loads it after DCC)
    tx = [ln for ln in head.splitlines() if ln.split()[:1] == ["Xtx"]]
    assert tx == ["Xtx ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on "
                  "nb_tx vdd 0 txfinal"]
    assert "Vpre_on pre_on 0 0" in head.splitlines()


def test_dcc_without_an_input_duty_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "dcc.py"), "--corner", "tt"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode != 0 and "no input duty" in p.stderr
