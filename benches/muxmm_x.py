#!/usr/bin/env python3
"""The final muxes over mismatch at ss, 1.71 V, 105 C with res and cap low (bench muxmm_x)."""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402

# the crossing: process ss, 1.71 V, 105 C, res and cap low
CROSSING = {"process": "ss", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low"}
FIGURES = ("vmin_mv", "vmax_mv", "vmin_slot", "vmin_mux", "vmin_pre_mv", "vmin_main_mv",
           "vmin_post_mv", "tck_ps", "tcq_a_ps", "tcq_b_ps", "tcq_main_a_ps", "tcq_main_b_ps",
           "tcq_post_a_ps", "tcq_post_b_ps")


def crossed_header(text, x=CROSSING):
    """The header with process, supply, temperature and res/cap set to the crossing x; every
    other line as given. Each line it changes must be there exactly once (ValueError)."""
    p, rc = x["process"], f"res_{x['res']}__cap_{x['cap']}"
    rules = [
        (r"^\.include \S*/continuous/parameters_fet_\w+\.spice$",
         lambda m: re.sub(r"parameters_fet_\w+", f"parameters_fet_{p}", m)),
        (r"^\.include \S*/continuous/parameters_res_\w+\.spice$",
         lambda m: re.sub(r"parameters_res_\w+", f"parameters_res_{x['res']}", m)),
        (r"^\.include \S*/continuous/parameters_cap_\w+\.spice$",
         lambda m: re.sub(r"parameters_cap_\w+", f"parameters_cap_{x['cap']}", m)),
        (r"^\.include \S*/corners/\w+\.spice$",
         lambda m: re.sub(r"corners/\w+\.spice", f"corners/{p}.spice", m)),
        (r"^\.include \S*/corners/\w+/specialized_cells\.spice$",
         lambda m: re.sub(r"corners/\w+/", f"corners/{p}/", m)),
        (r"^\.include \S*/rescap/res_[a-z]+__cap_[a-z]+\.spice$",
         lambda m: re.sub(r"res_[a-z]+__cap_[a-z]+", rc, m)),
        (r"^\.include \S*/rescap/res_[a-z]+__cap_[a-z]+__lin\.spice$",
         lambda m: re.sub(r"res_[a-z]+__cap_[a-z]+", rc, m)),
        (r"^\.temp\s+\S+$", lambda m: f".temp {x['temp']}"),
        (r"^\.param\s+vdd\s*=\s*\S+$", lambda m: f".param vdd={x['vdd']}"),
    ]
    lines = text.splitlines()
    for pat, sub in rules:
        hits = [i for i, ln in enumerate(lines) if re.match(pat, ln.strip())]
        if len(hits) != 1:
            raise ValueError(f"header line /{pat}/ found {len(hits)} times, not once")
        lines[hits[0]] = sub(lines[hits[0]].strip())
    for ln in lines:
        if ln.startswith(".include") and not Path(ln.split(None, 1)[1]).is_file():
            raise ValueError(f"the crossed header names a missing file: {ln}")
    return "\n".join(lines) + "\n"


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        sys.exit(f"muxmm_x: {e} is not set (signoff runs this bench)")
    try:
        (work / "header_x.spice").write_text(crossed_header(header))
        deck = (ROOT / "benches" / "muxmm.sp").read_text().splitlines()
        text = "\n".join([deck[0] + " (crossed: ss, 1.71 V, 105 C, res and cap low)",
                          f".include {work / 'header_x.spice'}", f".include {netlist}"]
                         + deck[1:]) + "\n"
        cpu, log = model.run_ngspice(work, "muxmm_x", text)
        got = {}
        for name in FIGURES:
            m = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
            if len(m) != 1 or not math.isfinite(float(m[0])):
                raise ValueError(f"figure {name} printed {len(m)} times ({m})")
            got[name] = m[0]
    except Exception as e:  # any failure is the bench's: no figure
        sys.exit(f"muxmm_x: {e}")
    print("# muxmm at ss, 1.71 V, 105 C, res and cap low; txmux from $SIGNOFF_NETLIST; "
          "mismatch and seed as signoff's header gives them")
    for k, v in got.items():
        print(f"{k} = {v}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
