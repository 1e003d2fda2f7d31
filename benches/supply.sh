#!/usr/bin/env bash
# Supply-induced jitter at one corner: 10 mV amplitude of 1 MHz ripple on every block, closed by the model's loop
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?run folder}
corner=${SIGNOFF_CORNER:?corner}
vdd=${SIGNOFF_VDD:?supply}
header=${SIGNOFF_HEADER:?model header}
netlist=${SIGNOFF_NETLIST:?cells netlist}
pllmeas=$root/build/bin/pllmeas
pllmodel=$root/build/model/pllmodel

# 491.52 MHz from 50 MHz
nint=9
ratio=9.8304
target_mhz=491.52

ripple_v=10e-3
ripple_hz=1e6
divider_code=2          # modulus 10, the nearest to the ratio
ripple_lead_ns=200
ripple_periods=1

fail() { echo "supply: $*" >&2; exit 1; }

cd "$run"
[ -x "$pllmeas" ] || fail "$pllmeas is not built (make meas)"
start_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)

source "$root/benches/ring_char.sh"
kit_cells buf_2 dfxtp_1
characterise_ring
# The model's linear loop takes the pump's gain from the charge curve at +-1 ns alone. A point can be measured a
# fraction of a picosecond short of its nominal phase, so the curve goes one step further.
start_block_characterisation 1.25

# Pump ripple run
# The reference buffer, PFD, pump with its amplifier, filter and bias sit on the rippled supply, with both PFD
# inputs in phase and the filter at the lock voltage, and the net charge of each reference cycle into the filter is
# fitted at 1 MHz. Both inputs come through the same buffer cell, so their delays move alike and the reference
# part below keeps the buffer's own delay. In lock the PFD's reset turns both switches on for 1.1 to 1.8 ns every
# cycle, so a ripple that moves the UP and DN currents unequally nets a charge every cycle, and the model's loop
# takes it as a phase at the PFD. The charge of a cycle is a change of the filter's voltages by tens of microvolts,
# so the run is at the charge curve's reltol of 1e-5 (at 1e-4 the cycles scattered by 0.25 fC, ten times as much).
# The replica and park servo loops start from their operating point, so the first 300 ns are left out and the fit
# takes a quadratic drift. One ripple period took about 210 s of CPU.
pump_lead_ns=300
pump_stop_ns=$(( pump_lead_ns + ripple_periods * 1000 + 20 ))
{
    echo "* pump supply ripple at $corner"
    echo ".include $header"
    echo ".include $netlist"
    sed "s/^vsupply vdd 0 {vdd}\$/vsupply vdd 0 sin({vdd} $ripple_v $ripple_hz)/" "$root/benches/blocks/charge.sp"
    cat <<DECK
vfbclk fb_src 0 pulse(0 1.8 5n 1n 1n 9n 20n)
.ic v(cp_out)=$vctrl v(xlpf.c2top)=$vctrl v(vctrl)=$vctrl
.save v(ref_clk)
.option reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p ${pump_stop_ns}n 0 100p
let iq = @c.xlpf.xc1.c1[i] + @c.xlpf.xc2a.c1[i] + @c.xlpf.xc2b.c1[i] + @c.xlpf.xc2c.c1[i] + @c.xlpf.xc2d.c1[i]
let iq = iq + @c.xlpf.xc3.c1[i] + @c.xlpf.cw_in[i] + @c.xlpf.cw_c2[i] + @c.xlpf.cw_vctrl[i] + @cw_cp_out[i] + @cw_vctrl[i]
let pump_charge = integ(iq)
wrdata pump_ripple.dat v(ref_clk) pump_charge
.endc
.end
DECK
} > pump_ripple.sp
grep -q "^vsupply vdd 0 sin(" pump_ripple.sp || fail "benches/blocks/charge.sp has no supply line to ripple"
ngspice -b pump_ripple.sp > pump_ripple.log 2>&1 &
pump_pid=$!
trap 'kill "$blocks_pid" "$pump_pid" 2>/dev/null || true' EXIT

