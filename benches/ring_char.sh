# Ring characterisation and warm-start parameter file, sourced by the loop and supply benches
# The bench sets root, run, corner, vdd, header, netlist, nint and target_mhz, defines fail, and works in $run.

level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# Kit cells for the logic's output drivers and the SoC load, into kit_cells.spice
kit_cells() {
    local library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice cell files=()
    for cell in "$@"; do
        awk -v cell="sky130_fd_sc_hd__$cell" '$1 == ".subckt" && $2 == cell { on = 1 } on { print } on && $1 == ".ends" { exit }' \
            "$library" > "kit_$cell.spice"
        grep -q '^\.ends' "kit_$cell.spice" || fail "sky130_fd_sc_hd__$cell is not in $library"
        files+=("kit_$cell.spice")
    done
    cat "${files[@]}" > kit_cells.spice
}

# The model's pump, filter and reference buffer figures, beside the runs that follow the ring characterisation
# The model of these benches works near one operating point, so the charge curve is taken at one output voltage,
# the one of the model bench's grid nearest the lock voltage, which the model then uses at every voltage. It goes
# only as far out as the bench's model reads it ($1, LEAD or LEAD LAG in ns, see CHARGE_REACH_NS in
# benches/blocks.sh), and its two decks run at once. With "bracket" the curve is taken instead at the three grid
# voltages around the lock voltage and at the lock voltage itself, for the spur mode's cycle-by-cycle comparison
# across vctrl. The charge does not follow a straight line between grid voltages: at ss and 0.943 V it sat 0.5 fC
# under the line between 0.8 and 1.05 V at every phase to +-1.25 ns (pump without memory, block characterisation).
start_block_characterisation() {     # $1 reach, $2 optional: bracket
    local volts
    volts=$(awk -v v="${vctrl:?characterise the ring first}" -v bracket="${2:-}" 'BEGIN {
        if (bracket == "bracket") {
            if (v < 0.55) near = "0.35 0.55 0.8"; else if (v > 1.05) near = "0.8 1.05 1.25"; else near = "0.55 0.8 1.05"
            n = split(near, three, " ")
            lock = sprintf("%.3f", v); sub(/0+$/, "", lock); sub(/\.$/, "", lock)
            if (v < 0.35 || v > 1.25) lock = ""
            for (k = 1; k <= n; k++) { d = v - three[k]; if (d < 0) d = -d; if (d < 0.005) lock = "" }
            print near (lock == "" ? "" : " " lock)
            exit
        }
        n = split("0.35 0.55 0.8 1.05 1.25", grid, " ")
        for (k = 1; k <= n; k++) { d = v - grid[k]; if (d < 0) d = -d; if (k == 1 || d < best) { best = d; pick = grid[k] } }
        print pick }')
    (cd "$root" && CHARGE_VOLTS=$volts CHARGE_REACH_NS=$1 CHARGE_JOBS=2 benches/blocks.sh "$run/block_params.txt" pump charge filter refbuf) \
        > blocks.log 2>&1 &
    blocks_pid=$!
    trap 'kill "$blocks_pid" 2>/dev/null || true' EXIT
}

# Ring characterisation
# The regulator, ring, ring buffer and divider of the loop. The ring runs for lead_ns first, because the
# regulator settles from its operating point (where the ring is stalled) over about 150 ns; each step is
# then timed over six periods. The divider delay and the regulator's settled state come from the last run.
segment=30              # ns a step
lead_ns=200
char_deck() {           # $1 band PWL points, $2 vctrl PWL points, $3 steps
    echo "* ring characterisation at $corner"
    echo ".include $header"
    echo ".include $netlist"
    cat <<DECK
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vctl vctrl 0 pwl($2)
vb0 band0 0 pwl($(cut -d'|' -f1 <<<"$1"))
vb1 band1 0 pwl($(cut -d'|' -f2 <<<"$1"))
vb2 band2 0 pwl($(cut -d'|' -f3 <<<"$1"))
vp0 p0 0 $(level $(( (nint - 8) & 1 )))
vp1 p1 0 $(level $(( (nint - 8) >> 1 & 1 )))
vp2 p2 0 $(level $(( (nint - 8) >> 2 & 1 )))
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf
xmmd pll_clk p0 p1 p2 div_out vdd 0 mmd
rcp_load ibias_cp vdd 20k
rota_load ibias_ota vdd 20k
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 30f
cw_div_out div_out 0 20f
cw_vreg vreg 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)=1.5
.save v(pll_clk) v(div_out) $(ldo_nodes | sed 's/.*/v(&)/' | tr '\n' ' ')
.control
set num_threads=1
tran 20p $(( lead_ns + $3 * segment ))n
DECK
    for (( k = 0; k < $3; k++ )); do
        echo "meas tran ta$k when v(pll_clk)=$half rise=1 td=$(( lead_ns + k * segment + 8 ))n"
        echo "meas tran tb$k when v(pll_clk)=$half rise=7 td=$(( lead_ns + k * segment + 8 ))n"
        echo "echo \"step $k \$&ta$k \$&tb$k\""
    done
    # divider delay: the ring edge that the last divider edge follows
    echo "meas tran tdiv when v(div_out)=$half rise=last"
    echo "let tfrom = tdiv - 1.5e-9"
    echo "meas tran tring when v(pll_clk)=$half rise=1 td=\$&tfrom"
    echo "echo \"divider \$&tring \$&tdiv\""
    echo "let last = length(time) - 1"
    ldo_nodes | while read -r node; do echo "let state = v($node)[last]"; echo "echo \"state $node \$&state\""; done
    echo ".endc"
    echo ".end"
}

