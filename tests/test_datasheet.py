"""Tests of tools/datasheet.py on a scratch copy of the last signoff run's folders.

The run folders are build/signoff/caimux and build/signoff/txmux (`make test` writes them before
it runs these tests), or those under $CAIMUX_SIGNOFF_DIR. Only the files the generator reads are
copied; the flow bench's log is removed or faked in the copy, never in the run.
"""
import csv
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

RUN = Path(os.environ.get("CAIMUX_SIGNOFF_DIR", ROOT / "build" / "signoff"))
KEEP = {"values.csv", "table.md", "command.log", "cells.spice"}
FLOW = {"setup_slack_ns": 0.512, "hold_slack_ns": 0.081, "drc_errors": 0, "lvs_errors": 0,
        "antenna_violations": 0, "cells": 1708, "cell_area_um2": 15000.5,
        "die_area_um2": 40000, "utilization_pct": 37.5}
ROWS = {"flow_setup": ("setup_slack_ns", "ns"), "flow_hold": ("hold_slack_ns", "ns"),
        "flow_drc": ("drc_errors", "errors"), "flow_lvs": ("lvs_errors", "errors"),
        "flow_antenna": ("antenna_violations", "violations")}


@pytest.fixture
def run(tmp_path):
    """A copy of the run's spec folders and reports, without the flow bench's log, and a copy
    of docs/datasheet.md."""
    for name in ("caimux", "txmux"):
        src = RUN / name
        if not (src / "report.json").is_file():
            pytest.fail(f"no signoff run folder at {src} (run `make test`, or set "
                        "CAIMUX_SIGNOFF_DIR to a folder holding caimux/ and txmux/)")
        (tmp_path / name).mkdir()
        shutil.copy(src / "report.json", tmp_path / name / "report.json")
        shutil.copytree(src / "spec", tmp_path / name / "spec",
                        ignore=lambda d, names: [n for n in names if n not in KEEP
                                                 and not (Path(d) / n).is_dir()])
    shutil.rmtree(tmp_path / "caimux" / "spec" / "flow", ignore_errors=True)
    sheet = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "docs" / "datasheet.md", sheet)
    return tmp_path


def generate(run, capsys):
    rc = datasheet.main(["CI run of commit test", str(run / "caimux"), str(run / "txmux"),
                         "--file", str(run / "datasheet.md")])
    return rc, capsys.readouterr().err


def fake_flow(run, figures, lines=None):
    """A flow log, its rows in values.csv (in place of the run's) and their verdicts."""
    log = run / "caimux" / "spec" / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("flow: a fake log for the datasheet's test\n"
                   + "".join(lines if lines is not None else
                             [f"{k} = {v}\n" for k, v in figures.items()]))
    values = run / "caimux" / "spec" / "values.csv"
    rows = [r for r in csv.DictReader(open(values)) if r["row"] not in ROWS]
    rows += [dict(row=r, where="tt", value=str(figures[k]), unit=u, netlist="schematic")
             for r, (k, u) in ROWS.items()]
    with open(values, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=["row", "where", "value", "unit", "netlist"])
        w.writeheader()
        w.writerows(rows)
    report = run / "caimux" / "report.json"
    rep = json.loads(report.read_text())
    for item in rep["checks"]["spec"]["items"]:
        if item["name"] in ROWS:
            item["status"] = "pass"
            item.pop("pending", None)
    report.write_text(json.dumps(rep))


def test_no_flow_log_fails_and_leaves_the_datasheet(run, capsys):
    before = (run / "datasheet.md").read_text()
    rc, err = generate(run, capsys)
    assert rc == 1
    assert "flow" in err and "command.log" in err
    assert (run / "datasheet.md").read_text() == before


@pytest.mark.parametrize("key", ["hold_slack_ns", "lvs_errors", "utilization_pct"])
def test_flow_log_without_a_key_fails(run, capsys, key):
    fake_flow(run, FLOW, [f"{k} = {v}\n" for k, v in FLOW.items() if k != key])
    rc, err = generate(run, capsys)
    assert rc == 1
    assert f"no line '{key} = number'" in err