# Ripple run
# Every block of the ring and output paths, and the bias, sits on the rippled supply, and the ring runs open loop
# at the held lock voltage. The pump ripple run above gives the PFD and pump, and the ripple's harmonics are left
# out. The response to 10 mV is linear: at reltol 1e-4 the ring's second harmonic was 0.4 ps and the fit's
# residual 0.37 ps rms (tt). The codes sit at the supply, as the logic's drivers would put them. The regulator
# starts from its settled state of the curve run and the ring from a kick. The mux's synchroniser passes the loop
# clock a few ring cycles after its reset, which is released at 2 ns.
#
# One ripple period is judged after a lead of 200 ns, by which the regulator's start-up tail (about 50 ns) has
# gone, so the ring's edges are taken against a line alone. Over one period a quadratic term takes 92% of a
# cosine and amplifies the simulator's slow wander (about 1 ps): in a 2 us run at tt the 1 us windows read 6.4
# to 11 ps with it and 8.3 to 8.9 ps without, and 1.76 us from 300 ns with it 8.3 ps. Without ripple the run read
# 0.4 to 1 ps at 1 MHz. At 50 points a ring cycle the run took 1110 to 1280 s of CPU at the three corners, beside
# 690 to 775 s for the ring characterisation, in an earlier CI run. The block characterisation, with its charge
# curve at one output voltage at reltol 1e-5, took 101 to 105 s (CI run of 54527d6).
#
# The run keeps the default reltol of 1e-3, which reads low. The same run at tt with reltol 1e-4 took 2.4 times the
# CPU and gave the ring 9.2 ps against 8.4, the output path 3.7 against 3.5, the divider 3.4 against 3.8 and
# 20.2 ps peak to peak against 16.3 through the same loop; at 3e-3 the ring read 13.5 ps. The residual of the fit
# (ring_residual_ps, 1 to 2 ps rms) is that tolerance's noise.
ring_period_ps=$(awk -v f="$target_mhz" 'BEGIN { printf "%.2f", 1e6 / f }')
step_ps=$(awk -v p="$ring_period_ps" 'BEGIN { printf "%.3f", p / 50 }')
window_from_ns=$ripple_lead_ns
window_to_ns=$(awk -v a="$ripple_lead_ns" -v n="$ripple_periods" -v f="$ripple_hz" 'BEGIN { printf "%.3f", a + n * 1e9 / f }')
stop_ns=$(awk -v t="$window_to_ns" 'BEGIN { printf "%.3f", t + 2 }')
code_net() { if (( $1 )); then echo vdd; else echo 0; fi; }

cat > ripple.sp <<DECK
* supply ripple at $corner
.include $header
.include $netlist
.include kit_cells.spice

* rippled supply; vref and the reference clock stay clean and reach the chip through their source impedances
vsupply vdd 0 sin({vdd} $ripple_v $ripple_hz)
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vrefclk ref_src 0 pulse(0 {vdd} 1n 1n 1n 9n 20n)
rrefclk ref_src ref_in 1k
vctl vctrl 0 $vctrl

* blocks and wire loads as in ip/pll.sp, without the pump and the PFD; the PFD's clock inverters (0.42/0.84 um)
* stand as 2 fF on ref_clk and div_out, since through the PFD the reference could reach the divider at their
* 0.8 MHz beat
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
xvco vctrl $(code_net $(( band & 1 ))) $(code_net $(( band >> 1 & 1 ))) $(code_net $(( band >> 2 & 1 ))) ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf
xmmd pll_clk $(code_net $(( divider_code & 1 ))) $(code_net $(( divider_code >> 1 & 1 ))) $(code_net $(( divider_code >> 2 & 1 ))) div_out vdd 0 mmd
xrefbuf ref_in ref_clk vdd 0 refbuf
cpfd_ref ref_clk 0 2f
cpfd_div div_out 0 2f
xmux ref_clk pll_clk sel mux_reset mux_out ack vdd 0 clkmux
xoutbuf mux_out clk_out vdd 0 outbuf
rcp_load ibias_cp vdd 20k
rota_load ibias_ota vdd 20k

* SoC load: 200 fF and a kit flip-flop clock pin
cload_soc clk_out 0 200f
xsoc_ff clk_out soc_d 0 0 vdd vdd soc_q sky130_fd_sc_hd__dfxtp_1
vsoc_d soc_d 0 0

* mux select and reset, through the logic's output drivers
vsel_src sel_src 0 {vdd}
vreset_src reset_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xdrv_sel sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xdrv_mux_reset reset_src 0 0 vdd vdd mux_reset sky130_fd_sc_hd__buf_2
cw_sel sel 0 10f
cw_mux_reset mux_reset 0 10f

* top-level wire loads
cw_ref_clk ref_clk 0 20f
cw_div_out div_out 0 20f
cw_vctrl vctrl 0 30f
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 30f
cw_mux_out mux_out 0 10f
cw_vreg vreg 0 50f
cw_vrefb vrefb 0 20f
cw_vlow vlow 0 20f
cw_vmid vmid 0 20f
cw_vhigh vhigh 0 20f
cw_ibias_cp ibias_cp 0 20f
cw_ibias_ota ibias_ota 0 20f
cw_ibias_ldo ibias_ldo 0 20f

