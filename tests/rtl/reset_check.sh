#!/usr/bin/env bash
# Icarus reset test of pll_digital: prints unknown_outputs = N, the output bits left X or Z after reset.
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rtl=$root/rtl
out=$root/build/tests_rtl
mkdir -p "$out"

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}

sources=("$rtl/pll_digital.sv" "$rtl/pll_regs.sv" "$rtl/pll_ctrl.sv" "$rtl/reset_sync.sv" "$rtl/soft_start.sv"
         "$rtl/band_search.sv" "$rtl/mash11.sv" "$rtl/ref_monitor.sv" "$rtl/lock_detect.sv")

if ! "$IVERILOG" -g2012 -o "$out/reset_check.vvp" "$here/tb_reset_check.sv" "${sources[@]}" \
    > "$out/reset_check.build.log" 2>&1; then
  echo "reset_check: build failed, see $out/reset_check.build.log" >&2
  exit 1
fi
"$VVP" -n "$out/reset_check.vvp" > "$out/reset_check.log" 2>&1
line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/reset_check.log")
if [ -z "$line" ]; then
  echo "reset_check: no result, see $out/reset_check.log" >&2
  exit 1
fi
echo "$line"
