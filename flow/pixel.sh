#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
RESULTS=$WORK/results/ihp-sg13g2/pixel/base
LOGS=$WORK/logs/ihp-sg13g2/pixel/base

fail() { echo "flow: $*" >&2; exit 1; }

# TOOLS
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME holds no OpenROAD-flow-scripts"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
LIBS=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A liberty=([slow]=$LIBS/sg13g2_stdcell_slow_1p08V_125C.lib
                    [fast]=$LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib)
for corner in slow fast; do
  [[ -f ${liberty[$corner]} ]] || fail "no $corner Liberty of sg13g2_stdcell"
done

# FLOW
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
# The top make's flags and variables stay out of the flow's make.
# The flow's lvs target fails as installed, so it is left out.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
     make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
     finish >"$WORK/flow.log" 2>&1; then
  tail -n 20 "$WORK/flow.log" >&2
  fail "the flow stopped; its log is build/flow/flow.log"
fi

# ROUTING VIOLATIONS
# detailed_route logs the count after each iteration; the last one stands, and the
# report of what remains must agree with it.
route_log=$LOGS/5_2_route.log
route_report=$WORK/reports/ihp-sg13g2/pixel/base/5_route_drc.rpt
[[ -f $route_log && -f $route_report ]] || fail "no detailed-route log or report"
violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in the detailed-route log"
listed=$(grep -c "violation type:" "$route_report" || true)
[[ $listed == "$violations" ]] || fail "the log counts $violations violations, the report lists $listed"

# TIMING
# one corner a session
for corner in slow fast; do
  log=$WORK/timing_$corner.log
  if ! LIBERTY=${liberty[$corner]} RESULTS=$RESULTS openroad -no_init -no_splash -threads 2 -exit \
       "$ROOT/flow/timing.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at the $corner corner stopped"
  fi
  setup=$(sed -nE 's/^setup = (-?[0-9.]+)$/\1/p' "$log")
  hold=$(sed -nE 's/^hold = (-?[0-9.]+)$/\1/p' "$log")
  [[ -n $setup && -n $hold ]] || fail "no slack in the $corner timing log"
  printf -v "slack_$corner" '%s' "$(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }')"
done

# AREA
# standard cells without fill, against the tile's logic budget
log=$WORK/area.log
if ! RESULTS=$RESULTS openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/area.tcl" >"$log" 2>&1; then
  tail -n 20 "$log" >&2
  fail "the area report stopped"
fi
figure() { sed -nE "s/^$1 = ([0-9.]+)$/\1/p" "$log"; }
cell_area=$(figure cell_area)
die_area=$(figure die_area)
[[ -n $cell_area && -n $die_area ]] || fail "no area in the area log"

echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "cell_area_um2 = $cell_area"
echo "die_area_um2 = $die_area"
echo "flops = $(figure flops)"
echo "flop_area_um2 = $(figure flop_area)"
echo "clock_tree_area_um2 = $(figure clock_tree_area)"
echo "logic_budget_um2 = 2500"
