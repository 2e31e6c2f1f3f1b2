#!/usr/bin/env bash
# Wake-up sequencer through the stock OpenROAD flow, timed at slow and fast
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
export PDK_ROOT
cell_libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base

rm -rf "$work"
mkdir -p "$work"

# Stock flow
# Make runs inside the work folder so that stray files land there too.
if ! (cd "$work" && /usr/bin/time -f "%e %U %S" -o "$work/flow.time" \
      make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" FLOW_HOME="$FLOW_HOME") > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
read -r wall user system < "$work/flow.time"
echo "flow: wall $wall s, CPU $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s" >&2

# Detailed routing result
# The last DRT-0199 line is the count after the final routing pass.
route_log=$logs/5_2_route.log
grep -q "DRT-0198\] Complete detail routing" "$route_log" || {
  echo "flow: detailed routing did not complete in $route_log" >&2
  exit 1
}
route_violations=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -n 1)
if [[ -z $route_violations ]]; then
  echo "flow: no violation count in $route_log" >&2
  exit 1
fi

# Routed timing, one corner a session
declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) lib=$cell_libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$cell_libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  sta_log=$work/sta_$corner.log
  if ! SEQ_LIB=$lib SEQ_RESULTS=$results SEQ_CORNER=$corner \
       openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$sta_log" 2>&1; then
    tail -n 20 "$sta_log" >&2
    echo "flow: timing at $corner failed, see $sta_log" >&2
    exit 1
  fi
  number='-?[0-9]+\.[0-9]+'
  setup[$corner]=$(sed -nE "s/^corner $corner setup_slack_ns = ($number)$/\1/p" "$sta_log")
  hold[$corner]=$(sed -nE "s/^corner $corner hold_slack_ns = ($number)$/\1/p" "$sta_log")
  if [[ -z ${setup[$corner]} || -z ${hold[$corner]} ]]; then
    echo "flow: no slack figures at $corner in $sta_log" >&2
    exit 1
  fi
  echo "flow: $corner setup ${setup[$corner]} ns, hold ${hold[$corner]} ns" >&2
done

worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "route_violations = $route_violations"
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
