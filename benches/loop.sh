#!/usr/bin/env bash
# Closed loop at one corner: ring characterisation, settling run on a fitted ring, ten transistor cycles
set -euo pipefail

fail() { echo "loop: $*" >&2; exit 1; }

# split (the default): settling run, ten transistor cycles and the model comparison; whole: the whole loop on
# transistors for settle_us, which takes an hour or more of CPU and runs outside sign-off; spur: a long settling
# run against the model's output time error, outside sign-off; ratio: check PLL_RATIO and print it with its
# frequency in MHz, running nothing
mode=${1:-split}
case $mode in split | whole | spur | ratio) ;; *) fail "unknown mode $mode (split, whole, spur or ratio)" ;; esac

# Ratio from PLL_RATIO, 9.8304 (491.52 MHz) by default; NFRAC = round(fraction * 2^24)
fref=50e6
ratio=${PLL_RATIO:-9.8304}
read -r nint nfrac target_mhz < <(awk -v r="$ratio" -v f="$fref" 'BEGIN {
    if (r !~ /^[0-9]+(\.[0-9]+)?$/ || r + 0 < 9 || r + 0 > 12) exit 1
    n = int(r + 0); q = int((r - n) * 16777216 + 0.5)
    if (q >= 16777216) { n++; q = 0 }
    printf "%d %d %.10g\n", n, q, r * f / 1e6 }') \
    || fail "PLL_RATIO=$ratio is not a ratio from 9.0 to 12.0"
config=${ratio//./p}
if [ "$mode" = ratio ]; then echo "$ratio $target_mhz"; exit 0; fi

root=$PWD
run=${SIGNOFF_DIR:?run folder}
corner=${SIGNOFF_CORNER:?corner}
vdd=${SIGNOFF_VDD:?supply}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}
pllmeas=$root/build/bin/pllmeas

step_ns=4               # phase step at the start of the settling run
settle_us=3.0           # 1.7 us to settle, then 64 judged reference cycles
ten_cycles=10
# spur mode: 10.4 us, of which the first 150 reference cycles (3 us) are left out as settling
spur_us=10.4
spur_skip=150
if [ "$mode" = spur ]; then
    (( nfrac != 0 )) || fail "spur mode needs a fractional ratio"
    settle_us=$spur_us
fi

cd "$run"
[ -x "$pllmeas" ] || fail "$pllmeas is not built (make meas)"
start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

source "$root/benches/ring_char.sh"
kit_cells buf_2 dfxtp_1
characterise_ring
# The model's step starts 4 ns out, and the modulator then moves the phase at the PFD by a ring period or two each
# cycle, so the step reads the whole curve out to 3.5 ns on both sides and the pump's DC current beyond it
if [ "$mode" = spur ]; then start_block_characterisation 3.5 bracket; else start_block_characterisation 3.5; fi

# Whole PLL on transistors, for the ten cycles and the whole-loop mode
# Every capacitor of the filter, top wiring included, so that their summed current is the pump's output
filter_caps="xpll.xlpf.xc1.c1 xpll.xlpf.xc2a.c1 xpll.xlpf.xc2b.c1 xpll.xlpf.xc2c.c1 xpll.xlpf.xc2d.c1 xpll.xlpf.xc3.c1
    xpll.xlpf.cw_in xpll.xlpf.cw_c2 xpll.xlpf.cw_vctrl xpll.cw_cp_out xpll.cw_vctrl"

ten_deck() {            # $1 run length, $2 reference source, $3 data file
    cat <<DECK
* ten transistor cycles at $corner
.include $header
.include $netlist
.include $root/ip/pll.sp
.include kit_cells.spice

* supply, reference voltage and reference clock through their source impedances
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vrefclk ref_src 0 $2
rrefclk ref_src ref_in 1k

xpll vdd 0 vref ref_in clk_out ref_clk div_out vctrl band0 band1 band2 ss0 ss1 ss2 p0 p1 p2 hold
+ preset0 preset1 sel mux_reset ack pll
* SoC load: 200 fF and a kit flip-flop clock pin
cload_soc clk_out 0 200f
xsoc_ff clk_out soc_d 0 0 vdd vdd soc_q sky130_fd_sc_hd__dfxtp_1
vsoc_d soc_d 0 0

* co-simulated logic in fast relock
vrst rst_n 0 pulse({vdd} 0 0.1n 50p 50p 1n 1)
aadc [ack rst_n div_out ref_clk] [d_ack d_rst_n d_div d_ref] adc_ctl
.model adc_ctl adc_bridge in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p
actl [d_ack d_rst_n d_div d_ref]
+ [d_p2 d_p1 d_p0 d_hold d_band2 d_band1 d_band0 d_ss2 d_ss1 d_ss0 d_preset1 d_preset0 d_sel d_mux_reset d_lock d_ref_lost]
+ pll_ctrl
.model pll_ctrl d_cosim simulation = "$run/cosim/loop_cosim_$config.so" delay = 100p
adac [d_p2 d_p1 d_p0 d_hold d_band2 d_band1 d_band0 d_ss2 d_ss1 d_ss0 d_preset1 d_preset0 d_sel d_mux_reset]
+ [l_p2 l_p1 l_p0 l_hold l_band2 l_band1 l_band0 l_ss2 l_ss1 l_ss0 l_preset1 l_preset0 l_sel l_mux_reset] dac_ctl
.model dac_ctl dac_bridge out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 100p t_fall = 100p

* logic output drivers
DECK
    for pin in p2 p1 p0 hold band2 band1 band0 ss2 ss1 ss0 preset1 preset0 sel mux_reset; do
        echo "xdrv_$pin l_$pin 0 0 vdd vdd $pin sky130_fd_sc_hd__buf_2"
        echo "cw_$pin $pin 0 10f"
    done
    cat <<DECK

* handover state: the logic's codes, the filter nodes and the regulator from the runs before, PFD cleared, ring
* kicked. The codes are set for the operating point too, because the co-simulated outputs are only defined
* after t = 0.
.ic v(ss0)=$vdd v(ss1)=$vdd v(ss2)=$vdd v(band0)=$(level $(( band & 1 ))) v(band1)=$(level $(( band >> 1 & 1 )))
+ v(band2)=$(level $(( band >> 2 & 1 ))) v(hold)=$vdd v(preset0)=0 v(preset1)=0 v(sel)=0 v(mux_reset)=0
+ v(p0)=$(level $(( hold_code & 1 ))) v(p1)=$(level $(( hold_code >> 1 & 1 ))) v(p2)=$(level $(( hold_code >> 2 & 1 )))
.ic v(vctrl)=$hand_vctrl v(xpll.cp_out)=$hand_cp_out v(xpll.xlpf.c2top)=$hand_c2
.ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.dn_q)=0
.ic v(xpll.xvco.r1)=0 v(xpll.xvco.r2)=1.5 v(xpll.xvco.r3)=0 v(xpll.xvco.r4)=1.5 v(xpll.xvco.r5)=1.5 v(xpll.pll_clk)=0
$(mmd_ic "$first_code")
$(awk '/^state / { printf ".ic v(xpll.%s)=%s\n", $2, $3 }' curve.log)
.save v(ref_clk) v(div_out) v(xpll.pll_clk) v(p2) v(p1) v(p0) v(vctrl) $(for cap in $filter_caps; do echo -n "@c.$cap[i] "; done)