.ic v(xvco.r1)=0 v(xvco.r2)=1.5
$(awk '/^state / { printf ".ic v(%s)=%s\n", $2, $3 }' curve.log)
.save v(pll_clk) v(clk_out) v(div_out) v(ref_in) v(ref_clk) v(vreg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran ${step_ps}p ${stop_ns}n $(( ripple_lead_ns - 20 ))n ${step_ps}p
wrdata ripple.dat v(pll_clk) v(clk_out) v(div_out) v(ref_in) v(ref_clk) v(vreg)
.endc
.end
DECK
grep -q '^\.ic v(vreg)=' ripple.sp || fail "no settled regulator state in $run/curve.log"
ngspice -b ripple.sp > ripple.log 2>&1 || fail "ripple run failed (see $run/ripple.log)"
grep -q "^Error\|Timestep too small" ripple.log && fail "ngspice reported an error (see $run/ripple.log)"

wait "$pump_pid" || fail "pump ripple run failed (see $run/pump_ripple.log)"
grep -Eq "^Error|Timestep too small|singular matrix" pump_ripple.log && fail "ngspice reported an error (see $run/pump_ripple.log)"
"$pllmeas" ripple-charge pump_ripple.dat --ref ref_clk --charge pump_charge --thr "$half" --fref 50meg \
    --freq "$ripple_hz" --from "${pump_lead_ns}n" --to "$(( pump_lead_ns + ripple_periods * 1000 ))n" > pump_meas.txt \
    || fail "no pump charge figures from $run/pump_ripple.dat"

"$pllmeas" supply ripple.dat --ring pll_clk --out clk_out --div div_out --ref-in ref_in --ref ref_clk --vreg vreg \
    --thr "$half" --freq "$ripple_hz" --from "${window_from_ns}n" --to "${window_to_ns}n" --ring-degree 1 > ripple_meas.txt \
    || fail "no supply measures from $run/ripple.dat"

# one figure of a name = value file, refused unless it is a number
value() {
    awk -v name="$1" -v file="$2" '$1 == name && $2 == "=" { value = $3; n++ }
        END {
            if (n != 1 || value !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "no number for " name " in " file > "/dev/stderr"; exit 1 }
            print value }' "$2"
}
for part in ring output divider reference; do
    for axis in re im; do
        number=$(value "${part}_${axis}_s" ripple_meas.txt) || fail "supply measures incomplete (see $run/ripple_meas.txt)"
        declare "${part}_$axis=$number"
    done
done
for name in ring_freq_hz ring_residual_s output_delay_s divider_delay_s reference_delay_s vreg_re_v vreg_im_v; do
    number=$(value "$name" ripple_meas.txt) || fail "supply measures incomplete (see $run/ripple_meas.txt)"
    declare "$name=$number"
done
for name in charge_re_c charge_im_c charge_mean_c charge_residual_c; do
    number=$(value "$name" pump_meas.txt) || fail "pump charge figures incomplete (see $run/pump_meas.txt)"
    declare "pump_$name=$number"
done

# Loop response from the model at the band's lock voltage
model_params
printf 'ring %s %s\noutput %s %s\ndivider %s %s\nreference %s %s\npump %s %s\n' "$ring_re" "$ring_im" "$output_re" \
    "$output_im" "$divider_re" "$divider_im" "$reference_re" "$reference_im" "$pump_charge_re_c" "$pump_charge_im_c" \
    > supply_parts.txt
"$pllmodel" supply model_params.txt --band "$band" --ratio "$ratio" --parts supply_parts.txt --frequency "$ripple_hz" \
    > supply_model.log 2>&1 || { cat supply_model.log >&2; fail "the model gave no supply figures (see $run/supply_model.log)"; }
value jitter_pp_ps supply_model.log > /dev/null || fail "no jitter_pp_ps from the model (see $run/supply_model.log)"
grep -v '^cpu_s = ' supply_model.log

awk -v re="$vreg_re_v" -v im="$vreg_im_v" -v ripple="$ripple_v" -v xre="$ring_re" -v xim="$ring_im" -v f="$ring_freq_hz" \
    -v fm="$ripple_hz" -v residual="$ring_residual_s" -v out="$output_delay_s" -v div="$divider_delay_s" \
    -v ref="$reference_delay_s" 'BEGIN {
    vreg = sqrt(re * re + im * im)
    if (!(vreg > 0)) { print "no vreg ripple" > "/dev/stderr"; exit 1 }
    deviation = 2 * 3.14159265358979 * fm * f * sqrt(xre * xre + xim * xim)
    printf "vreg_ripple_mv = %.4f\n", vreg * 1e3
    printf "ldo_rejection_db = %.2f\n", -20 * log(vreg / ripple) / log(10)
    printf "ring_deviation_khz = %.2f\n", deviation / 1e3
    printf "ring_gain_mhz_per_v = %.2f\n", deviation / ripple / 1e6
    printf "ring_residual_ps = %.3f\n", residual * 1e12
    printf "output_delay_mean_ps = %.1f\n", out * 1e12
    printf "divider_delay_mean_ps = %.1f\n", div * 1e12
    printf "refbuf_delay_mean_ps = %.1f\n", ref * 1e12
}' || fail "no regulator figures"
awk -v mean="$pump_charge_mean_c" -v residual="$pump_charge_residual_c" 'BEGIN {
    printf "pump_charge_mean_fc = %.3f\n", mean * 1e15
    printf "pump_charge_residual_fc = %.4f\n", residual * 1e15
}'

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
awk -v a="$start_cpu" -v b="$end_cpu" -v hz="$(getconf CLK_TCK)" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / hz }'
