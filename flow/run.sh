#!/usr/bin/env bash
# Controller flow and figures

set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f flow/config.mk ] || fail "run this from the project's root"

root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/controller/base
logs=$work/logs/ihp-sg13g2/controller/base
reports=$work/reports/ihp-sg13g2/controller/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work/home" "$work/tmp"
chmod 700 "$work/tmp"

# Keep the tools' scratch files in the work area
export HOME=$work/home TMPDIR=$work/tmp XDG_RUNTIME_DIR=$work/tmp

# Run the stock flow
# make runs inside build/flow, so files that a step leaves in its working
# directory stay there.
echo "flow: running ORFS (log in build/flow/flow.log)"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2) > "$work/flow.log" 2>&1; then
  tail -n 15 "$work/flow.log" | sed 's/ = /: /g' >&2
  fail "the flow failed"
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Check the final results
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
    "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [ -f "$file" ] || fail "missing ${file#"$root"/}"
done

# Check that a figure is a plain number
number() {
  [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no number for $1 (read '$2')"
  printf '%s' "$2"
}

# Read routing and antenna counts
metric() {
  python3 - "$logs/5_2_route.json" "$1" <<'EOF'
import json, sys
with open(sys.argv[1]) as stream:
    metrics = json.load(stream)
print(metrics.get(sys.argv[2], ""))
EOF
}
route_violations=$(number route_violations "$(metric detailedroute__route__drc_errors)")
antenna_violations=$(number antenna_violations "$(metric detailedroute__antenna__violating__nets)")

# Write the timing and power script for one Liberty corner
cat > "$work/corner.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Set the activity of a conversion
# rst_n stays high and the test inputs low, cmp takes a random decision every
# cycle, and OpenSTA propagates the rest from the ports through the registers.
set_power_activity -input_ports {rst_n} -activity 0 -duty 1
set_power_activity -input_ports {tm cmp2} -activity 0 -duty 0
set_power_activity -input_ports {cmp} -activity 0.5 -duty 0.5
report_power -digits 4
EOF

# Time each corner in its own session
declare -A setup hold
for corner in slow fast typ; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=$libs/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  echo "flow: timing the routed controller at the $corner corner"
  CORNER_LIB=$lib RESULTS=$results openroad -no_init -exit "$work/corner.tcl" \
    > "$work/sta_$corner.log" 2>&1 || fail "OpenROAD failed at the $corner corner"
  setup[$corner]=$(awk '$1 == "worst" && $3 == "max" { print $4 }' "$work/sta_$corner.log")
  hold[$corner]=$(awk '$1 == "worst" && $3 == "min" { print $4 }' "$work/sta_$corner.log")
done

slow_setup=$(number slow_setup_slack_ns "${setup[slow]}")
slow_hold=$(number slow_hold_slack_ns "${hold[slow]}")
fast_setup=$(number fast_setup_slack_ns "${setup[fast]}")
fast_hold=$(number fast_hold_slack_ns "${hold[fast]}")

# Take the total power at the typical corner
watts=$(awk '$1 == "Total" && NF >= 5 { print $5; exit }' "$work/sta_typ.log")
watts=$(number power_uw "$watts")
power=$(awk -v watts="$watts" 'BEGIN { printf "%.2f", watts * 1e6 }')

# Print the figures
echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_violations"
echo "slow_setup_slack_ns = $slow_setup"
echo "slow_hold_slack_ns = $slow_hold"
echo "fast_setup_slack_ns = $fast_setup"
echo "fast_hold_slack_ns = $fast_hold"
echo "power_uw = $power"
