#!/usr/bin/env bash
# Block characterisation at one corner, written as the loop model's parameter file
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: benches/blocks.sh OUT [pump|charge|filter|preset|ring|divider|refbuf|regulator ...]"
out=${1:?$usage}
shift
[[ $out = /* ]] || out=$PWD/$out
run=${SIGNOFF_DIR:?run folder}
corner=${SIGNOFF_CORNER:?corner}
vdd=${SIGNOFF_VDD:?supply}
temp=${SIGNOFF_TEMP:?temperature}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}
decks=$root/benches/blocks

fail() { echo "blocks: $*" >&2; exit 1; }

all=(pump charge filter preset ring divider refbuf regulator)
parts=("$@")
(( ${#parts[@]} )) || parts=("${all[@]}")
for part in "${parts[@]}"; do
    [[ " ${all[*]} " = *" $part "* ]] || fail "unknown part $part ($usage)"
done

cd "$run"
rows=$run/rows.txt
: > "$rows"

# CPU time of this shell and its finished children, in seconds
ticks=$(getconf CLK_TCK)
cpu() { awk -v hz="$ticks" '{ printf "%.2f", ($14 + $15 + $16 + $17) / hz }' /proc/$$/stat; }
start_cpu=$(cpu)

half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
fref=50e6

# Deck head: title, models and cells at the corner
deck_head() {
    echo "* $1 at $corner"
    echo ".include $header"
    echo ".include $netlist"
    echo ".csparam vdd_v = {vdd}"
}

# Run one deck and refuse any error or failed measure in its log
simulate() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "$1 run failed (see $run/$1.log)"
    if grep -Eq '^Error|failed!|Timestep too small|singular matrix' "$1.log"; then
        fail "$1 reported an error or a failed measure (see $run/$1.log)"
    fi
}

# Lines of a log that start with a tag, checked for count and numbers
tagged() {     # $1 log, $2 tag, $3 expected count
    awk -v tag="$2" -v want="$3" -v file="$1" '
        $1 == tag {
            for (k = 2; k <= NF; k++)
                if ($k !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "bad number in " file ": " $0 > "/dev/stderr"; bad = 1 }
            n++; print
        }
        END {
            if (n != want) { print file ": expected " want " " tag " lines, found " n + 0 > "/dev/stderr"; bad = 1 }
            exit bad
        }' "$1"
}

figure() { echo "$1 = $2"; }

# Pump DC currents
pump() {
    { deck_head pump; cat "$decks/pump.sp"; } > pump.sp
    simulate pump
    awk 'NR == 1 { next }
         NF != 4 { bad = 1 }
         { printf "cp_up %.4g %.6g\ncp_dn %.4g %.6g\ncp_leak %.4g %.6g\n", $1, $2, $1, $3, $1, $4 }
         END { if (NR != 14 || bad) { print "pump.txt: expected 13 rows of 4 columns" > "/dev/stderr"; exit 1 } }' \
        pump.txt > pump.rows || fail "pump gave no currents (see $run/pump.log)"
    awk '$1 != "cp_leak" && ($3 < 20e-6 || $3 > 100e-6) { print "pump current out of range: " $0 > "/dev/stderr"; bad = 1 }
         END { exit bad }' pump.rows || fail "pump currents out of range (see $run/pump.txt)"
    cat pump.rows >> "$rows"
    awk '$1 == "cp_up" && $2 > 0.799 && $2 < 0.801 { printf "icp_up_0p8_ua = %.3f\n", $3 * 1e6; found = 1 }
         $1 == "cp_dn" && $2 > 0.799 && $2 < 0.801 { printf "icp_dn_0p8_ua = %.3f\n", $3 * 1e6 }
         $1 == "cp_leak" && $2 > 0.799 && $2 < 0.801 { printf "icp_leak_0p8_na = %.3f\n", $3 * 1e9 }
         END { exit !found }' pump.rows || fail "pump has no row at 0.8 V"
}

# PFD and pump charge per reference cycle
# Each output voltage is one run. A first reference cycle at -2 ns settles the pump, then every phase error
# takes one cycle, in rising order, counted from the quiet point 9.5 ns before its reference edge. Against a
# second cycle at the same phase the charge moves by under 0.9 fC (tt, 0.8 V).
# The phase is timed at the two buffers' inputs, where the edges are slow enough to time exactly; the
# buffers are the same cell with the same load, so the PFD inputs see the same skew. With a 0.5 ns time
# step one cycle at ff read a whole cycle of UP current, so the step is held to 100 ps. The charge is a
# change of the filter's voltages by tens of microvolts, so the run needs reltol 3e-4: at tt it reads within
# 0.7 fC of reltol 1e-4, where 1e-3 is up to 7 fC off.
charge_volts=(0.35 0.55 0.8 1.05 1.25)
charge_phases=(-2 -1.5 -1 -0.5 0 0.5 1 1.5 2)
charge_deck() {     # $1 output voltage, $2 deck name
    local vout=$1 cycle=0 phase edges="" start
    deck_head "$2"
    cat "$decks/charge.sp"
    for phase in "${charge_phases[0]}" "${charge_phases[@]}"; do
        start=$(awk -v c=$cycle -v p="$phase" 'BEGIN { printf "%.4f", 5 + 20 * c - p }')
        edges+=" ${start}n 0 $(awk -v s="$start" 'BEGIN { printf "%.4fn", s + 1 }') 1.8"
        edges+=" $(awk -v s="$start" 'BEGIN { printf "%.4fn", s + 10 }') 1.8 $(awk -v s="$start" 'BEGIN { printf "%.4fn", s + 11 }') 0"
        cycle=$(( cycle + 1 ))
    done
    echo "vfbclk fb_src 0 pwl(0 0$edges)"
    echo ".ic v(cp_out)=$vout v(xlpf.c2top)=$vout v(vctrl)=$vout"
    echo ".option reltol=3e-4"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 10p $(( 20 * cycle ))n 0 100p"
    echo "let iq = @c.xlpf.xc1.c1[i] + @c.xlpf.xc2a.c1[i] + @c.xlpf.xc2b.c1[i] + @c.xlpf.xc2c.c1[i] + @c.xlpf.xc2d.c1[i]"
    echo "let iq = iq + @c.xlpf.xc3.c1[i] + @c.xlpf.cw_in[i] + @c.xlpf.cw_c2[i] + @c.xlpf.cw_vctrl[i] + @cw_cp_out[i] + @cw_vctrl[i]"
    for (( cycle = 1; cycle <= ${#charge_phases[@]}; cycle++ )); do
        echo "meas tran tr$cycle when v(ref_in)=0.9 rise=1 td=$(( 20 * cycle ))n"
        echo "meas tran tf$cycle when v(fb_in)=0.9 rise=1 td=$(( 20 * cycle ))n"
        echo "meas tran q$cycle integ iq from=$(( 20 * cycle - 10 )).5n to=$(( 20 * cycle + 10 )).5n"
        echo "echo \"charge: $vout \$&tr$cycle \$&tf$cycle \$&q$cycle\""
    done
    if [ "$vout" = 0.8 ]; then
        # both outputs high at zero phase error
        cycle=5
        echo "meas tran ur when v(up)=$half rise=1 td=$(( 20 * cycle ))n"
        echo "meas tran uf when v(up)=$half fall=1 td=$(( 20 * cycle ))n"
        echo "meas tran dr when v(dn)=$half rise=1 td=$(( 20 * cycle ))n"
        echo "meas tran df when v(dn)=$half fall=1 td=$(( 20 * cycle ))n"
        echo "echo \"reset: \$&ur \$&uf \$&dr \$&df\""
    fi
    echo ".endc"
    echo ".end"
}

charge() {
    local vout name
    for vout in "${charge_volts[@]}"; do
        name=charge_${vout/./p}
        charge_deck "$vout" "$name" > "$name.sp"
        simulate "$name"
        tagged "$name.log" charge: "${#charge_phases[@]}" > "$name.rows" || fail "charge measures missing (see $run/$name.log)"
        # phase at the PFD inputs to 0.1 ps, so zero reads as zero
        awk '{ printf "cp_charge %s %.4g %.6g\n", $2, sprintf("%.1f", ($3 - $4) * 1e12) * 1e-12, $5 }' "$name.rows" >> "$rows"
    done
    tagged charge_0p8.log reset: 1 > reset.rows || fail "reset measures missing (see $run/charge_0p8.log)"
    local reset
    reset=$(awk '{ fall = $3 < $5 ? $3 : $5; rise = $2 > $4 ? $2 : $4; printf "%.5g", fall - rise }' reset.rows)
    awk -v r="$reset" 'BEGIN { exit !(r > 50e-12 && r < 2e-9) }' || fail "reset pulse $reset s is out of range"
    echo "pfd_reset_s $reset" >> "$rows"
    figure pfd_reset_ps "$(awk -v r="$reset" 'BEGIN { printf "%.1f", r * 1e12 }')"
    awk '$1 == "cp_charge" && $3 == 0 { v = $2; sub(/\./, "p", v); printf "charge_zero_%s_fc = %.3f\n", v, $4 * 1e15; n++ }
         END { exit n != '"${#charge_volts[@]}"' }' "$rows" || fail "charge has no row at zero phase for every output voltage"
}

# Loop filter values at the corner
filter() {
    { deck_head filter; cat "$decks/filter.sp"; } > filter.sp
    simulate filter
    tagged filter.log filter: 1 > filter.rows || fail "filter values missing (see $run/filter.log)"
    awk '{ printf "lpf_c1_f %.5g\nlpf_r2_ohm %.5g\nlpf_c2_f %.5g\nlpf_r3_ohm %.5g\nlpf_c3_f %.5g\n", $2, $3, $4, $5, $6 }' \
        filter.rows >> "$rows"
    awk '{ printf "lpf_c1_pf = %.3f\nlpf_r2_kohm = %.3f\nlpf_c2_pf = %.2f\nlpf_r3_kohm = %.3f\nlpf_c3_pf = %.3f\n",
           $2 * 1e12, $3 / 1e3, $4 * 1e12, $5 / 1e3, $6 * 1e12 }' filter.rows
}

# Filter preset from vlow to vmid through the bias block's tap buffers
# The buffers slew for most of the step, so the time constant given is that of the exponential reaching 1% at
# the same time as the C2 node.
preset() {
    { deck_head preset; cat "$decks/preset.sp"; } > preset.sp
    simulate preset
    tagged preset.log taps: 1 > taps.rows || fail "tap voltages missing (see $run/preset.log)"
    tagged preset.log preset: 1 > preset.rows || fail "preset measures missing (see $run/preset.log)"
    awk '{ printf "vlow_v %.5g\nvmid_v %.5g\nvhigh_v %.5g\n", $2, $3, $4 }' taps.rows >> "$rows"
    awk -v mid="$(awk '{ print $3 }' taps.rows)" '
        { if ($3 - mid > 0.01 || mid - $3 > 0.01) { print "the C2 node ends at " $3 " V, not at vmid " mid " V" > "/dev/stderr"; exit 1 }
          printf "preset_tau_s %.4g\n", ($5 - 500e-9) / log(100) }' preset.rows >> "$rows" \
        || fail "preset did not settle (see $run/preset.log)"
    awk '{ printf "vlow_v = %.4f\nvmid_v = %.4f\nvhigh_v = %.4f\n", $2, $3, $4 }' taps.rows
    awk '{ printf "preset_63pct_ns = %.1f\npreset_1pct_ns = %.1f\n", ($4 - 500e-9) * 1e9, ($5 - 500e-9) * 1e9 }' preset.rows
}

# Ring frequency against band and vctrl
# Every point starts from its own operating point, where vreg is within 1.5 mV of its final value, and is
# timed over four periods once the start-up dip has recovered (30 ns). Stepping vctrl or the band in a running
# ring moves vreg by several millivolts for over 50 ns. The regulator's tail left at 30 ns reads the ring
# slow, by 0.2% at tt (band 3, vctrl 0.8 V), 0.6% at ss (band 6, 0.35 V) and 0.2% at ff (band 4, 0.8 V)
# against runs of 150 to 200 ns; 50 points a cycle read it another 0.2% below 90 points (tt).
# The vctrl values go from the top down, and each run's time step is a fiftieth of the period found for the
# same band at the vctrl before (a faster ring). The first vctrl's bands go from the top down on the same rule.
ring_volts=(1.25 1.025 0.8 0.575 0.35)
ring_settle=30
ring_deck() {     # $1 vctrl, $2 name, $3 shortest periods, $4 longest periods, $5 chain (1 for the first run)
    deck_head "$2"
    echo ".param vctrl=$1"
    cat "$decks/ring.sp"
    cat <<DECK
.control
set num_threads=1
let half = vdd_v / 2
let settle = ${ring_settle}n
let chain = $5
compose shortest values $3
compose longest values $4
foreach band 7 6 5 4 3 2 1 0
  let level0 = (\$band % 2) * vdd_v
  let level1 = (floor(\$band / 2) % 2) * vdd_v
  let level2 = floor(\$band / 4) * vdd_v
  alter vb0 dc = \$&level0
  alter vb1 dc = \$&level1
  alter vb2 dc = \$&level2
  let step = shortest[\$band] / 50
  let stop = settle + 7 * longest[\$band]
  tran \$&step \$&stop 0 \$&step
  meas tran ta when v(pll_clk)=\$&half rise=1 td=\$&settle
  meas tran tb when v(pll_clk)=\$&half rise=5 td=\$&settle
  meas tran vr avg v(vreg) from=ta to=tb
  let inside = (time ge ta) and (time le tb)
  let points = mean(inside) * length(inside)
  set run = \$curplot
  setplot const
  let ta = {\$run}.ta
  let tb = {\$run}.tb
  let vr = {\$run}.vr
  let points = {\$run}.points
  destroy \$run
  let period = (tb - ta) / 4
  let hz = 1 / period
  let per_cycle = points / 4
  echo "ring: \$band $1 \$&hz \$&vr \$&per_cycle"
  let next = \$band - 1
  if chain * (next + 1) > 0
    let shortest[next] = period
    let longest[next] = 1.35 * period
  end
end
.endc
.end
DECK
}

ring() {
    local vctrl name shortest longest chain=1
    shortest=$(printf '0.5n %.0s' 1 2 3 4 5 6 7 8)
    longest=$(printf '1.6n %.0s' 1 2 3 4 5 6 7 8)
    : > ring.rows
    for vctrl in "${ring_volts[@]}"; do
        name=ring_${vctrl/./p}
        ring_deck "$vctrl" "$name" "$shortest" "$longest" "$chain" > "$name.sp"
        simulate "$name"
        tagged "$name.log" ring: 8 > "$name.rows" || fail "ring measures missing (see $run/$name.log)"
        awk '$6 < 50 { print "band " $2 " at " $3 " V had " $6 " points a cycle" > "/dev/stderr"; bad = 1 } END { exit bad }' \
            "$name.rows" || fail "ring time step too long (see $run/$name.log)"
        cat "$name.rows" >> ring.rows
        shortest=$(sort -k2,2n "$name.rows" | awk '{ printf "%.4g ", 1 / $4 }')
        longest=$(sort -k2,2n "$name.rows" | awk '{ printf "%.4g ", 1.3 / $4 }')
        chain=0
    done
    sort -k2,2n -k3,3n ring.rows | awk '{ printf "ring_freq %d %s %.6g\n", $2, $3, $4 }' >> "$rows"
    sort -k2,2n ring.rows | awk '$3 == 0.8 { printf "ring_b%d_0p8_mhz = %.2f\n", $2, $4 / 1e6 }'
    awk 'NR == 1 || $5 < low { low = $5 } NR == 1 || $5 > high { high = $5 }
         END { printf "ring_vreg_min_v = %.4f\nring_vreg_max_v = %.4f\n", low, high }' ring.rows
}

# Divider delay at modulus 9, from the ring buffer's output edge
divider() {
    { deck_head divider; cat "$decks/divider.sp"; } > divider.sp
    simulate divider
    tagged divider.log divider: 1 > divider.rows || fail "divider measures missing (see $run/divider.log)"
    awk '{ first = $3 - $2; delay = $5 - $4; period = $5 - $3
           if (period < 17.9e-9 || period > 18.1e-9) { print "divider period " period " s is not 9 input periods" > "/dev/stderr"; exit 1 }
           if (delay <= 0 || delay > 2e-9 || first - delay > 5e-12 || delay - first > 5e-12) { print "divider delay " delay " s (first edge " first " s)" > "/dev/stderr"; exit 1 }
           printf "%.5g\n", delay }' divider.rows > divider.delay || fail "divider delay is not consistent (see $run/divider.log)"
    echo "div_delay_s $(cat divider.delay)" >> "$rows"
    figure div_delay_ps "$(awk '{ printf "%.1f", $1 * 1e12 }' divider.delay)"
}

# Reference buffer delay
refbuf() {
    { deck_head refbuf; cat "$decks/refbuf.sp"; } > refbuf.sp
    simulate refbuf
    tagged refbuf.log refbuf: 1 > refbuf.rows || fail "reference buffer measures missing (see $run/refbuf.log)"
    awk '{ rise = $3 - $2; fall = $5 - $4
           if (rise <= 0 || rise > 1e-9 || fall <= 0 || fall > 1e-9) { print "reference buffer delays " rise " s, " fall " s" > "/dev/stderr"; exit 1 }
           printf "%.5g %.5g\n", rise, fall }' refbuf.rows > refbuf.delay || fail "reference buffer delay out of range"
    echo "refbuf_delay_s $(awk '{ print $1 }' refbuf.delay)" >> "$rows"
    awk '{ printf "refbuf_rise_ps = %.1f\nrefbuf_fall_ps = %.1f\n", $1 * 1e12, $2 * 1e12 }' refbuf.delay
}

# Regulator soft-start step, ring loaded
# The final value is the operating point at code 7, where the ring stands still; with the ring running vreg
# settles within 1 mV of it (tt), far inside the 1% band.
regulator() {
    { deck_head regulator; cat "$decks/regulator.sp"; } > regulator.sp
    simulate regulator
    tagged regulator.log regulator: 1 > regulator.rows || fail "regulator measures missing (see $run/regulator.log)"
    awk '{ final = $2; before = $3; settled = $4
           if (before > 0.99 * final || before < 0.8 * final) { print "vreg " before " V at code 6 against " final " V at code 7" > "/dev/stderr"; exit 1 }
           printf "%.5g %.5g %.5g\n", settled - 100e-9, final, before }' regulator.rows > regulator.step \
        || fail "regulator step out of range (see $run/regulator.log)"
    echo "reg_step_s $(awk '{ print $1 }' regulator.step)" >> "$rows"
    awk '{ printf "reg_step_us = %.3f\nreg_vreg_code7_v = %.4f\nreg_vreg_code6_v = %.4f\n", $1 * 1e6, $2, $3 }' regulator.step
}

for part in "${parts[@]}"; do
    before=$(cpu)
    "$part"
    figure "blocks_${part}_cpu_s" "$(awk -v a="$before" -v b="$(cpu)" 'BEGIN { printf "%.1f", b - a }')"
done

# Parameter file
{
    echo "# block characterisation at $corner, schematic"
    echo "# phase_s is the reference edge time minus the divider edge time at the PFD inputs, negative when the"
    echo "# reference leads and UP wins; charge into the filter, cp_up and cp_leak are positive into the pump"
    echo "# output, and cp_dn is positive out of it."
    echo "corner $corner"
    echo "temp_c $temp"
    echo "vdd_v $vdd"
    echo "fref_hz $fref"
    cat "$rows"
} > "$out"

figure blocks_cpu_s "$(awk -v a="$start_cpu" -v b="$(cpu)" 'BEGIN { printf "%.1f", b - a }')"
