#!/bin/bash
# Run one block bench at one corner: benches/blocks/run.sh DECK.sp CORNER
set -euo pipefail
deck=$1; corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
name=$(basename "$deck" .sp)
dir=$root/build/blocks/$name/$corner
mkdir -p "$dir"
# header.spice, which the deck includes: the corner's models
python3 "$root/benches/blocks/header.py" "$corner" > "$dir/header.spice"
# the kit's ngspice start-up file (ngbehavior=hsa, as signoff's deck runs take it)
python3 -c "import sys; sys.path.insert(0, '$root/benches/blocks'); import header; header.spiceinit('$dir')"
# KIT/ is the kit under PDK_ROOT (sky130A), ROOT/ the project
sed -e "s#KIT/#${PDK_ROOT:?PDK_ROOT is not set}/sky130A/#g" -e "s#ROOT/#$root/#g" "$deck" > "$dir/deck.sp"
cd "$dir"
ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; echo "ngspice failed: $dir/run.log" >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log | grep -v -E '^(trig|targ)' || true
