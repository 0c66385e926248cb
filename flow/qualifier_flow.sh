#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}")
case "$work/" in
  "$root"/build/*) ;;
  "$root"/*) echo "qualifier_flow: $work is inside the source tree" >&2; exit 1 ;;
esac
mkdir -p "$work"

export LESVANE_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export QUALIFIER_DERATE_PCT=5
design=sky130hd/lesvane_qualifier/base
results=$work/results/$design

# STOCK FLOW
make -C "${FLOW_HOME:?}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=1 "$work/logs/$design/6_report.log" > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; exit 1; }

# ROUTING VIOLATIONS
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$work/logs/$design/5_2_route.json")
[[ $violations =~ ^[0-9]+$ ]] || { echo "qualifier_flow: no violation count in 5_2_route.json" >&2; exit 1; }

# SLACK, ONE CORNER AT A TIME
# A slack as large as the period means that no path was constrained.
declare -A slack
for corner in slow fast; do
  liberty=$(sed -n "s#^export ${corner^^}_LIB_FILES = \$(PDK_ROOT)#$PDK_ROOT#p" "$root/flow/config.mk")
  [[ -f $liberty ]] || { echo "qualifier_flow: no $corner Liberty in flow/config.mk" >&2; exit 1; }
  cat > "$work/sta_$corner.tcl" <<TCL
read_liberty $liberty
read_verilog $results/6_final.v
link_design lesvane_qualifier
read_sdc $root/flow/qualifier.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
foreach {check side} {setup -max hold -min} {
  set value [worst_slack \$side]
  if {abs(\$value) >= [get_property [get_clocks clk] period]} { error "no \$check path is constrained" }
  puts "\${check}_slack = [format %.3f \$value]"
}
TCL
  sta -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; exit 1; }
  for check in setup hold; do
    value=$(sed -n "s/^${check}_slack = \([-0-9.]*\)$/\1/p" "$work/sta_$corner.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "qualifier_flow: no $check slack at $corner" >&2; exit 1; }
    slack[$check,$corner]=$value
  done
done

echo "route_violations = $violations"
echo "derate_pct = $QUALIFIER_DERATE_PCT"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${slack[setup,$corner]}"
  echo "hold_slack_${corner}_ns = ${slack[hold,$corner]}"
done