# Regulator nodes whose settled voltages start the transistor run
ldo_nodes() {
    echo vreg
    awk '$1 == ".subckt" && $2 == "ldo" { on = 1; next } on && $1 == ".ends" { exit }
        on && /^x/ { for (k = 2; k <= NF && $k !~ /^sky130_fd_pr__/ && $k !~ /=/; k++) print $k }' "$netlist" |
        grep -vxE 'vrefb|ss[0-2]|vreg|ibias|vdd|vss' | sort -u | sed 's/^/xldo./'
}

# PWL of a held level per step: $1 values, one a step
staircase() {
    local k=0 out="" value
    for value in "$@"; do
        out+="$(( k == 0 ? 0 : lead_ns + k * segment ))n $value $(( lead_ns + (k + 1) * segment - 1 ))n $value "
        k=$(( k + 1 ))
    done
    echo "${out% }"
}

# MHz of each step, from a characterisation log
step_mhz() {
    awk '/^step / {
        if ($3 !~ /^[0-9.eE+-]+$/ || $4 !~ /^[0-9.eE+-]+$/ || $4 <= $3) { print "bad step: " $0 > "/dev/stderr"; bad = 1; exit 1 }
        printf "%.3f\n", 6e-6 / ($4 - $3)
    }
    END { if (bad) exit 1 }' "$1"
}

bits() { local k; for k in 0 1 2 3 4 5 6 7; do level $(( k >> $1 & 1 )); done; }

# ngspice on a characterisation deck ($1) into its log ($2), once a sign-off run
# The loop and supply benches characterise the ring at each corner with the same deck, so the first bench to reach
# it runs it and the other waits for that run and copies its log, which is all that the characterisation reads. The
# runs are found by the deck's text with the header's and netlist's contents in place of their include lines, less
# comment lines, in a folder beside the benches' run folders, which sign-off empties at the start of every run. A
# bench that takes the log counts no CPU for it in its cpu_s, but its wait counts in its wall time and time-out.
ring_runs=$run/../../ring_runs
char_run() {
    local key
    key=$( { grep -v '^\.include ' "$1"; grep -v '^\*' "$header"; grep -v '^\*' "$netlist"; } | sha256sum | cut -c1-32)
    mkdir -p "$ring_runs"
    (
        flock 9
        if [ -f "$ring_runs/$key.log" ]; then
            cp "$ring_runs/$key.log" "$2"
            echo "ring characterisation: the log of $1 is that of $(cat "$ring_runs/$key.from")" >&2
            exit 0
        fi
        ngspice -b "$1" > "$2" 2>&1 || exit 1
        echo "$run/$1" > "$ring_runs/$key.from"
        cp "$2" "$ring_runs/$key.tmp"
        mv "$ring_runs/$key.tmp" "$ring_runs/$key.log"
    ) 9> "$ring_runs/$key.lock"
}

