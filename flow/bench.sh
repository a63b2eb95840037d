#!/usr/bin/env bash
# Command bench: runs the flow afresh, then reads the routed controller one corner at a time.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${SIGNOFF_DIR:-build/flow_bench}" && cd "${SIGNOFF_DIR:-build/flow_bench}" && pwd)/flow
results=$run/results/ihp-sg13g2/mistrim_controller/base
reports=$run/reports/ihp-sg13g2/mistrim_controller/base
logs=$run/logs/ihp-sg13g2/mistrim_controller/base

rm -rf "$run"
"$root/flow/run.sh" "$run"

# VIOLATIONS
# The detailed router's final report holds one marker per violation, and is empty when clean.
# Its count must agree with the router's last summary line.
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report && -f $results/6_final.gds ]] || { echo "missing router report or GDS" >&2; exit 1; }
markers=$(grep -c '^ *violation type' "$drc_report" || true)
summary=$(grep 'Number of violations = ' "$logs/5_2_route.log" | tail -n 1 | sed 's/.*= *\([0-9]*\).*/\1/')
[[ $summary =~ ^[0-9]+$ && $summary -eq $markers ]] || { echo "router report ($markers) and log ($summary) disagree" >&2; exit 1; }

# CORNERS
for corner in slow fast typ; do
  FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc FLOW_SPEF=$run/$corner.spef \
    openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > "$run/$corner.log" 2>&1 \
    || { tail -n 20 "$run/$corner.log" >&2; exit 1; }
done

figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\?[0-9][0-9.]*\)$/\1/p" "$run/$2.log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no $1 in $run/$2.log" >&2; exit 1; }
  echo "$value"
}

# Every figure is read before any is printed, so that a missing one stops the bench.
antennas=$(figure antennas typ)                           # nets that break the LEF's antenna rules
setup_slow=$(figure setup_slack_slow_ns slow)
hold_slow=$(figure hold_slack_slow_ns slow)
setup_fast=$(figure setup_slack_fast_ns fast)
hold_fast=$(figure hold_slack_fast_ns fast)
power=$(figure power_uw typ)

echo "violations = $((markers + antennas))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"

# An estimate from OpenSTA's default switching activity at the typical corner, not from a workload
echo "power_uw = $power"
