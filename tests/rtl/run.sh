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

# lint of the digital top, the co-simulated tree and the registers
for top in pll_digital loop_cosim pll_regs; do
  if "$VERILATOR" --lint-only -Wall -y "$rtl" "$rtl/$top.sv" > "$out/lint_$top.log" 2>&1; then
    echo "PASS lint $top" >> "$log"
  else
    echo "FAIL lint $top: see $out/lint_$top.log" >> "$log"
  fi
done

# synthesis of the digital top, which must leave no latch
YOSYS=${YOSYS:-yosys}
if (cd "$root" && "$YOSYS" -q -p 'read_slang rtl/*.sv --top pll_digital; synth -top pll_digital;
    select -assert-none t:$_DLATCH_* t:$_DLATCHSR_* t:$dlatch t:$adlatch') > "$out/synth_pll_digital.log" 2>&1; then
  echo "PASS synth pll_digital" >> "$log"
else
  echo "FAIL synth pll_digital: see $out/synth_pll_digital.log" >> "$log"
fi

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

ctrl_sources=("$rtl/pll_ctrl.sv" "$rtl/reset_sync.sv" "$rtl/soft_start.sv" "$rtl/band_search.sv" "$rtl/mash11.sv"
              "$rtl/ref_monitor.sv" "$rtl/lock_detect.sv")
digital_sources=("$rtl/pll_digital.sv" "$rtl/pll_regs.sv" "${ctrl_sources[@]}")

# two at a time: the machine is shared
run_icarus mash11 "$rtl/mash11.sv" &
run_icarus pll_ctrl_locked "${ctrl_sources[@]}"
wait
run_icarus ref_monitor "$rtl/ref_monitor.sv"
run_icarus lock_detect "$rtl/lock_detect.sv"
run_icarus band_search "$rtl/band_search.sv"
run_icarus pll_regs "$rtl/pll_regs.sv"
run_icarus pll_ctrl "${ctrl_sources[@]}"
run_icarus pll_sequence "${ctrl_sources[@]}"
run_icarus reset_sync "${ctrl_sources[@]}"
run_icarus pll_digital "${digital_sources[@]}"

# reset test of the digital top
if reset_line=$("$here/reset_check.sh" 2>> "$log"); then
  if [ "$reset_line" = "unknown_outputs = 0" ]; then
    echo "PASS reset_check $reset_line" >> "$log"
  else
    echo "FAIL reset_check $reset_line" >> "$log"
  fi
else
  echo "FAIL reset_check: did not run" >> "$log"
fi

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