$(whole_options)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 20p $1 0 40p
let pump_current = $(for cap in $filter_caps; do echo -n "@c.$cap[i] + "; done | sed 's/ + $//')
let pump_charge = integ(pump_current)
wrdata $3 v(ref_clk) v(div_out) v(xpll.pll_clk) v(p2) v(p1) v(p0) v(vctrl) pump_charge
.endc
.end
DECK
}

# The whole loop runs at reltol 3e-3, which saves about a third of its CPU (an hour or more a corner); it moves the
# free-running ring period by about 0.2% against 1e-3 in a 40 ns run at tt, an offset that the loop takes out with
# a few millivolts of vctrl. The ten cycles keep the default, because they start in lock from the fitted ring.
whole_options() {
    if [ "$mode" = whole ]; then echo ".option reltol=3e-3"; fi
}

# Co-simulation library of this ratio; $1 loop_cosim or settle_cosim, then further make variables
cosim_build() {
    local library=$1
    shift
    make -s -C "$root/cosim" BUILD="$run/cosim" "NINT_$config=$nint" "NFRAC_$config=$nfrac" "BAND_$config=$band" "$@" \
        "$run/cosim/${library}_$config.so"
}

# Reference of the ten cycles from its first edge at $1. With the modulator idle (an integer ratio) the phase error
# at the PFD hardly moves over ten cycles, too little for the charge fit, so the rising edges from the third on are
# moved by a fixed pattern (ps) and each pulse keeps its shape. At 9.8304 the ten cycles with the pattern on top of
# the modulator read 1.023 of Icp against 0.987 without it (tt).
ten_shifts_ps="400 -300 100 -500 300 -100 500 -400 200 -200"
ten_reference() {
    if (( nfrac != 0 )); then echo "pulse(0 {vdd} $1 1n 1n 9n 20n)"; return; fi
    awk -v start="$1" -v v="$vdd" -v shifts="$ten_shifts_ps" -v edges=$(( ten_cycles + 2 )) 'BEGIN {
        if (split(shifts, shift, " ") < edges - 2) exit 1
        printf "pwl("
        for (m = 0; m < edges; m++) {
            t = start + m * 20e-9 + (m >= 2 ? shift[m - 1] * 1e-12 : 0)
            printf "\n+ %.6e 0 %.6e %s %.6e %s %.6e 0", t, t + 1e-9, v, t + 10e-9, v, t + 11e-9
        }
        printf ")\n" }' || fail "fewer reference shifts than ten cycles"
}

# Divider state at t = 0: out rises on the seventh rising edge of its input, and the period after it is 8 + $1
mmd_ic() {
    local code=$1 node
    echo -n ".ic v(xpll.xmmd.x1.qb)=0 v(xpll.xmmd.x2.qc)=0 v(xpll.xmmd.x3.qc)=0"
    for node in x1.mb x1.sb x2.mc x2.sc x3.mc x3.sc; do echo -n " v(xpll.xmmd.$node)=$vdd"; done
    echo
    echo ".ic v(xpll.xmmd.r0c)=$(level $(( ! (code & 1) ))) v(xpll.xmmd.r1c)=$(level $(( ! (code >> 1 & 1) ))) v(xpll.xmmd.r2c)=$(level $(( ! (code >> 2 & 1) )))"
}

