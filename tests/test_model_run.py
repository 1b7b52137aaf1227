"""The model's ngspice runs fail loudly: an error in the log, a missing output or a failed
measure raises, never a silent zero (model/__init__.py, run_ngspice)."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import SimulationError, run_ngspice  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None,
                                reason="ngspice is not on PATH")

GOOD = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
echo "vb = $&v(b)"
wrdata out.txt v(b)
quit
.endc
.end
"""


def test_a_good_run_passes(tmp_path):
    cpu, log = run_ngspice(tmp_path, "good", GOOD, ("out.txt",))
    assert "vb = 0.5" in log and cpu >= 0


def test_an_unknown_subcircuit_raises(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path, "bad", GOOD.replace("R2 b 0 1k", "X2 b 0 nothere"), ("out.txt",))


def test_a_missing_output_raises(tmp_path):
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path, "noout", GOOD.replace("wrdata out.txt v(b)\n", ""), ("out.txt",))


def test_a_failed_measure_raises(tmp_path):
    deck = GOOD.replace("op\n", "tran 1n 10n\nmeas tran tx when v(b)=5 rise=1\n")
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path, "meas", deck)
