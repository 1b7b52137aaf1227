"""flow/figures.py: the flow bench's figures from its reports, and its refusals."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"

FIGURES = """setup_slack_slow_ns = 0.2515
hold_slack_slow_ns = 0.2532
setup_slack_fast_ns = 2.5649
hold_slack_fast_ns = 0.0598
setup_slack_ns = 0.2515
hold_slack_ns = 0.0598
cells = 1734
instances = 5745
cell_area_um2 = 17699.5
die_width_um = 198.41
die_height_um = 198.41
die_area_um2 = 39366.5
utilization_pct = 46.8
"""
LOG = """[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""
MATCH = "Final result: \nCircuits match uniquely.\n.\n"


def lvs_json(bad_nets=0, devices=(120, 120), nets=(1839, 1839), pins=None):
    pins = pins or [["a", "b", "VDD"], ["a", "b", "VDD"]]
    return [
        {"pins": [["1", "2", "3", "4"], ["1", "2", "3", "4"]]},
        {"name": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1"],
         "devices": [[["nfet", 1], ["pfet", 1]], [["nfet", 1], ["pfet", 1]]],
         "nets": [4, 4], "badnets": [], "badelements": [], "pins": [["A", "Y"], ["A", "Y"]]},
        {"name": ["ctrl_top", "ctrl_top"],
         "devices": [[["sky130_fd_sc_hd__inv_1", devices[0]]], [["sky130_fd_sc_hd__inv_1", devices[1]]]],
         "nets": list(nets), "badnets": [["n%d" % i] for i in range(bad_nets)],
         "badelements": [], "pins": pins},
    ]


def write(d, figures=FIGURES, log=LOG, drc="drc_errors = 0\n", rpt=MATCH, lvs=None):
    d.mkdir(parents=True, exist_ok=True)
    for name, text in (("figures.txt", figures), ("report.log", log), ("drc.log", drc),
                       ("lvs.rpt", rpt)):
        if text is not None:
            (d / name).write_text(text)
    if lvs is not False:
        (d / "lvs.json").write_text(json.dumps(lvs if lvs is not None else lvs_json()))
    return d


def run(d):
    r = subprocess.run([sys.executable, str(SCRIPT), str(d)], capture_output=True, text=True)
    got = dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)
    return r.returncode, got, r.stderr


def test_clean_build(tmp_path):
    rc, got, err = run(write(tmp_path))
    assert rc == 0, err
    assert got["setup_slack_ns"] == "0.2515" and got["hold_slack_ns"] == "0.0598"
    assert got["drc_errors"] == "0" and got["lvs_errors"] == "0"
    assert got["antenna_violations"] == "0" and got["cells"] == "1734"


def test_lvs_counts_unmatched_nets_and_devices(tmp_path):
    rpt = "Final result: \nNetlists do not match.\n"
    rc, got, err = run(write(tmp_path, rpt=rpt, lvs=lvs_json(bad_nets=2, devices=(120, 119))))
    assert rc == 0, err
    assert got["lvs_errors"] == "3"


def test_lvs_pins_that_differ(tmp_path):
    rc, got, _ = run(write(tmp_path, lvs=lvs_json(pins=[["a", "b", "VDD"], ["b", "a", "VDD"]])))
    assert got["lvs_errors"] == "2"


def test_lvs_not_unique_is_never_zero(tmp_path):
    rc, got, _ = run(write(tmp_path, rpt="Final result: \nNetlists do not match.\n"))
    assert rc == 0 and got["lvs_errors"] == "1"


def test_antenna_and_drc_read(tmp_path):
    log = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    rc, got, _ = run(write(tmp_path, log=log, drc="drc_errors = 7\n"))
    assert rc == 0
    assert got["antenna_violations"] == "3" and got["antenna_nets"] == "2"
    assert got["drc_errors"] == "7"


@pytest.mark.parametrize("broken", [
    dict(figures=None), dict(log=None), dict(drc=None), dict(rpt=None), dict(lvs=False),
    dict(figures=FIGURES.replace("hold_slack_ns = 0.0598\n", "")),
    dict(figures=FIGURES.replace("0.0598\ncells", "nan?\ncells")),
    dict(log=LOG.replace("ANT-0001", "ANT-9999")),
    dict(drc="No errors found.\n"),
    dict(rpt="LVS Done.\n"),
    dict(lvs=[{"name": ["ctrl_top", "ctrl_top"], "nets": [1, 1]}]),
    dict(lvs=[]),
])
def test_missing_or_unparsed_report_fails(tmp_path, broken):
    rc, _, err = run(write(tmp_path, **broken))
    assert rc != 0
    assert err.startswith("flow: ")