# The model's step from the start of a trace of this bench (cycle, reference edge, error in ps), compared cycle by
# cycle over the 64 cycles from the step; $2 names the figure, $3 the model's cycles (140 by default)
match_model() {
    local lead
    lead=$(awk '!/^#/ { printf "%.6e", $3 * 1e-12; exit }' "$1")
    "$root/build/model/pllmodel" step model_params.txt --band "$band" --vctrl "$vctrl" --ref-lead "$lead" \
        --nint "$nint" --nfrac "$nfrac" --cycles "${3:-140}" --trace model_step.tsv > model_step.log 2>&1 \
        || fail "model step failed (see $run/model_step.log)"
    awk -v name="$2" '
        FNR == NR { if (!/^#/) bench[$1] = $3 * 1e-12; next }
        !/^#/ { model[$1] = $4 }
        END {
            step = bench[2]
            if (!(step > 1e-9)) { print "no phase step at cycle 2 of the bench trace" > "/dev/stderr"; exit 1 }
            worst = 0
            for (k = 2; k < 66; k++) {
                if (!(k in bench) || !(k in model)) { print "cycle " k " is missing from a trace" > "/dev/stderr"; exit 1 }
                d = model[k] - bench[k]; if (d < 0) d = -d
                if (d > worst) worst = d
            }
            printf "step_ps = %.1f\n%s = %.2f\n", step * 1e12, name, 100 * worst / step
        }' "$1" model_step.tsv || fail "no model comparison"
}

cpu_figure() {
    local end_cpu
    end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
    awk -v a="$start_cpu" -v b="$end_cpu" -v hz="$(getconf CLK_TCK)" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / hz }'
}

# Pre-run of the whole PLL for its first divider edge and the reference buffer's delay, with two reference edges
# that the held pump ignores; the third divider edge then follows from the two codes and the ring's frequency
whole_pre() {           # $1 ring frequency in MHz
    ten_deck 22n "pulse(0 {vdd} 1n 1n 1n 9n 20n 2)" ten_pre.dat > ten_pre.sp
    ngspice -b ten_pre.sp > ten_pre.log 2>&1 || fail "transistor pre-run failed (see $run/ten_pre.log)"
    ten_first=$("$pllmeas" edges ten_pre.dat --sig div_out --thr "$half" | awk '$1 > 2e-9 { print; exit }')
    [ -n "$ten_first" ] || fail "the divider gave no edge in the transistor pre-run (see $run/ten_pre.log)"
    ref_offset=$("$pllmeas" edges ten_pre.dat --sig ref_clk --thr "$half" | awk '{ print $1 - 1e-9; exit }')
    [ -n "$ref_offset" ] || fail "the reference gave no edge in the transistor pre-run (see $run/ten_pre.log)"
    ten_third=$(awk -v t1="$ten_first" -v a="$first_code" -v b="$hold_code" -v f="$1" 'BEGIN {
        printf "%.6e", t1 + (16 + a + b) / (f * 1e6) }')
}

if [ "$mode" = whole ]; then
    cosim_build loop_cosim > cosim.log 2>&1 \
        || fail "co-simulation build failed (see $run/cosim.log)"
    hand_vctrl=$vctrl hand_cp_out=$vctrl hand_c2=$vctrl
    first_code=$(( nint - 8 )) hold_code=$(( nint - 8 ))
    whole_pre "$target_mhz"
    whole_ref=$(awk -v t3="$ten_third" -v s="$step_ns" -v o="$ref_offset" 'BEGIN {
        d = t3 - s * 1e-9 - o - 40e-9; if (d < 1e-9) exit 1; printf "%.6e", d }') || fail "the third divider edge comes too early"
    ten_deck "$(awk -v s="$settle_us" -v d="$whole_ref" 'BEGIN { printf "%.6e", s * 1e-6 + d }')" "pulse(0 {vdd} $whole_ref 1n 1n 9n 20n)" \
        whole.dat > whole.sp
    ngspice -b whole.sp > whole.log 2>&1 || fail "whole loop failed (see $run/whole.log)"
    grep -q "^Error\|Timestep too small" whole.log && fail "ngspice reported an error (see $run/whole.log)"
    "$pllmeas" loop whole.dat --ref ref_clk --fb div_out --out xpll.pll_clk --thr "$half" \
        --fref "$fref" --ratio "$ratio" --skip 2 --trace whole_phase.tsv
    awk 'NR > 1 && NR % 50 == 2 { print $1, $8 }' whole.dat > whole_vctrl.tsv
    model_params
    match_model whole_phase.tsv whole_step_match_pct
    cpu_figure
    exit 0
fi

# Fitted ring for the settling run at half rate (both of its edges count): the five points, extended
# linearly to the ends of the window
ring_table=$(awk '{ v[NR] = $1; f[NR] = $2 * 0.5e6 } END {
    lo = f[1] - (f[2] - f[1]) * (v[1] - 0.2) / (v[2] - v[1])
    hi = f[NR] + (f[NR] - f[NR - 1]) * (1.4 - v[NR]) / (v[NR] - v[NR - 1])
    c = "0.2"; q = sprintf("%.6e", lo)
    for (k = 1; k <= NR; k++) { c = c " " v[k]; q = q sprintf(" %.6e", f[k]) }
    printf "cntl_array = [%s 1.4] freq_array = [%s %.6e]", c, q, hi }' curve.tsv)

# Settling run
# Reference buffer, PFD, pump, filter and bias on transistors; the ring on its fitted curve and the divider in
# the co-simulated library with the logic. The logic starts in fast relock with the filter at the lock voltage.
cosim_build settle_cosim > cosim.log 2>&1 \
    || fail "co-simulation build failed (see $run/cosim.log)"

# The dac's 100 ps edge and the co-simulation's 100 ps come out of the divider's delay
div_extra=$(awk -v d="$div_delay" 'BEGIN { e = d - 150e-12; if (e < 1e-12) e = 1e-12; printf "%.4e", e }')

# The spur mode also integrates the current into every capacitor on the pump's output, the ring's gate included,
# for the charge of each cycle (a top-level capacitor's vector has no c. prefix)
settle_caps="@c.xlpf.xc1.c1[i] @c.xlpf.xc2a.c1[i] @c.xlpf.xc2b.c1[i] @c.xlpf.xc2c.c1[i] @c.xlpf.xc2d.c1[i]
    @c.xlpf.xc3.c1[i] @c.xlpf.cw_in[i] @c.xlpf.cw_c2[i] @c.xlpf.cw_vctrl[i] @cw_cp_out[i] @cw_vctrl[i] @cring_gate[i]"
settle_charge() {
    [ "$mode" = spur ] || return 0
    case $1 in
        save) tr -s ' \n' ' ' <<< "$settle_caps" ;;
        let) echo "let pump_charge = integ($(tr -s ' \n' ' ' <<< "$settle_caps" | sed 's/ $//; s/ / + /g'))" ;;
        write) echo pump_charge ;;
    esac
}

