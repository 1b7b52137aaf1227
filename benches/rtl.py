#!/usr/bin/env python3
"""rtl bench: ctrl_top on Icarus through cocotb, its loops closed around model/loops.py's plant."""
import ast
import csv
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loops  # noqa: E402

SCENARIOS = ROOT / "benches" / "rtl" / "test_scenarios.py"


def scenario_names():
    """The scenarios the module defines (functions under @cocotb.test()), in file order."""
    tree = ast.parse(SCENARIOS.read_text())
    return [f.name for f in tree.body if isinstance(f, ast.AsyncFunctionDef)
            and any("cocotb.test" in ast.unparse(d) for d in f.decorator_list)]


def plot_trace(csv_path, png_path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [r for r in csv.DictReader(open(csv_path)) if r["state"] != "RESET"]
    t0 = float(rows[0]["t_ns"])
    t = [(float(r["t_ns"]) - t0) / 1000.0 for r in rows]
    fig, axes = plt.subplots(3, 1, figsize=(7, 5.6), sharex=True,
                             gridspec_kw=dict(height_ratios=[1, 1.3, 1.3]))
    a1, a2, a3 = axes
    a1.step(t, [int(r["tcode"]) for r in rows], where="post", color="C0")
    a1.set_ylabel("tcode")
    a2.step(t, [int(r["dcc_code"]) for r in rows], where="post", color="C1")
    a2.set_ylabel("dcc_code")
    a3.plot(t, [float(r["det_mv"]) for r in rows], color="C2", lw=1, label="dcc_rc output")
    cmp = [(ti, float(r["det_mv"]), r["dcc_hi"]) for ti, r in zip(t, rows)
           if r["cmp"] == "1" and r["state"] == "DCC"]
    for dec, mk, lab in (("1", "v", "dcc_hi = 1"), ("0", "^", "dcc_hi = 0")):
        pts = [(ti, v) for ti, v, d in cmp if d == dec]
        if pts:
            a3.plot(*zip(*pts), mk, ms=4, color="k", ls="none", label=lab)
    a3.axhline(0, color="0.5", lw=0.8)
    a3.set_ylabel("detector (mV)")
    a3.legend(fontsize=7, loc="lower right")
    sw = [int(r["swap"]) for r in rows]
    for ax in axes:
        for i in range(len(rows) - 1):
            if sw[i]:
                ax.axvspan(t[i], t[i + 1], color="0.92", lw=0)
        ax.grid(alpha=0.3)
    a3.set_xlabel("time from go (us); shaded: swap = 1")
    a1.set_title(title or "ctrl_top training on the nominal plant, 45 % input clock\n"
                 "rtl bench (RTL on Icarus, plant model/loops.py), no transistor corner",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png_path, dpi=80)
    plt.close(fig)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    work.mkdir(parents=True, exist_ok=True)
    for old in ("scenarios.jsonl", "train_trace_nominal.csv", "train_trace.png"):
        (work / old).unlink(missing_ok=True)
    try:
        runner = loops.build(work)
        results = loops.run_tests(runner, work, "test_scenarios",
                                  env={"CAIMUX_RTL_WORK": str(work)})
    except loops.RTLError as e:
        sys.stderr.write(f"rtl bench: {e}\n")
        return 2
    names = scenario_names()
    got = {n: (ok, msg) for n, ok, msg in results}
    missing = [n for n in names if n not in got]
    if missing:
        sys.stderr.write(f"rtl bench: the simulation ended before {missing}; see "
                         f"{work / 'test_scenarios.log'}\n")
        return 2
    notes = {}
    if (work / "scenarios.jsonl").is_file():
        for line in (work / "scenarios.jsonl").read_text().splitlines():
            d = json.loads(line)
            notes[d["name"]] = d
    failures = 0
    for n in names:
        ok, msg = got[n]
        failures += not ok
        text = notes.get(n, {}).get("text", "")
        print(f"{n:28s} {'pass' if ok else 'FAIL'}  {text}" + ("" if ok else f"  [{msg}]"))
    print(f"tests = {len(names)}")
    print(f"failures = {failures}")
    nom = notes.get("train_nominal_45", {})
    if "training_us" in nom:
        print(f"training_us = {nom['training_us']:.3f}")
    trace = work / "train_trace_nominal.csv"
    if trace.is_file():
        plot_trace(trace, work / "train_trace.png")
        print(f"# trace: {trace}, plot: {work / 'train_trace.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
