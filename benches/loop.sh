#!/usr/bin/env bash
# Transistor loop at one corner: ring characterisation, then the closed loop from the fast-relock state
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
step_ns=4               # phase step at the start
run_us=3.0              # 1.7 us to settle, then 64 reference cycles
max_step=40p            # 50 points a ring cycle

fail() { echo "loop: $*" >&2; exit 1; }

# The whole loop takes 70 to 90 minutes of CPU a corner, so CI runs it at the typical corner alone; the slow and
# fast corners wait for the split into a behavioural settling run and ten transistor cycles, which needs the model.
[ "${SIGNOFF_PROCESS:-}" = tt ] || fail "the whole transistor loop runs at the typical corner only until the loop model splits it"

cd "$run"
[ -x "$pllmeas" ] || fail "$pllmeas is not built (make meas)"
start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

# Kit cells standing for the logic's output drivers
kit_cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for cell in buf_2 dfxtp_1; do
    awk -v cell="sky130_fd_sc_hd__$cell" '$1 == ".subckt" && $2 == cell { on = 1 } on { print } on && $1 == ".ends" { exit }' \
        "$kit_cells" > "kit_$cell.spice"
    grep -q '^\.ends' "kit_$cell.spice" || fail "sky130_fd_sc_hd__$cell is not in $kit_cells"
done
cat kit_buf_2.spice kit_dfxtp_1.spice > kit_cells.spice

level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }

# Ring characterisation
# The regulator, ring and ring buffer of the loop, with the divider's input as load. One transient steps the
# band code at vmid, a second steps vctrl on the band picked; each step is timed over six periods.
segment=30              # ns a step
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
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf
rcp_load ibias_cp vdd 20k
rota_load ibias_ota vdd 20k
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 45f
cw_vreg vreg 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)=1.5
.save v(pll_clk)
.control
set num_threads=1
tran 20p $(( $3 * segment ))n
DECK
    for (( k = 0; k < $3; k++ )); do
        echo "meas tran ta$k when v(pll_clk)=$half rise=1 td=$(( k * segment + 8 ))n"
        echo "meas tran tb$k when v(pll_clk)=$half rise=7 td=$(( k * segment + 8 ))n"
        echo "echo \"step $k \$&ta$k \$&tb$k\""
    done
    echo ".endc"
    echo ".end"
}

