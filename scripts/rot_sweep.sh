#!/usr/bin/env bash
# The 3fLO-mode up rotation ROT3, chosen from all eight (design review DR14): one notch3 run at tt
# for each rotation, each in its own copy of the project (the rotation is built into the clock
# generator's netlist). Prints each run's rej_db, loop gain and phase and 5fLO spur; the runs go to
# build/rot3/N/. Outside CI (make rot3_sweep); JOBS runs at once (default 8).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${JOBS:-8}
rot1=$(make -s -C "$root/rtl" rot | cut -d' ' -f1)
out=$root/build/rot3
mkdir -p "$out"
run_one() {
  local n=$1 dir=$out/$1
  rm -rf "$dir" && mkdir -p "$dir"
  rsync -a --exclude build --exclude .git "$root/" "$dir/src/"
  make -s -C "$dir/src/rtl" netlist ROT1="$rot1" ROT3="$n" >"$dir/netlist.log" 2>&1
  (cd "$dir/src" && signoff sim signoff/rodeo.toml notch3 --corner tt --samples 0 --out "$dir/sim") >"$dir/sim.log" 2>&1 || true
  echo "ROT3=$n: $(head -1 "$dir/sim.log")"
}
export -f run_one
export out root rot1
seq 0 7 | xargs -P "$jobs" -I{} bash -c 'run_one {}'
