#!/usr/bin/env bash
# Noise rows for the loop model at the typical corner, appended to the parameter file given
set -euo pipefail

root=$PWD
out=${1:?usage: benches/noise.sh PARAMETER_FILE}
[[ $out = /* ]] || out=$root/$out
run=${SIGNOFF_DIR:?run folder}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}
vdd=${SIGNOFF_VDD:?supply}
corner=${SIGNOFF_CORNER:?corner}
decks=$root/benches/noise

fail() { echo "noise: $*" >&2; exit 1; }

[ "${SIGNOFF_PROCESS:-}" = tt ] || fail "the noise estimates are made at the typical corner only"
if [ -f "$out" ] && grep -Eq '^[[:space:]]*(ring_pn|ring_pn_carrier_hz|cp_noise|ref_pn)[[:space:]]' "$out"; then
    fail "$out already holds noise rows"
fi

# 491.52 MHz on the band nearest it at 0.8 V, between two points 0.1 V apart around the guessed lock voltage
target_hz=491.52e6
scan_vctrl=0.8

# impulse sensitivity: kicks into stage 1 every few cycles, spread over the cycle
kicks=24                # single-size kicks, one a phase step
kicks_double=6          # double-size kicks at every fourth phase, for linearity
kick_fc=4               # fC, a single kick
kick_spacing=4          # ring cycles from one kick to the next
settle_ns=12
max_step=10p            # 200 points a ring cycle

freeze_points=32        # bias points over the ring cycle for .noise
supply_points=4         # of these, the points where vreg and bias-line noise are read
fref=50e6
overlap_default=290e-12 # PFD reset overlap when OUT has no pfd_reset_s

cd "$run"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }
band_levels() { echo "band0_v=$(level $(( $1 & 1 ))) band1_v=$(level $(( $1 >> 1 & 1 ))) band2_v=$(level $(( $1 >> 2 & 1 )))"; }

# ngspice runs
# Each run is timed on its own, so the parts' CPU times add up even when runs share the wall clock.
spice() {
    local name=$1
    ( TIMEFORMAT='%3U %3S'; { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.cpu" ) || return 1
    ! grep -Eq '^Error|Timestep too small|aborted|failed!|singular matrix' "$name.log"
}
# independent runs side by side
spice_together() {
    local status=0 pid name pids=()
    for name in "$@"; do spice "$name" & pids+=($!); done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    [ "$status" -eq 0 ] || fail "a simulation failed (see the logs of $* in $run)"
}
cpu_of() { cat "$@" | awk '{ s += $1 + $2 } END { printf "%.1f", s }'; }

# one measure from a log, or stop
measure() {
    local value
    value=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "measure $2 is missing from $run/$1"
    echo "$value"
}

# rising crossings of column 2 through $2, with hysteresis 0.2 V either side
edges() {
    awk -v thr="$2" 'NR > 1 && $1 != last_t {
        if (state == 0 && $2 > thr + 0.2) state = -1
        if (state == 0 && $2 < thr - 0.2) state = 1
        if (state == 1 && $2 > thr && NR > 2) { printf "%.12e\n", last_t + ($1 - last_t) * (thr - last_v) / ($2 - last_v); state = -1 }
        else if (state == -1 && $2 < thr - 0.2) state = 1
        last_t = $1; last_v = $2 }' "$1"
}

ring_deck() {       # $1 title, $2 vctrl, $3 vref scale, $4 extra elements, $5 saved vectors, $6 control lines
    cat <<DECK
* $1
.include $header
.include $netlist
.param vctrl_v=$2 vref_scale=$3 $band_params
.include $decks/ring.sp
$4
.ic v(xvco.r1)=0 v(xvco.r2)=1.5
.save $5
.control
set num_threads=1
set wr_singlescale
set numdgt=12
$6
.endc
.end
DECK
}

# frequency, mean vreg and mean bias line over six periods after the start-up
frequency_lines="meas tran t_first when v(pll_clk)=$half rise=1 td=8n
meas tran t_last when v(pll_clk)=$half rise=7 td=8n
meas tran vreg_mean avg v(vreg) from=8n to=20n
meas tran vbn_mean avg v(xvco.vbn) from=8n to=20n"
ring_hz() {
    local first last
    first=$(measure "$1" t_first) || exit 1
    last=$(measure "$1" t_last) || exit 1
    awk -v a="$first" -v b="$last" 'BEGIN { if (b <= a) exit 1; printf "%.6e", 6 / (b - a) }'
}

# Band: the one nearest the target on the log scale at scan_vctrl, from the block characterisation's ring rows
# in the parameter file, which the model bench writes before this runs
read -r band scan_hz < <(awk -v t="$target_hz" -v v="$scan_vctrl" '
    $1 == "ring_freq" && $3 + 0 == v + 0 {
        d = log($4 / t); d = d < 0 ? -d : d
        if (!n++ || d < best) { best = d; pick = $2; hz = $4 }
    }
    END { if (n != 8) exit 1; print pick, hz }' "$out") || fail "$out has no ring_freq row for each band at $scan_vctrl V"
band_params=$(band_levels "$band")
read -r tune_low tune_high < <(awk -v t="$target_hz" -v f="$scan_hz" -v v="$scan_vctrl" 'BEGIN {
    g = v + (t / f - 1) / 0.55; printf "%.3f %.3f\n", g - 0.05, g + 0.05 }')

# Ring: control voltage and gains
for point in low high; do
    volts=tune_$point
    ring_deck "ring at vctrl ${!volts} V" "${!volts}" 1 "" "v(pll_clk) v(vreg) v(xvco.vbn)" \
        "tran $max_step 22n 0 $max_step
$frequency_lines" > tune_$point.sp
done
spice_together tune_low tune_high
f_low=$(ring_hz tune_low.log)
f_high=$(ring_hz tune_high.log)
vctrl=$(awk -v t="$target_hz" -v a="$f_low" -v b="$f_high" -v va="$tune_low" -v vb="$tune_high" 'BEGIN {
    v = va + (vb - va) * (t - a) / (b - a)
    if (b <= a || v < va - 0.1 || v > vb + 0.1) { print "band '"$band"' reaches " a " to " b " Hz" > "/dev/stderr"; exit 1 }
    printf "%.4f", v }') || fail "the target is out of reach of band $band near $tune_low to $tune_high V"
kvco=$(awk -v a="$f_low" -v b="$f_high" -v va="$tune_low" -v vb="$tune_high" 'BEGIN { printf "%.6e", (b - a) / (vb - va) }')

# Unkicked run at the target, and two short runs for the gains to vreg and to the NMOS bias line alone: the
# reference voltage 2% high (so vreg 2% high), and 5 uA pushed into vbn (about 8 mV up)
period=$(awk -v t="$target_hz" 'BEGIN { printf "%.6e", 1 / t }')
run_ns=$(awk -v p="$period" -v n=$(( kicks + kicks_double )) -v m="$kick_spacing" -v s="$settle_ns" \
    'BEGIN { printf "%d", s + (n * m + 3) * p * 1e9 * 1.05 }')
ring_deck "ring at vctrl $vctrl V, unkicked" "$vctrl" 1 "" \
    "v(pll_clk) v(vreg) v(xvco.vbn) v(xvco.r1) v(xvco.r2) v(xvco.r3) v(xvco.r4) v(xvco.r5)" \
    "tran $max_step ${run_ns}n 0 $max_step
$frequency_lines
wrdata reference.dat v(xvco.r1) v(xvco.r2) v(xvco.r3) v(xvco.r4) v(xvco.r5) v(vreg)" > reference.sp
ring_deck "ring at vctrl $vctrl V, reference 2% high" "$vctrl" 1.02 "" "v(pll_clk) v(vreg) v(xvco.vbn)" \
    "tran $max_step 22n 0 $max_step
$frequency_lines" > supply.sp
ring_deck "ring at vctrl $vctrl V, NMOS bias line pushed up" "$vctrl" 1 "ipush 0 xvco.vbn 5u" "v(pll_clk) v(vreg) v(xvco.vbn)" \
    "tran $max_step 22n 0 $max_step
$frequency_lines" > bias_line.sp
spice_together reference supply bias_line
f_nominal=$(ring_hz reference.log)
gain() {            # $1 log, $2 mean to step
    local moved before after
    moved=$(ring_hz "$1") || exit 1
    before=$(measure reference.log "$2") || exit 1
    after=$(measure "$1" "$2") || exit 1
    awk -v a="$f_nominal" -v b="$moved" -v va="$before" -v vb="$after" \
        'BEGIN { if (vb - va < 0.003) exit 1; printf "%.6e", (b - a) / (vb - va) }'
}
kreg=$(gain supply.log vreg_mean) || fail "vreg did not follow the reference voltage (see $run/supply.log)"
kline=$(gain bias_line.log vbn_mean) || fail "vbn did not move with the pushed current (see $run/bias_line.log)"

# ring node threshold, half the regulated swing
node_thr=$(awk 'NR > 1 { s += $NF; n++ } END { printf "%.4f", s / n / 2 }' reference.dat)
edges reference.dat "$node_thr" > reference.edges
carrier=$(awk -v s="$settle_ns" '$1 > s * 1e-9 { if (!n++) a = $1; b = $1 } END { printf "%.6e", (n - 1) / (b - a) }' reference.edges)

# Impulse sensitivity
# Kick k lands kick_spacing cycles after kick k-1 at a phase past the unkicked run's stage-1 rising edge, and its
# phase step is read at the edge kick_spacing - 1 cycles on, against the unkicked run, less the steps before it.
# Triangles 20 ps wide at the base, so the peak current is the charge over 10 ps.
awk -v n="$kicks" -v n2="$kicks_double" -v q="$kick_fc" -v m="$kick_spacing" -v s="$settle_ns" '
    { edge[NR] = $1 }
    END {
        first = 1
        while (edge[first] < s * 1e-9) first++
        for (k = 0; k < n + n2; k++) {
            phase = k < n ? k / n : (k - n) * (n / n2) / n
            e = first + k * m
            if (e + m > NR) { print "the unkicked run is too short for the kicks" > "/dev/stderr"; exit 1 }
            printf "%d %.6e %.3e %d %d\n", k, edge[e] + phase * (edge[e + 1] - edge[e]), (k < n ? q : 2 * q) * 1e-15, e, e + m - 1
        }
    }' reference.edges > kicks.tsv || fail "kick schedule failed"
kick_pwl=$(awk 'BEGIN { printf "0 0" } { printf " %.6e 0 %.6e %.6e %.6e 0", $2 - 10e-12, $2, $3 / 10e-12, $2 + 10e-12 }' kicks.tsv)
ring_deck "ring at vctrl $vctrl V, kicked" "$vctrl" 1 "ikick 0 xvco.r1 pwl($kick_pwl)" "v(xvco.r1)" \
    "tran $max_step ${run_ns}n 0 $max_step
wrdata kicked.dat v(xvco.r1)" > kicked.sp

# Bias points for .noise: the five ring nodes over the unkicked run's last whole cycle, at evenly spread phases
awk -v j="$freeze_points" '
    FILENAME == "reference.edges" { edge[++n] = $1; next }
    FNR == 1 {
        start = edge[n - 2]; stop = edge[n - 1]
        for (i = 0; i < j; i++) at[i] = start + i / j * (stop - start)
        i = 0
    }
    FNR > 1 && i < j && $1 >= at[i] && FNR > 2 {
        while (i < j && $1 >= at[i]) {
            w = (at[i] - last[1]) / ($1 - last[1])
            printf "%.5f", i / j
            for (c = 2; c <= 6; c++) printf " %.6f", last[c] + w * ($c - last[c])
            printf "\n"
            i++
        }
    }
    FNR > 1 { for (c = 1; c <= 6; c++) last[c] = $c }
    END { if (i < j) exit 1 }' reference.edges reference.dat > freeze.tsv || fail "no whole cycle to freeze in $run/reference.dat"

# One deck holds every bias point. The stage-1 node current is read through a 1 ohm transresistance, so its
# noise comes out in A/rtHz. vreg and the ring's bias line are read at every few points only.
{
    cat <<DECK
* ring frozen over its cycle, .noise at each point
.include $header
.include $netlist
.param vctrl_v=$vctrl vref_scale=1 $band_params
.include $decks/ring.sp
.include $decks/freeze.sp
* KLU breaks .noise
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
DECK
    while read -r phase v1 v2 v3 v4 v5; do
        point=$(awk -v p="$phase" -v j="$freeze_points" 'BEGIN { printf "%d", p * j + 0.5 }')
        echo "alter vforce1 dc = $v1"
        echo "alter vforce2 dc = $v2"
        echo "alter vforce3 dc = $v3"
        echo "alter vforce4 dc = $v4"
        echo "alter vforce5 dc = $v5"
        outputs="v(sense):iinject:stage"
        (( point % (freeze_points / supply_points) )) || outputs+=" v(vreg):vctl:vreg v(xvco.vbn):vctl:vbn"
        for item in $outputs; do
            IFS=: read -r node source name <<<"$item"
            echo "noise $node $source dec 2 1e3 1e8 1"
            echo "setplot noise1"
            echo "wrdata ${name}_$point.dat all"
            echo "destroy all"
        done
    done < freeze.tsv
    echo ".endc"
    echo ".end"
} > freeze.sp

spice_together kicked freeze
edges kicked.dat "$node_thr" > kicked.edges
[ "$(wc -l < reference.edges)" -eq "$(wc -l < kicked.edges)" ] || fail "the kicked run lost or gained a ring edge"

# ISF in rad/C, the phase advance over the injected charge, so no qmax is needed. Each kick's phase is taken
# from the kicked run's own edge before it, because the earlier kicks have moved that run by up to 1% of a cycle,
# which on the steep flanks of the ISF is a 20% error.
awk '
    FILENAME == "reference.edges" { ref[++n] = $1; next }
    FILENAME == "kicked.edges" { kick[FNR] = $1; next }
    {
        period = ref[$4 + 1] - ref[$4]
        phase = ($2 - kick[$4]) / period
        phase -= phase >= 1 ? 1 : phase < 0 ? -1 : 0
        shift = kick[$5] - ref[$5]
        printf "%.5f %.6e %.3e\n", phase, -2 * 3.141592653589793 * (shift - previous) / period / $3, $3
        previous = shift
    }' reference.edges kicked.edges kicks.tsv > kicked_isf.tsv
single=$(awk '{ print $3 }' kicks.tsv | sort -g | head -1)
awk -v q="$single" '$3 == q' kicked_isf.tsv | sort -g > isf.tsv
awk -v q="$single" '$3 != q' kicked_isf.tsv > isf_double.tsv

# periodic linear interpolation in isf.tsv, for awk programs that read it first
isf_function='
    FILENAME == "isf.tsv" { isf_phase[++isf_count] = $1; isf_value[isf_count] = $2; next }
    function isf(phase,   i, a, b, pa, pb) {
        phase -= int(phase); if (phase < 0) phase += 1
        for (i = 1; i <= isf_count && isf_phase[i] <= phase; i++) ;
        a = i - 1; b = i
        if (a < 1) { a = isf_count; pa = isf_phase[a] - 1 } else pa = isf_phase[a]
        if (b > isf_count) { b = 1; pb = isf_phase[b] + 1 } else pb = isf_phase[b]
        return isf_value[a] + (phase - pa) / (pb - pa) * (isf_value[b] - isf_value[a])
    }'

# Linearity: rms of the double kicks against the single-kick ISF at the same phases
linearity=$(awk "$isf_function"'
    { d += $2 ^ 2; s += isf($1) ^ 2; n++ }
    END { if (n < 2 || s <= 0) exit 1; x = 100 * (sqrt(d / s) - 1); printf "%.1f", x < 0 ? -x : x }' isf.tsv isf_double.tsv) \
    || fail "too few double kicks (see $run/kicked_isf.tsv)"
awk -v l="$linearity" 'BEGIN { exit !(l <= 10) }' || fail "double kicks move the phase ${linearity}% off twice a single kick"
ring_cpu=$(cpu_of tune_low.cpu tune_high.cpu reference.cpu supply.cpu bias_line.cpu kicked.cpu freeze.cpu)

# Device contributions from a noise1 dump: "f power flicker device" for the devices matching $2, and
# "f total input" for the whole output. The kit gives some fully-on switches negative thermal noise, which
# reads low or nan, so every density must be a non-negative number and the devices must add up to the total.
contributions() {
    awk -v pick="$2" '
        NR == 1 {
            for (c = 1; c <= NF; c++) {
                name = $c
                if (name == "onoise_spectrum") total = c
                else if (name == "inoise_spectrum") input = c
                else if (name ~ /[._]1overf$/) { sub(/[._]1overf$/, "", name); flicker[name] = c }
                else if (name ~ /^onoise[._]/ && name !~ /\.(id|ig[bds]|rb[dps][bsd]|r[dgs])$|_thermal$/) device[name] = c
            }
            if (!total || !input) { print "no totals in " FILENAME > "/dev/stderr"; exit 1 }
            next
        }
        {
            for (c = 2; c <= NF; c++) if ($c !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) {
                print FILENAME ": bad density " $c " at " $1 " Hz" > "/dev/stderr"; exit 1 }
            sum = 0
            for (name in device) sum += $device[name] ^ 2
            if (sum > 1.01 * $total ^ 2 || sum < 0.99 * $total ^ 2) {
                print FILENAME ": devices add up to " sum " against " $total ^ 2 " at " $1 " Hz" > "/dev/stderr"; exit 1 }
            printf "%s %.6e %.6e total\n", $1, $total ^ 2, $input ^ 2
            for (name in device) if (name ~ pick) {
                f = name in flicker ? $flicker[name] ^ 2 : 0
                printf "%s %.6e %.6e %s\n", $1, $device[name] ^ 2, f, name
            }
        }' "$1"
}

# Ring devices by the nets on their channels or bodies, since the extracted ring numbers its devices afresh:
# stage 1 (its starving nodes and bank switches), the control path (V-to-I, floor and mirrors) and the NMOS
# mirror alone. A device's gate does not count, so the starving devices stay out of the control path.
vco_devices() {
    awk -v nets="$1" '
        BEGIN { n = split(nets, list, " "); for (k = 1; k <= n; k++) want[list[k]] = 1 }
        $1 == ".subckt" && $2 == "vco" { on = 1; next }
        on && $1 == ".ends" { exit }
        on && /^\+/ { line = line " " substr($0, 2); next }
        on { take(line); line = $0 }
        END { take(line) }
        function take(text,   field, count, k, model) {
            count = split(text, field, " ")
            if (count < 4 || field[1] !~ /^[xX]/) return
            for (model = 2; model <= count && field[model] !~ /^sky130_fd_pr__/; model++) ;
            if (model > count || field[model] ~ /^sky130_fd_pr__cap/) return
            for (k = 2; k < model; k++) if (field[k] in want && !(field[model] ~ /fet/ && k == 3)) {
                names = names (names == "" ? "" : "|") tolower(field[1]); return }
        }
        END { if (names == "") exit 1; print "\\.xvco\\.(" names ")\\." }' "$netlist"
}
stage_devices=$(vco_devices "vp1 vn1 bk0_1 bk1_1 bk2_1") || fail "no stage-1 devices in $netlist"
control_devices=$(vco_devices "vbp vbn sin sfl") || fail "no control-path devices in $netlist"
line_devices=$(vco_devices "vbn") || fail "no NMOS mirror devices in $netlist"
supply_devices='\.(xldo|xbias)\.'
: > stage.tsv
: > vreg.tsv
: > vbn.tsv
for (( point = 0; point < freeze_points; point++ )); do
    contributions stage_$point.dat "$stage_devices" > part.tsv || fail "bad stage noise at point $point (see $run/freeze.log)"
    awk -v p="$point" '{ print p, $0 }' part.tsv >> stage.tsv
    (( point % (freeze_points / supply_points) )) && continue
    contributions vreg_$point.dat "$supply_devices" > part.tsv || fail "bad vreg noise at point $point (see $run/freeze.log)"
    awk -v p="$point" '{ print p, $0 }' part.tsv >> vreg.tsv
    contributions vbn_$point.dat "$control_devices" > part.tsv || fail "bad bias-line noise at point $point (see $run/freeze.log)"
    awk -v p="$point" '{ print p, $0 }' part.tsv >> vbn.tsv
done

# Phase noise, Hajimiri and Lee with the ISF in rad/C:
#   five stages, white: <h^2 S_white> / (2 w^2), flicker: sum over devices of <h sqrt(S_flicker)>^2 / (2 w^2)
#   slow sources: K^2 S_v / (2 f^2). The V-to-I devices ahead of the PMOS diode move both bias lines, so their
#   noise is referred to vctrl through vctrl's own gain to vbn and takes kvco. The NMOS mirror (xmpm, xmnd)
#   moves vbn alone and takes the measured gain to vbn. vreg takes its gain from the reference voltage step.
# Columns: offset, total, stage white, stage flicker, V-to-I, NMOS mirror, vreg (dBc/Hz)
awk -v j="$freeze_points" -v kvco="$kvco" -v kline="$kline" -v kreg="$kreg" -v points="$supply_points" \
    -v line_devices="$line_devices" "$isf_function"'
    FILENAME == "stage.tsv" {
        if ($5 == "total") next
        f[$2] = 1
        white[$2, $1] += $3 - $4
        c0[$2, $5] += isf($1 / j) * sqrt($4) / j
        devices[$2, $5] = 1
        next
    }
    FILENAME == "vreg.tsv" { if ($5 != "total") supply[$2] += $3 / points; next }
    FILENAME == "vbn.tsv" {
        if ($5 == "total") gain[$2, $1] = $3 / $4
        else if ($5 ~ line_devices) line[$2] += $3 / points
        else control[$2, $1] += $3
        next
    }
    function db(x) { if (x <= 0) { print "no noise at " freq " Hz" > "/dev/stderr"; exit 1 } return 10 * log(x) / log(10) }
    END {
        pi = 3.141592653589793
        for (freq in f) {
            w = 0
            for (p = 0; p < j; p++) w += isf(p / j) ^ 2 * white[freq, p] / j
            flick = 0
            for (key in devices) { split(key, part, SUBSEP); if (part[1] == freq) flick += c0[key] ^ 2 }
            stages = 5 * (w + flick) / (2 * (2 * pi * freq) ^ 2)
            ctl = 0
            for (p = 0; p < j; p++) if ((freq, p) in control) ctl += control[freq, p] / gain[freq, p] / points
            ctl = kvco ^ 2 * ctl / (2 * freq ^ 2)
            mirror = kline ^ 2 * line[freq] / (2 * freq ^ 2)
            reg = kreg ^ 2 * supply[freq] / (2 * freq ^ 2)
            printf "%.6e %.2f %.2f %.2f %.2f %.2f %.2f\n", freq, db(stages + ctl + mirror + reg),
                db(5 * w / (2 * (2 * pi * freq) ^ 2)), db(5 * flick / (2 * (2 * pi * freq) ^ 2)), db(ctl), db(mirror), db(reg)
        }
    }' isf.tsv stage.tsv vreg.tsv vbn.tsv | sort -g > ring_pn.tsv || fail "ring phase noise failed (see $run/ring_pn.tsv)"
[ "$(wc -l < ring_pn.tsv)" -ge 8 ] || fail "ring phase noise has fewer than 8 offsets (see $run/ring_pn.tsv)"

# Pump: output current noise with both switches on (the PFD reset overlap) and both off, held at the lock voltage
overlap=$( { awk '$1 == "pfd_reset_s" { print $2; exit }' "$out" 2>/dev/null || true; } )
overlap=${overlap:-$overlap_default}
awk -v t="$overlap" 'BEGIN { exit !(t > 0 && t < 20e-9) }' || fail "pfd_reset_s $overlap is not a time within the reference period"
cat > noise_pump.sp <<DECK
* pump output noise, both switches on, then both off
.include $header
.include $netlist
.param vout_v=$vctrl
.include $decks/pump.sp
* KLU breaks .noise
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
noise v(sense) iinject dec 2 1e3 1e8 1
setplot noise1
wrdata pump_on.dat all
destroy all
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = 0
alter vdnb dc = $vdd
noise v(sense) iinject dec 2 1e3 1e8 1
setplot noise1
wrdata pump_off.dat all
destroy all
.endc
.end
DECK

# Reference buffer: noise at the input level that puts its output at half supply, and the edge slope there
cat > noise_refbuf.sp <<DECK
* reference buffer noise at its threshold, and its edge at 50 MHz
.include $header
.include $netlist
.include $decks/refbuf.sp
* KLU breaks .noise
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
* 30 to 70% of the supply only: in the kit's HSPICE compatibility mode each DC point costs about 7 ms
dc vclock $(awk -v v="$vdd" 'BEGIN { print 0.3 * v, 0.7 * v }') 2m
meas dc threshold when v(ref_clk)=$half cross=1
alter vclock dc = \$&threshold
noise v(ref_clk) vclock dec 10 1e3 1e11 1
setplot noise1
wrdata refbuf_noise.dat all
destroy all
tran 5p 28n 0 5p
meas tran t_below when v(ref_clk)=$(awk -v h="$half" 'BEGIN { print h - 0.1 }') rise=2
meas tran t_above when v(ref_clk)=$(awk -v h="$half" 'BEGIN { print h + 0.1 }') rise=2
.endc
.end
DECK
spice_together noise_refbuf noise_pump
measure noise_refbuf.log threshold > /dev/null

contributions pump_on.dat '\.(xcp|xbias)\.' > pump_on.tsv || fail "bad pump noise, switches on (see $run/noise_pump.log)"
contributions pump_off.dat '\.(xcp|xbias)\.' > pump_off.tsv || fail "bad pump noise, switches off (see $run/noise_pump.log)"
awk -v on="$overlap" -v fref="$fref" '
    $4 == "total" { next }
    FILENAME == "pump_on.tsv" { s[$1] += on * fref * $2; next }
    { s[$1] += (1 - on * fref) * $2 }
    END { for (f in s) printf "%.6e %.6e\n", f, s[f] }' pump_on.tsv pump_off.tsv | sort -g > cp_noise.tsv
[ "$(awk '$2 > 0' cp_noise.tsv | wc -l)" -ge 8 ] || fail "pump noise has fewer than 8 offsets (see $run/cp_noise.tsv)"

# Each 50 MHz edge samples the output noise, so the noise above 25 MHz folds into the band: the integrated
# density over 1 kHz to 100 GHz is added as a white floor of 2 sigma^2 / fref.
below=$(measure noise_refbuf.log t_below)
above=$(measure noise_refbuf.log t_above)
slope=$(awk -v a="$below" -v b="$above" 'BEGIN { if (b <= a) exit 1; printf "%.6e", 0.2 / (b - a) }') \
    || fail "no rising edge on ref_clk (see $run/noise_refbuf.log)"
contributions refbuf_noise.dat '\.xrefbuf\.' > refbuf.tsv || fail "bad buffer noise (see $run/noise_refbuf.log)"
awk -v fref="$fref" -v slope="$slope" '
    $4 == "total" { next }
    !($1 in s) { freq[++n] = $1 + 0; key[n] = $1 }
    { s[$1] += $2 }
    END {
        for (i = 2; i <= n; i++) for (k = i; k > 1 && freq[k - 1] > freq[k]; k--) {
            t = freq[k]; freq[k] = freq[k - 1]; freq[k - 1] = t
            t = key[k]; key[k] = key[k - 1]; key[k - 1] = t
        }
        for (i = 2; i <= n; i++) sigma2 += (s[key[i]] + s[key[i - 1]]) / 2 * (freq[i] - freq[i - 1])
        pi = 3.141592653589793
        for (i = 1; i <= n; i++) {
            d = log(freq[i]) / log(10) * 2
            if (d - int(d + 0.5) > 1e-3 || int(d + 0.5) - d > 1e-3 || freq[i] > 1.01e8) continue
            printf "%.6e %.2f\n", freq[i], 10 * log((2 * pi * fref) ^ 2 * (s[key[i]] + 2 * sigma2 / fref) / slope ^ 2 / 2) / log(10)
        }
    }' refbuf.tsv > ref_pn.tsv
[ "$(wc -l < ref_pn.tsv)" -ge 8 ] || fail "reference buffer noise has fewer than 8 offsets (see $run/ref_pn.tsv)"
pump_cpu=$(cpu_of noise_pump.cpu)
refbuf_cpu=$(cpu_of noise_refbuf.cpu)

# Rows for the loop model
{
    echo "# noise estimates from the schematic at $corner (benches/noise.sh): ISF and .noise, not a periodic noise analysis"
    echo "ring_pn_carrier_hz $carrier"
    awk '{ printf "ring_pn %g %s\n", $1, $2 }' ring_pn.tsv
    awk '{ printf "cp_noise %g %.4e\n", $1, $2 }' cp_noise.tsv
    awk '{ printf "ref_pn %g %s\n", $1, $2 }' ref_pn.tsv
} >> "$out"

# Figures
at_1mhz() { awk '$1 > 0.99e6 && $1 < 1.01e6 { print; found = 1 } END { exit !found }' "$1" || fail "no 1 MHz row in $run/$1"; }
ring_row=$(at_1mhz ring_pn.tsv)
read -r _ ring_total ring_white ring_flicker ring_v_to_i ring_mirror ring_vreg <<<"$ring_row"
cp_row=$(at_1mhz cp_noise.tsv)
ref_row=$(at_1mhz ref_pn.tsv)
isf_lines=$(awk "$isf_function"'
    END { for (i = 0; i < 200; i++) { h = isf(i / 200); s += h / 200; s2 += h ^ 2 / 200 }
        printf "isf_rms_rad_per_fc = %.4f\nisf_dc_rad_per_fc = %.5f\n", sqrt(s2) * 1e-15, s * 1e-15 }' isf.tsv)
awk -v f="$carrier" 'BEGIN { printf "ring_carrier_mhz = %.2f\n", f / 1e6 }'
echo "ring_band = $band"
echo "ring_vctrl_v = $vctrl"
awk -v a="$kvco" -v b="$kreg" -v c="$kline" 'BEGIN {
    printf "ring_kvco_mhz_per_v = %.1f\nring_kreg_mhz_per_v = %.1f\nring_kvbn_mhz_per_v = %.1f\n", a / 1e6, b / 1e6, c / 1e6 }'
echo "$isf_lines"
echo "isf_linearity_pct = $linearity"
echo "ring_pn_1mhz_dbc = $ring_total"
echo "ring_pn_1mhz_stage_white_dbc = $ring_white"
echo "ring_pn_1mhz_stage_flicker_dbc = $ring_flicker"
echo "ring_pn_1mhz_v_to_i_dbc = $ring_v_to_i"
echo "ring_pn_1mhz_mirror_dbc = $ring_mirror"
echo "ring_pn_1mhz_vreg_dbc = $ring_vreg"
awk -v s="${cp_row#* }" 'BEGIN { printf "cp_noise_1mhz_pa_per_rthz = %.3f\n", sqrt(s) * 1e12 }'
awk -v t="$overlap" 'BEGIN { printf "cp_overlap_ps = %.0f\n", t * 1e12 }'
echo "ref_pn_1mhz_dbc = ${ref_row#* }"
echo "noise_ring_cpu_s = $ring_cpu"
echo "noise_pump_cpu_s = $pump_cpu"
echo "noise_refbuf_cpu_s = $refbuf_cpu"
echo "noise_cpu_s = $(awk -v a="$ring_cpu" -v b="$pump_cpu" -v c="$refbuf_cpu" 'BEGIN { printf "%.1f", a + b + c }')"