@pytest.mark.parametrize("text", ["nan", "inf", "-", "0.5ns"])
def test_flow_figure_that_is_no_number_fails(run, capsys, text):
    fake_flow(run, FLOW, [f"{k} = {text if k == 'setup_slack_ns' else v}\n"
                          for k, v in FLOW.items()])
    rc, err = generate(run, capsys)
    assert rc == 1
    assert "setup_slack_ns" in err


def test_fake_flow_log_fills_the_tables(run, capsys):
    before = (run / "datasheet.md").read_text()
    fake_flow(run, FLOW)
    rc, err = generate(run, capsys)
    assert rc == 0, err
    text = (run / "datasheet.md").read_text()
    a, b = text.index(datasheet.BEGIN), text.index(datasheet.END)
    block = text[a:b]
    assert text[:a] == before[:before.index(datasheet.BEGIN)]
    assert text[b:] == before[before.index(datasheet.END):]
    assert "tools/datasheet.py from the CI run of commit test" in block
    for line in ("| worst setup slack, slow and fast corners | 0.512 | ns | >= 0 | flow_setup |",
                 "| worst hold slack, slow and fast corners | 0.081 | ns | >= 0 | flow_hold |",
                 "| antenna violations | 0 | violations | <= 0 | flow_antenna |",
                 "| standard cells | 1708 | cells | - | - |",
                 "| cell area | 15000.5 | um2 | - | - |",
                 "| utilisation (cell area over core area) | 37.5 | % | - | - |"):
        assert line in block
    # every row of the locked limits file has its line, and the electrical table its corners
    lim = datasheet.tomllib.loads((ROOT / "signoff" / "caimux.limits.toml").read_text())
    for s in lim["spec"]:
        assert f"| {s['name']} |" in block, s["name"]
    assert "| parameter | row | limit | tt | ss_hot | ss_cold | ff_cold |" in block


def test_flow_log_against_its_rows_fails(run, capsys):
    fake_flow(run, FLOW)
    log = run / "caimux" / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("setup_slack_ns = 0.512", "setup_slack_ns = 0.256"))
    rc, err = generate(run, capsys)
    assert rc == 1
    assert "flow_setup" in err


def test_row_without_its_figure_fails(run, capsys):
    fake_flow(run, FLOW)
    values = run / "caimux" / "spec" / "values.csv"
    lines = values.read_text().splitlines(keepends=True)
    values.write_text("".join(x for x in lines if not x.startswith("model_vopen,ss_cold,")))
    rc, err = generate(run, capsys)
    assert rc == 1
    assert "model_vopen" in err and "ss_cold" in err


def test_report_judging_otherwise_fails(run, capsys):
    fake_flow(run, FLOW)
    report = run / "caimux" / "report.json"
    rep = json.loads(report.read_text())
    for item in rep["checks"]["spec"]["items"]:
        if item["name"] == "deemph_zero":
            item["status"] = "fail"
    report.write_text(json.dumps(rep))
    rc, err = generate(run, capsys)
    assert rc == 1
    assert "deemph_zero" in err


@pytest.mark.parametrize("key", ["tcode_m40c", "zout_105c_code_at_m40c_nosink_ohm"])
def test_termcal_log_without_a_reading_fails(run, capsys, key):
    """The table of termination across temperature takes termcal's readings at every corner:
    a corner's log without one of them fails the generator and leaves the datasheet."""
    fake_flow(run, FLOW)
    before = (run / "datasheet.md").read_text()
    log = run / "caimux" / "spec" / "termcal" / "ss_hot" / "command.log"
    log.write_text("".join(ln for ln in log.read_text().splitlines(keepends=True)
                           if not ln.startswith(f"{key} =")))
    rc, err = generate(run, capsys)
    assert rc == 1
    assert f"no line '{key} = number'" in err
    assert (run / "datasheet.md").read_text() == before
