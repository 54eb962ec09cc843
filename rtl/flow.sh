#!/usr/bin/env bash
# clkgen through the stock OpenROAD flow for ihp-sg13g2 (rtl/flow/), at the rotation that rtl/Makefile
# builds. Prints route_violations, setup_slack_ns and hold_slack_ns (worst of the slow and fast
# corners, OpenSTA on the routed netlist with its extracted wires, one corner's Liberty at a time);
# writes build/clkgen/clkgen_routed.v and clkgen_routed.spice. Work in build/flow/. Exits non-zero
# when a step fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=build/flow
res=$out/results/ihp-sg13g2/clkgen/base
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow.sh: no OpenROAD-flow-scripts at $FLOW_HOME" >&2; exit 1; }
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
fail() { echo "flow.sh: $*" >&2; exit 1; }

mkdir -p build
exec 9>build/.flow.lock
flock 9  # one flow at a time (the flow bench and tests/clkgen/run.sh may start together)
read -r rot1 rot3 < <(make -s -C rtl rot)
make -s -C rtl netlist >/dev/null || fail "make -C rtl netlist failed"
rm -rf "$out"
mkdir -p "$out"
t0=$(date +%s)
(cd "$out" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/rtl/flow/config.mk" \
  WORK_HOME=. NUM_CORES=2 FLOW_ROT1="$rot1" FLOW_ROT3="$rot3" \
  FLOW_MOSLIB="$root/build/clkgen/mos_area.lib") >"$out/flow.log" 2>&1 \
  || { tail -20 "$out/flow.log" >&2; fail "the flow failed (build/flow/flow.log)"; }
echo "flow: $(($(date +%s) - t0)) s on 2 cores, ROT1 $rot1, ROT3 $rot3"
for f in 1_2_yosys.v 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$res/$f" ] || fail "no $f"
done

# routed netlist with its wire capacitance, for the transients
python3 rtl/v2spice.py "$res/6_final.v" "$kit" "$out/clkgen_routed.spice" "$res/6_final.spef" \
  >"$out/mos_routed.txt" || fail "v2spice failed on the routed netlist"
python3 rtl/v2spice.py "$res/1_2_yosys.v" "$kit" "$out/synth.spice" >"$out/mos_synth.txt" \
  || fail "v2spice failed on the flow's synthesis"
count() { sed -n "s/^clkgen: \([0-9]*\) cells, mos = \([0-9]*\)$/\\$2/p" "$1"; }
for f in build/clkgen/mos.txt "$out/mos_synth.txt" "$out/mos_routed.txt"; do
  [ -n "$(count "$f" 2)" ] || fail "no MOS count in $f"
done
echo "mos: mapped $(count build/clkgen/mos.txt 2), flow's synthesis $(count "$out/mos_synth.txt" 2)," \
  "routed $(count "$out/mos_routed.txt" 2) ($(count "$out/mos_synth.txt" 1) and" \
  "$(count "$out/mos_routed.txt" 1) cells with devices)"

# detailed-route DRC of the final layout
ODB=$res/6_final.odb RPT=$out/drc.rpt openroad -no_init -threads 2 -exit rtl/flow/drc.tcl \
  >"$out/drc.log" 2>&1 || fail "check_drc failed (build/flow/drc.log)"
drc=$(sed -n 's/^drc_markers \([0-9][0-9]*\)$/\1/p' "$out/drc.log")
[ -n "$drc" ] || fail "no DRC count in build/flow/drc.log"

# OpenSTA at each corner
setup="" hold=""
for c in slow_1p08V_125C fast_1p32V_m40C; do
  log=$out/sta_$c.log
  LIB=$libs/sg13g2_stdcell_$c.lib NETLIST=$res/6_final.v SPEF=$res/6_final.spef \
    SDC=rtl/flow/clkgen.sdc sta -no_init -exit rtl/flow/sta.tcl >"$log" 2>&1 \
    || fail "sta failed at $c (build/flow/sta_$c.log)"
  ! grep -q '^\(Warning\|Error\)' "$log" || { grep '^\(Warning\|Error\)' "$log" >&2; fail "sta at $c"; }
  s=$(sed -n 's/^worst slack max \(-\?[0-9.]*\)$/\1/p' "$log")
  h=$(sed -n 's/^worst slack min \(-\?[0-9.]*\)$/\1/p' "$log")
  [ -n "$s" ] && [ -n "$h" ] || fail "no slack in build/flow/sta_$c.log"
  echo "$c: setup $s ns, hold $h ns"
  setup=$(printf '%s\n' $setup "$s" | sort -g | head -1)
  hold=$(printf '%s\n' $hold "$h" | sort -g | head -1)
done

cp "$res/6_final.v" "$out/clkgen_routed.v"
mv -f "$out/clkgen_routed.spice" "$out/clkgen_routed.v" build/clkgen/
echo "route_violations = $drc"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
