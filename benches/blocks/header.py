#!/usr/bin/env python3
"""Write the SKY130 model header of one corner for a block bench."""
import os
import sys

CORNERS = {
    "tt": ("tt", 1.80, 27, "typical", "typical"),
    "ss_hot": ("ss", 1.71, 105, "high", "high"),
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}
# The crossings that the specification's ranges allow (issue "Crossed corners"), run once
# outside CI by `make crossed`: fast and hot at the low supply, slow and cold at the high
# supply, and the passives against the transistors (slow transistors with res and cap low,
# fast transistors with res and cap high). The signoff corners stay the four above.
CROSSED = {
    "x_ff_hot_lowv": ("ff", 1.71, 105, "typical", "typical"),
    "x_ss_cold_highv": ("ss", 1.89, -40, "typical", "typical"),
    "x_ss_rclow": ("ss", 1.71, 105, "low", "low"),
    "x_ff_rchigh": ("ff", 1.89, -40, "high", "high"),
}
ALL = {**CORNERS, **CROSSED}
FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
         "models_resistors", "models_capacitors")


def kit():
    """sky130A under $PDK_ROOT: no fixed path, and a clear stop without it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("header.py: PDK_ROOT is not set (the SKY130 kit sky130A lies under it)")
    pdk = os.path.join(root, "sky130A")
    if not os.path.isdir(os.path.join(pdk, "libs.tech", "combined")):
        sys.exit(f"header.py: no sky130A models under PDK_ROOT={root}")
    return pdk


def spiceinit(work):
    """Put the kit's ngspice start-up file in a run folder as .spiceinit: ngbehavior=hsa (the
    kit's BSIM compatibility mode, which signoff's own deck runs take) and nomodcheck. A script
    that starts ngspice in a folder without it simulates the kit in another mode."""
    src = os.path.join(kit(), "libs.tech", "ngspice", "spinit")
    if not os.path.isfile(src):
        sys.exit(f"header.py: the kit has no ngspice spinit at {src}")
    with open(src) as f, open(os.path.join(str(work), ".spiceinit"), "w") as g:
        g.write(f.read())


def compat_ok(log):
    """True when an ngspice log shows the kit's compatibility mode in force."""
    return "Compatibility modes selected: hs a" in log


def header(corner, pdk=None):
    pdk = pdk or kit()
    proc, vdd, temp, res, cap = ALL[corner]
    c = f"{pdk}/libs.tech/combined"
    short = {"typical": "nom"}
    lines = [f"* {corner} (benches/blocks/header.py)",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {c}/continuous/parameters_fet_{proc}.spice",
             f".include {c}/continuous/parameters_res_{short.get(res, res)}.spice",
             f".include {c}/continuous/parameters_cap_{short.get(cap, cap)}.spice"]
    lines += [f".include {c}/continuous/{f}.spice" for f in FILES]
    lines += [f".include {c}/corners/{proc}.spice",
              f".include {c}/corners/{proc}/specialized_cells.spice",
              f".include {c}/rescap/res_{res}__cap_{cap}.spice",
              f".include {c}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ALL:
        sys.exit("usage: header.py " + "|".join(ALL))
    sys.stdout.write(header(sys.argv[1]))
