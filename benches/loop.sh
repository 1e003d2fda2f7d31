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
settle_us=3.5           # 2 us to settle, then 64 reference cycles
max_step=40p            # 50 points a ring cycle

fail() { echo "loop: $*" >&2; exit 1; }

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
# The regulator, ring, ring buffer and divider load are those of the loop; each point is a short transient
# from a kicked ring, timed over six periods after start-up.
{
    echo "* ring characterisation at $corner"
    echo ".include $header"
    echo ".include $netlist"
    cat <<'DECK'
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
vctl vctrl 0 0.8
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf
xmmd pll_clk 0 0 0 div_out vdd 0 mmd
rcp_load ibias_cp vdd 20k
rota_load ibias_ota vdd 20k
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 30f
cw_div_out div_out 0 20f
cw_vreg vreg 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)=1.5
.save v(pll_clk)
.control
set num_threads=1
let vhalf = vdd / 2
DECK
    for band in 0 1 2 3 4 5 6 7; do
        echo "alter vb0 dc = $(level $(( band & 1 )))"
        echo "alter vb1 dc = $(level $(( band & 2 )))"
        echo "alter vb2 dc = $(level $(( band & 4 )))"
        for volt in 0.35 0.575 0.8 1.025 1.25; do
            cat <<POINT
alter vctl dc = $volt
tran 10p 80n
meas tran t1 when v(pll_clk)=vhalf rise=3
meas tran t2 when v(pll_clk)=vhalf rise=9
echo "point $band $volt \$&t1 \$&t2"
destroy all
POINT
        done
    done
    echo ".endc"
    echo ".end"
} > char.sp
ngspice -b char.sp > char.log 2>&1 || fail "ring characterisation failed (see $run/char.log)"

# Band and control voltage for the target: the band whose curve holds it with vctrl nearest the middle
read -r band vctrl <<<"$(awk -v target="$target_mhz" '
    /^point / {
        if ($4 !~ /^[0-9.eE+-]+$/ || $5 !~ /^[0-9.eE+-]+$/ || $5 <= $4 || $4 <= 0) { print "bad point: " $0 > "/dev/stderr"; bad = 1; exit 1 }
        n[$2]++; v[$2, n[$2]] = $3; f[$2, n[$2]] = 6e-6 / ($5 - $4); points++
    }
    END {
        if (bad) exit 1
        if (points != 40) { print "expected 40 ring points, found " points > "/dev/stderr"; exit 1 }
        best = -1
        for (b = 0; b < 8; b++)
            for (i = 1; i < n[b]; i++)
                if ((f[b, i] - target) * (f[b, i + 1] - target) <= 0 && f[b, i + 1] != f[b, i]) {
                    volts = v[b, i] + (target - f[b, i]) * (v[b, i + 1] - v[b, i]) / (f[b, i + 1] - f[b, i])
                    if (best < 0 || (volts - 0.8) ^ 2 < (vbest - 0.8) ^ 2) { best = b; vbest = volts }
                }
        if (best < 0) { print "no band reaches " target " MHz" > "/dev/stderr"; exit 1 }
        printf "%d %.4f\n", best, vbest
    }' char.log)" || fail "ring characterisation gave no band (see $run/char.log)"
echo "char_band = $band"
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

* fast-relock state: filter at the band's control voltage, ring kicked
.ic v(vctrl)=$vctrl v(xpll.cp_out)=$vctrl v(xpll.xlpf.c2top)=$vctrl
.ic v(xpll.xvco.r1)=0 v(xpll.xvco.r2)=1.5
$(mmd_ic)
.save v(ref_clk) v(div_out) v(xpll.pll_clk) v(vctrl)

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

# Divider state at t = 0; the divider helper names the nodes
mmd_ic() { [ -f "$root/benches/loop_mmd.ic" ] && sed 's/XMMD/xpll.xmmd/g' "$root/benches/loop_mmd.ic" || true; }

# Short run with no reference edge, to find the first divider edge
loop_deck 40n 1u pre.dat > pre.sp
ngspice -b pre.sp > pre.log 2>&1 || fail "pre-run failed (see $run/pre.log)"
first_div=$("$pllmeas" edges pre.dat --sig div_out --thr "$(awk -v v="$vdd" 'BEGIN {print v / 2}')" \
    | awk '$1 > 6e-9 { print; exit }')
[ -n "$first_div" ] || fail "the divider gave no edge after 6 ns in the pre-run (see $run/pre.log)"
ref_delay=$(awk -v t="$first_div" -v s="$step_ns" 'BEGIN { printf "%.4gn", t * 1e9 - s - 0.5 }')

# Closed loop
loop_deck "$(awk -v s="$settle_us" -v d="$ref_delay" 'BEGIN { printf "%.6gn", s * 1000 + d }')" "$ref_delay" loop.dat > loop.sp
ngspice -b loop.sp > loop.log 2>&1 || fail "loop run failed (see $run/loop.log)"
grep -q "^Error\|Timestep too small" loop.log && fail "ngspice reported an error (see $run/loop.log)"

"$pllmeas" loop loop.dat --ref ref_clk --fb div_out --out xpll.pll_clk --thr "$(awk -v v="$vdd" 'BEGIN {print v / 2}')" \
    --fref "$fref" --ratio "$ratio" --trace phase.tsv
awk 'NR > 1 && NR % 50 == 2 { print $1, $5 }' loop.dat > vctrl.tsv

end_cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
awk -v a="$start_cpu" -v b="$end_cpu" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / 100 }'