# Every band at 0.8 V, then five points of the band nearest the target; sets band, volts, curve, vctrl and
# div_delay, and prints the char_ figures
characterise_ring() {
    band_pwl="$(staircase $(bits 0))|$(staircase $(bits 1))|$(staircase $(bits 2))"
    char_deck "$band_pwl" "$(staircase 0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.8)" 8 > bands.sp
    char_run bands.sp bands.log || fail "band characterisation failed (see $run/bands.log)"
    mapfile -t at_mid < <(step_mhz bands.log) || fail "band characterisation gave no frequency (see $run/bands.log)"
    [ "${#at_mid[@]}" -eq 8 ] || fail "expected 8 band frequencies, found ${#at_mid[@]} (see $run/bands.log)"

    # The band nearest the target at vmid, on the log scale; its curve is then taken around a first guess of the
    # lock voltage from a gain of 0.55 of the band's frequency per volt.
    band=$(printf '%s\n' "${at_mid[@]}" | awk -v t="$target_mhz" '
        { d = log($1 / t); d = d < 0 ? -d : d; if (NR == 1 || d < best) { best = d; pick = NR - 1 } } END { print pick }')
    guess=$(awk -v t="$target_mhz" -v f="${at_mid[$band]}" 'BEGIN {
        v = 0.8 + (t / f - 1) / 0.55; if (v < 0.5) v = 0.5; if (v > 1.1) v = 1.1; printf "%.3f", v }')
    mapfile -t volts < <(awk -v g="$guess" 'BEGIN { for (k = -2; k <= 2; k++) printf "%.3f\n", g + 0.06 * k }')
    fixed=""
    for bit in 0 1 2; do
        fixed+="$(staircase $(for v in "${volts[@]}"; do level $(( band >> bit & 1 )); done))|"
    done
    char_deck "${fixed%|}" "$(staircase "${volts[@]}")" 5 > curve.sp
    char_run curve.sp curve.log || fail "tuning characterisation failed (see $run/curve.log)"
    mapfile -t curve < <(step_mhz curve.log) || fail "tuning characterisation gave no frequency (see $run/curve.log)"
    [ "${#curve[@]}" -eq 5 ] || fail "expected 5 tuning points, found ${#curve[@]} (see $run/curve.log)"

    # vctrl for the target, from the fitted curve
    printf '%s %s\n' "${volts[0]}" "${curve[0]}" "${volts[1]}" "${curve[1]}" "${volts[2]}" "${curve[2]}" \
        "${volts[3]}" "${curve[3]}" "${volts[4]}" "${curve[4]}" > curve.tsv
    vctrl=$(awk -v t="$target_mhz" '{ v[NR] = $1; f[NR] = $2 } END {
        for (k = 1; k < NR; k++) if (f[k + 1] <= f[k]) { print "the curve is not monotonic" > "/dev/stderr"; exit 1 }
        if (t < f[1] || t > f[NR]) { print "the target is outside the characterised points" > "/dev/stderr"; exit 1 }
        for (k = 1; k < NR; k++) if (t <= f[k + 1]) { printf "%.5f", v[k] + (v[k + 1] - v[k]) * (t - f[k]) / (f[k + 1] - f[k]); exit }
    }' curve.tsv) || fail "the target is outside band $band's characterised points (see $run/curve.tsv)"
    read -r tring tdiv < <(awk '/^divider / { print $2, $3 }' curve.log)
    div_delay=$(awk -v a="$tring" -v b="$tdiv" 'BEGIN { d = b - a; if (!(d > 0 && d < 1.5e-9)) exit 1; printf "%.4e", d }') \
        || fail "no divider delay in $run/curve.log"
    for k in 0 1 2 3 4 5 6 7; do echo "char_f_b${k}_v0p80_mhz = ${at_mid[$k]}"; done
    echo "char_band = $band"
    echo "char_kvco_mhz_per_v = $(awk -v a="${curve[0]}" -v b="${curve[4]}" -v d="$(awk -v a="${volts[0]}" -v b="${volts[4]}" 'BEGIN { print b - a }')" 'BEGIN { printf "%.1f", (b - a) / d }')"
    echo "char_vctrl_v = $vctrl"
    echo "char_div_delay_ps = $(awk -v d="$div_delay" 'BEGIN { printf "%.1f", d * 1e12 }')"
}

# The model's parameters: pump, filter and reference buffer from the block benches, ring and divider from above
model_params() {
    wait "$blocks_pid" || fail "block characterisation failed (see $run/blocks.log)"
    grep -E '^blocks_[a-z]*_cpu_s = ' blocks.log || true
    {
        cat block_params.txt
        echo "# ring and divider from this bench's characterisation"
        awk -v b="$band" '{ printf "ring_freq %d %s %.6e\n", b, $1, $2 * 1e6 }' curve.tsv
        echo "div_delay_s $div_delay"
    } > model_params.txt
    make -s -C "$root/model" > model_build.log 2>&1 || fail "model build failed (see $run/model_build.log)"
}
