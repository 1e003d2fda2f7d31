#!/usr/bin/env bash
# Runs the logic tests; the last line is "N passed, M failed".
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rtl=$root/rtl
out=$root/build/tests_rtl
mkdir -p "$out"
log=$out/results.txt
: > "$log"

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
VERILATOR=${VERILATOR:-verilator}

# The distribution's older tools sit later on PATH; refuse them rather than test with them.
iverilog_version=$("$IVERILOG" -V 2>&1 | head -1)
if ! grep -q 'version 1[3-9]' <<< "$iverilog_version"; then
  echo "FAIL tools: $IVERILOG is not Icarus 13 or later" >> "$log"
fi
verilator_version=$("$VERILATOR" --version 2>&1)
if ! grep -q '^Verilator 5' <<< "$verilator_version"; then
  echo "FAIL tools: $VERILATOR is not Verilator 5" >> "$log"
fi

# lint of the co-simulated tree and of the registers
for top in loop_cosim pll_regs; do
  if "$VERILATOR" --lint-only -Wall -y "$rtl" "$rtl/$top.sv" > "$out/lint_$top.log" 2>&1; then
    echo "PASS lint $top" >> "$log"
  else
    echo "FAIL lint $top: see $out/lint_$top.log" >> "$log"
  fi
done

# Icarus testbenches: name, then sources
run_icarus() {
  local name=$1
  shift
  if "$IVERILOG" -g2012 -o "$out/$name.vvp" "$here/tb_$name.sv" "$@" > "$out/$name.build.log" 2>&1; then
    "$VVP" -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    grep -E '^(PASS|FAIL) ' "$out/$name.log" >> "$log"
    grep -q "^$name: .* passed, .* failed" "$out/$name.log" \
      || echo "FAIL $name: testbench did not finish, see $out/$name.log" >> "$log"
  else
    echo "FAIL $name: build, see $out/$name.build.log" >> "$log"
  fi
}

ctrl_sources=("$rtl/pll_ctrl.sv" "$rtl/soft_start.sv" "$rtl/band_search.sv" "$rtl/mash11.sv"
              "$rtl/ref_monitor.sv" "$rtl/lock_detect.sv")

# two at a time: the machine is shared
run_icarus mash11 "$rtl/mash11.sv" &
run_icarus pll_ctrl_locked "${ctrl_sources[@]}"
wait
run_icarus ref_monitor "$rtl/ref_monitor.sv"
run_icarus lock_detect "$rtl/lock_detect.sv"
run_icarus band_search "$rtl/band_search.sv"
run_icarus pll_regs "$rtl/pll_regs.sv"
run_icarus pll_ctrl "${ctrl_sources[@]}"

# co-simulation smoke run through ngspice
if make -C "$root/cosim" > "$out/cosim_build.log" 2>&1; then
  (cd "$root" && ngspice -b tests/rtl/cosim_smoke.sp) > "$out/cosim_smoke.log" 2>&1
  if grep -q '^cosim_smoke: PASS' "$out/cosim_smoke.log"; then
    echo "PASS cosim smoke" >> "$log"
  else
    echo "FAIL cosim smoke: see $out/cosim_smoke.log" >> "$log"
  fi
else
  echo "FAIL cosim build: see $out/cosim_build.log" >> "$log"
fi

cat "$log"
passed=$(grep -c '^PASS ' "$log")
failed=$(grep -c '^FAIL ' "$log")
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