settle_deck() {         # $1 run length, $2 reference pulse, $3 data file
    cat <<DECK
* settling run at $corner
.include $header
.include $netlist
.include kit_cells.spice

* supply, reference voltage and reference clock through their source impedances
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vrefclk ref_src 0 pulse(0 {vdd} $2)
rrefclk ref_src ref_in 1k

* transistor blocks, wired as in ip/pll.sp with its wire loads; the clock mux and the logic inputs on ref_clk
* and div_out are left out
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xrefbuf ref_in ref_clk vdd 0 refbuf
xpfd ref_clk div_out up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold ibias_cp cp_out vdd 0 cp
xlpf cp_out vctrl preset0 preset1 vlow vmid vhigh vdd 0 lpf
* the regulator's bias input stands in for the regulator, which this run leaves out
rldo_load ibias_ldo vdd 20k
cw_ref_clk ref_clk 0 20f
cw_div_out div_out 0 20f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_cp_out cp_out 0 30f
cw_vctrl vctrl 0 30f
cw_vrefb vrefb 0 20f
cw_vlow vlow 0 20f
cw_vmid vmid 0 20f
cw_vhigh vhigh 0 20f
cw_ibias_cp ibias_cp 0 20f
cw_ibias_ota ibias_ota 0 20f
cw_ibias_ldo ibias_ldo 0 20f

* fitted ring; its V-to-I input (10/0.5 um lvt gate) loads vctrl
cring_gate vctrl 0 30f
aring vctrl ring_d ring_fit
.model ring_fit d_osc($ring_table duty_cycle = 0.5 init_phase = 0 rise_delay = 1p fall_delay = 1p)

* co-simulated logic and divider, fast relock
vrst rst_n 0 pulse({vdd} 0 0.1n 50p 50p 1n 1)
* no clock mux in this run, so its ack stays low
aadc [0 rst_n ref_clk] [d_ack d_rst_n d_ref] adc_ctl
.model adc_ctl adc_bridge in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p
actl [d_ack d_rst_n ring_d d_ref]
+ [d_div d_p2 d_p1 d_p0 d_hold d_band2 d_band1 d_band0 d_ss2 d_ss1 d_ss0 d_preset1 d_preset0 d_sel d_mux_reset d_lock
+ d_ref_lost] settle_ctl
.model settle_ctl d_cosim simulation = "$run/cosim/settle_cosim_$config.so" delay = 100p
adiv d_div d_div_late div_late
.model div_late d_buffer(rise_delay = $div_extra fall_delay = $div_extra)
adac [d_div_late d_hold d_preset1 d_preset0 d_p2 d_p1 d_p0] [div_out l_hold l_preset1 l_preset0 p2 p1 p0] dac_ctl
.model dac_ctl dac_bridge out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 100p t_fall = 100p

* logic output drivers
DECK
    for pin in hold preset1 preset0; do
        echo "xdrv_$pin l_$pin 0 0 vdd vdd $pin sky130_fd_sc_hd__buf_2"
        echo "cw_$pin $pin 0 10f"
    done
    cat <<DECK

* fast-relock state: the filter at the lock voltage, pump held, PFD cleared
.ic v(vctrl)=$vctrl v(cp_out)=$vctrl v(xlpf.c2top)=$vctrl v(hold)=$vdd v(preset0)=0 v(preset1)=0
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0
.save v(ref_clk) v(div_out) v(vctrl) v(cp_out) v(xlpf.c2top) v(p2) v(p1) v(p0) $(settle_charge save)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p $1 0 100p
$(settle_charge let)
wrdata $3 v(ref_clk) v(div_out) v(vctrl) v(cp_out) v(xlpf.c2top) v(p2) v(p1) v(p0) $(settle_charge write)
eprint ring_d > $3.ring
.endc
.end
DECK
}