# PWL of a held level per step: $1 values, one a step
staircase() {
    local k=0 out="" value
    for value in "$@"; do
        out+="$(( k * segment ))n $value $(( (k + 1) * segment - 1 ))n $value "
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

half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
bits() { local k; for k in 0 1 2 3 4 5 6 7; do level $(( k >> $1 & 1 )); done; }
band_pwl="$(staircase $(bits 0))|$(staircase $(bits 1))|$(staircase $(bits 2))"
char_deck "$band_pwl" "$(staircase 0.8 0.8 0.8 0.8 0.8 0.8 0.8 0.8)" 8 > bands.sp
ngspice -b bands.sp > bands.log 2>&1 || fail "band characterisation failed (see $run/bands.log)"
mapfile -t at_mid < <(step_mhz bands.log) || fail "band characterisation gave no frequency (see $run/bands.log)"
[ "${#at_mid[@]}" -eq 8 ] || fail "expected 8 band frequencies, found ${#at_mid[@]} (see $run/bands.log)"

# The band nearest the target at vmid, on the log scale
band=$(printf '%s\n' "${at_mid[@]}" | awk -v t="$target_mhz" '
    { d = log($1 / t); d = d < 0 ? -d : d; if (NR == 1 || d < best) { best = d; pick = NR - 1 } } END { print pick }')
volts=(0.6 0.8 1.0)
fixed=$(staircase $(level $(( band & 1 ))) $(level $(( band & 1 ))) $(level $(( band & 1 ))))
fixed+="|$(staircase $(level $(( band >> 1 & 1 ))) $(level $(( band >> 1 & 1 ))) $(level $(( band >> 1 & 1 ))))"
fixed+="|$(staircase $(level $(( band >> 2 & 1 ))) $(level $(( band >> 2 & 1 ))) $(level $(( band >> 2 & 1 ))))"
char_deck "$fixed" "$(staircase "${volts[@]}")" 3 > curve.sp
ngspice -b curve.sp > curve.log 2>&1 || fail "tuning characterisation failed (see $run/curve.log)"
mapfile -t curve < <(step_mhz curve.log) || fail "tuning characterisation gave no frequency (see $run/curve.log)"
[ "${#curve[@]}" -eq 3 ] || fail "expected 3 tuning points, found ${#curve[@]} (see $run/curve.log)"

# vctrl for the target, from the fitted curve
vctrl=$(awk -v t="$target_mhz" -v f0="${curve[0]}" -v f1="${curve[1]}" -v f2="${curve[2]}" 'BEGIN {
    if (t < f1) { v = 0.6 + 0.2 * (t - f0) / (f1 - f0) } else { v = 0.8 + 0.2 * (t - f1) / (f2 - f1) }
    if (v < 0.35 || v > 1.25) { print "vctrl " v " is outside the window" > "/dev/stderr"; exit 1 }
    printf "%.4f", v }') || fail "the target is outside band $band's window"
for k in 0 1 2 3 4 5 6 7; do echo "char_f_b${k}_v0p80_mhz = ${at_mid[$k]}"; done
echo "char_band = $band"
echo "char_kvco_mhz_per_v = $(awk -v a="${curve[0]}" -v b="${curve[2]}" 'BEGIN { printf "%.1f", (b - a) / 0.4 }')"
echo "char_vctrl_v = $vctrl"

# Logic for this run, built with the band found
make -s -C "$root/cosim" BUILD="$run/cosim" BAND_9p8304="$band" "$run/cosim/loop_cosim_9p8304.so" > cosim.log 2>&1 \
    || fail "co-simulation build failed (see $run/cosim.log)"

# Whole loop on transistors
# $1 run length, $2 delay of the first reference edge, $3 data file
loop_deck() {
    cat <<DECK
* transistor loop at $corner
.include $header
.include $netlist
.include $root/ip/pll.sp
.include kit_cells.spice

* supply, reference voltage and reference clock through their source impedances
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vrefclk ref_src 0 pulse(0 {vdd} $2 1n 1n 9n 20n)
rrefclk ref_src ref_in 1k

xpll vdd 0 vref ref_in clk_out ref_clk div_out vctrl band0 band1 band2 ss0 ss1 ss2 p0 p1 p2 hold
+ preset0 preset1 sel mux_reset ack pll
* SoC load: 200 fF and a kit flip-flop clock pin
cload_soc clk_out 0 200f
xsoc_ff clk_out soc_d 0 0 vdd vdd soc_q sky130_fd_sc_hd__dfxtp_1
vsoc_d soc_d 0 0

* co-simulated pll_ctrl in fast relock
vrst rst_n 0 pulse({vdd} 0 0.1n 50p 50p 1n 1)
aadc [rst_n div_out ref_clk] [d_rst_n d_div d_ref] adc_ctl
.model adc_ctl adc_bridge in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p
actl [d_rst_n d_div d_ref]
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

* fast-relock state: the logic's codes, the filter at the band's control voltage, PFD cleared, ring kicked
* The codes are set for the operating point too, because the co-simulated outputs are only defined after t = 0.
.ic v(ss0)=$vdd v(ss1)=$vdd v(ss2)=$vdd v(band0)=$(level $(( band & 1 ))) v(band1)=$(level $(( band >> 1 & 1 )))
+ v(band2)=$(level $(( band >> 2 & 1 ))) v(hold)=0 v(preset0)=0 v(preset1)=0 v(sel)=0 v(mux_reset)=0
+ v(p0)=$(level $(( (nint - 8) & 1 ))) v(p1)=$(level $(( (nint - 8) >> 1 & 1 ))) v(p2)=$(level $(( (nint - 8) >> 2 & 1 )))
.ic v(vctrl)=$vctrl v(xpll.cp_out)=$vctrl v(xpll.xlpf.c2top)=$vctrl
.ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.dn_q)=0
.ic v(xpll.xvco.r1)=0 v(xpll.xvco.r2)=1.5 v(xpll.xvco.r3)=0 v(xpll.xvco.r4)=1.5 v(xpll.xvco.r5)=1.5 v(xpll.pll_clk)=0
$(mmd_ic)
.save v(ref_clk) v(div_out) v(xpll.pll_clk) v(vctrl)

* reltol 3e-3 saves about a third of the loop's CPU time. It moves the free-running ring period by about 0.2%
* against reltol 1e-3 (a 40 ns run at tt), an offset that the loop takes out with a few millivolts of vctrl.
.option reltol=3e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $max_step $1 0 $max_step
wrdata $3 v(ref_clk) v(div_out) v(xpll.pll_clk) v(vctrl)
.endc
.end
DECK
}

# Divider state at t = 0: out rises on the seventh rising edge of its input, and the period after it is 8 + p
mmd_ic() {
    local code=$(( nint - 8 )) node
    echo -n ".ic v(xpll.xmmd.x1.qb)=0 v(xpll.xmmd.x2.qc)=0 v(xpll.xmmd.x3.qc)=0"
    for node in x1.mb x1.sb x2.mc x2.sc x3.mc x3.sc; do echo -n " v(xpll.xmmd.$node)=$vdd"; done
    echo
    echo ".ic v(xpll.xmmd.r0c)=$(level $(( ! (code & 1) ))) v(xpll.xmmd.r1c)=$(level $(( ! (code >> 1 & 1) ))) v(xpll.xmmd.r2c)=$(level $(( ! (code >> 2 & 1) )))"
}

# Short run with no reference edge, to find the first divider edge
loop_deck 40n 1u pre.dat > pre.sp
ngspice -b pre.sp > pre.log 2>&1 || fail "pre-run failed (see $run/pre.log)"
first_div=$("$pllmeas" edges pre.dat --sig div_out --thr "$half" | awk '$1 > 6e-9 { print; exit }')
[ -n "$first_div" ] || fail "the divider gave no edge after 6 ns in the pre-run (see $run/pre.log)"
ref_delay=$(awk -v t="$first_div" -v s="$step_ns" 'BEGIN { printf "%.4gn", t * 1e9 - s - 0.5 }')

# Closed loop
loop_deck "$(awk -v s="$run_us" -v d="$ref_delay" 'BEGIN { printf "%.6gn", s * 1000 + d }')" "$ref_delay" loop.dat > loop.sp
ngspice -b loop.sp > loop.log 2>&1 || fail "loop run failed (see $run/loop.log)"
grep -q "^Error\|Timestep too small" loop.log && fail "ngspice reported an error (see $run/loop.log)"

"$pllmeas" loop loop.dat --ref ref_clk --fb div_out --out xpll.pll_clk --thr "$half" \
    --fref "$fref" --ratio "$ratio" --trace phase.tsv
awk 'NR > 1 && NR % 50 == 2 { print $1, $5 }' loop.dat > vctrl.tsv

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
awk -v a="$start_cpu" -v b="$end_cpu" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / 100 }'
