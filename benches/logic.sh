#!/usr/bin/env bash
# Logic bench: the Verilated pll_digital closed around the loop model, then the Icarus reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/logic
params=$root/tests/cases/model/params_tt.txt
short_params=$root/tests/cases/logic/params_short.txt

fail() { echo "logic: $*" >&2; exit 1; }

start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

mkdir -p "$build"
make -C "$root/model" logic > "$build/make.log" 2>&1 || { tail -30 "$build/make.log" >&2; fail "build failed"; }

# A failed check is printed on stderr and counted, so a non-zero exit means the bench could not run.
figures=$("$build/logic_bench" "$params" "$short_params") || fail "logic_bench stopped"
for name in checks failures scenarios lock_time_us freeze_edges; do
    grep -Eq "^$name = [0-9.]+$" <<< "$figures" || fail "logic_bench gave no $name"
done
grep -Ev '^cpu_s = ' <<< "$figures"

reset_line=$("$root/tests/rtl/reset_check.sh") || fail "reset check could not run"
grep -Eq '^unknown_outputs = [0-9]+$' <<< "$reset_line" || fail "reset check gave no unknown_outputs"
echo "$reset_line"

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
awk -v ticks="$(( end_cpu - start_cpu ))" -v rate="$(getconf CLK_TCK)" 'BEGIN { printf "cpu_s = %.2f\n", ticks / rate }'
