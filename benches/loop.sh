#!/usr/bin/env bash
# Closed loop at one corner: ring characterisation, settling run on a fitted ring, ten transistor cycles
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run folder}
corner=${SIGNOFF_CORNER:?corner}
vdd=${SIGNOFF_VDD:?supply}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}
pllmeas=$root/build/bin/pllmeas

# 491.52 MHz from 50 MHz
fref=50e6
nint=9
nfrac=13931800          # round(0.8304 * 2^24)
ratio=9.8304
target_mhz=491.52
step_ns=4               # phase step at the start of the settling run
settle_us=3.0           # 1.7 us to settle, then 64 judged reference cycles
ten_cycles=10

fail() { echo "loop: $*" >&2; exit 1; }

# split (the default): settling run, ten transistor cycles and the model comparison; whole: the whole loop on
# transistors for settle_us, which takes an hour or more of CPU and runs outside sign-off
mode=${1:-split}
[ "$mode" = split ] || [ "$mode" = whole ] || fail "unknown mode $mode (split or whole)"

cd "$run"
[ -x "$pllmeas" ] || fail "$pllmeas is not built (make meas)"
start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

source "$root/benches/ring_char.sh"
kit_cells buf_2 dfxtp_1
start_block_characterisation
characterise_ring

# Whole PLL on transistors, for the ten cycles and the whole-loop mode
# Every capacitor of the filter, top wiring included, so that their summed current is the pump's output
filter_caps="xpll.xlpf.xc1.c1 xpll.xlpf.xc2a.c1 xpll.xlpf.xc2b.c1 xpll.xlpf.xc2c.c1 xpll.xlpf.xc2d.c1 xpll.xlpf.xc3.c1
    xpll.xlpf.cw_in xpll.xlpf.cw_c2 xpll.xlpf.cw_vctrl xpll.cw_cp_out xpll.cw_vctrl"

ten_deck() {            # $1 run length, $2 reference pulse, $3 data file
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
vrefclk ref_src 0 pulse(0 {vdd} $2)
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
.model pll_ctrl d_cosim simulation = "$run/cosim/loop_cosim_9p8304.so" delay = 100p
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

# Divider state at t = 0: out rises on the seventh rising edge of its input, and the period after it is 8 + $1
mmd_ic() {
    local code=$1 node
    echo -n ".ic v(xpll.xmmd.x1.qb)=0 v(xpll.xmmd.x2.qc)=0 v(xpll.xmmd.x3.qc)=0"
    for node in x1.mb x1.sb x2.mc x2.sc x3.mc x3.sc; do echo -n " v(xpll.xmmd.$node)=$vdd"; done
    echo
    echo ".ic v(xpll.xmmd.r0c)=$(level $(( ! (code & 1) ))) v(xpll.xmmd.r1c)=$(level $(( ! (code >> 1 & 1) ))) v(xpll.xmmd.r2c)=$(level $(( ! (code >> 2 & 1) )))"
}

# The model's step from the start of a trace of this bench (cycle, reference edge, error in ps), compared cycle by
# cycle over the 64 cycles from the step; $2 names the figure
match_model() {
    local lead
    lead=$(awk '!/^#/ { printf "%.6e", $3 * 1e-12; exit }' "$1")
    "$root/build/model/pllmodel" step model_params.txt --band "$band" --vctrl "$vctrl" --ref-lead "$lead" \
        --nint "$nint" --nfrac "$nfrac" --cycles 140 --trace model_step.tsv > model_step.log 2>&1 \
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
    awk -v a="$start_cpu" -v b="$end_cpu" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / 100 }'
}

# Pre-run of the whole PLL for its first divider edge and the reference buffer's delay, with two reference edges
# that the held pump ignores; the third divider edge then follows from the two codes and the ring's frequency
whole_pre() {           # $1 ring frequency in MHz
    ten_deck 22n "1n 1n 1n 9n 20n 2" ten_pre.dat > ten_pre.sp
    ngspice -b ten_pre.sp > ten_pre.log 2>&1 || fail "transistor pre-run failed (see $run/ten_pre.log)"
    ten_first=$("$pllmeas" edges ten_pre.dat --sig div_out --thr "$half" | awk '$1 > 2e-9 { print; exit }')
    [ -n "$ten_first" ] || fail "the divider gave no edge in the transistor pre-run (see $run/ten_pre.log)"
    ref_offset=$("$pllmeas" edges ten_pre.dat --sig ref_clk --thr "$half" | awk '{ print $1 - 1e-9; exit }')
    [ -n "$ref_offset" ] || fail "the reference gave no edge in the transistor pre-run (see $run/ten_pre.log)"
    ten_third=$(awk -v t1="$ten_first" -v a="$first_code" -v b="$hold_code" -v f="$1" 'BEGIN {
        printf "%.6e", t1 + (16 + a + b) / (f * 1e6) }')
}

