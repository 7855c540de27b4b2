#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
stem=ihp-sg13g2/dpa_sar/base
orfs=(make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=1)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# FLOW
# The run folder is emptied first, so make never takes results of an older run.
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see build/flow/flow.log"
fi

# FINAL TIMING
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_sta.tcl" > "$work/final_sta.log" 2>&1; then
  tail -n 30 "$work/final_sta.log" >&2
  fail "final STA stopped, see build/flow/final_sta.log"
fi

# Setup and hold slack come from 6_final_timing.rpt, the worst path of every
# path group at each corner on the routed design. Every corner must report at
# least one path of each kind.
timing=$work/reports/$stem/6_final_timing.rpt
[ -s "$timing" ] || fail "no timing report $timing"

worst_slack() {
  awk -v kind="$1" -v corners="slow fast" '
    /^Path Type: / { type = $3 }
    /^Corner: / { corner = $2 }
    /slack \((MET|VIOLATED)\)$/ && type == kind {
      if ($1 !~ /^-?[0-9]+\.[0-9]+$/) { bad = 1; next }
      found[corner] = 1
      if (worst == "" || $1 + 0 < worst + 0) worst = $1
    }
    END {
      split(corners, names, " ")
      for (i in names) if (!found[names[i]]) bad = 1
      if (bad || worst == "") exit 1
      print worst
    }' "$timing"
}

setup=$(worst_slack max) || fail "setup slack not found for both corners in $timing"
hold=$(worst_slack min) || fail "hold slack not found for both corners in $timing"

# Router violations come from the route stage's metrics (5_2_route.json),
# written by the last detailed_route of the run.
metrics=$work/logs/$stem/5_2_route.json
[ -s "$metrics" ] || fail "no route metrics $metrics"
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$metrics") || fail "no router violation count in $metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "router violation count '$violations' is not a number"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
