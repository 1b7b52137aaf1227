#!/usr/bin/env python3
"""The flow bench's figures from flow/run.sh's reports, as name = number.

Usage: figures.py CHECKS_DIR. Reads there:
  figures.txt  flow/report.tcl's timing and size lines (name = number)
  report.log   its log: the antenna check's "Found N pin violations" (ANT-0001) and
               "Found N net violations" (ANT-0002)
  drc.log      flow/magic_drc.tcl's "drc_errors = N" (Magic, drc(full))
  lvs.rpt, lvs.json   netgen's report and its JSON
Prints setup_slack_ns and hold_slack_ns (worst over the slow and fast corners) and each
corner's, drc_errors, lvs_errors, antenna_violations (violating pins), antenna_nets, and the
build's size. lvs_errors counts unmatched devices and nets, and pins that differ, over every
circuit netgen compared, plus the difference in device and net counts of the top cell; it is
at least 1 whenever netgen's final result is not "Circuits match uniquely". Exits non-zero,
printing why, when a report is missing or a line can't be read.
"""
import json
import re
import sys
from pathlib import Path

TIMING = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
          "hold_slack_fast_ns", "setup_slack_ns", "hold_slack_ns")
SIZE = ("cells", "instances", "cell_area_um2", "die_width_um", "die_height_um",
        "die_area_um2", "utilization_pct")


def fail(why):
    sys.exit(f"flow: {why}")


def read(path):
    if not path.is_file():
        fail(f"no report {path}")
    return path.read_text(errors="replace")


def figures(text, names, where):
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                fail(f"{where}: {line.strip()!r} is not a number")
    missing = [n for n in names if n not in found]
    if missing:
        fail(f"{where} lacks {', '.join(missing)}")
    return found


def count(pattern, text, where):
    m = re.findall(pattern, text)
    if len(m) != 1:
        fail(f"{where}: expected one line matching {pattern!r}, found {len(m)}")
    return int(m[0])


def lvs_errors(rpt, data):
    if not isinstance(data, list) or not data:
        fail("lvs.json holds no comparison")
    errors = 0
    for c in data:
        # a circuit's comparison has its devices, nets and unmatched lists; a lone "pins"
        # entry compares one device class's pins
        if set(c) != {"pins"}:
            for key in ("devices", "nets", "badnets", "badelements"):
                if key not in c:
                    fail(f"lvs.json: a comparison lacks {key}")
            errors += len(c["badnets"]) + len(c["badelements"])
        pins = c.get("pins")
        if pins:
            a, b = pins
            errors += sum(1 for x, y in zip(a, b) if x.lower() != y.lower()) + abs(len(a) - len(b))
    top = data[-1]
    for key in ("devices", "nets"):
        if key not in top or len(top[key]) != 2:
            fail(f"lvs.json: the top comparison lacks its {key} counts")
    # devices: [[class, count], ...] for each netlist; nets: one count each
    a, b = (dict((k, n) for k, n in side) for side in top["devices"])
    errors += sum(abs(a.get(k, 0) - b.get(k, 0)) for k in set(a) | set(b))
    errors += abs(top["nets"][0] - top["nets"][1])
    final = re.findall(r"Final result:\s*\n?\s*(.+)", rpt)
    if not final:
        fail("lvs.rpt has no final result")
    if final[-1].strip() != "Circuits match uniquely." and errors == 0:
        errors = 1
    return errors


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py CHECKS_DIR")
    d = Path(sys.argv[1])
    out = figures(read(d / "figures.txt"), TIMING + SIZE, "figures.txt")
    log = read(d / "report.log")
    pins = count(r"ANT-0001\] Found (\d+) pin violations", log, "report.log")
    nets = count(r"ANT-0002\] Found (\d+) net violations", log, "report.log")
    drc = figures(read(d / "drc.log"), ("drc_errors",), "drc.log")["drc_errors"]
    rpt = read(d / "lvs.rpt")
    try:
        data = json.loads(read(d / "lvs.json"))
    except json.JSONDecodeError as e:
        fail(f"lvs.json can't be read: {e}")
    for n in TIMING:
        print(f"{n} = {out[n]:.4f}")
    print(f"drc_errors = {int(drc)}")
    print(f"lvs_errors = {lvs_errors(rpt, data)}")
    print(f"antenna_violations = {pins}")
    print(f"antenna_nets = {nets}")
    for n in SIZE:
        v = out[n]
        print(f"{n} = {int(v) if n in ('cells', 'instances') else v}")


main()
