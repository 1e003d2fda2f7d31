#!/usr/bin/env bash
# Block characterisation at one corner, written as the loop model's parameter file
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: benches/blocks.sh OUT [pump|charge|memory|step|filter|preset|ring|divider|refbuf|regulator ...]"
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

# step is the pump step bench's (benches/pump_step.sh), so the default leaves it out. So does memory, whose
# phase steps at 0.8 V the step part now takes across the window with the pump's own rows; make charge-curve
# still runs it, for its long holds (cycles to 1%).
all=(pump charge memory step filter preset ring divider refbuf regulator)
parts=("$@")
(( ${#parts[@]} )) || parts=(pump charge filter preset ring divider refbuf regulator)
for part in "${parts[@]}"; do
    [[ " ${all[*]} " = *" $part "* ]] || fail "unknown part $part ($usage)"
done

cd "$run"
rows=$run/rows.txt
part_rows=$rows
: > "$rows"

# CPU time of a shell and its finished children, in seconds
ticks=$(getconf CLK_TCK)
cpu() { awk -v hz="$ticks" '{ printf "%.2f", ($14 + $15 + $16 + $17) / hz }' "/proc/${1:-$$}/stat"; }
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
log_errors='^Error|failed!|Timestep too small|singular matrix'
simulate() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "$1 run failed (see $run/$1.log)"
    if grep -Eq "$log_errors" "$1.log"; then
        fail "$1 reported an error or a failed measure (see $run/$1.log)"
    fi
}

# Several decks, charge_jobs at a time, each log checked as simulate checks it
simulate_together() {
    local name
    printf '%s\n' "$@" | xargs -P "$charge_jobs" -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1' \
        || fail "a run of $* failed (see the logs in $run)"
    for name in "$@"; do
        if grep -Eq "$log_errors" "$name.log"; then
            fail "$name reported an error or a failed measure (see $run/$name.log)"
        fi
    done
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
    cat pump.rows >> "$part_rows"
    awk '$1 == "cp_up" && $2 > 0.799 && $2 < 0.801 { printf "icp_up_0p8_ua = %.3f\n", $3 * 1e6; found = 1 }
         $1 == "cp_dn" && $2 > 0.799 && $2 < 0.801 { printf "icp_dn_0p8_ua = %.3f\n", $3 * 1e6 }
         $1 == "cp_leak" && $2 > 0.799 && $2 < 0.801 { printf "icp_leak_0p8_na = %.3f\n", $3 * 1e9 }
         END { exit !found }' pump.rows || fail "pump has no row at 0.8 V"
}

# PFD and pump charge per reference cycle, in steady state
# Every output voltage has two runs, one for each sign of the phase error. Each starts from the operating point,
# holds zero phase for charge_settle cycles after a first unmeasured one, and then steps outwards 0.25 ns at a time
# to 3.5 ns. A point is held for two cycles, each counted from the start of its window, and its last cycle is
# the table's value. The last two cycles must agree within 1% of the charge or charge_floor, whichever is larger,
# or the point is refused. The pump without memory settles within a cycle: in the CI run of 54527d6, which held
# three cycles a point and four at zero, the first and second cycles after every 0.25 ns step agreed within 0.69
# tolerances at every corner and output voltage (worst ff, 1.25 V, -0.75 ns), and the second and third cycle
# differed by 0.7 fC at most. At zero phase the first two measured cycles agreed within 0.17 fC. The pump before
# it needed four cycles a point.
# The sweep starts at zero because every cycle's charge stays on the filter, and the charge depends on that
# voltage: on the pump before this one the charge at zero went from -5.7 to +2.4 fC between 0.8 and 0.9 V at tt.
# The C2 node's largest offset over the sweep is printed.
# charge_floor sits above the run's own scatter, which at reltol 1e-5 is a few hundredths of a fC a cycle.
# The phase is timed at the two buffers' inputs, where the edges are slow enough to time exactly; the buffers
# are the same cell with the same load, so the PFD inputs see the same skew. The charge is a change of the
# filter's voltages by tens of microvolts, so the run needs a tight tolerance: 1e-3 is up to 7 fC off, and at
# 3e-4 single cycles jumped by 1.5 fC on the long holds. A PFD whose reset outlasts the switches' turn-on nets
# two longer pulses every cycle, which makes that worse. On the pump whose park node a native follower holds,
# single cycles still jumped by 2 to 4 fC at 1e-4 and by 1 fC at 3e-5, and a rerun of the same deck with more
# vectors saved read other values, so the run is at 1e-5, where the same deck moved by 0.03 fC a cycle (0.55 V,
# tt). That costs about 1.7 times the CPU of 1e-4. With a 0.5 ns time step one cycle at ff read a whole cycle of
# UP current, so the step is held to 100 ps.
# CHARGE_CURVE=whole adds the fine points within 0.3 ns (25 ps apart to 0.1 ns, then 50 ps) and holds every
# point for six cycles (make charge-curve), to show that the curve has no kink there and how far CI is from a
# longer hold. A bench that needs the curve at one operating point alone can set CHARGE_VOLTS to one output
# voltage, or three at least, and CHARGE_REACH_NS to end the steps sooner, as LEAD or LEAD LAG in ns. The model's
# parameter reader takes a one-voltage curve to +-1 ns, and three voltages or more to +-1.5 ns, and a point can be
# measured a fraction of a picosecond short of its nominal phase, so the reach must be one step past those
# (1.25 and 1.75 ns at least). CHARGE_JOBS runs that many decks at once.
charge_volts=(0.35 0.55 0.8 1.05 1.25)
charge_fine=(0.025 0.05 0.075 0.1 0.15 0.2 0.3)
charge_grid=(0.25 0.5 0.75 1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.25 3.5)
charge_settle=2
charge_cycles=2
charge_floor=1e-15
charge_reltol=1e-5
case ${CHARGE_CURVE:-ci} in
    ci) ;;
    whole) charge_settle=6 charge_cycles=6
           read -r -a charge_grid <<< "$(printf '%s\n' "${charge_fine[@]}" "${charge_grid[@]}" | sort -g | tr '\n' ' ')" ;;
    *) fail "CHARGE_CURVE is ci or whole, not $CHARGE_CURVE" ;;