# The logic releases the pump after the second divider edge that follows its reset and loads the modulator on
# the third, so the step is taken there: a short run with two reference edges, which the held pump ignores,
# finds that edge and the reference buffer's delay, and the main run's reference starts two periods before it.
settle_deck 70n "1n 1n 1n 9n 20n 2" settle_pre.dat > settle_pre.sp
ngspice -b settle_pre.sp > settle_pre.log 2>&1 || fail "settling pre-run failed (see $run/settle_pre.log)"
"$pllmeas" edges settle_pre.dat --sig ref_clk --thr "$half" > settle_pre_ref.tsv
third_div=$("$pllmeas" edges settle_pre.dat --sig div_out --thr "$half" | awk '$1 > 2e-9 && ++n == 3 { print; exit }')
[ -n "$third_div" ] || fail "the divider gave no third edge in the settling pre-run (see $run/settle_pre.log)"
settle_ref=$(awk -v t="$third_div" -v s="$step_ns" -v r="$(head -1 settle_pre_ref.tsv)" 'BEGIN {
    d = t - s * 1e-9 - (r - 1e-9) - 40e-9; if (d < 1e-9) exit 1; printf "%.6e", d }') \
    || fail "the third divider edge comes too early for two reference cycles ahead of it"

settle_deck "$(awk -v s="$settle_us" -v d="$settle_ref" 'BEGIN { printf "%.6e", s * 1e-6 + d }')" "$settle_ref 1n 1n 9n 20n" \
    settle.dat > settle.sp
TIMEFORMAT='%3U %3S'
{ time ngspice -b settle.sp > settle.log 2>&1; } 2> settle.cpu || fail "settling run failed (see $run/settle.log)"
grep -q "^Error\|Timestep too small" settle.log && fail "ngspice reported an error (see $run/settle.log)"

awk 'NF == 2 && $1 ~ /^[0-9]/ && $1 + 0 > 0 { print $1 }' settle.dat.ring > settle_ring.tsv
"$pllmeas" loop settle.dat --ref ref_clk --fb div_out --out-edges settle_ring.tsv --thr "$half" \
    --fref "$fref" --ratio "$ratio" --skip 2 --trace settle_phase.tsv
awk 'NR > 1 && NR % 50 == 2 { print $1, $4 }' settle.dat > vctrl.tsv

# Least squares for the awk programs below
least_squares='
    function solve(m, b, n, x,   i, j, r, pivot, factor, swap) {
        for (i = 1; i <= n; i++) {
            pivot = i
            for (r = i + 1; r <= n; r++) if ((m[r, i] < 0 ? -m[r, i] : m[r, i]) > (m[pivot, i] < 0 ? -m[pivot, i] : m[pivot, i])) pivot = r
            for (j = 1; j <= n; j++) { swap = m[i, j]; m[i, j] = m[pivot, j]; m[pivot, j] = swap }
            swap = b[i]; b[i] = b[pivot]; b[pivot] = swap
            for (r = i + 1; r <= n; r++) {
                factor = m[r, i] / m[i, i]
                for (j = i; j <= n; j++) m[r, j] -= factor * m[i, j]
                b[r] -= factor * b[i]
            }
        }
        for (i = n; i >= 1; i--) {
            x[i] = b[i]
            for (j = i + 1; j <= n; j++) x[i] -= m[i, j] * x[j]
            x[i] /= m[i, i]
        }
    }
    function accumulate(m, b, basis, y, n,   i, j) {
        for (i = 1; i <= n; i++) { b[i] += basis[i] * y; for (j = 1; j <= n; j++) m[i, j] += basis[i] * basis[j] }
    }'
