#!/usr/bin/env bash
# The PLL logic through the stock OpenROAD flow on sky130hd, judged at its slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
for tool in make openroad yosys klayout python3 timeout signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# signoff's SDC helpers (at_mean_arrival), from where the installed command lies
signoff_sdc=$(dirname "$(readlink -f "$(command -v signoff)")")/../sdc.tcl
[[ -f $signoff_sdc ]] || { echo "no sdc.tcl beside the signoff command" >&2; exit 1; }
export SIGNOFF_SDC_TCL=$signoff_sdc

cores=2
flow_seconds=1500
work=$out/orfs
results=$work/results/sky130hd/pll_digital/base
reports=$work/reports/sky130hd/pll_digital/base
logs=$work/logs/sky130hd/pll_digital/base

fail() { echo "flow: $*" >&2; exit 1; }

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores)

# The corners' Liberty as the configuration gives it to the flow
flow_variable() {
    local found
    found=$(cd "$out" && "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p")
    [[ -f $found ]] || fail "$1 names no file: $found"
    echo "$found"
}
slow_lib=$(flow_variable SLOW_LIB_FILES)
fast_lib=$(flow_variable FAST_LIB_FILES)
typical_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Stock flow, from scratch
# make runs in the run folder, because the flow's tools leave scratch files in their working folder.
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)
(cd "$out" && timeout "$flow_seconds" "${flow[@]}") > "$out/flow.log" 2>&1 \
    || { status=$?; tail -n 30 "$out/flow.log" >&2; fail "the stock flow failed or timed out (status $status), see $out/flow.log"; }
flow_wall=$(( $(date +%s) - started ))

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$results/1_2_yosys.v" \
            "$logs/5_2_route.json" "$logs/6_report.json"; do
    [[ -s $file ]] || fail "missing $file"
done
# An empty DRC report is a clean route
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"

# Judging the routed block
judge() {
    local name=$1 script=$2
    shift 2
    env "$@" openroad -no_init -no_splash -threads $cores -exit "$root/flow/$script" \
        > "$out/$name.log" 2>&1 || { tail -n 20 "$out/$name.log" >&2; fail "$script failed at $name"; }
    grep -E '^[a-z_0-9]+ = ' "$out/$name.log" > "$out/$name.txt" || fail "$script printed no figures at $name"
}

mkdir -p "$out/timing"
for corner in slow fast typical; do
    lib=${corner}_lib
    judge "timing_$corner" timing.tcl TIMING_CORNER=$corner TIMING_LIB="${!lib}" TIMING_ODB="$results/6_final.odb" \
        TIMING_SPEF="$results/6_final.spef" TIMING_SDC="$root/flow/pll_digital.sdc" TIMING_DIR="$out/timing"
done
judge layout layout.tcl LAYOUT_ODB="$results/6_final.odb" LAYOUT_DIR="$out/timing"

value() {
    local found
    found=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$out/$1.txt")
    [[ $found =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no number for $2 in $1"
    echo "$found"
}

lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

declare -A figure

for corner in slow fast; do
    figure[setup_slack_${corner}_ns]=$(value timing_$corner setup_slack_ns)
    figure[hold_slack_${corner}_ns]=$(value timing_$corner hold_slack_ns)
done
figure[setup_slack_ns]=$(lower "${figure[setup_slack_slow_ns]}" "${figure[setup_slack_fast_ns]}")
figure[hold_slack_ns]=$(lower "${figure[hold_slack_slow_ns]}" "${figure[hold_slack_fast_ns]}")

# Periods as the SDC left them, alike at every corner
for name in loop_period_ns ref_period_ns bus_period_ns; do
    figure[$name]=$(value timing_slow $name)
    for corner in fast typical; do
        [[ $(value timing_$corner $name) == "${figure[$name]}" ]] || fail "$name differs at $corner"
    done
done

for name in area_um2 core_area_um2 core_width_um core_height_um cells antenna_violations; do
    figure[$name]=$(value layout $name)
done
figure[power_mw]=$(value timing_typical power_mw)
figure[power_locked_mw]=$(value timing_typical power_locked_mw)

# The flow's own figures: detailed-route violations after its last pass, and its last slacks
flow_figures=$(python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'EOF'
import json, sys
route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))
print(int(route["detailedroute__route__drc_errors"]),
      "%.4f" % final["finish__timing__setup__ws"], "%.4f" % final["finish__timing__hold__ws"])
EOF
) || fail "unreadable metrics in $logs"
read -r drc flow_setup flow_hold <<< "$flow_figures"
[[ $drc =~ ^[0-9]+$ && $flow_setup =~ ^-?[0-9]+\.[0-9]+$ && $flow_hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
    || fail "unparsed flow metrics: $flow_figures"
(( drc > 0 )) || [[ ! -s $reports/5_route_drc.rpt ]] || fail "DRC report and metrics disagree"
figure[drc_violations]=$drc
figure[flow_setup_slack_ns]=$flow_setup
figure[flow_hold_slack_ns]=$flow_hold
figure[route_violations]=$(( drc + figure[antenna_violations] ))
figure[flow_wall_s]=$flow_wall

# CPU of every child of this script, the flow's tools included
read -r -a stat < /proc/$$/stat
figure[cpu_s]=$(awk -v user="${stat[15]}" -v kernel="${stat[16]}" -v ticks="$(getconf CLK_TCK)" \
    'BEGIN { printf "%.1f", (user + kernel) / ticks }')

for name in setup_slack_ns hold_slack_ns route_violations loop_period_ns ref_period_ns bus_period_ns \
            setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns \
            drc_violations antenna_violations flow_setup_slack_ns flow_hold_slack_ns \
            area_um2 core_area_um2 core_width_um core_height_um cells power_mw power_locked_mw flow_wall_s cpu_s; do
    echo "$name = ${figure[$name]}"
done