esac
if [ -n "${CHARGE_VOLTS:-}" ]; then
    read -r -a charge_volts <<< "$CHARGE_VOLTS"
    (( ${#charge_volts[@]} == 1 || ${#charge_volts[@]} >= 3 )) \
        || fail "CHARGE_VOLTS needs one output voltage or three at least, not '$CHARGE_VOLTS'"
    for vout in "${charge_volts[@]}"; do
        awk -v v="$vout" 'BEGIN { exit !(v ~ /^[0-9.]+$/ && v >= 0.35 && v <= 1.25) }' \
            || fail "CHARGE_VOLTS has $vout, not an output voltage from 0.35 to 1.25 V"
    done
fi
charge_lead=("${charge_grid[@]}")
charge_lag=("${charge_grid[@]}")
if [ -n "${CHARGE_REACH_NS:-}" ]; then
    read -r -a reach <<< "$CHARGE_REACH_NS"
    (( ${#reach[@]} == 1 || ${#reach[@]} == 2 )) || fail "CHARGE_REACH_NS is LEAD or LEAD LAG in ns, not '$CHARGE_REACH_NS'"
    (( ${#reach[@]} == 2 )) || reach+=("${reach[0]}")
    least=1.75; (( ${#charge_volts[@]} == 1 )) && least=1.25
    for phase in "${reach[@]}"; do
        awk -v r="$phase" -v least="$least" 'BEGIN { exit !(r ~ /^[0-9.]+$/ && r >= least && r <= 3.5) }' \
            || fail "CHARGE_REACH_NS has $phase, not a phase from $least to 3.5 ns for ${#charge_volts[@]} output voltage(s)"
    done
    read -r -a charge_lead <<< "$(printf '%s\n' "${charge_grid[@]}" | awk -v r="${reach[0]}" '$1 <= r + 1e-9' | tr '\n' ' ')"
    read -r -a charge_lag <<< "$(printf '%s\n' "${charge_grid[@]}" | awk -v r="${reach[1]}" '$1 <= r + 1e-9' | tr '\n' ' ')"
fi
# the reset pulse is read at 0.8 V, or at the first output voltage when 0.8 V is not taken
charge_reset_volt=${charge_volts[0]}
[[ " ${charge_volts[*]} " = *" 0.8 "* ]] && charge_reset_volt=0.8
charge_jobs=${CHARGE_JOBS:-1}
[[ $charge_jobs =~ ^[1-9][0-9]*$ ]] || fail "CHARGE_JOBS is a count of decks, not $charge_jobs"

# Deck of reference cycles at the given phases, every cycle measured
# A cycle's charge is taken over the 20 ns that start window_lead tenths of a ns before its nominal start; the
# reference edge is 5 ns after the start, so the default window holds divider edges from 12.5 ns before the
# reference edge to 7.5 ns after it. The pulses end up to 3 ns after the divider edge at ss (0.9 ns through the
# buffer and flip-flop, the 1.8 ns reset and the switches' turn-off), so the 3.5 ns phases keep 0.5 ns at either end.
window_lead=75
# Segments are PHASE_NS:CYCLES; a first cycle at the first segment's phase is not measured. Each measured cycle
# gives its segment, nominal phase, the two input edges, its charge and the C2 node at its end.
cycles_deck() {     # $1 output voltage, $2 deck name, $3... segments
    local vout=$1 name=$2 segment phase count cycle=0 seg=0 edges="" start k
    shift 2
    local phases=("${1%%:*}") segs=(0)
    for segment in "$@"; do
        phase=${segment%%:*} count=${segment##*:} seg=$(( seg + 1 ))
        for (( k = 0; k < count; k++ )); do phases+=("$phase"); segs+=("$seg"); done
    done
    deck_head "$name"
    cat "$decks/charge.sp"
    for phase in "${phases[@]}"; do
        start=$(awk -v c=$cycle -v p="$phase" 'BEGIN { printf "%.4f", 5 + 20 * c - p }')
        edges+=" ${start}n 0 $(awk -v s="$start" 'BEGIN { printf "%.4fn", s + 1 }') 1.8"
        edges+=" $(awk -v s="$start" 'BEGIN { printf "%.4fn", s + 10 }') 1.8 $(awk -v s="$start" 'BEGIN { printf "%.4fn", s + 11 }') 0"
        cycle=$(( cycle + 1 ))
    done
    echo "vfbclk fb_src 0 pwl(0 0$edges)"
    echo ".ic v(cp_out)=$vout v(xlpf.c2top)=$vout v(vctrl)=$vout"
    echo ".option reltol=$charge_reltol"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 10p $(( 20 * cycle ))n 0 100p"
    echo "let iq = @c.xlpf.xc1.c1[i] + @c.xlpf.xc2a.c1[i] + @c.xlpf.xc2b.c1[i] + @c.xlpf.xc2c.c1[i] + @c.xlpf.xc2d.c1[i]"
    echo "let iq = iq + @c.xlpf.xc3.c1[i] + @c.xlpf.cw_in[i] + @c.xlpf.cw_c2[i] + @c.xlpf.cw_vctrl[i] + @cw_cp_out[i] + @cw_vctrl[i]"
    for (( cycle = 1; cycle < ${#phases[@]}; cycle++ )); do
        echo "meas tran tr$cycle when v(ref_in)=0.9 rise=1 td=$(( 200 * cycle - window_lead ))e-10"
        echo "meas tran tf$cycle when v(fb_in)=0.9 rise=1 td=$(( 200 * cycle - window_lead ))e-10"
        echo "meas tran q$cycle integ iq from=$(( 200 * cycle - window_lead ))e-10 to=$(( 200 * cycle + 200 - window_lead ))e-10"
        echo "meas tran v$cycle find v(xlpf.c2top) at=$(( 200 * cycle + 200 - window_lead ))e-10"
        echo "echo \"cycle: ${segs[cycle]} ${phases[cycle]} \$&tr$cycle \$&tf$cycle \$&q$cycle \$&v$cycle\""
    done
}

# Last two cycles of every segment: SEGMENT PHASE_S CHARGE PREVIOUS C2_NODE CYCLES, refused when they differ
# by more than the tolerance or when the edges are not at the nominal phase
settled() {     # $1 cycle rows
    awk -v floor="$charge_floor" '
        function flush() {
            if (n < 2) { print "segment " seg " has " n " cycles" > "/dev/stderr"; bad = 1; return }
            tol = 0.01 * (q < 0 ? -q : q); if (tol < floor) tol = floor
            if (q - prev > tol || prev - q > tol) {
                printf "%s ns: last two cycles %.2f and %.2f fC differ by more than %.2f fC\n", nominal, prev * 1e15, q * 1e15, tol * 1e15 > "/dev/stderr"
                bad = 1
            }
            printf "%d %.4g %.6g %.6g %.6g %d\n", seg, sprintf("%.1f", phase * 1e12) * 1e-12, q, prev, v2, n
        }
        $2 != seg { if (NR > 1) flush(); seg = $2; n = 0 }
        {
            nominal = $3; phase = $4 - $5; prev = q; q = $6; v2 = $7; n++
            if (phase * 1e9 - nominal > 0.02 || phase * 1e9 - nominal < -0.02) {
                print "cycle at " nominal " ns measured at " phase * 1e9 " ns" > "/dev/stderr"; bad = 1
            }
        }
        END { if (NR) flush(); exit bad || !NR }' "$1"
}

charge() {
    local vout name side sign phase phases segments reset points names=()
    local -A count
    grep -q '^cp_up 0.8 ' "$rows" && grep -q '^cp_dn 0.8 ' "$rows" || fail "charge needs the pump part before it"
    for vout in "${charge_volts[@]}"; do
        # the reference leads (UP wins) on the lead side
        for side in lead lag; do
            name=charge_${vout/./p}_$side
            sign=; [ $side = lead ] && sign=-
            segments=("0:$charge_settle")
            count[$name]=$charge_settle
            [ $side = lead ] && phases=("${charge_lead[@]}") || phases=("${charge_lag[@]}")
            for phase in "${phases[@]}"; do
                segments+=("$sign$phase:$charge_cycles"); count[$name]=$(( count[$name] + charge_cycles ))
            done
            {
                cycles_deck "$vout" "$name" "${segments[@]}"
                if [ "$vout" = "$charge_reset_volt" ] && [ $side = lead ]; then
                    # both outputs high at zero phase error, in the last settling cycle
                    echo "meas tran ur when v(up)=$half rise=1 td=$(( 20 * charge_settle ))n"
                    echo "meas tran uf when v(up)=$half fall=1 td=$(( 20 * charge_settle ))n"
                    echo "meas tran dr when v(dn)=$half rise=1 td=$(( 20 * charge_settle ))n"
                    echo "meas tran df when v(dn)=$half fall=1 td=$(( 20 * charge_settle ))n"
                    echo "echo \"reset: \$&ur \$&uf \$&dr \$&df\""
                fi
                echo ".endc"
                echo ".end"
            } > "$name.sp"
            names+=("$name")
        done
    done

    simulate_together "${names[@]}"
    : > charge.steady
    for name in "${names[@]}"; do
        tagged "$name.log" cycle: "${count[$name]}" > "$name.cycles" || fail "charge measures missing (see $run/$name.log)"
        settled "$name.cycles" > "$name.steady" || fail "charge not settled (see $run/$name.cycles)"
        # zero phase from the lead side's run only
        vout=${name#charge_} vout=${vout%_*}
        awk -v v="${vout/p/.}" -v name="$name" '$1 > 1 || name ~ /_lead$/ { print v, $0 }' "$name.steady" >> charge.steady
    done
    sort -k1,1g -k3,3g charge.steady | awk '{ printf "cp_charge %s %.4g %.6g\n", $1, $3, $4 }' >> "$part_rows"

    name=charge_${charge_reset_volt/./p}_lead
    tagged "$name.log" reset: 1 > reset.rows || fail "reset measures missing (see $run/$name.log)"
    reset=$(awk '{ fall = $3 < $5 ? $3 : $5; rise = $2 > $4 ? $2 : $4; printf "%.5g", fall - rise }' reset.rows)
    awk -v r="$reset" 'BEGIN { exit !(r > 50e-12 && r < 2e-9) }' || fail "reset pulse $reset s is out of range"
    echo "pfd_reset_s $reset" >> "$part_rows"
    figure pfd_reset_ps "$(awk -v r="$reset" 'BEGIN { printf "%.1f", r * 1e12 }')"
    awk '$1 == "cp_charge" && $3 == 0 { v = $2; sub(/\./, "p", v); printf "charge_zero_%s_fc = %.3f\n", v, $4 * 1e15; n++ }
         END { exit n != '"${#charge_volts[@]}"' }' "$part_rows" || fail "charge has no row at zero phase for every output voltage"

    # Slopes at each output voltage: UP and DN alone from 0.5 ns out, and both edges within 0.3 ns of zero. The
    # zero slope is taken against the mean of the UP and DN slopes, and at 0.8 V those two against the DC
    # currents too. Points are picked 20 ps wide of the bounds, as far as the phase check lets them stray.
    awk -v up="$(awk '$1 == "cp_up" && $2 == 0.8 { print $3 }' "$rows")" \
        -v dn="$(awk '$1 == "cp_dn" && $2 == 0.8 { print $3 }' "$rows")" '
        function slope(k) { return (n[k] * sxy[k] - sx[k] * sy[k]) / (n[k] * sxx[k] - sx[k] * sx[k]) }
        { k = $3 <= -0.48e-9 ? "up" : $3 >= 0.48e-9 ? "dn" : ($3 >= -0.32e-9 && $3 <= 0.32e-9) ? "zero" : ""
          if (k == "") next
          if (!($1 in seen)) { seen[$1] = 1; volts[++nv] = $1 }
          k = $1 SUBSEP k
          n[k]++; sx[k] += $3; sy[k] += $4; sxx[k] += $3 * $3; sxy[k] += $3 * $4 }
        END {
            for (i = 1; i <= nv; i++) {
                v = volts[i]
                if (n[v, "up"] < 3 || n[v, "dn"] < 3 || n[v, "zero"] < 3) { print "too few points for the slopes at " v " V" > "/dev/stderr"; exit 1 }
                su = slope(v SUBSEP "up"); sd = slope(v SUBSEP "dn"); ratio = slope(v SUBSEP "zero") / ((su + sd) / 2)
                if (v == 0.8) {
                    if (up <= 0 || dn <= 0) { print "no DC currents at 0.8 V" > "/dev/stderr"; exit 1 }
                    printf "charge_slope_up_ratio = %.4f\ncharge_slope_dn_ratio = %.4f\n", -su / up, -sd / dn
                }
                name = v; sub(/\./, "p", name)
                printf "charge_slope_zero_ratio_%s = %.4f\n", name, ratio
                d = 100 * (ratio > 1 ? ratio - 1 : 1 - ratio); if (d > worst) worst = d
            }
            printf "charge_slope_zero_dev_pct = %.2f\n", worst
        }' charge.steady || fail "charge slopes failed (see $run/charge.steady)"

    points=$(wc -l < charge.steady)
    figure charge_points "$points"
    figure charge_points_per_volt "$(( points / ${#charge_volts[@]} ))"
    figure charge_settle_cycles "$charge_settle"
    figure charge_point_cycles "$charge_cycles"
    awk -v floor="$charge_floor" '
        { d = $4 - $5; if (d < 0) d = -d; tol = 0.01 * ($4 < 0 ? -$4 : $4); if (tol < floor) tol = floor
          if (d / tol > worst) worst = d / tol
          o = $6 - $1; if (o < 0) o = -o; if (o > offset) offset = o }
        END { printf "charge_drift_tol_ratio = %.3f\ncharge_c2_offset_mv = %.2f\n", worst, offset * 1e3 }' charge.steady
}

# Pump memory at 0.8 V: the charge in every cycle after phase steps from +1 to -3 ns and back, against the
# mean of the last four cycles of each hold, since single cycles scatter by up to 1% at tt. The pump settles in two parts, a rise over a few cycles and a slow tail of a few
# percent over tens of cycles (ss is the slowest), so each hold is memory_cycles long. Note that a hold's own
# charge moves the C2 node by 1.0 to 1.6 mV a cycle at -3 ns, so the cycles to 1% include that drift.
memory_cycles=32
memory() {
    {
        cycles_deck 0.8 memory "1:$(( memory_cycles / 2 ))" "-3:$memory_cycles" "1:$memory_cycles"
        echo ".endc"
        echo ".end"
    } > memory.sp
    simulate memory
    tagged memory.log cycle: $(( memory_cycles / 2 + 2 * memory_cycles )) > memory.cycles || fail "memory measures missing (see $run/memory.log)"
    settled memory.cycles > memory.steady || fail "memory holds not settled (see $run/memory.cycles)"
    awk '
        $2 == 1 { before = $6 }
        $2 == 2 || $2 == 3 {
            k = $2 == 2 ? "down" : "up"; n[k]++; q[k, n[k]] = $6
            if (n[k] == 1) start[k] = before
            before = $6
        }
        END {
            for (k in n) {
                s = (q[k, n[k]] + q[k, n[k] - 1] + q[k, n[k] - 2] + q[k, n[k] - 3]) / 4
                settled = 0
                for (i = n[k]; i >= 1; i--) { d = (q[k, i] - s) / s; if (d > 0.01 || d < -0.01) break; settled = i }
                if (!settled) { print k " step: last cycle not within 1% of the end of its hold" > "/dev/stderr"; exit 1 }
                printf "memory_%s_steady_fc = %.2f\n", k, s * 1e15
                printf "memory_%s_before_fc = %.2f\n", k, start[k] * 1e15
                for (i = 1; i <= 3; i++) printf "memory_%s_cycle%d_fc = %.2f\n", k, i, q[k, i] * 1e15
                printf "memory_%s_first_pct = %.2f\n", k, (q[k, 1] - s) / s * 100
                printf "memory_%s_cycles_1pct = %d\n", k, settled
            }
        }' memory.cycles | sort || fail "memory figures failed (see $run/memory.cycles)"
}

# Pump memory and dynamic matching across the output window, for the pump step bench
# At each of step_volts the phase is held for step_cycles cycles at each of step_phases in turn, ordered so that
# no step moves the divider edge later by 9 ns or more, which would overlap its pulses. Memory is the
# first cycle after each step to a phase of 1 ns or more against the mean of the hold's last three cycles;
# each hold's own charge moves the output by up to 3.3 mV a cycle at 8 ns, which those three cycles follow.
# The slopes are the steady charges at 0.3 and 8 ns on each side, against the DC currents at the same output
# voltage from the pump part.
step_volts=(0.35 0.8 1.25)
step_phases=(-0.3 -8 -1 -3 3 8 1 0.3)
step_cycles=5
step() {
    local vout name segments phase names=()
    # the window holds divider edges from 8 ns before the reference edge to 12 ns after it; pulses end up to 3 ns
    # after the divider edge at ss, so the 8 ns phases keep 0.5 ns at either end
    local window_lead=30
    grep -q '^cp_up 0.8 ' "$rows" && grep -q '^cp_dn 0.8 ' "$rows" || fail "step needs the pump part before it"
    for vout in "${step_volts[@]}"; do
        name=step_${vout/./p}
        segments=("0:4")
        for phase in "${step_phases[@]}"; do segments+=("$phase:$step_cycles"); done
        { cycles_deck "$vout" "$name" "${segments[@]}"; echo ".endc"; echo ".end"; } > "$name.sp"
        names+=("$name")
    done
    simulate_together "${names[@]}"
    : > step.cycles
    for name in "${names[@]}"; do
        vout=${name#step_}
        tagged "$name.log" cycle: $(( 4 + ${#step_phases[@]} * step_cycles )) \
            | awk -v v="${vout/p/.}" '{ print v, $0 }' >> step.cycles || fail "step measures missing (see $run/$name.log)"
    done
    # VOLTS cycle: SEGMENT PHASE_NS TR TF CHARGE C2_NODE
    awk -v rowsfile="$rows" -v want="${#step_volts[@]}" '
        BEGIN {
            while ((getline line < rowsfile) > 0) {
                split(line, f, " ")
                if (f[1] == "cp_up" || f[1] == "cp_dn") { k = f[1]; m[k]++; vx[k, m[k]] = f[2]; ix[k, m[k]] = f[3] }
            }
        }
        function dc(k, v,   i) {
            for (i = 1; i < m[k]; i++)
                if (v >= vx[k, i] - 1e-9 && v <= vx[k, i + 1] + 1e-9)
                    return ix[k, i] + (ix[k, i + 1] - ix[k, i]) * (v - vx[k, i]) / (vx[k, i + 1] - vx[k, i])
            print "no DC current at " v " V" > "/dev/stderr"; exit 1
        }
        function absf(x) { return x < 0 ? -x : x }
        function close_hold(   s, d) {
            if (n < 4) return
            s = (q[n] + q[n - 1] + q[n - 2]) / 3
            steady[volt, ph] = s
            if (absf(ph) >= 1) {
                d = 100 * absf(q[1] - s) / absf(s)
                printf "step %s V %s ns: first %.2f fC, steady %.2f fC, %.2f%%\n", volt, ph, q[1] * 1e15, s * 1e15, d > "step.memory"
                if (d > worst_mem) { worst_mem = d; at_mem = volt " V " ph " ns" }
            }
        }
        $2 != "cycle:" || NF != 8 { print "bad step row: " $0 > "/dev/stderr"; exit 1 }
        $1 != volt || $3 != seg { close_hold(); if ($1 != volt) { nv++; vs[nv] = $1 }; volt = $1; seg = $3; ph = $4; n = 0 }
        { n++; q[n] = $7
          if (absf(($5 - $6) * 1e9 - ph) > 0.02) { print "cycle at " ph " ns measured at " ($5 - $6) * 1e9 " ns" > "/dev/stderr"; exit 1 } }
        END {
            close_hold()
            if (nv != want) { print "step has " nv " output voltages, not " want > "/dev/stderr"; exit 1 }
            for (i = 1; i <= nv; i++) {
                v = vs[i]; iu = dc("cp_up", v); id = dc("cp_dn", v)
                su = (steady[v, -8] - steady[v, -0.3]) / 7.7e-9
                sd = -(steady[v, 8] - steady[v, 0.3]) / 7.7e-9
                e1 = 100 * absf(su / iu - 1); e2 = 100 * absf(sd / id - 1); e3 = 200 * absf(su - sd) / (su + sd)
                printf "step %s V: UP slope %.2f uA against %.2f uA DC, DN slope %.2f uA against %.2f uA DC\n", v, su * 1e6, iu * 1e6, sd * 1e6, id * 1e6 > "step.slopes"
                w = e1; if (e2 > w) w = e2; if (e3 > w) w = e3
                if (w > worst_dyn) { worst_dyn = w; at_dyn = v }
                k = v; sub(/\./, "p", k)
                printf "step_up_slope_ratio_%s = %.4f\nstep_dn_slope_ratio_%s = %.4f\n", k, su / iu, k, sd / id
            }
            printf "pump_memory_pct = %.3f\npump_dynamic_match_pct = %.3f\n", worst_mem, worst_dyn
            print "pump_memory_pct worst at " at_mem ", pump_dynamic_match_pct worst at " at_dyn " V" > "step.memory"
        }' step.cycles || fail "step figures failed (see $run/step.cycles)"
}

# Loop filter values at the corner
filter() {
    { deck_head filter; cat "$decks/filter.sp"; } > filter.sp
    simulate filter
    tagged filter.log filter: 1 > filter.rows || fail "filter values missing (see $run/filter.log)"
    awk '{ printf "lpf_c1_f %.5g\nlpf_r2_ohm %.5g\nlpf_c2_f %.5g\nlpf_r3_ohm %.5g\nlpf_c3_f %.5g\n", $2, $3, $4, $5, $6 }' \
        filter.rows >> "$part_rows"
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
    awk '{ printf "vlow_v %.5g\nvmid_v %.5g\nvhigh_v %.5g\n", $2, $3, $4 }' taps.rows >> "$part_rows"
    awk -v mid="$(awk '{ print $3 }' taps.rows)" '
        { if ($3 - mid > 0.01 || mid - $3 > 0.01) { print "the C2 node ends at " $3 " V, not at vmid " mid " V" > "/dev/stderr"; exit 1 }
          printf "preset_tau_s %.4g\n", ($5 - 500e-9) / log(100) }' preset.rows >> "$part_rows" \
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
# The vctrl values go from the top down in two chains that run side by side, and each run's time step is a
# fiftieth of the period found for the same band at the vctrl before (a faster ring). A chain's first vctrl takes
# its bands from the top down on the same rule.
ring_chains=("1.25 1.025 0.8" "0.575 0.35")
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

ring_chain() {     # $@ vctrl values, fastest first
    local vctrl name shortest longest chain=1
    shortest=$(printf '0.5n %.0s' 1 2 3 4 5 6 7 8)
    longest=$(printf '1.6n %.0s' 1 2 3 4 5 6 7 8)
    for vctrl in "$@"; do
        name=ring_${vctrl/./p}
        ring_deck "$vctrl" "$name" "$shortest" "$longest" "$chain" > "$name.sp"
        simulate "$name"
        tagged "$name.log" ring: 8 > "$name.rows" || fail "ring measures missing (see $run/$name.log)"
        awk '$6 < 50 { print "band " $2 " at " $3 " V had " $6 " points a cycle" > "/dev/stderr"; bad = 1 } END { exit bad }' \
            "$name.rows" || fail "ring time step too long (see $run/$name.log)"
        shortest=$(sort -k2,2n "$name.rows" | awk '{ printf "%.4g ", 1 / $4 }')
        longest=$(sort -k2,2n "$name.rows" | awk '{ printf "%.4g ", 1.3 / $4 }')
        chain=0
    done
}

ring() {
    local chain vctrl pid pids=() status=0
    for chain in "${ring_chains[@]}"; do
        ( ring_chain $chain ) &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    (( status == 0 )) || fail "a ring chain failed"
    : > ring.rows
    for vctrl in ${ring_chains[*]}; do cat "ring_${vctrl/./p}.rows" >> ring.rows; done
    sort -k2,2n -k3,3n ring.rows | awk '{ printf "ring_freq %d %s %.6g\n", $2, $3, $4 }' >> "$part_rows"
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
    echo "div_delay_s $(cat divider.delay)" >> "$part_rows"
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
    echo "refbuf_delay_s $(awk '{ print $1 }' refbuf.delay)" >> "$part_rows"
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
    echo "reg_step_s $(awk '{ print $1 }' regulator.step)" >> "$part_rows"
    awk '{ printf "reg_step_us = %.3f\nreg_vreg_code7_v = %.4f\nreg_vreg_code6_v = %.4f\n", $1 * 1e6, $2, $3 }' regulator.step
}

# The pump part runs first, because the charge, memory and step parts read its currents. The others share no
# deck or file, and each runs in a shell of its own whose rows, figures and messages are gathered in the order
# asked. A part's CPU time is that of its shell. The next part starts when none is running, or beside the running
# ones where two cores or more stand idle in each of three looks a second apart. That is meant for the filter fault's
# rerun of the model bench, which starts beside the other faults' short runs and finds the machine idle some seconds
# later; a single look at its start found them running, and in the CI run of 667c2f1 the rerun took its parts one
# after another. In the spec phase every core is taken, and extra processes there only slow the other benches:
# with every part side by side the spec phase of the CI run of 3ec9fad took 2178 s against 2082 s for 54527d6, and
# the supply benches, which start beside the model benches, took 1291 to 1550 s against 1084 to 1295 s. The charge
# part starts last, since its decks alone fill the machine, and on a busy machine it takes them five at a time at
# most. The decks are the same either way.
run_part() {     # $1 part
    local shell=$BASHPID
    part_rows=$run/rows.$1
    : > "$part_rows"
    "$1" > "figures.$1"
    figure "blocks_$1_cpu_s" "$(cpu "$shell" | awk '{ printf "%.1f", $1 }')" >> "figures.$1"
}
cores=$(nproc)
idle_cores() {
    local look running most=0
    for look in 1 2 3; do
        running=$(awk '{ split($4, count, "/"); print count[1] - 1 }' /proc/loadavg)
        if (( running > most )); then most=$running; fi
        if (( look < 3 )); then sleep 1; fi
    done
    echo $(( cores - most ))
}
if [[ " ${parts[*]} " = *" pump "* ]]; then
    ( run_part pump ) 2> errors.pump || { cat errors.pump >&2; fail "the pump part failed"; }
    cat rows.pump >> "$rows"
fi
waiting=()
for part in "${parts[@]}"; do
    if [ "$part" != pump ] && [ "$part" != charge ]; then waiting+=("$part"); fi
done
if [[ " ${parts[*]} " = *" charge "* ]]; then waiting+=(charge); fi
declare -A part_pid
failed=()
beside=0
while (( ${#waiting[@]} )) && (( ${#failed[@]} == 0 )); do
    running=0
    for part in "${!part_pid[@]}"; do
        if kill -0 "${part_pid[$part]}" 2> /dev/null; then
            running=$(( running + 1 ))
            continue
        fi
        wait "${part_pid[$part]}" || failed+=("$part")
        unset "part_pid[$part]"
    done
    (( ${#failed[@]} == 0 )) || break
    part=${waiting[0]}
    idle=$cores
    if (( running )) || [ "$part" = charge ]; then idle=$(idle_cores); fi
    if (( running )) && (( idle < 2 )); then continue; fi
    if (( running )); then beside=$(( beside + 1 )); fi
    if [ "$part" = charge ] && (( idle < 2 && charge_jobs > 5 )); then charge_jobs=5; fi
    ( run_part "$part" ) 2> "errors.$part" &
    part_pid[$part]=$!
    waiting=("${waiting[@]:1}")
done
for part in "${!part_pid[@]}"; do
    wait "${part_pid[$part]}" || failed+=("$part")
done
figure blocks_side_by_side "$beside"
for part in "${parts[@]}"; do
    [ -f "errors.$part" ] && cat "errors.$part" >&2
    (( ${#failed[@]} )) && continue
    cat "figures.$part"
    [ "$part" = pump ] || cat "rows.$part" >> "$rows"
done
(( ${#failed[@]} == 0 )) || fail "parts failed: ${failed[*]}"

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