# Spur mode: output time error of the long settling run against the model's from the same start
# The ring's phase at each reference edge is interpolated between its edges, one ring cycle each, and taken
# against N fref from the trace's first cycle. Both records lose their mean and linear trend over the window,
# and the modulator's line is fitted at frac * fref together with them.
if [ "$mode" = spur ]; then
    model_params
    match_model settle_phase.tsv step_match_pct "$(awk '!/^#/ { last = $1 } END { print last + 10 }' settle_phase.tsv)"
    awk -v nint="$nint" -v nfrac="$nfrac" -v fref="$fref" -v skip="$spur_skip" "$least_squares"'
        # constant, line and the modulator line over the window
        function fit(y, solution,   k, x, m, b, basis) {
            for (k = first; k <= last; k++) {
                x = k - first
                basis[1] = 1; basis[2] = x; basis[3] = cos(omega * x); basis[4] = sin(omega * x)
                accumulate(m, b, basis, y[k], 4)
            }
            solve(m, b, 4, solution)
        }
        # line removed over the window; returns the rms of what is left
        function detrend(y,   k, n, sx, sy, sxx, sxy, slope, offset, sum) {
            n = sx = sy = sxx = sxy = 0
            for (k = first; k <= last; k++) { n++; sx += k; sy += y[k]; sxx += k * k; sxy += k * y[k] }
            slope = (n * sxy - sx * sy) / (n * sxx - sx * sx); offset = (sy - slope * sx) / n
            sum = 0
            for (k = first; k <= last; k++) { y[k] -= offset + slope * k; sum += y[k] * y[k] }
            return sqrt(sum / n)
        }
        FILENAME == ARGV[1] { ring[++edges] = $1; next }
        FILENAME == ARGV[2] { if (!/^#/) reference[$1] = $2; next }
        /^#/ { if (NF < 7 || $7 != "output_error_s") { print "the model trace has no output_error_s column" > "/dev/stderr"; bad = 1; exit 1 }; next }
        { model[$1] = $6 }
        END {
            if (bad) exit 1
            ratio = nint + nfrac / 16777216
            tone = nfrac / 16777216 * fref; if (tone > fref / 2) tone = fref - tone
            omega = 2 * atan2(0, -1) * tone / fref
            first = skip; last = -1
            for (k in reference) if (k + 0 > last && (k in model)) last = k + 0
            if (last - first < 2 * fref / tone) { print "the window holds fewer than two periods of the line" > "/dev/stderr"; exit 1 }
            i = 1
            for (k = first; k <= last; k++) {
                if (!(k in reference) || !(k in model)) { print "cycle " k " is missing from a trace" > "/dev/stderr"; exit 1 }
                t = reference[k]
                while (i < edges && ring[i + 1] <= t) i++
                if (i >= edges || ring[i] > t) { print "no ring edges around cycle " k > "/dev/stderr"; exit 1 }
                cycles = i + (t - ring[i]) / (ring[i + 1] - ring[i])
                bench[k] = (cycles - ratio * k) / (ratio * fref)
                fitted[k] = model[k]
            }
            bench_rms = detrend(bench); model_rms = detrend(fitted)
            sum = 0
            for (k = first; k <= last; k++) { difference[k] = fitted[k] - bench[k]; sum += difference[k] ^ 2 }
            difference_rms = sqrt(sum / (last - first + 1))
            fit(bench, bench_line); fit(fitted, model_line); fit(difference, difference_line)
            bench_peak = sqrt(bench_line[3] ^ 2 + bench_line[4] ^ 2)
            model_peak = sqrt(model_line[3] ^ 2 + model_line[4] ^ 2)
            pi = atan2(0, -1)
            shift = (atan2(-model_line[4], model_line[3]) - atan2(-bench_line[4], bench_line[3])) * 180 / pi
            shift -= 360 * int((shift + (shift < 0 ? -180 : 180)) / 360)
            sum = 0
            for (k = first; k <= last; k++) {
                x = k - first
                d = difference[k] - difference_line[1] - difference_line[2] * x - difference_line[3] * cos(omega * x) - difference_line[4] * sin(omega * x)
                sum += d * d
            }
            off_line_rms = sqrt(sum / (last - first + 1))
            print "# cycle settle_s model_s" > "spur_output.tsv"
            for (k = first; k <= last; k++) printf "%d %.6e %.6e\n", k, bench[k], fitted[k] > "spur_output.tsv"
            printf "spur_skip_cycles = %d\nspur_cycles = %d\n", first, last - first + 1
            printf "output_rms_settle_ps = %.2f\noutput_rms_model_ps = %.2f\n", bench_rms * 1e12, model_rms * 1e12
            printf "output_difference_rms_ps = %.2f\noutput_difference_pct = %.1f\n", difference_rms * 1e12, 100 * difference_rms / bench_rms
            printf "line_mhz = %.4f\n", tone / 1e6
            printf "line_settle_ps = %.2f\nline_settle_dbc = %.1f\n", bench_peak * 1e12, 20 * log(pi * ratio * fref * bench_peak) / log(10)
            printf "line_model_ps = %.2f\nline_model_dbc = %.1f\n", model_peak * 1e12, 20 * log(pi * ratio * fref * model_peak) / log(10)
            printf "line_phase_difference_deg = %.1f\n", shift
            printf "output_difference_off_line_rms_ps = %.2f\noutput_difference_off_line_pct = %.1f\n", off_line_rms * 1e12, 100 * off_line_rms / bench_rms
        }' settle_ring.tsv settle_phase.tsv model_step.tsv || fail "no output time error comparison"

    # Charge of each cycle in the window against the block characterisation's curve (cp_charge rows) at the
    # cycle's phase and control voltage, linear between points and voltages and along the end segments beyond
    # them. What the curve misses is then fitted on the phase of this cycle and of the two before, which is
    # how the pump's memory shows, and the slopes of both are taken on each side of zero.
    awk -v fref="$fref" -v skip="$spur_skip" "$least_squares"'
        function curve(v, phase,   n, lo) {
            n = points[v]
            if (phase <= at[v, 1]) lo = 1
            else if (phase >= at[v, n]) lo = n - 1
            else for (lo = 1; at[v, lo + 1] < phase; lo++);
            return charge[v, lo] + (charge[v, lo + 1] - charge[v, lo]) * (phase - at[v, lo]) / (at[v, lo + 1] - at[v, lo])
        }
        function static_charge(v, phase,   j) {
            if (v <= volts[1]) return curve(volts[1], phase)
            if (v >= volts[voltages]) return curve(volts[voltages], phase)
            for (j = 1; volts[j + 1] < v; j++);
            return curve(volts[j], phase) + (curve(volts[j + 1], phase) - curve(volts[j], phase)) * (v - volts[j]) / (volts[j + 1] - volts[j])
        }
        # charge against phase on one side of zero, beyond 0.3 ns, or within it
        function slope_sums(name, x, y) { count[name]++; sx[name] += x; sy[name] += y; sxx[name] += x * x; sxy[name] += x * y }
        function slope(name,   n) {
            n = count[name]
            if (n < 3) { print "fewer than three cycles for the " name " slope" > "/dev/stderr"; exit 1 }
            return (n * sxy[name] - sx[name] * sy[name]) / (n * sxx[name] - sx[name] ^ 2)
        }
        function value(column, t,   lo, hi, middle) {
            lo = 1; hi = rows
            if (t < time[1] || t > time[rows]) { print "time " t " is outside the settling run" > "/dev/stderr"; exit 1 }
            while (hi - lo > 1) { middle = int((lo + hi) / 2); if (time[middle] <= t) lo = middle; else hi = middle }
            return data[column, lo] + (data[column, hi] - data[column, lo]) * (t - time[lo]) / (time[hi] - time[lo])
        }
        FILENAME == ARGV[1] {
            if ($1 != "cp_charge") next
            v = $2 + 0
            if (!(v in points)) { volts[++voltages] = v; points[v] = 0 }
            n = ++points[v]; at[v, n] = $3 + 0; charge[v, n] = $4 + 0
            for (; n > 1 && at[v, n - 1] > at[v, n]; n--) {
                swap = at[v, n]; at[v, n] = at[v, n - 1]; at[v, n - 1] = swap
                swap = charge[v, n]; charge[v, n] = charge[v, n - 1]; charge[v, n - 1] = swap
            }
            next
        }
        FILENAME == ARGV[2] { if (!/^#/) { reference[$1] = $2; error[$1] = $3 * 1e-12 }; next }
        FNR == 1 {
            for (j = 1; j <= NF; j++) { if ($j == "v(vctrl)") vctrl_column = j; if ($j == "pump_charge") charge_column = j }
            if (!vctrl_column || !charge_column) { print "the settling run has no v(vctrl) or pump_charge" > "/dev/stderr"; bad = 1; exit 1 }
            next
        }
        { rows++; time[rows] = $1; data[1, rows] = $vctrl_column; data[2, rows] = $charge_column }
        END {
            if (bad) exit 1
            if (voltages < 2) { print "fewer than two voltages of cp_charge rows" > "/dev/stderr"; exit 1 }
            for (j = 1; j <= voltages; j++) {
                if (points[volts[j]] < 2) { print "fewer than two cp_charge points at " volts[j] " V" > "/dev/stderr"; exit 1 }
                for (k = j; k > 1 && volts[k - 1] > volts[k]; k--) { swap = volts[k]; volts[k] = volts[k - 1]; volts[k - 1] = swap }
            }
            period = 1 / fref
            first = skip; last = -1
            for (k in reference) if (k + 0 > last) last = k + 0
            last--
            n = 0
            for (k = first; k <= last; k++) {
                if (!(k in reference) || !((k - 2) in reference)) { print "cycle " k " is missing from the phase trace" > "/dev/stderr"; exit 1 }
                t = reference[k]
                measured = value(2, t + period / 2) - value(2, t - period / 2)
                # the curve takes the reference edge minus the divider edge, the phase trace the other way round
                expected = static_charge(value(1, t - period / 2), -error[k])
                miss[k] = measured - expected
                n++; sum += miss[k]; squares += measured * measured
                side = -error[k] < -3e-10 ? "up" : -error[k] > 3e-10 ? "dn" : "zero"
                slope_sums(side "_loop", -error[k], measured)
                slope_sums(side "_curve", -error[k], expected)
            }
            mean = sum / n
            for (k = first; k <= last; k++) {
                miss[k] -= mean; spread += miss[k] ^ 2
                basis[1] = 1; basis[2] = -error[k]; basis[3] = -error[k - 1]; basis[4] = -error[k - 2]
                accumulate(m, b, basis, miss[k], 4)
            }
            solve(m, b, 4, memory)
            for (k = first; k <= last; k++) {
                left = miss[k] - memory[1] + memory[2] * error[k] + memory[3] * error[k - 1] + memory[4] * error[k - 2]
                residual += left ^ 2
            }
            printf "charge_rms_fc = %.2f\n", sqrt(squares / n) * 1e15
            printf "charge_off_curve_mean_fc = %.2f\ncharge_off_curve_rms_fc = %.2f\n", mean * 1e15, sqrt(spread / n) * 1e15
            printf "charge_off_curve_slope_ua = %.2f\ncharge_previous_slope_ua = %.2f\ncharge_second_slope_ua = %.2f\n", memory[2] * 1e6, memory[3] * 1e6, memory[4] * 1e6
            printf "charge_off_curve_explained_pct = %.1f\n", 100 * (1 - residual / spread)
            for (j = 1; j <= 3; j++) {
                side = j == 1 ? "up" : j == 2 ? "dn" : "zero"
                printf "charge_%s_cycles = %d\n", side, count[side "_loop"]
                printf "charge_%s_loop_ua = %.2f\ncharge_%s_curve_ua = %.2f\n", side, -slope(side "_loop") * 1e6, side, -slope(side "_curve") * 1e6
            }
        }' model_params.txt settle_phase.tsv settle.dat || fail "no charge comparison"
    awk '{ printf "settle_cpu_s = %.1f\n", $1 + $2 }' settle.cpu
    cpu_figure
    exit 0
fi

# Handover to the transistor run
# The transistor divider starts from .ic with its first output edge on the seventh ring cycle, and the logic loads
# the modulator's start state on its third edge (h below, in the settling run's count) and holds p at one code
# until then. So h is taken where the settling run's codes for the periods around it allow that: the same code for
# the three periods before the load, and the divider's registered code for the first period.
"$pllmeas" edges settle.dat --sig div_out --thr "$half" > settle_div.tsv
awk -v half="$half" -v nint="$nint" -v frac="$nfrac" '
    FNR == NR { edge[++edges] = $1; next }
    FNR == 1 { next }
    {
        while (at < edges && edge[at + 1] - 5e-10 <= $1) {
            at++
            code[at] = 4 * (p2 > half) + 2 * (p1 > half) + (p0 > half)
        }
        p2 = $7; p1 = $8; p0 = $9
    }
    END {
        # code[j] is on the pins 0.5 ns before edge j, set after edge j - 1 (the pins of the behavioural divider can
        # change before its output crosses the threshold)
        for (h = edges - 12; h >= 8; h--)
            if (code[h - 2] == code[h - 1] && code[h - 1] == code[h]) break
        if (h < 8) { print "no handover edge with three equal codes" > "/dev/stderr"; exit 1 }

        # MASH 1-1 replayed from the zero state loaded at edge 3, checked against the pins
        acc1 = acc2 = c1 = c2 = 0
        for (k = 3; k <= edges - 1; k++) {
            if (k == h) { s1 = acc1; s2 = acc2; sc1 = c1; sc2 = c2 }
            a1 = acc1 + frac; n1 = a1 >= 16777216; if (n1) a1 -= 16777216
            a2 = acc2 + acc1; n2 = a2 >= 16777216; if (n2) a2 -= 16777216
            p = nint + c1 + n2 - c2 - 8
            if (p != code[k + 1]) { printf "modulator replay gives %d after edge %d, the pins %d\n", p, k, code[k + 1] > "/dev/stderr"; exit 1 }
            acc1 = a1; acc2 = a2; c1 = n1; c2 = n2
        }
        printf "%d %.12e %.12e %d %d %d %d %d %d\n", h, edge[h], 0.5 * (edge[h - 1] + edge[h]), code[h - 3], code[h], s1, s2, sc1, sc2
    }' settle_div.tsv settle.dat > handover.txt || fail "no handover from the settling run (see $run/handover.txt)"
read -r hand_edge hand_div hand_time first_code hold_code start_acc1 start_acc2 start_carry1 start_carry2 < handover.txt

# Filter nodes and phase error at the handover, from the settling run
read -r hand_vctrl hand_cp_out hand_c2 < <(awk -v t="$hand_time" 'NR > 1 && $1 >= t { print $4, $5, $6; exit }' settle.dat)
hand_error=$(awk -v t="$hand_div" '!/^#/ { d = $2 + $3 * 1e-12 - t; if (d < 0) d = -d; if (d < 1e-10) { printf "%.6e", $3 * 1e-12; found = 1; exit } }
    END { if (!found) exit 1 }' settle_phase.tsv) || fail "no phase error at the handover edge in $run/settle_phase.tsv"
hand_mhz=$(awk -v v="$hand_vctrl" '{ x[NR] = $1; f[NR] = $2 } END {
    k = 1; while (k < NR - 1 && v > x[k + 1]) k++
    printf "%.4f", f[k] + (f[k + 1] - f[k]) * (v - x[k]) / (x[k + 1] - x[k]) }' curve.tsv)
echo "handover_edge = $hand_edge"
echo "handover_vctrl_v = $hand_vctrl"
echo "handover_phase_error_ps = $(awk -v e="$hand_error" 'BEGIN { printf "%.1f", e * 1e12 }')"

# Ten reference cycles on transistors
cosim_build loop_cosim \
    "START_$config=-GSTART_ACC1=$start_acc1 -GSTART_ACC2=$start_acc2 -GSTART_CARRY1=$start_carry1 -GSTART_CARRY2=$start_carry2 -GSTART_Y=$(( hold_code + 8 - nint ))" \
    >> cosim.log 2>&1 || fail "co-simulation build failed (see $run/cosim.log)"

whole_pre "$hand_mhz"
ten_ref=$(awk -v t3="$ten_third" -v e="$hand_error" -v o="$ref_offset" 'BEGIN {
    d = t3 - e - o - 40e-9; if (d < 1e-9) exit 1; printf "%.6e", d }') || fail "the third transistor divider edge comes too early"
ten_stop=$(awk -v d="$ten_ref" -v n="$ten_cycles" 'BEGIN { printf "%.6e", d + (n + 2) * 20e-9 + 5e-9 }')
ten_source=$(ten_reference "$ten_ref") || fail "no reference source for the ten cycles"
ten_deck "$ten_stop" "$ten_source" ten.dat > ten.sp
ngspice -b ten.sp > ten.log 2>&1 || fail "ten-cycle run failed (see $run/ten.log)"
grep -q "^Error\|Timestep too small" ten.log && fail "ngspice reported an error (see $run/ten.log)"

# Pump, filter and reference buffer for the model and the charge check
model_params
icp=$(awk '$1 == "cp_up" || $1 == "cp_dn" { print $2, $3 }' model_params.txt | sort -g | awk -v v="$hand_vctrl" '
    { sum[$1] += $2 / 2; rows[$1]++ }
    END {
        for (x in rows) if (rows[x] != 2) exit 1
        for (x in rows) { if (x + 0 <= v && (lo == "" || x + 0 > lo + 0)) lo = x; if (x + 0 >= v && (hi == "" || x + 0 < hi + 0)) hi = x }
        if (lo == "" || hi == "") exit 1
        if (lo == hi) { printf "%.6e", sum[lo]; exit }
        printf "%.6e", sum[lo] + (sum[hi] - sum[lo]) * (v - lo) / (hi - lo) }') || fail "no pump current at $hand_vctrl V in $run/model_params.txt"
echo "pump_current_ua = $(awk -v i="$icp" 'BEGIN { printf "%.3f", i * 1e6 }')"

"$pllmeas" cycles ten.dat --ref ref_clk --fb div_out --ring xpll.pll_clk --p2 p2 --p1 p1 --p0 p0 \
    --charge pump_charge --thr "$half" --fref "$fref" --icp "$icp" --fit-from "$(awk -v t="$ten_third" 'BEGIN { printf "%.6e", t - 10e-9 }')" \
    --trace ten_cycles.tsv

match_model settle_phase.tsv step_match_pct
cpu_figure
