#!/usr/bin/env bash
# Model bench at one corner: block characterisation, then the loop model's rows
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run folder}
: "${SIGNOFF_HEADER:?model header}" "${SIGNOFF_NETLIST:?cells netlist}"

fail() { echo "model: $*" >&2; exit 1; }

cd "$run"
start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

# The charge curve's ten decks are independent and run at once, in one round, where the machine has idle cores, and
# five at a time where it has not (benches/blocks.sh). The whole curve (CHARGE_CURVE=whole, make charge-curve) takes
# the memory part too.
parts=()
[ "${CHARGE_CURVE:-ci}" = whole ] && parts=(pump charge memory filter preset ring divider refbuf regulator)
(cd "$root" && CHARGE_JOBS=${CHARGE_JOBS:-10} benches/blocks.sh "$run/params.txt" "${parts[@]}") > blocks.log 2>&1 \
    || fail "block characterisation failed (see $run/blocks.log)"
grep -E '^(blocks_[a-z]*_cpu_s|charge_[a-z0-9_]*|memory_[a-z0-9_]*|pfd_reset_ps) = ' blocks.log || true

# The jitter row is held at the typical corner, so the noise estimates run there alone
if [ "${SIGNOFF_PROCESS:-}" = tt ]; then
    (cd "$root" && benches/noise.sh "$run/params.txt") > noise.log 2>&1 || fail "noise estimates failed (see $run/noise.log)"
    grep -E '^(noise_cpu_s|ring_pn_1mhz_dbc) = ' noise.log || true
fi

make -s -C "$root/model" > model_build.log 2>&1 || fail "model build failed (see $run/model_build.log)"
"$root/build/model/pllmodel" rows params.txt --plot-data phase_noise.tsv > rows.log 2>&1 \
    || { cat rows.log >&2; fail "the model gave no rows (see $run/rows.log)"; }
grep -v '^cpu_s = ' rows.log
sed -n 's/^cpu_s = /rows_cpu_s = /p' rows.log

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
awk -v a="$start_cpu" -v b="$end_cpu" -v hz="$(getconf CLK_TCK)" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / hz }'
