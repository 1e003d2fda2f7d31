#!/usr/bin/env bash
# Pump step bench at one corner: the pump's memory and dynamic matching across the output window, from the
# block characterisation's pump and step parts (transistor reference buffers, PFD, pump, filter and bias)
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run folder}
: "${SIGNOFF_HEADER:?model header}" "${SIGNOFF_NETLIST:?cells netlist}"

fail() { echo "pump_step: $*" >&2; exit 1; }

start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

# the three output voltages run at once
CHARGE_JOBS=${CHARGE_JOBS:-3} benches/blocks.sh "$run/params.txt" pump step > "$run/step.log" 2>&1 \
    || { tail -5 "$run/step.log" >&2; fail "step runs failed (see $run/step.log)"; }
grep -E '^(pump_memory_pct|pump_dynamic_match_pct|step_[a-z0-9_]*|icp_[a-z0-9_]*|blocks_[a-z]*_cpu_s) = ' "$run/step.log" \
    || fail "no figures in $run/step.log"
cat "$run/step.memory" "$run/step.slopes" >&2

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
awk -v a="$start_cpu" -v b="$end_cpu" -v rate="$(getconf CLK_TCK)" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / rate }'
