#!/usr/bin/env bash
# Command benches of the clock generator (Icarus, kit Verilog models, zero delay).
#   tests/clkgen/run.sh [all]   both figures below
#   tests/clkgen/run.sh fails   self-checking bench against the reference model, RTL, gate-level
#                               netlist and routed netlist: prints fails = N (sum of all)
#   tests/clkgen/run.sh reset_x reset test, RTL, gate level and routed: prints reset_x = N
#   tests/clkgen/run.sh dr5     DR5 sweep of the mode and rst_n release edges on the gate-level
#                               netlist, 10 ps steps, at 500 and 400 MHz: prints dr5_fails = N
# The rotation is the one rtl/Makefile builds (ROT1/ROT3 from the environment or its defaults);
# the netlists are (re)built first (the routed one by rtl/flow.sh, about 1.5 min). Exits non-zero
# when a build or a simulation fails.
set -euo pipefail
what=${1:-all}
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-$root/build/clkgen/sim}
mkdir -p "$work"
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
read -r rot1 rot3 < <(make -s -C rtl rot)
export ROT1=$rot1 ROT3=$rot3

make -s -C rtl netlist >"$work/netlist.log" 2>&1 || { cat "$work/netlist.log" >&2; exit 1; }
if [ "$what" != dr5 ]; then
  make -s -C rtl routed >"$work/routed.log" 2>&1 || { cat "$work/routed.log" >&2; exit 1; }
fi
grep -o 'mos = [0-9]*' build/clkgen/mos.txt
echo "rotation: ROT1 = $rot1, ROT3 = $rot3" | sed 's/ = /=/g'

compile() {  # compile NAME [extra args]: the bench on the RTL or the netlist
  local name=$1; shift
  iverilog -g2012 -DROT1="$rot1" -DROT3="$rot3" "$@" -o "$work/$name.vvp" \
    tests/clkgen/tb_clkgen.sv tests/clkgen/clkgen_ref.sv \
    "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v" >"$work/$name.comp.log" 2>&1 \
    || { grep -v 'sorry: ifnone' "$work/$name.comp.log" >&2; exit 1; }
}
run() {  # run NAME FIGURE TAG [plusargs]: log in NAME.TAG.log; returns the figure's value
  local name=$1 fig=$2 log="$work/$1.$3.log"; shift 3
  vvp -n "$work/$name.vvp" "$@" >"$log" 2>&1 || { cat "$log" >&2; exit 1; }
  local v
  v=$(sed -n "s/^$fig = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -1)
  [ -n "$v" ] || { echo "run.sh: $name printed no $fig" >&2; cat "$log" >&2; exit 1; }
  echo "$v"
}

compile rtl rtl/clkgen.sv
compile gate -DGATE build/clkgen/clkgen.v
[ "$what" = dr5 ] || compile routed -DGATE build/clkgen/clkgen_routed.v

if [ "$what" = all ] || [ "$what" = fails ]; then
  a=$(run rtl fails fails500 +test=fails +seed=1)
  c=$(run rtl fails fails400 +test=fails +seed=7 +period_ps=2500)
  b=$(run gate fails fails500 +test=fails +seed=1)
  d=$(run routed fails fails500 +test=fails +seed=1)
  for f in rtl.fails500 rtl.fails400 gate.fails500 routed.fails500; do
    echo "$f: $(grep -h '^clkgen bench' "$work/$f.log" | sed 's/^clkgen bench: //; s/ = /=/g')"
  done
  echo "fails_rtl = $((a + c))"
  echo "fails_gate = $b"
  echo "fails_routed = $d"
  echo "fails = $((a + b + c + d))"
fi
if [ "$what" = all ] || [ "$what" = reset_x ]; then
  a=$(run rtl reset_x reset_x +test=reset_x)
  b=$(run gate reset_x reset_x +test=reset_x)
  d=$(run routed reset_x reset_x +test=reset_x)
  echo "reset_x_rtl = $a"
  echo "reset_x_gate = $b"
  echo "reset_x_routed = $d"
  echo "reset_x = $((a + b + d))"
fi
if [ "$what" = dr5 ]; then
  a=$(run gate dr5_fails dr5_500 +test=sweep +period_ps=2000)
  b=$(run gate dr5_fails dr5_400 +test=sweep +period_ps=2500)
  grep -hv '^dr5_fails\|finish' "$work/gate.dr5_500.log" "$work/gate.dr5_400.log"
  echo "dr5_fails = $((a + b))"
fi
