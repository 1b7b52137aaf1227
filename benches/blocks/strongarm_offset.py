#!/usr/bin/env python3
"""strongarm offset over the kit's mismatch: 50 samples with fixed seeds."""
import os
import re
import statistics
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import header as hdr  # noqa: E402

STEPS = 14          # search steps: +-16 mV in 14 halvings, 2 uV resolution
SPAN = 16e-3

BODY = """* strongarm offset sample (benches/blocks/strongarm_offset.py)
.include header_mm.spice
.include {root}/lane/strongarm.sp
.option num_threads=1 reltol=1e-5 vntol=1e-8 abstol=1e-15
Vdd vdd 0 {{vdd}}
* rising cmp_clk at 20 ns; the decision is read 30 ns later
Vclk clk 0 PULSE(0 {{vdd}} 20n 0.2n 0.2n 39.8n 80n)
Vcm cm 0 {{vdd-0.45}}
Vd inp cm 0
* inn at cm, inp at cm + dv: the common mode moves by dv/2 (a few mV at most)
Vn inn cm 0
Vsw swap 0 0
X1 inp inn clk swap q qb vdd 0 strongarm
Cq q 0 20f
Cqb qb 0 20f
.end
"""

# One sample: the seed set by both `set rndseed` and `setseed` (rndseed alone, set after ngspice
# has started, left the kit's AGAUSS draws different from run to run, ngspice-45), then a
# binary search of the trip point dv, straight and swapped (the decision inverted), as ctrl does.
RUN = """* strongarm offset: seed {seed}
.control
set num_threads=1
set rndseed={seed}
setseed {seed}
source body.sp
foreach sw 0 1
  if $sw = 0
    alter Vsw dc = 0
  else
    alter Vsw dc = {{vdd}}
  end
  let lo = -{span}
  let hi = {span}
  set slo = "$&lo"
  set shi = "$&hi"
  let n = 0
  set sn = "0"
  while $sn < {steps}
    let mid = ($slo + $shi)/2
    set smid = "$&mid"
    alter Vd dc = $smid
    tran 0.05n 50n 0 0.2n
    let last = length(v(q)) - 1
    let qv = v(q)[last]
    let vh = v(vdd)[0]/2
    let d = 0
    if qv > vh
      let d = 1
    end
    if $sw = 1
      let d = 1 - d
    end
    if d = 1
      set shi = "$smid"
    else
      set slo = "$smid"
    end
    let nn = $sn + 1
    set sn = "$&nn"
    destroy all
  end
  let tr = ($slo + $shi)/2
  echo "trip_sw$sw = $&tr"
end
.endc
.end
"""


def main():
    # strongarm_offset.py [CORNER] [SAMPLES], defaults tt and 50
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 50
    run = os.path.join(ROOT, "build", "blocks", "strongarm_offset", corner)
    os.makedirs(run, exist_ok=True)
    head = hdr.header(corner).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if ".param MC_MM_SWITCH=1" not in head:
        sys.exit("strongarm_offset: the header has no mismatch switch to set")
    vdd = re.search(r"\.param vdd=([0-9.]+)", head).group(1)
    with open(os.path.join(run, "header_mm.spice"), "w") as f:
        f.write(head)
    with open(os.path.join(run, "body.sp"), "w") as f:
        f.write(BODY.format(root=ROOT))

    def sample(seed):
        deck = os.path.join(run, f"seed{seed}.sp")
        with open(deck, "w") as f:
            f.write(RUN.format(seed=seed, span=SPAN, steps=STEPS).replace("{vdd}", vdd))
        p = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True)
        log = p.stdout + p.stderr
        with open(os.path.join(run, f"seed{seed}.log"), "w") as f:
            f.write(log)
        if p.returncode != 0 or re.search(r"^Error|singular|Timestep too small", log, re.M | re.I):
            sys.exit(f"strongarm_offset: ngspice failed for seed {seed} (see {run}/seed{seed}.log)")
        got = dict(re.findall(r"^trip_sw([01]) = (\S+)", log, re.M))
        if set(got) != {"0", "1"}:
            sys.exit(f"strongarm_offset: seed {seed} printed no trip point ({run}/seed{seed}.log)")
        ts, tw = float(got["0"]), float(got["1"])
        for t in (ts, tw):
            if abs(t) > SPAN * 0.999:
                sys.exit(f"strongarm_offset: seed {seed}: the search hit its end ({t * 1e3:.3f} mV)")
        return ts, tw

    res = [sample(s) for s in range(1, n + 1)]
    # seed 1 again: a repeated seed must repeat, and the samples must differ
    again = sample(1)
    step = 2 * SPAN / 2 ** STEPS
    if abs(again[0] - res[0][0]) > step or abs(again[1] - res[0][1]) > step:
        sys.exit("strongarm_offset: seed 1 gave different trip points on two runs (seeding failed)")
    ts = [r[0] for r in res]
    rm = [(r[0] + r[1]) / 2 for r in res]
    if len(set(round(t / step) for t in ts)) < max(2, n // 2):
        sys.exit("strongarm_offset: the samples do not differ (mismatch not applied)")
    print(f"samples = {n}")
    for name, v in (("trip", ts), ("res", rm)):
        m, sd = statistics.mean(v), statistics.stdev(v)
        print(f"{name}_mean_mv = {m * 1e3:.4f}")
        print(f"{name}_sigma_mv = {sd * 1e3:.4f}")
        print(f"{name}_3sigma_mv = {3 * sd * 1e3:.4f}")
        print(f"{name}_worst_mv = {(abs(m) + 3 * sd) * 1e3:.4f}")
        print(f"{name}_max_abs_mv = {max(abs(x) for x in v) * 1e3:.4f}")
    with open(os.path.join(run, "samples.txt"), "w") as f:
        f.write("# seed trip_straight_mV trip_swapped_mV\n")
        for s, (a, b) in enumerate(res, 1):
            f.write(f"{s} {a * 1e3:.4f} {b * 1e3:.4f}\n")


if __name__ == "__main__":
    main()
