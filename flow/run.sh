#!/usr/bin/env bash
# Trim logic through OpenROAD
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
stage_dir=sky130hd/trim_sar/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules_dir=$PDK_ROOT/sky130A/libs.tech/openlane

fail() { echo "sar_flow: $*" >&2; exit 1; }

# Check tools and kit
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME=${FLOW_HOME:-}"
for tool in make yosys openroad klayout; do
  command -v $tool >/dev/null || fail "$tool not found"
done
for file in "$lib_dir"/sky130_fd_sc_hd__{ss_100C_1v60,ff_n40C_1v95}.lib "$rules_dir"/rules.openrcx.sky130A.{max,min}.calibre; do
  [ -f "$file" ] || fail "missing $file"
done

# Run the stock flow stage by stage
rm -rf "$out"/{logs,objects,reports,results,flow.log}
for stage in synth floorplan place cts route finish; do
  echo "sar_flow: $stage"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
       NUM_CORES="${NUM_CORES:-2}" $stage >>"$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "$stage failed, log in $out/flow.log"
  fi
done
results=$out/results/$stage_dir
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"

# Time one corner per session
# Slow silicon takes the maximum RC rules and fast silicon the minimum.
cat >"$out/sta.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts [format "worst_setup %.3f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "worst_hold %.3f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
EOF
report=$out/reports/$stage_dir/6_finish.rpt
setup=; hold=; current=
for corner in slow:ss_100C_1v60:max:1.60 fast:ff_n40C_1v95:min:1.95; do
  IFS=: read -r name lib rc volts <<<"$corner"
  echo "sar_flow: sta at $name ($lib, $rc RC)"
  RESULTS=$results LIBERTY=$lib_dir/sky130_fd_sc_hd__$lib.lib SDC=$root/flow/constraint.sdc \
    RULES=$rules_dir/rules.openrcx.sky130A.$rc.calibre SPEF=$out/sta_$name.spef \
    openroad -no_init -no_splash -exit "$out/sta.tcl" >"$out/sta_$name.log" 2>&1 \
    || fail "sta at $name failed, log in $out/sta_$name.log"
  grep -q '^\[ERROR' "$out/sta_$name.log" && fail "sta at $name reported an error"
  corner_setup=$(awk '$1 == "worst_setup" && $2 + 0 < 1e6 {print $2}' "$out/sta_$name.log")
  corner_hold=$(awk '$1 == "worst_hold" && $2 + 0 < 1e6 {print $2}' "$out/sta_$name.log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack read at $name"
  echo "sar_flow: $name setup slack $corner_setup ns, hold slack $corner_hold ns"

  # Convert the flow's power at this corner to supply current
  corner_current=$(awk -v corner="$name" -v volts="$volts" '
    /report_power/ { found = 1 }
    found && $1 == "Corner:" && $2 == corner { inside = 1 }
    inside && $1 == "Total" { if ($5 ~ /^[0-9.]+e[-+][0-9]+$/ && $5 > 0) printf "%.3f\n", $5 / volts * 1e6; exit }' "$report")
  [ -n "$corner_current" ] || fail "no power at $name in $report"
  echo "sar_flow: $name clocked current $corner_current uA at $volts V, 1 MHz"

  setup=$(echo $setup $corner_setup | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')
  hold=$(echo $hold $corner_hold | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')
  current=$(echo $current $corner_current | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i > m) m = $i; print m}')
done

# Read the router's violations
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]\+\).*/\1/p' \
  "$out/logs/$stage_dir/5_2_route.json")
[ -n "$violations" ] || fail "no violation count in 5_2_route.json"
echo "sar_flow: routed with $violations violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "clock_current_ua = $current"