if [ "$mode" = whole ]; then
    make -s -C "$root/cosim" BUILD="$run/cosim" BAND_9p8304="$band" "$run/cosim/loop_cosim_9p8304.so" > cosim.log 2>&1 \
        || fail "co-simulation build failed (see $run/cosim.log)"
    hand_vctrl=$vctrl hand_cp_out=$vctrl hand_c2=$vctrl
    first_code=$(( nint - 8 )) hold_code=$(( nint - 8 ))
    whole_pre "$target_mhz"
    whole_ref=$(awk -v t3="$ten_third" -v s="$step_ns" -v o="$ref_offset" 'BEGIN {
        d = t3 - s * 1e-9 - o - 40e-9; if (d < 1e-9) exit 1; printf "%.6e", d }') || fail "the third divider edge comes too early"
    ten_deck "$(awk -v s="$settle_us" -v d="$whole_ref" 'BEGIN { printf "%.6e", s * 1e-6 + d }')" "$whole_ref 1n 1n 9n 20n" \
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
make -s -C "$root/cosim" BUILD="$run/cosim" BAND_9p8304="$band" "$run/cosim/settle_cosim_9p8304.so" > cosim.log 2>&1 \
    || fail "co-simulation build failed (see $run/cosim.log)"

# The dac's 100 ps edge and the co-simulation's 100 ps come out of the divider's delay
div_extra=$(awk -v d="$div_delay" 'BEGIN { e = d - 150e-12; if (e < 1e-12) e = 1e-12; printf "%.4e", e }')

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
.model settle_ctl d_cosim simulation = "$run/cosim/settle_cosim_9p8304.so" delay = 100p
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
.save v(ref_clk) v(div_out) v(vctrl) v(cp_out) v(xlpf.c2top) v(p2) v(p1) v(p0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p $1 0 100p
wrdata $3 v(ref_clk) v(div_out) v(vctrl) v(cp_out) v(xlpf.c2top) v(p2) v(p1) v(p0)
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
ngspice -b settle.sp > settle.log 2>&1 || fail "settling run failed (see $run/settle.log)"
grep -q "^Error\|Timestep too small" settle.log && fail "ngspice reported an error (see $run/settle.log)"

awk 'NF == 2 && $1 ~ /^[0-9]/ && $1 + 0 > 0 { print $1 }' settle.dat.ring > settle_ring.tsv
"$pllmeas" loop settle.dat --ref ref_clk --fb div_out --out-edges settle_ring.tsv --thr "$half" \
    --fref "$fref" --ratio "$ratio" --skip 2 --trace settle_phase.tsv
awk 'NR > 1 && NR % 50 == 2 { print $1, $4 }' settle.dat > vctrl.tsv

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
make -s -C "$root/cosim" BUILD="$run/cosim" BAND_9p8304="$band" \
    START_9p8304="-GSTART_ACC1=$start_acc1 -GSTART_ACC2=$start_acc2 -GSTART_CARRY1=$start_carry1 -GSTART_CARRY2=$start_carry2 -GSTART_Y=$(( hold_code + 8 - nint ))" \
    "$run/cosim/loop_cosim_9p8304.so" >> cosim.log 2>&1 || fail "co-simulation build failed (see $run/cosim.log)"

whole_pre "$hand_mhz"
ten_ref=$(awk -v t3="$ten_third" -v e="$hand_error" -v o="$ref_offset" 'BEGIN {
    d = t3 - e - o - 40e-9; if (d < 1e-9) exit 1; printf "%.6e", d }') || fail "the third transistor divider edge comes too early"
ten_stop=$(awk -v d="$ten_ref" -v n="$ten_cycles" 'BEGIN { printf "%.6e", d + (n + 2) * 20e-9 + 5e-9 }')
ten_deck "$ten_stop" "$ten_ref 1n 1n 9n 20n" ten.dat > ten.sp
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
